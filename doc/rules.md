# Own rule script

`snipcell.rules` measures three things on a GDS cell with klayout.db regions, beside the kit's DRC deck that
signoff runs. The limits of LU.b and of the wide-metal spacing are written once at the top of the module, and
the layers come from `snipcell.tech`.

## Measurements

| measurement | what is measured | printed as |
|---|---|---|
| LU.b | each N+ area (Activ outside NWell and pSD), at its farthest point, to the nearest substrate tie (P+ Activ outside every NWell with a contact wholly on it); each area past 20 um is listed | `lu_b.max_distance_um`, `lu_b.areas_over_limit` |
| wide-metal spacing | the space beside a Metal1 line wider than 0.3 um (0.22 um) or a Metal2 to Metal5 line wider than 0.39 um (0.24 um) over a run above 1 um, on Metal1 to Metal5 0.6 um where width and run pass 10 um, and on TopMetal2 5 um beside a line wider than 5 um over a run above 50 um; each violation with its place | `wide_metal.violations` |
| tap distance | each transistor (GatPoly over Activ), at its farthest point, to a tie of its own well: a substrate tie for an nmos, an N+ tie with a contact inside the same NWell for a pmos | `taps.max_distance_um`, `taps.transistors` |

### Wide-metal spacing

An edge of metal is a wide line's side unless a width check finds the metal behind it at most the threshold
across, so a line exactly 0.3 um wide is not wide.

- The gaps between facing edges closer than the rule's space are joined where they touch, one edge direction at
  a time, so that a jog in either edge does not split a run while the space stays under the rule. The run is
  their length along the line.
- A dent deep enough that the space there meets the rule ends the run.
- A place that breaks two rules (a line wider than 10 um at 0.2 um) counts once for each.

In a scratch run on 2026-12-26 the kit's KLayout deck (`run_drc.py --table=metal1`) and the script were given ten
Metal1 cases, and agreed on nine: a plain line pair, spaces of 0.219 and 0.221 um, widths of 0.3 and 0.305 um,
runs of 1.0 and 1.005 um, a 20 nm dent and a 10 nm bump. On the tenth, two 10 nm dents that leave 0.21 um over a
run of 3 um, the script finds one violation and the deck none, because the deck measures the run edge pair by
edge pair.

### Distances

Distances are Euclidean, to the tie's diffusion. The farthest point is found by halving boxes of the area until
none can lie more than 0.5 nm beyond the farthest corner found, because a box's distance to one tie is greatest
at one of its corners. A shape that is not Manhattan is refused, not measured.

## Command

```
python -m snipcell.rules check GDS [--cell NAME] [--only lu_b,wide_metal,taps] [--netlist FILE]
python -m snipcell.rules taps GDS --cell NAME --netlist FILE
```

The exit status of `check` is one of these:

| exit | when |
|---|---|
| 0 | LU.b and the wide-metal spacing are met |
| 1 | either is missed |
| 2 | a measurement cannot be made |

A measurement cannot be made for a missing or unreadable file, a missing cell, a transistor with no tie of its
own well, a gate across a well edge, a shape that is not Manhattan, or a netlist whose MOS count differs from
the layout's transistors.

The script does not judge the tap distance, whose limit is the specification's row `tap_distance` (at most
10 um). The bench `taps` of `signoff/array.toml` runs `python -m snipcell.rules taps` on the array's GDS and on
`$SIGNOFF_NETLIST`, which signoff requires of a command bench (finding U2 of the design review), and prints
`max_distance_um` and `transistors`. The netlist's MOS devices are counted through its subcircuits, with `m` and
`ng`, reading comments and continuation lines as ngspice does. An include, an undefined or twice-defined
subcircuit or a garbled line is an error.

## Results

`make rules` (run by `make test`) prints, in `make test` on the tree of commit 07fd88a (2026-12-26):

| cell | LU.b (um) | N+ areas past 20 um | wide-metal violations | tap distance (um) | transistors |
|---|---|---|---|---|---|
| array16x16 | 6.345 | 0 | 0 | 6.100 (an nmos) | 2088, as in the extracted netlist |
| taprow (tapstrap, bitcell6t, tapstrap) | 1.026 | 0 | 0 | 0.781 | 6 |
| bitcell6t alone | no tie | 4 | 0 | not run (no tie to measure to) | |

The bitcell has no ties of its own (finding R1 of the design review), so alone it misses LU.b, and `make rules`
requires exactly that miss. In the row that signoff's drc lays it meets the rule.

tests/test_rules.py holds these cases:

- cases just inside and outside each limit (an N+ area 19.9 and 20.1 um from its tie, spaces 1 nm either side
  of 0.22 and 0.24 um on each metal and 10 nm either side of 0.6 and 5 um, widths and runs at and one grid step
  past each threshold),
- the greatest distance picked from two unequal areas and two unequal transistors in both orders,
- jogs in the facing edges, and ties of the wrong well and without a contact,
- the bare bitcell's miss,
- the bench on the built array and on a netlist with one device more (which must fail),
- a missing GDS, a missing cell and a garbled file.

The distance is compared with a hand calculation (a square 14 and 10 um from a tie in x and y, an nmos 3.7 and
2 um from one) and with a 5 nm grid over every nmos gate of the built array, which agrees within 5 nm.
On tiled layouts the farthest transistor is also worked out by hand from the placed cells (tests/ties_by_hand.py).
Every tap row has the same ties along y, so a gate's distance is the Pythagorean sum of its distance along x to
the nearer tap row's ties and along y past the nearest tie. The script agrees with that figure within 2 nm and
puts the farthest point within 2 nm of a hand point, in these cases:

| layout | farthest gate | along x (um) | along y (um) | distance (um) |
|---|---|---|---|---|
| the built array (bench `taps`, tests/test_rules.py) | nmos | 6.10 | 0.04 | 6.100 |
| the core of the array (tests/test_array.py) | nmos; the farthest pmos is at 6.100 with no part along y | 6.10 | 0.04 | 6.100 |
| two columns of 12 words tied at their ends alone | nmos | 9.45 | 0.04 | 9.450 |
| the same with 13 words | nmos | 10.09 | 0.04 | 10.090 |

The 0.04 um along y is the nmos gate's top at 0.67 um over the substrate tie's top at 0.63 um in the cell. The
tests hold the measurement only to these figures and the transistor counts, and the specification's limit on the
array is judged by `signoff run signoff/array.toml` (row `tap_distance`).
