import math
import re

import numpy as np
import pytest

from snipcell import spice
from snipcell.measure.post import MeasureError
from snipcell.study import fit, spread, sweep
from snipcell.study.fit import FitError
from snipcell.study.runner import StudyError


@pytest.fixture(scope="module")
def texts():
    return sweep.texts()


# SAMPLER

def test_a_seed_gives_the_same_draws_and_another_seed_others():
    law = spread.level(60)
    assert np.array_equal(law.draws(20), law.draws(20))
    assert np.array_equal(law.draws(20)[:5], law.draws(5))
    assert not np.allclose(law.draws(20), spread.level(70).draws(20) * 60 / 70)
    assert law.seed == 60 and spread.level(150).seed == 150


@pytest.mark.parametrize("chi", [20, 150])
def test_the_sigma_of_10000_draws_is_within_2_percent_of_chi_over_3(chi):
    draws = spread.level(chi).draws(10000)
    assert draws.shape == (10000, 6)
    for column in draws.T:
        assert abs(column.std(ddof=1) / (chi / 3) - 1) < 0.02
        assert abs(column.mean()) < 0.05 * chi / 3


def test_level_0_draws_zeros_and_a_level_that_is_no_whole_mv_fails():
    assert not spread.level(0).draws(3).any()
    for chi in (-10, 2.5, "20"):
        with pytest.raises(StudyError, match="whole number of mV"):
            spread.level(chi)


def test_the_kit_law_takes_each_device_sigma_from_its_size(texts):
    law = spread.kit_law(spread.sizes(texts["cell"]))
    sigmas = dict(zip(spread.DEVICES, law.sigmas))
    assert sigmas["MPD1"] == pytest.approx(3.9 / math.sqrt(0.4 * 0.2), abs=1e-3)
    assert sigmas["MPG2"] == pytest.approx(3.9 / math.sqrt(0.3 * 0.2), abs=1e-3)
    assert sigmas["MPU1"] == pytest.approx(2.2 / math.sqrt(0.3 * 0.2), abs=1e-3)
    assert spread.chi_of(spread.level(40)) == pytest.approx(40)


# NETLIST EDIT

def test_every_transistor_gets_exactly_one_source_with_a_name_of_its_own(texts):
    cell = spread.gated(texts["cell"])
    sources = re.findall(r"^(Vvt_\w+) (\S+) (\S+) \{(-?)(dvt_\w+)\}$", cell, re.M)
    assert sorted(name for name, *_ in sources) == sorted(f"Vvt_{name.lower()}" for name in spread.DEVICES)
    devices = [line.split() for line in cell.splitlines() if re.match(r"^X\d", line)]
    assert len(devices) == 6
    gates = [words[2] for words in devices]
    assert sorted(gates) == sorted(node for _, node, *_ in sources)
    kinds = {f"vtg_{name.lower()}": kind for name, (kind, _, _) in spread.sizes(texts["cell"]).items()}
    for name, node, gate, sign, parameter in sources:
        assert parameter == f"dvt_{name[4:]}" and node == f"vtg_{name[4:]}"
        assert sign == ("-" if kinds[node] == "nmos" else "")
        assert gate in ("q", "qb", "WL")


def test_the_roles_follow_the_storage_node_each_device_drives(texts):
    found = spread.devices(texts["cell"])
    lines = texts["cell"].strip().splitlines()
    for name, (number, kind, w, l) in found.items():
        words = lines[number].split()
        node = "q" if name.endswith("1") else "qb"
        assert node in (words[1], words[3])
        assert (words[2] == "WL") == name.startswith("MPG")
        assert kind == ("pmos" if name.startswith("MPU") else "nmos")


def test_a_cell_with_no_transistor_or_a_garbled_line_fails(texts):
    lines = texts["cell"].strip().splitlines()
    bare = "\n".join(line for line in lines if not line.startswith("X"))
    with pytest.raises(StudyError, match="no transistor"):
        spread.gated(bare)
    pmos = re.search(r"^(X\d+ \S+ \S+ VDD) VDD sg13_lv_pmos", texts["cell"], re.M)
    garbled = texts["cell"].replace(pmos.group(0), f"{pmos.group(1)} sg13_lv_pmos")
    with pytest.raises(StudyError, match="no transistor, capacitor or resistor"):
        spread.gated(garbled)
    with pytest.raises(StudyError, match="no transistor, capacitor or resistor"):
        spread.gated(texts["cell"].replace("Cw0 BL VDD", "Lw0 BL VDD"))
    with pytest.raises(StudyError, match="one .subckt"):
        spread.gated("X0 q qb VSS VSS sg13_lv_nmos w=1u l=0.13u")


