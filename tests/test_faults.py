import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from snipcell.blocks import bitcell6t
from snipcell.blocks.bitcell6t import Size

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"
sys.path.insert(0, str(FAULTS))
import make_patches  # noqa: E402


def entries(name="bitcell"):
    config = tomllib.loads((ROOT / "signoff" / f"{name}.toml").read_text())
    return {entry["name"]: entry for entry in config.get("fault", [])}


def planted(tmp_path, name):
    shutil.copytree(ROOT / "xschem", tmp_path / "xschem")
    done = subprocess.run(["patch", "-p1", "--forward", "--batch", "-i", str(FAULTS / f"{name}.patch")],
                          cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return bitcell6t.sizes(tmp_path / "xschem" / "bitcell6t.sch")


def test_patches_follow_the_schematic():
    for name, text in make_patches.patches().items():
        assert (FAULTS / f"{name}.patch").read_text() == text, f"{name}.patch is stale; run tests/faults/make_patches.py"


@pytest.mark.parametrize("name", ["pull_down_cut_to_access_width", "access_length_tripled"])
def test_patch_says_it_is_a_test_bug(name):
    assert (FAULTS / f"{name}.patch").read_text().startswith("Deliberate test bug: ")


def test_pull_down_cut_to_access_width(tmp_path):
    sound = bitcell6t.sizes()
    faulty = planted(tmp_path, "pull_down_cut_to_access_width")
    assert faulty == dict(sound, pull_down=Size(sound["access"].w, sound["pull_down"].l))
    assert faulty != sound


def test_access_length_tripled(tmp_path):
    sound = bitcell6t.sizes()
    faulty = planted(tmp_path, "access_length_tripled")
    assert faulty == dict(sound, access=Size(sound["access"].w, round(3 * sound["access"].l, 6)))


@pytest.mark.parametrize("name, fails", [
    ("pull_down_cut_to_access_width", "spec:read_snm"),
    ("access_length_tripled", "spec:write_margin"),
])
def test_fault_entries(name, fails):
    entry = entries()[name]
    assert entry == {"name": name, "patch": f"tests/faults/{name}.patch", "build": "make views", "fails": fails}


def test_the_faulty_cells_are_drawn(tmp_path):
    for name in ("pull_down_cut_to_access_width", "access_length_tripled"):
        folder = tmp_path / name
        folder.mkdir()
        bitcell6t.draw(planted(folder, name))


# THE ARRAY'S FAULT

def test_tap_row_deleted(tmp_path):
    """The patch applies to a copy of the library and leaves tap rows at the ends of the columns only."""
    patch = FAULTS / "tap_row_deleted.patch"
    assert patch.read_text().startswith("Deliberate test bug: ")
    shutil.copytree(ROOT / "snipcell", tmp_path / "snipcell")
    done = subprocess.run(["patch", "-p1", "--forward", "--batch", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    found = subprocess.run([sys.executable, "-c", "from snipcell.blocks import array16x16; print(array16x16.TAP_ROWS_AT)"],
                           cwd=tmp_path, capture_output=True, text=True)
    assert found.stdout.strip() == "(0, 16)", found.stderr
    assert entries("array")["tap_row_deleted"] == {"name": "tap_row_deleted", "patch": "tests/faults/tap_row_deleted.patch",
                                                   "build": "make views", "fails": "spec:tap_distance"}
