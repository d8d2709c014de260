# snip-cell

snip-cell is a Python library of layout primitives written on klayout.db for IHP SG13G2, with the SRAM blocks
drawn from them and a margin study that tells how far a 6T cell can lower its supply before it loses data. It is
built for always-on sensor chips that run on microwatts at 1.2 V.

The library draws sg13_lv_nmos and sg13_lv_pmos fingers with shared diffusion (`mos`), mirrored pairs
(`mirrored_pair`) and substrate and n-well tie rows (`tap_row`) under the kit's ordinary logic rules. Layer
numbers and rule values are read from the kit's own files at run time. The tiler `tile` abuts a cell into an
array with a ring of edge dummies and tap rows, and `guard_ring` draws a closed ring of ties. The blocks so far
are the 6T bitcell `bitcell6t`, its tap and strap cell `tapstrap`, a column's precharge `precharge` and write
driver `writedriver`, and the 16 by 16 array `array16x16`. The bitcell and the tap cell are row cells: the bitlines BL and BLB, the VDD and VSS
rails (Metal2) and the n-well stripe run along x, and the wordline WL (Metal3) runs along y. The layout
generators take the device sizes from the xschem schematics in `xschem/`. The bitcell's sizes (pull-up
0.3/0.2 um, pull-down 0.4/0.2 um, access 0.3/0.2 um) come from the sizing study in `doc/sizing.md`. The
project's own parasitic extraction, `snipcell.pex`, takes devices, wire resistance and capacitance from the layout
with klayout.db and the kit's layer stack, and the bitcell is signed off on it as well as on Magic's.

| cell | size (um) | ports |
|---|---|---|
| bitcell6t | 1.33 x 3.39 | BL BLB WL VDD VSS |
| tapstrap | 1.33 x 3.39 | BL BLB VDD VSS |
| precharge | 3.27 x 3.39 | BL BLB PRE_N VDD |
| writedriver | 3.23 x 3.39 | BL BLB D WE VDD VSS |
| array16x16 | 35.71 x 62.30 | WL[15:0] D[15:0] WE PRE_N VDD VSS |

The bitcell is the thin cell turned on its side. The lower half holds one diffusion strip with the BL contact,
the access device PG1, node q, the pull-down PD1 and a VSS contact, with the pull-up PU1 above it in the n-well
stripe; the upper half is the same drawing turned by 180 degrees. The contacts on the cell's sides (bitlines,
VDD, VSS) straddle the edge, so that mirrored neighbours share them, and the wordline's poly contacts straddle
the top and bottom edges. The n-well and pSD of a shared edge contact are drawn by the neighbour, a bitcell or
the tap cell, so the bitcell is never placed alone. The storage nets carry the text labels q and qb on Metal1.

The tap cell ties the n-well stripe to VDD and the substrate to VSS under the rails, and passes BL and BLB
through. It also carries a VSS and a VDD strap along y on Metal3 (0.29 um wide, 0.24 um apart in the middle of
the cell), with Via2 onto the rails of the same net, so that a line of tap cells joins the rails of every row
it crosses. Both cells share the site `snipcell_sram` of their size. `make views` writes the layouts to
`build/gds`, the abstracts to `build/lef`, the netlists to `build/netlists` and the benches to `build/benches`;
the abstracts and the array's netlist are also kept in `lef/` and `xschem/` (`make abstracts`), and sign-off
checks that they equal the built ones.

## Array

`array16x16` holds 16 words of 16 bits, the edge dummies, three tap rows, a precharge at word 0's end of every
bitline column and a write driver at word 15's end, all inside a substrate guard ring.

The core is drawn by `tile` (`snipcell/primitives/tiler.py`), in the memory's own terms. A row is a word, placed
along x, with its wordline along y; a column is a bitline pair, along x. Every second row is mirrored in x and
every second column in y, so that neighbours share their edge contacts, their VSS rails and their wordline pads.
A column runs tap row, dummy row, words 0 to 7, tap row, words 8 to 15, dummy row, tap row
(`TAP_ROWS_AT = (0, 8, 16)` in `snipcell/blocks/array16x16.py`); a tap row is a line of tap cells across every
column, dummy columns included, so at most four cells lie between any cell and its nearest tap row. The own
rule script (section Own rule script) puts the farthest transistor 6.100 um from a tie of its own well, against
the specification's 10 um, and 12.11 um without the middle tap row. The guard ring's Activ lies 0.34 um outside
the outline of the core and periphery, a distance taken from how far each layer passes that outline and the
kit's spacing to the ring (the pSD spacing decides).

A dummy is the bitcell drawn by the same generator (`bitcell6t.dummy`) with q strapped to VSS and qb to VDD in
Metal1, so it holds no state and leaks as a cell holding 0. The two dummy rows share the data bitlines, and
both their access gates are on VSS: each wordline pad's Metal2 stub is bridged to the VSS rail beside it and has
no Via2. The two dummy columns have bitlines of their own, joined to VSS (BL) and VDD (BLB) by Metal2 jumpers.
Mirrored rows share a wordline pad, so the pad of a dummy column on the edge it shares with a data cell is that
word's wordline, and one access device of each such dummy has its gate on WL[r]. Its drain and source are both
at VDD (qb and BLB), so it only loads the wordline; its other access device has its gate on VSS.

### Precharge and write driver

Both periphery cells are drawn by `snipcell/blocks/periphery.py` on the column's pitch, with the side that meets
the tap row at x = 0, where their Metal2 continues the column's rails. The array places them on the data
columns' levels with the column's flip in y, and turns the precharge in x to face the core.

- `precharge`: MP1 and MP2 pull BL and BLB to VDD and MEQ joins them while PRE_N is low. MP1 and MP2 are a
  `mirrored_pair` on a shared VDD source, and MEQ is a `mos` on the pair's BLB diffusion, in the column's
  n-well stripe with an n-well tie beside them. The three gates meet in a poly bar in the track that the
  column's VSS rail takes elsewhere, and climb from there to the PRE_N line on Metal3.
- `writedriver`: MN1 and MN2 in series pull BL to VSS when WE is high and D low, and MN3 and MN4 pull BLB
  when WE and D are high. The inverter MPI and MNI gives not D. The BL stack lies along the column's bottom
  side and the BLB stack, mirrored, along its top side, so WE is one poly line through both to its Metal3
  line. The inverter's nmos shares the BL stack's VSS diffusion, its pmos sits in the n-well stripe above, and
  the cell has an n-well tie and a substrate tie. D comes in on Metal2 at the far side.

