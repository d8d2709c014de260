"""Writes the butterfly cases of the SNM tests from schematic-level decks of a 6T cell.

Run from the project root: .venv/bin/python tests/cases/snm/make_cases.py
"""
import shutil
import sys
import tempfile
from pathlib import Path

from snipcell import spice

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent))
from benchrun import walk_control  # noqa: E402  (the tests' folder holds it)

POINTS = 400  # steps of each forced sweep

CELL = """\
.subckt cell6t BL BLB WL VDD VSS
XMPU1 q qb VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMPD1 q qb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMPG1 q WL BL VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMPU2 qb q VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMPD2 qb gate2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Voffset gate2 q {offset}
XMPG2 qb WL BLB VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends
"""

# One instance, q and qb forced in turn through a resistor that is shorted or opened.
DECK = """\
* butterfly case {name}
{models}
{cell}
.param vdd={low} offset={offset}
.csparam low={low}
xdut bl blb wl vdd 0 cell6t
vsup vdd 0 {{vdd}}
vbl bl 0 {{vdd}}
vblb blb 0 {{vdd}}
vwl wl 0 {wordline}
vforce force 0 0
rq force xdut.q 1e15
rqb force xdut.qb 1e15
{control}.end
"""

# name: corner, wordline, supply walk (high, low, step), MPD2 gate offset, steps kept
CASES = {
    "hold_tt_1v2": ("tt", "0", (1.2, 1.2, 0.02), 0.0, 1),
    # At ss the node held high sits 170 nV above the supply, just outside the swept square.
    "hold_ss_1v2": ("ss", "0", (1.2, 1.2, 0.02), 0.0, 1),
    "read_fs_0v2": ("fs", "{vdd}", (0.2, 0.2, 0.02), 0.0, 1),
    "read_fs_0v6": ("fs", "{vdd}", (0.6, 0.6, 0.02), 0.0, 1),
    # 6 mV on one pull-down: walking down from 1.2 V, the q-low state and its unstable
    # neighbour vanish between 0.24 and 0.23 V, while the middle and q-high states remain.
    "read_fs_lost_state": ("fs", "{vdd}", (1.2, 0.23, 0.01), 0.006, 2),
}


def write(name, corner, wordline, walk, offset, kept):
    high, low, step = walk
    control = walk_control(high, step, POINTS, digits=8)
    deck = DECK.format(name=name, models=spice.models(corner), cell=CELL, low=low, offset=offset,
                       wordline=wordline, control=control)
    with tempfile.TemporaryDirectory() as scratch:
        spice.run(deck, scratch)
        written = sorted(Path(scratch).glob("sweep_q_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
        steps = len(written)
        target = HERE / name
        shutil.rmtree(target, ignore_errors=True)
        target.mkdir()
        for new, old in enumerate(range(steps - kept, steps)):
            for node in ("q", "qb"):
                shutil.copy(Path(scratch) / f"sweep_{node}_{old}", target / f"sweep_{node}_{new}")
    print(f"{name}: {kept} of {steps} butterflies kept")


def main():
    for name, case in CASES.items():
        write(name, *case)
    return 0


if __name__ == "__main__":
    sys.exit(main())
