import os
import shutil
from pathlib import Path

import klayout.db as db
import numpy as np
import pytest

from snipcell.measure import snm
from snipcell.measure.snm import Butterfly, Curve
from snipcell.study import pictures
from snipcell.study.pictures import PictureError

CASES = Path(__file__).resolve().parent / "cases" / "pictures"
RUN = CASES / "run"
LYP = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / pictures.LYP
STUDY = [pictures.ROOT / "doc" / "study_tt.csv", pictures.ROOT / "doc" / "study_fs.csv"]
PNG = b"\x89PNG\r\n\x1a\n"


def tanh_inverter(threshold, gain=12.0, supply=1.2, points=601):
    forced = np.linspace(0.0, supply, points)
    return Curve.of(forced, supply / 2 * (1 - np.tanh(gain * (forced - threshold))))


def draw(folder, name, width, height):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    metal = layout.layer(8, 0)
    cell.shapes(metal).insert(db.DBox(0, 0, width, height))
    cell.shapes(metal).insert(db.DText("VDD", width / 2, height / 2))
    path = Path(folder) / f"{name}.gds"
    layout.write(str(path))
    return path


# VALUES

def test_values_are_read_by_row_and_corner():
    values = pictures.read_values(RUN / "spec" / "values.csv")

    assert values["hold_snm"][("ff", None)] == 426.873
    assert values["retention_voltage"][("fs", 2)] == 182.52
    assert set(values) == {"hold_snm", "read_snm", "retention_voltage"}


@pytest.mark.parametrize("row", ["hold_snm", "read_snm"])
@pytest.mark.parametrize("name, worst", [("run/spec/values.csv", "ff"), ("fs_worst.csv", "fs")])
def test_worst_corner_is_the_least(name, worst, row):
    corner, value = pictures.worst_corner(pictures.read_values(CASES / name), row)

    assert corner == worst
    assert value == min(pictures.read_values(CASES / name)[row].values())


@pytest.mark.parametrize("name, message", [
    ("short_line.csv", "4 fields"),
    ("not_a_number.csv", "'222.5.31' is not a number"),
    ("nan.csv", "'nan' is not a number"),
    ("inf.csv", "'inf' is not a number"),
    ("bad_header.csv", "header"),
    ("unknown_corner.csv", "'nokit' names no corner"),
    ("unknown_sample_corner.csv", "'xx sample 2' names no corner"),
    ("twice.csv", "a second hold_snm at tt"),
    ("missing.csv", "cannot read"),
])
def test_garbled_values_fail(name, message):
    with pytest.raises(PictureError, match=message):
        pictures.read_values(CASES / name)


def test_missing_row_fails():
    values = pictures.read_values(CASES / "no_read_row.csv")

    with pytest.raises(PictureError, match="no read_snm row"):
        pictures.worst_corner(values, "read_snm")


# BUTTERFLIES

@pytest.mark.parametrize("bench, corner", [("hold", "ff"), ("read", "ff"), ("hold", "fs"), ("read", "fs")])
def test_square_side_is_the_measured_snm(bench, corner):
    folder = RUN / "spec" / bench / corner
    expected = pictures.read_values(RUN / "spec" / "values.csv")[f"{bench}_snm"][(corner, None)]
    cell, result = pictures.butterfly(folder, expected)
    measured = snm.follow(snm.read_walk(folder))[-1].snm
    worse, other = pictures.squares(cell, result)

    assert worse[2] == pytest.approx(measured, abs=1e-4)
    assert worse[2] * 1e3 == pytest.approx(expected, abs=0.01)
    assert other[2] == pytest.approx(max(result.lobes), abs=1e-4)

    # One diagonal corner of each square lies on either curve.
    for q, qb, side in (worse, other):
        on_first = [np.interp(x, cell.first.forced, cell.first.response) - y
                    for x, y in ((q, qb), (q + side, qb + side))]
        on_second = [np.interp(y, cell.second.forced, cell.second.response) - x
                     for x, y in ((q, qb), (q + side, qb + side))]
        assert min(abs(value) for value in on_first) < 1e-3
        assert min(abs(value) for value in on_second) < 1e-3


@pytest.mark.parametrize("swapped", [False, True], ids=["q_low_worse", "q_high_worse"])
def test_worse_lobe_comes_first(swapped):
    cell = Butterfly(tanh_inverter(0.5), tanh_inverter(0.75))
    cell = cell.swapped() if swapped else cell
    result = snm.measure(cell)
    worse, other = pictures.squares(cell, result)

    assert abs(result.lobes[0] - result.lobes[1]) > 0.05
    assert worse[2] == pytest.approx(result.snm, abs=1e-9)
    assert other[2] == pytest.approx(max(result.lobes), abs=1e-9)
    worse_lobe = int(np.argmin(result.lobes))
    assert (worse[0] < other[0]) == (worse_lobe == 0)


@pytest.mark.parametrize("offset, fails", [(0.005, False), (-0.005, False), (0.02, True), (-0.02, True)])
def test_square_must_match_values_row(offset, fails):
    folder = RUN / "spec" / "hold" / "ff"
    if fails:
        with pytest.raises(PictureError, match="not the run the row came from"):
            pictures.butterfly(folder, 426.873 + offset)
    else:
        pictures.butterfly(folder, 426.873 + offset)


def test_missing_sweep_fails(tmp_path):
    shutil.copytree(RUN / "spec" / "hold" / "ff", tmp_path / "ff")
    (tmp_path / "ff" / "sweep_qb_0").unlink()

    with pytest.raises(PictureError, match="sweep_qb_0 is missing"):
        pictures.butterfly(tmp_path / "ff", 426.873)


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(PictureError, match="no such run folder"):
        pictures.butterfly(tmp_path / "ff", 426.873)