The sizes are in the schematics `xschem/precharge.sch` and `xschem/writedriver.sch`, from which the layout reads
them. They were set by the study `make periphery` (outside CI, `snipcell/study/periphery.py`), which simulates the schematic
periphery on column 0 of signoff's extraction of the core alone (commit 0fe414b, before the periphery rows; the
make rule rebuilds it in a worktree of that commit). The far cell, word 0, starts in the other state; WL[0] and
WE rise with PRE_N high, and the write time runs from their 50% point to q and qb crossing. After the write the
precharge time runs from PRE_N falling through 50% to the driven bitline at 90% of VDD. Both limits are a
quarter of the march's 5 ns cycle, 1.25 ns, and the first sizes tried met both at every corner.

| cell | devices | w/l (um) |
|---|---|---|
| precharge | MP1, MP2, MEQ (pmos) | 0.5/0.13 |
| writedriver | MN1 to MN4 (nmos stacks) | 0.5/0.13 |
| writedriver | MPI (pmos), MNI (nmos) of the inverter | 0.3/0.13 |

| corner | write 0 (ps) | write 1 (ps) | precharge BL (ps) | precharge BLB (ps) | bitline (fF) | periphery off, 16 columns (nA) |
|---|---|---|---|---|---|---|
| tt | 264.1 | 265.5 | 206.6 | 206.8 | 16.75 | 1.07 |
| ss | 322.5 | 324.1 | 258.0 | 258.4 | 16.85 | 0.20 |
| ff | 224.8 | 226.2 | 158.5 | 158.7 | 16.65 | 6.71 |
| sf | 305.3 | 307.0 | 185.5 | 185.7 | 16.78 | 1.67 |
| fs | 233.4 | 234.7 | 225.4 | 225.7 | 16.72 | 1.46 |

These are from `make periphery` on 2026-12-26 (run folder `build/study/periphery/20261226-043216`, 1.2 V, 27 C,
`tran 1p 4n`, the study as committed in 07fd88a). The bitline is the charge that ramps it to 0.9 VDD over the
swing, 11.63 fF of it the extraction's wiring. The off-current is 16 times one precharge and the larger of one
write driver's with D at 0 or 1, in the retention state. About half of each write time is the bitline falling
through the stack. At tt the precharge time, 206.6 ps, lies between the bitline charged by MP1 alone at its
current into 0 V (170.5 ps) and the same charge taken over MP1's current at every bitline voltage (235.2 ps, a
DC sweep of MP1); the study flags a ratio to the second outside 1/1.4 to 1.4. The extraction has no wire
resistance, so where along the column the cell lies does not show in these times. Finding U3 of the design
review gave the driver 30 ps to flip the cell; these runs take 225 to 324 ps, within the limit by four times.

### Ports, labels and the supply grid

| port | layer | leaves at |
|---|---|---|
| WL[15:0] | Metal3 | the top edge, over the ring |
| PRE_N, WE | Metal3 | the top edge, from the precharge and write-driver rows |
| D[15:0] | Metal2 | the right edge, from each write driver |
| VDD, VSS | Metal3 | the straps of the tap rows, labelled once on the middle tap row |

BL[c] and BLB[c] are no ports: each carries a text label on its rail in the first tap row, so that the
extraction names them for the benches (in lower case, `bl[3]`, which ngspice reads alike). The tap rows form the
supply grid (finding T2 of the design review): their Metal3 straps join every column's VDD and VSS rails, and
each tap row's VSS strap runs on to the guard ring at both ends, where a Via2, a Metal2 landing and a Via1 drop
it onto the ring's Metal1. The periphery takes its supply from the rails of the tap row beside it. The abstract
`lef/array16x16.lef` is a block: the ports are pins, and over each metal an obstruction covers the layer's
bounding box less the pins.

