import math
import shutil
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

import benchrun
from snipcell.measure import drv, snm
from snipcell.measure.post import MeasureError

ROOT2 = math.sqrt(2.0)
STEPS_PER_SUPPLY = 200  # the bench's grid of q - qb: steps of VDD/200 from -1.02 VDD to 1.02 VDD


# MADE-UP RUNS
# A made-up butterfly has its gap d(u) between the two curves, along the diagonal, laid
# out by hand as straight pieces on the bench's grid: crossings at u = -Z, 0 and Z (stable,
# unstable, stable) and a lobe peak of A on each side, on a grid point. Each curve takes
# half of the gap, so the SNM is A / sqrt(2) by hand. Slopes of d stay under 2, so both
# curves still fall and their forced nodes rise.

def grid(supply):
    span = 1.02 * supply
    count = int(round(2 * span / (supply / STEPS_PER_SUPPLY)))
    return np.linspace(-span, span, count + 1) / ROOT2  # u = (q - qb) / sqrt(2)


def nearest(u, at):
    return float(u[np.argmin(np.abs(u - at))])


def gap(u, supply, snm_value, monostable=False, five=False):
    end = float(u[-1])
    if monostable:
        return np.interp(u, [-end, end], [-0.2 * supply, 0.2 * supply])
    peak = snm_value * ROOT2
    zero = 0.7 * supply
    knots = [(-end, -0.02 * supply), (-zero, 0.0), (nearest(u, -zero / 2), peak), (0.0, 0.0),
             (nearest(u, zero / 2), -peak), (zero, 0.0), (end, 0.02 * supply)]
    if five:  # a third stable crossing inside the upper lobe, with gentle slopes
        peak = 0.05 * supply
        knots = [(-end, -0.02 * supply), (-zero, 0.0), (-0.5 * zero, peak), (-0.3 * zero, -peak),
                 (-0.1 * zero, peak), (0.0, 0.0), (0.5 * zero, -peak), (zero, 0.0), (end, 0.02 * supply)]
    places, values = zip(*knots)
    return np.interp(u, places, values)


def curves(supply, d):
    u = grid(supply)
    middle = 0.5 * supply * ROOT2  # the diagonal q + qb = VDD
    first, second = middle + d / 2, middle - d / 2
    return [((u + w) / ROOT2, (w - u) / ROOT2) for w in (first, second)]


def write_curve(path, q, qb, supply):
    lines = [" ".join(("v-sweep",) + drv.CURVE_HEADER)]
    lines += [f"{a - b:.9e} {a:.9e} {b:.9e} {supply:.9e}" for a, b in zip(q, qb)]
    path.write_text("\n".join(lines) + "\n")


def bisection(snm_of):
    """The supplies that the bench visits for a given SNM against supply, as the deck does."""
    supplies = [drv.TOP, drv.BOTTOM]
    if snm_of(drv.TOP) < drv.TARGET or snm_of(drv.BOTTOM) >= drv.TARGET:
        return supplies
    high, low = drv.TOP, drv.BOTTOM
    while high - low > drv.RESOLUTION:
        supply = (high + low) / 2
        supplies.append(supply)
        if snm_of(supply) >= drv.TARGET:
            high = supply
        else:
            low = supply
    return supplies


def made_up_run(folder, snm_of, supplies=None, shape=None, printed=None):
    """Files as the bench writes them, for the SNM against supply snm_of (V)."""
    folder.mkdir(parents=True, exist_ok=True)
    supplies = bisection(snm_of) if supplies is None else supplies
    lines = [" ".join(drv.STEPS_HEADER)]
    for k, supply in enumerate(supplies):
        value = snm_of(supply)
        kind = (shape or {}).get(k, "monostable" if value == 0 else "bistable")
        d = gap(grid(supply), supply, value, monostable=kind == "monostable", five=kind == "five")
        for node, (q, qb) in zip(("q", "qb"), curves(supply, d)):
            if node == "qb":
                write_curve(folder / f"drv_qb_{k}", q, qb, supply)
            else:
                write_curve(folder / f"drv_q_{k}", q, qb, supply)
        shown = value if printed is None else printed(k, value)
        stable = {"monostable": 1, "five": 3}.get(kind, 2)
        lines.append(f"{k} {supply:.6g} {shown * 1e3:.6g} {stable}")
    (folder / drv.STEPS).write_text("\n".join(lines) + "\n")
    return folder


