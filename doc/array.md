# Array

`array16x16` holds 16 words of 16 bits, the edge dummies, three tap rows, a precharge at word 0's end of every
bitline column and a write driver at word 15's end, all inside a substrate guard ring. It is drawn from the
cells described in Bitcell and tap cell and from the periphery cells below.

## Core and dummies

The core is drawn by `tile` (`snipcell/primitives/tiler.py`), in the memory's own terms. A row is a word, placed
along x, with its wordline along y, and a column is a bitline pair, along x. Every second row is mirrored in x
and every second column in y, so that neighbours share their edge contacts, their VSS rails and their wordline
pads.

A column runs tap row, dummy row, words 0 to 7, tap row, words 8 to 15, dummy row, tap row
(`TAP_ROWS_AT = (0, 8, 16)` in `snipcell/blocks/array16x16.py`). A tap row is a line of tap cells across every
column, dummy columns included, so at most four cells lie between any cell and its nearest tap row. The own rule
script puts the farthest transistor 6.100 um from a tie of its own well, against the specification's 10 um, and
12.11 um without the middle tap row (Own rule script, section Results).

The guard ring's Activ lies 0.34 um outside the outline of the core and periphery. The distance is taken from
how far each layer passes that outline and the kit's spacing to the ring, and the pSD spacing decides.

A dummy is the bitcell drawn by the same generator (`bitcell6t.dummy`) with q strapped to VSS and qb to VDD in
Metal1, so it holds no state and leaks as a cell holding 0.

- The two dummy rows share the data bitlines, and both their access gates are on VSS. Each wordline pad's
  Metal2 stub is bridged to the VSS rail beside it and has no Via2.
- The two dummy columns have bitlines of their own, joined to VSS (BL) and VDD (BLB) by Metal2 jumpers.
- Mirrored rows share a wordline pad, so the pad of a dummy column on the edge it shares with a data cell is
  that word's wordline, and one access device of each such dummy has its gate on WL[r]. Its drain and source
  are both at VDD (qb and BLB), so it only loads the wordline. Its other access device has its gate on VSS.

## Precharge and write driver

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
them.

| cell | devices | w/l (um) |
|---|---|---|
| precharge | MP1, MP2, MEQ (pmos) | 0.5/0.13 |
| writedriver | MN1 to MN4 (nmos stacks) | 0.5/0.13 |
| writedriver | MPI (pmos), MNI (nmos) of the inverter | 0.3/0.13 |

They were set by the study `make periphery` (outside CI, `snipcell/study/periphery.py`). It simulates the
schematic periphery on column 0 of signoff's extraction of the core alone (commit 0fe414b, before the periphery
rows), and the make rule rebuilds that core in a worktree of that commit.

- The far cell, word 0, starts in the other state. WL[0] and WE rise with PRE_N high, and the write time runs
  from their 50% point to q and qb crossing.
- After the write the precharge time runs from PRE_N falling through 50% to the driven bitline at 90% of VDD.
- Both limits are a quarter of the march's 5 ns cycle, 1.25 ns, and the first sizes tried met both at every
  corner.

| corner | write 0 (ps) | write 1 (ps) | precharge BL (ps) | precharge BLB (ps) | bitline (fF) | periphery off, 16 columns (nA) |
|---|---|---|---|---|---|---|
| tt | 264.1 | 265.5 | 206.6 | 206.8 | 16.75 | 1.07 |
| ss | 322.5 | 324.1 | 258.0 | 258.4 | 16.85 | 0.20 |
| ff | 224.8 | 226.2 | 158.5 | 158.7 | 16.65 | 6.71 |
| sf | 305.3 | 307.0 | 185.5 | 185.7 | 16.78 | 1.67 |
| fs | 233.4 | 234.7 | 225.4 | 225.7 | 16.72 | 1.46 |

These are from `make periphery` on 2026-12-26 (run folder `build/study/periphery/20261226-043216`, 1.2 V, 27 C,
`tran 1p 4n`, the study as committed in 07fd88a).

- The bitline is the charge that ramps it to 0.9 VDD over the swing, 11.63 fF of it the extraction's wiring.
- The off-current is 16 times one precharge and the larger of one write driver's with D at 0 or 1, in the
  retention state.
