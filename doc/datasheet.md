# snip-cell datasheet

Written by `make datasheet` with its generator, snipcell/study/datasheet.py, from the sign-off runs, the committed study tables, doc/peer.md and doc/crossings.md. Every table names its run from the table Runs. Figures are taken on the extracted layout at 27 C and 1.2 V over the process corners tt, ss, ff, sf and fs, unless a table says otherwise. Only a sign-off run whose last line is SIGNOFF PASS is signed off.

## Runs

| Run | What | Command | Commit | Date | Seeds | Verdict |
|---|---|---|---|---|---|---|
| S1 | the bitcell and tap cell on Magic's extraction | `signoff run signoff/bitcell.toml` | 986a035 | 2026-12-26 16:18 UTC | 1 to 40 | OPEN |
| S2 | the 16x16 array | `signoff run signoff/array.toml` | 986a035 | 2026-12-26 16:19 UTC | 1 | PASS |
| P-peer | doc/peer.md, the kit's cell | `signoff sim signoff/peer.toml hold read write drv leak` | d23f06d | 2026-12-26 14:41 UTC | 1 to 40 |  |
| P-ours | doc/peer.md, our's cell | `signoff sim signoff/peer.toml -D variant=-ours -D benches=build/benches hold read write drv leak` | d23f06d | 2026-12-26 14:42 UTC | 1 to 40 |  |
| C-bitcell-cold | doc/crossings.md | `signoff sim signoff/bitcell.toml hold read write --corner ss,sf,fs --at temp=-40 --samples 0 -j 2 --out build/crossings/bitcell-cold` | 986a035 | 2026-12-26 16:20 UTC | 1 |  |
| C-bitcell-hot | doc/crossings.md | `signoff sim signoff/bitcell.toml hold read write --corner ff,sf,fs --at temp=125 --at vdd=1.08 --samples 0 -j 2 --out build/crossings/bitcell-hot` | 986a035 | 2026-12-26 16:20 UTC | 1 |  |
| C-bitcell-hot-0v6 | doc/crossings.md | `signoff sim signoff/bitcell.toml read --corner ff,sf,fs --at temp=125 --at vdd=0.6 --samples 0 -j 1 --out build/crossings/bitcell-hot-0v6` | 986a035 | 2026-12-26 16:20 UTC | 1 |  |
| C-bitcell-hot-mismatch | doc/crossings.md | `signoff sim signoff/bitcell.toml read --corner ff,fs --at temp=125 --at vdd=1.08 --samples 40 -j 4 --out build/crossings/bitcell-hot-mismatch` | 986a035 | 2026-12-26 16:20 UTC | 1 to 40 |  |
| C-array-hot | doc/crossings.md | `signoff sim signoff/array.toml retention --corner ff --at temp=125 --at vdd=1.08 --samples 0 -j 1 --out build/crossings/array-hot` | 986a035 | 2026-12-26 16:20 UTC | 1 |  |
| C-array-hot-1v2 | doc/crossings.md | `signoff sim signoff/array.toml retention --corner ff --at temp=125 --samples 0 -j 1 --out build/crossings/array-hot-1v2` | 986a035 | 2026-12-26 16:20 UTC | 1 |  |
| C-array-cold | doc/crossings.md | `signoff sim signoff/array.toml march --corner ss --at temp=-40 --samples 0 -j 1 --out build/crossings/array-cold` | 986a035 | 2026-12-26 16:23 UTC | 1 |  |
| run tt-n100-seed1 | snipcell.study.sweep on the extracted bitcell at tt, 27 C, seed 1 (samples drawn with seeds 1 to 100), N = 100, 52 supplies from 0.18 to 1.2 V | | 87c15db | 2026-12-25 | 1 to 100 | |
| run fs-n100-seed1 | snipcell.study.sweep on the extracted bitcell at fs, 27 C, seed 1 (samples drawn with seeds 1 to 100), N = 100, 52 supplies from 0.18 to 1.2 V | | 87c15db | 2026-12-25 | 1 to 100 | |
| run spread-tt-n100 | snipcell.study.spread on the extracted bitcell, nominal tt models, 27 C, N = 100, numpy seeds chi20 20, chi30 30, chi40 40, chi50 50, chi60 60, chi70 70, chi80 80, chi90 90, chi100 100, chi110 110, chi120 120, chi130 130, chi140 140, chi150 150, kit 7, full sweeps at chi150, chi20, chi50 | | bfd301d-dirty | 2026-12-25 | chi20 20, chi30 30, chi40 40, chi50 50, chi60 60, chi70 70, chi80 80, chi90 90, chi100 100, chi110 110, chi120 120, chi130 130, chi140 140, chi150 150, kit 7 | |

