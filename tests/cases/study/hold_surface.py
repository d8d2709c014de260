import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))
from snipcell.study import spread, spread_report, sweep  # noqa: E402

# Writes the hold SNM's surface points of a spread run, and its v0(chi) line, as a case for
# tests/test_fit.py:  .venv/bin/python tests/cases/study/hold_surface.py build/study/spread-tt-n100


def main(run):
    table = spread.read_table(Path(run) / "spread.csv")
    line = spread_report.lines(table, spread_report.minimum_supplies(table))["hold"]
    vcc, chi, values = spread_report.surface_points(table, "hold")
    title = (f"written by tests/cases/study/hold_surface.py from {table.title.split(':')[0]}; "
             f"hold v0(chi) line c1 = {line['c1'].value!r}, c2 = {line['c2'].value!r}")
    sweep.write_rows(Path(__file__).parent / "hold_surface_spread_tt_n100.csv", title, ("supply_v", "chi_v", "worst_mv"),
                     ([repr(float(v)), repr(float(c)), repr(float(w))] for v, c, w in zip(vcc, chi, values)))


if __name__ == "__main__":
    main(sys.argv[1])
