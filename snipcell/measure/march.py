import argparse
import dataclasses
import re
import sys
from pathlib import Path

import numpy as np

from snipcell.measure import post, retention
from snipcell.measure.post import MeasureError

# MARCH C- ON THE CORNER WORDS
WORDS = (0, 15)
BITS = 16
ELEMENTS = (("up", ("w0",)), ("up", ("r0", "w1")), ("up", ("r1", "w0")),
            ("down", ("r0", "w1")), ("down", ("r1", "w0")), ("up", ("r0",)))

# CYCLE, in s from its start
CYCLE = 5e-9
EDGE = 50e-12
DATA = 0.1e-9  # D takes a write's value
PRECHARGE_OFF = 1.0e-9
WRITE_ON = 1.1e-9
WORD_ON = 1.2e-9
WORD_OFF = 2.2e-9
WRITE_OFF = 2.3e-9
PRECHARGE_ON = 2.5e-9
MIDDLE = (WORD_ON + WORD_OFF) / 2  # where the decoder reads the controls
CLOSED = (0.0, PRECHARGE_ON + 0.5e-9)  # where every wordline must be low
STROBE = 100e-12  # after the wordline's rising midpoint
STEP = "20p"
# Each control drives the array through a resistor, as the bench's supply and idle wordlines do. Straight from
# an ideal source, the source's current failed to converge on a last step of a few ulps, and ngspice stopped
# with a time step too small at 25 ns and 100 ns.
DRIVE = 10  # ohm

# JUDGEMENT
SPLIT = 0.100  # V, the least bitline split of a right read, the stored way
HOLD_SHARE = retention.HOLD_SHARE  # of the supply, q - qb of a right write at the end of its cycle
END_SLACK = 1e-12  # s, how far short of the last cycle's end the transient may stop

TABLE = "march.txt"
CONTROLS = ("vdd_drive", "wl0", "wl15", "we", "d", "pre_n")  # the supply before its 1 ohm
VECTOR = re.compile(r"v\((.+)\)")
BITLINE = re.compile(r"xdut\.(blb?)\[(\d+)\]")
STORAGE = re.compile(r"xdut\.xr(\d+)c(\d+)[._](qb?)")


@dataclasses.dataclass(frozen=True)
class Op:
    cycle: int
    element: int  # 1 to 6
    kind: str  # r or w
    word: int
    value: int  # written, or expected by a read

    def __str__(self):
        order, steps = ELEMENTS[self.element - 1]
        return (f"{self.kind}{self.value} of word {self.word} in element {self.element} {order}({','.join(steps)}), "
                f"cycle {self.cycle}")


@dataclasses.dataclass(frozen=True)
class Access:
    op: Op
    bit: int
    time: float  # s, the strobe or the cycle's end
    value: float  # V, a read's split or a write's q - qb, both the expected way
    right: bool

    def __str__(self):
        what = "split" if self.op.kind == "r" else "q - qb"
        return f"{self.op}, bit {self.bit}: {what} {self.value * 1e3:.1f} mV at {self.time * 1e9:.3f} ns"


@dataclasses.dataclass(frozen=True)
class Result:
    reads: tuple
    writes: tuple

    @property
    def fails(self):
        return [access for access in self.reads + self.writes if not access.right]

    @property
    def smallest(self):
        if not self.reads:
            raise MeasureError("the run holds no read")
        return min(self.reads, key=lambda access: access.value)


def schedule():
    ops = []
    for element, (order, steps) in enumerate(ELEMENTS, start=1):
        for word in (WORDS if order == "up" else WORDS[::-1]):
            for step in steps:
                ops.append(Op(len(ops), element, step[0], word, int(step[1])))
    return ops


def stop():
    return len(schedule()) * CYCLE


# STIMULUS

def pulses(starts, on, off):
    """PWL points of a signal at 0 with one pulse to VDD from on to off after each start."""
    points = [(0.0, "0")]
    for start in starts:
        points += [(start + on, "0"), (start + on + EDGE, "{vdd}"), (start + off, "{vdd}"), (start + off + EDGE, "0")]
    return points


def pwl(name, node, points):
    """A PWL source behind DRIVE ohm into node."""
    pairs = [f"{time * 1e9:.4f}n {value}" for time, value in points]
    lines = [f"{name} {node}_drive 0 pwl("]
    for index in range(0, len(pairs), 8):
        lines.append("+ " + " ".join(pairs[index:index + 8]))
    lines[-1] += ")"
    lines.append(f"r{name[1:]} {node}_drive {node} {DRIVE:g}")
    return "\n".join(lines)