def test_garbled_sweep_fails(tmp_path):
    shutil.copytree(RUN / "spec" / "hold" / "ff", tmp_path / "ff")
    sweep = tmp_path / "ff" / "sweep_q_0"
    lines = sweep.read_text().splitlines()
    lines[10] = lines[10].replace("e-", "x-", 1)
    sweep.write_text("\n".join(lines) + "\n")

    with pytest.raises(PictureError, match="sweep_q_0:11: a value is not a number"):
        pictures.butterfly(tmp_path / "ff", 426.873)


# RETENTION

def test_retention_samples_by_corner():
    limit, corners, count = pictures.retention_limit(CASES / "limits.toml")
    samples = pictures.retention(pictures.read_values(RUN / "spec" / "values.csv"), corners, count)

    assert (limit, count) == (500.0, 3)
    assert list(samples) == ["tt", "ss", "ff", "sf", "fs"]
    assert list(samples["fs"][0]) == [1, 2, 3]
    assert list(samples["fs"][1]) == [163.428, 182.52, 162.305]


@pytest.mark.parametrize("name, message", [("drv_no_sf.csv", "0 retention_voltage samples at sf"),
                                           ("drv_short.csv", "2 retention_voltage samples at fs")])
def test_retention_without_its_samples_fails(name, message):
    with pytest.raises(PictureError, match=message):
        pictures.retention(pictures.read_values(CASES / name), ("tt", "ss", "ff", "sf", "fs"), 3)


@pytest.mark.parametrize("values, worst", [([120.0, 150.0, 110.0], 1), ([150.0, 120.0, 110.0], 0),
                                           ([110.0, 120.0, 150.0], 2)])
def test_worst_sample_is_the_greatest(values, worst):
    assert pictures.worst_sample(np.array(values)) == worst


@pytest.mark.parametrize("name, message", [("limits_no_drv.toml", "no retention_voltage row"),
                                           ("missing.toml", "cannot read the limits")])
def test_limits_without_retention_row_fail(name, message):
    with pytest.raises(PictureError, match=message):
        pictures.retention_limit(CASES / name)


# LAYOUTS

def test_layout_is_rendered_to_its_aspect(tmp_path):
    gds = draw(tmp_path, "bitcell6t", 1.33, 3.39)
    view, size = pictures.layout_view(gds, "bitcell6t", LYP, 600)
    pictures.save_layout(view, size, tmp_path / "cell.png")

    assert size == (round(600 * 1.25 * 1.33 / 3.39), 600)
    assert (tmp_path / "cell.png").read_bytes().startswith(PNG)


@pytest.mark.parametrize("missing", ["gds", "lyp"])
def test_layout_without_its_files_fails(tmp_path, missing):
    gds = draw(tmp_path, "bitcell6t", 1.33, 3.39)
    if missing == "gds":
        gds = tmp_path / "array16x16.gds"
    lyp = tmp_path / "sg13g2.lyp" if missing == "lyp" else LYP

    with pytest.raises(PictureError, match="no layout" if missing == "gds" else "no layer properties"):
        pictures.layout_view(gds, "bitcell6t", lyp, 600)


def test_layout_without_its_cell_fails(tmp_path):
    gds = draw(tmp_path, "tapstrap", 1.33, 3.39)

    with pytest.raises(PictureError, match="no cell bitcell6t"):
        pictures.layout_view(gds, "bitcell6t", LYP, 600)


@pytest.mark.parametrize("garbled", ["gds", "lyp"])
def test_layout_with_garbled_files_fails(tmp_path, garbled):
    gds = draw(tmp_path, "bitcell6t", 1.33, 3.39)
    broken = tmp_path / f"broken.{garbled}"
    broken.write_text("not a layout\n")

    if garbled == "gds":
        gds = broken
    lyp = broken if garbled == "lyp" else LYP

    with pytest.raises(PictureError, match="KLayout cannot read it"):
        pictures.layout_view(gds, "bitcell6t", lyp, 600)


# COMMAND LINE

def arguments(tmp_path, run=RUN):
    gds = tmp_path / "gds"
    gds.mkdir(exist_ok=True)
    draw(gds, "bitcell6t", 1.33, 3.39)
    draw(gds, "array16x16", 35.8, 62.4)
    return ["--bitcell", str(run), "--study", *map(str, STUDY), "--gds", str(gds), "--out", str(tmp_path / "doc"),
            "--limits", str(CASES / "limits.toml"), "--lyp", str(LYP)]


def test_every_picture_is_written(tmp_path, capsys):
    assert pictures.main(arguments(tmp_path)) == 0

    printed = capsys.readouterr().out.splitlines()
    assert len(printed) == len(pictures.PICTURES)
    for name in pictures.PICTURES.values():
        path = tmp_path / "doc" / name
        assert path.read_bytes().startswith(PNG)
        assert path.stat().st_size < 150_000


def test_missing_values_file_fails(tmp_path, capsys):
    shutil.copytree(RUN, tmp_path / "run")
    (tmp_path / "run" / "spec" / "values.csv").unlink()

    assert pictures.main(arguments(tmp_path, tmp_path / "run")) == 1
    assert capsys.readouterr().err.startswith("pictures: ")
    assert not (tmp_path / "doc").exists()


@pytest.mark.parametrize("table, message", [("study_fs.csv", "cannot read the run table"),
                                            ("tt", "two study tables are of one corner")])
def test_missing_or_twice_given_study_table_fails(tmp_path, capsys, table, message):
    given = arguments(tmp_path)
    given[given.index("--study") + 2] = str(STUDY[0]) if table == "tt" else str(tmp_path / table)

    assert pictures.main(given) == 1
    assert message in capsys.readouterr().err
