# Bitcell sizing

The 6T cell is sized by a study over grids of device sizes. Each candidate runs
through the project's own hold, read, write, leak and drv benches on a schematic
netlist with its sizes, at the five process corners at 27 C, and its area comes from
the layout generator (`bitcell6t.draw`, with `tapstrap.draw` at the same sizes). A
size that the generator does not draw under the kit's rules is listed as refused, with
its reason.

The study runs three grids. The first, `widths`, keeps the pull-down at the least length:

| device | width (um) | length (um) |
|---|---|---|
| pull-up | 0.15, 0.2, 0.3 | 0.13, 0.2 |
| pull-down | 0.3 to 0.8 in 0.1 steps | 0.13 |
| access | 0.3, 0.4 | 0.13, 0.2, 0.26 |

That gives 216 candidates. In all of them the pull-down is no longer than the access
device, so the planted cut of the pull-down to the access width leaves two devices of one
width and at most the same length, and the cut cell still reads (section Faults). The
second grid, `lengths`, holds the region where the pull-down is the longer device:

| device | width (um) | length (um) |
|---|---|---|
| pull-up | 0.3 | 0.13, 0.2 |
| pull-down | 0.4 to 1.0 in 0.1 steps | 0.2, 0.26, 0.3, 0.4 |
| access | 0.3 | 0.13, 0.2 |

That gives 112 candidates. The third grid, `pullups`, varies the pull-up's length over the
pull-downs of 0.2 um length, because both planted faults turn on the pull-up's strength
(section Faults):

| device | width (um) | length (um) |
|---|---|---|
| pull-up | 0.15, 0.2, 0.3 | 0.13, 0.2, 0.26, 0.3, 0.35, 0.4 |
| pull-down | 0.4, 0.5, 0.6, 0.8 | 0.2 |
| access | 0.3 | 0.13, 0.2 |

That gives 144 candidates, 16 of which (the 0.3 um wide pull-ups of 0.13 and 0.2 um length)
the second grid holds already and counts as its own, so the three grids hold 456 cells.
`make sizing` runs all three as one study, outside CI, and `make sizing GRID=pullups` the
third alone.

The second grid was first drawn with pull-down widths 0.6 to 1.0 um (80 candidates). Its
first results (the second call of 2026-12-25, at commit 555e7f6; section The run) pointed to narrower pull-downs:
every candidate on which the pull-down cut failed the read SNM row missed the retention
share, by 8% (0.3/0.2, 0.6/0.3, 0.3/0.2, 1.083 nA) to 125% (2.25 nA), because the longer
pull-down leaks more (section Devices alone), while the cut cell's read SNM does not
depend on the pull-down's width at all, since the cut sets it to the access width. The
widths 0.4 and 0.5 um were added then; 0.3 um is left out, since the cut would change
nothing there.

## Figures of a candidate

Every figure is taken at the five corners, and the worst corner is kept.

| figure | bench | better |
|---|---|---|
| hold SNM at 1.2 V | hold | higher |
| read SNM at 1.2 V and at 0.6 V | read, walked from 1.2 V down to 0.6 V | higher |
| write margin at 1.2 V | write | higher |
| lowest write supply | write, walked down from 1.2 V in 20 mV steps | lower |
| leakage of one cell holding a 1 at 1.2 V | leak | lower |
| DRV, worst of 10 mismatch samples at tt | drv | lower |
| area | the layout generator | lower |

The lowest write supply comes from a walk of the write bench. At each supply the
wordline is swept from 0 to VDD in steps of VDD/250, with BL at 0, and the supply
counts as written when q falls below qb at a wordline point under VDD. The walk stops
at the first supply where the cell is not written, or where it no longer starts
holding q = VDD. The figure is the lowest supply of the written run from 1.2 V. In
tests/test_write.py the write bench itself, with its finer sweep, writes the cell at
the walk's lowest supply and not one step below, on the earlier cell at sf (440 mV, a
write limit) and on the first pick and the pick at fs (140 mV each, where the cell stops
holding).

The leakage is the current of every source of the leak bench (supply, both bitlines
precharged to VDD, wordline at 0) while the cell holds q = VDD.

The front is the set of candidates that no other candidate beats. Candidate A beats B
when A is at least as good on every figure of the table above and better on one.

## Merit

What we buy is a low supply. Our users lower the supply of always-on sensor chips as
far as the cell allows, so the merit is the lowest supply at which the cell still
works at its worst corner: the higher of the lowest write supply (worst corner) and
the DRV. What we pay is area and leakage.

A candidate is eligible when it meets, with the figures above:

- every binding row of the bitcell's specification at 1.2 V at the five corners
  (hold SNM, read SNM, write margin), and the DRV limit;
- both stretch rows (area and read SNM at 0.6 V), because our users ask for them;
- a leakage at the worst corner of at most one cell's share of the array's
  retention current (the limit divided by 256 cells).

### Ties

Two working supplies closer than the write walk's step, 20 mV, are a tie. The lowest
write supply is only known to that step, and the DRV at the screen, a worst of 10
samples, moves by a few mV between close sizes and between draws (the sign-off's 200
draws put the first pick's DRV 4.5 mV from the study's 40). A difference under one step
is not one the study can resolve, so it must not decide the pick. This rule was written
before the run that applies it; the run before it broke a 0.6 mV tie in favour of a cell
0.27 um2 larger.

