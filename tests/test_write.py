import math

import numpy as np
import pytest

import benchrun
from snipcell.measure import post, write
from snipcell.measure.post import MeasureError
from snipcell.study import runner, sizing

SUPPLY = 1.2
POINTS = 1501  # 0 to 1.5 VDD in VDD/1000 steps, as the bench sweeps


def sweep(flip=None, supply=SUPPLY, points=POINTS, equal_at=None):
    """A made-up write sweep: q at VDD and qb at 0 until point FLIP, swapped from there."""
    wl = np.linspace(0, write.TOP * supply, points)
    q = np.full(points, supply)
    qb = np.zeros(points)
    if flip is not None:
        q[flip:], qb[flip:] = 0.0, supply
    if equal_at is not None:
        q[equal_at] = qb[equal_at] = supply / 2
    return wl, q, qb, np.full(points, supply)


def save(folder, columns):
    lines = [" ".join(("v-sweep",) + write.HEADER)]
    lines += [" ".join(f"{value:.9e}" for value in (row[0],) + tuple(row)) for row in zip(*columns)]
    (folder / write.SWEEP).write_text("\n".join(lines) + "\n")
    return folder


# THE MARGIN, BY HAND

def test_margin_is_vdd_minus_the_first_wordline_point_past_the_flip(tmp_path, capsys):
    save(tmp_path, sweep(flip=700))
    wl_at_flip = 700 * write.TOP * SUPPLY / (POINTS - 1)  # 0.84 V

    result = write.read(tmp_path)
    assert result.flip_wl == pytest.approx(wl_at_flip, abs=1e-9)
    assert result.margin == pytest.approx(SUPPLY - 0.84, abs=1e-9)
    assert write.main([str(tmp_path)]) == 0
    assert capsys.readouterr().out == "margin_mv = 360.000\nflip_wl_mv = 840.000\n"


def test_the_first_point_below_is_the_flip():
    wl, q, qb, vdd = sweep(flip=900)
    q, qb = q.copy(), qb.copy()
    q[700], qb[700] = 0.0, SUPPLY  # a lone point below, earlier in the sweep
    assert write.margin(wl, q, qb, vdd).flip_wl == pytest.approx(wl[700], abs=1e-12)
    assert write.margin(*sweep(flip=900)).flip_wl == pytest.approx(wl[900], abs=1e-12)


def test_a_flip_at_the_top_of_the_sweep_is_a_number():
    result = write.margin(*sweep(flip=POINTS - 1))
    assert result.margin == pytest.approx(SUPPLY - 1.5 * SUPPLY, abs=1e-9)


@pytest.mark.parametrize("columns, message", [
    (sweep(), "does not flip"),
    (sweep(equal_at=POINTS - 1), "does not flip"),  # q equal to qb is not below it
    (sweep(flip=0), "does not start holding q = VDD"),
    (sweep(flip=10, equal_at=0), "does not start holding q = VDD"),
])
def test_no_flip_in_the_range_is_a_failed_measure(columns, message):
    with pytest.raises(MeasureError, match=message):
        write.margin(*columns)


def test_sweep_ends_just_short_of_the_top_fails():
    wl, q, qb, vdd = sweep(flip=700)
    write.margin(wl, q, qb, vdd)
    short = wl.copy()
    short[-1] -= 2e-6
    with pytest.raises(MeasureError, match="not from 0 to 1.5 VDD"):
        write.margin(short, q, qb, vdd)
    late = wl.copy()
    late[0] = 2e-6
    with pytest.raises(MeasureError, match="not from 0 to 1.5 VDD"):
        write.margin(late, q, qb, vdd)


def test_moving_supply_fails():
    wl, q, qb, vdd = sweep(flip=700)
    vdd = vdd.copy()
    vdd[5] += 2e-6
    with pytest.raises(MeasureError, match="supply"):
        write.margin(wl, q, qb, vdd)


def test_falling_wordline_fails():
    wl, q, qb, vdd = sweep(flip=700)
    wl = wl.copy()
    wl[3], wl[4] = wl[4], wl[3]
    with pytest.raises(MeasureError, match="does not rise"):
        write.margin(wl, q, qb, vdd)


