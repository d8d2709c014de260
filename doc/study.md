# Margin study: how far the bitcell can lower its supply

We repeat the method of the margin study "Optimization of SRAM Circuits for Dynamic Voltage
Scalable Applications in 7nm FinFET Technology" (sections 1.4 and 2 to 4) on our own cell, as
signoff extracts it (`build/extracted/bitcell6t.spice`). That study varies the threshold of
each FinFET alone, at an absolute variation of 3 sigma (its section 4). The supply sweep below
draws every mismatch parameter of the kit instead (threshold, mobility, width and length) under
`.option seed`. The threshold spread further below moves each threshold alone, by a voltage
source in series with each gate, over the study's range of 3 sigma.

## Sweep

Hold SNM, read SNM and write margin are taken at 52 supplies, from 1.2 V down to 0.18 V in
20 mV steps, for N mismatch samples at each corner (N = 100 by default, as in the margin
study). The samples of a run are drawn with the seeds S, S + 1, ... S + N - 1 (S = 1 by
default), and a seed gives the same sample at every supply, in every figure and in every
batch.

| figure | bench | taken at each supply |
|---|---|---|
| hold SNM | `tb_hold` (wordline at 0, both bitlines at VDD) | butterfly in 500 steps a curve, data states followed down from 1.2 V |
| read SNM | `tb_read` (wordline and both bitlines at VDD) | the same |
| write margin | `tb_write` (BL at 0, BLB at VDD, q starts at VDD) | wordline swept from 0 to VDD in 500 steps |

A sample that loses a data state on the way down reads 0, as does a cell that is not written
with the wordline at VDD or that no longer starts holding q = VDD. Such a sample is counted,
not dropped as a failed run. The SNM sweeps take 500 steps where the sign-off benches take
1000; in a probe of one sample at fs at six supplies from 0.18 to 1.2 V (not kept) this moved
the hold SNM by at most 0.04 mV. The write margin errs low by at most one step (2.4 mV at
1.2 V, 0.36 mV at 0.18 V).

Per supply and figure the run table gives the mean, the sigma, the worst sample with its seed,
and the count of samples at 0.

## Minimum supply and models

The minimum supply v0 of a figure is where a line through the low end of its worst-case curve
crosses 0 (margin study, section 3.3). The low end is the first four supplies above the highest
supply at which the curve is at 0. A curve that is above 0 everywhere is fitted on its four
lowest supplies, and its v0 lies below the grid. Three points above 0 are the least that give a
line with an interval. The interval is the 95% bound of the fitted coefficient, as MATLAB's
`fit` gives it. A curve that levels off at its low end gives a line whose zero lies at or below
0 V. Such a curve has no minimum supply of its own, and the document says so.

With v0 held, the two-phase model alpha(V-v0)^beta + c(V-v0)^delta exp(-epsilon V) is fitted
to the points of the hold and read SNM above v0 (margin study, section 3), and the write
margin gets the line rho(V-v0) through every point above 0 (section 3.1). SNM and supply are
in volts in both models, as in the margin study's tables.

The fitter is tested in CI (tests/test_fit.py) on read SNM curves written from the
coefficients of the margin study's Table 3.2 on the same 52-point grid. It recovers
v0 = 0.2479 V within 5 mV (247.8 mV) and every coefficient within that table's 95% bounds.

`make study` runs the sweep at tt and at fs, the pick's worst corner in the sizing study, then
writes the section below, its plots and the run tables `doc/study_tt.csv` and
`doc/study_fs.csv`.

## Reading the results

The figures here are those of the runs tt-n100-seed1 and fs-n100-seed1 (commit 87c15db, the
cell pull-up 0.3/0.2, pull-down 0.4/0.2, access 0.3/0.2 um) in the section below.

- The read SNM sets the minimum supply: 216 mV at tt and 311 mV at fs for the worst of 100
  samples, against 275 and 385 mV on the sizing study's first pick (pull-down 0.8/0.13 um,
  runs of the same names at commit e5c1541). The hold SNM of the worst sample stays above 0
  down to 0.18 V at both corners, and its line reaches 0 at 101 and 154 mV. A sensor chip
  that only keeps its data can therefore go far lower than one that reads, and at fs the
  read, not the DRV of the sizing study (190.4 mV at fs over 40 samples), is what limits a
  supply that must still read.
- The write margin levels off below about 0.3 V, at 17 mV (tt, seed 86) and 76 mV (fs, seed
  61) for the worst sample at 0.18 V. At fs its low-end line reaches 0 below 0 V. At tt it
  reaches 0 at 16.5 mV, but with a 95% interval down to -7.2 mV, so the line cannot tell its
  zero from 0 V. The low-end rule that calls such a curve levelled off (no minimum supply)
  was written after this run showed the case, which an earlier closing note had named as a
  weakness of the rule. No sample reads 0 in the write at either corner. On the first pick,
  seed 61 at fs and 0.18 V lost q = VDD with BL at 0 and the wordline off; on this cell the
  same seed is written with 76 mV of margin.