Every eligible candidate whose working supply at the screen is closer than 20 mV to the
lowest goes to the finalists, whether on the front or not, since the front does not count
the faults that decide within the band. For each finalist the DRV is run again over 40
samples at each of the five corners, and the read SNM over 40 samples at tt for its sigma
over mean; a finalist that misses either limit drops out. The working supply is then taken
again with the full DRV.

The finalists whose working supply is closer than 20 mV to the lowest are the band. Within
it the pick is:

1. the candidate on which more of the specification's planted faults fail (the faulty
   figure of the schematic at its worst corner misses the row the fault is judged on);
2. then the smaller area by the sign-off's measure, the layout's bounding box;
3. then the lower leakage.

Outside the band the faults play no part, and no candidate that misses a row, a stretch
row or the retention share can be picked. Eligibility counts the stretch area row on the
outline, the pitch that an array pays (section The pick); the bounding box only orders
candidates within the band.

The limits are read from the specification's limits files, so the study never holds a
copy of a limit.

## Devices alone

Why a longer device can be the stronger one at low supply is shown by one sg13_lv_nmos
alone at each length of the grids (`make devices`, outside CI; tests/test_devices.py holds
the 0.13 um on-current at tt within 1% of an operating point from a deck written apart
from the module, tests/cases/sizing/nmos_on_operating_point.sp, run once on its own).

<!-- The device table below is written by snipcell.study.devices (make devices). -->

Run: generated by snipcell.study.devices (make devices) on 2026-12-25 at commit a7eb82b. One sg13_lv_nmos, w = 1 um, drain at 1.2 V, source and bulk at 0 V, schematic models at 27 C. 'per square' is the current times l/w over the same figure at l = 0.13 um: above 1, the longer device drives more than its length alone allows.

| corner | l um | off, gate 0 V, pA | gate 0.2 V nA | gate 0.6 V uA | gate 1.2 V uA | per square at 0 V | at 0.2 V | at 0.6 V | at 1.2 V |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.13 | 26.38 | 6.151 | 24.022 | 400.53 | 1.00 | 1.00 | 1.00 | 1.00 |
| tt | 0.2 | 74.15 | 26.285 | 37.726 | 373.89 | 4.33 | 6.57 | 2.42 | 1.44 |
| tt | 0.26 | 124.28 | 51.020 | 40.732 | 340.79 | 9.42 | 16.59 | 3.39 | 1.70 |
| tt | 0.3 | 153.91 | 66.889 | 40.563 | 319.62 | 13.47 | 25.10 | 3.90 | 1.84 |
| tt | 0.4 | 209.35 | 98.426 | 37.570 | 272.57 | 24.42 | 49.24 | 4.81 | 2.09 |
| ff | 0.13 | 173.78 | 35.999 | 40.909 | 492.83 | 1.00 | 1.00 | 1.00 | 1.00 |
| ff | 0.2 | 454.41 | 147.282 | 57.896 | 448.81 | 4.02 | 6.29 | 2.18 | 1.40 |
| ff | 0.26 | 723.98 | 268.957 | 59.836 | 403.53 | 8.33 | 14.94 | 2.93 | 1.64 |
| ff | 0.3 | 872.27 | 338.352 | 58.503 | 376.39 | 11.58 | 21.69 | 3.30 | 1.76 |
| ff | 0.4 | 1123.16 | 453.052 | 52.624 | 317.38 | 19.89 | 38.72 | 3.96 | 1.98 |

<!-- End of the device table. -->

Reading the table (the run it names):

- Current does not fall as 1/l. At tt and a gate at 0.2 V, the 0.4 um device carries
  98.4 nA against 6.15 nA at 0.13 um, 16 times more in absolute terms, and its off current
  is 8 times larger. The longer device's threshold is the lower one, as a halo implant that
  raises the threshold of the shortest channels would give (reverse short-channel effect).
  The table shows the effect; it does not show its cause, which the kit's model cards would.
- The effect fades with the gate: the 0.4 um device is still 1.6 times stronger in absolute
  terms at 0.6 V (37.6 against 24.0 uA) but 0.68 times as strong at 1.2 V (272.6 against
  400.5 uA). The cell's figures at 1.2 V (read SNM, write margin) see the long device as
  the weaker one; its low-supply figures (the write walk, the DRV) see it as the stronger.
- For the planted pull-down cut this means: a pull-down cut to the access width but longer
  than the access device is weaker than it at 1.2 V, by the ratio of the 1.2 V column,
  which is what can make the read SNM fall. In the first grid the pull-down was never the
  longer device, so the cut never made it weaker.

## The run

The record of the first grid's first call (9970 runs on 2026-12-25, 31 minutes on 8
workers) was not kept, so the run that applies the tie band made every bench run again.
Three calls of `make sizing` on 2026-12-25, 8 workers on 8 cores, made the 16370 runs of
the first two grids and of the band's 13 finalists, which the last call below read from the record
(`build/sizing/jobs.jsonl`):

1. at commit 6271520, stopped after about 300 runs so that the second grid would run
   first;
2. at commit 555e7f6, with the second grid first, stopped after about 8300 runs and
   31.5 minutes, once the second grid's first results pointed to narrower pull-downs
   (section Grids above);
3. at commit 555e7f6 with the widened grid (committed as fb77d2c), the other 7596 runs in
   26.7 minutes: the rest of the screen, the widened grid's 32 candidates and the
   finalists' 2990 runs that the screen did not already hold.