- About half of each write time is the bitline falling through the stack.
- At tt the precharge time, 206.6 ps, lies between the bitline charged by MP1 alone at its current into 0 V
  (170.5 ps) and the same charge taken over MP1's current at every bitline voltage (235.2 ps, a DC sweep of
  MP1). The study flags a ratio to the second outside 1/1.4 to 1.4.
- The extraction has no wire resistance, so where along the column the cell lies does not show in these times.
- Finding U3 of the design review gave the driver 30 ps to flip the cell. These runs take 225 to 324 ps,
  within the limit by four times.

## Ports, labels and the supply grid

| port | layer | leaves at |
|---|---|---|
| WL[15:0] | Metal3 | the top edge, over the ring |
| PRE_N, WE | Metal3 | the top edge, from the precharge and write-driver rows |
| D[15:0] | Metal2 | the right edge, from each write driver |
| VDD, VSS | Metal3 | the straps of the tap rows, labelled once on the middle tap row |

BL[c] and BLB[c] are no ports. Each carries a text label on its rail in the first tap row, so that the
extraction names them for the benches (in lower case, `bl[3]`, which ngspice reads alike).

The tap rows form the supply grid (finding T2 of the design review). Their Metal3 straps join every column's VDD
and VSS rails, and each tap row's VSS strap runs on to the guard ring at both ends, where a Via2, a Metal2
landing and a Via1 drop it onto the ring's Metal1. The periphery takes its supply from the rails of the tap row
beside it.

The abstract `lef/array16x16.lef` is a block. The ports are pins, and over each metal an obstruction covers the
layer's bounding box less the pins.

