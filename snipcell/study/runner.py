import dataclasses
import hashlib
import json
import multiprocessing
import os
import re
import shutil
import subprocess
from pathlib import Path

from snipcell import spice
from snipcell.blocks import bitcell6t
from snipcell.measure import drv, snm, write
from snipcell.measure.post import MeasureError

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "build" / "benches"
# The netlist names the schematic's instances with the kit symbols' spiceprefix X.
NAMES = {role: tuple(f"X{name}" for name in names) for role, names in bitcell6t.PAIRS.items()}
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)

# The write bench's control replaced: the supply walks down from the top in fixed steps,
# the wordline is swept from 0 to VDD at each, and the walk stops after the first supply
# at which the cell does not start holding q = VDD or q does not fall below qb under VDD.
WRITE_WALK = """\
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
let supply = {top}
let k = 0
while k < {count}
  alterparam vdd = $&supply
  reset
  let increment = supply / {points}
  dc vwl 0 $&supply $&increment
  wrdata sweep_walk_$&k v(wl) v(xdut.q) v(xdut.qb) v(vdd)
  let flip = vecmax((v(xdut.q) lt v(xdut.qb)) * (v(wl) lt const.supply - 1e-6))
  let held = v(xdut.q)[0] - v(xdut.qb)[0]
  set sweep = $curplot
  setplot const
  let flipped = {{$sweep}}.flip
  let holding = {{$sweep}}.held
  destroy all
  if flipped < 0.5
    break
  end
  if holding <= 0
    break
  end
  let k = k + 1
  let supply = supply - {step}
end
.endc"""
WALK_POINTS = 250  # wordline steps from 0 to VDD


class StudyError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Job:
    kind: str
    cell: tuple  # ((role, w, l), ...) in um, every role of NAMES
    corner: str
    supply: float = 1.2
    seed: int | None = None

    @property
    def key(self):
        size = "_".join(f"{role}{w:g}x{l:g}" for role, w, l in self.cell)
        seed = "" if self.seed is None else f"_s{self.seed}"
        return f"{size}/{self.kind}_{self.corner}_{self.supply:g}{seed}"


def cell(sizes):
    """A job's cell from {role: (w, l)} or {role: Size}."""
    found = []
    for role in NAMES:
        if role not in sizes:
            raise StudyError(f"the cell has no {role.replace('_', ' ')} size")
        w, l = sizes[role]
        found.append((role, round(float(w), 6), round(float(l), 6)))
    return tuple(found)


# DECKS

def read(path, what):
    """A file's text, or StudyError naming what writes it."""
    try:
        return Path(path).read_text()
    except OSError:
        raise StudyError(f"{path} is missing; {what}") from None


def bench_text(name, folder=BENCHES):
    path = Path(folder) / f"{name}.sp"
    try:
        return path.read_text()
    except OSError:
        raise StudyError(f"{path} is missing; make views netlists the benches") from None


def sized(text, sizes):
    """The deck with the six devices of .subckt bitcell6t at the cell's sizes."""
    start = text.find("\n.subckt bitcell6t ")
    end = text.find("\n.ends", start)
    if start < 0 or end < 0:
        raise StudyError("the deck holds no .subckt bitcell6t")
    body = text[start:end]
    for role, w, l in sizes:
        for name in NAMES[role]:
            line = re.compile(rf"^({name} .*?)\bw=\S+ l=\S+", re.M)
            body, count = line.subn(rf"\g<1>w={w:g}u l={l:g}u", body)
            if count != 1:
                raise StudyError(f"the bitcell in the deck has {count} lines of {name} with w= l=, not 1")
    return text[:start] + body + text[end:]


# Mismatch is drawn under .option seed, which ngspice applies again at every reset, so an
# alterparam and reset inside a run keep the sample.
def header(title, corner, supply, seed=None):
    text = f"* {title} at {corner}, {supply:g} V\n{spice.models(corner, mismatch=seed is not None)}"
    if seed is not None:
        text += f".option seed={seed}\n"
    return text + f".param vdd={supply:g}\n"


def write_walk(text, top=write.WALK_TOP, step=write.WALK_STEP, floor=write.WALK_FLOOR):
    """The write bench with its control replaced by the supply walk."""
    start, end = text.find(".csparam top="), text.find(".endc")
    if start < 0 or end < start:
        raise StudyError("the write bench has no .csparam top= ... .endc block to replace")
    count = round((top - floor) / step) + 1
    control = WRITE_WALK.format(top=top, step=step, count=count, points=WALK_POINTS)
    return text[:start] + control + text[end + len(".endc"):]


def deck(job, texts):
    """The whole deck of a job, from the netlisted benches in texts (by bench name)."""
    bench = "write" if job.kind in ("write_walk", "write_at") else job.kind
    if bench not in texts:
        raise StudyError(f"no netlisted bench '{bench}'")
    text = sized(texts[bench], job.cell)
    if job.kind == "write_walk":
        text = write_walk(text)
    if job.kind == "write_at":
        text = write_walk(text, top=job.supply, floor=job.supply)
    body = text.split("\n", 1)[1]
    return header(job.kind, job.corner, job.supply, job.seed) + body


# MEASURES