About 60 minutes of wall time in all. No size was refused and no run failed. The first
grid's figures came out as in its first call wherever the document held both: the five
finalists of that call have the same full DRV (180.8 to 188.7 mV) and read SNM sigma over
mean (0.0246 to 0.0313) to the digit.

The third grid came later. Its record was not kept either, so three more calls, 7 workers
on 7 of the 8 cores, made the runs of all three grids again:

1. on 2026-12-25 at commit 65e2a15 with the third grid added (committed as 741a584),
   `make sizing GRID=pullups`: 6860 runs in 27.0 minutes, whose pick was the same cell;
2. on 2026-12-25 and 26 on the same tree, `make sizing`: the other 16045 runs in 67.1
   minutes, the screen of the first two grids, the 16 finalists, and the full DRV and the
   bisections of the fault catchers (section Faults);
3. the call that wrote the results below, at the commit that their Run line names, which
   read all 22905 runs from the record.

Every figure of the first two grids' 328 candidates came out as in the calls above, to the
digit. The only cells of `doc/sizing.csv` that changed for them are the full DRV and read
SNM spread of 0.3/0.13, 0.4/0.2, 0.3/0.2, taken now as a fault catcher, and the front, from
which third-grid cells push one cell of the second grid.

Every figure of the study comes from schematic netlists at 27 C. Extraction and the
sign-off's own mismatch draws come in only for the pick, in `signoff run`.

## The pick

The pick is pull-up 0.3/0.2 um, pull-down 0.4/0.2 um and access 0.3/0.2 um, from the
second grid. The study over all three grids (section The run, and the Run line of the
results below) picks the same cell, so the layout, the sign-off and the margin study were
not run again for the third grid. It is in `xschem/bitcell6t.sch`, and the layout and abstracts are drawn from
it: 1.33 by 3.39 um, 4.509 um2 by its outline, against 1.33 by 4.19 um and 5.573 um2 for
the first pick (pull-up 0.3/0.2, pull-down 0.8/0.13, access 0.3/0.2 um).

`signoff run signoff/bitcell.toml` on the pick (2026-12-25, the tree of commit 87c15db,
extracted netlist, 27 C, 8 cores, 56 s) passed drc, lvs of bitcell6t, pex, lef and every
binding row:

| row | limit | pick | at | first pick |
|---|---|---|---|---|
| hold_snm | at least 250 mV | 427.6 mV | ff | 436.8 mV |
| read_snm | at least 120 mV | 164.4 mV | ff | 247.2 mV |
| write_margin | at least 200 mV | 382.8 mV | sf | 366.0 mV |
| read_snm_sigma_over_mean | at most 0.1666 | 0.0459 | tt, 40 samples | 0.0247 |
| retention_voltage | at most 500 mV | 196.0 mV | fs, sample 24 | 176.3 mV |
| read_snm_0v6 (stretch) | at least 60 mV | 97.5 mV | fs | 97.8 mV |
| cell_area (stretch) | at most 6 um2 | 6.0147 um2, missed | bounding box | 7.319 um2, missed |

