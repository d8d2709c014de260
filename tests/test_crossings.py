from pathlib import Path

import pytest

from snipcell.study import crossings, peer_report
from snipcell.study.crossings import CrossingError

ROOT = Path(__file__).resolve().parent.parent
LIMITS = crossings.load_limits(ROOT)
BY_NAME = {crossing.name: crossing for crossing in crossings.CROSSINGS}
HOT = BY_NAME["bitcell-hot"]
MISMATCH = BY_NAME["bitcell-hot-mismatch"]


def values(folder, lines):
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(f"{line}\n" for line in lines))
    return folder


def hot_lines(read_ff=122.107):
    lines = []
    for row, figures in (("hold_snm", (360.0, 399.4, 366.1)), ("read_snm", (read_ff, 178.2, 122.7)),
                         ("write_margin", (433.1, 347.8, 449.3)), ("read_snm_0v6", (122.1, 178.2, 122.7))):
        lines += [f"{row},{corner} temp=125.0 vdd=1.08,{value},mV,layout" for corner, value in zip(HOT.corners, figures)]
    return lines


# COMMANDS

def test_hot_crossing_command():
    assert HOT.shown() == ("signoff sim signoff/bitcell.toml hold read write --corner ff,sf,fs --at temp=125 "
                           "--at vdd=1.08 --samples 0 -j 2 --out build/crossings/bitcell-hot")
    assert HOT.condition() == "125 C, 1.08 V"


def test_every_crossing_of_the_plan_is_run():
    cold = {corner for crossing in crossings.CROSSINGS if crossing.at == crossings.COLD and crossing.block == "bitcell"
            for corner in crossing.corners}
    hot = {corner for crossing in crossings.CROSSINGS if crossing.at == crossings.HOT and crossing.block == "bitcell"
           and crossing.samples == 0 for corner in crossing.corners}
    assert cold == {"ss", "sf", "fs"} and hot == {"ff", "sf", "fs"}
    assert BY_NAME["array-hot"].rows == ("retention_current",) and BY_NAME["array-hot"].at == crossings.HOT
    assert BY_NAME["array-cold"].rows == ("march_corner_words",) and BY_NAME["array-cold"].corners == ("ss",)


# VALUES

def test_values_read_at_their_crossing(tmp_path):
    found = crossings.read_values(values(tmp_path, hot_lines()), HOT, LIMITS)
    assert found["read_snm"] == {"ff": 122.107, "sf": 178.2, "fs": 122.7}
    assert "read_snm_0v6" not in found


def test_row_at_its_own_supply_is_kept(tmp_path):
    cold = BY_NAME["bitcell-cold"]
    lines = [f"{row},{corner} temp=-40.0,400,mV,layout" for row in ("hold_snm", "read_snm", "write_margin")
             for corner in cold.corners]
    lines += [f"read_snm_0v6,{corner} temp=-40.0 vdd=0.6,100,mV,layout" for corner in cold.corners]
    assert crossings.read_values(values(tmp_path, lines), cold, LIMITS)["read_snm_0v6"]["fs"] == 100.0


@pytest.mark.parametrize("old, new, message", [
    ("ff temp=125.0 vdd=1.08,122.107", "ff temp=27.0 vdd=1.08,122.107", "not at"),
    ("ff temp=125.0 vdd=1.08,122.107", "ff temp=125.0,122.107", "not at"),
    ("ff temp=125.0 vdd=1.08,122.107", "ff temp=125.0 vdd=1.08,abc", "cannot read"),
    ("ff temp=125.0 vdd=1.08,122.107", "ff temp=125.0 vdd=1.08,nan", "cannot read"),
    ("ff temp=125.0 vdd=1.08,122.107", "xx temp=125.0 vdd=1.08,122.107", "cannot read the place"),
    ("ff temp=125.0 vdd=1.08,122.107", "ff temp=hot vdd=1.08,122.107", "cannot read the place"),
    ("read_snm,ff temp=125.0 vdd=1.08,122.107,mV,layout", "read_snm,ff temp=125.0 vdd=1.08,122.107,mV", "cannot read"),
    ("read_snm,ff temp=125.0 vdd=1.08,122.107,mV,layout", "read_snm,ff temp=125.0 vdd=1.08,122.107,mV,schematic",
     "not the extracted layout"),
    ("read_snm,ff temp=125.0 vdd=1.08,122.107,mV,layout", "read_snm,sf temp=125.0 vdd=1.08,122.107,mV,layout",
     "cannot read"),
    ("read_snm,ff temp=125.0 vdd=1.08,122.107,mV,layout", "read_snmx,ff temp=125.0 vdd=1.08,122.107,mV,layout",
     "cannot read"),
])
def test_garbled_values_fail(tmp_path, old, new, message):
    lines = [line.replace(old, new) for line in hot_lines()]
    with pytest.raises(CrossingError, match=message):
        crossings.read_values(values(tmp_path, lines), HOT, LIMITS)


def test_missing_corner_fails(tmp_path):
    lines = [line for line in hot_lines() if not line.startswith("write_margin,fs")]
    with pytest.raises(CrossingError, match="write_margin at ff, sf, not at ff, fs, sf"):
        crossings.read_values(values(tmp_path, lines), HOT, LIMITS)


def test_missing_values_fail(tmp_path):
    with pytest.raises(CrossingError, match="the run did not finish"):
        crossings.read_values(tmp_path, HOT, LIMITS)


