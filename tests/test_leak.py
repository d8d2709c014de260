import pytest

import benchrun
from snipcell import spice
from snipcell.study import runner
from snipcell.study.runner import Job

CELL = runner.cell({"pull_up": (0.15, 0.13), "pull_down": (0.5, 0.13), "access": (0.3, 0.13)})
SUPPLY = 1.2

# One nmos and one pmos of 1 um by 0.13 um, off, with the supply across drain and source.
OFF = """* off-current of one device a micrometre wide
{models}vn dn 0 {supply}
xn dn 0 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
vp sp 0 {supply}
xp 0 sp sp sp sg13_lv_pmos w=1u l=0.13u ng=1
.control
op
let nmos_pa = -1e12 * i(vn)
let pmos_pa = -1e12 * i(vp)
print nmos_pa pmos_pa
.endc
.end
"""


def off_currents(folder, corner):
    output = spice.run(OFF.format(models=spice.models(corner), supply=SUPPLY), folder)
    return runner.printed(output, "nmos_pa"), runner.printed(output, "pmos_pa")


def leak(folder, corner, texts=None):
    texts = texts or {"leak": benchrun.deck("leak")}
    key, figures, reason = runner.run_job(Job("leak", CELL, corner), texts, folder)
    assert reason is None, reason
    return figures["current_na"] * 1e3


def test_leak_against_a_hand_calculation(tmp_path):
    # A cell holding q = 1 has three devices off with the supply across them: the pull-down
    # under q, and the pull-up and the access device on the qb side. The hand calculation
    # scales one device's off-current per um by their widths. It leaves out the gate
    # leakage of the devices that are on and the narrow-width effect, which pull in
    # opposite directions, so it is held to 30% at ff, where the off-current is largest.
    nmos, pmos = off_currents(tmp_path / "off", "ff")
    assert 100 < nmos < 300 and 200 < pmos < 700  # pA/um, the kit's ff corner at L = 0.13 um
    widths = {role: w for role, w, _ in CELL}
    hand = nmos * (widths["pull_down"] + widths["access"]) + pmos * widths["pull_up"]
    bench = leak(tmp_path / "bench", "ff")
    assert 0.7 * hand < bench < 1.3 * hand, f"bench {bench:.1f} pA, hand calculation {hand:.1f} pA"


def test_leak_grows_from_slow_to_fast(tmp_path):
    figures = {corner: leak(tmp_path / corner, corner) for corner in ("ss", "tt", "ff")}
    assert figures["ss"] < figures["tt"] < figures["ff"]


def test_no_figure_when_the_cell_does_not_hold_a_one(tmp_path):
    text = benchrun.deck("leak")
    flipped = text.replace(".nodeset v(xdut.q)={vdd} v(xdut.qb)=0", ".nodeset v(xdut.q)=0 v(xdut.qb)={vdd}")
    assert flipped != text
    key, figures, reason = runner.run_job(Job("leak", CELL, "tt"), {"leak": flipped}, tmp_path)
    assert figures is None and "printed 0 values of current_na" in reason
    assert "the cell does not hold q = VDD" in (tmp_path / key / "run.log").read_text()
