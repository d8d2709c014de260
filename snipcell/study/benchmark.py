import argparse
import resource
import shutil
import sys
import time
from pathlib import Path

import numpy as np

from snipcell.study import sweep
from snipcell.study.runner import StudyError

SUPPLIES = sweep.grid()[::4][:12]  # 1.2 V down to 0.32 V in 80 mV steps
SEEDS = tuple(range(1, 11))


def _cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def timed(jobs, texts, work):
    """Wall and processor time of the jobs run one after another, and their figures."""
    start, cpu = time.perf_counter(), _cpu()
    values = {}
    for job in jobs:
        key, figures, reason = sweep.run_job(job, texts, work)
        if reason is not None:
            raise StudyError(reason)
        values.update(figures["values"])
    return (time.perf_counter() - start, _cpu() - cpu), values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m snipcell.study.benchmark",
                                     description="12 supplies x 10 samples of each figure, batched and "
                                                 "as one ngspice process a sample, one after the other.")
    parser.add_argument("--work", type=Path, default=sweep.OUT / "benchmark")
    arguments = parser.parse_args(argv)
    texts = sweep.texts()
    shutil.rmtree(arguments.work, ignore_errors=True)

    total = {"batched": np.zeros(2), "alone": np.zeros(2)}
    print(f"{len(SUPPLIES)} supplies ({SUPPLIES[0]:g} to {SUPPLIES[-1]:g} V) x {len(SEEDS)} samples, tt, one core")
    for figure in sweep.FIGURES:
        try:
            batched, together = timed([sweep.Job(figure, "tt", SEEDS, SUPPLIES)], texts, arguments.work)
            alone, apart = timed([sweep.Job(figure, "tt", (seed,), SUPPLIES) for seed in SEEDS], texts, arguments.work)
        except StudyError as error:
            print(f"benchmark: {error}", file=sys.stderr)
            return 1
        same = "the same figures" if together == apart else "DIFFERENT figures"
        print(f"{figure}: {line(batched, alone)}, {same}")
        total["batched"] += batched
        total["alone"] += alone
        if together != apart:
            return 1
    print(f"all: {line(total['batched'], total['alone'])}")
    return 0


def line(batched, alone):
    return (f"batched {batched[0]:.1f} s wall, {batched[1]:.1f} s processor; one process a sample "
            f"{alone[0]:.1f} s wall, {alone[1]:.1f} s processor; ratio {batched[0] / alone[0]:.3f} wall, "
            f"{batched[1] / alone[1]:.3f} processor")


if __name__ == "__main__":
    sys.exit(main())