| part | count | area (um2) | share of the block |
|---|---|---|---|
| data cells | 256 | 1154.2 | 51.9% |
| edge dummies | 68 | 306.6 | 13.8% |
| tap cells | 54 | 243.5 | 10.9% |
| precharge | 16 | 177.4 | 8.0% |
| write drivers | 16 | 175.2 | 7.9% |
| guard ring, its clearance and the periphery rows' empty ends | | 167.9 | 7.5% |
| block (the ring's outer edge) | | 2224.7 | 8.69 um2 a bit, 1.93 times the bitcell |

## Schematic

The schematic is typed out by `xschem/array16x16.py` into `xschem/array16x16.spice`. `make views` writes it to
`build/netlists`, and `make abstracts` renews the committed copy. It holds these subcircuits and instances:

- `bitcell6t`, `precharge` and `writedriver` as xschem writes them,
- one subcircuit for each kind of dummy (the bitcell's devices with the nodes that its metal ties),
- the instances under the names of the tiler, `xr{row}c{column}` for the data cells, `xp{column}` and
  `xw{column}` for the periphery.

The tiler's list of latches names their storage nets, for example `xr3c5/q`, which signoff's extraction calls
`xr3c5_q`. The symbol `xschem/array16x16.sym` is for the benches.

## Retention

The retention testbench (`xschem/tb_retention.sch`, `build/benches/retention.sp`) holds the whole extracted array
at {vdd} with every wordline, WE and D at 0 and PRE_N at 0, so the precharge holds the bitlines at VDD and the
write drivers are off.

`python -m snipcell.measure.retention` writes the tiler's list of the 256 data latches
(`build/benches/retention_latches.txt`) and, from that list, the deck's two include files. These are the
nodesets, in a checkerboard with q = VDD where word + bit is even, and the state check. The check counts a latch
as held when its storage nets end at least 0.8 VDD apart the stored way, and echoes the name of every latch that
does not. The deck prints `latches`, and `current_na`, the current of the VDD source, only when every latch
holds. The edge dummies hold no state and are not in the list (finding U1 of the design review). The list is
refused when it is empty, garbled, holds a latch twice or a count other than the tiler's
(tests/test_retention.py).

| corner | current_na | latches |
|---|---|---|
| tt | 26.415 | 256 |
| ss | 4.2844 | 256 |
| ff | 161.76 | 256 |
| sf | 17.030 | 256 |
| fs | 57.735 | 256 |

The figures are from `signoff sim signoff/array.toml retention --corner C` on 2026-12-26 on the extracted array of
commit 298ed0a, 14 to 15 s a corner, against at most 256 nA. The schematic at tt gave 26.942 nA. The current of
the VDD source includes the 1.86 nA (at ff) that leaves through the gate nets' 0 V sources.

A second simulation, `python -m snipcell.study.retention` (same day, ff, 9.6 s), measures each part alone.

| part | leakage at ff (nA) |
|---|---|
| extracted bitcell, holding either value | 0.5027 |
| precharge | 0.0677 |
| write driver | 0.2033 |

The 324 cells, dummies included, and 16 of each periphery cell sum to 167.21 nA, and the whole array's
161.76 nA is 0.967 of that (within the 10% asked for). Counted with BL at 0, as 36 of the dummies have it, the
sum is 162.02 nA.

In tests/test_retention.py a deck with one latch's nodeset dropped and another latch's storage net misspelt
prints no current and names both latches. In a scratch run the dropped one sat at q = qb = 0.516 V and the array
drew 10.29 uA. The clean deck checks exactly the tiler's 256 latches.

## March

The march testbench (`xschem/tb_march.sch`, `build/benches/march.sp`) runs March C- on words 0 and 15 of the
whole extracted array at 1.2 V: up(w0); up(r0,w1); up(r1,w0); down(r0,w1); down(r1,w0); up(r0). Each operation
takes one 5 ns cycle, 20 cycles in `tran 20p 100n`, with wiring capacitance only (parasitics `c`). A write drives
all 16 bits of the word alike, because the bench ties the 16 D inputs together. The other 14 wordlines stay at
0, and the 240 latches that the march does not touch start in the retention bench's checkerboard.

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
the 64 storage nets of the two words and writes them with `wrdata`.

Each source drives the array through a resistor (10 ohm for the controls and the idle wordlines, 1 ohm for the
supply). Straight from ideal sources the run stopped at its last step with a time step too small, at all five
corners at 100 ns and once in six shortened runs (at 25 ns). The source's current did not converge on a step of
a few ulps there.

The post script `python -m snipcell.measure.march` decodes each cycle's operation from the saved controls. It
refuses a run whose controls are not March C-, a missing vector, a transient that ends early and a garbled
table.

- A read of a bit is right when its bitline pair has split by at least 100 mV the stored way at the strobe.
- A write is right when the latch's q - qb is at least 0.8 VDD the written way at the end of its cycle.
- The script names every wrong read and write and the read with the smallest split, and prints `fails` (wrong
  bit reads and writes, of 160 each) and `split_min_mv`.

| corner | fails | split_min_mv | read that sets it | time (s) | peak memory (MiB) |
|---|---|---|---|---|---|
| tt | 0 | 326.66 | r0 of word 0, element 2 up(r0,w1), cycle 2, bit 0 | 255 | 188 |
| ss | 0 | 257.94 | r0 of word 0, element 6 up(r0), cycle 18, bit 0 | 265 | 188 |
| ff | 0 | 394.63 | r0 of word 0, element 6 up(r0), cycle 18, bit 0 | 258 | 188 |
| sf | 0 | 290.65 | r0 of word 0, element 6 up(r0), cycle 18, bit 0 | 265 | 188 |
| fs | 0 | 359.61 | r0 of word 0, element 6 up(r0), cycle 18, bit 0 | 256 | 188 |

`signoff sim signoff/array.toml march` gave these fails and splits on 2026-12-26 on the extracted array of the
tree of commit 58960ba with this bench (five corners at once on 8 cores, 267 s in all). `make march-study` gave
the same figures from its own runs of the deck, with each run's time and ngspice's peak memory (five at once).

- Bit 0 sets the smallest split at every corner.
- At ss the reads of 0, on BL, split by 258 to 259 mV and the reads of 1 by 274 to 277 mV. In the read that
  sets the smallest split the 16 bits lie within 0.6 mV, bits 0 and 15 lowest.
- The study also read the smallest split (ss, cycle 18) again over the first 19 cycles at a 5 ps step. It gave
  255.14 mV against 257.94 mV at 20 ps, 2.80 mV apart against the 5 mV allowed, in 850 s and 221 MiB.

A cell of word 15 cut from its wordline, in a copy of the extracted array (tests/test_march.py, with the cell
named in tests/cases/march/cut_access.txt), fails every one of its five reads, with splits of -1.7 to 9.8 mV,
and both writes of 1, since it starts and stays at 0. Nothing else fails (tt, 256 s in `pytest` on
2026-12-26 with the default solver; the case now runs with KLU, in 223 to 242 s on shared cores, with the same
fails and splits). The reads that follow a write of the other value on the shared bitlines are among the five.

## Resistance

The march is signed off on wiring capacitance alone. A hand calculation with the kit's sheet resistance of
0.088 ohm per square gives a 0.2 um Metal2 bitline across the block's 35.7 um at most 16 ohm, and a 0.2 um
Metal3 wordline along the 62.3 um height 27 ohm.

signoff's extraction with resistance (`signoff sim signoff/array.toml march --corner ss -D parasitics=rc`,
10,638 resistors, 2026-12-26) puts every piece of bl[0] and blb[0] within 62 ohm of its label and every piece of
WL[0] and WL[15] within 86 ohm, contacts and vias included (shortest paths over its resistors, a scratch
script).

- That is 0.25% of the 25 kohm that an ss cell's read presents (48 uA into 16.7 fF at the strobe).
- 86 ohm into the wordline's load of some 45 fF (17.5 fF of wiring and 32 access gates) is at most 4 ps,
  against a 50 ps edge and a 100 ps strobe.

With ngspice's default solver the march on that netlist did not finish. signoff's run stopped at the bench's
30-minute limit, and a run of the same deck by `snipcell.study.march` had reached 6 ns of the 100 ns after 157
minutes when it was stopped.

With KLU (a copy of signoff/array.toml with `[spice] options = "klu"`, on a clone of commit ccf9769, 2026-12-26)
signoff's run at ss stopped again at the 30-minute limit, on one core of its own. The same deck, copied from
signoff's run folder and run by ngspice with its progress printed, reached 59.98 ns in 30 minutes on one core.
Run to its end, it took 46.7 minutes on one core while two CI runs shared the machine, and the post script
(`python -m snipcell.measure.march` on its folder) gave:

| parasitics | fails | split_min_mv | read that sets it |
|---|---|---|---|
| `c`, signoff's run (the sign-off's figure) | 0 | 257.94 | r0 of word 0, element 6, cycle 18, bit 0 |
| `rc`, the same deck run to its end | 0 | 255.71 | r0 of word 15, element 6, cycle 19, bit 0 |

