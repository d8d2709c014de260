import json
import math

import pytest

from snipcell.study import runner, sizing
from snipcell.study.sizing import Candidate, SizingError

TODAY = runner.cell({"pull_up": (0.15, 0.13), "pull_down": (0.5, 0.13), "access": (0.3, 0.13)})
BOUNDS = sizing.limits()
GOOD = dict(hold_mv=400.0, read_mv=200.0, read06_mv=100.0, write_mv=300.0, write_vmin_mv=440.0,
            drv_tt_mv=150.0, leak_na=0.2, area_um2=4.5, fault_read_mv=200.0, fault_write_mv=300.0)
READ_CAUGHT, WRITE_CAUGHT = dict(fault_read_mv=119.9), dict(fault_write_mv=199.9)


def candidate(w=0.5, drv_full=None, spread=None, bbox=None, **figures):
    """A measured candidate with made-up figures, all at tt; no fault caught unless told."""
    values = dict(GOOD, **figures)
    cell = runner.cell({"pull_up": (0.15, 0.13), "pull_down": (w, 0.13), "access": (0.3, 0.13)})
    made = Candidate(cell, values["area_um2"], bbox_um2=values["area_um2"] + 1.5 if bbox is None else bbox)
    made.figures = dict(values, v_low_mv=max(values["write_vmin_mv"], values["drv_tt_mv"]))
    if drv_full is not None:
        made.final_v_low_mv = max(values["write_vmin_mv"], drv_full)
    made.worst_corner = {name: "tt" for name in values if name not in ("drv_tt_mv", "area_um2")}
    made.drv_full_mv, made.read_spread = drv_full, spread
    made.drv_full_corner = None if drv_full is None else "fs"
    return made


# LIMITS

def test_limits_come_from_the_specification():
    assert BOUNDS == sizing.Limits(hold_mv=250, read_mv=120, write_mv=200, drv_mv=500, area_um2=6, read06_mv=60,
                                   read_spread=0.1666, leak_na=1.0)


def test_missing_or_garbled_limits_fail(tmp_path):
    (tmp_path / "signoff").mkdir()
    with pytest.raises(SizingError, match="cannot read the limits"):
        sizing.limits(tmp_path)
    (tmp_path / "signoff" / "bitcell.limits.toml").write_text("[[spec]]\nname = 'hold_snm'\nmin = \n")
    with pytest.raises(SizingError, match="cannot read the limits"):
        sizing.limits(tmp_path)
    (tmp_path / "signoff" / "bitcell.limits.toml").write_text("[[spec]]\nname = 'hold_snm'\nmin = 250\n")
    (tmp_path / "signoff" / "array.limits.toml").write_text("[[spec]]\nname = 'retention_current'\nmax = 256\n")
    with pytest.raises(SizingError, match="no min for read_snm"):
        sizing.limits(tmp_path)


@pytest.mark.parametrize("figures, miss", [
    (dict(hold_mv=249.9), "hold_mv"),
    (dict(read_mv=119.9), "read_mv"),
    (dict(write_mv=199.9), "write_mv"),
    (dict(read06_mv=59.9), "read06_mv"),
    (dict(leak_na=1.001), "leak_na"),
    (dict(area_um2=6.001), "area_um2"),
    (dict(drv_tt_mv=500.1), "drv_tt_mv"),
    (dict(drv_full=500.1), "drv_full_mv"),
    (dict(spread=0.1667), "read sigma/mean"),
    (dict(write_vmin_mv=math.inf), "not written at 1.2 V"),
])
def test_a_candidate_just_past_a_limit_misses_it(figures, miss):
    found = sizing.shortfalls(candidate(**figures), BOUNDS)
    assert len(found) == 1 and found[0].startswith(miss)


def test_a_candidate_at_every_limit_meets_them():
    at = candidate(hold_mv=250, read_mv=120, write_mv=200, read06_mv=60, leak_na=1.0, area_um2=6, drv_tt_mv=500,
                   drv_full=500, spread=0.1666)
    assert sizing.shortfalls(at, BOUNDS) == []


# WORST CORNER

@pytest.mark.parametrize("values, greater_is_better, wanted", [
    ({"tt": 300.0, "sf": 250.0}, True, (250.0, "sf")),
    ({"sf": 250.0, "tt": 300.0}, True, (250.0, "sf")),
    ({"tt": 0.2, "ff": 0.9}, False, (0.9, "ff")),
    ({"ff": 0.9, "tt": 0.2}, False, (0.9, "ff")),
    ({"tt": 300.0, "fs": None}, True, (None, "fs")),
])
def test_worst_corner(values, greater_is_better, wanted):
    assert sizing.worst(values, greater_is_better) == wanted


