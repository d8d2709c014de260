from pathlib import Path

import numpy as np
import pytest

from snipcell.study import fit, report, sweep
from snipcell.study.fit import FitError
from snipcell.study.runner import StudyError

GRID = np.array(sweep.grid()[::-1])  # lowest supply first


def table_3_2():
    return {row[0]: row[1:] for row in report.STUDY_TABLES["read"]}


def synthetic_read():
    """Read SNM (mV) on the sweep's grid from the coefficients of the margin study's Table 3.2."""
    table = table_3_2()
    names = ("v0",) + fit.TWO_PHASE
    v0, *coefficients = (table[name][0] for name in names)
    return fit.two_phase_model(GRID, v0, *coefficients) * 1e3


def written(tmp_path, read, hold=None, write=None):
    """The curves as a run table of the sweep, read back."""
    rows = {}
    for figure, values in (("hold", hold), ("read", read), ("write", write)):
        values = read if values is None else values
        rows[figure] = [{"supply_v": supply, "mean_mv": value, "sigma_mv": 0.0, "worst_mv": value, "worst_seed": 1,
                         "at_zero": int(value <= 0), "samples": 100} for supply, value in zip(GRID[::-1], values[::-1])]
    path = tmp_path / "synthetic" / "sweep.csv"
    sweep.write_table(path, rows, "run synthetic: curves of the margin study's Table 3.2 at tt, 27 C, seed 1 "
                                  "(no samples), N = 100, on the sweep's grid")
    return sweep.read_table(path)


# SYNTHETIC CHECK

def test_v0_and_coefficients_of_table_3_2_are_recovered(tmp_path):
    table = written(tmp_path, synthetic_read())
    supplies, worst = table.curve("read")
    v0 = fit.minimum_supply(supplies, worst)
    assert abs(v0["v0"].value - 0.2479) < 0.005
    assert v0["v0"].lower < v0["v0"].value < v0["v0"].upper

    model = fit.two_phase(supplies, worst, v0["v0"].value)
    for name in fit.TWO_PHASE:
        _, lower, upper = table_3_2()[name]
        assert lower <= model[name].value <= upper, name


def test_the_table_rows_hold_their_own_bounds():
    for figure, rows in report.STUDY_TABLES.items():
        for name, value, lower, upper in rows:
            assert lower <= value <= upper, (figure, name)


def test_the_write_model_recovers_table_3_3():
    rows = {row[0]: row[1] for row in report.STUDY_TABLES["write"]}
    values = rows["rho"] * (GRID - rows["v0"]) * 1e3
    model = fit.write_model(GRID, values)
    assert model["rho"].value == pytest.approx(rows["rho"], rel=1e-6)
    assert model["v0"].value == pytest.approx(rows["v0"], abs=1e-6)


# LOW-END RULE

def line(v0, slope=0.4):
    return np.clip(slope * (GRID - v0), 0.0, None) * 1e3


def test_a_curve_with_no_zero_in_range_is_carried_below_the_grid():
    found = fit.minimum_supply(GRID, line(0.12) + 0.0)
    assert found["v0"].value == pytest.approx(0.12, abs=1e-9)
    assert found.below_grid
    assert found.supplies == pytest.approx(GRID[:fit.LOW_END])


def test_the_low_end_starts_above_the_highest_zero():
    values = line(0.3)
    values[2] = 5.0  # a point above 0 below the last zero
    low, _ = fit.low_end(GRID, values)
    assert low[0] > 0.3 and low[0] == pytest.approx(0.32)
    assert not fit.minimum_supply(GRID, values).below_grid


def test_a_point_just_above_zero_belongs_to_the_low_end():
    values = line(0.3)
    index = int(np.flatnonzero(np.isclose(GRID, 0.3))[0])
    values[index] = 1e-6
    low, _ = fit.low_end(GRID, values)
    assert low[0] == pytest.approx(0.3)
    values[index] = 0.0
    low, _ = fit.low_end(GRID, values)
    assert low[0] == pytest.approx(0.32)


