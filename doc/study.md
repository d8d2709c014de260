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

The figures here are those of the runs tt-n100-seed1 and fs-n100-seed1 in the section below.

- The read SNM sets the minimum supply: 275 mV at tt and 385 mV at fs for the worst of 100
  samples. The hold SNM of the worst sample stays above 0 down to 0.18 V at both corners, and
  its line reaches 0 at 109 and 146 mV. A sensor chip that only keeps its data can therefore
  go far lower than one that reads, and at fs the read, not the DRV of the sizing study
  (181 mV), is what limits a supply that must still read.
- The write margin levels off below about 0.4 V, at 24 mV (tt) and 85 mV (fs) for the worst
  sample. Its low-end line reaches 0 below 0 V, so the write gives no minimum supply. The one
  sample at 0 at fs and 0.18 V (seed 61) does not start holding q = VDD with BL at 0 and the
  wordline off, so the bitline alone flips it (a run of that sample alone at 0.18 V, not kept,
  starts at q = 27 uV), while its hold SNM there, with both bitlines at VDD, is 30.6 mV. A row that is not written while its bitline is driven low can therefore lose
  its data near 0.18 V at fs.
- The write-margin model, a line through every point, misses the curve by 16 to 18 mV rms
  because of that plateau. The margin study fits its line above a plateau of its own
  (section 1.4).
- The two-phase model fits each SNM curve within 0.7 mV rms, but its coefficients are not those
  of the margin study's FinFET cell. Our beta lies near 1 (0.84 to 1.09) where the margin study
  has 5.2 (hold) and 1.7 (read), and at tt the read curve's second phase is not resolved (the
  bounds of c span 0).
- At 1.2 V the sweep agrees with the sign-off benches. At tt the mean read SNM is 263.5 mV with
  a sigma of 7.1 mV over 100 samples, where `signoff run signoff/bitcell.toml` (CI on a clean
  clone of commit 63c844d, 2026-12-25) gave 264.5 and 6.5 mV over its 40 samples. The mean
  write margin is 421.2 mV, equal to the sign-off's nominal figure at tt in the same run.
- The fitted read v0 at tt agrees with a second simulation within 2 mV (last subsection below).

Not run so far: the corners ss, ff and sf, any temperature but 27 C, the threshold spread by
gate-series sources (margin study, section 4), and runs past one machine.

<!-- Everything below is written by snipcell.study.report (make study). -->

## Results

- `doc/study_tt.csv`: run tt-n100-seed1: snipcell.study.sweep on the extracted bitcell at tt, 27 C, seed 1 (samples drawn with seeds 1 to 100), N = 100, 52 supplies from 0.18 to 1.2 V, commit e5c1541, 2026-12-25; this call ran 60 of its 60 batches (10 samples each, all corners) in 9.9 min on 8 workers, ngspice peak 18 MiB a process.
- `doc/study_fs.csv`: run fs-n100-seed1: snipcell.study.sweep on the extracted bitcell at fs, 27 C, seed 1 (samples drawn with seeds 1 to 100), N = 100, 52 supplies from 0.18 to 1.2 V, commit e5c1541, 2026-12-25; this call ran 60 of its 60 batches (10 samples each, all corners) in 9.9 min on 8 workers, ngspice peak 18 MiB a process.

At tt the read SNM sets the minimum supply of the worst of 100 samples, 275.2 mV.
At fs the read SNM sets the minimum supply of the worst of 100 samples, 385.0 mV.

### Minimum supply

v0 of each worst-case curve, with the 95% interval of the low-end line.

| figure | corner | v0 mV | 95% interval mV | low end V | line rms mV | note |
|---|---|---|---|---|---|---|
| hold SNM | tt | 109.0 | 107.7 to 110.3 | 0.18, 0.2, 0.22, 0.24 | 0.05 | below the grid, carried past 0.18 V |
| hold SNM | fs | 145.8 | 142.1 to 149.4 | 0.18, 0.2, 0.22, 0.24 | 0.19 | below the grid, carried past 0.18 V |
| read SNM | tt | 275.2 | 274.8 to 275.6 | 0.28, 0.3, 0.32, 0.34 | 0.01 |  |
| read SNM | fs | 385.0 | 381.7 to 388.3 | 0.4, 0.42, 0.44, 0.46 | 0.13 |  |
| write margin | tt | none | | | | the line through the low end from 0.18 V reaches 0 at -25.3 mV, so the curve levels off and gives no minimum supply |
| write margin | fs | none | | | | the line through the low end from 0.2 V reaches 0 at -1185.8 mV, so the curve levels off and gives no minimum supply |