def linear(slope, zero):
    """SNM rising with slope from 0 at supply zero (V), 0 below."""
    return lambda supply: max(0.0, slope * (supply - zero))


def test_made_up_butterfly_reads_its_snm_by_hand():
    for supply, value in [(1.2, 0.019), (1.2, 0.44), (0.05, 0.021), (0.05, 0.019), (0.3, 0.08)]:
        d = gap(grid(supply), supply, value)
        first, second = curves(supply, d)
        result = snm.measure(snm.Butterfly(snm.Curve.of(*first), snm.Curve.of(second[1][::-1], second[0][::-1])))
        assert result.stable_points == 2
        assert result.snm == pytest.approx(value, abs=1e-9)


# THE POST SCRIPT ON MADE-UP RUNS

def test_drv_is_the_lowest_supply_holding_20_mv(tmp_path, capsys):
    # SNM = 0.4 (VDD - 0.1 V) reaches 20 mV at 0.15 V by hand.
    folder = made_up_run(tmp_path, linear(0.4, 0.1))
    result = drv.measure(folder)

    assert len(result.steps) == 13
    assert 0.150 <= result.drv <= 0.151
    assert result.drv - result.below <= 0.001
    assert result.snm_at_drv == pytest.approx(0.4 * (result.drv - 0.1), abs=1e-8)
    assert drv.main([str(folder)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["drv_mv"]) == pytest.approx(result.drv * 1e3, abs=1e-3)
    assert int(printed["steps"]) == 13


@pytest.mark.parametrize("snm_of, message", [
    (lambda supply: 0.019 if supply == drv.TOP else 0.0, "bracket's top"),
    (lambda supply: 0.021 if supply == drv.BOTTOM else 0.1 * supply + 0.02, "bracket's bottom"),
])
def test_bracket_end_on_the_wrong_side_fails(tmp_path, capsys, snm_of, message):
    folder = made_up_run(tmp_path, snm_of)
    assert len(drv.read_steps(folder)) == 2
    with pytest.raises(MeasureError, match=message):
        drv.measure(folder)
    assert drv.main([str(folder)]) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("snm_of, low, high", [
    # 21 mV at the top and 0 below 1.19 V: the DRV lies just under the top.
    (lambda supply: 0.021 if supply >= 1.19 else 0.0, 1.19, 1.2),
    # 19 mV at the bottom, rising 0.3 mV a mV: 20 mV at 0.0533 V.
    (lambda supply: 0.019 + 0.3 * (supply - drv.BOTTOM), 0.0533, 0.0544),
])
def test_bracket_end_just_inside_is_measured(tmp_path, snm_of, low, high):
    result = drv.measure(made_up_run(tmp_path, snm_of))
    assert low <= result.drv <= high


def test_deck_and_routine_must_agree(tmp_path):
    good = made_up_run(tmp_path / "good", linear(0.4, 0.1), printed=lambda k, value: value + 0.9e-5)
    drv.measure(good)
    bad = made_up_run(tmp_path / "bad", linear(0.4, 0.1),
                      printed=lambda k, value: value + (1.1e-5 if k == 5 else 0.0))
    with pytest.raises(MeasureError, match="step 5 .* the deck found"):
        drv.measure(bad)


def test_stable_count_must_agree(tmp_path):
    folder = made_up_run(tmp_path, linear(0.4, 0.1))
    steps = folder / drv.STEPS
    lines = steps.read_text().splitlines()
    lines[3] = lines[3].rsplit(" ", 1)[0] + " 1"
    steps.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="step 2 .* with 1 stable"):
        drv.measure(folder)


def test_three_stable_crossings_fail(tmp_path):
    folder = made_up_run(tmp_path, linear(0.4, 0.1), shape={4: "five"})
    with pytest.raises(MeasureError, match="step 4 .* 3 stable crossings"):
        drv.measure(folder)


