import json
import os
import subprocess

import pytest

import benchrun
from snipcell.measure.post import MeasureError
from snipcell.study import runner
from snipcell.study.runner import Job, StudyError

CELL = runner.cell({"pull_up": (0.2, 0.2), "pull_down": (0.6, 0.13), "access": (0.4, 0.26)})


def devices(text):
    body = text.split("\n.subckt bitcell6t ", 1)[1].split("\n.ends", 1)[0]
    return {fields[0]: (fields[6], fields[7]) for fields in (line.split() for line in body.splitlines()) if fields and fields[0].startswith("XMP")}


# DECKS

def test_sized_sets_all_six_devices():
    found = devices(runner.sized(benchrun.deck("hold"), CELL))
    assert found == {"XMPU1": ("w=0.2u", "l=0.2u"), "XMPU2": ("w=0.2u", "l=0.2u"),
                     "XMPD1": ("w=0.6u", "l=0.13u"), "XMPD2": ("w=0.6u", "l=0.13u"),
                     "XMPG1": ("w=0.4u", "l=0.26u"), "XMPG2": ("w=0.4u", "l=0.26u")}


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("\nXMPG2 ", "\n*XMPG2 "), "0 lines of XMPG2"),
    (lambda text: text.replace("\nXMPU1 ", "\nXMPU1 a b c d e w=1u l=1u\nXMPU1 "), "2 lines of XMPU1"),
    (lambda text: text.replace(".subckt bitcell6t", ".subckt othercell"), "no .subckt bitcell6t"),
])
def test_a_deck_without_the_six_devices_fails(damage, message):
    with pytest.raises(StudyError, match=message):
        runner.sized(damage(benchrun.deck("hold")), CELL)


def test_a_cell_without_a_role_fails():
    with pytest.raises(StudyError, match="no access size"):
        runner.cell({"pull_up": (0.2, 0.2), "pull_down": (0.6, 0.13)})


def test_deck_header_and_seed():
    texts = {"drv": benchrun.deck("drv"), "write": benchrun.deck("write")}
    text = runner.deck(Job("drv", CELL, "ss", 1.2, 7), texts)
    assert text.splitlines()[0] == "* drv at ss, 1.2 V"
    assert "mos_ss_mismatch" in text and ".option seed=7" in text and ".param vdd=1.2" in text
    plain = runner.deck(Job("write", CELL, "fs", 0.8), texts)
    assert "mos_fs\n" in plain and ".option seed" not in plain and ".param vdd=0.8" in plain
    with pytest.raises(StudyError, match="no netlisted bench 'leak'"):
        runner.deck(Job("leak", CELL, "tt"), texts)


def test_write_walk_replaces_the_bench_control():
    text = runner.write_walk(benchrun.deck("write"))
    assert "dc vwl 0 $&supply $&increment" in text
    assert "wrdata sweep_walk_$&k" in text and "wrdata sweep_write " not in text
    assert "while k < 59" in text  # 1.2 V down to 0.04 V in 20 mV steps
    assert text.count(".endc") == 1
    with pytest.raises(StudyError, match="no .csparam top="):
        runner.write_walk(benchrun.deck("hold"))


def test_job_keys_differ_by_every_field():
    jobs = [Job("read", CELL, "tt"), Job("read", CELL, "ss"), Job("read", CELL, "tt", 0.6),
            Job("read", CELL, "tt", seed=1), Job("hold", CELL, "tt"),
            Job("read", runner.cell({"pull_up": (0.2, 0.2), "pull_down": (0.6, 0.13), "access": (0.4, 0.13)}), "tt")]
    assert len({job.key for job in jobs}) == len(jobs)


# MEASURES

@pytest.mark.parametrize("output, message", [
    ("", "printed 0 values of current_na"),
    ("current_na = 3.1e-02\ncurrent_na = 3.2e-02\n", "printed 2 values"),
    ("current_na = abc\n", "no number"),
])
def test_missing_or_garbled_leak_output_fails(tmp_path, output, message):
    with pytest.raises(MeasureError, match=message):
        runner.measure(Job("leak", CELL, "tt"), tmp_path, output)


def test_leak_figure_is_read():
    assert runner.measure(Job("leak", CELL, "tt"), None, "x\ncurrent_na = 3.145885e-02\n") == {"current_na": 0.03145885}


@pytest.mark.parametrize("kind", ["hold", "read", "write", "write_walk", "drv"])
def test_an_empty_run_folder_fails(tmp_path, kind):
    with pytest.raises(MeasureError):
        runner.measure(Job(kind, CELL, "tt"), tmp_path, "")


