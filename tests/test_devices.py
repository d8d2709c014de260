import numpy as np
import pytest

from snipcell.study import devices
from snipcell.study.runner import StudyError

# tests/cases/sizing/nmos_on_operating_point.sp, an operating point written apart from the
# module and run once on its own with ngspice on 2026-12-25: -i(Vdrain) = 4.005261e-04 A.
OPERATING_POINT_A = 4.005261e-4


def test_the_on_current_at_tt_against_the_operating_point(tmp_path):
    found = devices.currents("tt", tmp_path, lengths=(0.13,))
    assert found[0.13][1.2] == pytest.approx(OPERATING_POINT_A, rel=0.01)


def made_up(tmp_path, rows=None):
    gates = np.arange(7) * devices.STEP
    currents = rows if rows is not None else [-(1e-11 * 10 ** (4 * gates)), -(2e-11 * 10 ** (4 * gates))]
    np.savetxt(tmp_path / "devices", np.column_stack([gates, *currents]))
    return tmp_path / "devices"


def test_read_takes_each_gate_point_as_a_magnitude(tmp_path):
    found = devices.read(made_up(tmp_path), (0.13, 0.4))
    assert found[0.13][0.0] == pytest.approx(1e-11) and found[0.4][0.6] == pytest.approx(2e-11 * 10 ** 2.4)
    assert set(found[0.4]) == set(devices.GATES)


@pytest.mark.parametrize("garble, message", [
    (lambda path: path.unlink(), "missing or garbled"),
    (lambda path: path.write_text("0 1e-9 x\n"), "missing or garbled"),
    (lambda path: path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n"), "not the 7 gate points"),
    (lambda path: path.write_text(path.read_text().replace("0.000000000000000000e+00", "1.000000000000000000e-01", 1)),
     "the gate runs"),
])
def test_a_missing_or_garbled_table_fails(tmp_path, garble, message):
    path = made_up(tmp_path)
    garble(path)
    with pytest.raises(StudyError, match=message):
        devices.read(path, (0.13, 0.4))


def test_a_current_that_does_not_rise_fails(tmp_path):
    gates = np.arange(7) * devices.STEP
    flat = -np.full(7, 1e-6)
    with pytest.raises(StudyError, match="l = 0.4 um does not rise"):
        devices.read(made_up(tmp_path, [-(1e-11 * 10 ** (4 * gates)), flat]), (0.13, 0.4))


def test_the_table_gives_units_and_the_current_per_square():
    rows = {0.13: {0.0: 2e-11, 0.2: 5e-9, 0.6: 2e-5, 1.2: 4e-4},
            0.26: {0.0: 4e-11, 0.2: 1e-8, 0.6: 1e-5, 1.2: 2e-4}}
    text = devices.table({"tt": rows}, "a run")
    assert "| tt | 0.13 | 20.00 | 5.000 | 20.000 | 400.00 | 1.00 | 1.00 | 1.00 | 1.00 |" in text
    # twice the current at twice the length is four times the least length's per square; half is 1
    assert "| tt | 0.26 | 40.00 | 10.000 | 10.000 | 200.00 | 4.00 | 4.00 | 1.00 | 1.00 |" in text


def test_the_table_replaces_only_its_own_lines(tmp_path):
    path = tmp_path / "sizing.md"
    path.write_text(f"head\n\n{devices.BEGIN}\nold\n\n{devices.END}\n\ntail\n")
    devices.write_table(path, f"{devices.BEGIN}\nnew\n")
    assert path.read_text() == f"head\n\n{devices.BEGIN}\nnew\n\n{devices.END}\n\ntail\n"
    path.write_text(f"head\n{devices.END}\n{devices.BEGIN}\n")
    with pytest.raises(StudyError, match="no line .* after"):
        devices.write_table(path, "new")
    path.write_text(f"head\n{devices.BEGIN}\n{devices.BEGIN}\n{devices.END}\n")
    with pytest.raises(StudyError, match="or more than one"):
        devices.write_table(path, "new")
    with pytest.raises(StudyError, match="cannot read"):
        devices.write_table(tmp_path / "absent.md", "new")