def test_a_cell_that_is_not_a_6t_latch_fails(texts):
    # the lines are found by their nets, since the extraction numbers the devices in its own order
    pull_down = re.search(r"^(X\d+ qb q) VSS VSS sg13_lv_nmos", texts["cell"], re.M)
    with pytest.raises(StudyError, match="storage nodes"):
        spread.gated(texts["cell"].replace(pull_down.group(0), f"{pull_down.group(1)} q VSS sg13_lv_nmos"))
    pull_up = re.compile(r"^X\d+ (VDD qb q|q qb VDD) VDD sg13_lv_pmos")  # MPU1, q's pull-up
    five = "\n".join(line for line in texts["cell"].splitlines() if not pull_up.match(line))
    assert five.count("\n") == texts["cell"].count("\n") - 1
    with pytest.raises(StudyError, match="are MPD1, MPD2, MPG1, MPG2, MPU2, not"):
        spread.gated(five)


# THE SEARCH FOR THE WORST SAMPLE'S ZERO

def searched(value_at):
    """A search run on a worst-case value per supply, as the pool would feed it."""
    item = spread.Search(spread.level(50), "read")
    while item.next():
        for index in item.next():
            item.record(index, value_at(spread.EXTENDED[index]), 0)
    return item


@pytest.mark.parametrize("zero", [0.02, 0.1, 0.18, 0.5, 0.54, 1.18])
def test_the_bisection_ends_at_the_highest_grid_supply_at_zero(zero):
    item = searched(lambda supply: max(0.0, supply - zero - 1e-9) * 1e3)
    assert item.outcome == "zero"
    assert spread.EXTENDED[item.zero] == pytest.approx(zero)
    assert len(item.probes) <= 2 + math.ceil(math.log2(len(spread.EXTENDED)))
    window = item.window()
    assert window[-1] == pytest.approx(zero + 0.02) and np.allclose(np.diff(window), -0.02)
    assert len(window) == min(spread.WINDOW, item.zero)


def test_a_worst_sample_above_zero_at_the_foot_has_no_zero_in_range_and_a_window_at_the_foot():
    item = searched(lambda supply: 5.0 + supply)
    assert item.outcome == "none in range"
    assert item.window() == spread.EXTENDED[-spread.WINDOW:]
    assert item.window()[-1] == pytest.approx(0.02)


def test_a_worst_sample_at_zero_at_the_top_ends_with_no_window():
    item = searched(lambda supply: 0.0)
    assert item.outcome == "zero at the top" and item.window() == ()
    assert len(item.probes) == 2


def test_a_search_that_has_not_ended_has_no_window():
    with pytest.raises(StudyError, match="has not ended"):
        spread.Search(spread.level(50), "hold").window()


def run_of(values_by_job):
    jobs, results = [], {}
    for start, values in values_by_job:
        rows = tuple((start + k, (0.0,) * 6) for k in range(len(values)))
        job = spread.Job("hold", "chi50", rows, (0.6, 0.4), "probe")
        jobs.append(job)
        results[job.key] = {"values": {str(start + k): [v, v / 2] for k, v in enumerate(values)}}
    return jobs, results


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_sample_is_picked_in_both_orders(order):
    parts = [(0, [30.0, 12.0]), (2, [11.5, 40.0])][::order]
    jobs, results = run_of(parts)
    assert spread.worst(jobs, results, 0.6) == (11.5, 2)
    assert spread.worst(jobs, results, 0.4) == (5.75, 2)


def test_a_failed_batch_fails_the_run():
    with pytest.raises(StudyError, match="1 of 2 batches failed"):
        spread.finished({"a": ({"values": {}}, None), "b": (None, "ngspice exited")})


# RUN TABLES

def table_rows():
    jobs, results = run_of([(0, [30.0, 12.0]), (2, [11.5, 0.0])])
    return spread.rows([spread.level(50)], jobs, results)


