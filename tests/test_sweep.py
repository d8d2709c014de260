import importlib.util
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from snipcell.measure import write
from snipcell.study import fit, sweep
from snipcell.study.runner import StudyError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "study"
MEMORY_SUPPLIES = sweep.grid()[::4][:12]  # 1.2 V down to 0.32 V


@pytest.fixture(scope="module")
def texts():
    return sweep.texts()


def test_the_grid_has_52_supplies_from_the_top_down():
    supplies = sweep.grid()
    assert len(supplies) == 52
    assert supplies[0] == 1.2 and supplies[-1] == 0.18
    assert np.allclose(np.diff(supplies), -0.02)


# DECKS

def test_the_circuit_holds_the_extracted_cell_and_no_control(texts):
    for figure in sweep.FIGURES:
        text = sweep.circuit(texts[figure], texts["cell"], "fs", figure)
        assert ".control" not in text and ".csparam" not in text
        assert text.count(".subckt bitcell6t ") == 1 and "extracted by Magic" not in text.split(".subckt")[0]
        assert texts["cell"] in text
        assert "cornerMOSlv.lib mos_fs_mismatch" in text
        assert f".save {sweep.SAVED[figure]}" in text


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace(".control", "* no control"), "0 control blocks"),
    (lambda text: text.replace(".subckt bitcell6t ", ".subckt other "), "0 bitcells"),
])
def test_a_bench_without_its_control_or_cell_fails(texts, damage, message):
    with pytest.raises(StudyError, match=message):
        sweep.circuit(damage(texts["hold"]), texts["cell"], "tt", "hold")


def test_a_missing_or_garbled_extraction_fails(tmp_path, texts):
    with pytest.raises(StudyError, match="make extracted"):
        sweep.extracted(tmp_path / "none.spice")
    (tmp_path / "empty.spice").write_text("* nothing\n")
    with pytest.raises(StudyError, match="no .subckt bitcell6t"):
        sweep.extracted(tmp_path / "empty.spice")
    lines = texts["cell"].splitlines()
    short = [line for line in lines if not line.startswith("X5 ")]
    (tmp_path / "short.spice").write_text("\n".join(short) + "\n")
    with pytest.raises(StudyError, match="holds 5 MOS devices"):
        sweep.extracted(tmp_path / "short.spice")


def test_every_sample_is_sourced_with_its_own_seed(texts):
    job = sweep.Job("write", "tt", (7, 8, 9), (1.2, 0.6))
    deck = sweep.control(job)
    assert [deck.count(f"source sample_{seed}.cir") for seed in job.seeds] == [1, 1, 1]
    assert deck.count("remcirc") == 3 and deck.count("destroy all") == 3
    files = sweep.files(job, texts)
    assert ".option seed=8" in files["sample_8.cir"]
    assert sweep.build(job, texts) != sweep.build(sweep.Job("write", "tt", (7, 8, 10), (1.2, 0.6)), texts)


def test_batches_cover_every_sample_once():
    found = sweep.jobs(["hold", "read"], ["tt", "fs"], samples=25, seed=3, batch=10)
    assert len(found) == 2 * 2 * 3
    for corner in ("tt", "fs"):
        seeds = [seed for job in found if job.corner == corner and job.figure == "hold" for seed in job.seeds]
        assert seeds == list(range(3, 28))
    assert len({job.key for job in found}) == len(found)


# STATISTICS

def test_the_worst_sample_is_picked_in_both_orders():
    supplies = (1.2, 0.6)
    values = {4: [300.0, 20.0], 9: [250.0, 35.0], 2: [310.0, 0.0]}
    rows = sweep.statistics(values, supplies)
    assert [row["worst_seed"] for row in rows] == [9, 2]
    reordered = sweep.statistics(dict(reversed(list(values.items()))), supplies)
    assert rows == reordered
    assert rows[0]["mean_mv"] == pytest.approx(860.0 / 3)
    assert rows[0]["sigma_mv"] == pytest.approx(np.std([300.0, 250.0, 310.0], ddof=1))


def test_only_a_value_at_zero_counts_as_zero():
    rows = sweep.statistics({1: [0.0], 2: [1e-9], 3: [-0.0]}, (0.3,))
    assert rows[0]["at_zero"] == 2


@pytest.mark.parametrize("values, message", [
    ({1: [1.0, 2.0]}, "at least two samples"),
    ({1: [1.0, 2.0], 2: [1.0]}, "lacks a value"),
])
def test_too_few_samples_or_values_fail(values, message):
    with pytest.raises(StudyError, match=message):
        sweep.statistics(values, (1.2, 0.6))


# WRITE MARGIN OF ONE SWEEP

def sweep_of(flip_at, held=True, supply=0.5, points=100):
    wl = np.linspace(0.0, supply, points + 1)
    q = np.where(wl < flip_at, supply, 0.0) if held else np.zeros_like(wl)
    qb = supply - q if held else np.full_like(wl, supply)
    return wl, q, qb, np.full_like(wl, supply)


def test_the_study_margin_is_the_bench_margin_when_the_cell_flips():
    wl, q, qb, vdd = sweep_of(0.3)
    assert write.study_margin(wl, q, qb, vdd).margin == pytest.approx(0.2)


@pytest.mark.parametrize("case", ["lost", "not written"])
def test_a_sample_that_fails_counts_zero(case):
    arrays = sweep_of(0.3, held=False) if case == "lost" else sweep_of(9.0)
    assert write.study_margin(*arrays).margin == 0.0