def test_snm_rising_as_the_supply_falls_fails(tmp_path):
    # 30 mV at 0.6 V and under 20 mV at 0.8 V
    snm_of = lambda supply: 0.03 if supply == 0.6 else (0.0 if supply == drv.BOTTOM else 0.01 if supply == 0.8 else 0.3)
    folder = made_up_run(tmp_path, snm_of, supplies=[drv.TOP, drv.BOTTOM, 0.8, 0.6])
    with pytest.raises(MeasureError, match="does not fall with the supply"):
        drv.measure(folder)


@pytest.mark.parametrize("width, passes", [(0.001, True), (0.00101, False)])
def test_bisection_width_just_past_1_mv(tmp_path, width, passes):
    high = 0.2
    snm_of = lambda supply: 0.0 if supply < high - 1e-9 else 0.3 * supply
    folder = made_up_run(tmp_path, snm_of, supplies=[drv.TOP, drv.BOTTOM, high, high - width])
    if passes:
        assert drv.measure(folder).drv == pytest.approx(high, abs=1e-9)
    else:
        with pytest.raises(MeasureError, match="wide"):
            drv.measure(folder)


@pytest.mark.parametrize("middle", [[0.3, 0.2005, 0.2, 0.1995], [0.1995, 0.2, 0.2005, 0.3]])
def test_lowest_holding_and_highest_lost_supply_in_either_order(tmp_path, middle):
    snm_of = lambda supply: 0.0 if supply < 0.2 - 1e-9 else 0.3 * supply
    folder = made_up_run(tmp_path, snm_of, supplies=[drv.TOP, drv.BOTTOM] + middle)
    result = drv.measure(folder)
    assert result.drv == pytest.approx(0.2, abs=1e-9)
    assert result.below == pytest.approx(0.1995, abs=1e-9)


def test_steps_must_start_at_the_bracket_ends(tmp_path):
    folder = made_up_run(tmp_path, linear(0.4, 0.1), supplies=[1.1, drv.BOTTOM, 0.6])
    with pytest.raises(MeasureError, match="bracket's ends"):
        drv.measure(folder)


@pytest.mark.parametrize("damage, message", [
    (lambda folder: (folder / drv.STEPS).unlink(), "cannot read the steps"),
    (lambda folder: (folder / "drv_qb_3").unlink(), "drv_qb_3: cannot read"),
    (lambda folder: (folder / drv.STEPS).write_text("k supply snm stable\n"), "first line"),
    (lambda folder: (folder / drv.STEPS).write_text(
        (folder / drv.STEPS).read_text() + "13 0.15 x 2\n"), "not a number"),
    (lambda folder: (folder / drv.STEPS).write_text(
        (folder / drv.STEPS).read_text() + "13 0.15 20\n"), "3 fields"),
    (lambda folder: (folder / drv.STEPS).write_text(
        (folder / drv.STEPS).read_text().replace("\n5 ", "\n7 ")), "numbered"),
    (lambda folder: (folder / drv.STEPS).write_text(
        "\n".join((folder / drv.STEPS).read_text().splitlines()[:2]) + "\n"), "1 steps"),
    (lambda folder: (folder / "drv_q_2").write_text(
        (folder / "drv_q_2").read_text() + "0 0.5 nan 0.625\n"), "not a number"),
    (lambda folder: (folder / "drv_q_2").write_text(
        (folder / "drv_q_2").read_text().replace("v(vdd)", "v(vss)")), "header"),
])
def test_missing_or_garbled_output_fails(tmp_path, capsys, damage, message):
    folder = made_up_run(tmp_path, linear(0.4, 0.1))
    damage(folder)
    with pytest.raises(MeasureError, match=message):
        drv.measure(folder)
    assert drv.main([str(folder)]) == 1
    assert capsys.readouterr().out == ""


def test_supply_unlike_the_decks_line_fails(tmp_path):
    folder = made_up_run(tmp_path, linear(0.4, 0.1))
    steps = folder / drv.STEPS
    steps.write_text(steps.read_text().replace("\n2 0.625 ", "\n2 0.626 "))
    with pytest.raises(MeasureError, match="gives the supply"):
        drv.measure(folder)


def test_sweep_short_of_the_rails_fails(tmp_path):
    folder = made_up_run(tmp_path, linear(0.4, 0.1))
    path = folder / "drv_q_2"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:1] + lines[20:-20]) + "\n")
    with pytest.raises(MeasureError, match="not across"):
        drv.measure(folder)