Over the 160 bit reads the resistance lowers each split by 0.80 to 3.29 mV, and the read that sets the least
split with `c` alone reads 255.96 mV with `rc`. Against the 100 mV that a read needs this changes no
verdict, so the march stays signed off on capacitance alone. The rc run is outside sign-off, because no signoff run of it ends
within the bench's 30 minutes.

The netlist with resistance holds 10,638 resistors from 1.0 mOhm to 8.2e14 Ohm, 18 decades. 443 of them lie
above 1 MOhm, 437 on VSS and 6 on VDD, between nodes of signoff's own naming (`VSS__label67xn1` and the like).
Conductances 18 decades apart make a badly conditioned matrix, which may be why the default solver stalls; we
did not run the deck with those resistors taken out.

The project's own extraction could not stand in. `snipcell.pex.extract`, run on the array placed alone in a
scratch row, stopped at once with "the labels BLB, VDD are shorted": it reads the labels of every cell in the
hierarchy as net names, and a dummy column's BLB is strapped to VDD. With the labels below the array's top
cell deleted in a scratch copy of the GDS, it had not finished the 2,088 devices after 54 minutes (46.7 minutes
of CPU), where the bitcell takes 0.55 s, and it was stopped. The extractor is written for one cell in its row,
and both its label rule and its time on a whole array stop it there. Where the time goes was not profiled.

## Sign-off

`signoff run signoff/array.toml` judges the whole array. On 2026-12-26 (8 cores, the tree of commit 58960ba with
the march) it ended in `SIGNOFF PASS` after 293 s, of which the specification's benches took 284 s.

| item | result |
|---|---|
| drc, pex, lef, the committed copies | passed |
| lvs | passed, 2088 devices and 36 ports |
| bench `taps` | 6.1 um against at most 10 um |
| retention | met its 256 nA at all five corners |
| march | no fail at any corner |
| planted fault `tap_row_deleted` | caught |

The times of the array's sign-off in CI are in the README, section Sign-off.

The fault `tap_row_deleted` is the patch `tests/faults/tap_row_deleted.patch`, which drops the middle tap row
from the tiler call in `snipcell/blocks/array16x16.py` (`make views` rebuilds the array from the copy). Without
that row the farthest N+ point of the array lies 12.33 um from a substrate tie (a scratch run of the rule script
on the array drawn without it), inside the kit's 20 um. The kit's latch-up rules therefore cannot see the fault
(finding R5 of the design review), and it has no drc entry.