Open items of the sign-off runs, each on signoff/pending with its reason: S1 lvs tapstrap, S1 faults access_length_tripled, S1 faults pull_down_cut_to_access_width.

## Bitcell (bitcell6t)

![layout of bitcell6t](datasheet_bitcell_layout.png)

The cell is a 6T latch with nmos access devices, drawn with the bitlines and rails along x and the wordline along y. Its devices, from its schematic:

| Device | Model | W/L (um) |
|---|---|---|
| pull-up (x2) | sg13_lv_pmos | 0.3/0.2 |
| pull-down (x2) | sg13_lv_nmos | 0.4/0.2 |
| access (x2) | sg13_lv_nmos | 0.3/0.2 |

### Ports

| Port | Direction | Use | Pin layers | Pin shapes | Function |
|---|---|---|---|---|---|
| BL | inout | signal | Metal1, Metal2 | 2 | bitline |
| BLB | inout | signal | Metal1, Metal2 | 2 | complement bitline |
| WL | input | signal | Metal1, Metal2, Metal3 | 5 | wordline |
| VDD | inout | power | Metal1, Metal2 | 3 | supply |
| VSS | inout | ground | Metal1, Metal2 | 4 | ground |

### Size

The outline is the abstract's size, the pitch at which the cell abuts. The last column is signoff's figure bitcell6t.area_um2 of run S1.

| | Outline | bitcell6t.area_um2 (S1) |
|---|---|---|
| area (um2) | 4.5087 (1.33 x 3.39 um) | 4.5087 |
| area per bit (um2) | 4.5087 | 4.5087 |

### Checks (S1)

| Check | Status | Item |
|---|---|---|
| drc | pass | bitcell6t: no violation |
| lvs | pass | bitcell6t: 6 devices and 5 ports match |
| pex | pass | bitcell6t: 3.11 fF and 0 resistors of wiring in build/signoff/bitcell/netlists/bitcell6t.spice |
| lef | pass | bitcell6t/cover: 0 pieces of metal under no PIN or OBS |
| lef | pass | bitcell6t/pins: 5 pins |
| lef | pass | bitcell6t/size: 1.33 by 3.39 um |

### Specification (S1)

| Row | Limit | Worst | Where | Margin | Status |
|---|---|---|---|---|---|
| hold_snm | at least 250 mV | 427.6 mV | ff | 177.6 mV | met |
| read_snm | at least 120 mV | 164.4 mV | ff | 44.4 mV | met |
| write_margin | at least 200 mV | 382.8 mV | sf | 182.8 mV | met |
| read_snm_sigma_over_mean | at most 0.1666 | 0.045904 | tt, sigma/mean of 40 samples | 0.1207 | met |
| retention_voltage | at most 500 mV | 196.0 mV | fs sample 24 | 304.0 mV | met |
| cell_area | at most 6 um2 (stretch) | 6.0147 um2 | the bounding box of bitcell6t | -0.0147 um2 | missed (stretch) |
| read_snm_0v6 | at least 60 mV (stretch) | 97.5 mV | fs vdd=0.6 | 37.5 mV | met (stretch) |

### At each corner (S1)

| Row | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| hold_snm | 454.2 | 481.2 | 427.6 | 469.5 | 435.2 |
| read_snm | 196.1 | 226.9 | 164.4 | 222.5 | 169.1 |
| write_margin | 434.4 | 391.2 | 471.6 | 382.8 | 483.6 |
| retention_voltage (worst sample) | 143.8 | 136.5 | 146.0 | 152.2 | 196.0 |
| read_snm_0v6 | 117.5 | 124.9 | 108.5 | 137.8 | 97.5 |

![hold butterfly at the worst corner](datasheet_hold.png)

![read butterfly at the worst corner](datasheet_read.png)

![data-retention voltage of each sample](datasheet_drv.png)

### Crossings (C runs)