def test_worst_of_nothing_fails():
    with pytest.raises(SizingError):
        sizing.worst({}, True)


# FRONT

@pytest.mark.parametrize("name", list(sizing.FIGURES))
def test_better_on_one_figure_beats_in_both_orders(name):
    plain = candidate(w=0.4)
    better = candidate(w=0.5)
    step = 1.0 if sizing.FIGURES[name] else -0.01
    better.figures[name] = plain.figures[name] + step
    assert sizing.beats(better, plain) and not sizing.beats(plain, better)
    assert sizing.front([plain, better]) == [better]
    assert sizing.front([better, plain]) == [better]


def test_a_trade_keeps_both_on_the_front_in_both_orders():
    small = candidate(w=0.4, area_um2=4.0, write_vmin_mv=460.0)
    low = candidate(w=0.5, area_um2=5.0, write_vmin_mv=420.0)
    assert sizing.front([small, low]) == [small, low]
    assert sizing.front([low, small]) == [low, small]


def test_equal_candidates_both_stay():
    first, second = candidate(w=0.4), candidate(w=0.5)
    assert sizing.front([first, second]) == [first, second]


def test_unmeasured_candidates_are_never_on_the_front():
    failed = candidate(w=0.4, hold_mv=999.0)
    failed.failed.append("hold_tt: ngspice exited with 1")
    refused = Candidate(runner.cell({"pull_up": (0.1, 0.13), "pull_down": (0.5, 0.13), "access": (0.3, 0.13)}),
                        refused="ValueError: w = 0.1 um is under the kit's least Activ width")
    plain = candidate(w=0.5)
    assert sizing.front([failed, refused, plain]) == [plain]


# PICK

@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("better, worse", [
    # 20 mV apart is no tie: the lower supply wins over more faults and a smaller cell
    (dict(drv_full=400.0), dict(drv_full=420.0, bbox=4.0, leak_na=0.1, **READ_CAUGHT, **WRITE_CAUGHT)),
    # closer than 20 mV: more faults caught first, then the bounding box, then the leakage
    (dict(drv_full=419.9, **WRITE_CAUGHT), dict(drv_full=400.0, bbox=4.0, leak_na=0.1)),
    (dict(drv_full=419.9, **READ_CAUGHT, **WRITE_CAUGHT), dict(drv_full=400.0, **READ_CAUGHT)),
    (dict(drv_full=410.0, bbox=5.9, leak_na=0.5), dict(drv_full=400.0, bbox=6.0, leak_na=0.1)),
    (dict(drv_full=410.0, leak_na=0.1), dict(drv_full=400.0, leak_na=0.2)),
    # the outline plays no part within the band; the bounding box does
    (dict(drv_full=400.0, area_um2=5.0, bbox=6.0), dict(drv_full=400.0, area_um2=4.0, bbox=6.1)),
])
def test_pick_in_both_orders(reverse, better, worse):
    chosen = [candidate(w=0.4, write_vmin_mv=300.0, **better), candidate(w=0.5, write_vmin_mv=300.0, **worse)]
    if reverse:
        chosen.reverse()
    best = sizing.pick(chosen, BOUNDS)
    assert best.size("pull_down") == (0.4, 0.13) and best.pick
    assert sum(c.pick for c in chosen) == 1


def test_a_finalist_whose_full_drv_misses_is_not_picked():
    lowest = candidate(w=0.4, write_vmin_mv=400.0, drv_full=500.1, **READ_CAUGHT)
    other = candidate(w=0.5, write_vmin_mv=460.0, drv_full=300.0)
    assert sizing.pick([lowest, other], BOUNDS) is other
    assert lowest.misses == ["drv_full_mv 500.1 > 500 (fs)"]
    assert sizing.pick([lowest], BOUNDS) is None


def test_a_finalist_without_its_full_drv_is_not_picked():
    assert sizing.pick([candidate(w=0.4, write_vmin_mv=400.0)], BOUNDS) is None