def test_the_run_table_is_read_back(tmp_path):
    path = tmp_path / "spread.csv"
    spread.write_table(path, table_rows(), "run spread-tt-n4: a test table, N = 4, seed 50")
    table = spread.read_table(path)
    supplies, worst = table.curve("chi50", "hold", "probe")
    assert list(supplies) == [0.6, 0.4] and list(worst) == [0.0, 0.0]
    assert table.curve("chi50", "hold", "probe", "at_zero")[1].tolist() == [1, 1]
    assert table.curve("chi50", "hold", "probe", "worst_sample")[1].tolist() == [3, 3]
    assert table.chis == {"chi50": 50.0} and table.samples == 4
    with pytest.raises(StudyError, match="no read probe rows"):
        table.curve("chi50", "read", "probe")


@pytest.mark.parametrize("damage, message", [
    (lambda lines: ["# no run"] + lines[1:], "does not name the run"),
    (lambda lines: lines[:1] + ["law,figure"] + lines[2:], "header"),
    (lambda lines: lines[:2] + [lines[2].replace(",0.600,", ",x,")] + lines[3:], "not a number"),
    (lambda lines: lines[:2] + [lines[2].replace(",0.600,", ",nan,")] + lines[3:], "not a number"),
    (lambda lines: lines[:2] + [lines[2].replace(",hold,", ",other,")] + lines[3:], "a law, a figure and a part"),
    (lambda lines: lines[:2] + [lines[2].rsplit(",", 1)[0] + ",3"] + lines[3:], "not N = 4"),
    (lambda lines: lines[:2] + lines[3:4] + lines[2:3], "do not walk down"),
    (lambda lines: lines[:2], "too few"),
])
def test_a_garbled_run_table_fails(tmp_path, damage, message):
    path = tmp_path / "spread.csv"
    spread.write_table(path, table_rows(), "run spread-tt-n4: a test table, N = 4, seed 50")
    path.write_text("\n".join(damage(path.read_text().splitlines())) + "\n")
    with pytest.raises(StudyError, match=message):
        spread.read_table(path)


def test_a_missing_run_table_fails(tmp_path):
    with pytest.raises(StudyError, match="cannot read"):
        spread.read_table(tmp_path / "none.csv")


def test_the_samples_table_holds_each_sample_s_six_draws(tmp_path):
    path = tmp_path / "samples.csv"
    spread.write_samples(path, [spread.level(30)], 3, "run spread-tt-n3: a test, N = 3,")
    lines = path.read_text().splitlines()
    assert lines[1].split(",")[3:] == [f"dvt_{name}_mv" for name in spread.DEVICES]
    row = [float(value) for value in lines[4].split(",")[3:]]
    assert np.allclose(row, spread.level(30).draws(3)[2], atol=1e-4)


# FITS

# The margin study's Table 4.2: v0(chi) = c1 chi + c2 of the read SNM, with 95% bounds
TABLE_4_2 = {"c1": (1.194, 0.9462, 1.443), "c2": (0.1845, 0.1618, 0.2071)}


def test_the_v0_line_recovers_table_4_2():
    chis = np.arange(20, 151, 10) / 1e3
    scatter = np.random.default_rng(42).normal(0, 0.004, chis.size)
    line = fit.v0_line(chis, TABLE_4_2["c1"][0] * chis + TABLE_4_2["c2"][0] + scatter)
    for name, (_, lower, upper) in TABLE_4_2.items():
        assert lower < line[name].value < upper
        assert line[name].lower < line[name].value < line[name].upper


def test_a_v0_line_of_two_levels_fails():
    with pytest.raises(FitError, match="too few for a line"):
        fit.v0_line([0.02, 0.03], [0.2, 0.21])


def test_a_level_with_too_few_points_above_zero_fails():
    window = spread.EXTENDED[20:26]
    values = [12.0, 6.0, 0.0, 0.0, 0.0, 0.0]
    with pytest.raises(FitError, match="2 points lie above 0"):
        fit.minimum_supply(window, values)
    assert fit.minimum_supply(window, [18.0, 12.0, 6.0, 0.0, 0.0, 0.0])["v0"].value == pytest.approx(0.74, abs=1e-6)