| Row | Limit | Crossing | Corner | Figure | Margin | At 27 C and 1.2 V | Status |
|---|---|---|---|---|---|---|---|
| hold_snm | at least 250 mV | -40 C | ss | 503.9 | 253.9 | 481.2 | met |
| hold_snm | at least 250 mV | -40 C | sf | 491.5 | 241.5 | 469.5 | met |
| hold_snm | at least 250 mV | -40 C | fs | 458.7 | 208.7 | 435.2 | met |
| read_snm | at least 120 mV | -40 C | ss | 249.3 | 129.3 | 226.9 | met |
| read_snm | at least 120 mV | -40 C | sf | 244.7 | 124.7 | 222.5 | met |
| read_snm | at least 120 mV | -40 C | fs | 196.1 | 76.1 | 169.1 | met |
| write_margin | at least 200 mV | -40 C | ss | 363.6 | 163.6 | 391.2 | met |
| write_margin | at least 200 mV | -40 C | sf | 357.6 | 157.6 | 382.8 | met |
| write_margin | at least 200 mV | -40 C | fs | 454.8 | 254.8 | 483.6 | met |
| read_snm_0v6 | at least 60 mV | -40 C | ss | 132.3 | 72.3 | 124.9 | met |
| read_snm_0v6 | at least 60 mV | -40 C | sf | 146.0 | 86.0 | 137.8 | met |
| read_snm_0v6 | at least 60 mV | -40 C | fs | 107.2 | 47.2 | 97.5 | met |
| hold_snm | at least 250 mV | 125 C, 1.08 V | ff | 360.0 | 110.0 | 427.6 | met |
| hold_snm | at least 250 mV | 125 C, 1.08 V | sf | 399.4 | 149.4 | 469.5 | met |
| hold_snm | at least 250 mV | 125 C, 1.08 V | fs | 366.1 | 116.1 | 435.2 | met |
| read_snm | at least 120 mV | 125 C, 1.08 V | ff | 122.1 | 2.1 | 164.4 | met |
| read_snm | at least 120 mV | 125 C, 1.08 V | sf | 178.2 | 58.2 | 222.5 | met |
| read_snm | at least 120 mV | 125 C, 1.08 V | fs | 122.7 | 2.7 | 169.1 | met |
| write_margin | at least 200 mV | 125 C, 1.08 V | ff | 433.1 | 233.1 | 471.6 | met |
| write_margin | at least 200 mV | 125 C, 1.08 V | sf | 347.8 | 147.8 | 382.8 | met |
| write_margin | at least 200 mV | 125 C, 1.08 V | fs | 449.3 | 249.3 | 483.6 | met |
| read_snm_0v6 | at least 60 mV | 125 C, 0.6 V | ff | 82.7 | 22.7 | 108.5 | met |
| read_snm_0v6 | at least 60 mV | 125 C, 0.6 V | sf | 120.9 | 60.9 | 137.8 | met |
| read_snm_0v6 | at least 60 mV | 125 C, 0.6 V | fs | 75.2 | 15.2 | 97.5 | met |
| read_snm_sigma_over_mean | at most 0.1666 | 125 C, 1.08 V | ff | 0.0746678 | 0.0919322 |  | met |
| read_snm_sigma_over_mean | at most 0.1666 | 125 C, 1.08 V | fs | 0.0747941 | 0.0918059 |  | met |

## Tap cell (tapstrap)

The tap cell ties the wells and carries the Metal3 straps of the rails between bitcells of a row. It holds no device and has no row of its own in the specification.

### Ports

| Port | Direction | Use | Pin layers | Pin shapes | Function |
|---|---|---|---|---|---|
| BL | inout | signal | Metal2 | 1 | bitline |
| BLB | inout | signal | Metal2 | 1 | complement bitline |
| VDD | inout | power | Metal1, Metal2, Metal3 | 3 | supply |
| VSS | inout | ground | Metal1, Metal2, Metal3 | 5 | ground |

### Size

The outline is the abstract's size, the pitch at which the cell abuts. The last column is signoff's figure tapstrap.area_um2 of run S1.

| | Outline | tapstrap.area_um2 (S1) |
|---|---|---|
| area (um2) | 4.5087 (1.33 x 3.39 um) | 4.5087 |
| bits | none | none |

### Checks (S1)

| Check | Status | Item |
|---|---|---|
| drc | pass | tapstrap: no violation |
| lvs | fail | tapstrap: the schematic holds no device; pending: tool: signoff's analog LVS refuses any cell whose schematic holds no device, and the tap cell has none; the kit's KLayout LVS deck, which extracts an empty netlist from such a cell too, stands in on a row of tapstrap, bitcell6t and tapstrap (make rules) |
| pex | pass | tapstrap: 1.925 fF and 0 resistors of wiring in build/signoff/bitcell/netlists/tapstrap.spice |
| lef | pass | tapstrap/cover: 0 pieces of metal under no PIN or OBS |
| lef | pass | tapstrap/pins: 4 pins |
| lef | pass | tapstrap/size: 1.33 by 3.39 um |

## Array (array16x16)

![layout of array16x16](datasheet_array_layout.png)

256 bitcells between edge dummies and three rows of tap cells, with a precharge and a write driver on every column, inside a substrate guard ring.

### Ports

| Port | Direction | Use | Pin layers | Pin shapes | Function |
|---|---|---|---|---|---|
| WL[0:15] | input | signal | Metal3 | 16 | wordline |
| D[0:15] | input | signal | Metal2 | 16 | write data of a column |
| WE | input | signal | Metal3 | 1 | write enable, high to write |
| PRE_N | input | signal | Metal3 | 1 | precharge, low to precharge the bitlines |
| VDD | inout | power | Metal3 | 3 | supply |
| VSS | inout | ground | Metal3 | 3 | ground |

