import json
import re
import shutil
from pathlib import Path

import pytest

from snipcell.study import datasheet
from snipcell.study.datasheet import DatasheetError

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "tests" / "fixtures" / "datasheet"
DOC = ROOT / "doc"
NETLISTS = {
    "bitcell6t": ".subckt bitcell6t BL BLB WL VDD VSS\n.ends\n",
    "tapstrap": ".subckt tapstrap BL BLB VDD VSS\n.ends\n",
}


@pytest.fixture
def tree(tmp_path, monkeypatch):
    """A copy of the sign-off runs, the committed documents, abstracts and short netlists."""
    shutil.copytree(RUNS, tmp_path / "signoff")
    shutil.copytree(DOC, tmp_path / "doc", ignore=shutil.ignore_patterns("*.png"))
    shutil.copytree(ROOT / "lef", tmp_path / "lef")
    shutil.copytree(ROOT / "signoff", tmp_path / "root" / "signoff")
    shutil.copytree(ROOT / "lef", tmp_path / "root" / "lef")
    (tmp_path / "root" / "xschem").mkdir()
    shutil.copy(ROOT / "xschem" / "array16x16.spice", tmp_path / "root" / "xschem")
    (tmp_path / "root" / "build" / "netlists").mkdir(parents=True)
    for cell, text in NETLISTS.items():
        (tmp_path / "root" / "build" / "netlists" / f"{cell}.spice").write_text(text)
    monkeypatch.setattr(datasheet, "run_info", lambda folder: {"commit": "abc1234", "date": "2026-12-26 12:00 UTC",
                                                               "seeds": "1 to 40"})
    return tmp_path


def write(tree):
    return datasheet.document(datasheet.gather(tree / "signoff", tree / "doc", tree / "root"))


def cells_of(text, first):
    """The cells of the first table row of text that starts with the given cell."""
    line = next(line for line in text.splitlines() if line.startswith(f"| {first} |"))
    return [cell.strip() for cell in line.strip().strip("|").split("|")]


# FIGURES AGAINST THEIR SOURCES

def test_each_kind_of_figure_equals_its_source(tree):
    text = write(tree)
    bitcell = json.loads((RUNS / "bitcell" / "report.json").read_text())["figures"]
    array = json.loads((RUNS / "array" / "report.json").read_text())["figures"]

    # an SNM in mV, a ratio, a sample's DRV and a stretch area, from the bitcell's report
    assert cells_of(text, "hold_snm")[2] == f"{bitcell['spec.hold_snm']:.1f} mV"
    assert float(cells_of(text, "read_snm_sigma_over_mean")[2]) == pytest.approx(bitcell["spec.read_snm_sigma_over_mean"],
                                                                                   rel=1e-4)
    assert cells_of(text, "retention_voltage")[2:4] == [f"{bitcell['spec.retention_voltage']:.1f} mV", "fs sample 24"]
    assert cells_of(text, "cell_area")[2] == f"{bitcell['spec.cell_area']:.5g} um2"

    # a current, a count and a distance from the array's
    assert cells_of(text, "retention_current")[2] == f"{array['spec.retention_current']:.5g} nA"
    assert cells_of(text, "march_corner_words")[2] == f"{array['spec.march_corner_words']:.5g}"
    assert cells_of(text, "tap_distance")[2] == f"{array['spec.tap_distance']:.5g} um"

    # the outline against the abstract, and the bounding box against the report
    assert cells_of(text, "area (um2)")[1:] == ["4.5087 (1.33 x 3.39 um)", "4.5087"]
    assert "| area per bit (um2) | 8.6904 | 8.7133 |" in text


def test_peer_crossing_and_study_figures_equal_their_documents(tree):
    text = write(tree)
    peer = (DOC / "peer.md").read_text()
    assert cells_of(text, "read SNM (mV)") == cells_of(peer, "read SNM (mV)")
    crossing = cells_of((DOC / "crossings.md").read_text(), "bitcell")
    assert f"| {' | '.join(crossing[1:])} |" in text

    # the study's own report wrote the same v0 from the same table
    study = (DOC / "study.md").read_text()
    assert cells_of(text, "read SNM | tt")[:4] == cells_of(study, "read SNM | tt")[:4]


def test_bus_bits_share_a_row(tree):
    text = write(tree)
    assert cells_of(text, "WL[0:15]")[1:5] == ["input", "signal", "Metal3", "16"]
    assert cells_of(text, "D[0:15]")[1:5] == ["input", "signal", "Metal2", "16"]


def test_open_items_are_named(tree):
    assert "S1 lvs tapstrap" in write(tree)


# WORST AND MARGIN

@pytest.mark.parametrize("entries", [[("tt", 130.0), ("ff", 125.0)], [("ff", 125.0), ("tt", 130.0)]])
def test_least_is_worst_in_both_orders(entries):
    assert datasheet.worst(entries, {"name": "read_snm", "min": 120}) == ("ff", 125.0)


@pytest.mark.parametrize("entries", [[("tt sample 1", 150.0), ("fs sample 2", 190.0)],
                                     [("fs sample 2", 190.0), ("tt sample 1", 150.0)]])
def test_greatest_is_worst_in_both_orders(entries):
    assert datasheet.worst(entries, {"name": "retention_voltage", "max": 500}) == ("fs sample 2", 190.0)


def test_margin_just_past_each_limit():
    assert datasheet.margin(119.999, {"name": "a", "min": 120}) < 0 < datasheet.margin(120.001, {"name": "a", "min": 120})
    assert datasheet.margin(256.001, {"name": "b", "max": 256}) < 0 < datasheet.margin(255.999, {"name": "b", "max": 256})
    with pytest.raises(DatasheetError, match="no limit"):
        datasheet.margin(1.0, {"name": "c"})