The sign-off prints the cell's area as 4.5087 um2 from its outline, but it judges the
stretch row on the layout's bounding box, which takes in the shapes that pass the cell's
sides by up to 0.15 um (the shared edge contacts and the wordline's ends): 1.63 by
3.69 um. Neighbours in a row or an array share those shapes, so eligibility counts the
outline, which is the pitch that an array pays. By the bounding box the pick misses the
stretch row by 0.0147 um2; a stretch row gates nothing.

## Reading the results

- 379 of the 456 candidates are on the front (all 216 of the first grid and all 128 of the
  third among them). With
  eight figures, each change of size trades at least one figure against another, and the
  DRV at tt, a worst of 10 samples, differs between close sizes by a few mV. The front
  alone does not narrow the choice; the merit and the band do.
- The lowest write supply falls into two groups. With a 0.13 um access device, 71 of the
  72 candidates of the first grid are limited by the write at sf, at 280 to 480 mV, and
  every one of the second grid at 520 to 600 mV. With a 0.2 or 0.26 um access device the
  cell is written down to 140 to 220 mV at every corner in the first grid, and every walk
  ends because the cell no longer holds q = VDD against BL at 0, not because the write
  fails. The device table (section Devices alone) shows why: below about 0.6 V the longer
  device carries more current, not less.
- In the second grid, with the 0.3/0.2 access device, the working supply rises with the
  pull-down's length: 140 to 260 mV at 0.2 um, 240 to 300 at 0.26, 260 to 320 at 0.3 and
  300 to 340 mV at 0.4 um. A long pull-down leaks more and is stronger at low supply,
  which the write walk at fs pays for. Its leakage also rises with the width,
  and 66 of the 112 candidates miss the retention share.
- In the third grid, with the 0.3/0.2 access device, only the 0.3 um wide pull-ups of 0.2
  to 0.3 um length work at 140 mV at the screen. A narrower pull-up raises the working
  supply (160 to 200 mV at 0.2 um wide, 180 to 220 mV at 0.15 um), and so does the
  short 0.3/0.13 pull-up (160 to 240 mV). With the 0.3/0.13 access device every cell is
  written only down to 460 to 560 mV, at sf.
- 16 candidates meet every limit and work at the screen below 160 mV, three of them from
  the third grid; with the full DRV, 12 of them lie within 20 mV of the lowest (180.8 to
  198.8 mV). None of the 12 catches a planted fault, so the bounding box decides, and the
  pick's 6.015 um2 is the smallest. The third grid's three, 0.3/0.26 and 0.3/0.3 pull-ups
  over the 0.4/0.2 pull-down and 0.3/0.26 over 0.5/0.2, are in the band at 189.8 to
  192.6 mV with bounding boxes of 6.347 to 6.691 um2, so the pick did not move.
  Against the first pick, which had the lowest working supply, the pick gives up 9.6 mV
  of working supply (190.4 against 180.8 mV with the full DRV) and 0.075 nA of leakage
  at ff (0.504 against 0.429 nA), and it is 19% smaller by its outline.
- The sign-off's 200 draws put the pick's DRV at 196.0 mV, 5.6 mV above the study's 190.4,
  and the first pick's at 176.3 against 180.8; both differences are under the band.
- The nearest candidates that catch a fault outside the finalists, 0.3/0.13, 0.4/0.2,
  0.3/0.2 (access length tripled, 166.8 mV at sf) and 0.2/0.26, 0.4/0.2, 0.3/0.2 (pull-down
  cut, 116.6 mV at ff), work at the screen down to 160 mV against the lowest 140 mV: 20 mV
  apart, which the rule does not call a tie, so neither was a finalist. Their full DRV,
  taken afterwards, is in section Faults.
- The sign-off and the study draw different samples from the same seeds, because the
  extracted netlist lists its devices in another order (README, Benches).

## Faults

Both planted faults are `[[fault]]` entries of `signoff/bitcell.toml`, each a patch on
`xschem/bitcell6t.sch` under `tests/faults/` that `make views` turns into a faulty layout
and netlist. Neither is caught on the pick, and both stay open in `signoff/pending`
with their figures and attempts.

| fault | row | faulty cell in the sign-off's fault run | limit |
|---|---|---|---|
| pull_down_cut_to_access_width (0.4 to 0.3 um) | read_snm | 142.1 mV at ff | at least 120 mV |
| access_length_tripled (0.2 to 0.6 um) | write_margin | 280.8 mV at sf | at least 200 mV |

The study applied both faults to every candidate of the three grids (results below). Each
fault turns on the pull-up, and with a 0.2 um pull-down the two pull it in opposite
directions: the pull-down cut is caught by a weaker pull-up, longer or narrower than the
pick's 0.3/0.2 um, and the tripled access length by a stronger one, 0.13 um long. The seven
candidates that catch both have the 0.3/0.13 pull-up and a pull-down 0.4 um long, and every
one of them misses the retention share (1.209 to 2.248 nA at ff).

- The pull-down cut sets the pull-down to the access width, so the faulty read SNM does not
  depend on the pull-down's width. In the third grid, whose pull-downs are 0.2 um long, it
  is the same to the digit for the four widths of each pull-up and access size. Along the
  other axes:
  - pull-down length (second grid): caught on 28 of 112 candidates, all with a pull-down
    0.3 or 0.4 um long, at 99.5 to 116.0 mV. Three of them meet every limit; the first by
    the screen, 0.3/0.2, 0.4/0.3, 0.3/0.2 (115.9 mV at ff), works down to 260 mV at the
    screen. A pull-down as long as the access device or shorter (first grid) still reads
    148 mV or more.
  - pull-up length and width (third grid): with the 0.3/0.2 access device the faulty read
    SNM falls from 153.3 to 89.9 mV as the pull-up goes from 0.3/0.13 to 0.15/0.4 um, and
    it falls under 120 mV with a pull-up 0.15 or 0.2 um wide and 0.26 um long or longer,
    or 0.3/0.4 um. 60 of the 128 candidates catch it and 40 of them meet every limit. The
    lowest, 89.9 mV on 0.15/0.4, 0.4/0.2, 0.3/0.2, misses the read SNM row itself (114.1
    mV at ff). The first catcher by the screen, 0.2/0.26, 0.4/0.2, 0.3/0.2 (116.6 mV at
    ff), works down to 160 mV at the screen, and to 207.8 mV with its full DRV (table
    below), against the pick's 140 and 190.4 mV.
  - access length: the 0.3/0.13 access device raises the faulty read SNM by 9.9 to
    11.2 mV at every pull-up of the third grid, and those cells are written only down to
    460 mV or more, at sf.
- The tripled access length is caught on 27 of the first grid's candidates, 35 of the
  second's and 2 of the third's. Along each axis:
  - pull-up: with a 0.2 um access device only a 0.13 um pull-up catches it. At 0.3 um
    wide, the faulty write margin rises from 94.8 to 381.6 mV (lowest over the pull-down
    widths 0.4 to 0.8 um) as the pull-up goes from 0.13 to 0.4 um long. The narrower
    0.15/0.13 and 0.2/0.13 pull-ups catch it only with the 0.8 um pull-down (194.4 and
    192.0 mV), and those cells work at 220 and 200 mV at the screen.
  - pull-down: with the 0.3/0.13 pull-up and the 0.3/0.2 access device, a wider pull-down
    lowers it (166.8 mV at 0.4/0.2 to 70.8 mV at 1.0/0.2 um, the two widest missing the
    retention share), and both a shorter and a longer pull-down raise it (182.4 mV at
    0.4/0.13, 169.2 to 183.6 mV at 0.4/0.26 to 0.4/0.4 um).
  - access length: a 0.26 um access device is tripled to 0.78 um, which gives the lowest
    faulty figure, 16.8 mV on 0.3/0.13, 0.8/0.13, 0.3/0.26, at 180 mV at the screen.
  - The two catchers that reached the finalists, 0.3/0.13 with the 0.5/0.13 and 0.4/0.13
    pull-downs and the 0.3/0.2 access device, work down to 217.9 and 231.4 mV with the
    full DRV. The first catcher by the screen outside the finalists, 0.3/0.13, 0.4/0.2,
    0.3/0.2 (166.8 mV at sf), works down to 160 mV at the screen and to 206.1 mV with its
    full DRV.

For the pick and for the first catcher of each fault outside the finalists, the table
below takes the write walk's last two steps at every corner down to 1 mV by bisection, with
walks of a single step, and the DRV over 40 samples at the five corners; its runs were made
in the second of the calls for the third grid (section The run). tests/test_write.py runs the
write bench, with its own finer sweep, at both ends of such a bracket on the pick at fs and
on two other cells: it writes the cell at the top and not at the foot. For all three rows
the DRV sets the working supply, at fs. Had either catcher been a finalist, its working supply
with the full DRV (207.8 and 206.1 mV) would still lie outside the band of the lowest
finalist, 180.8 to below 200.8 mV, so neither could have been picked. These figures decide
no pick.

<!-- The table of the fault catchers below is written by snipcell.study.sizing (make sizing). -->

Run: generated by snipcell.study.sizing (make sizing GRID='widths lengths pullups') on 2026-12-26 at commit 38ef63c; 0 of its 22905 bench runs were made in this call, on 7 workers in 0.1 min, and the rest were read from the record of earlier calls.

| cell | pull-up / pull-down / access | faulty read SNM mV | faulty write margin mV | write Vmin, walk, mV | write Vmin, bisected, mV | DRV, 40 samples, mV | working supply mV | leak nA |
|---|---|---|---|---|---|---|---|---|
| pick | 0.3/0.2 / 0.4/0.2 / 0.3/0.2 | 142.1 ff | 280.8 sf | 140 fs | 136.2 fs | 190.4 fs | 190.4 | 0.504 ff |
| pull_down_cut_to_access_width | 0.2/0.26 / 0.4/0.2 / 0.3/0.2 | 116.6 ff | 406.8 sf | 160 fs | 153.1 fs | 207.8 fs | 207.8 | 0.478 ff |
| access_length_tripled | 0.3/0.13 / 0.4/0.2 / 0.3/0.2 | 153.3 fs | 166.8 sf | 160 fs | 145.6 fs | 206.1 fs | 206.1 | 0.640 ff |

<!-- End of the table of the fault catchers. -->

<!-- Everything below is written by snipcell.study.sizing (make sizing). -->

## Results

Run: generated by snipcell.study.sizing (make sizing GRID='widths lengths pullups') on 2026-12-26 at commit 38ef63c; 0 of its 22905 bench runs were made in this call, on 7 workers in 0.1 min, and the rest were read from the record of earlier calls.

Grids: widths 216; lengths 112; pullups 128. Of 456 candidates, 456 were measured, 0 were refused by the layout generator and 0 have a failed run. 379 are on the front, and 341 measured candidates meet every limit. The table `doc/sizing.csv` holds every figure of every candidate at every corner.

![The front](sizing.png)

### Candidates that meet every limit

The first 20 by the working supply at the screen (with the DRV at tt), then area and leakage. Worst corner of each figure, sizes w/l in um, area by the outline.

| grid | pull-up | pull-down | access | area um2 | hold mV | read mV | read 0.6 V mV | write mV | write Vmin mV | DRV tt mV | leak nA | working supply mV | faults caught |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| lengths | 0.3/0.2 | 0.4/0.2 | 0.3/0.2 | 4.509 | 427.6 ff | 164.4 ff | 97.5 fs | 382.8 sf | 140 fs | 138.7 | 0.504 ff | 140.0 | 0 |
| pullups | 0.3/0.26 | 0.4/0.2 | 0.3/0.2 | 4.814 | 421.6 ff | 155.5 ff | 99.3 fs | 415.2 sf | 140 fs | 138.7 | 0.488 ff | 140.0 | 0 |
| pullups | 0.3/0.3 | 0.4/0.2 | 0.3/0.2 | 5.017 | 418.0 ff | 150.5 ff | 99.8 fs | 432.0 ss | 140 fs | 139.3 | 0.484 ff | 140.0 | 0 |
| widths | 0.3/0.2 | 0.6/0.13 | 0.3/0.2 | 5.041 | 446.5 ff | 225.3 ff | 91.5 fs | 376.8 sf | 140 fs | 138.7 | 0.363 ff | 140.0 | 0 |
| widths | 0.3/0.2 | 0.7/0.13 | 0.3/0.2 | 5.307 | 441.5 ff | 237.2 ff | 94.8 fs | 370.8 sf | 140 fs | 138.2 | 0.396 ff | 140.0 | 0 |
| widths | 0.3/0.2 | 0.7/0.13 | 0.4/0.2 | 5.307 | 441.5 ff | 208.3 ff | 87.7 fs | 428.4 sf | 140 fs | 139.8 | 0.432 ff | 140.0 | 0 |
| widths | 0.3/0.2 | 0.8/0.13 | 0.3/0.2 | 5.573 | 436.8 ff | 247.1 ff | 97.8 fs | 366.0 sf | 140 fs | 138.2 | 0.429 ff | 140.0 | 0 |
| widths | 0.3/0.2 | 0.8/0.13 | 0.4/0.2 | 5.573 | 436.8 ff | 219.0 ff | 90.6 fs | 423.6 sf | 140 fs | 139.3 | 0.465 ff | 140.0 | 0 |
| widths | 0.3/0.2 | 0.6/0.13 | 0.4/0.2 | 5.041 | 446.5 ff | 195.7 ff | 84.4 fs | 432.0 sf | 140 fs | 140.4 | 0.399 ff | 140.4 | 0 |
| pullups | 0.3/0.26 | 0.5/0.2 | 0.3/0.2 | 5.098 | 414.8 ff | 173.2 ff | 104.2 fs | 409.2 sf | 140 fs | 141.0 | 0.562 ff | 141.0 | 0 |
| widths | 0.3/0.2 | 0.5/0.13 | 0.3/0.2 | 4.775 | 451.7 ff | 210.8 ff | 87.8 fs | 384.0 sf | 140 fs | 142.7 | 0.332 ff | 142.7 | 0 |
| widths | 0.3/0.2 | 0.5/0.13 | 0.4/0.2 | 4.775 | 451.7 ff | 180.8 ff | 80.8 fs | 438.0 sf | 140 fs | 144.3 | 0.367 ff | 144.3 | 0 |
| widths | 0.3/0.13 | 0.5/0.13 | 0.3/0.2 | 4.667 | 456.3 ff | 220.3 fs | 80.9 fs | 306.0 sf | 140 sf | 148.8 | 0.468 ff | 148.8 | 1 |
| widths | 0.3/0.2 | 0.4/0.13 | 0.3/0.2 | 4.509 | 456.7 ff | 193.1 ff | 83.7 fs | 391.2 sf | 140 fs | 149.4 | 0.301 ff | 149.4 | 0 |
| widths | 0.3/0.2 | 0.4/0.13 | 0.4/0.2 | 4.509 | 456.7 ff | 163.0 ff | 76.9 fs | 444.0 sf | 140 fs | 151.1 | 0.337 ff | 151.1 | 0 |
| widths | 0.3/0.13 | 0.4/0.13 | 0.3/0.2 | 4.407 | 459.5 ff | 201.8 fs | 76.7 fs | 316.8 sf | 140 sf | 156.7 | 0.437 ff | 156.7 | 1 |
| widths | 0.3/0.13 | 0.4/0.13 | 0.4/0.2 | 4.204 | 459.5 ff | 171.7 fs | 69.7 fs | 379.2 sf | 160 fs | 157.8 | 0.473 ff | 160.0 | 0 |
| widths | 0.2/0.2 | 0.3/0.13 | 0.3/0.2 | 4.336 | 455.6 ff | 159.6 ff | 73.4 fs | 450.0 sf | 160 fs | 156.1 | 0.260 ff | 160.0 | 0 |
| widths | 0.15/0.2 | 0.3/0.13 | 0.3/0.2 | 4.336 | 452.7 ff | 157.0 ff | 70.9 fs | 465.6 sf | 160 fs | 153.9 | 0.261 ff | 160.0 | 0 |
| lengths | 0.3/0.13 | 0.4/0.2 | 0.3/0.2 | 4.407 | 435.3 ff | 176.8 fs | 90.2 fs | 306.0 sf | 160 fs | 142.1 | 0.640 ff | 160.0 | 1 |

### Finalists

Every candidate that meets every limit and works at the screen below 160.0 mV (the lowest, 140.0 mV, plus the tie band): 16. DRV over 40 samples at each of the five corners, read SNM sigma over mean over 40 samples at tt, and the working supply taken again with that DRV.

| grid | pull-up / pull-down / access | DRV mV | read sigma/mean | working supply mV | faults caught | bounding box um2 | area um2 | leak nA | misses |
|---|---|---|---|---|---|---|---|---|---|
| widths | 0.3/0.2 / 0.8/0.13 / 0.3/0.2 | 180.8 fs | 0.0246 | 180.8 | 0 | 7.319 | 5.573 | 0.429 | none |
| widths | 0.3/0.2 / 0.7/0.13 / 0.3/0.2 | 181.4 sf | 0.0275 | 181.4 | 0 | 7.079 | 5.307 | 0.396 | none |
| widths | 0.3/0.2 / 0.7/0.13 / 0.4/0.2 | 181.4 sf | 0.0305 | 181.4 | 0 | 7.079 | 5.307 | 0.432 | none |
| widths | 0.3/0.2 / 0.8/0.13 / 0.4/0.2 | 182.0 fs | 0.0272 | 182.0 | 0 | 7.319 | 5.573 | 0.465 | none |
| widths | 0.3/0.2 / 0.6/0.13 / 0.3/0.2 | 188.7 sf | 0.0313 | 188.7 | 0 | 6.667 | 5.041 | 0.363 | none |
| widths | 0.3/0.2 / 0.6/0.13 / 0.4/0.2 | 189.3 sf | 0.0347 | 189.3 | 0 | 6.667 | 5.041 | 0.399 | none |
| pullups | 0.3/0.26 / 0.4/0.2 / 0.3/0.2 | 189.8 fs | 0.0431 | 189.8 | 0 | 6.347 | 4.814 | 0.488 | none |
| lengths | 0.3/0.2 / 0.4/0.2 / 0.3/0.2 | 190.4 fs | 0.0419 | 190.4 | 0 | 6.015 | 4.509 | 0.504 | none |
| pullups | 0.3/0.3 / 0.4/0.2 / 0.3/0.2 | 190.4 fs | 0.0440 | 190.4 | 0 | 6.568 | 5.017 | 0.484 | none |
| pullups | 0.3/0.26 / 0.5/0.2 / 0.3/0.2 | 192.6 fs | 0.0358 | 192.6 | 0 | 6.691 | 5.098 | 0.562 | none |
| widths | 0.3/0.2 / 0.5/0.13 / 0.3/0.2 | 198.8 sf | 0.0363 | 198.8 | 0 | 6.341 | 4.775 | 0.332 | none |
| widths | 0.3/0.2 / 0.5/0.13 / 0.4/0.2 | 198.8 sf | 0.0404 | 198.8 | 0 | 6.341 | 4.775 | 0.367 | none |
| widths | 0.3/0.2 / 0.4/0.13 / 0.3/0.2 | 211.7 sf | 0.0432 | 211.7 | 0 | 6.015 | 4.509 | 0.301 | none |
| widths | 0.3/0.2 / 0.4/0.13 / 0.4/0.2 | 211.7 sf | 0.0482 | 211.7 | 0 | 6.015 | 4.509 | 0.337 | none |
| widths | 0.3/0.13 / 0.5/0.13 / 0.3/0.2 | 217.9 sf | 0.0358 | 217.9 | 1 | 6.224 | 4.667 | 0.468 | none |
| widths | 0.3/0.13 / 0.4/0.13 / 0.3/0.2 | 231.4 sf | 0.0424 | 231.4 | 1 | 5.904 | 4.407 | 0.437 | none |

Within the tie band of the lowest working supply with the full DRV (180.8 to below 200.8 mV), in the order of the pick (faults caught, bounding box, leakage):

1. 0.3/0.2 / 0.4/0.2 / 0.3/0.2: 190.4 mV, faults caught: none, bounding box 6.015 um2, leakage 0.504 nA
2. 0.3/0.2 / 0.5/0.13 / 0.3/0.2: 198.8 mV, faults caught: none, bounding box 6.341 um2, leakage 0.332 nA
3. 0.3/0.2 / 0.5/0.13 / 0.4/0.2: 198.8 mV, faults caught: none, bounding box 6.341 um2, leakage 0.367 nA
4. 0.3/0.26 / 0.4/0.2 / 0.3/0.2: 189.8 mV, faults caught: none, bounding box 6.347 um2, leakage 0.488 nA
5. 0.3/0.3 / 0.4/0.2 / 0.3/0.2: 190.4 mV, faults caught: none, bounding box 6.568 um2, leakage 0.484 nA
6. 0.3/0.2 / 0.6/0.13 / 0.3/0.2: 188.7 mV, faults caught: none, bounding box 6.667 um2, leakage 0.363 nA
7. 0.3/0.2 / 0.6/0.13 / 0.4/0.2: 189.3 mV, faults caught: none, bounding box 6.667 um2, leakage 0.399 nA
8. 0.3/0.26 / 0.5/0.2 / 0.3/0.2: 192.6 mV, faults caught: none, bounding box 6.691 um2, leakage 0.562 nA
9. 0.3/0.2 / 0.7/0.13 / 0.3/0.2: 181.4 mV, faults caught: none, bounding box 7.079 um2, leakage 0.396 nA
10. 0.3/0.2 / 0.7/0.13 / 0.4/0.2: 181.4 mV, faults caught: none, bounding box 7.079 um2, leakage 0.432 nA
11. 0.3/0.2 / 0.8/0.13 / 0.3/0.2: 180.8 mV, faults caught: none, bounding box 7.319 um2, leakage 0.429 nA
12. 0.3/0.2 / 0.8/0.13 / 0.4/0.2: 182.0 mV, faults caught: none, bounding box 7.319 um2, leakage 0.465 nA

Pick: 0.3/0.2 / 0.4/0.2 / 0.3/0.2.

### Faults on the candidates

Each fault is applied to every measured candidate (schematic, 1.2 V, five corners). Under each grid are listed its first three catchers that meet every limit, in the screen's order (working supply at the screen, area, leakage).

- pull_down_cut_to_access_width (faulty read SNM, the row's limit 120 mV):
  - on the pick: 142.1 mV (ff).
  - grid widths: caught on 0 of 216 candidates, 0 of them meeting every limit. The lowest faulty read SNM is 148.1 mV (ff) on 0.15/0.2 / 0.3/0.13 / 0.4/0.2, which meets every limit; working supply 180.0 mV at the screen against the pick's 140.0, leakage 0.296 against 0.504 nA, bounding box 6.015 against 6.015 um2.
  - grid lengths: caught on 28 of 112 candidates, 3 of them meeting every limit. The lowest faulty read SNM is 99.5 mV (ff) on 0.3/0.2 / 0.4/0.4 / 0.3/0.2, which misses leak_na 1.073 > 1 (ff).
    - caught at 115.9 mV (ff) on 0.3/0.2 / 0.4/0.3 / 0.3/0.2, which meets every limit; working supply 260.0 mV at the screen against the pick's 140.0, leakage 0.826 against 0.504 nA, bounding box 6.236 against 6.015 um2.
    - caught at 115.9 mV (ff) on 0.3/0.2 / 0.5/0.3 / 0.3/0.2, which meets every limit; working supply 280.0 mV at the screen against the pick's 140.0, leakage 0.952 against 0.504 nA, bounding box 6.574 against 6.015 um2.
    - caught at 116.0 mV (ff) on 0.3/0.2 / 0.4/0.4 / 0.3/0.13, which meets every limit; working supply 540.0 mV at the screen against the pick's 140.0, leakage 0.976 against 0.504 nA, bounding box 6.790 against 6.015 um2.
  - grid pullups: caught on 60 of 128 candidates, 40 of them meeting every limit. The lowest faulty read SNM is 89.9 mV (ff) on 0.15/0.4 / 0.4/0.2 / 0.3/0.2, which misses read_mv 114.1 < 120 (ff).
    - caught at 116.6 mV (ff) on 0.2/0.26 / 0.4/0.2 / 0.3/0.2, which meets every limit; working supply 207.8 mV with the full DRV against the pick's 190.4, leakage 0.478 against 0.504 nA, bounding box 6.347 against 6.015 um2.
    - caught at 111.3 mV (ff) on 0.2/0.3 / 0.4/0.2 / 0.3/0.2, which meets every limit; working supply 160.0 mV at the screen against the pick's 140.0, leakage 0.473 against 0.504 nA, bounding box 6.568 against 6.015 um2.
    - caught at 116.6 mV (ff) on 0.2/0.26 / 0.5/0.2 / 0.3/0.2, which meets every limit; working supply 160.0 mV at the screen against the pick's 140.0, leakage 0.552 against 0.504 nA, bounding box 6.691 against 6.015 um2.
- access_length_tripled (faulty write margin, the row's limit 200 mV):
  - on the pick: 280.8 mV (sf).
  - grid widths: caught on 27 of 216 candidates, 25 of them meeting every limit. The lowest faulty write margin is 16.8 mV (sf) on 0.3/0.13 / 0.8/0.13 / 0.3/0.26, which meets every limit; working supply 180.0 mV at the screen against the pick's 140.0, leakage 0.676 against 0.504 nA, bounding box 7.453 against 6.015 um2.
    - caught at 159.6 mV (sf) on 0.3/0.13 / 0.5/0.13 / 0.3/0.2, which meets every limit; working supply 217.9 mV with the full DRV against the pick's 190.4, leakage 0.468 against 0.504 nA, bounding box 6.224 against 6.015 um2.
    - caught at 182.4 mV (sf) on 0.3/0.13 / 0.4/0.13 / 0.3/0.2, which meets every limit; working supply 231.4 mV with the full DRV against the pick's 190.4, leakage 0.437 against 0.504 nA, bounding box 5.904 against 6.015 um2.
    - caught at 140.4 mV (sf) on 0.3/0.13 / 0.6/0.13 / 0.3/0.2, which meets every limit; working supply 160.0 mV at the screen against the pick's 140.0, leakage 0.499 against 0.504 nA, bounding box 6.544 against 6.015 um2.
  - grid lengths: caught on 35 of 112 candidates, 9 of them meeting every limit. The lowest faulty write margin is 70.8 mV (sf) on 0.3/0.13 / 1/0.2 / 0.3/0.2, which misses leak_na 1.115 > 1 (ff).
    - caught at 166.8 mV (sf) on 0.3/0.13 / 0.4/0.2 / 0.3/0.2, which meets every limit; working supply 206.1 mV with the full DRV against the pick's 190.4, leakage 0.640 against 0.504 nA, bounding box 5.904 against 6.015 um2.
    - caught at 144.0 mV (sf) on 0.3/0.13 / 0.5/0.2 / 0.3/0.2, which meets every limit; working supply 220.0 mV at the screen against the pick's 140.0, leakage 0.714 against 0.504 nA, bounding box 6.224 against 6.015 um2.
    - caught at 124.8 mV (sf) on 0.3/0.13 / 0.6/0.2 / 0.3/0.2, which meets every limit; working supply 220.0 mV at the screen against the pick's 140.0, leakage 0.790 against 0.504 nA, bounding box 6.544 against 6.015 um2.
  - grid pullups: caught on 2 of 128 candidates, 2 of them meeting every limit. The lowest faulty write margin is 192.0 mV (sf) on 0.2/0.13 / 0.8/0.2 / 0.3/0.2, which meets every limit; working supply 200.0 mV at the screen against the pick's 140.0, leakage 0.865 against 0.504 nA, bounding box 7.184 against 6.015 um2.
    - caught at 192.0 mV (sf) on 0.2/0.13 / 0.8/0.2 / 0.3/0.2, which meets every limit; working supply 200.0 mV at the screen against the pick's 140.0, leakage 0.865 against 0.504 nA, bounding box 7.184 against 6.015 um2.
    - caught at 194.4 mV (sf) on 0.15/0.13 / 0.8/0.2 / 0.3/0.2, which meets every limit; working supply 220.0 mV at the screen against the pick's 140.0, leakage 0.812 against 0.504 nA, bounding box 7.184 against 6.015 um2.