def test_faults_caught_just_past_each_limit():
    assert sizing.caught(candidate(fault_read_mv=120.0, fault_write_mv=200.0), BOUNDS) == []
    assert sizing.caught(candidate(**READ_CAUGHT), BOUNDS) == ["pull_down_cut_to_access_width"]
    assert sizing.caught(candidate(**WRITE_CAUGHT), BOUNDS) == ["access_length_tripled"]


def test_the_finalists_are_every_eligible_candidate_in_the_band():
    pool = [candidate(w=0.3 + 0.1 * k, write_vmin_mv=400.0 + 5 * k, area_um2=4.0 - 0.1 * k) for k in range(4)]
    edge = candidate(w=0.8, write_vmin_mv=419.9, area_um2=4.6, leak_na=0.3)  # beaten by the first; still a tie
    out = candidate(w=0.9, write_vmin_mv=420.0, area_um2=1.0)  # 20 mV above the lowest
    missing = candidate(w=1.0, write_vmin_mv=300.0, hold_mv=249.0, area_um2=3.0)  # lowest supply, misses hold
    chosen = sizing.finalists(pool + [edge, out, missing], BOUNDS)
    assert [c.figures["write_vmin_mv"] for c in chosen] == [400.0, 405.0, 410.0, 415.0, 419.9]
    assert not edge.front and edge.finalist and not out.finalist and not missing.finalist
    assert missing.misses and not missing.caught


def test_no_eligible_candidate_gives_no_finalist():
    assert sizing.finalists([candidate(hold_mv=249.0)], BOUNDS) == []


# FIGURES FROM THE RUNS

def results_for(cell, value, reason=None, skip=None):
    """Made-up results of every screen job of a cell: each figure from value(job)."""
    found = {}
    for job in sizing.screen_jobs(cell):
        if job.key == skip:
            continue
        figures = value(job)
        found[job.key] = (None, reason) if reason and job.kind == "write" else (figures, None)
    return found


def made_up(job):
    shift = {"tt": 0.0, "ss": 10.0, "ff": -10.0, "sf": 20.0, "fs": -20.0}[job.corner]
    if job.kind == "hold":
        return {"snm_mv": 450.0 + shift}
    if job.kind == "read":
        return {"snm_mv": 200.0 + shift, "walk": [[1.2, 200.0 + shift], [0.6, 100.0 - shift]]}
    if job.kind == "write":
        return {"margin_mv": 300.0 + shift}
    if job.kind == "write_walk":
        return {"lowest_mv": 400.0 + shift, "ends": "not written"}
    if job.kind == "leak":
        return {"current_na": 0.1 + shift / 100}
    return {"drv_mv": 100.0 + job.seed}


def test_collect_takes_the_worst_corner_of_each_figure():
    found = sizing.collect(Candidate(TODAY, 4.4157), results_for(TODAY, made_up))
    assert found.measured
    figures, corner = found.figures, found.worst_corner
    assert (figures["hold_mv"], corner["hold_mv"]) == (430.0, "fs")
    assert (figures["read06_mv"], corner["read06_mv"]) == (80.0, "sf")
    assert (figures["write_vmin_mv"], corner["write_vmin_mv"]) == (420.0, "sf")
    assert (figures["leak_na"], corner["leak_na"]) == (pytest.approx(0.3), "sf")
    assert figures["drv_tt_mv"] == 100.0 + max(sizing.SCREEN_SEEDS)
    assert figures["v_low_mv"] == 420.0


def test_a_failed_or_missing_run_leaves_the_candidate_unmeasured():
    failed = sizing.collect(Candidate(TODAY, 4.4157), results_for(TODAY, made_up, reason="ngspice exited with 1"))
    assert not failed.measured and any("ngspice exited with 1" in reason for reason in failed.failed)
    missing = sizing.screen_jobs(TODAY)[0].key
    lost = sizing.collect(Candidate(TODAY, 4.4157), results_for(TODAY, made_up, skip=missing))
    assert not lost.measured and any("no result" in reason for reason in lost.failed)


def test_a_read_walk_that_does_not_reach_0v6_fails():
    def short(job):
        figures = made_up(job)
        if job.kind == "read" and job.supply == sizing.LOW_SUPPLY:
            figures["walk"] = figures["walk"][:1]
        return figures

    found = sizing.collect(Candidate(TODAY, 4.4157), results_for(TODAY, short))
    assert not found.measured and "the read walk runs from 1.2 to 1.2 V" in found.failed[0]