# BROKEN INPUTS

def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def test_missing_report_fails(tree):
    (tree / "signoff" / "array" / "report.json").unlink()
    with pytest.raises(DatasheetError, match="no report"):
        write(tree)


def test_report_without_its_spec_section_fails(tree):
    path = tree / "signoff" / "bitcell" / "report.json"
    report = json.loads(path.read_text())
    del report["checks"]["spec"]
    path.write_text(json.dumps(report))
    with pytest.raises(DatasheetError, match="no spec section"):
        write(tree)


def test_garbled_report_fails(tree):
    (tree / "signoff" / "bitcell" / "report.json").write_text("{\"verdict\": ")
    with pytest.raises(DatasheetError, match="not a report"):
        write(tree)


def test_row_of_the_limits_that_the_report_lacks_fails(tree):
    path = tree / "signoff" / "array" / "spec" / "values.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(True) if not line.startswith("tap_distance")))
    with pytest.raises(DatasheetError, match="no value of tap_distance"):
        write(tree)


def test_figure_that_the_report_lacks_fails(tree):
    path = tree / "signoff" / "array" / "report.json"
    report = json.loads(path.read_text())
    del report["figures"]["spec.tap_distance"]
    path.write_text(json.dumps(report))
    with pytest.raises(DatasheetError, match="no figure of spec.tap_distance"):
        write(tree)


@pytest.mark.parametrize("value", ["abc", "nan", "inf", ""])
def test_unparsed_value_fails(tree, value):
    edit(tree / "signoff" / "bitcell" / "spec" / "values.csv", "hold_snm,ff,427.631,", f"hold_snm,ff,{value},")
    with pytest.raises(DatasheetError, match="is not a number"):
        write(tree)


def test_unknown_row_fails(tree):
    edit(tree / "signoff" / "bitcell" / "spec" / "values.csv", "hold_snm,ff,", "hold_snm_x,ff,")
    with pytest.raises(DatasheetError, match="cannot read"):
        write(tree)


def test_values_off_the_report_fail(tree):
    edit(tree / "signoff" / "bitcell" / "spec" / "values.csv", "hold_snm,ff,427.631,", "hold_snm,ff,427.0,")
    with pytest.raises(DatasheetError, match="not the report's"):
        write(tree)


def test_table_off_the_values_fails(tree):
    edit(tree / "signoff" / "array" / "spec" / "table.md", "| 161.76 | nA | ff |", "| 161.76 | nA | fs |")
    with pytest.raises(DatasheetError, match="not the table's"):
        write(tree)


def test_table_row_missing_fails(tree):
    path = tree / "signoff" / "array" / "spec" / "table.md"
    path.write_text("".join(line for line in path.read_text().splitlines(True) if "march" not in line))
    with pytest.raises(DatasheetError, match="no row of march_corner_words"):
        write(tree)


def test_missing_check_item_fails(tree):
    path = tree / "signoff" / "bitcell" / "report.json"
    report = json.loads(path.read_text())
    report["checks"]["drc"]["items"] = [item for item in report["checks"]["drc"]["items"] if item["name"] != "tapstrap"]
    path.write_text(json.dumps(report))
    with pytest.raises(DatasheetError, match="drc section has no item of tapstrap"):
        write(tree)


def test_pin_without_a_port_fails(tree):
    (tree / "root" / "build" / "netlists" / "bitcell6t.spice").write_text(".subckt bitcell6t BL BLB WL VDD\n.ends\n")
    with pytest.raises(DatasheetError, match="not the netlist's ports"):
        write(tree)


def test_pin_without_a_direction_fails(tree):
    edit(tree / "root" / "lef" / "tapstrap.lef", "    DIRECTION INOUT ;\n", "")
    with pytest.raises(DatasheetError, match="lacks a direction"):
        write(tree)


def test_garbled_peer_document_fails(tree):
    edit(tree / "doc" / "peer.md", "| hold SNM (mV) | at least 250 | 457.9 |", "| hold SNM (mV) | at least 250 | n/a |")
    with pytest.raises(DatasheetError, match="is not a number"):
        write(tree)


def test_crossings_without_their_table_fail(tree):
    edit(tree / "doc" / "crossings.md", "## Figures", "## Numbers")
    with pytest.raises(DatasheetError, match="no section '## Figures'"):
        write(tree)


def test_crossing_row_cut_short_fails(tree):
    path = tree / "doc" / "crossings.md"
    text = path.read_text()
    row = next(line for line in text.splitlines() if line.startswith("| array |"))
    path.write_text(text.replace(row, row.rsplit("|", 2)[0] + "|"))
    with pytest.raises(DatasheetError, match="cells, not 9"):
        write(tree)


def test_garbled_study_table_fails(tree):
    path = tree / "doc" / "study_fs.csv"
    lines = path.read_text().splitlines(True)
    lines[5] = re.sub(r",[\d.]+,", ",x,", lines[5], count=1)
    path.write_text("".join(lines))
    with pytest.raises(DatasheetError, match="not a number"):
        write(tree)


def test_main_fails_on_missing_runs(tmp_path, capsys):
    assert datasheet.main(["--signoff", str(tmp_path), "--out", str(tmp_path / "datasheet.md")]) == 1
    assert "datasheet: " in capsys.readouterr().err
    assert not (tmp_path / "datasheet.md").exists()