def test_the_point_just_past_the_low_end_is_not_fitted():
    values = line(0.3)
    past = int(np.flatnonzero(np.isclose(GRID, 0.3))[0]) + fit.LOW_END + 1
    values[past:] += 100.0  # a kink right after the low end
    found = fit.minimum_supply(GRID, values)
    assert found["v0"].value == pytest.approx(0.3, abs=1e-9)
    values[past - 1] += 100.0  # the kink moved into the low end
    assert abs(fit.minimum_supply(GRID, values)["v0"].value - 0.3) > 0.005


def test_the_least_count_above_zero_fits_and_one_fewer_fails():
    values = line(1.12)  # 1.14, 1.16, 1.18, 1.2 above zero
    values[:-fit.LEAST] = 0.0
    assert fit.minimum_supply(GRID, values)["v0"].value == pytest.approx(1.12, abs=1e-9)
    values[-fit.LEAST] = 0.0
    with pytest.raises(FitError, match="2 points lie above 0"):
        fit.minimum_supply(GRID, values)


@pytest.mark.parametrize("v0, fits", [(0.001, True), (-0.001, False)])
def test_a_low_end_whose_zero_lies_at_or_below_0_v_gives_no_minimum_supply(v0, fits):
    values = 0.5 * (GRID - v0) * 1e3
    if fits:
        assert fit.minimum_supply(GRID, values)["v0"].value == pytest.approx(v0, abs=1e-9)
    else:
        with pytest.raises(FitError, match="levels off"):
            fit.minimum_supply(GRID, values)


@pytest.mark.parametrize("scatter, fits", [(0.30, True), (0.32, False)])
def test_a_zero_whose_interval_reaches_0_v_gives_no_minimum_supply(scatter, fits):
    # the line's zero stays at 20 mV while the scatter of its four points widens the interval:
    # its foot lies at +0.5 mV at a scatter of 0.30 mV and at -0.8 mV at 0.32 mV
    values = 0.4 * (GRID - 0.02) * 1e3
    values[:fit.LOW_END] += scatter * np.array([1, -1, -1, 1])
    if fits:
        found = fit.minimum_supply(GRID, values)["v0"]
        assert found.value == pytest.approx(0.02, abs=1e-9) and 0 < found.lower < 0.001
    else:
        with pytest.raises(FitError, match=r"reaches 0 at 20.0 mV, but its 95% interval reaches -0.8 mV"):
            fit.minimum_supply(GRID, values)


def test_all_points_at_zero_fail():
    with pytest.raises(FitError, match="0 points lie above 0"):
        fit.minimum_supply(GRID, np.zeros(GRID.size))


def test_a_flat_low_end_fails():
    with pytest.raises(FitError, match="does not rise"):
        fit.minimum_supply(GRID, np.full(GRID.size, 50.0))


def test_the_order_of_the_points_does_not_matter():
    values = line(0.25) + 3.0 * np.sin(GRID * 40)
    forward = fit.minimum_supply(GRID, values)
    backward = fit.minimum_supply(GRID[::-1], values[::-1])
    assert forward["v0"].value == pytest.approx(backward["v0"].value, abs=1e-12)


@pytest.mark.parametrize("supplies, values, message", [
    ([0.2, 0.3], [1.0], "two equal"),
    ([0.2, 0.2, 0.3], [1.0, 2.0, 3.0], "share one supply"),
    ([0.2, 0.3, 0.4], [1.0, float("nan"), 3.0], "not a number"),
])
def test_a_garbled_curve_fails(supplies, values, message):
    with pytest.raises(FitError, match=message):
        fit.minimum_supply(supplies, values)


def test_too_few_points_above_v0_fail_the_two_phase_model():
    with pytest.raises(FitError, match="too few for the two-phase model"):
        fit.two_phase(GRID, synthetic_read(), 1.1)