def test_spread():
    assert sizing.spread([1.0, 3.0]) == pytest.approx(math.sqrt(2.0) / 2.0)
    with pytest.raises(SizingError):
        sizing.spread([1.0])
    with pytest.raises(SizingError):
        sizing.spread([-1.0, 0.5])


# REFUSED SIZES AND THE TABLE

def test_the_generator_refuses_a_size_with_its_reason():
    area, box, reason = sizing.drawn(runner.cell({"pull_up": (0.1, 0.13), "pull_down": (0.5, 0.13), "access": (0.3, 0.13)}))
    assert area is None and box is None and "least Activ width" in reason
    area, box, reason = sizing.drawn(TODAY)
    assert area == pytest.approx(1.23 * 3.59) and reason is None
    assert box == pytest.approx(5.9517, abs=1e-4)  # 1.53 by 3.89 um: the shared edge shapes pass the outline


def test_every_grid_candidate_has_a_line_in_the_table(tmp_path):
    refused = Candidate(runner.cell({"pull_up": (0.1, 0.13), "pull_down": (0.5, 0.13), "access": (0.3, 0.13)}),
                        refused="ValueError: w = 0.1 um is under the kit's least Activ width Act.a = 0.15 um")
    found = sizing.collect(Candidate(TODAY, 4.4157), results_for(TODAY, made_up))
    sizing.write_csv([refused, found], tmp_path / "sizing.csv", "generated by a test")
    lines = (tmp_path / "sizing.csv").read_text().splitlines()
    assert lines[0] == "# generated by a test"
    assert len(lines) == 4
    assert "least Activ width" in lines[2]
    with pytest.raises(SizingError, match="no grid 'nokit'"):
        sizing.grid(["nokit"])


def sizes_in(cells, role):
    return sorted({(w, l) for cell in cells for name, w, l in cell if name == role})


def test_the_grids_hold_each_cell_once():
    assert len(sizing.grid(["widths"])) == 216 and len(sizing.grid(["lengths"])) == 112
    pullups = [cell for _, cell in sizing.grid(["pullups"])]
    assert len(pullups) == 144
    assert sizes_in(pullups, "pull_up") == sorted((w, l) for w in (0.15, 0.2, 0.3)
                                                  for l in (0.13, 0.2, 0.26, 0.3, 0.35, 0.4))
    assert sizes_in(pullups, "pull_down") == [(0.4, 0.2), (0.5, 0.2), (0.6, 0.2), (0.8, 0.2)]
    assert sizes_in(pullups, "access") == [(0.3, 0.13), (0.3, 0.2)]

    # the 16 cells that the second and third grids share count in the second, which comes first
    every = sizing.grid()
    assert len(every) == 456 and len({cell for _, cell in every}) == 456
    counts = {name: sum(grid == name for grid, _ in every) for name in sizing.GRIDS}
    assert counts == {"widths": 216, "lengths": 112, "pullups": 128}
    shared = runner.cell({"pull_up": (0.3, 0.13), "pull_down": (0.4, 0.2), "access": (0.3, 0.2)})
    assert dict((cell, grid) for grid, cell in every)[shared] == "lengths"
    assert dict((cell, grid) for grid, cell in sizing.grid(["pullups", "lengths"]))[shared] == "pullups"


def test_the_faults_edit_one_size_each():
    cut = dict((role, (w, l)) for role, w, l in sizing.faulted(TODAY, "pull_down_cut_to_access_width"))
    assert cut == {"pull_up": (0.15, 0.13), "pull_down": (0.3, 0.13), "access": (0.3, 0.13)}
    tripled = dict((role, (w, l)) for role, w, l in sizing.faulted(TODAY, "access_length_tripled"))
    assert tripled == {"pull_up": (0.15, 0.13), "pull_down": (0.5, 0.13), "access": (0.3, 0.39)}
    with pytest.raises(SizingError):
        sizing.faulted(TODAY, "nokit")


def test_results_replace_only_the_generated_part(tmp_path):
    path = tmp_path / "sizing.md"
    path.write_text(f"# Bitcell sizing\n\nMerit text.\n\n{sizing.MARKER}\n\nold results\n")
    sizing.write_results(path, f"{sizing.MARKER}\n\nnew results\n")
    assert path.read_text() == f"# Bitcell sizing\n\nMerit text.\n\n{sizing.MARKER}\n\nnew results\n"
    with pytest.raises(runner.StudyError, match="cannot read"):
        sizing.write_results(tmp_path / "absent.md", "text")
    path.write_text("# Bitcell sizing\n")
    with pytest.raises(runner.StudyError, match="no line"):
        sizing.write_results(path, "text")