| part | count | area (um2) | share of the block |
|---|---|---|---|
| data cells | 256 | 1154.2 | 51.9% |
| edge dummies | 68 | 306.6 | 13.8% |
| tap cells | 54 | 243.5 | 10.9% |
| precharge | 16 | 177.4 | 8.0% |
| write drivers | 16 | 175.2 | 7.9% |
| guard ring, its clearance and the periphery rows' empty ends | | 167.9 | 7.5% |
| block (the ring's outer edge) | | 2224.7 | 8.69 um2 a bit, 1.93 times the bitcell |

### Schematic

The schematic is typed out by `xschem/array16x16.py` into `xschem/array16x16.spice` (`make views` writes it to
`build/netlists`, `make abstracts` renews the committed copy). It holds `bitcell6t`, `precharge` and `writedriver`
as xschem writes them, one subcircuit for each kind of dummy (the bitcell's devices with the nodes that its
metal ties), and the instances under the names of the tiler: `xr{row}c{column}` for the data cells, `xp{column}`
and `xw{column}` for the periphery. The tiler's list of latches names their storage nets, for example
`xr3c5/q`, which signoff's extraction calls `xr3c5_q`. The symbol `xschem/array16x16.sym` is for the benches.

### Retention

The retention testbench (`xschem/tb_retention.sch`, `build/benches/retention.sp`) holds the whole extracted array
at {vdd} with every wordline, WE and D at 0 and PRE_N at 0, so the precharge holds the bitlines at VDD and the
write drivers are off. `python -m snipcell.measure.retention` writes the tiler's list of the 256 data latches
(`build/benches/retention_latches.txt`) and, from that list, the deck's two include files: the nodesets, in a
checkerboard with q = VDD where word + bit is even, and the state check. The check counts a latch as held when
its storage nets end at least 0.8 VDD apart the stored way, and echoes the name of every latch that does not.
The deck prints `latches`, and `current_na`, the current of the VDD source, only when every latch holds. The
edge dummies hold no state and are not in the list (finding U1). The list is refused when it is empty, garbled,
holds a latch twice or a count other than the tiler's (tests/test_retention.py).

| corner | current_na | latches |
|---|---|---|
| tt | 26.415 | 256 |
| ss | 4.2844 | 256 |
| ff | 161.76 | 256 |
| sf | 17.030 | 256 |
| fs | 57.735 | 256 |

The figures are from `signoff sim signoff/array.toml retention --corner C` on 2026-12-26 on the extracted array of
commit 298ed0a, 14 to 15 s a corner, against at most 256 nA; the schematic at tt gave 26.942 nA. The current of
the VDD source includes the 1.86 nA (at ff) that leaves through the gate nets' 0 V sources. A second simulation,
`python -m snipcell.study.retention` (same day, ff, 9.6 s), measures each part alone: an extracted bitcell leaks
0.5027 nA holding either value, a precharge 0.0677 nA and a write driver 0.2033 nA. The 324 cells, dummies
included, and 16 of each periphery cell sum to 167.21 nA, and the whole array's 161.76 nA is 0.967 of that
(within the 10% asked for). Counted with BL at 0, as 36 of the dummies have it, the sum is 162.02 nA. In
tests/test_retention.py a deck with one latch's nodeset dropped and another latch's storage net misspelt prints
no current and names both latches (the dropped one sat at q = qb = 0.516 V and the array drew 10.29 uA in a
scratch run), and the clean deck checks exactly the tiler's 256 latches.

### March

The march testbench (`xschem/tb_march.sch`, `build/benches/march.sp`) runs March C- on words 0 and 15 of the
whole extracted array at 1.2 V: up(w0); up(r0,w1); up(r1,w0); down(r0,w1); down(r1,w0); up(r0), one operation a
5 ns cycle, 20 cycles in `tran 20p 100n`, with wiring capacitance only (parasitics `c`). A write drives all 16
bits of the word alike, because the bench ties the 16 D inputs together. The other 14 wordlines stay at 0, and
the 240 latches that the march does not touch start in the retention bench's checkerboard.

| time in the cycle (ns) | event |
|---|---|
| 0.1 | D takes a write's value |
| 1.0 | PRE_N rises, precharge off |
| 1.1 | WE rises (writes only) |
| 1.2 | the word's wordline rises; its midpoint is at 1.225 |
| 1.325 | strobe of a read, 100 ps after the wordline's midpoint |
| 2.2 | the wordline falls |
| 2.3 | WE falls |
| 2.5 | PRE_N falls, precharge on until 1.0 of the next cycle |
| 5.0 | end of the cycle, where a write is judged |

Every edge takes 50 ps. `python -m snipcell.measure.march block` writes the PWL sources, the saved nets and the
table from the tiler's latch list (`build/benches/march_*.inc`). The deck saves the controls, the 32 bitlines and
the 64 storage nets of the two words and writes them with `wrdata`. Each source drives the array through a
resistor (10 ohm for the controls and the idle wordlines, 1 ohm for the supply). Straight from ideal sources the
run stopped at its last step with a time step too small, at all five corners at 100 ns and once in six
shortened runs (at 25 ns). The source's current did not converge on a step of a few ulps there.

The post script `python -m snipcell.measure.march` decodes each cycle's operation from the saved controls and
refuses a run whose controls are not March C-, a missing vector, a transient that ends early and a garbled
table. A read of a bit is right when its bitline pair has split by at least 100 mV the stored way at the
strobe, and a write when the latch's q - qb is at least 0.8 VDD the written way at the end of its cycle. The
script names every wrong read and write and the read with the smallest split, and prints `fails` (wrong bit
reads and writes, of 160 each) and `split_min_mv`.

| corner | fails | split_min_mv | read that sets it | time (s) | peak memory (MiB) |
|---|---|---|---|---|---|
| tt | 0 | 326.66 | r0 of word 0, element 2 up(r0,w1), cycle 2, bit 0 | 255 | 188 |
| ss | 0 | 257.94 | r0 of word 0, element 6 up(r0), cycle 18, bit 0 | 265 | 188 |
| ff | 0 | 394.63 | r0 of word 0, element 6 up(r0), cycle 18, bit 0 | 258 | 188 |
| sf | 0 | 290.65 | r0 of word 0, element 6 up(r0), cycle 18, bit 0 | 265 | 188 |
| fs | 0 | 359.61 | r0 of word 0, element 6 up(r0), cycle 18, bit 0 | 256 | 188 |

`signoff sim signoff/array.toml march` gave these fails and splits on 2026-12-26 on the extracted array of the
tree of commit 58960ba with this bench (five corners at once on 8 cores, 267 s in all), and
`make march-study` the same figures from its own runs of the deck, with each run's time and ngspice's peak
memory (five at once). Bit 0 sets the smallest split at every corner. At ss the reads of 0, on BL, split by 258
to 259 mV and the reads of 1 by 274 to 277 mV, and in the read that sets the smallest split the 16 bits lie
within 0.6 mV, bits 0 and 15 lowest. The study also read the smallest split (ss, cycle 18) again over the first 19 cycles at a 5 ps step: 255.14 mV against 257.94 mV at 20 ps, 2.80 mV
apart against the 5 mV allowed, in 850 s and 221 MiB.

A cell of word 15 cut from its wordline, in a copy of the extracted array (tests/test_march.py, with the cell
named in tests/cases/march/cut_access.txt), fails every one of its five reads, with splits of -1.7 to 9.8 mV,
and both writes of 1, since it starts and stays at 0. Nothing else fails (tt, 256 s in `pytest` on
2026-12-26). The reads that follow a write of the other value on the shared bitlines are among the five.

The march is signed off on wiring capacitance alone. By hand, with the kit's sheet resistance of 0.088 ohm per
square, a 0.2 um Metal2 bitline across the block's 35.7 um has at most 16 ohm, and a 0.2 um Metal3 wordline along
the 62.3 um height 27 ohm. signoff's extraction with resistance (`signoff sim signoff/array.toml march --corner ss
-D parasitics=rc`, 10,638 resistors, 2026-12-26) puts every piece of bl[0] and blb[0] within 62 ohm of its label and every
piece of WL[0] and WL[15] within 86 ohm, contacts and vias included (shortest paths over its resistors, a scratch
script). That is 0.25% of the 25 kohm that an ss cell's read presents (48 uA into 16.7 fF at the strobe), and 86
ohm into the wordline's load of some 45 fF (17.5 fF of wiring and 32 access gates) is at most 4 ps, against a 50 ps
edge and a 100 ps strobe. The march itself on that netlist did not finish: signoff's run stopped at the bench's
30-minute limit, and a run of the same deck by `snipcell.study.march` had reached 6 ns of the 100 ns after 157
minutes when it was stopped, so the resistance has no measured effect on the split yet.

### Sign-off

`signoff run signoff/array.toml` judges the whole array. On 2026-12-26 (8 cores, the tree of commit 58960ba with
the march) it passed drc, lvs (2088 devices and 36 ports), pex, lef and the committed copies, the bench `taps` read
6.1 um against at most 10 um, the retention row met its 256 nA at all five corners, the march had no fail at any
corner, and the planted fault `tap_row_deleted` was caught, ending in `SIGNOFF PASS` after 293 s, of which the
specification's benches took 284 s. In CI on a clean clone of commit 31e0be5 (2026-12-26, empty HOME, held to two
cores with taskset) the array's sign-off took 784 s and the whole CI 1688 s, with pytest at 444 s (203 s on commit
74de728, before the march and its cut-cell case). On a clean clone of commit a38b076 held to seven cores, the
eighth running another simulation, the array's sign-off took 300 s and the whole CI 930 s (pytest 479 s). On a
clean clone of commit 01a301e with all eight cores they took 321 s and 971 s (pytest 492 s).

The fault `tap_row_deleted` is the patch `tests/faults/tap_row_deleted.patch`, which drops the middle tap row
from the tiler call in `snipcell/blocks/array16x16.py` (`make views` rebuilds the array from the copy). Without
that row the farthest N+ point of the array lies 12.33 um from a substrate tie (a scratch run of the rule script
on the array drawn without it), inside the kit's 20 um, so the kit's latch-up rules cannot see the fault
(finding R5) and it has no drc entry.

## Own rule script

`snipcell.rules` measures three things on a GDS cell with klayout.db regions, beside the kit's DRC deck that
signoff runs. The limits of LU.b and of the wide-metal spacing are written once at the top of the module, and
the layers come from `snipcell.tech`.

| measurement | what is measured | printed as |
|---|---|---|
| LU.b | each N+ area (Activ outside NWell and pSD), at its farthest point, to the nearest substrate tie (P+ Activ outside every NWell with a contact wholly on it); each area past 20 um is listed | `lu_b.max_distance_um`, `lu_b.areas_over_limit` |
| wide-metal spacing | the space beside a Metal1 line wider than 0.3 um (0.22 um) or a Metal2 to Metal5 line wider than 0.39 um (0.24 um) over a run above 1 um, on Metal1 to Metal5 0.6 um where width and run pass 10 um, and on TopMetal2 5 um beside a line wider than 5 um over a run above 50 um; each violation with its place | `wide_metal.violations` |
| tap distance | each transistor (GatPoly over Activ), at its farthest point, to a tie of its own well: a substrate tie for an nmos, an N+ tie with a contact inside the same NWell for a pmos | `taps.max_distance_um`, `taps.transistors` |

An edge of metal is a wide line's side unless a width check finds the metal behind it at most the threshold
across, so a line exactly 0.3 um wide is not wide. The gaps between facing edges closer than the rule's space
are joined where they touch, one edge direction at a time, so that a jog in either edge does not split a run
while the space stays under the rule, and the run is their length along the line. A dent deep enough that the
space there meets the rule ends the run. A place that breaks two rules (a line wider than 10 um at 0.2 um)
counts once for each. In a scratch run on 2026-12-26 the kit's KLayout deck (`run_drc.py --table=metal1`) and
the script were given ten Metal1 cases, and agreed on nine: a plain line pair, spaces of 0.219 and 0.221 um,
widths of 0.3 and 0.305 um, runs of 1.0 and 1.005 um, a 20 nm dent and a 10 nm bump. On the tenth, two 10 nm
dents that leave 0.21 um over a run of 3 um, the script finds one violation and the deck none, because the deck
measures the run edge pair by edge pair.
Distances are Euclidean, to the tie's diffusion. The farthest point is found by halving boxes of the area until
none can lie more than 0.5 nm beyond the farthest corner found, because a box's distance to one tie is greatest
at one of its corners. A shape that is not Manhattan is refused, not measured.

`python -m snipcell.rules check GDS [--cell NAME] [--only lu_b,wide_metal,taps] [--netlist FILE]` exits 0 when
LU.b and the wide-metal spacing are met, 1 when either is missed, and 2 when a measurement cannot be made: a
missing or unreadable file, a missing cell, a transistor with no tie of its own well, a gate across a well edge,
a shape that is not Manhattan, or a netlist whose MOS count differs from the layout's transistors. The script
does not judge the tap distance, whose limit is the specification's row `tap_distance` (at most 10 um). The
bench `taps` of `signoff/array.toml` runs `python -m snipcell.rules taps` on the array's GDS and on
`$SIGNOFF_NETLIST`, which signoff requires of a command bench (finding U2), and prints `max_distance_um` and
`transistors`. The netlist's MOS devices are counted through its subcircuits, with `m` and `ng`, reading
comments and continuation lines as ngspice does; an include, an undefined or twice-defined subcircuit or a
garbled line is an error.

`make rules` (run by `make test`) prints, in `make test` on the tree of commit 07fd88a (2026-12-26):

| cell | LU.b (um) | N+ areas past 20 um | wide-metal violations | tap distance (um) | transistors |
|---|---|---|---|---|---|
| array16x16 | 6.345 | 0 | 0 | 6.100 (an nmos) | 2088, as in the extracted netlist |
| taprow (tapstrap, bitcell6t, tapstrap) | 1.026 | 0 | 0 | 0.781 | 6 |
| bitcell6t alone | no tie | 4 | 0 | not run (no tie to measure to) | |

The bitcell has no ties of its own (finding R1), so alone it misses LU.b, and `make rules` requires exactly
that miss; in the row that signoff's drc lays it meets the rule. tests/test_rules.py holds cases just inside
and outside each limit (an N+ area 19.9 and 20.1 um from its tie; spaces 1 nm either side of 0.22 and 0.24 um
on each metal and 10 nm either side of 0.6 and 5 um; widths and runs at and one grid step past each threshold), the
greatest distance picked from two unequal areas and two unequal transistors in both orders, jogs in the
facing edges, ties of the wrong well and without a contact, the bare bitcell's miss, the bench on the built
array and on a netlist with one device more (which must fail), and a missing GDS, a missing cell and a garbled
file. The distance is compared with a hand calculation (a square 14 and 10 um from a tie in x and y, an nmos
3.7 and 2 um from one) and with a 5 nm grid over every nmos gate of the built array, which agrees within 5 nm.
tests/test_array.py tiles two columns tied at their ends alone: 12 words put the farthest transistor 9.45 um
from a tie and 13 words 10.09 um.

## Setting up

The two commands are:

```
make          # the main job: views, then the bitcell's two sign-off runs and the array's
make test     # the tests: pytest, the extraction against Magic, make rules, the three sign-off runs
```

`make setup` (run by both) makes `.venv` with the package and its test extras. The flow needs the IHP SG13G2 kit
under `PDK_ROOT` (default `/opt/pdk`), xschem, KLayout, Magic, ngspice, GNU time (`/usr/bin/time`, which measures
the peak memory of the study's ngspice runs) and patch, and the sign-off command `signoff`.

## Sign-off

`signoff` is a tool the project needs: `signoff run signoff/bitcell.toml` judges the bitcell and the tap cell
(DRC, LVS, extraction, LEF and the specification rows), and `signoff run signoff/array.toml` the array (section
Array). Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has every failing item on the list `signoff/pending`, which CI prints and
which names everything of the specification that is not built or not met yet.

The bitcell is signed off twice, on two extractions of the same layout. The first run simulates Magic's extraction,
which signoff makes itself. The second, `signoff run signoff/bitcell.toml -D variant=-own -D
extracted=build/pex/bitcell6t.spice` (its report in `build/signoff/bitcell-own`), simulates the project's own
extraction (section Parasitic extraction). signoff accepts that netlist only when it matches the schematic and holds
at least half of Magic's capacitance. `make signoff` and `make test` run both, and the rows of signoff/pending that
start with `bitcell:` cover both runs.

The limits are locked: `signoff/*.limits.toml` are exact copies of the project's locked files and are never
edited here.

The bitcell's two planted faults are `[[fault]]` entries of `signoff/bitcell.toml`: the pull-down cut to the
access width must fail `spec:read_snm`, and the access length tripled must fail `spec:write_margin`. Each is a
patch on `xschem/bitcell6t.sch` under `tests/faults/` (written by `tests/faults/make_patches.py` from the
schematic's sizes), and `make views` builds the faulty layout, netlist and own extraction from it. Neither is caught on the
chosen size; both stay open in `signoff/pending` with their figures and five recorded attempts (doc/sizing.md,
section Faults).

## Benches

The hold and read testbenches (`xschem/tb_hold.sch` and `xschem/tb_read.sch`, netlisted by `make views` to
`build/benches/hold.sp` and `read.sp`) take the butterfly of one `bitcell6t` instance. Node q is forced from 0
to VDD through 1 mOhm while qb is recorded, then qb is forced and q recorded, with the other resistor at
1e15 Ohm. The wordline is at 0 for hold and at VDD for read, and both bitlines and every supply follow
`{vdd}`. A run below 1.2 V also takes a butterfly every 20 mV on the way down from 1.2 V. The post script
`python -m snipcell.measure.snm` reads the sweeps from the run folder and prints `snm_mv` and `stable_points`.

The SNM routine finds the crossings of the two curves and calls a crossing stable where the loop gain is below
1. The data states are the two outermost stable crossings, each data lobe runs from its data state to the next
crossing inward, and the SNM is the largest square of the smaller lobe. Fewer than two stable crossings read
0, and so does a walk down the supply in which either data state has vanished. Each curve is carried on flat
past the ends of its sweep, because a node held a few hundred nV beyond a rail puts a data state just outside
the swept square.

The write testbench (`xschem/tb_write.sch`, `build/benches/write.sp`) starts the cell at q = VDD with a nodeset,
holds BL at 0 and BLB at VDD, and sweeps the wordline from 0 to 1.5 VDD in steps of VDD/1000. The post script
`python -m snipcell.measure.write` takes the first point at which q is below qb as the flip and prints
`margin_mv`, VDD minus the wordline voltage there (so the margin errs low by at most one step, 1.2 mV at 1.2 V),
and `flip_wl_mv`. A sweep in which the cell never flips is a failed measure. In tests/test_write.py two
transients, with the wordline held 10 mV above and 10 mV below the flip voltage at sf and at fs, flip and hold.
One case there is a listed miss (an xfail): ngspice hands the sweep's top to `dc` with six digits, so at a supply
such as 0.135625 V, whose 1.5 VDD needs seven, the sweep ends one step short and the measure refuses it. The row
runs the bench at 1.2 V only. The study's supply walks sweep the wordline to VDD, and their measure checks the
sweep's top in the same way.

The data-retention testbench (`xschem/tb_drv.sch`, `build/benches/drv.sp`) runs one mismatch sample in one
ngspice run. It takes the hold butterfly (WL at 0, both bitlines at VDD) at 1.2 V and at 0.05 V first, and
then bisects on the supply, with `alterparam` and `reset` (the sample is kept under `.option seed`), until the
supply at which the hold SNM falls to 20 mV lies within 1 mV: 13 butterflies a run. Both curves are taken
on one grid of q - qb: a swept source and two controlled sources force q = (q - qb) + qb, then qb =
q - (q - qb). The deck finds the SNM of each butterfly in its control script, and the post script
`python -m snipcell.measure.drv` measures each butterfly again with the SNM routine. It fails the run when the
two disagree by more than 0.01 mV, when the bracket's ends do not hold the 20 mV crossing, when a butterfly
has more than two stable crossings (a lone butterfly does not tell which are the data states), when a supply
of the run reads under 20 mV above one that holds it, or when the bisection stopped wider than 1 mV. It
prints `drv_mv`, the lowest supply of the run whose hold SNM is at least 20 mV, so the DRV errs high by less
than 1 mV. In tests/test_drv.py the bisection agrees with a stepped search on three samples within 2 mV, and the
hold bench run at one sample's DRV gives 20 mV within the bisection's last step. The bisection follows no data
state down the supply, so a state lost between two of its supplies while two other stable crossings remain
(case S1 of doc/design_review.rst) leaves a lone butterfly whose lobe it reads as the SNM.

A seed does not give the same figure in the tests as in sign-off. The tests run the schematic netlist, whose
six devices come in the order PU1, PD1, PG1, PU2, PD2, PG2; sign-off runs the extracted netlist, which lists
them in the order Magic found them, with drawn diffusion areas and perimeters and the wiring capacitance. On
the earlier cell (pull-up 0.15/0.13 um, pull-down 0.5/0.13 um, access 0.3/0.13 um) at tt, seed 1, the drv
bench gave 131.982 mV on the schematic netlist and 140.405 mV on sign-off's deck (in sign-off's run on
2026-12-25, and again when that deck was run through `snipcell.spice.run`). The extracted devices alone, in
Magic's order but without their diffusion areas, perimeters and capacitors, gave 122.998 mV: the order moves
the draws to other devices, and the drawn diffusions move the figure again. Sign-off's further library lines
(HV MOS, resistors, capacitors, HBT, diodes, with mismatch) left the schematic figure at 131.982 mV. These were
single runs in a scratch folder; no test holds them.

The leak testbench (`xschem/tb_leak.sch`, `build/benches/leak.sp`) holds the cell at q = VDD with a nodeset,
the wordline at 0 and both bitlines at VDD, and prints `current_na`, the current of all four sources, only
while the cell holds its state. No row of the specification reads it; the sizing study does. In
tests/test_leak.py the earlier cell's leakage at ff (233 pA) lies within 30% of a hand calculation from one
nmos's and one pmos's off-current per um (174 and 450 pA/um at L = 0.13 um), scaled by the widths of the
three devices that are off (206 pA).

The rows measured so far, from `signoff run signoff/bitcell.toml` on 2026-12-25 on the chosen size, as committed
in 87c15db (extracted netlist, 27 C, corners tt, ss, ff, sf and fs of cornerMOSlv, 8 cores):

| row | limit | worst | at |
|---|---|---|---|
| hold_snm | at least 250 mV | 427.6 mV | ff |
| read_snm | at least 120 mV | 164.4 mV | ff |
| write_margin | at least 200 mV | 382.8 mV | sf |
| read_snm_sigma_over_mean | at most 0.1666 | 0.0459 (mean 188.0 mV, sigma 8.6 mV) | tt, 40 samples |
| retention_voltage | at most 500 mV | 196.0 mV | fs, sample 24 of 40 |
| read_snm_0v6 (stretch) | at least 60 mV | 97.5 mV | fs, 0.6 V |
| cell_area (stretch) | at most 6 um2 | 6.0147 um2, missed | the bounding box |

Sign-off prints the cell's outline as bitcell6t.area_um2 (4.5087 um2, the pitch an array pays) but judges the
stretch area row on the layout's bounding box, which takes in the shapes that the cell shares with its
neighbours across its sides (1.63 by 3.69 um). By that box the cell misses the stretch row by 0.0147 um2. A
stretch row fails nothing, so it has no row in signoff/pending. The DRV over the 40 samples at each corner
(same run), least, mean and greatest in mV: tt 109.0, 123.1, 143.8; ss 103.3, 115.5, 136.5; ff 110.6, 124.8,
146.0; sf 109.5, 128.6, 152.2; fs 151.1, 172.3, 196.0. The specification step took 51 s, and the whole run
56 s of wall time.

## Parasitic extraction

`snipcell.pex` is the project's own extraction, on klayout.db. `make views` runs `python -m snipcell.pex.extract
bitcell6t`, which writes `build/pex/bitcell6t.spice`: a subcircuit with the schematic's ports in the schematic's
order, the six transistors as sg13_lv_nmos and sg13_lv_pmos with W, L, AS, AD, PS and PD, the wire resistors, and the
capacitors between nets. The storage nets keep the names q and qb of their labels.

The layer stack comes from the kit's ITF file (`libs.tech/parasitics/itf/sg13g2_typ.itf`), read at run time: the
thickness and permittivity of every dielectric, the thickness and sheet resistance of every conductor, and the
resistance of every via. The file lists the stack from the top down. A conductor is taken to sit at the bottom of
the dielectric listed just before it, and heights count from the bottom of the dielectric that holds the diffusion.
On that reading the plate capacitance of Metal2 and Metal3 to the silicon is 18.15 and 11.98 aF/um2, and of the
poly 87.44 aF/um2, against 18.18, 11.99 and 87.43 in the kit's Magic extraction rules. A missing file, an unreadable
line, a value that is no number and a via to an unknown conductor are errors.

The bitcell has no ties, and its neighbours draw the implant and n-well of its edge contacts, so it is extracted in
the row `build/gds/taprow.gds` that `make views` writes for the kit's LVS stand-in: tapstrap, bitcell6t and a
mirrored tapstrap, as signoff's drc lays them (finding T1 of doc/design_review.rst).
The devices and nets come from a LayoutToNetlist on the kit's layers, with these derivations of our own:

| layer | drawn as |
|---|---|
| nmos gate | Activ and GatPoly, outside NWell |
| pmos gate | Activ and GatPoly, inside NWell |
| n diffusion | Activ less GatPoly, outside pSD and NWell |
| p diffusion | Activ less GatPoly, inside pSD and NWell |
| substrate tie | Activ less GatPoly, inside pSD, outside NWell; joined to the substrate, the nmos body |
| n-well tie | Activ less GatPoly, inside NWell, outside pSD; joined to NWell, the pmos body |

Cont joins the diffusions and GatPoly to Metal1, and each via joins the metals that the ITF file names. A gate
under ThickGateOx is refused. The ties of the tap cells put the bodies on VSS and VDD and join the bitcell's two VSS
rails into one net. Of the row, the extraction keeps the devices whose gates lie inside the bitcell's boundary, the
capacitance of the wiring inside the boundary, and the resistance of all that the bitcell draws, with the contacts
that straddle its sides. A label names its net; two labels on one net, or one label on two nets, are errors.

Resistance is found net by net by klayout.pex's RNetExtractor (square counting), with the ITF's sheet resistances and
each via's RPV times its AREA. A Cont on diffusion takes the resistance of ContIntActiv and one on poly that of Cont.
Each device terminal is a port of the net's network: the gate over the channel, and a 10 nm strip of the diffusion
along each side of the gate. The lowest labelled point of a net is the node that carries the net's name, and every
other node is NET__n. A piece of a net that reaches the rest only through a tie, or through a neighbouring cell, is
tied to that node by 1 mOhm at its own label. Each net's capacitance is placed on its named node.

Capacitance is taken for every conductor but the diffusion, whose junctions the transistor models hold through AS,
AD, PS and PD, and for the poly without the gates over the channels:

- Plate: the area of a shape over the nearest conductor below it, or over the n-well (its net) or the substrate,
  through the slabs between.
- Fringe: each outer edge of a shape carries half of Sakurai and Tamaru's 2.80 (t/h)^0.222 of a line over a plane
  ("Simple formulas for two- and three-dimensional capacitances", IEEE Trans. Electron Devices, 1983). The field is
  spread over a strip outside the edge, as wide as the shape's height over the silicon. The part of the strip over a
  lower conductor goes to it, with h the gap to it, and the part under a higher one to that one; the rest goes down
  to the n-well or the substrate. A shape of the same layer shades the strip, and what lies beyond it.
- Coupling on one layer: two nets facing each other closer than the same height couple by Sakurai and Tamaru's
  0.83 (t/h) - 0.07 (t/h)^0.222 times (s/h)^-1.34 per um of facing length, less the part of the gap that a third
  net fills. The 0.03 (w/h) term of that formula is left out.

The permittivity of each term is the series permittivity of the slabs between its two heights. Inside a boundary the
edges that the boundary cuts carry no fringe, and each side of a coupling across it counts half.

The proof on plain wires is in tests/test_pex.py, in CI. Each wire is 0.2 um wide and 100 um long, drawn by the test,
and each hand figure is written out there from the ITF values:

| wire | extracted | hand | what the hand figure is |
|---|---|---|---|
| Metal1, R between points 99.8 um apart | 54.89 Ohm | 54.89 Ohm | 0.110 Ohm/sq x 499 squares |
| Metal2 with a Via1 at each end, R | 61.82 Ohm | 61.82 Ohm | 0.088 Ohm/sq x 498 squares + 2 x 9 Ohm |
| Metal1 alone, C to the substrate | 8.93 fF | 9.01 fF | Sakurai and Tamaru, 1.15 w/h + 2.80 (t/h)^0.222 |
| Metal1 alone, C to the substrate | 8.93 fF | 8.63 fF | the kit's Magic rules, 35.015 aF/um2 and 39.585 aF/um |
| Metal2 alone, C to the substrate | 7.81 fF | 7.85 fF | Sakurai and Tamaru |
| Metal1 beside Metal1 at 0.3 um, C between | 5.37 fF | 5.48 fF | Sakurai and Tamaru's coupling, with its w/h term |
| Metal2 beside Metal2 at 0.3 um, C between | 7.02 fF | 7.15 fF | the same |

A wire agrees when R lies within 1% and C within 10% of its hand figure, and values just past either fail. The
Metal1 wire drawn on Metal2 misses both Metal1 figures, and a via stack with its Metal2 drawn on Metal3 is refused
because its two labels then name two nets. One case is a listed miss (an xfail in the same file): on Metal1 at
0.3 um the coupling is 0.45 of the sidewall capacitance in the kit's Magic rules (28.735 aF/um over the spacing less
0.057 um, 11.8 fF). Sakurai and Tamaru fitted their formula down to s/h = 0.5, and Metal1 at its least spacing lies
at 0.17, so our coupling at close spacing is likely low.

The capacitance of each net of the bitcell against Magic's (`signoff extract signoff/bitcell.toml bitcell6t`, which
extracts the lone cell and counts the substrate as VSS), from `make pex-compare` on 2026-12-26 at commit 008c003:

| net | snipcell.pex (fF) | Magic (fF) | ratio |
|---|---|---|---|
| BL | 0.366 | 0.604 | 0.61 |
| BLB | 0.366 | 0.604 | 0.61 |
| VDD | 0.811 | 0.774 | 1.05 |
| VSS | 1.094 | 2.174 | 0.50 |
| WL | 0.720 | 1.104 | 0.65 |
| q | 0.529 | 0.480 | 1.10 |
| qb | 0.529 | 0.480 | 1.10 |
| total | 2.207 | 3.110 | 0.71 |

The tap cell's Metal3 straps (section Array) lowered our figures from a total of 2.274 fF at commit cd2507a.
They lie 0.82 um from the wordline, within Metal3's height over the silicon, and cut the strip into which our
model spreads the wordline's fringe; the coupling to the strap gives back less than the fringe cut off, so WL to
VSS fell from 0.516 to 0.416 fF. A grounded conductor brought near a line cannot lower the line's total
capacitance, so this is a weakness of the model, kept as a listed miss in tests/test_pex.py (a Metal3 line loses
0.64 of its 7.04 fF when a grounded Metal3 line comes within 0.82 um). The VSS ratio now sits at the 0.5 bound of
the test below.

A net's figure is the sum of the capacitors that touch it, so every capacitor counts on two nets. tests/test_pex.py
holds the total and the VSS figure within 0.5 to 2 times Magic's, and checks that the diffusion areas equal Magic's
(0.111 um2 on both sides of a pull-up, where the lone cell gives 0.066 on one side). The bitlines and VSS, which run
at the least spacing of Metal2 along the whole cell, read lowest, which fits the low coupling above. Magic also
counts the fringe at the ends of the rails, which the row does not have. The pull-up perimeters differ as well: PS
and PD are 1.34 um on both sides here, where Magic gives 2.56 um on the side at the cell's edge.

The two sign-off runs of 2026-12-25 at commit cd2507a (`make test`, 8 cores, 27 C, corners tt, ss, ff, sf and fs)
give the figures below. The runs in CI on a clean clone of commit 008c003 (2026-12-26), after the tap cell gained
its Metal3 straps, gave every figure of the table again to the digit.

| row | limit | Magic's extraction | own extraction | at (own) |
|---|---|---|---|---|
| hold_snm | at least 250 mV | 427.6 mV | 427.5 mV | ff |
| read_snm | at least 120 mV | 164.4 mV | 163.5 mV | ff |
| write_margin | at least 200 mV | 382.8 mV | 382.8 mV | sf |
| read_snm_sigma_over_mean | at most 0.1666 | 0.0459 | 0.0418 | tt, 40 samples |
| retention_voltage | at most 500 mV | 196.0 mV (fs, sample 24) | 198.8 mV (fs, sample 17) | fs |
| read_snm_0v6 (stretch) | at least 60 mV | 97.5 mV | 97.5 mV | fs, 0.6 V |
| fault pull_down_cut_to_access_width, read SNM | under 120 mV to be caught | 142.1 mV | 141.4 mV | ff |
| fault access_length_tripled, write margin | under 200 mV to be caught | 280.8 mV | 280.8 mV | sf |

Every binding row passes on both, and both runs end OPEN on the same rows of signoff/pending. The retention voltage
differs by 2.8 mV, more than 2 mV. The two netlists list the same devices in another order, and the kit's mismatch
draws its values instance by instance in the order of the netlist, so a seed falls on other devices. A run of the
specification on a copy of our netlist with its devices put in Magic's order (`signoff run signoff/bitcell.toml -D
variant=-order -D extracted=build/pex/bitcell6t_magic_order.spice --only spec`, a scratch run on 2026-12-25 on the
extraction of commit cd2507a) gave 196.0 mV at fs, sample 24, as Magic's run does, and sigma over mean 0.0462. The read SNM there stayed at 163.5 mV, so its 0.9 mV comes from the netlists themselves and
not from the order. These benches are DC sweeps, so the capacitance does not enter any row.

## Sizing study

`make sizing` (outside CI) runs `snipcell.study.sizing`: every candidate of three grids of device sizes
(`widths`, pull-downs at the least length, `lengths`, longer pull-downs, and `pullups`, longer and narrower
pull-ups; `make sizing GRID=pullups` runs one) through the hold, read, write, leak and drv benches on schematic
netlists at the five corners, with its area from the layout generator. `snipcell.study.runner` builds each deck
from the netlisted bench with the candidate's sizes, runs one ngspice process (one thread) a job in a folder of
its own, shares the jobs among worker processes (one a core by default), and keeps a record of every result in
`build/sizing/jobs.jsonl`, so that a call started again runs only what is missing. Mismatch samples are drawn
under `.option seed`. The study writes `doc/sizing.csv` (every figure of every candidate), the front and the pick
into `doc/sizing.md`, and the plot `doc/sizing.png`. Its merit, the tie band of one write-walk step (20 mV) within
which the planted faults, then the bounding box, then the leakage decide, its runs' times and the faults on every
candidate are in `doc/sizing.md`.

For the pick and for the first candidate outside the finalists that catches each planted fault, the study then
bisects the write walk's last two steps at every corner to 1 mV, with walks of a single step, and takes the DRV
over the finalists' 40 samples at the five corners (`doc/sizing.md`, section Faults). tests/test_write.py runs the
write bench, with its own finer sweep, at both ends of such a bracket: it writes the cell at the top and not at
the foot. `make devices` writes the table of one nmos of each length alone into the same document.

## Margin study

`make study` (outside CI) takes hold SNM, read SNM and write margin of the extracted bitcell at 52 supplies from
1.2 V down to 0.18 V, over 100 mismatch samples at tt and at fs, fits the minimum supply and the margin study's
models to the worst-case curves, and writes `doc/study.md`, whose method and results are there. It needs
`build/extracted/bitcell6t.spice`, which `make extracted` writes with `signoff extract`. In the runs tt-n100-seed1
and fs-n100-seed1 of 2026-12-25 on the chosen size (`make study` at commit 87c15db, 8.3 min for the sweep on 8
workers on 8 cores) the read SNM sets the minimum supply of the worst of 100 samples, 216 mV at tt and 311 mV at fs.
The hold SNM's low-end line reaches 0 at 101 and 154 mV, and the write margin levels off and gives no minimum
supply: a low-end line whose zero lies at or below 0 V, or whose 95% interval reaches 0 V, gives none.

`snipcell.study.sweep` runs the samples in batches of ten, one ngspice process (one thread) a batch in a folder of
its own, the batches shared among worker processes (one a core), and keeps every result in
`build/study/jobs.jsonl` as the sizing study's runner does. A batch deck sources each sample from a file of its
own that sets `.option seed`; ngspice draws the sample as it reads the file and again, equal, at every `reset`, so
the walk down the supply keeps the sample. A `setseed` before `source` draws the same first sample but a new one at
the first `reset`, which is why it is not used. After each supply the deck runs `destroy all`, after each sample
`remcirc`, and it saves only the forced and probed nets. Each batch's peak memory is measured by GNU time, because
the rusage of a child of the Python process also counts the process it was forked from. One CSV a corner,
`build/study/CORNER-nN-seedS/sweep.csv`, holds the mean, sigma, worst (with its seed) and the count at 0 of each
figure at each supply; its first line names the run, the seed, N and the corner. `python -m snipcell.study.report`
fits and plots those tables. The fitter (`snipcell.study.fit`) raises an error on a curve with fewer than three
points above 0 past its last 0, on a low end that does not rise, and on a run table that is missing or garbled.

`make spread` (outside CI) takes the same three figures with threshold spread by gate-series sources instead of the
kit's mismatch (margin study, section 4): one voltage source in series with each gate of the extracted bitcell,
nominal tt models, chi = 3 sigma from 20 to 150 mV in 10 mV steps, 100 samples a level drawn by numpy with the
level's chi in mV as seed. For each level and figure `snipcell.study.spread` finds the zero of the worst sample by
bisection on the 20 mV grid carried down to 0.02 V, in coarse probes of every sample, then walks the five supplies
above it in full steps. It fits v0 there with the sweep's fitter, and sweeps 0.18 to 1.2 V in full at 20, 50 and
150 mV for the plots. It also runs a law with each device's sigma from the kit's mismatch, each device size alone
under the kit's mismatch, and the read SNM at 0.3 V over 1,000 samples of the kit's mismatch and of that law.
`python -m snipcell.study.spread_report` fits v0(chi), the surfaces of the study's equations 9 and 10 and the
plane of its equation 11, and writes the last section of `doc/study.md` with `doc/spread.csv` and three plots. The
run prints a benchmark line (each stage's time, the workers and cores, and peak memory). In run spread-tt-n100 of
2026-12-25 on the chosen size (commit bfd301d, 8 workers on 8 cores) the search and windows took 8.2 min, within an
aim of 10 minutes. With the full sweeps and the kit comparison the run took 24.2 min, and each ngspice process
peaked at 17 MiB. The read v0 rose from 157 mV at chi = 20 mV to 475 mV at 150 mV, with v0 = 3.03 chi + 0.083 V.
The write margin gave no v0 at four levels, and its line through the other ten misses them by 63 mV rms. These
unmet parts have no locked row, so they are listed here and in `doc/study.md`.

In tests/test_sweep.py a batch of ten samples at 12 supplies peaks within 20% of a one-sample batch, and the same
batch with `destroy all` and `remcirc` taken out (a patch in tests/cases/study applied to a copy) peaks more than
20% higher. `make study-bench` runs 12 supplies x 10 samples of each figure batched and as one process a sample,
one after the other on one core, checks that both give the same figures, and prints the ratio of their times.

## Layout

```
snipcell/          the library: tech/, primitives/, blocks/, measure/, pex/ (the own extraction: the ITF stack,
                   devices, resistance and capacitance, the comparison with Magic), study/ (the runner, the
                   sizing study and its device table, the supply sweep, its fitter and report, the threshold
                   spread and its report), geometry.py, lef.py, rules.py (the own rule script), schematic.py,
                   spice.py (the project's own ngspice runs), cli.py
xschem/            schematics, symbols and testbenches (tb_*.sch), xschemrc, netlists.mk; the array's netlist
                   array16x16.spice and array16x16.py, which types it out
lef/               the committed abstracts and the site
rules/             the kit's LVS deck on a tap row (tap_lvs.py, taprow.cdl), run by make rules with the own
                   rule script (snipcell/rules.py)
signoff/           sign-off configuration, locked limits, pending
tests/             pytest; cases/ holds inputs the project writes, faults/ the planted faults' patches,
                   brute_snm.py the tests' own SNM search, benchrun.py runs the netlisted benches on the
                   schematic netlist
doc/               design_review.rst, sizing.md with sizing.csv and sizing.png, study.md with its run tables
                   (study_tt.csv, study_fs.csv, spread.csv) and plots
```
