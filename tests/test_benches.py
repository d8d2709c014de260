import re

import pytest

import benchrun
from benchrun import ROOT, deck
from snipcell.measure import snm
from snipcell.study import runner


def elements(text):
    """Top-level element lines by name, up to the first .subckt."""
    top = text.split("\n.subckt", 1)[0]
    lines = [line.split() for line in top.splitlines() if line and line[0].isalpha()]
    return {fields[0].lower(): fields[1:] for fields in lines}


# NETLISTED DECKS

@pytest.mark.parametrize("name, bitline, bitline_bar, wordline", [
    ("hold", "{vdd}", "{vdd}", "0"),
    ("read", "{vdd}", "{vdd}", "{vdd}"),
    ("write", "0", "{vdd}", "0"),
    ("drv", "{vdd}", "{vdd}", "0"),
    ("leak", "{vdd}", "{vdd}", "0"),
])
def test_bench_drives_one_cell_from_vdd(name, bitline, bitline_bar, wordline):
    text = deck(name)
    found = elements(text)

    assert found["xdut"] == ["bl", "blb", "wl", "vdd", "GND", "bitcell6t"]
    assert [key for key in found if key.startswith("x")] == ["xdut"]
    assert found["vsup"] == ["vdd", "GND", "{vdd}"]
    assert found["vbl"] == ["bl", "GND", bitline]
    assert found["vblb"] == ["blb", "GND", bitline_bar]
    assert found["vwl"] == ["wl", "GND", wordline]
    # signoff supplies the models, the seed and the supply
    assert not re.search(r"^\.(lib|include|param|option)\b", text, re.M | re.I)
    assert not re.search(r"^\s*set rndseed", text, re.M)


@pytest.mark.parametrize("name", ["hold", "read"])
def test_butterfly_forces_one_node_at_a_time(name):
    found = elements(deck(name))
    assert found["rq"][:2] == ["force", "xdut.q"]
    assert found["rqb"][:2] == ["force", "xdut.qb"]


@pytest.mark.parametrize("name", ["hold", "read"])
def test_bench_writes_both_sweeps(name):
    text = deck(name)

    assert ".csparam low={vdd}" in text
    assert re.search(r"^\s*wrdata sweep_q_\$&k v\(xdut\.q\) v\(xdut\.qb\) v\(vdd\)$", text, re.M)
    assert re.search(r"^\s*wrdata sweep_qb_\$&k v\(xdut\.q\) v\(xdut\.qb\) v\(vdd\)$", text, re.M)


def test_write_bench_sweeps_the_wordline_from_q_high():
    text = deck("write")

    assert re.search(r"^\.nodeset v\(xdut\.q\)=\{vdd\} v\(xdut\.qb\)=0$", text, re.M)
    assert re.search(r"^\s*let high = 1\.5 \* top$", text, re.M)
    assert re.search(r"^\s*dc vwl 0 \$&high \$&increment$", text, re.M)
    assert re.search(r"^\s*wrdata sweep_write v\(wl\) v\(xdut\.q\) v\(xdut\.qb\) v\(vdd\)$", text, re.M)


def test_leak_bench_starts_from_q_high_and_sums_every_source():
    text = deck("leak")

    assert re.search(r"^\.nodeset v\(xdut\.q\)=\{vdd\} v\(xdut\.qb\)=0$", text, re.M)
    assert re.search(r"^let current_na = -1e9 \* \(i\(vsup\) \+ i\(vbl\) \+ i\(vblb\) \+ i\(vwl\)\)$", text, re.M)
    assert [key for key in elements(text) if key.startswith("v")] == ["vsup", "vbl", "vblb", "vwl"]


def test_drv_bench_forces_both_curves_on_one_grid():
    text = deck("drv")
    found = elements(text)

    # q = diff + qb through rq, and qb = q - diff through rqb
    assert found["eq"] == ["fq", "diff", "xdut.qb", "GND", "1"]
    assert found["eneg"] == ["neg", "GND", "diff", "GND", "-1"]
    assert found["eqb"] == ["fqb", "neg", "xdut.q", "GND", "1"]
    assert found["rq"][:2] == ["fq", "xdut.q"]
    assert found["rqb"][:2] == ["fqb", "xdut.qb"]
    for line in ["let target = 0.02", "let top = 1.2", "let bottom = 0.05", "let resolution = 0.001",
                 "alterparam vdd = $&supply", "reset"]:
        assert re.search(rf"^\s*{re.escape(line)}$", text, re.M), line
    assert len(re.findall(r"^\s*dc vdiff -\$&span \$&span \$&increment$", text, re.M)) == 2


# BENCH AGAINST THE CASE DECKS
# The benches run on the schematic netlist, at the sizes of the cases' cell, with the
# kit's models, and their post script must read what the separate deck of
# tests/cases/snm/make_cases.py gave.

CASE_CELL = runner.cell({"pull_up": (0.15, 0.13), "pull_down": (0.5, 0.13), "access": (0.3, 0.13)})


def bench_run(name, corner, supply, folder):
    benchrun.run(name, folder, corner, supply, body=runner.sized(deck(name), CASE_CELL))
    return snm.follow(snm.read_walk(folder))


@pytest.mark.parametrize("name, corner, supply, case, butterflies", [
    ("hold", "tt", 1.2, "hold_tt_1v2", 1),
    ("read", "fs", 0.6, "read_fs_0v6", 31),
])
def test_bench_matches_case_deck(name, corner, supply, case, butterflies, tmp_path, capsys):
    results = bench_run(name, corner, supply, tmp_path)
    expected = snm.follow(snm.read_walk(ROOT / "tests" / "cases" / "snm" / case))[-1]

    assert len(results) == butterflies
    assert results[0].supply == pytest.approx(1.2, abs=1e-6)
    assert results[-1].supply == pytest.approx(supply, abs=1e-6)
    assert results[-1].snm == pytest.approx(expected.snm, abs=0.002)
    assert results[-1].stable_points == expected.stable_points

    assert snm.main([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["snm_mv"]) == pytest.approx(results[-1].snm * 1000, abs=0.01)
    assert int(printed["stable_points"]) == expected.stable_points