### Size

The outline is the abstract's size, the pitch at which the cell abuts. The last column is signoff's figure array16x16.area_um2 of run S2.

| | Outline | array16x16.area_um2 (S2) |
|---|---|---|
| area (um2) | 2224.7330 (35.71 x 62.3 um) | 2230.6172 |
| area per bit (um2) | 8.6904 | 8.7133 |

### Checks (S2)

| Check | Status | Item |
|---|---|---|
| drc | pass | array16x16: no violation |
| lvs | pass | array16x16: 2088 devices and 36 ports match |
| pex | pass | array16x16: 956.1 fF and 0 resistors of wiring in build/signoff/array/netlists/array16x16.spice |
| lef | pass | array16x16/cover: 0 pieces of metal under no PIN or OBS |
| lef | pass | array16x16/pins: 36 pins |
| lef | pass | array16x16/size: 35.71 by 62.3 um |

### Specification (S2)

| Row | Limit | Worst | Where | Margin | Status |
|---|---|---|---|---|---|
| retention_current | at most 256 nA | 161.76 nA | ff | 94.242 nA | met |
| march_corner_words | at most 0 | 0 | tt | 0 | met |
| tap_distance | at most 10 um | 6.1 um | tt | 3.9 um | met |

### At each corner (S2)

| Row | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| retention_current | 26.415 | 4.2844 | 161.76 | 17.03 | 57.735 |
| march_corner_words | 0 | 0 | 0 | 0 | 0 |
| tap_distance | 6.1 | 6.1 | 6.1 | 6.1 | 6.1 |

### Crossings (C runs)

| Row | Limit | Crossing | Corner | Figure | Margin | At 27 C and 1.2 V | Status |
|---|---|---|---|---|---|---|---|
| retention_current | at most 256 nA | 125 C, 1.08 V | ff | 4997.9 | -4741.9 | 161.8 | missed |
| retention_current | at most 256 nA | 125 C | ff | 5305.1 | -5049.1 | 161.8 | missed |
| march_corner_words | at most 0 | -40 C | ss | 0 | 0 | 0 | met |

## The kit's bitcell beside ours (P runs)

| Figure | Limit | Kit's cell | Where | Ours | Where |
|---|---|---|---|---|---|
| hold SNM (mV) | at least 250 | 457.9 | ff | 427.6 | ff |
| read SNM (mV) | at least 120 | 184.4 | fs | 164.4 | ff |
| write margin (mV) | at least 200 | 338.4 | sf | 382.8 | sf |
| read SNM sigma over mean, 40 samples at tt | at most 0.1666 | 0.05969 | tt | 0.0459 | tt |
| DRV, worst of 40 samples a corner (mV) | at most 500 | 233.6 | fs, sample 24 | 196.0 | fs, sample 24 |
| read SNM at 0.6 V (mV) | at least 60 (stretch) | 95.0 | fs | 97.5 | fs |
| leakage at 1.2 V, q held high (nA) | none | 0.1721 | ff | 0.5 | ff |
| area per bit (um2) | | 8.594 | | 8.713 | |

## Minimum supply

The minimum supply v0 of each worst-case curve of the margin study, with the 95% bounds of its low-end line.

| Figure | Corner | v0 (mV) | 95% bounds (mV) | Run |
|---|---|---|---|---|
| hold SNM | tt | 101.3 | 100.9 to 101.6 | run tt-n100-seed1 |
| read SNM | tt | 216.0 | 215.9 to 216.0 | run tt-n100-seed1 |
| write margin | tt | none | the line through the low end from 0.18 V reaches 0 at 16.5 mV, but its 95% interval reaches -7.2 mV, so it does not tell its zero from 0 V: the curve levels off and gives no minimum supply | run tt-n100-seed1 |
| hold SNM | fs | 153.6 | 152.7 to 154.5 | run fs-n100-seed1 |
| read SNM | fs | 311.2 | 310.7 to 311.7 | run fs-n100-seed1 |
| write margin | fs | none | the line through the low end from 0.18 V reaches 0 at -1862.7 mV, so the curve levels off and gives no minimum supply | run fs-n100-seed1 |

The threshold spread (run spread-tt-n100) gives v0 = c1 chi + c2 over its levels of chi = 3 sigma:

| Figure | c1 | its 95% bounds | c2 (mV) | its 95% bounds (mV) |
|---|---|---|---|---|
| hold SNM | 1.25 | 1.03 to 1.47 | 56.5 | 35.8 to 77.2 |
| read SNM | 3.03 | 2.41 to 3.65 | 83.3 | 25.1 to 141.4 |
| write margin | 3.43 | 1.81 to 5.05 | -4.0 | -178.6 to 170.5 |

![worst-case margins against supply](datasheet_supply.png)