def stimulus(ops, source):
    starts = [op.cycle * CYCLE for op in ops]
    sources = []
    for word in WORDS:
        sources.append(pwl(f"vwl{word}", f"wl{word}", pulses([op.cycle * CYCLE for op in ops if op.word == word], WORD_ON, WORD_OFF)))
    writes = [op for op in ops if op.kind == "w"]
    sources.append(pwl("vwe", "we", pulses([op.cycle * CYCLE for op in writes], WRITE_ON, WRITE_OFF)))
    data, level = [(0.0, "0")], "0"
    for op in writes:
        new = "{vdd}" if op.value else "0"
        start = op.cycle * CYCLE + DATA
        data += [(start, level), (start + EDGE, new)]
        level = new
    sources.append(pwl("vd", "d", data))
    # PRE_N is low (precharge on) outside the middle of each cycle.
    precharge = [(0.0, "0")]
    for start in starts:
        precharge += [(start + PRECHARGE_OFF, "0"), (start + PRECHARGE_OFF + EDGE, "{vdd}"),
                      (start + PRECHARGE_ON, "{vdd}"), (start + PRECHARGE_ON + EDGE, "0")]
    sources.append(pwl("vpre", "pre_n", precharge))
    head = [f"* March C- on words {' and '.join(map(str, WORDS))}, {len(ops)} cycles of {CYCLE * 1e9:g} ns.",
            f"* Generated by python -m snipcell.measure.march block from {source}; do not edit."]
    return "\n".join(head + sources) + "\n"


def nets(latches, flat=False):
    """The saved nets as the deck names them: the controls, every bitline, and the storage nets of WORDS."""
    words = {f"xr{word}c" for word in WORDS}
    storage = [net for pair in latches for net in pair if re.match(r"xr\d+c", net)[0] in words]
    if len(storage) != 2 * BITS * len(WORDS):
        raise MeasureError(f"the latch list holds {len(storage) // 2} latches of words {WORDS}, not {BITS * len(WORDS)}")
    bitlines = [f"xdut.{side}[{bit}]" for bit in range(BITS) for side in ("bl", "blb")]
    return list(CONTROLS) + bitlines + [retention.node(net, flat) for net in storage]


def saves(latches, source, flat=False):
    return (f"* The march's saved nets, inside .control before tran.\n"
            f"* Generated by python -m snipcell.measure.march block from {source}; do not edit.\n"
            f"save {' '.join(nets(latches, flat))}\n")


def writes(latches, source, flat=False):
    # A bracketed name is quoted in v(), where ngspice would read the brackets as an index.
    vectors = [f'v("{net}")' if "[" in net else f"v({net})" for net in nets(latches, flat)]
    return (f"* The march's table for the post script, inside .control after tran.\n"
            f"* Generated by python -m snipcell.measure.march block from {source}; do not edit.\n"
            f"wrdata {TABLE} {' '.join(vectors)}\n")


# TABLE

def name(column):
    """A table column's net: a control, ('bl', bit), ('blb', bit) or (word, bit, 'q' or 'qb')."""
    match = VECTOR.fullmatch(column)
    net = match[1].lower() if match else None
    if net in CONTROLS:
        return net
    found = BITLINE.fullmatch(net or "")
    if found and int(found[2]) < BITS:
        return found[1], int(found[2])
    found = STORAGE.fullmatch(net or "")
    if found and int(found[1]) in WORDS and int(found[2]) < BITS:
        return int(found[1]), int(found[2]), found[3]
    raise MeasureError(f"the column '{column}' is no net that the march saves")


def read(folder, cycles=None):
    """The time and every saved vector of the march's table, keyed by name(); all must be there, over the
    whole march or its first cycles."""
    path = Path(folder) / TABLE
    try:
        first = path.read_text().split("\n", 1)[0].split()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read the table ({getattr(error, 'strerror', None) or error})") from None
    if not first or first[0] != "time":
        raise MeasureError(f"{path}: the header does not begin with the transient's time")
    keys = [name(column) for column in first[1:]]
    if len(set(keys)) != len(keys):
        raise MeasureError(f"{path}: a net is saved twice")
    wanted = list(CONTROLS) + [(side, bit) for bit in range(BITS) for side in ("bl", "blb")] \
        + [(word, bit, node) for word in WORDS for bit in range(BITS) for node in ("q", "qb")]
    missing = [key for key in wanted if key not in keys]
    if missing:
        raise MeasureError(f"{path}: the table has no vector of {describe(missing[0])}"
                           + (f" and {len(missing) - 1} more" if len(missing) > 1 else ""))
    rows = post.table(path, first[1:], scale=True)
    time, rows = rows[:, 0], rows[:, 1:]
    # Two steps closer than the printed digits share a time, so the time need only never fall.
    if np.any(np.diff(time) < 0) or time[0] != 0:
        raise MeasureError(f"{path}: the time does not rise from 0")
    end = stop() if cycles is None else cycles * CYCLE
    if time[-1] < end - END_SLACK:
        raise MeasureError(f"{path}: the transient ends at {time[-1] * 1e9:.3f} ns, before the march's {end * 1e9:g} ns")
    return time, {key: rows[:, index] for index, key in enumerate(keys)}


def describe(key):
    if isinstance(key, str):
        return key
    if len(key) == 2:
        return f"{key[0]}[{key[1]}]"
    return f"xr{key[0]}c{key[1]}/{key[2]}"


# DECODING

def level(time, wave, at):
    return float(np.interp(at, time, wave))


