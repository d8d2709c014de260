import importlib.util
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from snipcell import tech

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("tap_lvs", ROOT / "rules" / "tap_lvs.py")
tap_lvs = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tap_lvs)

PASSED = "| Outcome          | Comparison mode: PASS (netlists match).                      |\n"
FAILED = "| Outcome          | Comparison mode: FAIL (netlists do not match).               |\n"


# OUTCOME LINE
def test_match_line_passes():
    assert tap_lvs.outcome("log\n" + PASSED)[0]


def test_mismatch_line_fails():
    assert not tap_lvs.outcome(FAILED)[0]


def test_last_outcome_counts_in_both_orders():
    assert not tap_lvs.outcome(PASSED + FAILED)[0]
    assert tap_lvs.outcome(FAILED + PASSED)[0]


def test_log_without_outcome_is_an_error():
    with pytest.raises(ValueError):
        tap_lvs.outcome("| Status | PASS |\n")


def test_missing_layout_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        tap_lvs.run(tmp_path / "none.gds", ROOT / "rules" / "taprow.cdl", tmp_path / "run")


# THE KIT'S DECK ON THE BUILT ROW
BUILT = ROOT / "build" / "gds" / "taprow.gds"


def netlist_copy(folder):
    """The row's netlist beside copies of the built cell netlists, so that its includes resolve."""
    (folder / "rules").mkdir(parents=True)
    shutil.copytree(ROOT / "build" / "netlists", folder / "build" / "netlists")
    shutil.copy(ROOT / "rules" / "taprow.cdl", folder / "rules")
    return folder / "rules" / "taprow.cdl"


def test_row_as_built_matches(tmp_path):
    assert tap_lvs.run(BUILT, netlist_copy(tmp_path), tmp_path / "run")[0]


def test_row_without_well_tie_fails(tmp_path):
    """The tap cell's n-well tie is cut out, so the pull-up bodies float and the deck must find it."""
    layout = db.Layout()
    layout.read(str(BUILT))
    kit = tech.load()
    activ, well = (layout.layer(*kit.layer(name)) for name in ("Activ", "NWell"))
    tap = layout.cell("tapstrap")
    ties = db.Region(tap.shapes(activ)) & db.Region(tap.shapes(well))
    assert not ties.is_empty()
    left = db.Region(tap.shapes(activ)) - ties
    tap.shapes(activ).clear()
    tap.shapes(activ).insert(left)
    broken = tmp_path / "taprow.gds"
    layout.write(str(broken))
    assert not tap_lvs.run(broken, netlist_copy(tmp_path), tmp_path / "run")[0]
