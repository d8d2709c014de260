# The crossings of process, temperature and supply

Written by `make crossings` with its generator, snipcell/study/crossings.py, from the runs in the last table. These runs are made once, outside CI.

The specification holds every row at 27 C and 1.2 V over the five process corners. Here each block's shortest bench that a corner bears on runs where process, temperature and supply push the same way: ss at -40 C, ff at 125 C with the supply 10% low (1.08 V), and sf and fs at both. For the bitcell these are the hold, read and write benches. For the array they are retention at ff, 125 C and 1.08 V, and one march at ss and -40 C, since the write is the array's cold risk. The tie distance is a measure of the drawn layout and bears on no corner. Every figure is taken on signoff's extraction of the layout, with the sign-off's own decks and limits.

The crossing of passives against transistors does not apply. These blocks hold no resistor or MIM device, and the kit has one wiring corner.

## Figures

The margin is the distance to the limit, positive inside it. The last figure but one is the same row at the same process corner in the sign-off runs at 27 C and 1.2 V.

| Block | Row | Limit | Crossing | Corner | Figure | Margin | At 27 C and 1.2 V | Status |
|---|---|---|---|---|---|---|---|---|
| bitcell | hold_snm | at least 250 mV | -40 C | ss | 503.9 | 253.9 | 481.2 | met |
| bitcell | hold_snm | at least 250 mV | -40 C | sf | 491.5 | 241.5 | 469.5 | met |
| bitcell | hold_snm | at least 250 mV | -40 C | fs | 458.7 | 208.7 | 435.2 | met |
| bitcell | read_snm | at least 120 mV | -40 C | ss | 249.3 | 129.3 | 226.9 | met |
| bitcell | read_snm | at least 120 mV | -40 C | sf | 244.7 | 124.7 | 222.5 | met |
| bitcell | read_snm | at least 120 mV | -40 C | fs | 196.1 | 76.1 | 169.1 | met |
| bitcell | write_margin | at least 200 mV | -40 C | ss | 363.6 | 163.6 | 391.2 | met |
| bitcell | write_margin | at least 200 mV | -40 C | sf | 357.6 | 157.6 | 382.8 | met |
| bitcell | write_margin | at least 200 mV | -40 C | fs | 454.8 | 254.8 | 483.6 | met |
| bitcell | read_snm_0v6 | at least 60 mV | -40 C | ss | 132.3 | 72.3 | 124.9 | met |
| bitcell | read_snm_0v6 | at least 60 mV | -40 C | sf | 146.0 | 86.0 | 137.8 | met |
| bitcell | read_snm_0v6 | at least 60 mV | -40 C | fs | 107.2 | 47.2 | 97.5 | met |
| bitcell | hold_snm | at least 250 mV | 125 C, 1.08 V | ff | 360.0 | 110.0 | 427.6 | met |
| bitcell | hold_snm | at least 250 mV | 125 C, 1.08 V | sf | 399.4 | 149.4 | 469.5 | met |
| bitcell | hold_snm | at least 250 mV | 125 C, 1.08 V | fs | 366.1 | 116.1 | 435.2 | met |
| bitcell | read_snm | at least 120 mV | 125 C, 1.08 V | ff | 122.1 | 2.1 | 164.4 | met |
| bitcell | read_snm | at least 120 mV | 125 C, 1.08 V | sf | 178.2 | 58.2 | 222.5 | met |
| bitcell | read_snm | at least 120 mV | 125 C, 1.08 V | fs | 122.7 | 2.7 | 169.1 | met |
| bitcell | write_margin | at least 200 mV | 125 C, 1.08 V | ff | 433.1 | 233.1 | 471.6 | met |
| bitcell | write_margin | at least 200 mV | 125 C, 1.08 V | sf | 347.8 | 147.8 | 382.8 | met |
| bitcell | write_margin | at least 200 mV | 125 C, 1.08 V | fs | 449.3 | 249.3 | 483.6 | met |
| bitcell | read_snm_0v6 | at least 60 mV | 125 C, 0.6 V | ff | 82.7 | 22.7 | 108.5 | met |
| bitcell | read_snm_0v6 | at least 60 mV | 125 C, 0.6 V | sf | 120.9 | 60.9 | 137.8 | met |
| bitcell | read_snm_0v6 | at least 60 mV | 125 C, 0.6 V | fs | 75.2 | 15.2 | 97.5 | met |
| bitcell | read_snm_sigma_over_mean | at most 0.1666 | 125 C, 1.08 V | ff | 0.0746678 | 0.0919322 |  | met |
| bitcell | read_snm_sigma_over_mean | at most 0.1666 | 125 C, 1.08 V | fs | 0.0747941 | 0.0918059 |  | met |
| array | retention_current | at most 256 nA | 125 C, 1.08 V | ff | 4997.9 | -4741.9 | 161.8 | missed |
| array | retention_current | at most 256 nA | 125 C | ff | 5305.1 | -5049.1 | 161.8 | missed |
| array | march_corner_words | at most 0 | -40 C | ss | 0 | 0 | 0 | met |

