import shutil
from pathlib import Path

import numpy as np
import pytest

import brute_snm
from snipcell.measure import snm
from snipcell.measure.snm import Butterfly, Crossing, Curve, MeasureError

CASES = Path(__file__).resolve().parent / "cases" / "snm"
AGREE = 0.001  # V, routine against the brute-force search


def walk(name, swapped=False):
    butterflies = snm.read_walk(CASES / name)
    return [butterfly.swapped() for butterfly in butterflies] if swapped else butterflies


def tanh_inverter(threshold, gain=12.0, supply=1.2, points=601):
    forced = np.linspace(0.0, supply, points)
    return Curve.of(forced, supply / 2 * (1 - np.tanh(gain * (forced - threshold))))


def ramp_inverter(slope):
    """Slope -slope through (0, 1) and (1, 0), a straight middle from 0.4 to 0.6."""
    forced = np.linspace(-0.1, 1.1, 1201)
    response = np.interp(forced, [-0.1, 0.4, 0.6, 1.1],
                         [1 + 0.1 * slope, 1 - 0.4 * slope, 0.4 * slope, -0.1 * slope])
    return Curve.of(forced, response)


# STORED BUTTERFLIES

@pytest.mark.parametrize("swapped", [False, True], ids=["q_first", "qb_first"])
@pytest.mark.parametrize("name, expected, stable, crossings", [
    ("hold_tt_1v2", 0.477, 2, 3),
    ("hold_ss_1v2", 0.500, 2, 3),
    ("read_fs_0v2", 0.0, 1, 1),
    ("read_fs_0v6", 0.102, 3, 5),
])
def test_stored_case(name, expected, stable, crossings, swapped):
    result = snm.follow(walk(name, swapped))[-1]
    assert result.snm == pytest.approx(expected, abs=0.002)
    assert result.stable_points == stable
    assert len(result.crossings) == crossings

    brute, brute_stable, brute_crossings, _ = brute_snm.follow(walk(name, swapped))[-1]
    assert result.snm == pytest.approx(brute, abs=AGREE)
    assert brute_stable == stable
    assert len(brute_crossings) == crossings


@pytest.mark.parametrize("swapped", [False, True], ids=["q_first", "qb_first"])
def test_lost_data_state_reads_zero(swapped):
    butterflies = walk("read_fs_lost_state", swapped)
    upper, lower = snm.follow(butterflies)

    assert len(upper.crossings) == 5 and upper.stable_points == 3 and upper.snm > 0.001
    assert len(lower.crossings) == 3 and lower.stable_points == 2
    assert lower.snm == 0.0
    # taken alone, the lower butterfly shows two stable points and a positive figure
    assert snm.measure(butterflies[-1]).snm > 0.002

    brute_upper, brute_lower = brute_snm.follow(butterflies)
    assert brute_upper[0] == pytest.approx(upper.snm, abs=AGREE)
    assert brute_lower[0] == 0.0
    assert brute_lower[1] == 2


# SYNTHETIC BUTTERFLIES

def test_unequal_lobes_in_both_orders():
    butterfly = Butterfly(tanh_inverter(0.5), tanh_inverter(0.65))
    straight, swapped = snm.measure(butterfly), snm.measure(butterfly.swapped())

    assert straight.lobes[0] < straight.lobes[1] - 0.1
    assert swapped.lobes == pytest.approx(straight.lobes[::-1])
    assert straight.snm == swapped.snm == min(straight.lobes)
    for case in (butterfly, butterfly.swapped()):
        assert brute_snm.measure(case)[0] == pytest.approx(straight.snm, abs=AGREE)


@pytest.mark.parametrize("slope, gain, stable", [
    (0.99, 0.9801, [True, False, True]),
    # steeper than 1, the ramps part at both ends and meet again on their flat continuations
    (1.01, 1.0201, [True, False, True, False, True]),
])
def test_loop_gain_either_side_of_one(slope, gain, stable):
    butterfly = Butterfly(ramp_inverter(slope), ramp_inverter(slope))
    result = snm.measure(butterfly)
    on_ramp = [point for point in result.crossings if point.gain != 0.0]

    assert [point.stable for point in result.crossings] == stable
    assert on_ramp[0].gain == pytest.approx(gain)
    assert on_ramp[0].stable is (gain < 1)
    assert brute_snm.measure(butterfly)[0] == pytest.approx(result.snm, abs=AGREE)


