# Study runner

The sizing study, the supply sweep and the threshold spread run outside CI on one runner,
`snipcell.study.runner`. It runs one ngspice process (one thread) a job in a folder of its own, and shares the
jobs among worker processes (one a core by default). It keeps a record of every result in `jobs.jsonl` in the
study's folder, so that a call started again runs only what is missing. Mismatch samples are drawn under
`.option seed`.

## Sizing runs

`make sizing` runs `snipcell.study.sizing`. Every candidate of three grids of device sizes goes through the hold,
read, write, leak and drv benches on schematic netlists at the five corners, with its area from the layout
generator. The grids are these:

- `widths`, pull-downs at the least length,
- `lengths`, longer pull-downs,
- `pullups`, longer and narrower pull-ups (`make sizing GRID=pullups` runs one).

The runner builds each deck from the netlisted bench with the candidate's sizes and keeps its record in
`build/sizing/jobs.jsonl`. The study writes `doc/sizing.csv` (every figure of every candidate), the front and
the pick into `doc/sizing.md`, and the plot `doc/sizing.png`. Its merit, the tie band of one write-walk step
(20 mV) within which the planted faults, then the bounding box, then the leakage decide, its runs' times and the
faults on every candidate are in Bitcell sizing.

For the pick and for the first candidate outside the finalists that catches each planted fault, the study then
bisects the write walk's last two steps at every corner to 1 mV, with walks of a single step. It also takes the
DRV over the finalists' 40 samples at the five corners (Bitcell sizing, section Faults). tests/test_write.py
runs the write bench, with its own finer sweep, at both ends of such a bracket. It writes the cell at the top
and not at the foot. `make devices` writes the table of one nmos of each length alone into the same document.

## Supply sweep

`make study` takes hold SNM, read SNM and write margin of the extracted bitcell at 52 supplies from 1.2 V down to
0.18 V, over 100 mismatch samples at tt and at fs. It fits the minimum supply and the margin study's models to
the worst-case curves, and writes `doc/study.md` with the method and the results. It needs
`build/extracted/bitcell6t.spice`, which `make extracted` writes with `signoff extract`.

`snipcell.study.sweep` runs the samples in batches of ten, one ngspice process (one thread) a batch in a folder
of its own, the batches shared among worker processes (one a core). It keeps every result in
`build/study/jobs.jsonl` as the sizing study's runner does.

- A batch deck sources each sample from a file of its own that sets `.option seed`. ngspice draws the sample as
  it reads the file and again, equal, at every `reset`, so the walk down the supply keeps the sample.
- A `setseed` before `source` draws the same first sample but a new one at the first `reset`, which is why it
  is not used.
- One CSV a corner, `build/study/CORNER-nN-seedS/sweep.csv`, holds the mean, sigma, worst (with its seed) and
  the count at 0 of each figure at each supply. Its first line names the run, the seed, N and the corner.

`python -m snipcell.study.report` fits and plots those tables. The fitter (`snipcell.study.fit`) raises an error
on a curve with fewer than three points above 0 past its last 0, on a low end that does not rise, and on a run
table that is missing or garbled.

The runs tt-n100-seed1 and fs-n100-seed1 of 2026-12-25 on the chosen size (`make study` at commit 87c15db) took
8.3 min for the sweep on 8 workers on 8 cores. Their results are in the README, section Margin study, and in
"Margin study: how far the bitcell can lower its supply".

The whole `make study` call of that day took 593 s (9.9 min) on 8 workers on 8 cores, within the 15 minutes
allowed, and its ngspice processes peaked at 18 MiB each. A first call the same day, with other work on the
machine, took 10.3 min.

## Threshold spread

`make spread` takes the same three figures with threshold spread by gate-series sources instead of the kit's
mismatch (margin study, section 4). There is one voltage source in series with each gate of the extracted
bitcell, with nominal tt models, and chi = 3 sigma runs from 20 to 150 mV in 10 mV steps, 100 samples a level
drawn by numpy with the level's chi in mV as seed.

- For each level and figure `snipcell.study.spread` finds the zero of the worst sample by bisection on the
  20 mV grid carried down to 0.02 V, in coarse probes of every sample, then walks the five supplies above it in
  full steps. It fits v0 there with the sweep's fitter.
- It sweeps 0.18 to 1.2 V in full at 20, 50 and 150 mV for the plots.
- It also runs a law with each device's sigma from the kit's mismatch, each device size alone under the kit's
  mismatch, and the read SNM at 0.3 V over 1,000 samples of the kit's mismatch and of that law.

`python -m snipcell.study.spread_report` fits v0(chi), the surfaces of the study's equations 9 and 10 and the
plane of its equation 11, and writes the last section of `doc/study.md` with `doc/spread.csv` and three plots.
The run prints a benchmark line (each stage's time, the workers and cores, and peak memory).

In run spread-tt-n100 of 2026-12-25 on the chosen size (commit bfd301d, 8 workers on 8 cores) the search and
windows took 8.2 min, within an aim of 10 minutes. With the full sweeps and the kit comparison the run took
24.2 min, and each ngspice process peaked at 17 MiB.

- The read v0 rose from 157 mV at chi = 20 mV to 475 mV at 150 mV, with v0 = 3.03 chi + 0.083 V.
- The write margin gave no v0 at four levels, and its line through the other ten misses them by 63 mV rms.

On the study's first pick (commit 35abba4) the search and windows took 10.4 min and the whole run 28.6 min.

These unmet parts have no locked row, so they are listed here, in the README and in "Margin study: how far the
bitcell can lower its supply".

## Memory and batches

After each supply a batch deck runs `destroy all`, after each sample `remcirc`, and it saves only the forced and
probed nets. Each batch's peak memory is measured by GNU time, because the rusage of a child of the Python
process also counts the process it was forked from.

In tests/test_sweep.py a batch of ten samples at 12 supplies peaks within 20% of a one-sample batch. The same
batch with `destroy all` and `remcirc` taken out (a patch in tests/cases/study applied to a copy) peaks more than
20% higher.

`make study-bench` runs 12 supplies x 10 samples of each figure batched and as one process a sample, one after
the other on one core. It checks that both give the same figures, and prints the ratio of their times.

In a probe on 2026-12-25 the clean batch peaked at 17.7 MiB against 17.1 MiB for one sample, and a batch with
neither `destroy all` and `remcirc` nor the saved-net list at 82.9 MiB against 19.4 MiB, 6.4 MiB a sample. A
batch without only the saved-net list peaked 5% higher, which tests/test_sweep.py does not catch. The list
matters only once plots are kept.