# RUN TABLES

def test_the_run_table_is_read_back(tmp_path):
    table = written(tmp_path, synthetic_read())
    assert (table.name, table.corner, table.seed, table.samples) == ("synthetic", "tt", 1, 100)
    assert table.supplies == pytest.approx(tuple(GRID[::-1]))


@pytest.mark.parametrize("damage, message", [
    (lambda lines: lines[1:], "does not name the run"),
    (lambda lines: lines[:1] + ["supply_v,figure,mean_mv"] + lines[2:], "header"),
    (lambda lines: lines[:5] + [lines[5].replace(",hold,", ",hld,", 1)] + lines[6:], "not a row"),
    (lambda lines: lines[:5] + [lines[5].rsplit(",", 3)[0] + ",x,0,100"] + lines[6:], "not a number"),
    (lambda lines: lines[:5] + [lines[5].rsplit(",", 1)[0] + ",99"] + lines[6:], "other than N = 100"),
    (lambda lines: [line for line in lines if ",write," not in line], "no write rows"),
    (lambda lines: lines[:4] + lines[5:], "do not walk down"),
    (lambda lines: lines[:2], "too few"),
])
def test_a_garbled_run_table_fails(tmp_path, damage, message):
    written(tmp_path, synthetic_read())
    path = tmp_path / "synthetic" / "sweep.csv"
    path.write_text("\n".join(damage(path.read_text().splitlines())) + "\n")
    with pytest.raises(StudyError, match=message):
        sweep.read_table(path)


def test_a_missing_run_table_fails(tmp_path):
    with pytest.raises(StudyError, match="cannot read the run table"):
        sweep.read_table(tmp_path / "none" / "sweep.csv")


# SURFACES WHOSE EXPONENTS FALL TO 0
# The hold SNM of run spread-tt-n100 (tests/cases/study): from one of its starts, equation 10
# with a linear weight converges to a smaller error with beta just under 0, which is infinite
# at v0. The fit must keep only exponents above 0.

def hold_surface():
    path = Path(__file__).parent / "cases" / "study" / "hold_surface_spread_tt_n100.csv"
    title = path.read_text().splitlines()[0]
    c1, c2 = (float(part.split(" = ")[1]) for part in title.split("line ")[1].split(", "))
    vcc, chi, values = np.loadtxt(path, delimiter=",", skiprows=2, unpack=True)
    line = fit.Fit((fit.Coefficient("c1", c1, c1, c1), fit.Coefficient("c2", c2, c2, c2)), (), 0.0)
    return vcc, chi, values, line


def test_a_surface_keeps_only_exponents_above_0():
    vcc, chi, values, line = hold_surface()
    found = fit.surface(vcc, chi, values, line, weighted=True)
    assert found["beta"].value > 0 and found["delta"].value > 0
    assert np.all(np.isfinite(fit.surface_values(found, vcc, chi, line)))


def test_without_the_rule_the_hold_surface_takes_an_exponent_at_or_below_0(monkeypatch):
    vcc, chi, values, line = hold_surface()
    monkeypatch.setattr(fit, "_rising", lambda names: None)
    found = fit.surface(vcc, chi, values, line, weighted=True)
    assert min(found["beta"].value, found["delta"].value) <= 0
    with np.errstate(divide="ignore"):  # the infinite value at v0 is what this case shows
        assert not np.all(np.isfinite(fit.surface_values(found, vcc, chi, line)))


@pytest.mark.parametrize("beta, delta, kept", [(1e-9, 1.0, True), (-1e-9, 1.0, False), (1.0, 0.0, False),
                                               (0.0, 1.0, False)])
def test_exponents_just_above_0_are_kept_and_at_or_below_0_are_not(beta, delta, kept):
    assert fit._rising(fit.TWO_PHASE)((0.1, beta, 1.0, delta, 1.0)) is kept
