# Bitcell sizing

The 6T cell is sized by a study over a grid of device sizes. Each candidate runs
through the project's own hold, read, write, leak and drv benches on a schematic
netlist with its sizes, at the five process corners at 27 C, and its area comes from
the layout generator (`bitcell6t.draw`, with `tapstrap.draw` at the same sizes). A
size that the generator does not draw under the kit's rules is listed as refused, with
its reason.

| device | width (um) | length (um) |
|---|---|---|
| pull-up | 0.15, 0.2, 0.3 | 0.13, 0.2 |
| pull-down | 0.3 to 0.8 in 0.1 steps | 0.13 |
| access | 0.3, 0.4 | 0.13, 0.2, 0.26 |

That gives 216 candidates. The study is run by `make sizing`, outside CI.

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
holding q = VDD. The figure is the lowest supply of the written run from 1.2 V.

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

The five eligible front candidates with the lowest working supply are the finalists.
For them the DRV is run again over 40 samples at each of the five corners, and the
read SNM over 40 samples at tt for its sigma over mean; a finalist that misses either
limit drops out. The working supply is then taken again with the full DRV.

The pick is the finalist with the lowest working supply. Ties go to the smaller area,
then to the lower leakage. Planted faults play no part in the merit.

The limits are read from the specification's limits files, so the study never holds a
copy of a limit.