### Hold SNM, two-phase model

![hold SNM](study_hold.png)

| coefficient | tt | tt 95% bounds | fs | fs 95% bounds | margin study, Table 3.1 | its 95% bounds |
|---|---|---|---|---|---|---|
| alpha | 0.3338 | 0.3107 to 0.357 | 0.3391 | 0.3244 to 0.3537 | 0.2642 | -0.1611 to 0.6895 |
| beta | 0.835 | 0.8185 to 0.8514 | 0.8653 | 0.8541 to 0.8764 | 5.229 | -1.622 to 12.08 |
| c | 1.96 | 0.8825 to 3.038 | 4.332 | 1.774 to 6.891 | 1.277 | 0.6056 to 1.949 |
| delta | 2.582 | 2.176 to 2.988 | 2.975 | 2.603 to 3.347 | 1.252 | 1.109 to 1.395 |
| epsilon | 2.929 | 2.163 to 3.695 | 3.741 | 3.017 to 4.465 | 1.812 | 0.9494 to 2.675 |
| v0 | 0.109 | 0.1077 to 0.1103 | 0.1458 | 0.1421 to 0.1494 | 0.1452 | 0.1431 to 0.1472 |

Residual rms of the model over its points: tt 0.69 mV, fs 0.61 mV.

### Read SNM, two-phase model

![read SNM](study_read.png)

| coefficient | tt | tt 95% bounds | fs | fs 95% bounds | margin study, Table 3.2 | its 95% bounds |
|---|---|---|---|---|---|---|
| alpha | 0.2436 | 0.2381 to 0.249 | 0.2332 | 0.2311 to 0.2352 | 0.1699 | 0.1249 to 0.215 |
| beta | 1.089 | 1.081 to 1.098 | 0.9781 | 0.9761 to 0.98 | 1.697 | -2.71 to 6.104 |
| c | 624.8 | -490.1 to 1740 | 7.02 | 5.84 to 8.199 | 1.285 | -0.08718 to 2.658 |
| delta | 5.684 | 4.819 to 6.549 | 2.531 | 2.465 to 2.598 | 1.1 | 0.9803 to 1.219 |
| epsilon | 8.485 | 6.81 to 10.16 | 4.137 | 3.963 to 4.311 | 3.488 | -2.3 to 9.275 |
| v0 | 0.2752 | 0.2748 to 0.2756 | 0.385 | 0.3817 to 0.3883 | 0.2479 | 0.2359 to 0.2599 |

Residual rms of the model over its points: tt 0.34 mV, fs 0.06 mV.

### Write margin, write-margin model

![write margin](study_write.png)

| coefficient | tt | tt 95% bounds | fs | fs 95% bounds | margin study, Table 3.3 | its 95% bounds |
|---|---|---|---|---|---|---|
| rho | 0.36 | 0.3449 to 0.3752 | 0.3587 | 0.3415 to 0.3758 | 0.4287 | 0.4191 to 0.4382 |
| v0 | 0.2247 | 0.2014 to 0.2481 | 0.08911 | 0.05673 to 0.1215 | 0.1483 | 0.1405 to 0.156 |

Residual rms of the model over its points: tt 16.03 mV, fs 17.56 mV.

### The fitted v0 against a second simulation

The worst read SNM sample at 0.28 V, the low end's first point (tt), is drawn with seed 91. Walked down the supply as the sweep walks it, and bisected in 8 runs to within 1 mV, it keeps a read SNM above 0 down to 275.6 mV and reads 0 at 275.0 mV. The fitted v0 is 275.2 mV, +0.4 mV away, which is within the 2 mV asked for.

<!-- Everything below is written by snipcell.study.spread_report (make spread). -->
