# snip-cell

snip-cell is a Python library of layout primitives written on klayout.db for IHP SG13G2, with the SRAM blocks
drawn from them and a margin study that tells how far a 6T cell can lower its supply before it loses data. It is
built for always-on sensor chips that run on microwatts at 1.2 V.

The library draws sg13_lv_nmos and sg13_lv_pmos fingers with shared diffusion (`mos`), mirrored pairs
(`mirrored_pair`) and substrate and n-well tie rows (`tap_row`) under the kit's ordinary logic rules. Layer
numbers and rule values are read from the kit's own files at run time. The tiler `tile` abuts a cell into an
array with a ring of edge dummies and tap rows, and `guard_ring` draws a closed ring of ties.

The blocks so far are the 6T bitcell `bitcell6t`, its tap and strap cell `tapstrap`, a column's precharge
`precharge` and write driver `writedriver`, and the 16 by 16 array `array16x16`. The layout generators take the
device sizes from the xschem schematics in `xschem/`, and the bitcell's sizes come from the sizing study. The
project's own parasitic extraction, `snipcell.pex`, takes devices, wire resistance and capacitance from the
layout with klayout.db and the kit's layer stack, and the bitcell is signed off on it as well as on Magic's.

## Running it

```
make          # the main job: views, the bitcell's and the array's sign-off at once, then the datasheet
make test     # the tests: pytest, the extraction against Magic, make rules, the three sign-off runs
```

`make` builds the views (layouts, abstracts, netlists, benches and the own extraction under `build/`), runs
`signoff` on the bitcell and the array at once, and writes [doc/datasheet.md](doc/datasheet.md) with its pictures,
reading the study and the peer from their committed documents. It prints the cells that `snip-cell views` writes,
the own extraction's counts and each sign-off report, whose last line is `SIGNOFF PASS` or `SIGNOFF OPEN`.

`make test` also builds signoff's extractions of the bitcell and the array, and then runs these steps in order:

| step | what it prints |
|---|---|
| pytest | pytest's summary, then `time: pytest N s` |
| `make pex-compare` | the table of each net's capacitance in the own extraction against Magic's |
| `make rules` | the kit's LVS deck on the tap row and the rule script's figures for each layout, then `time: rules N s` |
| three sign-off runs | each run's report ending in `SIGNOFF PASS` or `SIGNOFF OPEN`, each followed by `time: signoff bitcell N s`, `time: signoff bitcell on the own extraction N s` and `time: signoff array N s` |
| `make datasheet` | the datasheet of these runs, written under `build/datasheet`, then `time: datasheet N s` |
| pending | `signoff/pending:` and every row of that list |