def test_the_surface_recovers_its_own_coefficients():
    line = fit.v0_line([0.02, 0.08, 0.15], [0.16, 0.16 + 0.06 * 2.9, 0.16 + 0.13 * 2.9])
    truth = (0.08, 1.1, -0.8, 2.0, 2.5)
    vcc, chi = np.meshgrid(np.arange(0.18, 1.201, 0.02), np.arange(0.02, 0.151, 0.01))
    values = fit.surface_model(vcc, chi, line["c1"].value, line["c2"].value, *truth) * 1e3
    found = fit.surface(vcc, chi, values, line)
    assert found.rms_mv < 0.05
    assert found["alpha"].value == pytest.approx(truth[0], rel=0.02)
    assert found["beta"].value == pytest.approx(truth[1], rel=0.02)


def test_the_weighted_surface_recovers_its_own_coefficients():
    line = fit.v0_line([0.02, 0.08, 0.15], [0.16, 0.16 + 0.06 * 2.9, 0.16 + 0.13 * 2.9])
    truth = (0.5, -0.2, 1.0, 0.5, 2.0, 2.5)
    vcc, chi = np.meshgrid(np.arange(0.18, 1.201, 0.02), np.arange(0.02, 0.151, 0.01))
    values = fit.weighted_model(vcc, chi, line["c1"].value, line["c2"].value, *truth) * 1e3
    found = fit.surface(vcc, chi, values, line, weighted=True)
    assert found.rms_mv < 0.05
    assert [found[name].value for name in ("p0", "p1", "beta")] == pytest.approx(truth[:3], rel=0.02, abs=0.005)


def test_the_plane_and_its_zero_line_have_the_right_sense():
    vcc, chi = np.meshgrid(np.arange(0.18, 1.201, 0.02), np.arange(0.02, 0.151, 0.01))
    values = (0.4 * vcc - 0.8 * chi - 0.02) * 1e3
    found = fit.plane(vcc, chi, values)
    assert [found[name].value for name in "abc"] == pytest.approx([0.4, -0.8, -0.02], abs=1e-6)
    c1, c2 = fit.plane_zero(found)
    assert (c1, c2) == pytest.approx((2.0, 0.05))
    falling = fit.plane(vcc, chi, (0.6 - 0.4 * vcc) * 1e3)
    with pytest.raises(FitError, match="does not rise"):
        fit.plane_zero(falling)


def test_a_garbled_surface_fails():
    with pytest.raises(FitError, match="equal, non-empty"):
        fit.plane([0.2, 0.3], [0.02], [1.0, 2.0])
    with pytest.raises(FitError, match="not a number"):
        fit.plane([0.2, 0.3, 0.4, 0.5], [0.02] * 4, [1.0, math.nan, 2.0, 3.0])


# SECOND SIMULATIONS

HEADER = ".subckt bitcell6t BL BLB WL VDD VSS"
# One transistor of the gated cell alone: q and qb are ports and forced, so that the source
# at q carries only the drain current of the device between q and a rail whose other two
# neighbours at q see no voltage.
DRAIN = """\
* one transistor of the gated cell, {name} shifted by {shift:g} mV
{models}{params}{cell}
xdut bl bl wl vdd 0 q qb bitcell6t
vdd vdd 0 1.2
vbl bl 0 {rail}
vwl wl 0 0
vq q 0 {rail}
vqb qb 0 0
.control
set wr_singlescale
option numdgt=9
dc vqb 0 1.2 0.001
wrdata base i(vq)
alterparam dvt_{lower} = {volts:g}
reset
dc vqb 0 1.2 0.001
wrdata shifted i(vq)
.endc
.end
"""


def gate_at(folder, name, currents):
    """The gate voltage (qb) at each current of both curves, interpolated on log current."""
    found = []
    for curve in ("base", "shifted"):
        table = np.loadtxt(folder / curve)
        gate, current = table[:, 0], np.abs(table[:, 1])
        if name.startswith("MPU"):
            gate, current = gate[::-1], current[::-1]
        rising = np.flatnonzero(np.diff(current) > 0)
        assert rising.size > 1000, f"{curve}: the current does not rise over the sweep"
        found.append(np.interp(np.log(currents), np.log(current), gate))
    return found