@pytest.mark.parametrize("damage, message", [
    (lambda path: path.unlink(), "cannot read"),
    (lambda path: path.write_text(""), "empty"),
    (lambda path: path.write_text(path.read_text().replace("v(wl)", "v(bl)")), "header"),
    (lambda path: path.write_text(path.read_text() + "1 2 x 4 1.2\n"), "not a number"),
    (lambda path: path.write_text(path.read_text() + "1 2 nan 4 1.2\n"), "not a number"),
    (lambda path: path.write_text(path.read_text() + "1 2 3 4\n"), "values where the header names"),
])
def test_missing_or_garbled_sweep_fails(tmp_path, capsys, damage, message):
    save(tmp_path, sweep(flip=700))
    damage(tmp_path / write.SWEEP)
    with pytest.raises(MeasureError, match=message):
        write.read(tmp_path)
    assert write.main([str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_no_folder_given_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert write.main([]) == 2
    assert capsys.readouterr().out == ""


# THE SECOND SIMULATION
# Two transients hold the wordline 10 mV above and 10 mV below the flip voltage that the
# bench's DC sweep gave, from the same start (q = VDD). The cell must flip in the first
# and hold in the second.

TRANSIENT = """.ic v(xdut.q)={vdd} v(xdut.qb)=0
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 10p 100n
wrdata tran_write v(xdut.q) v(xdut.qb)
.endc
.end
"""


def transient(folder, corner, level):
    body = benchrun.deck("write").split("\n.subckt", 1)
    top = body[0].split("**** begin user architecture code")[0]
    top = top.replace("vwl wl GND 0", f"vwl wl GND pwl(0 0 1n 0 1.1n {level:.6f})")
    assert f"pwl(0 0 1n 0 1.1n {level:.6f})" in top
    text = top + TRANSIENT.replace(".end\n", "") + "\n.subckt" + body[1]
    benchrun.run("write", folder, corner, body=text)
    q, qb = post.table(folder / "tran_write", ("v(xdut.q)", "v(xdut.qb)"), least=10).T
    return q[-1], qb[-1]


@pytest.mark.parametrize("corner", ["sf", "fs"])
def test_transients_either_side_of_the_flip_agree(tmp_path, corner):
    benchrun.run("write", tmp_path / "dc", corner)
    result = write.read(tmp_path / "dc")
    assert 0 < result.flip_wl < 1.5 * SUPPLY

    q, qb = transient(tmp_path / "above", corner, result.flip_wl + 0.010)
    assert q < 0.1 * SUPPLY and qb > 0.9 * SUPPLY, "the cell holds 10 mV above the flip voltage"
    q, qb = transient(tmp_path / "below", corner, result.flip_wl - 0.010)
    assert q > qb, "the cell flips 10 mV below the flip voltage"


# THE SUPPLY WALK

WALK_POINTS = 251  # 0 to VDD in VDD/250 steps, as the study's walk sweeps


def walk_sweep(supply, flip=None, held=True):
    """One walk step: q at VDD and qb at 0 until point FLIP, swapped from there."""
    wl = np.linspace(0, supply, WALK_POINTS)
    q, qb = np.full(WALK_POINTS, supply), np.zeros(WALK_POINTS)
    if not held:
        q, qb = qb.copy(), q.copy()
    elif flip is not None:
        q[flip:], qb[flip:] = 0.0, supply
    return wl, q, qb, np.full(WALK_POINTS, supply)


def save_walk(folder, steps):
    for k, columns in enumerate(steps):
        lines = [" ".join(("v-sweep",) + write.HEADER)]
        lines += [" ".join(f"{value:.9e}" for value in (row[0],) + tuple(row)) for row in zip(*columns)]
        (folder / f"sweep_walk_{k}").write_text("\n".join(lines) + "\n")
    return folder


def supplies(count):
    return [round(write.WALK_TOP - k * write.WALK_STEP, 6) for k in range(count)]


def test_walk_ends_at_the_first_supply_not_written(tmp_path):
    steps = [walk_sweep(supply, flip=200) for supply in supplies(5)] + [walk_sweep(supplies(6)[-1], flip=None)]
    result = write.walk(save_walk(tmp_path, steps))
    assert result.lowest == pytest.approx(1.12, abs=1e-9)
    assert result.ends == "not written"
    assert len(result.steps) == 6


def test_walk_ends_where_the_cell_no_longer_holds(tmp_path):
    steps = [walk_sweep(supply, flip=200) for supply in supplies(3)] + [walk_sweep(supplies(4)[-1], held=False)]
    result = write.walk(save_walk(tmp_path, steps))
    assert result.lowest == pytest.approx(1.16, abs=1e-9)
    assert result.ends == "not held"


def test_flip_one_step_under_vdd_is_written_and_at_vdd_is_not(tmp_path):
    last = WALK_POINTS - 1
    (tmp_path / "under").mkdir()
    (tmp_path / "top").mkdir()
    result = write.walk(save_walk(tmp_path / "under", [walk_sweep(1.2, flip=last - 1), walk_sweep(1.18, flip=last)]))
    assert result.lowest == pytest.approx(1.2, abs=1e-9)
    result = write.walk(save_walk(tmp_path / "top", [walk_sweep(1.2, flip=last)]))
    assert result.lowest is None and result.ends == "not written"


@pytest.mark.parametrize("steps, message", [
    ([walk_sweep(1.2, flip=100), walk_sweep(1.18), walk_sweep(1.16, flip=100), walk_sweep(1.14)], "went on below"),
    ([walk_sweep(1.2, flip=100), walk_sweep(1.18, flip=100)], "still written"),
    ([walk_sweep(1.2, flip=100), walk_sweep(1.16)], "not at 1.18 V"),
    ([walk_sweep(1.18, flip=100), walk_sweep(1.16)], "not at 1.2 V"),
])
def test_walk_out_of_order_fails(tmp_path, steps, message):
    with pytest.raises(MeasureError, match=message):
        write.walk(save_walk(tmp_path, steps))


def test_walk_still_written_at_its_floor_fails(tmp_path):
    count = round((write.WALK_TOP - write.WALK_FLOOR) / write.WALK_STEP) + 1
    steps = [walk_sweep(supply, flip=100) for supply in supplies(count)]
    with pytest.raises(MeasureError, match="floor"):
        write.walk(save_walk(tmp_path, steps))


@pytest.mark.parametrize("damage, message", [
    (lambda folder: (folder / "sweep_walk_1").unlink(), "numbered"),
    (lambda folder: [path.unlink() for path in folder.iterdir()], "no sweep_walk_K"),
    (lambda folder: (folder / "sweep_walk_0").write_text("v-sweep v(wl) v(xdut.q)\n1 2 3\n"), "header"),
    (lambda folder: (folder / "sweep_walk_1").write_text((folder / "sweep_walk_1").read_text() + "1 2 x 4 1.2\n"),
     "not a number"),
])
def test_missing_or_garbled_walk_fails(tmp_path, damage, message):
    save_walk(tmp_path, [walk_sweep(1.2, flip=100), walk_sweep(1.18, flip=100), walk_sweep(1.16)])
    damage(tmp_path)
    with pytest.raises(MeasureError, match=message):
        write.walk(tmp_path)


def test_walk_without_a_folder_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such run folder"):
        write.walk(tmp_path / "absent")


# THE WALK AND ITS BISECTION AGAINST THE BENCH
# The write bench, with its finer sweep to 1.5 VDD, is run at the walk's lowest supply and
# one step below. It must write the cell at the first, and at the second either give no
# margin above one step of the walk's sweep (a write limit) or find the cell not holding.
# The same holds at both ends of the bracket that the bisection of those two steps leaves,
# 1 mV apart. Those ends are rounded outwards to 0.1 mV for the bench, because ngspice
# passes $&high with six digits and a sweep to 1.5 VDD of a supply such as 0.135625 V
# stops one step short.

def bench_agrees(folder, text, cell, corner, ends, written, not_written):
    benchrun.run("write", folder / "at", corner, written, body=runner.sized(text, cell))
    assert write.read(folder / "at").margin > 0
    benchrun.run("write", folder / "below", corner, not_written, body=runner.sized(text, cell))
    if ends == "not written":
        assert write.read(folder / "below").margin < not_written / runner.WALK_POINTS
    else:
        with pytest.raises(MeasureError, match="does not start holding q = VDD"):
            write.read(folder / "below")


@pytest.mark.parametrize("sizes, corner, ends", [
    ({"pull_up": (0.15, 0.13), "pull_down": (0.5, 0.13), "access": (0.3, 0.13)}, "sf", "not written"),
    ({"pull_up": (0.3, 0.2), "pull_down": (0.8, 0.13), "access": (0.3, 0.2)}, "fs", "not held"),
    ({"pull_up": (0.3, 0.2), "pull_down": (0.4, 0.2), "access": (0.3, 0.2)}, "fs", "not held"),
])
def test_walk_and_bisection_agree_with_the_write_bench(tmp_path, sizes, corner, ends):
    cell = runner.cell(sizes)
    text = benchrun.deck("write")
    key, figures, reason = runner.run_job(runner.Job("write_walk", cell, corner), {"write": text}, tmp_path / "walk")
    assert reason is None, reason
    assert figures["ends"] == ends
    lowest = figures["lowest_mv"] / 1e3
    below = round(lowest - write.WALK_STEP, 6)
    bench_agrees(tmp_path / "walk", text, cell, corner, ends, lowest, below)

    written = sizing.written_by_runs(cell, tmp_path / "bisection", {"write": text}, 1)
    low, high = sizing.bisect_written({corner: (below, lowest)}, written)[corner]
    assert below < low < high <= lowest and high - low <= 0.001
    bench_agrees(tmp_path / "bisection", text, cell, corner, ends, math.ceil(high * 1e4) / 1e4, math.floor(low * 1e4) / 1e4)


# A WALK OF ONE STEP

def test_one_step_is_written_held_or_neither(tmp_path):
    for name, step, wanted in (("written", walk_sweep(0.15, flip=200), (True, True)),
                               ("unwritten", walk_sweep(0.15), (True, False)),
                               ("lost", walk_sweep(0.15, held=False), (False, False))):
        (tmp_path / name).mkdir()
        assert write.single(save_walk(tmp_path / name, [step]), 0.15) == wanted


@pytest.mark.parametrize("steps, supply, message", [
    ([walk_sweep(0.15, flip=200), walk_sweep(0.13)], 0.15, "2 walk steps, not 1"),
    ([walk_sweep(0.15, flip=200)], 0.151, "the step is at 0.15 V, not at 0.151 V"),
])
def test_one_step_at_another_supply_or_with_two_steps_fails(tmp_path, steps, supply, message):
    with pytest.raises(MeasureError, match=message):
        write.single(save_walk(tmp_path, steps), supply)


def test_one_step_missing_or_garbled_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such run folder"):
        write.single(tmp_path / "absent", 0.15)
    with pytest.raises(MeasureError, match="no sweep_walk_K"):
        write.single(tmp_path, 0.15)
    (tmp_path / "sweep_walk_0").write_text("v-sweep v(wl) v(xdut.q)\n1 2 3\n")
    with pytest.raises(MeasureError, match="header"):
        write.single(tmp_path, 0.15)


# ngspice hands $&high to the sweep with six digits, so the sweep of the wordline to 1.5 VDD
# ends one step short at a supply whose 1.5 VDD needs more, and the measure refuses it.
@pytest.mark.xfail(reason="listed miss: the write bench stops one step short of 1.5 VDD at 0.135625 V "
                          "(1.5 VDD = 0.2034375 V), so it gives no margin at such a supply", strict=True)
def test_the_write_bench_sweeps_to_its_top_at_any_supply(tmp_path):
    cell = runner.cell({"pull_up": (0.3, 0.2), "pull_down": (0.4, 0.2), "access": (0.3, 0.2)})
    benchrun.run("write", tmp_path, "tt", 0.135625, body=runner.sized(benchrun.deck("write"), cell))
    wl = post.table(tmp_path / write.SWEEP, write.HEADER)[:, 0]
    assert abs(wl[-1] - write.TOP * 0.135625) <= write.SLACK
