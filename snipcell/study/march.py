import argparse
import concurrent.futures
import json
import re
import sys
import time
from pathlib import Path

from snipcell import spice
from snipcell.measure import march, retention
from snipcell.measure.post import MeasureError
from snipcell.study import runner
from snipcell.study.runner import StudyError, header, read

ROOT = runner.ROOT
BENCH = ROOT / "build" / "benches" / "march.sp"
LATCHES = ROOT / "build" / "benches" / "retention_latches.txt"
ARRAY = ROOT / "build" / "extracted" / "array16x16.spice"
OUT = ROOT / "build" / "study" / "march"
SUPPLY = 1.2
FINE = "5p"  # the repeated read's step
AGREE = 0.005  # V, the split at the fine step against the march's
WORKERS = 5  # ngspice runs at once, one thread each
TRAN = re.compile(r"(?m)^tran \S+ \S+$")


# DECK

def blocks(latches=LATCHES):
    """The four files that the bench includes, with the storage nets as the extracted array names them."""
    try:
        found = retention.read_list(latches)
        return {"march_stimulus.inc": march.stimulus(march.schedule(), latches),
                "retention_nodesets.inc": retention.nodesets(found, latches, flat=True),
                "march_save.inc": march.saves(found, latches, flat=True),
                "march_table.inc": march.writes(found, latches, flat=True)}
    except (retention.LatchError, MeasureError) as error:
        raise StudyError(str(error)) from None


def deck(corner, array_text, step=march.STEP, cycles=None, bench=BENCH):
    """The march bench with the models at a corner and the array netlist before it, as signoff runs it; with
    cycles, the transient stops at the end of that many cycles."""
    body = read(bench, "make views netlists the benches").split("\n", 1)[1]
    stop = march.stop() if cycles is None else cycles * march.CYCLE
    body, count = TRAN.subn(f"tran {step} {stop * 1e9:g}n", body)
    if count != 1:
        raise StudyError(f"{bench} holds {count} tran lines, not one")
    return header("march", corner, SUPPLY) + array_text + "\n" + body


def run(folder, corner, array_text, step=march.STEP, cycles=None, files=None):
    """The judged march of one run, its seconds and ngspice's peak memory in KiB."""
    start = time.perf_counter()
    done = spice.execute(deck(corner, array_text, step, cycles), folder, blocks() if files is None else files, peak=True)
    return march.measure(folder, cycles), time.perf_counter() - start, done.peak_kib


# STUDY

def least(results):
    """The corner and the read with the smallest split of {corner: Result}."""
    corner = min(results, key=lambda name: results[name].smallest.value)
    return corner, results[corner].smallest


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m snipcell.study.march",
                                     description="the march at each corner with its time and memory, and its least split read again at a fine step")
    parser.add_argument("--corners", nargs="+", default=list(spice.CORNERS), choices=spice.CORNERS)
    parser.add_argument("--netlist", type=Path, default=ARRAY)
    parser.add_argument("--out", type=Path, default=OUT)
    args = parser.parse_args(argv)
    out = args.out / time.strftime("%Y%m%d-%H%M%S")

    try:
        array_text = read(args.netlist, "signoff extract signoff/array.toml array16x16 writes it")
        with concurrent.futures.ThreadPoolExecutor(min(WORKERS, len(args.corners))) as pool:
            runs = dict(zip(args.corners, pool.map(lambda corner: run(out / corner, corner, array_text), args.corners)))
        worst, smallest = least({corner: found for corner, (found, _, _) in runs.items()})
        fine, seconds, peak = run(out / f"{worst}-{FINE}", worst, array_text, FINE, smallest.op.cycle + 1)
        again = next(access for access in fine.reads if (access.op, access.bit) == (smallest.op, smallest.bit))
    except (StudyError, spice.SpiceError, MeasureError) as error:
        print(f"march: {error}", file=sys.stderr)
        return 1

    title = (f"march study, {time.strftime('%Y-%m-%d')}, commit {runner.commit()}, "
             f"python -m snipcell.study.march {' '.join(argv if argv is not None else sys.argv[1:])}".rstrip())
    lines = [title, "", "| corner | fails | least split (mV) | read that sets it | time (s) | peak memory (MiB) |",
             "|---|---|---|---|---|---|"]
    for corner, (result, elapsed, memory) in runs.items():
        found = result.smallest
        lines.append(f"| {corner} | {len(result.fails)} | {found.value * 1e3:.1f} | {found.op}, bit {found.bit} "
                     f"| {elapsed:.0f} | {memory / 1024:.0f} |")
    difference = again.value - smallest.value
    lines += ["", f"The least split, {smallest}, at {worst} and a {march.STEP} step, read again over the first "
                  f"{smallest.op.cycle + 1} cycles at a {FINE} step: {again.value * 1e3:.2f} mV, a difference of "
                  f"{difference * 1e3:+.2f} mV (at most {AGREE * 1e3:g}), in {seconds:.0f} s and {peak / 1024:.0f} MiB."]
    misses = [f"{corner}: {len(result.fails)} fails" for corner, (result, _, _) in runs.items() if result.fails]
    misses += [f"the fine step moves the split by {difference * 1e3:+.2f} mV"] if abs(difference) > AGREE else []
    lines += ["", "misses:" if misses else "misses: none"] + [f"- {miss}" for miss in misses]
    text = "\n".join(lines) + "\n"
    print(text)
    out.mkdir(parents=True, exist_ok=True)
    (out / "table.md").write_text(text)
    (out / "results.json").write_text(json.dumps(
        {"title": title, "netlist": str(args.netlist.resolve()),
         "corners": {corner: {"fails": len(result.fails), "split_min_mv": result.smallest.value * 1e3,
                              "read": f"{result.smallest.op}, bit {result.smallest.bit}", "seconds": round(elapsed, 1),
                              "peak_kib": memory} for corner, (result, elapsed, memory) in runs.items()},
         "fine": {"corner": worst, "step": FINE, "split_mv": again.value * 1e3, "march_split_mv": smallest.value * 1e3,
                  "seconds": round(seconds, 1), "peak_kib": peak}}, indent=1) + "\n")
    print(f"run folder: {out}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