def test_results_name_the_pick_the_band_and_the_faults_caught():
    best = candidate(w=0.4, write_vmin_mv=300.0, drv_full=410.0, fault_read_mv=200.0, fault_write_mv=150.0)
    tied = candidate(w=0.6, write_vmin_mv=300.0, drv_full=400.0, bbox=5.0)
    other = candidate(w=0.5, write_vmin_mv=460.0, fault_read_mv=100.0, fault_write_mv=300.0)
    best.grid, tied.grid, other.grid = "widths", "widths", "lengths"
    chosen = sizing.finalists([best, tied, other], BOUNDS)
    assert chosen == [best, tied]
    assert sizing.pick(chosen, BOUNDS) is best
    text = sizing.results_section([best, tied, other], chosen, best, "a run", BOUNDS)
    assert "Grids: widths 2; lengths 1." in text
    assert "Pick: 0.15/0.13 / 0.4/0.13 / 0.3/0.13." in text
    assert "(400.0 to below 420.0 mV)" in text
    assert "1. 0.15/0.13 / 0.4/0.13 / 0.3/0.13: 410.0 mV, faults caught: access_length_tripled" in text
    assert "2. 0.15/0.13 / 0.6/0.13 / 0.3/0.13: 400.0 mV, faults caught: none, bounding box 5.000 um2" in text
    assert ("grid lengths: caught on 1 of 1 candidates, 1 of them meeting every limit. The lowest faulty read SNM is "
            "100.0 mV (tt) on 0.15/0.13 / 0.5/0.13 / 0.3/0.13, which meets every limit; working supply 460.0 mV at the "
            "screen against the pick's 300.0") in text
    assert "grid widths: caught on 0 of 2 candidates" in text
    assert "on the pick: 150.0 mV (tt)." in text


def test_results_say_what_a_candidate_misses():
    best = candidate(w=0.4, write_vmin_mv=300.0, drv_full=410.0)
    short = candidate(w=0.5, hold_mv=249.0, fault_read_mv=100.0)
    chosen = sizing.finalists([best, short], BOUNDS)
    sizing.pick(chosen, BOUNDS)
    text = sizing.results_section([best, short], chosen, best, "a run", BOUNDS)
    assert "on 0.15/0.13 / 0.5/0.13 / 0.3/0.13, which misses hold_mv 249.0 < 250 (tt)." in text
    assert "caught on 1 of 2 candidates, 0 of them meeting every limit" in text


def test_a_missing_write_walk_leaves_the_candidate_unmeasured():
    walk = runner.Job("write_walk", TODAY, "sf").key
    lost = sizing.collect(Candidate(TODAY, 4.4157), results_for(TODAY, made_up, skip=walk))
    assert not lost.measured and f"{walk}: no result" in lost.failed


# THE FAULT CATCHERS

def threshold(at):
    """written() of a made-up cell that is written from AT[name] volts up; the points asked are kept."""
    asked = []

    def written(points):
        asked.extend(points)
        return {(name, supply): supply >= at[name] for name, supply in points}
    return written, asked


def test_bisection_by_hand():
    written, asked = threshold({"fs": 0.1437, "tt": 0.1301})
    found = sizing.bisect_written({"fs": (0.14, 0.16), "tt": (0.12, 0.14)}, written)
    # 20 mV halved five times is 0.625 mV: 0.15, 0.145 and 0.14375 written at fs, 0.1425 and 0.143125 not
    assert found["fs"] == pytest.approx((0.143125, 0.14375), abs=1e-9)
    # at tt 0.13 is not written, 0.135, 0.1325, 0.13125 and 0.130625 are
    assert found["tt"] == pytest.approx((0.13, 0.130625), abs=1e-9)
    assert len(asked) == 2 * (2 + 5)


def test_a_bracket_at_the_resolution_is_not_narrowed_and_just_past_it_is():
    written, asked = threshold({"tt": 0.1305})
    assert sizing.bisect_written({"tt": (0.13, 0.131)}, written) == {"tt": (0.13, 0.131)}
    assert len(asked) == 2
    written, asked = threshold({"tt": 0.1305})
    assert sizing.bisect_written({"tt": (0.13, 0.13101)}, written)["tt"] == pytest.approx((0.13, 0.130505))
    assert len(asked) == 3


