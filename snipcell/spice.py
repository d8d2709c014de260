import dataclasses
import os
import re
import subprocess
from pathlib import Path

from snipcell.tech.sg13g2 import KIT, TechError, kit_root as _kit_root

OSDI = ("psp103.osdi", "psp103_nqs.osdi")
CORNERS = ("tt", "ss", "ff", "sf", "fs")
# ngspice only warns when a control line names a vector that does not exist.
ERROR = re.compile(r"^\s*(error|fatal)\b|^warning from checkvalid\b", re.I | re.M)


class SpiceError(RuntimeError):
    pass


def kit_root():
    try:
        return _kit_root()
    except TechError as error:
        raise SpiceError(str(error)) from None


def spiceinit():
    """.spiceinit for a run folder: one thread, the kit's OSDI models by absolute path."""
    lines = ["set num_threads=1", "set ngbehavior=hsa"]
    for name in OSDI:
        path = kit_root() / "libs.tech/ngspice/osdi" / name
        if not path.is_file():
            raise SpiceError(f"the kit's compiled model {path} is missing")
        lines.append(f"osdi '{path}'")
    return "\n".join(lines) + "\n"


def models(corner, mismatch=False):
    """The .lib line of the kit's low-voltage MOS models at a process corner."""
    if corner not in CORNERS:
        raise SpiceError(f"no process corner '{corner}'; the kit's corners are {', '.join(CORNERS)}")
    library = kit_root() / "libs.tech/ngspice/models/cornerMOSlv.lib"
    suffix = "_mismatch" if mismatch else ""
    return f".lib {library} mos_{corner}{suffix}\n"


@dataclasses.dataclass(frozen=True)
class Run:
    output: str
    peak_kib: int | None  # the ngspice process's peak resident memory, when it was measured


# The rusage that wait4 gives a child of this process also counts the Python process it
# was forked from, which is larger than ngspice, so GNU time measures ngspice instead.
TIME = "/usr/bin/time"
PEAK = re.compile(r"^peak_kib (\d+)$", re.M)


def execute(deck, folder, files=None, peak=False):
    """Run a deck in batch mode in its own folder, with FILES ({name: text}) written beside
    it, and with its peak memory measured when PEAK is set; a Run, or SpiceError."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    for name, text in (files or {}).items():
        (folder / name).write_text(text)
    (folder / "run.sp").write_text(deck)
    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    command = ["ngspice", "-b", "run.sp"]
    if peak:
        if not os.access(TIME, os.X_OK):
            raise SpiceError(f"{TIME} (GNU time) is not installed; it measures ngspice's peak memory")
        command = [TIME, "-f", "peak_kib %M", "-o", "peak", *command]
    try:
        done = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    output = done.stdout + done.stderr
    (folder / "run.log").write_text(output)
    if done.returncode != 0:
        raise SpiceError(f"ngspice exited with {done.returncode} in {folder}; see run.log")
    found = ERROR.search(output)
    if found:
        line = output[found.start():].splitlines()[0].strip()
        raise SpiceError(f"ngspice reported '{line}' in {folder}")
    if not peak:
        return Run(output, None)
    measured = PEAK.findall((folder / "peak").read_text()) if (folder / "peak").is_file() else []
    if len(measured) != 1:
        raise SpiceError(f"GNU time left no peak memory in {folder}/peak")
    return Run(output, int(measured[0]))


def run(deck, folder):
    """Run a deck in batch mode in its own folder; ngspice's output, or SpiceError."""
    return execute(deck, folder).output