- The write-margin model, a line through every point, misses the curve by 16 to 19 mV rms
  because of that plateau. The margin study fits its line above a plateau of its own
  (section 1.4).
- The two-phase model fits each SNM curve within 0.3 mV rms, but its coefficients are not
  those of the margin study's FinFET cell. Our beta lies near 1 (0.83 to 0.90), where the
  margin study has 5.2 (hold) and 1.7 (read). Unlike on the first pick, the read curve's
  second phase is resolved at tt (c from 5.1 to 11.7).
- At 1.2 V the sweep agrees with the sign-off benches. At tt the mean read SNM is 189.8 mV
  with a sigma of 8.7 mV over 100 samples, where `signoff run signoff/bitcell.toml` on the
  same cell (2026-12-25, the tree of commit 87c15db) gave 188.0 and 8.6 mV over its 40
  samples. The mean write margin is 430.9 mV, 3.5 mV under the sign-off's nominal figure at
  tt in the same run (434.4 mV).
- The fitted read v0 at tt agrees with a second simulation within 2 mV (last subsection below).

## Threshold spread

`make spread` runs `snipcell.study.spread` and then `snipcell.study.spread_report`, which
writes the second generated section at the end of this document, `doc/spread.csv` and the
plots `doc/spread_v0.png`, `doc/spread_curves.png` and `doc/spread_error.png`.

The extracted cell gets one voltage source in series with each of its six gates. A threshold
shift dvt (a change of the threshold's magnitude) is a source of -dvt at an nmos and +dvt at
a pmos, so dvt > 0 makes either device weaker. The kit's nominal tt models are used, without
its mismatch. At each level, chi = 3 sigma runs from 20 to 150 mV in 10 mV steps, and the
six shifts of each of N = 100 samples are drawn from a normal law with sigma = chi / 3. The
draws are numpy's (`default_rng`) with one seed a level, equal to chi in mV, and row i of
the draws is sample i. `build/study/spread-tt-n100/samples.csv` holds each sample's six
values, and `python -m snipcell.study.spread --alone chi150 7 --supplies 0.2 0.18` runs
one sample again on its own. In CI, tests/test_spread.py checks the sampler (a seed gives
the same draws, and the sigma of 10,000 draws lies within 2% of chi / 3). It checks the
netlist edit (one source at every transistor, with a name of its own, and a clear error
for a cell without transistors or with a garbled line). It also checks that a +30 mV source
moves one sg13_lv_nmos's drain current, and one sg13_lv_pmos's, by 30 mV along the gate
within 0.1 mV at two currents each, in the weakening sense, and that chi = 0 gives the
figures of the cell without sources within 0.1 mV.

Each level's fit window follows finding T3 of "Design review of the first plan" (section
"Review of steps 6 to 9 on the chosen cell"). The zero of the worst
sample is found first by bisection on the 20 mV grid carried down to 0.02 V. At each probed
supply every sample is taken on its own, in coarse sweeps of 50 steps, and the worst one
decides. The five grid supplies above the highest one at which the worst sample reads 0 are
then walked down in the sweep's full 500 steps, with the data states followed from the
window's top. The fitter's low-end rule picks the four lowest points above 0 there; the
fifth point is a spare, for a sample that reads 0 in the full steps one supply above the
coarse zero. Supplies below 0.18 V serve the fit only. Two rules cover the edge cases:

- A curve with no zero in range: a worst sample above 0 at 0.02 V gets the grid's five
  lowest supplies as its window, and the fitter's rule for a curve above 0 everywhere
  applies. A worst sample at 0 at 1.2 V gets no window, and its level has no v0 for that
  figure.
