# Bitcell testbenches

The bitcell's testbenches are xschem schematics (`xschem/tb_*.sch`) that `make views` netlists to
`build/benches`. Each runs one `bitcell6t` instance, and a post script in `snipcell.measure` reads the run
folder and prints the figures that signoff and the studies read. The rows that the benches give on the chosen
size are in Bitcell and tap cell, section Sign-off.

| bench | schematic | deck | post script | prints |
|---|---|---|---|---|
| hold, read | `xschem/tb_hold.sch`, `xschem/tb_read.sch` | `build/benches/hold.sp`, `read.sp` | `python -m snipcell.measure.snm` | `snm_mv`, `stable_points` |
| write | `xschem/tb_write.sch` | `build/benches/write.sp` | `python -m snipcell.measure.write` | `margin_mv`, `flip_wl_mv` |
| data retention | `xschem/tb_drv.sch` | `build/benches/drv.sp` | `python -m snipcell.measure.drv` | `drv_mv` |
| leak | `xschem/tb_leak.sch` | `build/benches/leak.sp` | none, the deck prints | `current_na` |

## Hold and read

The hold and read testbenches take the butterfly of the cell. Node q is forced from 0 to VDD through 1 mOhm
while qb is recorded, then qb is forced and q recorded, with the other resistor at 1e15 Ohm. The wordline is at
0 for hold and at VDD for read, and both bitlines and every supply follow `{vdd}`. A run below 1.2 V also takes
a butterfly every 20 mV on the way down from 1.2 V. The post script reads the sweeps from the run folder.

## SNM routine

The SNM routine finds the crossings of the two curves and calls a crossing stable where the loop gain is below
1. The data states are the two outermost stable crossings, each data lobe runs from its data state to the next
crossing inward, and the SNM is the largest square of the smaller lobe.

- Fewer than two stable crossings read 0, and so does a walk down the supply in which either data state has
  vanished.
- Each curve is carried on flat past the ends of its sweep, because a node held a few hundred nV beyond a rail
  puts a data state just outside the swept square.

The stored hold butterfly at ss and 1.2 V (tests/cases/snm) comes from the first sign-off run, which read 0
at ss. There the node held high sits a few hundred nV above the supply, so one data state lay outside the
swept square. Since the routine and the brute-force search in tests/brute_snm.py carry each curve on flat, the
case reads 500 mV.

## Write

The write testbench starts the cell at q = VDD with a nodeset, holds BL at 0 and BLB at VDD, and sweeps the
wordline from 0 to 1.5 VDD in steps of VDD/1000. The post script takes the first point at which q is below qb as
the flip and prints `margin_mv`, VDD minus the wordline voltage there, and `flip_wl_mv`. The margin therefore
errs low by at most one step, 1.2 mV at 1.2 V. A sweep in which the cell never flips is a failed measure.

In tests/test_write.py two transients, with the wordline held 10 mV above and 10 mV below the flip voltage at sf
and at fs, flip and hold.

One case there is a listed miss (an xfail). ngspice hands the sweep's top to `dc` with six digits, so at a
supply such as 0.135625 V, whose 1.5 VDD needs seven, the sweep ends one step short and the measure refuses it.
The row runs the bench at 1.2 V only. The study's supply walks sweep the wordline to VDD, and their measure
checks the sweep's top in the same way.

## Data retention voltage

The data-retention testbench runs one mismatch sample in one ngspice run. It takes the hold butterfly (WL at 0,
both bitlines at VDD) at 1.2 V and at 0.05 V first. It then bisects on the supply, with `alterparam` and `reset`
(the sample is kept under `.option seed`), until the supply at which the hold SNM falls to 20 mV lies within
1 mV, which takes 13 butterflies a run. Both curves are taken on one grid of q - qb. A swept source and two
controlled sources force q = (q - qb) + qb, then qb = q - (q - qb).

The deck finds the SNM of each butterfly in its control script, and the post script measures each butterfly
again with the SNM routine. It fails the run in these cases:

- the two disagree by more than 0.01 mV,
- the bracket's ends do not hold the 20 mV crossing,
- a butterfly has more than two stable crossings (a lone butterfly does not tell which are the data states),
- a supply of the run reads under 20 mV above one that holds it,
- the bisection stopped wider than 1 mV.