def test_a_failed_run_gives_its_reason_and_keeps_its_folder(tmp_path):
    texts = {"hold": benchrun.deck("hold").replace("vsup vdd GND {vdd}", "vsup vdd GND {nosuchparam}")}
    key, figures, reason = runner.run_job(Job("hold", CELL, "tt"), texts, tmp_path)
    assert figures is None and reason
    assert (tmp_path / key / "run.log").is_file()


# THE RECORD OF RUNS

def fake(calls):
    def run_job(job, texts, work):
        calls.append(job.key)
        return job.key, {"snm_mv": 1.0}, None
    return run_job


def test_a_run_started_again_skips_the_jobs_done(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(runner, "run_job", fake(calls))
    jobs = [Job("hold", CELL, corner) for corner in ("tt", "ss")]
    texts = {"hold": benchrun.deck("hold")}
    runner.run(jobs, tmp_path, texts, workers=1)
    assert len(calls) == 2
    runner.run(jobs + [Job("hold", CELL, "ff")], tmp_path, texts, workers=1)
    assert len(calls) == 3
    runner.run(jobs, tmp_path, {"hold": texts["hold"].replace("vforce force GND 0", "vforce force GND 0\n* changed")},
               workers=1)
    assert len(calls) == 5


def test_other_bitcell_sizes_in_the_netlisted_bench_do_not_run_a_job_again(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(runner, "run_job", fake(calls))
    jobs = [Job("hold", CELL, "tt")]
    text = benchrun.deck("hold")
    other = runner.sized(text, runner.cell({"pull_up": (0.15, 0.13), "pull_down": (0.5, 0.13), "access": (0.3, 0.13)}))
    runner.run(jobs, tmp_path, {"hold": text}, workers=1)
    runner.run(jobs, tmp_path, {"hold": other}, workers=1)
    assert len(calls) == 1


def test_a_failed_job_runs_again(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(runner, "run_job", fake(calls))
    job = Job("hold", CELL, "tt")
    texts = {"hold": benchrun.deck("hold")}
    made = runner.digest(runner.deck(job, texts))
    (tmp_path / "jobs.jsonl").write_text(json.dumps({"key": job.key, "figures": None, "reason": "crash", "deck": made}) + "\n")
    assert runner.run([job], tmp_path, texts, workers=1) == {job.key: ({"snm_mv": 1.0}, None)}
    assert calls == [job.key]


@pytest.mark.parametrize("line", ["not json", json.dumps({"key": "a"}), json.dumps([1, 2])])
def test_a_garbled_record_fails(tmp_path, line):
    (tmp_path / "jobs.jsonl").write_text(line + "\n")
    with pytest.raises(StudyError, match="not a line of the study's record"):
        runner.run([Job("hold", CELL, "tt")], tmp_path, {"hold": benchrun.deck("hold")}, workers=1)


def test_two_jobs_with_one_key_fail(tmp_path):
    with pytest.raises(StudyError, match="share one key"):
        runner.run([Job("hold", CELL, "tt"), Job("hold", CELL, "tt")], tmp_path, {"hold": benchrun.deck("hold")}, workers=1)


# THE COMMIT

def git(folder, *args):
    done = subprocess.run(["git", "-c", "user.name=snipcell", "-c", "user.email=snipcell@localhost", *args], cwd=folder,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return done.stdout.strip()


def test_the_commit_is_marked_dirty_by_a_changed_file_and_leaves_the_index_alone(tmp_path, monkeypatch):
    monkeypatch.setattr(runner, "ROOT", tmp_path)
    monkeypatch.setenv("GIT_CEILING_DIRECTORIES", str(tmp_path.parent))
    assert runner.commit() == "unknown"
    git(tmp_path, "init", "--quiet")
    cell = tmp_path / "cell.txt"
    cell.write_text("first\n")
    git(tmp_path, "add", "cell.txt")
    git(tmp_path, "commit", "--quiet", "-m", "first")
    head = git(tmp_path, "describe", "--always")
    (tmp_path / "other.txt").write_text("untracked\n")

    # The same text with a later time: git describe --dirty would refresh the index and write it.
    index = tmp_path / ".git" / "index"
    later = cell.stat().st_mtime_ns + 10 ** 10
    os.utime(cell, ns=(later, later))
    before = (index.read_bytes(), index.stat().st_mtime_ns)
    assert runner.commit() == head
    assert (index.read_bytes(), index.stat().st_mtime_ns) == before

    cell.write_text("second\n")
    assert runner.commit() == head + "-dirty"
