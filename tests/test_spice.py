import pytest

from snipcell import spice


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="not installed"):
        spice.spiceinit()
    with pytest.raises(spice.SpiceError, match="not installed"):
        spice.models("tt")


def test_unknown_corner_fails():
    with pytest.raises(spice.SpiceError, match="no process corner 'nokit'"):
        spice.models("nokit")


@pytest.mark.parametrize("lines", [
    "r1 a 0 1k\nvs a 0 1\n.control\nop\nprint v(nosuchnode)\n.endc",
    "x1 a 0 nosuchcell\nvs a 0 1\n.control\nop\n.endc",
], ids=["missing_vector", "missing_subcircuit"])
def test_deck_error_fails(lines, tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.run(f"* a broken deck\n{lines}\n.end\n", tmp_path)
    assert (tmp_path / "run.log").is_file()


def test_deck_runs_with_one_thread(tmp_path):
    deck = "* divider\nv1 a 0 1.2\nr1 a b 1k\nr2 b 0 2k\n.control\nop\nprint v(b)\n.endc\n.end\n"
    output = spice.run(deck, tmp_path)
    assert "v(b) = 8.000000e-01" in output
    assert "set num_threads=1" in (tmp_path / ".spiceinit").read_text()


DIVIDER = "* divider\nv1 a 0 1.2\nr1 a b 1k\nr2 b 0 2k\n.control\nop\nprint v(b)\n.endc\n.end\n"


def test_peak_memory_is_measured_by_gnu_time(tmp_path):
    done = spice.execute(DIVIDER, tmp_path, {"extra.txt": "kept"}, peak=True)
    assert done.peak_kib > 1000
    assert (tmp_path / "extra.txt").read_text() == "kept"


def test_a_missing_gnu_time_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "TIME", str(tmp_path / "no_time"))
    with pytest.raises(spice.SpiceError, match="GNU time"):
        spice.execute(DIVIDER, tmp_path / "run", peak=True)


@pytest.mark.parametrize("report", ["", "peak_kib many\n"], ids=["none", "garbled"])
def test_a_missing_or_garbled_peak_fails(tmp_path, monkeypatch, report):
    # a stand-in for GNU time that runs ngspice and writes REPORT to the -o file
    fake = tmp_path / "fake_time"
    fake.write_text(f'#!/bin/sh\nprintf "{report}" > "$4"\nshift 4\nexec "$@"\n')
    fake.chmod(0o755)
    monkeypatch.setattr(spice, "TIME", str(fake))
    with pytest.raises(spice.SpiceError, match="no peak memory"):
        spice.execute(DIVIDER, tmp_path / "run", peak=True)