It prints `drv_mv`, the lowest supply of the run whose hold SNM is at least 20 mV, so the DRV errs high by less
than 1 mV. In tests/test_drv.py the bisection agrees with a stepped search on three samples within 2 mV, and
the hold bench run at one sample's DRV gives 20 mV within the bisection's last step.

The bisection follows no data state down the supply. A state lost between two of its supplies while two other
stable crossings remain (case S1 of the design review) leaves a lone butterfly whose lobe it reads as the SNM.

Case S1 is therefore not covered for the DRV. The post script fails a run in which an evaluated butterfly has
more than two stable crossings (tests/test_drv.py, a made-up butterfly with three), and no run of the 200 in
`signoff run` on 2026-12-25 failed so. An S1 shape met only between two evaluations is not seen, because below
it the lone butterfly's two stable crossings are the kept data state and the middle state, and the bisection
reads their lobe. On three samples the stepped search of tests/test_drv.py, which follows the states, agrees
with the bisection within 2 mV. It was not run on the 200 samples of the sign-off.

The stepped search in tests/test_drv.py runs the hold bench's circuit in 20 mV steps from 1.2 V, then in 1 mV
steps, on the schematic netlist. The bisection's points lie on a fixed grid, so two cells can land on the same
value, as sf seed 2 did.

| size | tt seed 1 | sf seed 2 | fs seed 3 |
|---|---|---|---|
| chosen size, bisection | 119.07 | 129.18 | 190.38 |
| chosen size, stepped search | 119 | 129 | 191 |
| study's first pick (pull-down 0.8/0.13 um), bisection | 117.94 | 147.71 | 180.84 |
| study's first pick, stepped search | 118 | 148 | 181 |
| earlier size, bisection | 131.98 | 129.18 | 239.23 |
| earlier size, stepped search | 132 | 130 | 240 |

The figures are in mV. The hold bench run at the first sample's DRV gave 20.22 mV, where the bisection's last
step reads 20.22 mV (the test's cross-check, run once more on its own on 2026-12-25 to print them).

On the earlier size, `signoff run signoff/bitcell.toml` on 2026-12-25 on 8 cores took 13 evaluations a run and
2.2 s of ngspice a run on average (1.5 to 2.8 s). The 200 runs of retention_voltage took 64 s of wall time,
and the specification step 78 s. On the study's first pick the specification step took 42 s, and on the chosen
size 51 s.

## Leakage

The leak testbench holds the cell at q = VDD with a nodeset, the wordline at 0 and both bitlines at VDD, and
prints `current_na`, the current of all four sources, only while the cell holds its state. No row of the
specification reads it, but the sizing study does. In tests/test_leak.py the earlier cell's leakage at ff
(233 pA) lies within 30% of a hand calculation (206 pA). The hand figure takes one nmos's and one pmos's
off-current per um (174 and 450 pA/um at L = 0.13 um), scaled by the widths of the three devices that are off.

## Seeds and netlists

A seed does not give the same figure in the tests as in sign-off. The tests run the schematic netlist, whose six
devices come in the order PU1, PD1, PG1, PU2, PD2, PG2. Sign-off runs the extracted netlist, which lists them in
the order Magic found them, with drawn diffusion areas and perimeters and the wiring capacitance.

The earlier cell (pull-up 0.15/0.13 um, pull-down 0.5/0.13 um, access 0.3/0.13 um) at tt, seed 1, shows the
effect on the drv bench:

| netlist | drv_mv |
|---|---|
| schematic | 131.982 |
| sign-off's deck (in sign-off's run on 2026-12-25, and again when that deck was run through `snipcell.spice.run`) | 140.405 |
| the extracted devices alone, in Magic's order but without their diffusion areas, perimeters and capacitors | 122.998 |
| schematic with sign-off's further library lines (HV MOS, resistors, capacitors, HBT, diodes, with mismatch) | 131.982 |

The order moves the draws to other devices, and the drawn diffusions move the figure again. These were single
runs in a scratch folder, and no test holds them.