`make setup` (run by both) makes `.venv` with the package and its test extras. The flow needs the IHP SG13G2 kit
under `PDK_ROOT` (default `/opt/pdk`), xschem, KLayout, Magic, ngspice, GNU time (`/usr/bin/time`, which
measures the peak memory of the study's ngspice runs) and patch, and the sign-off command `signoff`.

## Cells

| cell | size (um) | ports |
|---|---|---|
| bitcell6t | 1.33 x 3.39 | BL BLB WL VDD VSS |
| tapstrap | 1.33 x 3.39 | BL BLB VDD VSS |
| precharge | 3.27 x 3.39 | BL BLB PRE_N VDD |
| writedriver | 3.23 x 3.39 | BL BLB D WE VDD VSS |
| array16x16 | 35.71 x 62.30 | WL[15:0] D[15:0] WE PRE_N VDD VSS |

## Library

| module | call | gives |
|---|---|---|
| `snipcell.primitives.mos` | `mos(kind, w, l, fingers=1, contacts="middle", gap=None, implants=True, ..., kit=None, name=None)` | fingers of one nmos or pmos with shared diffusion, pins G0.. and SD0.. |
| `snipcell.primitives.pair` | `mirrored_pair(device, share="source", name=None)` | two copies of a `mos` device about one shared source or drain |
| `snipcell.primitives.taps` | `tap_row(kind, length, height=None, implant=True, kit=None, name=None)` | a row of `ptap` or `ntap` ties with a Metal1 strap |
| `snipcell.primitives.taps` | `guard_ring(box, kind="ptap", width=None, kit=None, name=None)` | a closed ring of ties outside a box |
| `snipcell.primitives.tiler` | `tile(cell, rows, cols, dummy, tap, tap_rows_at=(), name="array")` | a `Tiling` with the array canvas, its placements, pins and latch list |
| `snipcell.blocks.bitcell6t` | `sizes(path)`, `draw(size=None, kit=None)`, `dummy(name, gates=("VSS", "VSS"), bitlines="shared", size=None, kit=None)` | the bitcell and its edge dummies |
| `snipcell.blocks.tapstrap` | `draw(size=None, kit=None)` | the tap and strap cell |
| `snipcell.blocks.periphery` | `precharge(plan, size=None, kit=None, name="precharge")`, `writedriver(plan, ...)`, `sizes(cell)` | the periphery cells on the bitcell's plan |
| `snipcell.blocks.array16x16` | `draw(size=None, kit=None)`, `tiling(size=None, kit=None)`, `netlist(tiled, bitcell_text, periphery_texts)` | the array and its netlist |
| `snipcell.tech` | `load(kit="ihp-sg13g2", pdk_root=None)` | the kit's layers and rule values |
| `snipcell.pex.extract` | `python -m snipcell.pex.extract CELL [--row GDS] [--schematic NETLIST] [--out FILE]`, `extract(layout, cell_name, window=None, reach=None, kit=None, stack=None)` | the own extraction of a cell in its row |
| `snipcell.pex.compare` | `python -m snipcell.pex.compare CELL [--own FILE] [--magic FILE]` | each net's capacitance against Magic's |
| `snipcell.rules` | `python -m snipcell.rules check GDS [--cell NAME] [--only ...] [--netlist FILE]`, `python -m snipcell.rules taps GDS --cell NAME --netlist FILE` | LU.b, wide-metal spacing and tap distance |
| `snipcell.measure.snm`, `.write`, `.drv` | `python -m snipcell.measure.NAME [FOLDER]`, the folder defaulting to `$SIGNOFF_DIR` | the benches' post scripts |
| `snipcell.measure.retention` | `latches OUT`, `block LATCHES NODESETS CHECK [--flat]` | the array's latch list, nodesets and state check |
| `snipcell.measure.march` | `[FOLDER]`, `block LATCHES STIMULUS SAVES WRITES [--flat]` | the march's post script and its stimulus |
| `snipcell.study.runner` | `run(jobs, out, texts, workers=None, progress=None, build=None, execute=None)` | the studies' parallel ngspice runs |
| `snipcell.study.sizing`, `.devices` | `make sizing [GRID=...]`, `make devices` | the sizing study and its device table |
| `snipcell.study.sweep`, `.fit`, `.report` | `make study` | the supply sweep, its fitter and report |
| `snipcell.study.spread`, `.spread_report` | `make spread` | the threshold spread and its report |
| `snipcell.study.benchmark` | `make study-bench` | batched runs against one process a sample |
| `snipcell.study.periphery` | `make periphery` | the periphery's write and precharge times |
| `snipcell.study.retention` | `python -m snipcell.study.retention [--corner C]` | the leakage of each part of the array |
| `snipcell.study.march` | `make march-study` | the march's time and memory, and its fine read |
| `snipcell.study.crossings`, `.datasheet`, `.pictures` | `make crossings`, `make datasheet` | the crossings, the datasheet and its pictures |
| `snipcell.schematic` | `read_devices(path)` | the MOS instances of an xschem schematic with model, w, l and ng |
| `snipcell.spice` | `run(deck, folder)`, `execute(deck, folder, files=None, peak=False)`, `models(corner, mismatch=False)` | ngspice in batch mode with the kit's models |
| `snip-cell` | `snip-cell views [--out build] [--schematic SCH]` | the layouts and abstracts |

## Bitcell and tap cell

The bitcell and the tap cell are row cells, with the bitlines and rails along x and the wordline along y, and
the tap cell's Metal3 straps join the rails of every row. `signoff run signoff/bitcell.toml` ends in
`SIGNOFF OPEN` on both extractions. Every binding row passes, and the stretch area row is missed on the layout's
bounding box. The open rows are those of signoff/pending that start with `bitcell:`, the tap cell's LVS, for
which the kit's deck stands in on a tap row, and the two planted faults, which the chosen size does not catch.
The drawing, the rows and the faults are in [doc/bitcell.md](doc/bitcell.md), and the benches in
[doc/benches.md](doc/benches.md).

## Array

`array16x16` holds 256 data cells between edge dummies and three tap rows, with a precharge and a write driver
on every column, inside a substrate guard ring. `signoff run signoff/array.toml` ends in `SIGNOFF PASS`, with
the retention and March C- benches met at all five corners and the planted fault `tap_row_deleted` caught. The
march is signed off on wiring capacitance alone. Its run at ss on signoff's extraction with resistance does not
finish within the bench's 30 minutes, and run to its end outside sign-off (46.7 minutes with KLU) it had no fail
and a least split of 255.71 mV against 257.94 mV without resistance (doc/array.md, section Resistance). The
core, the periphery and the benches are in [doc/array.md](doc/array.md).

## Own rule script

`snipcell.rules` measures LU.b, the wide-metal spacing and the tap distance on a layout, beside the kit's DRC
deck. `make rules` runs it on the array, the tap row and the bare bitcell, and the array's bench `taps` reads
the tap distance from it. The array and the tap row meet both rules, and the bare bitcell's LU.b miss is
required. One of ten Metal1 cases run against the kit's deck disagrees. See [doc/rules.md](doc/rules.md).

## Parasitic extraction

`snipcell.pex` takes the bitcell's devices, resistance and capacitance in its row of tap cells. The bitcell's
second sign-off run simulates it, and every binding row passes as on Magic's extraction. Its figures on plain
wires are checked in CI, and two weaknesses of its capacitance model are kept as listed misses. It cannot
extract the whole array yet: it reads the labels of every cell as net names and stops on a dummy column's
BLB strapped to VDD, and without those labels it had not finished after 54 minutes (doc/array.md, section
Resistance). See
[doc/extraction.md](doc/extraction.md).

## Sizing study

`make sizing` (outside CI) picks the bitcell's sizes over three grids at the five corners. The pick meets every
binding row of the bitcell's sign-off, and neither planted fault is caught on it. The method, the pick and the
five recorded attempts on each fault are in [doc/sizing.md](doc/sizing.md), and the runner in
[doc/runner.md](doc/runner.md).

## Margin study

`make study` (outside CI) takes hold SNM, read SNM and write margin of the extracted bitcell down the supply over
100 mismatch samples at tt and at fs. In the runs tt-n100-seed1 and fs-n100-seed1 of 2026-12-25 on the chosen
size (`make study` at commit 87c15db) the read SNM sets the minimum supply of the worst of 100 samples, 216 mV at
tt and 311 mV at fs. The hold SNM's low-end line reaches 0 at 101 and 154 mV. The write margin levels off and
gives no minimum supply, because a low-end line whose zero lies at or below 0 V, or whose 95% interval reaches
0 V, gives none.

`make spread` moves each threshold alone by a source in series with its gate. The write margin there gave no v0
at four levels, and its line through the other ten misses them by 63 mV rms. These parts have no locked row.
The method and results are in [doc/study.md](doc/study.md), and the runs in [doc/runner.md](doc/runner.md).

## The kit's bitcell as peer

`make peer` (outside CI) runs the kit's own 6T cell from sg13g2_sram through our benches beside ours and writes
[doc/peer.md](doc/peer.md). `snipcell.study.peer` reads the cell at run time from the CDL and GDS of the kit's
smallest 1P macro, so nothing of the kit is committed. It writes the cell's netlist in our port order with q and
qb, a layout that places it beside the kit's tap cell as the kit's block does, and copies of our decks with only
the cell's name changed. `signoff/peer.toml` runs both cells on Magic's extraction with `signoff sim`, and the
peer's figures gate nothing. In the run of doc/peer.md (`make peer` at commit d23f06d, 2026-12-26) the kit's
cell (pull-ups 0.15/0.13 um, pull-downs and access devices 0.3/0.13 um) gives hold SNM 457.9 mV (ff), read SNM
184.4 mV (fs), write margin 338.4 mV (sf), a DRV of 233.6 mV (fs, worst of 40 samples a corner) and 0.172 nA of
leakage at ff, against our 427.6, 164.4, 382.8 and 196.0 mV and 0.50 nA. Its cell pitch is 3.007 um2 under its
SRAM marker against our 4.509 um2 (4.010 um2 for its sizes drawn by our generator under the logic rules), and
per bit the 256x8 macro takes 8.594 um2 and array16x16 8.713 um2. The run took 165 s on eight cores.

## Crossings

`make crossings` (outside CI) runs each block's shortest bench that a corner bears on at ss and -40 C, at ff and
125 C with the supply 10% low (1.08 V), and at sf and fs at both, into [doc/crossings.md](doc/crossings.md). In
its run at commit 986a035 (2026-12-26) every row of the bitcell holds. The thinnest is the read SNM at 125 C and
1.08 V, 122.1 mV at ff and 122.7 mV at fs against 120 mV, and with mismatch there 26 of 40 samples at each corner
fall below 120 mV, which misses no row, since the row holds the nominal cell. The array's march at ss and -40 C
has no fail. Its retention current at ff, 125 C and 1.08 V is 4998 nA, 30.9 times its 161.8 nA at 27 C, against
the 256 nA row, a listed miss that no mend of the layout removes. The crossing of passives against transistors
does not apply, with no resistor or MIM device and one wiring corner in the kit.

## Datasheet

`make datasheet` writes [doc/datasheet.md](doc/datasheet.md) from the sign-off runs under `build/signoff`, the
committed study tables, doc/peer.md and doc/crossings.md, with the pictures of `snipcell.study.pictures`. Every
figure names its run. The copy in doc/ is from `make`, `make crossings` and `make datasheet` on a clean clone of
commit 986a035 with an empty HOME, where `make` took 290 s on eight idle cores, setup included (the array's
sign-off 251 s, the bitcell's 191 s beside it). Four earlier runs with other work on the machine took 302 to
316 s, over the plan's 5 minutes. The array's five marches, about 240 s each, set the time.

## Sign-off

`signoff` is a tool the project needs. `signoff run signoff/bitcell.toml` judges the bitcell and the tap cell
(DRC, LVS, extraction, LEF and the specification rows), and `signoff run signoff/array.toml` the array.

- Only a run whose last line is `SIGNOFF PASS` is signed off.
- A run that ends in `SIGNOFF OPEN` has every failing item on the list `signoff/pending`, which CI prints and
  which names everything of the specification that is not built or not met yet. The command exits 0 on PASS
  and OPEN, 1 on FAIL and 2 on ERROR.
- The limits are locked. `signoff/*.limits.toml` are exact copies of the project's locked files and are never
  edited here.
- The bitcell is signed off twice, on Magic's extraction, which signoff makes itself, and on the project's own
  ([doc/extraction.md](doc/extraction.md)). `make test` runs both, `make signoff` the first beside the
  array's, and `make signoff-own` the second. The rows of signoff/pending that start with `bitcell:` cover both.

### Solver

signoff/array.toml sets `[spice] options = "klu"`, and signoff/bitcell.toml keeps ngspice's default sparse
solver. Before the choice, each configuration's specification (`signoff run CONFIG --only spec`) ran both ways
side by side on a clone of commit ccf9769 on 2026-12-26, on five cores shared with other work. We keep KLU only
where it is faster and every figure agrees within 0.1 mV, or 0.1% where the unit is not mV.

| configuration | figures compared | default (s) | KLU (s) | largest difference |
|---|---|---|---|---|
| bitcell, Magic's extraction | 222 | 226 | 226 | none |
| bitcell, own extraction | 222 | 217 | 218 | none |
| array | 15 rows and 5 smallest splits | 888 | 610 | 1.7e-6 of the retention current at ss |

On the array a march took 832 to 855 s a corner with the default solver and 566 to 580 s with KLU (0.67 to 0.69
of the time), and a retention run 27 to 31 s against 19 to 22 s. The fails and the smallest splits were equal to
the 0.01 mV that the post script prints, and the retention currents differed by at most 9.3e-6 nA. The bitcell's
decks are DC sweeps of six devices, where the solver saves nothing.

We timed CI on clean clones with an empty HOME on 2026-12-26. Commit ccf9769 is the tree before pytest-xdist and
KLU, and commits c50d655 and 6319d93 carry both and differ only in documents. The two-core runs were held to two
cores with taskset, and the pair marked side by side ran at the same time on cores 0 and 1 and on cores 2 and 3.

| commit | cores | pytest (s) | array sign-off (s) | whole CI (s) |
|---|---|---|---|---|
| ccf9769 | 8 | 586 | 325 | 1096 |
| 6319d93 | 8 | 220 | 252 | 674 |
| ccf9769, side by side | 2 | 623 | 898 | 2121 |
| c50d655, side by side | 2 | 251 | 678 | 1504 |
| ccf9769, the other six cores loaded by other work | 2 | 636 | 1007 | 2209 |

pytest runs with `-n auto`, a worker a core it may use, and each test in a run folder of its own. Its time is now
set by the march's cut-cell case (tests/test_march.py), which runs with KLU and took 223 to 242 s against 294 to
300 s with the default solver on five cores shared with other work, with the same fails and splits.

Earlier runs: on commit 31e0be5 held to two cores the array's sign-off took 784 s and CI 1688 s (pytest 444 s),
on commit a38b076 held to seven cores 300 s and 930 s (pytest 479 s), and on 01a301e on eight 321 s and 971 s.

## Layout

```
snipcell/          the library: tech/, primitives/, blocks/, measure/ (post scripts), pex/ (the own extraction),
                   study/ (the runner and the studies), geometry.py, lef.py, rules.py (the own rule script),
                   schematic.py, spice.py (the project's own ngspice runs), cli.py
xschem/            schematics, symbols and testbenches (tb_*.sch), xschemrc, netlists.mk; the array's netlist
                   array16x16.spice and array16x16.py, which types it out
lef/               the committed abstracts and the site
rules/             the kit's LVS deck on a tap row (tap_lvs.py, taprow.cdl), run by make rules
signoff/           sign-off configuration, locked limits, pending
tests/             pytest; cases/ holds inputs the project writes, fixtures/ files from elsewhere, faults/ the
                   planted faults' patches, brute_snm.py the tests' own SNM search, benchrun.py the benches
                   on the schematic netlist
doc/               the engineering notes (bitcell.md, benches.md, array.md, rules.md, extraction.md, runner.md),
                   peer.md, crossings.md and datasheet.md with its pictures (written by make peer,
                   make crossings and make datasheet),
                   design_review.rst, sizing.md with sizing.csv and sizing.png, study.md with its run tables
                   (study_tt.csv, study_fs.csv, spread.csv) and plots
```