@pytest.mark.parametrize("bracket, at, message", [
    ((0.14, 0.16), 0.17, "the bracket's top, 0.16 V, is not written"),
    ((0.14, 0.16), 0.13, "the bracket's foot, 0.14 V, is written"),
    ((0.16, 0.14), 0.15, "no bracket from 0.16 to 0.14 V"),
    ((0.0, 0.14), 0.1, "no bracket from 0 to 0.14 V"),
])
def test_a_bracket_that_is_none_fails(bracket, at, message):
    written, _ = threshold({"fs": at})
    with pytest.raises(SizingError, match=message):
        sizing.bisect_written({"fs": bracket}, written)


@pytest.mark.parametrize("answer", [lambda points: {}, lambda points: {point: None for point in points},
                                    lambda points: {point: "written" for point in points}])
def test_a_missing_or_garbled_answer_fails(answer):
    with pytest.raises(SizingError, match="no answer, written or not, at"):
        sizing.bisect_written({"fs": (0.14, 0.16)}, answer)


def walked(lowest):
    """A candidate whose write walk ends at LOWEST mV at each corner."""
    made = candidate()
    made.corners = {("write_vmin_mv", corner): value for corner, value in lowest.items()}
    return made


def test_the_write_vmin_bisects_each_corner_below_its_walk():
    lowest = {"tt": 140.0, "ss": 160.0, "ff": 120.0, "sf": 180.0, "fs": 140.0}
    written, _ = threshold({corner: value / 1000 - 0.0103 for corner, value in lowest.items()})
    found = sizing.write_vmin(walked(lowest), written)
    for corner, value in lowest.items():
        low, high = found[corner]
        assert low < value / 1000 - 0.0103 <= high and high - low <= 0.001


@pytest.mark.parametrize("value", [None, math.inf])
def test_a_write_vmin_without_a_walk_fails(value):
    lowest = {"tt": 140.0, "ss": 160.0, "ff": 120.0, "sf": value, "fs": 140.0}
    with pytest.raises(SizingError, match="no write walk to bisect at sf"):
        sizing.write_vmin(walked(lowest), threshold({})[0])


@pytest.mark.parametrize("reverse", [False, True])
def test_each_fault_has_its_first_catcher_by_the_screen_outside_the_finalists(reverse):
    near = candidate(w=0.4, write_vmin_mv=160.0, area_um2=4.6, **READ_CAUGHT)
    far = candidate(w=0.5, write_vmin_mv=180.0, area_um2=4.0, **READ_CAUGHT)
    smaller = candidate(w=0.6, write_vmin_mv=160.0, area_um2=4.4, **WRITE_CAUGHT)
    larger = candidate(w=0.7, write_vmin_mv=160.0, area_um2=4.5, **WRITE_CAUGHT)
    finalist = candidate(w=0.8, write_vmin_mv=140.0, area_um2=4.0, **READ_CAUGHT, **WRITE_CAUGHT)
    short = candidate(w=0.9, write_vmin_mv=140.0, area_um2=4.0, hold_mv=249.0, **READ_CAUGHT, **WRITE_CAUGHT)
    finalist.finalist = True
    pool = [near, far, smaller, larger, finalist, short]
    if reverse:
        pool.reverse()
    assert sizing.catchers(pool, BOUNDS) == {"pull_down_cut_to_access_width": near, "access_length_tripled": smaller}
    assert sizing.catchers([finalist, short], BOUNDS) == {}


@pytest.mark.parametrize("reverse", [False, True])
def test_the_catchers_table_gives_the_worst_corner_of_the_bisection(reverse):
    made = candidate(drv_full=190.4)
    made.figures["write_vmin_mv"] = 160.0
    zeros = [("fs", (0.1531, 0.1537)), ("sf", (0.1462, 0.1468))]
    if reverse:
        zeros.reverse()
    text = sizing.catcher_lines([("access_length_tripled", made)], {"access_length_tripled": dict(zeros)}, "a run")
    assert text.startswith(sizing.CATCHERS)
    assert "Run: a run." in text
    assert ("| access_length_tripled | 0.15/0.13 / 0.5/0.13 / 0.3/0.13 | 200.0 tt | 300.0 tt | 160 tt | 153.7 fs | "
            "190.4 fs | 190.4 | 0.200 tt |") in text