@pytest.mark.parametrize("swapped", [False, True], ids=["q_first", "qb_first"])
@pytest.mark.parametrize("above", [2e-7, -2e-7])
def test_data_states_at_the_rails(above, swapped):
    """The high output 200 nV above or below the supply. A state above it lies outside the
    swept square, and the curves' flat continuation must still find it."""
    forced = np.linspace(0.0, 1.2, 601)
    high = 1.2 + above
    curve = Curve.of(forced, np.interp(forced, [0.0, 0.4, 0.8, 1.2], [high, high, 0.0, 0.0]))
    butterfly = Butterfly(curve, curve)
    result = snm.measure(butterfly.swapped() if swapped else butterfly)

    assert len(result.crossings) == 3 and result.stable_points == 2
    assert (result.crossings[0].q, result.crossings[0].qb) == pytest.approx((0.0, high), abs=1e-9)
    assert (result.crossings[-1].q, result.crossings[-1].qb) == pytest.approx((high, 0.0), abs=1e-9)
    assert result.snm == pytest.approx(brute_snm.measure(butterfly)[0], abs=AGREE)
    # by hand: the square's side is held by the flat top (0.4 V) and by the other curve
    # reaching q = 0 at qb = 0.8 V
    assert result.snm == pytest.approx(min(0.4, high - 0.8), abs=1e-6)


def test_monostable_reads_zero():
    butterfly = Butterfly(tanh_inverter(0.6, gain=0.6), tanh_inverter(0.6, gain=0.6))
    result = snm.measure(butterfly)
    assert result.stable_points == 1 and result.snm == 0.0


# FOLLOWING THE DATA STATES

def states(*places):
    return tuple(Crossing(u / np.sqrt(2), -u / np.sqrt(2), gain, gain < 1) for u, gain in places)


@pytest.mark.parametrize("shift, kept", [(0.49, True), (0.51, False)])
def test_data_state_step_limit(shift, kept):
    before = states((-0.6, 0.0), (-0.55, 2.0), (0.0, 0.0))
    after = states((-0.6, 0.0), (-0.55, 2.0), (shift, 0.0))
    matched = snm._align(before, after, 1.0, 1.0)
    assert (matched.get(2) == 2) is kept
    assert matched[0] == 0


def test_walk_must_go_down():
    butterflies = walk("read_fs_lost_state")
    with pytest.raises(MeasureError, match="do not walk down"):
        snm.follow(butterflies[::-1])
    with pytest.raises(MeasureError, match="no butterfly"):
        snm.follow([])


# BENCH OUTPUT

def test_post_script_prints_figures(capsys):
    assert snm.main([str(CASES / "read_fs_0v6")]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed[0].startswith("snm_mv = 101.") or printed[0].startswith("snm_mv = 102.")
    assert printed[1] == "stable_points = 3"


def test_post_script_reads_signoff_dir(capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES / "hold_tt_1v2"))
    assert snm.main([]) == 0
    assert "stable_points = 2" in capsys.readouterr().out


def copy_case(tmp_path, name="hold_tt_1v2"):
    target = tmp_path / name
    shutil.copytree(CASES / name, target)
    return target


@pytest.mark.parametrize("damage, message", [
    (lambda folder: (folder / "sweep_qb_0").unlink(), "sweep_qb_0 is missing"),
    (lambda folder: [path.unlink() for path in folder.iterdir()], "wrote no sweep"),
    (lambda folder: [(folder / f"sweep_{node}_0").rename(folder / f"sweep_{node}_1") for node in ("q", "qb")],
     "numbered"),
    (lambda folder: (folder / "sweep_q_0").write_text(""), "empty"),
    (lambda folder: (folder / "sweep_q_0").write_text(
        (folder / "sweep_q_0").read_text().replace("v(xdut.qb)", "v(xdut.qx)")), "header"),
    (lambda folder: (folder / "sweep_q_0").write_text(
        (folder / "sweep_q_0").read_text() + "0.5 0.5 nan-ish 1.2\n"), "not a number"),
    (lambda folder: (folder / "sweep_q_0").write_text(
        (folder / "sweep_q_0").read_text() + "1.3 1.3 0.1\n"), "values where the header names"),
    (lambda folder: (folder / "sweep_q_0").write_text(
        (folder / "sweep_q_0").read_text() + "1.3 1.1 0.1 1.2\n"), "swept from"),
])
def test_garbled_output_fails(tmp_path, capsys, damage, message):
    folder = copy_case(tmp_path)
    damage(folder)
    with pytest.raises(MeasureError, match=message):
        snm.read_walk(folder)
    assert snm.main([str(folder)]) == 1
    assert capsys.readouterr().out == ""


def test_missing_folder_fails(tmp_path, capsys, monkeypatch):
    assert snm.main([str(tmp_path / "absent")]) == 1
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert snm.main([]) == 2
    assert capsys.readouterr().out == ""


def test_rising_curve_is_refused():
    forced = np.linspace(0, 1.2, 50)
    with pytest.raises(MeasureError, match="falling transfer curve"):
        snm.measure(Butterfly(Curve.of(forced, 1.5 * forced), tanh_inverter(0.6)))
    with pytest.raises(MeasureError, match="does not rise"):
        Curve.of(forced[::-1], forced)
