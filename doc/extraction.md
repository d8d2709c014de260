# Parasitic extraction

`snipcell.pex` is the project's own extraction, on klayout.db. `make views` runs `python -m snipcell.pex.extract
bitcell6t`, which writes `build/pex/bitcell6t.spice`. The file holds a subcircuit with the schematic's ports in
the schematic's order, the six transistors as sg13_lv_nmos and sg13_lv_pmos with W, L, AS, AD, PS and PD, the
wire resistors, and the capacitors between nets. The storage nets keep the names q and qb of their labels. The
bitcell is signed off on this netlist as well as on Magic's.

## Layer stack

The layer stack comes from the kit's ITF file (`libs.tech/parasitics/itf/sg13g2_typ.itf`), read at run time. It
gives the thickness and permittivity of every dielectric, the thickness and sheet resistance of every conductor,
and the resistance of every via. The file lists the stack from the top down. A conductor is taken to sit at the
bottom of the dielectric listed just before it, and heights count from the bottom of the dielectric that holds
the diffusion.

On that reading the plate capacitance to the silicon compares with the kit's Magic extraction rules as follows.

| layer | snipcell.pex (aF/um2) | the kit's Magic rules (aF/um2) |
|---|---|---|
| Metal2 | 18.15 | 18.18 |
| Metal3 | 11.98 | 11.99 |
| poly | 87.44 | 87.43 |

A missing file, an unreadable line, a value that is no number and a via to an unknown conductor are errors.

## Devices and nets

The bitcell has no ties, and its neighbours draw the implant and n-well of its edge contacts. It is therefore
extracted in the row `build/gds/taprow.gds` that `make views` writes for the kit's LVS stand-in: tapstrap,
bitcell6t and a mirrored tapstrap, as signoff's drc lays them (finding T1 of the design review).

The devices and nets come from a LayoutToNetlist on the kit's layers, with these derivations of our own:

| layer | drawn as |
|---|---|
| nmos gate | Activ and GatPoly, outside NWell |
| pmos gate | Activ and GatPoly, inside NWell |
| n diffusion | Activ less GatPoly, outside pSD and NWell |
| p diffusion | Activ less GatPoly, inside pSD and NWell |
| substrate tie | Activ less GatPoly, inside pSD, outside NWell; joined to the substrate, the nmos body |
| n-well tie | Activ less GatPoly, inside NWell, outside pSD; joined to NWell, the pmos body |

Cont joins the diffusions and GatPoly to Metal1, and each via joins the metals that the ITF file names. A gate
under ThickGateOx is refused. The ties of the tap cells put the bodies on VSS and VDD and join the bitcell's two
VSS rails into one net.

Of the row, the extraction keeps the devices whose gates lie inside the bitcell's boundary, the capacitance of
the wiring inside the boundary, and the resistance of all that the bitcell draws, with the contacts that
straddle its sides. A label names its net. Two labels on one net, or one label on two nets, are errors.

## Resistance

Resistance is found net by net by klayout.pex's RNetExtractor (square counting), with the ITF's sheet
resistances and each via's RPV times its AREA. A Cont on diffusion takes the resistance of ContIntActiv and one
on poly that of Cont.

- Each device terminal is a port of the net's network, the gate over the channel and a 10 nm strip of the
  diffusion along each side of the gate.
- The lowest labelled point of a net is the node that carries the net's name, and every other node is NET__n.
- A piece of a net that reaches the rest only through a tie, or through a neighbouring cell, is tied to that
  node by 1 mOhm at its own label.
- Each net's capacitance is placed on its named node.

## Capacitance

Capacitance is taken for every conductor but the diffusion, whose junctions the transistor models hold through
AS, AD, PS and PD, and for the poly without the gates over the channels. It has three terms.

- Plate: the area of a shape over the nearest conductor below it, or over the n-well (its net) or the
  substrate, through the slabs between.
- Fringe: each outer edge of a shape carries half of Sakurai and Tamaru's 2.80 (t/h)^0.222 of a line over a
  plane ("Simple formulas for two- and three-dimensional capacitances", IEEE Trans. Electron Devices, 1983).
  The field is spread over a strip outside the edge, as wide as the shape's height over the silicon. The part
  of the strip over a lower conductor goes to it, with h the gap to it, and the part under a higher one to that
  one. The rest goes down to the n-well or the substrate. A shape of the same layer shades the strip, and what
  lies beyond it.
- Coupling on one layer: two nets facing each other closer than the same height couple by Sakurai and Tamaru's
  0.83 (t/h) - 0.07 (t/h)^0.222 times (s/h)^-1.34 per um of facing length, less the part of the gap that a
  third net fills. The 0.03 (w/h) term of that formula is left out.

The permittivity of each term is the series permittivity of the slabs between its two heights. Inside a
boundary the edges that the boundary cuts carry no fringe, and each side of a coupling across it counts half.

## Proof on plain wires

The proof on plain wires is in tests/test_pex.py, in CI. Each wire is 0.2 um wide and 100 um long, drawn by the
test, and each hand figure is written out there from the ITF values.

| wire | extracted | hand | what the hand figure is |
|---|---|---|---|
| Metal1, R between points 99.8 um apart | 54.89 Ohm | 54.89 Ohm | 0.110 Ohm/sq x 499 squares |
| Metal2 with a Via1 at each end, R | 61.82 Ohm | 61.82 Ohm | 0.088 Ohm/sq x 498 squares + 2 x 9 Ohm |
| Metal1 alone, C to the substrate | 8.93 fF | 9.01 fF | Sakurai and Tamaru, 1.15 w/h + 2.80 (t/h)^0.222 |
| Metal1 alone, C to the substrate | 8.93 fF | 8.63 fF | the kit's Magic rules, 35.015 aF/um2 and 39.585 aF/um |
| Metal2 alone, C to the substrate | 7.81 fF | 7.85 fF | Sakurai and Tamaru |
| Metal1 beside Metal1 at 0.3 um, C between | 5.37 fF | 5.48 fF | Sakurai and Tamaru's coupling, with its w/h term |
| Metal2 beside Metal2 at 0.3 um, C between | 7.02 fF | 7.15 fF | the same |

A wire agrees when R lies within 1% and C within 10% of its hand figure, and values just past either fail. The
Metal1 wire drawn on Metal2 misses both Metal1 figures, and a via stack with its Metal2 drawn on Metal3 is
refused because its two labels then name two nets.

One case is a listed miss (an xfail in the same file). On Metal1 at 0.3 um the coupling is 0.45 of the sidewall
capacitance in the kit's Magic rules (28.735 aF/um over the spacing less 0.057 um, 11.8 fF). Sakurai and Tamaru
fitted their formula down to s/h = 0.5, and Metal1 at its least spacing lies at 0.17, so our coupling at close
spacing is likely low.

## Bitcell against Magic

The capacitance of each net of the bitcell against Magic's (`signoff extract signoff/bitcell.toml bitcell6t`,
which extracts the lone cell and counts the substrate as VSS), from `make pex-compare` on 2026-12-26 at commit
008c003:

| net | snipcell.pex (fF) | Magic (fF) | ratio |
|---|---|---|---|
| BL | 0.366 | 0.604 | 0.61 |
| BLB | 0.366 | 0.604 | 0.61 |
| VDD | 0.811 | 0.774 | 1.05 |
| VSS | 1.094 | 2.174 | 0.50 |
| WL | 0.720 | 1.104 | 0.65 |
| q | 0.529 | 0.480 | 1.10 |
| qb | 0.529 | 0.480 | 1.10 |
| total | 2.207 | 3.110 | 0.71 |

A net's figure is the sum of the capacitors that touch it, so every capacitor counts on two nets.
tests/test_pex.py holds the total and the VSS figure within 0.5 to 2 times Magic's. It also checks that the
diffusion areas equal Magic's (0.111 um2 on both sides of a pull-up, where the lone cell gives 0.066 on one
side).

The tap cell's Metal3 straps (Bitcell and tap cell, section Drawing) lowered our figures from a total of
2.274 fF at commit cd2507a. They lie 0.82 um from the wordline, within Metal3's height over the silicon, and cut
the strip into which our model spreads the wordline's fringe. The coupling to the strap gives back less than the
fringe cut off, so WL to VSS fell from 0.516 to 0.416 fF. A grounded conductor brought near a line cannot lower
the line's total capacitance, so this is a weakness of the model. It is kept as a listed miss in
tests/test_pex.py (a Metal3 line loses 0.64 of its 7.04 fF when a grounded Metal3 line comes within 0.82 um).
The VSS ratio now sits at the 0.5 bound of the test.

The other differences are these:

- The bitlines and VSS, which run at the least spacing of Metal2 along the whole cell, read lowest, which fits
  the low coupling above.
- Magic also counts the fringe at the ends of the rails, which the row does not have.
- The pull-up perimeters differ as well. PS and PD are 1.34 um on both sides here, where Magic gives 2.56 um on
  the side at the cell's edge.

## Sign-off on the own extraction

The second sign-off run of the bitcell simulates this extraction:

```
signoff run signoff/bitcell.toml -D variant=-own -D extracted=build/pex/bitcell6t.spice
```

Its report is in `build/signoff/bitcell-own`. signoff accepts the netlist only when it matches the schematic and
holds at least half of Magic's capacitance. `make signoff` and `make test` run both runs, and the rows of
signoff/pending that start with `bitcell:` cover both. The figures of both runs side by side, and the reason
their retention voltages differ, are in Bitcell and tap cell, section Sign-off.