def test_wrong_header_fails(tmp_path):
    path = values(tmp_path, hot_lines()) / "spec" / "values.csv"
    path.write_text(path.read_text().replace("row,where", "row,place"))
    with pytest.raises(CrossingError, match="the header is not"):
        crossings.read_values(tmp_path, HOT, LIMITS)


# WORST AND LIMITS

@pytest.mark.parametrize("by_corner", [{"ff": 122.1, "fs": 122.7}, {"fs": 122.7, "ff": 122.1}])
def test_least_is_worst_in_both_orders(by_corner):
    assert crossings.worst(by_corner, LIMITS["bitcell"]["read_snm"]) == ("ff", 122.1)


@pytest.mark.parametrize("by_corner", [{"ff": 4997.9, "ss": 4.3}, {"ss": 4.3, "ff": 4997.9}])
def test_greatest_is_worst_in_both_orders(by_corner):
    assert crossings.worst(by_corner, LIMITS["array"]["retention_current"]) == ("ff", 4997.9)


def test_just_past_each_limit():
    read, current = LIMITS["bitcell"]["read_snm"], LIMITS["array"]["retention_current"]
    assert crossings.judge(119.999, read)[1] is False and crossings.judge(120.0, read)[1] is True
    assert crossings.judge(256.001, current)[1] is False and crossings.judge(256.0, current)[1] is True
    assert crossings.judge(122.107, read)[0] == pytest.approx(2.107)


# SAMPLES

def sample_folders(folder, corners, count, value=100.0):
    for corner in corners:
        for number in range(1, count + 1):
            run = folder / "spec" / "read" / f"{corner}_temp_125.0_vdd_1.08_sample_{number}"
            run.mkdir(parents=True)
            (run / "post.log").write_text(f"snm_mv = {value + number}\nstable_points = 2\n")


def test_samples_and_their_ratio(tmp_path):
    sample_folders(tmp_path, MISMATCH.corners, MISMATCH.samples)
    found = crossings.samples(tmp_path, MISMATCH)
    assert found["ff"][0] == 101.0 and len(found["fs"]) == MISMATCH.samples

    # sigma over mean of 101 .. 140 by hand: sample sigma 11.690, mean 120.5
    ratio = 11.69045194 / 120.5
    crossings.check_ratio(found, {"ff": ratio, "fs": ratio})
    with pytest.raises(CrossingError, match="where signoff gives"):
        crossings.check_ratio(found, {"ff": ratio * 1.01, "fs": ratio})


def test_missing_sample_fails(tmp_path):
    sample_folders(tmp_path, MISMATCH.corners, MISMATCH.samples - 1)
    with pytest.raises(CrossingError, match="39 samples of read at ff, not 40"):
        crossings.samples(tmp_path, MISMATCH)


def test_sample_without_a_figure_fails(tmp_path):
    sample_folders(tmp_path, MISMATCH.corners, MISMATCH.samples)
    (tmp_path / "spec" / "read" / "fs_temp_125.0_vdd_1.08_sample_7" / "post.log").write_text("snm_mv = x\n")
    with pytest.raises(CrossingError, match="no single snm_mv line"):
        crossings.samples(tmp_path, MISMATCH)


# DOCUMENT

def results(read_ff=122.107):
    found = {}
    for crossing in crossings.CROSSINGS:
        found[crossing.name] = {}
        for name in crossing.rows:
            spec = LIMITS[crossing.block][name]
            inside = spec["min"] + 10 if "min" in spec else spec["max"] / 2
            found[crossing.name][name] = {corner: inside for corner in crossing.corners}
    found["bitcell-hot"]["read_snm"]["ff"] = read_ff
    found["array-hot"]["retention_current"]["ff"] = 4997.9
    found["array-hot-1v2"]["retention_current"]["ff"] = 5305.1
    found["bitcell-hot-mismatch"]["samples"] = {corner: [110.0, 125.0] for corner in MISMATCH.corners}
    return found


REFERENCES = {"bitcell": {"read_snm": {"ff": 164.4}}, "array": {"retention_current": {"ff": 161.76}}}


def test_document_lists_the_hot_retention_miss():
    text = crossings.document(results(), REFERENCES, {}, LIMITS)
    assert "| array | retention_current | at most 256 nA | 125 C, 1.08 V | ff | 4997.9 | -4741.9 | 161.8 | missed |" in text
    assert "30.9 times its 161.8 nA" in text
    assert "with 1 of the samples below 120 mV" in text


def test_an_unexplained_miss_fails():
    with pytest.raises(CrossingError, match="bitcell-hot read_snm"):
        crossings.document(results(read_ff=119.9), REFERENCES, {}, LIMITS)


def test_seed_read_beside_other_options(tmp_path):
    # the array's decks carry the solver on the seed's line
    for corner, line in (("ff", ".option seed=1 klu\n"), ("ss", ".option seed=1 \n")):
        deck = tmp_path / "spec" / "retention" / corner / "run.sp"
        deck.parent.mkdir(parents=True)
        deck.write_text(f"* run at {corner}\n{line}.end\n")
    assert peer_report.seeds(tmp_path) == [1]
    (tmp_path / "spec" / "retention" / "ff" / "run.sp").write_text(".option seedless=1 klu\n")
    with pytest.raises(peer_report.ReportError, match="seeds none"):
        peer_report.seeds(tmp_path)