@pytest.mark.parametrize("reverse", [False, True])
def test_the_catchers_under_a_grid_follow_the_screen_even_after_a_full_drv(reverse):
    best = candidate(w=0.4, write_vmin_mv=140.0, drv_tt_mv=100.0, drv_full=190.0)
    first = candidate(w=0.5, write_vmin_mv=160.0, drv_tt_mv=100.0, drv_full=210.0, **READ_CAUGHT)  # its full DRV was taken
    second = candidate(w=0.6, write_vmin_mv=180.0, drv_tt_mv=100.0, **READ_CAUGHT)
    pool = [best, first, second] if not reverse else [second, first, best]
    chosen = sizing.finalists(pool, BOUNDS)
    assert chosen == [best] and sizing.pick(chosen, BOUNDS) is best
    text = sizing.results_section(pool, chosen, best, "a run", BOUNDS)
    one = text.index("caught at 119.9 mV (tt) on 0.15/0.13 / 0.5/0.13")
    two = text.index("caught at 119.9 mV (tt) on 0.15/0.13 / 0.6/0.13")
    assert one < two
    assert "working supply 210.0 mV with the full DRV against the pick's 190.0" in text[one:two]


def test_the_catchers_table_written_twice_is_written_once(tmp_path):
    made = candidate(drv_full=190.4)
    path = tmp_path / "sizing.md"
    path.write_text(f"## Faults\n\n{sizing.CATCHERS}\n\nold table\n\n{sizing.CATCHERS_END}\n\n{sizing.MARKER}\n")
    for _ in range(2):
        text = sizing.catcher_lines([("pick", made)], {"pick": {"fs": (0.1356, 0.1362)}}, "a run")
        runner.write_section(path, text, sizing.CATCHERS, sizing.CATCHERS_END)
    written = path.read_text()
    assert written.count(sizing.CATCHERS_END) == 1 and "old table" not in written
    assert written.endswith(f"| 0.200 tt |\n\n{sizing.CATCHERS_END}\n\n{sizing.MARKER}\n")


def fake_runs(drv_mv, thresholds):
    """runner.run for catcher_runs: every drv at drv_mv, every read near 200 mV, and each
    cell written from its threshold in volts up."""
    def run(jobs, out, texts, workers=None, progress=None):
        found = {}
        for job in jobs:
            if job.kind == "drv":
                found[job.key] = ({"drv_mv": drv_mv}, None) if drv_mv is not None else (None, "no DRV")
            elif job.kind == "read":
                found[job.key] = ({"snm_mv": 200.0 + job.seed / 10}, None)
            else:
                found[job.key] = ({"held": True, "written": job.supply >= thresholds[job.cell]}, None)
        return found
    return run


def caught_pair():
    best = candidate(w=0.4, write_vmin_mv=140.0, drv_tt_mv=100.0, drv_full=190.0)
    best.finalist = True
    near = candidate(w=0.5, write_vmin_mv=160.0, drv_tt_mv=100.0, **READ_CAUGHT)
    for made in (best, near):
        value = made.figures["write_vmin_mv"]
        made.corners = {("write_vmin_mv", corner): value for corner in sizing.CORNERS}
    return best, near


def test_catcher_runs_take_the_full_drv_and_bisect(monkeypatch, tmp_path):
    best, near = caught_pair()
    monkeypatch.setattr(sizing.runner, "run", fake_runs(500.1, {best.cell: 0.1337, near.cell: 0.1537}))
    rows, bisected, asked = sizing.catcher_runs([best, near], best, BOUNDS, tmp_path, {}, 1)
    assert rows == [("pick", best), ("pull_down_cut_to_access_width", near)]
    assert near.drv_full_mv == 500.1 and near.misses == ["drv_full_mv 500.1 > 500 (tt)"]
    low, high = bisected["pull_down_cut_to_access_width"]["fs"]
    assert low < 0.1537 <= high <= 0.16 and high - low <= 0.001
    low, high = bisected["pick"]["tt"]
    assert low < 0.1337 <= high <= 0.14 and high - low <= 0.001
    assert len(asked) == len(sizing.final_jobs(near.cell)) + 2 * 5 * (2 + 5)


def test_catcher_runs_fail_when_a_full_drv_fails(monkeypatch, tmp_path):
    best, near = caught_pair()
    monkeypatch.setattr(sizing.runner, "run", fake_runs(None, {best.cell: 0.1337, near.cell: 0.1537}))
    with pytest.raises(SizingError, match="the full DRV failed"):
        sizing.catcher_runs([best, near], best, BOUNDS, tmp_path, {}, 1)
