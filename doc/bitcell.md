# Bitcell and tap cell

The 6T bitcell `bitcell6t` and its tap and strap cell `tapstrap` are row cells. The bitlines BL and BLB, the VDD
and VSS rails (Metal2) and the n-well stripe run along x, and the wordline WL (Metal3) runs along y. The layout
generator reads the device sizes from the schematic `xschem/bitcell6t.sch`. The chosen sizes are pull-up
0.3/0.2 um, pull-down 0.4/0.2 um and access 0.3/0.2 um, from the study in Bitcell sizing.

## Drawing

The bitcell is the thin cell turned on its side. The lower half holds one diffusion strip with the BL contact,
the access device PG1, node q, the pull-down PD1 and a VSS contact, with the pull-up PU1 above it in the n-well
stripe. The upper half is the same drawing turned by 180 degrees.

- The contacts on the cell's sides (bitlines, VDD, VSS) straddle the edge, so that mirrored neighbours share
  them, and the wordline's poly contacts straddle the top and bottom edges.
- The n-well and pSD of a shared edge contact are drawn by the neighbour, a bitcell or the tap cell, so the
  bitcell is never placed alone.
- The storage nets carry the text labels q and qb on Metal1.

The tap cell ties the n-well stripe to VDD and the substrate to VSS under the rails, and passes BL and BLB
through. It also carries a VSS and a VDD strap along y on Metal3 (0.29 um wide, 0.24 um apart in the middle of
the cell), with Via2 onto the rails of the same net, so that a line of tap cells joins the rails of every row
it crosses. Both cells share the site `snipcell_sram` of their size.

`make views` writes the layouts to `build/gds`, the abstracts to `build/lef`, the netlists to `build/netlists`
and the benches to `build/benches`. The abstracts and the array's netlist are also kept in `lef/` and `xschem/`
(`make abstracts`), and sign-off checks that they equal the built ones.

## Sign-off

`signoff run signoff/bitcell.toml` judges the bitcell and the tap cell with DRC, LVS, extraction, LEF and the
rows of the specification. The benches behind the rows are described in Bitcell testbenches. We sign the
bitcell off twice, on Magic's extraction and on the project's own (Parasitic extraction, section Sign-off on
the own extraction).

### Rows on Magic's extraction

The rows measured so far, from `signoff run signoff/bitcell.toml` on 2026-12-25 on the chosen size, as committed
in 87c15db (extracted netlist, 27 C, corners tt, ss, ff, sf and fs of cornerMOSlv, 8 cores):

| row | limit | worst | at |
|---|---|---|---|
| hold_snm | at least 250 mV | 427.6 mV | ff |
| read_snm | at least 120 mV | 164.4 mV | ff |
| write_margin | at least 200 mV | 382.8 mV | sf |
| read_snm_sigma_over_mean | at most 0.1666 | 0.0459 (mean 188.0 mV, sigma 8.6 mV) | tt, 40 samples |
| retention_voltage | at most 500 mV | 196.0 mV | fs, sample 24 of 40 |
| read_snm_0v6 (stretch) | at least 60 mV | 97.5 mV | fs, 0.6 V |
| cell_area (stretch) | at most 6 um2 | 6.0147 um2, missed | the bounding box |

The specification step took 51 s, and the whole run 56 s of wall time.

Sign-off prints the cell's outline as bitcell6t.area_um2 (4.5087 um2, the pitch an array pays) but judges the
stretch area row on the layout's bounding box. The box takes in the shapes that the cell shares with its
neighbours across its sides (1.63 by 3.69 um), and by that box the cell misses the stretch row by 0.0147 um2.
A stretch row fails nothing, so it has no row in signoff/pending.

The DRV over the 40 samples at each corner in the same run:

| corner | least (mV) | mean (mV) | greatest (mV) |
|---|---|---|---|
| tt | 109.0 | 123.1 | 143.8 |
| ss | 103.3 | 115.5 | 136.5 |
| ff | 110.6 | 124.8 | 146.0 |
| sf | 109.5 | 128.6 | 152.2 |
| fs | 151.1 | 172.3 | 196.0 |

### The two extractions

The two sign-off runs of 2026-12-25 at commit cd2507a (`make test`, 8 cores, 27 C, corners tt, ss, ff, sf and
fs) give the figures below. The runs in CI on a clean clone of commit 008c003 (2026-12-26), after the tap cell
gained its Metal3 straps, gave every figure of the table again to the digit.

| row | limit | Magic's extraction | own extraction | at (own) |
|---|---|---|---|---|
| hold_snm | at least 250 mV | 427.6 mV | 427.5 mV | ff |
| read_snm | at least 120 mV | 164.4 mV | 163.5 mV | ff |
| write_margin | at least 200 mV | 382.8 mV | 382.8 mV | sf |
| read_snm_sigma_over_mean | at most 0.1666 | 0.0459 | 0.0418 | tt, 40 samples |
| retention_voltage | at most 500 mV | 196.0 mV (fs, sample 24) | 198.8 mV (fs, sample 17) | fs |
| read_snm_0v6 (stretch) | at least 60 mV | 97.5 mV | 97.5 mV | fs, 0.6 V |
| fault pull_down_cut_to_access_width, read SNM | under 120 mV to be caught | 142.1 mV | 141.4 mV | ff |
| fault access_length_tripled, write margin | under 200 mV to be caught | 280.8 mV | 280.8 mV | sf |

Every binding row passes on both, and both runs end OPEN on the same rows of signoff/pending. These benches are
DC sweeps, so the capacitance does not enter any row.

The retention voltage differs by 2.8 mV, which is more than 2 mV. The two netlists list the same devices in
another order, and the kit's mismatch draws its values instance by instance in the order of the netlist, so a
seed falls on other devices. We ran the specification on a copy of our netlist with its devices put in Magic's
order (`signoff run signoff/bitcell.toml -D variant=-order -D extracted=build/pex/bitcell6t_magic_order.spice
--only spec`, a scratch run on 2026-12-25 on the extraction of commit cd2507a). It gave 196.0 mV at fs, sample
24, as Magic's run does, and sigma over mean 0.0462. The read SNM there stayed at 163.5 mV, so its 0.9 mV comes
from the netlists themselves and not from the order.

### Planted faults

The bitcell's two planted faults are `[[fault]]` entries of `signoff/bitcell.toml`:

- the pull-down cut to the access width must fail `spec:read_snm`,
- the access length tripled must fail `spec:write_margin`.

Each is a patch on `xschem/bitcell6t.sch` under `tests/faults/` (written by `tests/faults/make_patches.py` from
the schematic's sizes), and `make views` builds the faulty layout, netlist and own extraction from it. Neither
is caught on the chosen size. Both stay open in `signoff/pending` with their figures and five recorded attempts
(Bitcell sizing, section Faults).