def test_missing_folder_fails(tmp_path, capsys, monkeypatch):
    assert drv.main([str(tmp_path / "absent")]) == 1
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert drv.main([]) == 2
    assert capsys.readouterr().out == ""


# THE BENCH AGAINST A STEPPED SEARCH
# On three mismatch samples, the bench's bisection must give the DRV of a stepped search
# within 2 mV. The stepped search takes the hold bench's circuit (q forced from 0 to VDD,
# then qb) with 400-point sweeps, walks down from 1.2 V in 20 mV steps (as the hold bench
# does) and follows the data states with snipcell.measure.snm, and then steps by 1 mV
# through the last 20 mV above the first supply under 20 mV. It shares neither the grid,
# nor the forcing, nor the SNM code with the bench's deck. The hold bench itself is then
# run at the first sample's DRV.

SAMPLES = [("tt", 1), ("sf", 2), ("fs", 3)]


def walk(folder, corner, seed, high, low, step):
    """Hold SNM at high, high - step, ... down to low, with the data states followed."""
    before, rest = benchrun.deck("hold").split(".control", 1)
    after = rest.split(".endc\n", 1)[1]
    control = benchrun.walk_control(f"{high:.4f}", f"{step:.4f}", 400)
    benchrun.run("hold", folder, corner, supply=round(low, 4), seed=seed, body=before + control + after)
    return [(result.supply, result.snm) for result in snm.follow(snm.read_walk(folder))]


def stepped_drv(folder, corner, seed):
    coarse = walk(folder / "coarse", corner, seed, drv.TOP, 0.06, 0.02)
    below = next(index for index, (_, value) in enumerate(coarse) if value < drv.TARGET)
    top = coarse[below - 1][0]
    assert all(value >= drv.TARGET for _, value in coarse[:below])
    fine = walk(folder / "fine", corner, seed, top - 0.001, top - 0.019, 0.001)
    lowest = top
    for supply, value in fine:
        if value < drv.TARGET:
            break
        lowest = supply
    return lowest


def cross_check(root, corner, seed, hold_at_drv):
    folder = root / f"{corner}_{seed}"
    benchrun.run("drv", folder / "bench", corner, seed=seed)
    bench = drv.measure(folder / "bench")
    held = None
    if hold_at_drv:
        benchrun.run("hold", folder / "hold_at_drv", corner, supply=round(bench.drv, 6), seed=seed)
        held = snm.follow(snm.read_walk(folder / "hold_at_drv"))[-1].snm
    return bench, stepped_drv(folder, corner, seed), held


@pytest.fixture(scope="module")
def cross_checks(tmp_path_factory):
    root = tmp_path_factory.mktemp("drv_cross_check")
    with ThreadPoolExecutor(max_workers=2) as pool:
        found = list(pool.map(lambda sample: cross_check(root, *sample, sample == SAMPLES[0]), SAMPLES))
    yield dict(zip(SAMPLES, found))
    shutil.rmtree(root, ignore_errors=True)


@pytest.mark.xdist_group("drv_cross_checks")
@pytest.mark.parametrize("sample", SAMPLES)
def test_bisection_matches_stepped_search(cross_checks, sample):
    bench, stepped, _ = cross_checks[sample]
    assert drv.BOTTOM < bench.drv < drv.TOP
    assert abs(bench.drv - stepped) <= 0.002, f"bisection {bench.drv * 1e3:.1f} mV, stepped {stepped * 1e3:.1f} mV"


@pytest.mark.xdist_group("drv_cross_checks")
def test_hold_bench_at_the_drv_gives_20_mv(cross_checks):
    bench, _, held = cross_checks[SAMPLES[0]]
    lowest_lost = max((step for step in bench.steps if step.snm < drv.TARGET), key=lambda step: step.supply)
    # The bisection's tolerance: the SNM moves by at most this across its last 1 mV.
    tolerance = bench.snm_at_drv - lowest_lost.snm
    assert 0 < tolerance < 0.001
    assert drv.TARGET - 1e-4 <= held <= drv.TARGET + tolerance + 1e-4
    assert held == pytest.approx(bench.snm_at_drv, abs=1e-4)