def measure(job, folder, output):
    """The job's figures, as {name: number}; MeasureError when the run cannot give them."""
    if job.kind in ("hold", "read"):
        results = snm.follow(snm.read_walk(folder))
        return {"snm_mv": results[-1].snm * 1e3, "stable_points": results[-1].stable_points,
                "walk": [[round(result.supply, 6), result.snm * 1e3] for result in results]}
    if job.kind == "write":
        return {"margin_mv": write.read(folder).margin * 1e3}
    if job.kind == "write_walk":
        found = write.walk(folder)
        return {"lowest_mv": None if found.lowest is None else found.lowest * 1e3, "ends": found.ends}
    if job.kind == "write_at":
        held, written = write.single(folder, job.supply)
        return {"held": held, "written": written}
    if job.kind == "drv":
        return {"drv_mv": drv.measure(folder).drv * 1e3}
    if job.kind == "leak":
        return {"current_na": printed(output, "current_na")}
    raise StudyError(f"no measure for the kind '{job.kind}'")


def printed(output, name):
    """The one value that ngspice printed as 'NAME = value'."""
    values = [value for key, value in FIGURE.findall(output) if key == name]
    if len(values) != 1:
        raise MeasureError(f"ngspice printed {len(values)} values of {name}, not 1")
    try:
        return float(values[0])
    except ValueError:
        raise MeasureError(f"ngspice printed {name} = {values[0]}, which is no number") from None


def run_job(job, texts, work):
    """Run one job in its own folder under work; (key, figures, None) or (key, None, reason).
    A folder is removed once its figures are in, and kept when the job failed."""
    folder = Path(work) / job.key
    if folder.exists():
        shutil.rmtree(folder)
    try:
        output = spice.run(deck(job, texts), folder)
        figures = measure(job, folder, output)
    except (spice.SpiceError, MeasureError, StudyError) as error:
        return job.key, None, str(error)
    shutil.rmtree(folder)
    return job.key, figures, None


def _worker(arguments):
    execute, *rest = arguments
    return execute(*rest)


# GENERATED SECTIONS OF A DOCUMENT

def write_section(path, text, begin, end=None):
    """Write TEXT, which opens with the line BEGIN, over the part of the document from BEGIN up
    to the line END, which is kept with what follows it, or up to the document's end."""
    path = Path(path)
    try:
        current = path.read_text()
    except OSError as error:
        raise StudyError(f"{path}: cannot read the document ({error.strerror})") from None
    if current.count(begin) != 1:
        raise StudyError(f"{path} has no line '{begin}' to write under, or more than one")
    start = current.index(begin)
    if end is not None and end not in current[start:]:
        raise StudyError(f"{path} has no line '{end}' after '{begin}'")
    kept = current[current.index(end, start):] if end is not None else ""
    path.write_text(current[:start] + text + ("\n" + kept if kept else ""))


# THE POOL

def digest(text):
    return hashlib.sha256(text.encode()).hexdigest()[:16]


def commit():
    """The checkout's commit, marked -dirty when the tree holds changes."""
    # git describe --dirty takes the index lock, which fails a git command run at the same time in the checkout.
    environment = dict(os.environ, GIT_OPTIONAL_LOCKS="0")
    try:
        described = subprocess.run(["git", "describe", "--always"], cwd=ROOT, capture_output=True, text=True)
        changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                                 text=True, env=environment)
    except FileNotFoundError:
        return "unknown"
    if described.returncode or changes.returncode or not described.stdout.strip():
        return "unknown"
    return described.stdout.strip() + ("-dirty" if changes.stdout.strip() else "")


def cores():
    return len(os.sched_getaffinity(0))


def run(jobs, out, texts, workers=None, progress=None, build=None, execute=None):
    """Run every job, those already in out/jobs.jsonl with the same deck excepted.
    Returns {key: (figures, reason)} for all jobs given. build(job, texts) gives the text
    whose digest marks a job done (default deck), and execute(job, texts, work) runs it
    (default run_job); both must be module-level functions, so that the pool can send them."""
    build = build or deck
    execute = execute or run_job
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    record = out / "jobs.jsonl"
    wanted = {job.key: job for job in jobs}
    if len(wanted) != len(jobs):
        raise StudyError("two jobs share one key")
    decks = {key: digest(build(job, texts)) for key, job in wanted.items()}

    done = {}
    if record.exists():
        for number, line in enumerate(record.read_text().splitlines(), start=1):
            try:
                entry = json.loads(line)
                key, figures, reason, made = entry["key"], entry["figures"], entry["reason"], entry["deck"]
            except (ValueError, KeyError, TypeError):
                raise StudyError(f"{record}:{number}: not a line of the study's record") from None
            if decks.get(key) == made:
                done[key] = (figures, reason)

    todo = [job for key, job in wanted.items() if key not in done or done[key][1] is not None]
    workers = max(1, min(workers or cores(), len(todo) or 1))
    with record.open("a") as sink:
        arguments = [(execute, job, texts, out / "work") for job in todo]
        if workers == 1:
            results = map(_worker, arguments)
            pool = None
        else:
            pool = multiprocessing.get_context("fork").Pool(workers)
            results = pool.imap_unordered(_worker, arguments)
        try:
            for count, (key, figures, reason) in enumerate(results, start=1):
                done[key] = (figures, reason)
                sink.write(json.dumps({"key": key, "figures": figures, "reason": reason, "deck": decks[key]}) + "\n")
                sink.flush()
                if progress:
                    progress(count, len(todo), key, reason)
        finally:
            if pool is not None:
                pool.close()
                pool.join()
    return {key: done[key] for key in wanted}