## Findings

- Every row of the bitcell is met at every crossing. The closest is the read SNM at 125 C and 1.08 V, 122.1 mV at ff against the 120 mV limit. Mismatch was run at that crossing alone.
- The read SNM was also taken with mismatch at 125 C, 1.08 V, 40 samples a corner with the seeds 1 to 40. At ff it runs from 97.7 to 128.8 mV, with 26 of the samples below 120 mV, and its sigma over mean is 0.0747. At fs it runs from 98.2 to 129.1 mV, with 26 of the samples below 120 mV, and its sigma over mean is 0.0748. The sigma-over-mean row (0.1666 at most) is met. The read SNM row holds the nominal cell, so these samples miss no row, but they show the hot read at low supply as the weakest case of these crossings.
- The array's retention current at ff, 125 C and 1.08 V is 4998 nA, 30.9 times its 161.8 nA at 27 C and 1.2 V, against the 256 nA limit. At 125 C and 1.2 V it is 5305 nA. The plan expected about 20 times (snip-cell: architecture, section 10). The current is the cells' leakage, which grows steeply with temperature, and no mend of the layout removes it (Design review of the first plan, finding U5). It is a listed miss. The row is specified at 27 C, so it is not kept as a row with its `at`, which could never pass.
- The march at ss and -40 C reads and writes every bit of the corner words without a fault.

## Runs

| Run | Command | Commit | Date | Seeds |
|---|---|---|---|---|
| bitcell-cold | `signoff sim signoff/bitcell.toml hold read write --corner ss,sf,fs --at temp=-40 --samples 0 -j 2 --out build/crossings/bitcell-cold` | 986a035 | 2026-12-26 16:20 UTC | 1 |
| bitcell-hot | `signoff sim signoff/bitcell.toml hold read write --corner ff,sf,fs --at temp=125 --at vdd=1.08 --samples 0 -j 2 --out build/crossings/bitcell-hot` | 986a035 | 2026-12-26 16:20 UTC | 1 |
| bitcell-hot-0v6 | `signoff sim signoff/bitcell.toml read --corner ff,sf,fs --at temp=125 --at vdd=0.6 --samples 0 -j 1 --out build/crossings/bitcell-hot-0v6` | 986a035 | 2026-12-26 16:20 UTC | 1 |
| bitcell-hot-mismatch | `signoff sim signoff/bitcell.toml read --corner ff,fs --at temp=125 --at vdd=1.08 --samples 40 -j 4 --out build/crossings/bitcell-hot-mismatch` | 986a035 | 2026-12-26 16:20 UTC | 1 to 40 |
| array-hot | `signoff sim signoff/array.toml retention --corner ff --at temp=125 --at vdd=1.08 --samples 0 -j 1 --out build/crossings/array-hot` | 986a035 | 2026-12-26 16:20 UTC | 1 |
| array-hot-1v2 | `signoff sim signoff/array.toml retention --corner ff --at temp=125 --samples 0 -j 1 --out build/crossings/array-hot-1v2` | 986a035 | 2026-12-26 16:20 UTC | 1 |
| array-cold | `signoff sim signoff/array.toml march --corner ss --at temp=-40 --samples 0 -j 1 --out build/crossings/array-cold` | 986a035 | 2026-12-26 16:23 UTC | 1 |

A sample's seed is its number, and the runs without mismatch take seed 1.