@pytest.mark.parametrize("name, rail, currents, sense", [
    ("MPD1", 1.2, (1e-6, 50e-6), 1),
    ("MPU1", 0.0, (1e-7, 10e-6), -1),
])
def test_a_30_mv_source_shifts_one_transistor_s_current_along_the_gate_by_30_mv(tmp_path, texts, name, rail,
                                                                              currents, sense):
    cell = spread.gated(texts["cell"])
    assert HEADER in cell
    deck = DRAIN.format(name=name, shift=30, models=spice.models(spread.CORNER), params=spread.PARAMS,
                        cell=cell.replace(HEADER, HEADER + " q qb", 1), rail=rail, lower=name.lower(), volts=0.03)
    spice.execute(deck, tmp_path)
    base, shifted = gate_at(tmp_path, name, currents)
    # nmos: the same current needs 30 mV more on the gate; pmos: 30 mV less (more below VDD)
    assert np.all(np.abs((shifted - base) * 1e3 - sense * 30) < 0.1), (shifted - base) * 1e3


def test_chi_0_gives_the_figures_of_the_cell_without_sources(tmp_path, texts):
    law = spread.level(0)
    for figure in sweep.FIGURES:
        job = spread.batches(figure, law.name, law.draws(1), (1.2, 0.5, 0.3), "window")[0]
        key, figures, reason = spread.run_job(job, texts, tmp_path / "gated")
        assert reason is None
        nominal = sweep.circuit(texts[figure], texts["cell"], spread.CORNER, figure, mismatch=False,
                                params=spread.PARAMS)
        assert "Vvt_" not in nominal and "Vvt_" in spread.deck(job, texts)
        folder = tmp_path / "nominal" / figure
        (folder / "s0").mkdir(parents=True)
        spice.execute(nominal + spread.control(job), folder)
        values = spread.measure(job, folder)["0"]
        assert min(values) > 0
        assert np.allclose(figures["values"]["0"], values, rtol=0, atol=0.1)


def test_a_sample_gives_the_same_figures_in_a_batch_as_alone(tmp_path, texts):
    law = spread.level(100)
    draws = law.draws(3)
    for figure in ("read", "write"):
        batch = spread.batches(figure, law.name, draws, (0.5, 0.4), "window")[0]
        alone = spread.Job(figure, law.name, batch.samples[2:], (0.5, 0.4), "window")
        together = spread.run_job(batch, texts, tmp_path / "batch")[1]["values"]
        single = spread.run_job(alone, texts, tmp_path / "alone")[1]["values"]
        assert together["2"] == pytest.approx(single["2"], abs=1e-6)
        assert together["0"] != pytest.approx(single["2"], abs=1e-3)


# REPORT

def synthetic(c1=1.194, c2=0.1845, slope=300.0):
    """A run table whose worst curves reach 0 on the line v0 = c1 chi + c2, as windows
    of the grid, with a kit law and a level that reads 0 at the top."""
    curves, chis = {}, {}
    for chi in spread.LEVELS:
        law = f"chi{chi}"
        chis[law] = float(chi)
        v0 = c1 * chi / 1e3 + c2
        zero = min(k for k, supply in enumerate(spread.EXTENDED) if supply <= v0)
        supplies = np.array(spread.EXTENDED[zero - spread.WINDOW:zero])
        for figure in sweep.FIGURES:
            worst = np.clip(slope * (supplies - v0), 0, None)
            curves[law, figure, "window"] = {"supply_v": supplies, "worst_mv": worst}
    chis["kit"] = 38.0
    chis["chi38"] = 38.0
    for law in ("kit", "chi38"):
        for figure in sweep.FIGURES:
            curves[law, figure, "probe"] = {"supply_v": np.array([1.2, 0.02]), "worst_mv": np.array([0.0, 0.0])}
    return spread.Table("run spread-tt-n100: synthetic", "spread-tt-n100", 100, curves, chis)


def test_the_v0_line_of_a_synthetic_run_is_recovered_from_the_grid_levels_only():
    from snipcell.study import spread_report
    table = synthetic()
    v0s = spread_report.minimum_supplies(table)
    assert v0s["kit", "read"] == "the worst sample reads 0 at 1.2 V"
    lines = spread_report.lines(table, v0s)
    assert lines["read"]["c1"].value == pytest.approx(1.194, abs=1e-6)
    assert lines["read"]["c2"].value == pytest.approx(0.1845, abs=1e-6)
    assert len(lines["read"].supplies) == len(spread.LEVELS)


