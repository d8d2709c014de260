# The kit's bitcell beside ours

Written by `make peer` with its generator, snipcell/study/peer_report.py, from the runs in the last table.

The peer is the kit's own 6T cell, RM_IHPSG13_1P_BITKIT_CELL of sg13g2_sram. `python -m snipcell.study.peer` reads it at run time from the CDL and GDS of RM_IHPSG13_1P_256x8_c3_bm_bist, the kit's smallest 1P macro, and nothing of it is committed. Its netlist is the kit's subcircuit RM_IHPSG13_256x8_c3_1P_BITKIT_CELL with the lvsres cards joined and the nets renamed to ours (BLT to BL, BLC to BLB, both wordlines to WL, NW to VDD, PW to VSS, NT and NC to q and qb). Its layout places the kit's cell beside the kit's tap cell as the kit's 16x2 block does, with our labels on the ports and on q and qb.

Both cells run through the same benches in one configuration, signoff/peer.toml, on Magic's extraction of each. The peer's decks are ours with the cell's name changed. The figures of the peer are measured here and gate nothing.

## Devices

| Device | Kit's cell W/L (um) | Ours W/L (um) |
|---|---|---|
| pull-up | 0.15/0.13 | 0.3/0.2 |
| pull-down | 0.3/0.13 | 0.4/0.2 |
| access | 0.3/0.13 | 0.3/0.2 |

## Figures

Each figure is the worst over the five process corners at 1.2 V and 27 C, unless the row says otherwise. The limits are those of the 6T cell's specification.

| Figure | Limit | Kit's cell | Where | Ours | Where |
|---|---|---|---|---|---|
| hold SNM (mV) | at least 250 | 457.9 | ff | 427.6 | ff |
| read SNM (mV) | at least 120 | 184.4 | fs | 164.4 | ff |
| write margin (mV) | at least 200 | 338.4 | sf | 382.8 | sf |
| read SNM sigma over mean, 40 samples at tt | at most 0.1666 | 0.05969 | tt | 0.0459 | tt |
| DRV, worst of 40 samples a corner (mV) | at most 500 | 233.6 | fs, sample 24 | 196.0 | fs, sample 24 |
| read SNM at 0.6 V (mV) | at least 60 (stretch) | 95.0 | fs | 97.5 | fs |
| leakage at 1.2 V, q held high (nA) | none | 0.1721 | ff | 0.5 | ff |

## At each corner

Each entry is the kit's cell, then ours. The DRV is the worst of 40 samples at the corner.

| Corner | hold SNM | read SNM | write margin | read SNM at 0.6 V | DRV | leakage (nA) |
|---|---|---|---|---|---|---|
| tt | 485.9 / 454.2 | 213.2 / 196.1 | 386.4 / 434.4 | 120.9 / 117.5 | 164.0 / 143.8 | 0.0189 / 0.0801 |
| ss | 511.9 / 481.2 | 230.5 / 226.9 | 366.0 / 391.2 | 118.3 / 124.9 | 164.6 / 136.5 | 0.00212 / 0.0126 |
| ff | 457.9 / 427.6 | 193.7 / 164.4 | 414.0 / 471.6 | 128.3 / 108.5 | 161.2 / 146.0 | 0.172 / 0.5 |
| sf | 487.0 / 469.5 | 240.6 / 222.5 | 338.4 / 382.8 | 148.9 / 137.8 | 194.3 / 152.2 | 0.0177 / 0.0503 |
| fs | 473.5 / 435.2 | 184.4 / 169.1 | 439.2 / 483.6 | 95.0 / 97.5 | 233.6 / 196.0 | 0.0429 / 0.178 |

## Area

The pitches are measured from the placements of each cell, the kit's in its 16x2 block and ours in array16x16. The kit's cell lies under the SRAM marker (layer 25/0), and the kit's KLayout DRC deck applies a number of its Activ, pSD, GatPoly, Cont, NWell and metal rules only outside that marker. Our cells follow the ordinary logic rules, which is why the third row gives our generator's drawing of the kit's sizes under them. The kit's macro also holds its row and column decoders, wordline drivers, column circuits, registers and control (by the subcircuits of its CDL), whereas array16x16 holds only precharge and write drivers beside its core.

| | Kit's cell | Ours |
|---|---|---|
| cell pitch (um) | 2.81 x 1.07 | 1.33 x 3.39 |
| cell pitch area (um2) | 3.0067 | 4.5087 |
| the kit's sizes drawn by our generator (um2) | | 4.0098 (1.23 x 3.26) |
| block | RM_IHPSG13_1P_256x8_c3_bm_bist, 2048 bits, 17600.2 um2 | array16x16, 256 bits, 2230.6 um2 |
| area per bit (um2) | 8.594 | 8.713 |

## Runs

| Column | Command | Commit | Date | Seeds |
|---|---|---|---|---|
| peer | `signoff sim signoff/peer.toml hold read write drv leak` | d23f06d | 2026-12-26 14:41 UTC | 1 to 40 |
| ours | `signoff sim signoff/peer.toml -D variant=-ours -D benches=build/benches hold read write drv leak` | d23f06d | 2026-12-26 14:42 UTC | 1 to 40 |

A sample's seed is its number, and the runs without mismatch take seed 1.