def test_a_flip_just_below_the_top_counts_and_none_does_not():
    wl, q, qb, vdd = sweep_of(0.499)
    assert write.study_margin(wl, q, qb, vdd).margin == pytest.approx(0.5 - wl[wl >= 0.499][0])
    wl, q, qb, vdd = sweep_of(0.501)
    assert write.study_margin(wl, q, qb, vdd).margin == 0.0


def test_a_garbled_write_sweep_fails():
    wl, q, qb, vdd = sweep_of(0.3)
    with pytest.raises(write.MeasureError, match="wordline runs"):
        write.study_margin(wl * 0.9, q, qb, vdd)


def test_a_batch_folder_that_lacks_a_sweep_fails(tmp_path):
    job = sweep.Job("write", "tt", (1,), (1.2, 0.6))
    (tmp_path / "s1").mkdir()
    with pytest.raises(write.MeasureError, match="no sweep_write_K"):
        sweep.measure(job, tmp_path)


# BISECTION

def test_the_bisection_brackets_the_zero_within_its_resolution():
    calls = []

    def value_at(supply):
        calls.append(supply)
        return max(0.0, supply - 0.1234) * 1e3

    found = sweep.bisect(value_at, 0.10, 0.12 + 0.02, 0.001)
    assert found.low <= 0.1234 < found.high and found.high - found.low <= 0.001
    assert found.steps == len(calls) == 2 + math.ceil(math.log2(0.04 / 0.001))


@pytest.mark.parametrize("low, high, message", [
    (0.2, 0.3, "foot, 0.2 V, reads above 0"),
    (0.01, 0.05, "top, 0.05 V, reads 0"),
    (0.3, 0.2, "no bracket"),
])
def test_a_bracket_that_holds_no_zero_fails(low, high, message):
    with pytest.raises(StudyError, match=message):
        sweep.bisect(lambda supply: max(0.0, supply - 0.1234), low, high, 0.001)


# SIMULATED, ON A SMALL COUNT

def test_a_sample_gives_the_same_figures_in_a_batch_as_alone(tmp_path, texts):
    supplies = (1.2, 0.6, 0.3)
    for figure in ("hold", "write"):
        _, batch, reason = sweep.run_job(sweep.Job(figure, "tt", (3, 4), supplies), texts, tmp_path / "batch")
        assert reason is None, reason
        _, alone, reason = sweep.run_job(sweep.Job(figure, "tt", (4,), supplies), texts, tmp_path / "alone")
        assert reason is None, reason
        assert batch["values"]["4"] == alone["values"]["4"]
        assert batch["values"]["3"] != batch["values"]["4"]


def test_a_small_sweep_gives_a_run_table_and_a_v0(tmp_path, texts):
    supplies = sweep.grid()[-6:]  # 0.28 V down to 0.18 V
    todo = sweep.jobs(sweep.FIGURES, ["tt"], samples=2, seed=1, supplies=supplies, batch=2)
    results = sweep.sweep(todo, tmp_path, texts, workers=2)
    rows = {figure: sweep.statistics(sweep.samples(todo, results, figure, "tt"), supplies) for figure in sweep.FIGURES}
    sweep.write_table(tmp_path / "small" / "sweep.csv", rows,
                      "run small: snipcell.study.sweep at tt, 27 C, seed 1 (samples 1 and 2), N = 2, 6 supplies")
    table = sweep.read_table(tmp_path / "small" / "sweep.csv")
    supplies, worst = table.curve("read")
    assert np.all(worst > 0)
    found = fit.minimum_supply(supplies, worst)
    assert found.below_grid and 0.0 < found["v0"].value < 0.18


def peak(job, texts, folder, module=sweep):
    key, figures, reason = module.run_job(job, texts, folder)
    assert reason is None, reason
    return figures["peak_kib"]


def test_a_batch_of_ten_samples_peaks_within_20_percent_of_one(tmp_path, texts):
    one = peak(sweep.Job("hold", "tt", (1,), MEMORY_SUPPLIES), texts, tmp_path)
    ten = peak(sweep.Job("hold", "tt", tuple(range(1, 11)), MEMORY_SUPPLIES), texts, tmp_path)
    assert ten <= 1.2 * one, f"10 samples peak at {ten} KiB, 1 sample at {one} KiB"


def test_the_memory_test_catches_a_batch_that_keeps_its_plots_and_circuits(tmp_path, texts):
    copy = tmp_path / "snipcell" / "study" / "sweep.py"
    copy.parent.mkdir(parents=True)
    shutil.copyfile(ROOT / "snipcell" / "study" / "sweep.py", copy)
    done = subprocess.run(["patch", "-p1", "--forward", "--batch", "-i", str(CASES / "batch_keeps_every_plot.patch")],
                          cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    spec = importlib.util.spec_from_file_location("faulty_sweep", copy)
    faulty = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(faulty)
    assert "destroy all" not in faulty.WALK and "remcirc" not in faulty.WALK

    one = peak(faulty.Job("hold", "tt", (1,), MEMORY_SUPPLIES), texts, tmp_path / "one", faulty)
    ten = peak(faulty.Job("hold", "tt", tuple(range(1, 11)), MEMORY_SUPPLIES), texts, tmp_path / "ten", faulty)
    assert ten > 1.2 * one, f"the faulty batch of 10 peaks at {ten} KiB, 1 sample at {one} KiB"
