# snip-cell

snip-cell is a Python library of layout primitives written on klayout.db for IHP SG13G2, with the SRAM blocks
drawn from them and a margin study that tells how far a 6T cell can lower its supply before it loses data. It is
built for always-on sensor chips that run on microwatts at 1.2 V.

The library draws sg13_lv_nmos and sg13_lv_pmos fingers with shared diffusion (`mos`), mirrored pairs
(`mirrored_pair`) and substrate and n-well tie rows (`tap_row`) under the kit's ordinary logic rules. Layer
numbers and rule values are read from the kit's own files at run time. The blocks so far are the 6T bitcell
`bitcell6t` and its tap and strap cell `tapstrap`. Both are row cells: the bitlines BL and BLB, the VDD and VSS
rails (Metal2) and the n-well stripe run along x, and the wordline WL (Metal3) runs along y. The layout
generators take the device sizes from the xschem schematics in `xschem/`.

| cell | size (um) | ports |
|---|---|---|
| bitcell6t | 1.23 x 3.59 | BL BLB WL VDD VSS |
| tapstrap | 1.23 x 3.59 | BL BLB VDD VSS |

The bitcell is the thin cell turned on its side. The lower half holds one diffusion strip with the BL contact,
the access device PG1, node q, the pull-down PD1 and a VSS contact, with the pull-up PU1 above it in the n-well
stripe; the upper half is the same drawing turned by 180 degrees. The contacts on the cell's sides (bitlines,
VDD, VSS) straddle the edge, so that mirrored neighbours share them, and the wordline's poly contacts straddle
the top and bottom edges. The n-well and pSD of a shared edge contact are drawn by the neighbour, a bitcell or
the tap cell, so the bitcell is never placed alone. The storage nets carry the text labels q and qb on Metal1.

The tap cell ties the n-well stripe to VDD and the substrate to VSS under the rails, and passes BL and BLB
through. Both cells share the site `snipcell_sram` of their size. `make views` writes the layouts to `build/gds`,
the abstracts to `build/lef`, the netlists to `build/netlists` and the benches to `build/benches`; the abstracts
are also kept in `lef/` (`make abstracts`), and sign-off checks that they equal the built ones.

## Setting up

The two commands are:

```
make          # the main job: views, then sign-off
make test     # the tests: pytest, the tap cell's LVS stand-in, then sign-off
```

`make setup` (run by both) makes `.venv` with the package and its test extras. The flow needs the IHP SG13G2 kit
under `PDK_ROOT` (default `/opt/pdk`), xschem, KLayout and Magic, and the sign-off command `signoff`.

## Sign-off

`signoff` is a tool the project needs: `signoff run signoff/bitcell.toml` judges the bitcell and the tap cell
(DRC, LVS, extraction, LEF and the specification rows). Only a run whose last line is `SIGNOFF PASS` is signed
off. A run that ends in `SIGNOFF OPEN` has every failing item on the list `signoff/pending`, which CI prints and
which names everything of the specification that is not built or not met yet.

The limits are locked: `signoff/*.limits.toml` are exact copies of the project's locked files and are never
edited here.

## Benches

The hold and read testbenches (`xschem/tb_hold.sch` and `xschem/tb_read.sch`, netlisted by `make views` to
`build/benches/hold.sp` and `read.sp`) take the butterfly of one `bitcell6t` instance. Node q is forced from 0
to VDD through 1 mOhm while qb is recorded, then qb is forced and q recorded, with the other resistor at
1e15 Ohm. The wordline is at 0 for hold and at VDD for read, and both bitlines and every supply follow
`{vdd}`. A run below 1.2 V also takes a butterfly every 20 mV on the way down from 1.2 V. The post script
`python -m snipcell.measure.snm` reads the sweeps from the run folder and prints `snm_mv` and `stable_points`.

The SNM routine finds the crossings of the two curves and calls a crossing stable where the loop gain is below
1. The data states are the two outermost stable crossings, each data lobe runs from its data state to the next
crossing inward, and the SNM is the largest square of the smaller lobe. Fewer than two stable crossings read
0, and so does a walk down the supply in which either data state has vanished. Each curve is carried on flat
past the ends of its sweep, because a node held a few hundred nV beyond a rail puts a data state just outside
the swept square.

The rows measured so far, from `signoff run signoff/bitcell.toml` on 2026-12-25 (extracted netlist, 27 C,
corners tt, ss, ff, sf and fs of cornerMOSlv):

| row | limit | worst | at |
|---|---|---|---|
| hold_snm | at least 250 mV | 452.3 mV | ff |
| read_snm | at least 120 mV | 218.6 mV | fs |
| read_snm_sigma_over_mean | at most 0.1666 | 0.0435 (mean 234.9 mV, sigma 10.2 mV) | tt, 40 samples |
| read_snm_0v6 (stretch) | at least 60 mV | 101.7 mV | fs, 0.6 V |

The write margin and the data-retention voltage are not measured yet and stay in `signoff/pending`.

## Layout

```
snipcell/          the library: tech/, primitives/, blocks/, measure/, geometry.py, lef.py, schematic.py,
                   spice.py (the project's own ngspice runs), cli.py
xschem/            schematics, symbols and testbenches (tb_*.sch), xschemrc, netlists.mk
lef/               the committed abstracts and the site
rules/             the kit's LVS deck on a tap row (tap_lvs.py, taprow.cdl), run by make rules
signoff/           sign-off configuration, locked limits, pending
tests/             pytest; cases/ holds inputs the project writes, brute_snm.py the tests' own SNM search
doc/               design_review.rst
```