def rising(time, wave, start, end, threshold):
    """The time where wave first rises through threshold between start and end."""
    inside = np.flatnonzero((time >= start) & (time <= end))
    for index in inside:
        if index > 0 and wave[index - 1] < threshold <= wave[index]:
            before, after = time[index - 1], time[index]
            return before + (threshold - wave[index - 1]) / (wave[index] - wave[index - 1]) * (after - before)
    return None


def decode(time, waves, supply, cycles=None):
    """The operations that the saved controls give, a cycle each, and the strobe of each read. A read
    expects the value last written to its word."""
    half = supply / 2
    ops, strobes, stored = [], {}, {}
    expected = schedule()[:cycles]
    for cycle in range(len(expected)):
        start = cycle * CYCLE
        if level(time, waves["pre_n"], start + MIDDLE) < half:
            raise MeasureError(f"cycle {cycle}: the precharge is on while the wordline is open")
        for word in WORDS:
            for at in CLOSED:
                if level(time, waves[f"wl{word}"], start + at) > half:
                    raise MeasureError(f"cycle {cycle}: wl{word} is high at {(start + at) * 1e9:.3f} ns, outside its pulse")
        opened = [word for word in WORDS if level(time, waves[f"wl{word}"], start + MIDDLE) > half]
        if len(opened) != 1:
            raise MeasureError(f"cycle {cycle}: {len(opened)} of the wordlines {WORDS} are open, not one")
        word = opened[0]
        element = expected[cycle].element
        if level(time, waves["we"], start + MIDDLE) > half:
            value = int(level(time, waves["d"], start + MIDDLE) > half)
            stored[word] = value
            op = Op(cycle, element, "w", word, value)
        else:
            if word not in stored:
                raise MeasureError(f"cycle {cycle}: word {word} is read before it is written")
            op = Op(cycle, element, "r", word, stored[word])
            edge = rising(time, waves[f"wl{word}"], start, start + MIDDLE, half)
            if edge is None:
                raise MeasureError(f"cycle {cycle}: wl{word} does not rise through half the supply")
            strobes[cycle] = edge + STROBE
        if op != expected[cycle]:
            raise MeasureError(f"cycle {cycle}: the controls give {op.kind}{op.value} of word {op.word}, "
                               f"not March C-'s {expected[cycle]}")
        ops.append(op)
    return ops, strobes


# JUDGEMENT

def judge(time, waves, cycles=None):
    supply = float(np.mean(waves["vdd_drive"]))
    if supply <= 0 or np.any(np.abs(waves["vdd_drive"] - supply) > 1e-6):
        raise MeasureError("the supply is not one positive value over the transient")
    ops, strobes = decode(time, waves, supply, cycles)
    reads, writes = [], []
    for op in ops:
        for bit in range(BITS):
            if op.kind == "r":
                at = strobes[op.cycle]
                bl, blb = level(time, waves[("bl", bit)], at), level(time, waves[("blb", bit)], at)
                split = bl - blb if op.value else blb - bl
                reads.append(Access(op, bit, at, split, split >= SPLIT))
            else:
                at = min((op.cycle + 1) * CYCLE, time[-1])
                q = level(time, waves[(op.word, bit, "q")], at)
                qb = level(time, waves[(op.word, bit, "qb")], at)
                held = q - qb if op.value else qb - q
                writes.append(Access(op, bit, at, held, held >= HOLD_SHARE * supply))
    return Result(tuple(reads), tuple(writes))


def measure(folder, cycles=None):
    return judge(*read(folder, cycles), cycles)


def figures(result):
    return [("fails", len(result.fails)), ("split_min_mv", f"{result.smallest.value * 1e3:.2f}")]


def notes(result):
    lines = [f"march: {len(result.reads)} bit reads and {len(result.writes)} bit writes"]
    lines += [f"march: fail: {access}" for access in result.fails]
    lines.append(f"march: smallest split: {result.smallest}")
    return lines


# COMMAND LINE

def block(latches_path, stimulus_path, saves_path, writes_path, flat=False):
    latches = retention.read_list(latches_path)
    texts = ((stimulus_path, stimulus(schedule(), latches_path)), (saves_path, saves(latches, latches_path, flat)),
             (writes_path, writes(latches, latches_path, flat)))
    for path, text in texts:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv[:1] != ["block"]:
        return post.main("march", measure, figures, argv, notes)
    parser = argparse.ArgumentParser(prog="python -m snipcell.measure.march block",
                                     description="the march bench's stimulus, saved nets and table from a latch list")
    parser.add_argument("latches", type=Path)
    parser.add_argument("stimulus", type=Path)
    parser.add_argument("saves", type=Path)
    parser.add_argument("writes", type=Path)
    parser.add_argument("--flat", action="store_true", help="storage nets as on the extracted array, xdut.xr3c5_q")
    args = parser.parse_args(argv[1:])
    try:
        block(args.latches, args.stimulus, args.saves, args.writes, args.flat)
    except (retention.LatchError, MeasureError) as error:
        print(f"march: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