- A sample that loses its data state in a window reads 0 and is counted, not dropped, and
  so is a write that does not flip the cell with the wordline below VDD. At chi = 150 mV
  and 0.18 V, 7 of the 100 samples no longer hold q = VDD in the write bench (BL at 0,
  wordline off), 8 hold it but are not written, and one flips only with the wordline at VDD
  itself (a probe of the level's 100 samples on the chosen cell, 2026-12-25, not kept; the
  run's full sweep counts the same 16 at 0). tests/test_spread.py runs one sample of each
  of the first two kinds and expects 0 from both, with no failed run.

The write sweep's coarse probe errs low by up to one step (supply / 50), so the probe can
call a write margin of a few mV zero. The window then starts one supply higher and shows no
zero. The low-end rule then fits the window's four lowest points. These are the four points
above the true zero when the probe is one step off.

v0 of each level and figure comes from the supply sweep's fitter, with its 95% interval.
v0(chi) = c1 chi + c2 is then fitted over the 14 levels that give a v0 (margin study,
section 4, equation 5), and the report sets it beside the study's Tables 4.1 to 4.3. The
surface of the study's equation 9 is fitted to the worst hold and read SNM of every level,
with c1 and c2 of that figure's line held, beside its Tables 4.4 and 4.5. The write margin
gets the plane of equation 11, and its zero line (equation 12) is set against the v0(chi)
line. The study's Tables 4.6 and 4.7 repeat the numbers of its Tables 4.4 and 4.5 in the
text we have, so nothing stands beside the plane. The surface points are the full sweeps
at chi = 20, 50 and 150 mV and the windows of every level. The error plots fill the space
between the measured points by a triangulation of those points, so at high supply between
the three full sweeps the colour is an interpolation, not a measurement.

The run also holds a kit law: each device's shift is drawn with the sigma of the kit's own
mismatch at its size (3.9 mV um / sqrt(WL) for nmos and 2.2 for pmos, the kit's delvto_mm),
with numpy seed 7. It also holds a level at the chi of that law's rms sigma, rounded to the
mV (chi40 on the chosen cell, a level of the grid already). Their v0 are compared with the kit-mismatch sweep above at tt. The kit's mismatch also varies
mobility, width and length. Each device size is therefore also run alone under it (200
samples), and the read SNM is taken at one supply over 1,000 samples of the kit's mismatch
and of each law.

## Reading the spread

The figures here are those of run spread-tt-n100 (commit bfd301d, whose tree also held the
supply sweep's regenerated documents, 2026-12-25, on the chosen cell) in the last section
below.

- The read SNM sets the minimum supply at every level. Its worst sample reaches 0 at 157 mV
  at chi = 20 mV and at 475 mV at 150 mV (582 mV at 140 mV), against the 0.156 and 0.548 V
  of finding T3. The line v0 = c1 chi + c2 has c1 = 3.03 (2.41 to 3.65) and c2 = 0.083 V
  (0.025 to 0.141), against c1 = 1.194 and c2 = 0.1845 V in the margin study's Table 4.2.
  Our read v0 thus rises about 2.5 times as fast with the spread as the FinFET cell's.
  The hold v0 runs from 94 to 261 mV, with c1 = 1.25 (1.03 to 1.47) and c2 = 0.056 V,
  against 0.67 and 0.111 V in Table 4.1.
- A second simulation agrees with the fit. Bisected to within 1 mV, the worst read sample
  at chi = 150 mV reads above 0 down to 0.5 mV above its level's fitted v0, and the worst
  hold sample at chi = 20 mV down to 0.5 mV below it (the subsection "The fitted v0 against
  a second simulation" below).
- The levels scatter about their lines by 14 mV rms (hold) and 40 mV rms (read). Each level
  has its own seed, and its v0 follows one sample, the worst of 100. For instance, the read
  v0 is 495 mV at chi = 110 mV and 417 mV at 120 mV. The 95% interval of a level's v0 is
  the interval of its low-end line. It does not cover the draw of that worst sample, so it
  is far narrower than the scatter.
- The write margin gives no v0 at chi = 20, 30, 40 and 70 mV. At 20 to 40 mV the worst
  sample's margin levels off at low supply and the low-end line reaches 0 below 0 V. At
  70 mV the line reaches 0 at 2.3 mV, but its 95% interval reaches -80.9 mV; the low-end
  rule that calls such a line levelled off was written in this issue, after the supply
  sweep at tt showed the same case. The other ten levels give a v0 from 131 to 499 mV,
  where the worst sample reads 0 just below the window because it no longer holds q = VDD
  with BL at 0 or is not written. Which kind sets the zero in each level's window was not
  looked at. The line through those ten levels misses them by 63 mV rms, so it describes
  the write poorly. The zero of the plane of equation 11, v0 = 1.92 chi + 0.140 V, lies
  near the margin study's Table 4.3 in slope (1.911 chi + 0.0506 V) but not in offset. The
  plane itself misses the points by 28 mV rms, because of the plateau at low supply.
- Equation 9 does not describe this cell: with each figure's v0 line held it misses by
  34 mV rms (hold) and 14 mV rms (read). Its weight alpha / v0(chi) makes the SNM at a
  given V - v0 fall 3.0-fold from chi = 20 to 150 mV, while the worst hold SNM at 1.2 V
  falls only from 441 to 355 mV. The fit ends with c near -1, delta near beta and epsilon
  near 0, so the two terms nearly cancel and alpha's bounds run past +-1.5e5. The margin
  study's Table 4.4 shows the same pair (alpha = 4.0 and c = -4.1, both with bounds of
  about +-340). Equation 10 with a weight linear in chi (the study's general form) fits
  within 5.6 mV rms (hold) and 6.3 mV rms (read). It passes 10 mV in the hold near v0 at
  chi = 90, 110, 130 and 140 mV, and in the read between 0.48 and 0.76 V at chi = 110,
  130, 140 and 150 mV. From one of its starts the hold fit of equation 10 reached a smaller error with
  beta just under 0, a model that is infinite at v0; the fitter keeps only exponents above
  0 since this run (tests/test_fit.py holds the case).
- The kit's own mismatch against the sources: the read v0 of the kit law is 187.7 mV, that
  of chi40 216.0 mV, the read line gives 203.4 mV at 39.7 mV, and the kit-mismatch sweep at
  tt gives 216.0 mV. Alone, each device under the kit's mismatch has a threshold sigma
  about 4% below the kit's formula (13.29, 15.33 and 8.65 mV against 13.79, 15.92 and
  8.98 mV over 200 samples, whose sampling error is about 5%). It is the same below
  threshold, so the kit's mismatch acts on these devices as a threshold shift of the
  formula's size. At 0.3 V over 1,000 samples the read SNM has a sigma of 7.62 mV under the
  kit's mismatch, 7.34 mV under the kit law and 7.04 mV at chi40. The means are 41.0, 41.4
  and 40.8 mV, and the 1% quantiles 22.0, 22.5 and 22.8 mV. The sweep's worst of 100
  (seed 79) reads 18.8 mV at 0.3 V, under its 1% quantile, while the kit law's worst of 100
  reads about 25.6 mV there (interpolated between 0.28 and 0.32 V), above its own. Near v0
  the read SNM grows by about 0.22 mV a mV of supply, so those 6.8 mV come to about 30 mV
  of v0: the 28 mV gap between 216.0 and 187.7 mV is that draw. Over 1,000 samples the two
  differ by 4% of sigma, 0.5 mV at the 1% quantile and 0.4 mV of mean, which is what the
  sources leave out (the kit's mismatch of mobility, width and length). Nothing was tuned
  to close the gap.
- Time on 8 workers on 8 cores: the search 2.2 min and the windows 6.0 min, 8.2 min in all
  for the 15 laws, within the aim of 10 minutes. The full sweeps took 12.2 min and the kit
  comparison 3.7 min, and the whole `make spread` 1449 s. ngspice peaked at 17 MiB a
  process (GNU time), the Python process at 198 MiB and its largest child at 190 MiB
  (getrusage). The report failed once on this run, before the fitter's exponent rule: its
  error map met the infinite value of the hold fit of equation 10 at v0.

The run on the first pick (pull-down 0.8/0.13 um, commit 35abba4) gave a read v0 from 176 to
513 mV with c1 = 3.10 and c2 = 0.111 V, a hold v0 from 92 to 232 mV, and took 10.4 min for
its search and windows; its figures are in the history of this document.

On the first pick, a first run of the same code with 100-step probes, windows of six
supplies that held the zero, and probes of ten samples a process was the trial run
(build/study/spread-trial-1, commit af34a5d, not kept in doc). It took 29.5 min in all, with
other work on the machine. Its hold and read v0 equalled those of that pick's run
spread-tt-n100, and its write v0 differed by up to 10.3 mV.

Not run so far: the corners ss, ff and sf, any temperature but 27 C, the threshold spread at
any corner but tt, more than 100 samples a level, full sweeps at levels other than 20, 50 and
150 mV, and runs past one machine.

<!-- Everything below is written by snipcell.study.report (make study). -->

## Results

- `doc/study_tt.csv`: run tt-n100-seed1: snipcell.study.sweep on the extracted bitcell at tt, 27 C, seed 1 (samples drawn with seeds 1 to 100), N = 100, 52 supplies from 0.18 to 1.2 V, commit 87c15db, 2026-12-25; this call ran 60 of its 60 batches (10 samples each, all corners) in 8.3 min on 8 workers, ngspice peak 18 MiB a process.
- `doc/study_fs.csv`: run fs-n100-seed1: snipcell.study.sweep on the extracted bitcell at fs, 27 C, seed 1 (samples drawn with seeds 1 to 100), N = 100, 52 supplies from 0.18 to 1.2 V, commit 87c15db, 2026-12-25; this call ran 60 of its 60 batches (10 samples each, all corners) in 8.3 min on 8 workers, ngspice peak 18 MiB a process.

At tt the read SNM sets the minimum supply of the worst of 100 samples, 216.0 mV.
At fs the read SNM sets the minimum supply of the worst of 100 samples, 311.2 mV.

### Minimum supply

v0 of each worst-case curve, with the 95% interval of the low-end line.

| figure | corner | v0 mV | 95% interval mV | low end V | line rms mV | note |
|---|---|---|---|---|---|---|
| hold SNM | tt | 101.3 | 100.9 to 101.6 | 0.18, 0.2, 0.22, 0.24 | 0.01 | below the grid, carried past 0.18 V |
| hold SNM | fs | 153.6 | 152.7 to 154.5 | 0.18, 0.2, 0.22, 0.24 | 0.05 | below the grid, carried past 0.18 V |
| read SNM | tt | 216.0 | 215.9 to 216.0 | 0.22, 0.24, 0.26, 0.28 | 0.00 |  |
| read SNM | fs | 311.2 | 310.7 to 311.7 | 0.32, 0.34, 0.36, 0.38 | 0.02 |  |
| write margin | tt | none | | | | the line through the low end from 0.18 V reaches 0 at 16.5 mV, but its 95% interval reaches -7.2 mV, so it does not tell its zero from 0 V: the curve levels off and gives no minimum supply |
| write margin | fs | none | | | | the line through the low end from 0.18 V reaches 0 at -1862.7 mV, so the curve levels off and gives no minimum supply |

### Hold SNM, two-phase model

![hold SNM](study_hold.png)

| coefficient | tt | tt 95% bounds | fs | fs 95% bounds | margin study, Table 3.1 | its 95% bounds |
|---|---|---|---|---|---|---|
| alpha | 0.3565 | 0.3494 to 0.3636 | 0.3345 | 0.321 to 0.348 | 0.2642 | -0.1611 to 0.6895 |
| beta | 0.8902 | 0.8858 to 0.8946 | 0.9006 | 0.8925 to 0.9086 | 5.229 | -1.622 to 12.08 |
| c | 1.778 | 1.255 to 2.301 | 1.163 | 0.8299 to 1.496 | 1.277 | 0.6056 to 1.949 |
| delta | 2.684 | 2.476 to 2.892 | 2.274 | 2.067 to 2.481 | 1.252 | 1.109 to 1.395 |
| epsilon | 3.228 | 2.836 to 3.621 | 2.479 | 2.058 to 2.9 | 1.812 | 0.9494 to 2.675 |
| v0 | 0.1013 | 0.1009 to 0.1016 | 0.1536 | 0.1527 to 0.1545 | 0.1452 | 0.1431 to 0.1472 |

Residual rms of the model over its points: tt 0.29 mV, fs 0.29 mV.

### Read SNM, two-phase model

![read SNM](study_read.png)

| coefficient | tt | tt 95% bounds | fs | fs 95% bounds | margin study, Table 3.2 | its 95% bounds |
|---|---|---|---|---|---|---|
| alpha | 0.1466 | 0.1433 to 0.15 | 0.1266 | 0.1239 to 0.1293 | 0.1699 | 0.1249 to 0.215 |
| beta | 0.8503 | 0.8439 to 0.8566 | 0.8285 | 0.8223 to 0.8348 | 1.697 | -2.71 to 6.104 |
| c | 8.377 | 5.08 to 11.67 | 3.307 | 2.597 to 4.017 | 1.285 | -0.08718 to 2.658 |
| delta | 3.107 | 2.907 to 3.306 | 2.141 | 2.049 to 2.234 | 1.1 | 0.9803 to 1.219 |
| epsilon | 4.845 | 4.414 to 5.277 | 3.801 | 3.558 to 4.043 | 3.488 | -2.3 to 9.275 |
| v0 | 0.216 | 0.2159 to 0.216 | 0.3112 | 0.3107 to 0.3117 | 0.2479 | 0.2359 to 0.2599 |

Residual rms of the model over its points: tt 0.24 mV, fs 0.13 mV.

### Write margin, write-margin model

![write margin](study_write.png)

| coefficient | tt | tt 95% bounds | fs | fs 95% bounds | margin study, Table 3.3 | its 95% bounds |
|---|---|---|---|---|---|---|
| rho | 0.3871 | 0.3716 to 0.4026 | 0.3807 | 0.3628 to 0.3987 | 0.4287 | 0.4191 to 0.4382 |
| v0 | 0.2487 | 0.2273 to 0.2701 | 0.1159 | 0.08529 to 0.1464 | 0.1483 | 0.1405 to 0.156 |

Residual rms of the model over its points: tt 16.39 mV, fs 18.99 mV.

### The fitted v0 against a second simulation

The worst read SNM sample at 0.22 V, the low end's first point (tt), is drawn with seed 79. Walked down the supply as the sweep walks it, and bisected in 8 runs to within 1 mV, it keeps a read SNM above 0 down to 216.2 mV and reads 0 at 215.6 mV. The fitted v0 is 216.0 mV, +0.3 mV away, which is within the 2 mV asked for.

<!-- Everything below is written by snipcell.study.spread_report (make spread). -->

## Threshold spread: results

- `doc/spread.csv`: run spread-tt-n100: snipcell.study.spread on the extracted bitcell, nominal tt models, 27 C, N = 100, numpy seeds chi20 20, chi30 30, chi40 40, chi50 50, chi60 60, chi70 70, chi80 80, chi90 90, chi100 100, chi110 110, chi120 120, chi130 130, chi140 140, chi150 150, kit 7, full sweeps at chi150, chi20, chi50, commit bfd301d-dirty, 2026-12-25; this call ran 1860 batches on 8 workers (8 cores): search 2.2 min, windows 6.0 min, full sweeps 12.2 min, kit comparison 3.7 min; ngspice peak 17 MiB a process.

### v0 at each level

v0 of the worst sample's window, mV, with the 95% interval of its low-end line. A level without one gives the reason below the table.

| chi mV | hold SNM | read SNM | write margin |
|---|---|---|---|
| 20 | 93.6 (92.4 to 94.7) | 156.6 (156.0 to 157.1) | none |
| 30 | 98.9 (98.0 to 99.7) | 171.6 (171.2 to 171.9) | none |
| 40 | 103.2 (103.1 to 103.3) | 216.0 (215.8 to 216.2) | none |
| 50 | 110.5 (110.3 to 110.8) | 214.9 (214.7 to 215.1) | 130.9 (110.3 to 151.5) |
| 60 | 123.5 (123.2 to 123.7) | 229.6 (229.5 to 229.8) | 148.6 (144.7 to 152.6) |
| 70 | 160.1 (160.1 to 160.2) | 273.9 (273.9 to 273.9) | none |
| 80 | 154.8 (154.3 to 155.2) | 322.2 (321.9 to 322.5) | 251.4 (227.3 to 275.6) |
| 90 | 149.6 (149.4 to 149.8) | 378.2 (377.8 to 378.7) | 383.5 (373.6 to 393.4) |
| 100 | 192.9 (192.5 to 193.4) | 406.6 (406.0 to 407.3) | 415.4 (407.5 to 423.2) |
| 110 | 182.0 (179.0 to 185.1) | 495.1 (495.0 to 495.2) | 433.4 (431.0 to 435.9) |
| 120 | 208.3 (208.3 to 208.4) | 416.8 (416.5 to 417.1) | 322.3 (311.7 to 332.9) |
| 130 | 193.3 (193.1 to 193.5) | 431.6 (430.9 to 432.2) | 499.1 (492.9 to 505.3) |
| 140 | 260.6 (260.2 to 261.0) | 581.6 (580.0 to 583.2) | 487.6 (484.0 to 491.1) |
| 150 | 250.6 (250.5 to 250.6) | 474.5 (474.3 to 474.6) | 417.5 (407.3 to 427.7) |
| 39.7 (kit law) | 101.5 (101.4 to 101.7) | 187.7 (187.4 to 187.9) | none |

- chi20 write margin: the line through the low end from 0.12 V reaches 0 at -2619.7 mV, so the curve levels off and gives no minimum supply
- chi30 write margin: the line through the low end from 0.12 V reaches 0 at -295.7 mV, so the curve levels off and gives no minimum supply
- chi40 write margin: the line through the low end from 0.12 V reaches 0 at -433.8 mV, so the curve levels off and gives no minimum supply
- chi70 write margin: the line through the low end from 0.18 V reaches 0 at 2.3 mV, but its 95% interval reaches -80.9 mV, so it does not tell its zero from 0 V: the curve levels off and gives no minimum supply
- kit write margin: the line through 4 points does not rise with the supply (slope -0.001), so it crosses no zero below them

### v0 against chi

![v0 against chi](spread_v0.png)

| figure | c1 | 95% bounds | c2 V | 95% bounds | line rms mV | levels | margin study | its c1 | its c2 V |
|---|---|---|---|---|---|---|---|---|---|
| hold SNM | 1.253 | 1.033 to 1.473 | 0.05648 | 0.0358 to 0.07717 | 14.09 | 14 | Table 4.1 | 0.6706 (0.5849 to 0.7563) | 0.1114 (0.1036 to 0.1192) |
| read SNM | 3.028 | 2.41 to 3.646 | 0.08326 | 0.0251 to 0.1414 | 39.62 | 14 | Table 4.2 | 1.194 (0.9462 to 1.443) | 0.1845 (0.1618 to 0.2071) |
| write margin | 3.427 | 1.808 to 5.047 | -0.004034 | -0.1786 to 0.1705 | 62.85 | 10 | Table 4.3 | 1.911 (1.767 to 2.055) | 0.05059 (0.03748 to 0.06371) |

### Curves at three levels

![curves at three levels](spread_curves.png)

### Surface and plane fits

![error of the fits](spread_error.png)

Hold SNM, with c1 and c2 of its v0(chi) line held: equation 9, its weight alpha / v0(chi), beside the margin study; and equation 10 with the weight p0 + p1 chi.

| coefficient | equation 9 | 95% bounds | margin study, Table 4.4 | its 95% bounds | equation 10 | 95% bounds |
|---|---|---|---|---|---|---|
| alpha | 790.5 | -1.664e+05 to 1.68e+05 | 4.022 | -339.2 to 347.3 |  |  |
| p0 |  |  |  |  | 0.577 | 0.3577 to 0.7963 |
| p1 |  |  |  |  | -0.2101 | -0.5051 to 0.08492 |
| beta | 2.49 | 2.38 to 2.601 | 1.268 | 0.6038 to 1.931 | 1.018 | 0.8307 to 1.205 |
| c | -1.001 | -1.126 to -0.8754 | -4.1 | -347.2 to 339 | -0.09492 | -0.3859 to 0.1961 |
| delta | 2.491 | 2.352 to 2.63 | 1.289 | 0.1068 to 2.471 | 0.9329 | -0.6426 to 2.508 |
| epsilon | 0.0005838 | -0.1229 to 0.124 | 0.02928 | -2.491 to 2.55 | -1.004 | -2.978 to 0.9699 |

Equation 9: Error over its 218 points (every point of the grid levels, those below v0(chi) included, where the model is 0): rms 33.64 mV, largest 74.97 mV. It passes 10 mV at chi 20 mV at 0.14 to 1.2 V (46 points); chi 30 mV at 0.14 to 0.18 V (3 points); chi 40 mV at 0.14 to 0.2 V (4 points); chi 50 mV at 0.14 to 1.2 V (40 points); chi 60 mV at 0.16 to 0.22 V (4 points); chi 70 mV at 0.2 to 0.26 V (4 points); chi 80 mV at 0.18 to 0.24 V (4 points); chi 90 mV at 0.18 to 0.24 V (4 points); chi 100 mV at 0.22 to 0.28 V (4 points); chi 110 mV at 0.22 to 0.28 V (4 points); chi 120 mV at 0.24 to 0.3 V (4 points); chi 130 mV at 0.22 to 0.28 V (4 points); chi 140 mV at 0.3 to 0.36 V (4 points); chi 150 mV at 0.28 to 1.2 V (44 points).

Equation 10: Error over its 218 points (every point of the grid levels, those below v0(chi) included, where the model is 0): rms 5.55 mV, largest 13.40 mV. It passes 10 mV at chi 90 mV at 0.2 to 0.24 V (3 points); chi 110 mV at 0.24 to 0.28 V (3 points); chi 130 mV at 0.22 to 0.28 V (4 points); chi 140 mV at 0.28 to 0.34 V (4 points).

Read SNM, with c1 and c2 of its v0(chi) line held: equation 9, its weight alpha / v0(chi), beside the margin study; and equation 10 with the weight p0 + p1 chi.

| coefficient | equation 9 | 95% bounds | margin study, Table 4.5 | its 95% bounds | equation 10 | 95% bounds |
|---|---|---|---|---|---|---|
| alpha | 639.3 | -1.568e+05 to 1.58e+05 | 0.08462 | 0.005679 to 0.1636 |  |  |
| p0 |  |  |  |  | 0.2437 | 0.2072 to 0.2803 |
| p1 |  |  |  |  | 0.2024 | -0.06115 to 0.466 |
| beta | 1.986 | 1.877 to 2.094 | 1.034 | 0.7458 to 1.322 | 0.9919 | 0.9257 to 1.058 |
| c | -1 | -1.096 to -0.9043 | -1.03 | -5.637 to 3.577 | -0.01186 | -0.03868 to 0.01496 |
| delta | 1.986 | 1.865 to 2.108 | 2.915 | -0.02683 to 5.858 | 0.5441 | -0.06927 to 1.158 |
| epsilon | 0.0003769 | -0.09242 to 0.09318 | 2.79 | -2.848 to 8.429 | -2.804 | -4.459 to -1.149 |

Equation 9: Error over its 212 points (every point of the grid levels, those below v0(chi) included, where the model is 0): rms 13.96 mV, largest 31.68 mV. It passes 10 mV at chi 20 mV at 0.28 to 1.2 V (33 points); chi 50 mV at 0.3 to 1.2 V (21 points); chi 60 mV at 0.28 to 0.32 V (3 points); chi 70 mV at 0.34 to 0.36 V (2 points); chi 120 mV at 0.48 to 0.5 V (2 points); chi 130 mV at 0.48 to 0.52 V (3 points); chi 150 mV at 0.52 to 1.2 V (29 points).

Equation 10: Error over its 212 points (every point of the grid levels, those below v0(chi) included, where the model is 0): rms 6.26 mV, largest 18.18 mV. It passes 10 mV at chi 110 mV at 0.5 to 0.58 V (5 points); chi 130 mV at 0.48 to 0.52 V (3 points); chi 140 mV at 0.6 to 0.68 V (5 points); chi 150 mV at 0.52 to 0.76 V (13 points).

Write margin, the plane a vcc + b chi + c of equation 11 through every point above 0:

| coefficient | value | 95% bounds |
|---|---|---|
| a | 0.3815 | 0.3701 to 0.3929 |
| b | -0.7331 | -0.8038 to -0.6623 |
| c | -0.05331 | -0.06208 to -0.04454 |

Its zero (equation 12) is v0 = 1.922 chi + 0.1397 V.

Error over its 215 points (every point of the grid levels, those at 0 included): rms 27.85 mV, largest 94.60 mV.
It passes 10 mV at chi 20 mV at 0.12 to 1.2 V (40 points); chi 30 mV at 0.12 to 0.2 V (5 points); chi 40 mV at 0.12 to 0.2 V (5 points); chi 50 mV at 0.16 to 1.2 V (39 points); chi 60 mV at 0.18 to 0.26 V (5 points); chi 70 mV at 0.18 to 0.26 V (5 points); chi 80 mV at 0.38 V (1 point); chi 90 mV at 0.42 to 0.5 V (5 points); chi 100 mV at 0.44 to 0.52 V (5 points); chi 110 mV at 0.46 to 0.54 V (5 points); chi 120 mV at 0.36 to 0.38 V (2 points); chi 130 mV at 0.54 to 0.62 V (5 points); chi 140 mV at 0.52 to 0.6 V (5 points); chi 150 mV at 0.18 to 1.2 V (30 points).

### The fitted v0 against a second simulation

- read SNM at chi150: the worst sample at the window's lowest supply, sample 46, walked down from the window's top and bisected in 7 runs to within 1 mV, reads above 0 down to 475.0 mV and 0 at 474.4 mV. The fitted v0 is 474.5 mV, +0.5 mV away, within the 2 mV asked for.
- hold SNM at chi20: the worst sample at the window's lowest supply, sample 4, walked down from the window's top and bisected in 7 runs to within 1 mV, reads above 0 down to 93.1 mV and 0 at 92.5 mV. The fitted v0 is 93.6 mV, -0.5 mV away, within the 2 mV asked for.

### The kit's own mismatch against gate-series sources

The kit law draws each device's threshold shift with the sigma of the kit's mismatch at its size (3.9 mV um / sqrt(WL) for nmos, 2.2 for pmos); 3 sigma as an rms over the six devices is 39.7 mV, and chi40 draws every device with that rms sigma. The kit's own mismatch sweep is run tt-n100-seed1 (`doc/study_tt.csv`, the section above).

Each device size alone under the kit's mismatch (`mos_tt_mismatch`, Vds = 50 mV): the sigma of the gate voltage at a constant current of 100 nA x W/L and of 1 nA x W/L, and the spread of the current at Vgs = 1.2 V.

| device | size um | samples | kit formula sigma mV | near threshold mV | below threshold mV | current sigma at 1.2 V |
|---|---|---|---|---|---|---|
| MPD | nmos 0.4/0.2 | 200 | 13.79 | 13.29 | 13.26 | 2.31% |
| MPG | nmos 0.3/0.2 | 200 | 15.92 | 15.33 | 15.30 | 2.67% |
| MPU | pmos 0.3/0.2 | 200 | 8.98 | 8.65 | 8.62 | 2.01% |

v0 of the worst of the run's samples, mV (95% interval):

| figure | kit law | chi40 | v0(chi) line at 39.7 mV | kit mismatch sweep (tt) |
|---|---|---|---|---|
| hold SNM | 101.5 (101.4 to 101.7) | 103.2 (103.1 to 103.3) | 106.2 | 101.3 (100.9 to 101.6) |
| read SNM | 187.7 (187.4 to 187.9) | 216.0 (215.8 to 216.2) | 203.4 | 216.0 (215.9 to 216.0) |
| write margin | none | none | 131.9 | none |

The read SNM at 0.3 V over 1000 samples of each law (the kit's mismatch with seeds 1 to N, the laws with their own draws):

| law | mean mV | sigma mV | 1% quantile mV | worst mV | worst sample |
|---|---|---|---|---|---|
| kit mismatch | 40.99 | 7.62 | 21.98 | 11.88 | 426 |
| kit | 41.38 | 7.34 | 22.47 | 13.46 | 872 |
| chi40 | 40.80 | 7.04 | 22.83 | 6.64 | 711 |