def test_a_level_that_levels_off_gives_no_v0_and_is_left_out_of_the_line():
    from snipcell.study import spread_report
    table = synthetic()
    supplies = table.curves["chi20", "write", "window"]["supply_v"]
    table.curves["chi20", "write", "window"]["worst_mv"] = 40.0 + 0.01 * supplies
    v0s = spread_report.minimum_supplies(table)
    assert "levels off" in v0s["chi20", "write"]
    assert len(spread_report.lines(table, v0s)["write"].supplies) == len(spread.LEVELS) - 1


@pytest.mark.parametrize("error, counted", [(10.01, True), (-10.01, True), (9.99, False), (-9.99, False)])
def test_the_error_area_starts_just_past_10_mv_in_either_sense(error, counted):
    from snipcell.study import spread_report
    entry = {"points": (np.array([0.3, 0.4]), np.array([0.15, 0.15]), np.zeros(2)), "error": np.array([1.0, error])}
    assert spread_report.over_limit(entry) == ({150.0: [0.4]} if counted else {})


def test_the_section_names_the_run_and_every_level():
    from snipcell.study import spread_report
    table = synthetic()
    v0s = spread_report.minimum_supplies(table)
    lines = spread_report.lines(table, v0s)
    found = spread_report.surfaces(table, lines)
    kit = {"chi": None}
    text = spread_report.section(table, v0s, lines, found, kit)
    assert text.startswith(spread_report.MARKER) and table.title in text
    assert all(f"| {chi} |" in text for chi in spread.LEVELS)
    assert "Table 4.2" in text and "Not run: the run holds no kit law." in text


def test_a_surface_that_is_not_finite_at_a_point_is_no_fit_and_draws_no_error_map(monkeypatch):
    from snipcell.study import spread_report
    table = synthetic()
    lines = spread_report.lines(table, spread_report.minimum_supplies(table))
    real = fit.surface_values

    def infinite(found, vcc, chi, line=None):
        values = real(found, vcc, chi, line)
        return values if line is None else np.where(np.arange(values.size) == 0, np.inf, values)

    monkeypatch.setattr(fit, "surface_values", infinite)
    found = spread_report.surfaces(table, lines)
    for name in ("hold", "read", "hold weighted", "read weighted"):
        assert found[name]["fit"] == "the fitted surface is not finite at every point of the grid levels"
        assert found[name]["error"] is None
    assert isinstance(found["write"]["fit"], fit.Fit)


def test_the_study_s_results_are_written_again_with_the_spread_s_kept(tmp_path):
    from snipcell.study import report, spread_report
    path = tmp_path / "study.md"
    path.write_text(f"# Study\n\n{report.MARKER}\n\nold\n\n{report.SPREAD_MARKER}\n\nspread results\n")
    report.write_document(f"{report.MARKER}\n\nnew\n", path)
    assert path.read_text() == f"# Study\n\n{report.MARKER}\n\nnew\n\n{report.SPREAD_MARKER}\n\nspread results\n"
    spread_report.write_document(f"{report.SPREAD_MARKER}\n\nnew spread\n", path)
    assert path.read_text().endswith(f"new\n\n{report.SPREAD_MARKER}\n\nnew spread\n")
    path.write_text("# Study\n")
    with pytest.raises(StudyError, match="no line"):
        spread_report.write_document("text", path)
    path.write_text(f"# Study\n\n{report.MARKER}\n\nold\n")
    with pytest.raises(StudyError, match="no line .* after"):
        report.write_document(f"{report.MARKER}\n\nnew\n", path)


def test_a_sample_that_loses_its_state_or_is_not_written_counts_0_and_fails_no_run(tmp_path, texts):
    # chi = 150 mV at 0.18 V: sample 7 no longer holds q = VDD with BL at 0 and the wordline
    # off, and sample 6 holds it but does not flip with the wordline at VDD (found in a
    # probe of the 100 samples of the level, 2026-12-25)
    from snipcell.measure import post, write
    law = spread.level(150)
    draws = law.draws(8)
    rows = tuple((index, tuple(round(float(v), 4) for v in draws[index])) for index in (6, 7))
    job = spread.Job("write", law.name, rows, (0.18,), "window")
    for index in (6, 7):
        (tmp_path / f"s{index}").mkdir()
    spice.execute(spread.deck(job, texts), tmp_path)
    assert spread.measure(job, tmp_path) == {"6": [0.0], "7": [0.0]}
    lost = post.table(tmp_path / "s7" / "sweep_write_0", write.HEADER)
    held = post.table(tmp_path / "s6" / "sweep_write_0", write.HEADER)
    assert lost[0, 1] < lost[0, 2]
    assert held[0, 1] > held[0, 2] and not np.any(held[:, 1] < held[:, 2])
    assert spread.run_job(job, texts, tmp_path / "pool")[2] is None


