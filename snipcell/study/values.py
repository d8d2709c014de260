import csv
import datetime
import math
import re
import subprocess
from pathlib import Path

HEADER = ["row", "where", "value", "unit", "netlist"]
SEED = re.compile(r"^\.option seed=(\d+)(?:\s.*)?$", re.M)


def records(folder, known, error):
    """(path, [(line, fields)]) of a signoff run's spec/values.csv. A missing file, another header, a line of
    another width or a row not in KNOWN raises ERROR."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise error(f"{path}: no values; the run did not finish")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        if next(reader, None) != HEADER:
            raise error(f"{path}: the header is not {','.join(HEADER)}")
        found = list(enumerate(reader, 2))
    for line, record in found:
        if len(record) != len(HEADER) or record[0] not in known:
            raise error(f"{path}:{line}: cannot read {record}")
    return path, found


def number(text):
    """The value of a field, or nan where it is no finite number."""
    try:
        value = float(text)
    except ValueError:
        return math.nan
    return value if math.isfinite(value) else math.nan


def commit(root, error):
    """The short commit of ROOT, marked where files outside doc/ differ from it. The documents under doc/ are what
    the flow writes after its runs, so they do not mark a run's commit."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".", ":!doc"], cwd=root,
                             capture_output=True, text=True)
    if head.returncode or changed.returncode:
        raise error(f"git cannot name the commit: {head.stderr.strip() or changed.stderr.strip()}")
    return head.stdout.strip() + (" with uncommitted changes" if changed.stdout.strip() else "")


def span(seeds):
    """'1 to 40' for a run of seeds, else the seeds one by one."""
    if len(seeds) > 1 and list(seeds) == list(range(seeds[0], seeds[-1] + 1)):
        return f"{seeds[0]} to {seeds[-1]}"
    return ", ".join(map(str, seeds))


def seeds(folder, error):
    """The seeds of a run's decks. A sample's deck must take its sample's number, and every other deck seed 1."""
    found = set()
    for deck in Path(folder).glob("spec/*/*/run.sp"):
        named = SEED.findall(deck.read_text())
        sample = re.search(r"_sample_(\d+)$", deck.parent.name)
        expected = int(sample[1]) if sample else 1
        if [int(seed) for seed in named] != [expected]:
            raise error(f"{deck}: seeds {', '.join(named) or 'none'}, where seed {expected} is expected")
        found.add(expected)
    if not found:
        raise error(f"{folder}: no run deck names its seed")
    return sorted(found)


def run_info(folder, dated, root, error):
    """Commit, date and seeds of a run folder. The date is that of the file DATED, which the run writes last."""
    stamp = datetime.datetime.fromtimestamp((Path(folder) / dated).stat().st_mtime, datetime.timezone.utc)
    return {"commit": commit(root, error), "date": stamp.strftime("%Y-%m-%d %H:%M UTC"),
            "seeds": span(seeds(folder, error))}