# THE KIT'S OWN SPREAD

def curve(shift, kind="nmos"):
    """A made-up drain current, exponential below 0.45 V of gate-source voltage, moved by shift."""
    overdrive = np.linspace(0, 1.2, 601)
    current = 1e-7 * np.exp((overdrive - 0.45 - shift) / 0.04) / (1 + np.exp((overdrive - 0.45 - shift) / 0.04)) * 10
    gate = overdrive if kind == "nmos" else 1.2 - overdrive
    return gate, current


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_the_threshold_moves_with_the_curve_in_both_senses(kind):
    for constant in spread.CONSTANTS.values():
        base = spread.threshold(*curve(0.0, kind), 0.3, 0.2, kind, constant)
        assert spread.threshold(*curve(0.03, kind), 0.3, 0.2, kind, constant) - base == pytest.approx(0.03, abs=1e-4)
        assert spread.threshold(*curve(-0.03, kind), 0.3, 0.2, kind, constant) - base == pytest.approx(-0.03, abs=1e-4)


def test_a_current_that_never_reaches_the_constant_or_does_not_rise_fails():
    gate, current = curve(0.0)
    with pytest.raises(MeasureError, match="does not rise through"):
        spread.threshold(gate, current * 1e-6, 0.3, 0.2, "nmos", 1e-9)
    with pytest.raises(MeasureError, match="does not rise through"):
        spread.threshold(gate, current[::-1], 0.3, 0.2, "nmos", 1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_the_comparison_picks_the_worst_sample_in_both_orders(order):
    parts = [("a", {"values": {"0": [30.0], "1": [12.0]}}), ("b", {"values": {"2": [11.5], "3": [40.0]}})][::order]
    mean, sigma, quantile, worst, index = spread.summary(dict(parts))
    assert (worst, index) == (11.5, 2)
    assert mean == pytest.approx(23.375) and sigma == pytest.approx(np.std([30, 12, 11.5, 40], ddof=1))
    with pytest.raises(StudyError, match="two samples"):
        spread.summary({"a": {"values": {"0": [1.0]}}})


def kit_folder(tmp_path):
    devices = {"MPD": {"kind": "nmos", "w": 0.8, "l": 0.13, "samples": 200, "pelgrom_mv": 12.09,
                       "sigma_vt_near_mv": 11.9, "sigma_vt_below_mv": 11.8, "sigma_current": 0.02}}
    compared = {"kit mismatch": (33.4, 7.5, 13.7, 5.0, 91), "kit": (34.3, 7.2, 15.7, 6.6, 872)}
    spread.write_kit(tmp_path, devices, compared, "run spread-tt-n100: a test, N = 100,", samples=1000)
    return tmp_path


def test_the_kit_tables_are_read_back(tmp_path):
    devices, compared = spread.read_kit(kit_folder(tmp_path))
    assert devices["MPD"]["w_um"] == 0.8 and devices["MPD"]["sigma_vt_near_mv"] == 11.9
    assert compared["kit mismatch"]["worst_sample"] == 91 and compared["kit"]["samples"] == 1000


@pytest.mark.parametrize("name, damage, message", [
    ("devices.csv", lambda text: text.replace(",11.9000,", ",x,"), "kinds"),
    ("devices.csv", lambda text: text.replace(",11.9000,", ",nan,"), "not a number"),
    ("compare.csv", lambda text: text.replace("kit mismatch,", "other,"), "no row of the kit mismatch"),
    ("compare.csv", lambda text: text.replace("law,figure", "law;figure"), "header"),
    ("compare.csv", lambda text: text.replace("# run ", "# "), "does not name the run"),
    ("compare.csv", lambda text: "\n".join(text.splitlines()[:2]), "too few"),
])
def test_a_garbled_kit_table_fails(tmp_path, name, damage, message):
    folder = kit_folder(tmp_path)
    (folder / name).write_text(damage((folder / name).read_text()))
    with pytest.raises(StudyError, match=message):
        spread.read_kit(folder)


def test_a_missing_kit_table_fails(tmp_path):
    folder = kit_folder(tmp_path)
    (folder / "devices.csv").unlink()
    with pytest.raises(StudyError, match="cannot read"):
        spread.read_kit(folder)


def test_the_zero_check_brackets_the_worst_sample_s_zero_within_1_mv(tmp_path, texts):
    # the read window of chi = 150 mV in run spread-tt-n100, whose worst sample at 0.48 V is 46
    from snipcell.study import spread_report
    supplies = np.array([0.56, 0.54, 0.52, 0.5, 0.48])
    worst = np.array([20.0317, 15.3856, 10.7024, 5.9917, 1.2907])
    table = spread.Table("run spread-tt-n100: a test", "spread-tt-n100", 100,
                         {("chi150", "read", "window"): {"supply_v": supplies, "worst_mv": worst,
                                                         "worst_sample": np.full(5, 46.0)}}, {"chi150": 150.0})
    v0s = {("chi150", "read"): fit.minimum_supply(supplies, worst)}
    check = spread_report.zero_check(table, v0s, 100, texts, tmp_path, "chi150", "read")
    assert check["sample"] == 46 and check["zero"].high - check["zero"].low <= 0.001 + 1e-9
    assert 0.46 <= check["zero"].low < check["zero"].high <= 0.48
    assert "1 mV" in "\n".join(spread_report._check_lines([check]))
    none = spread_report.zero_check(table, {("chi150", "hold"): "no window was swept"}, 100, texts, tmp_path,
                                    "chi150", "hold")
    assert none["reason"] == "the level has no v0: no window was swept"


@pytest.mark.parametrize("name", ["chi", "chi-5", "kits", "level50", "CHI50"])
def test_a_law_name_that_is_neither_chin_nor_kit_fails(texts, name):
    with pytest.raises(StudyError, match="no law"):
        spread.named_law(name, texts["cell"])
    assert spread.named_law("chi50", texts["cell"]) == spread.level(50)
    assert spread.named_law("kit", texts["cell"]).seed == spread.KIT_SEED
    assert spread.matched(37.964) == "chi38" and spread.matched(38.6) == "chi39"


def test_a_sample_run_alone_takes_its_own_six_values_in_every_figure(tmp_path, texts, capsys):
    # chi = 150 mV, sample 7 at 0.18 V reads 0 in all three figures, where the cell with no
    # shifts reads above 0 in each, so a figure run without the sample's values shows
    import argparse
    arguments = argparse.Namespace(alone=["chi150", "7"], supplies=[0.18], out=tmp_path)
    assert spread.run_alone(arguments, texts) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed[0].startswith("chi150 sample 7: MPU1 +36.8602 mV, MPD1 -157.3706 mV")
    assert printed[1:] == ["hold: 0.18 V 0.000 mV", "read: 0.18 V 0.000 mV", "write: 0.18 V 0.000 mV"]


def test_a_fitted_surface_is_evaluated_by_its_own_model():
    line = fit.v0_line([0.02, 0.08, 0.15], [0.16, 0.16 + 0.06 * 2.9, 0.16 + 0.13 * 2.9])
    vcc, chi = np.meshgrid(np.arange(0.18, 1.201, 0.04), np.arange(0.02, 0.151, 0.02))
    truth = (0.5, -0.2, 1.0, 0.5, 2.0, 2.5)
    values = fit.weighted_model(vcc, chi, line["c1"].value, line["c2"].value, *truth) * 1e3
    found = fit.surface(vcc, chi, values, line, weighted=True)
    assert np.allclose(fit.surface_values(found, vcc, chi, line), values, atol=0.2)
    flat = fit.plane(vcc, chi, (0.4 * vcc - 0.8 * chi - 0.02) * 1e3)
    assert np.allclose(fit.surface_values(flat, vcc, chi), (0.4 * vcc - 0.8 * chi - 0.02) * 1e3, atol=1e-6)
    with pytest.raises(FitError, match="without a v0"):
        fit.surface_values(found, vcc, chi)
    with pytest.raises(FitError, match="no surface has"):
        fit.surface_values(line, vcc, chi, line)
