import argparse
import collections
import re
import sys
from pathlib import Path

from .extract import ExtractionError

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18, "": 1.0}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([afpnu])?", re.I)


def net_capacitance(path, name):
    """{net: fF} of every capacitor of a subcircuit that touches the net; the pieces NET__n of a net count as NET."""
    path = Path(path)
    if not path.is_file():
        raise ExtractionError(f"the netlist {path} is missing")
    inside, seen, total = False, False, collections.Counter()
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            inside = seen = True
        elif words[0].lower().startswith(".ends"):
            inside = False
        elif inside and words[0][0] in "Cc":
            if len(words) != 4:
                raise ExtractionError(f"{path}:{number}: cannot read the capacitor '{line.strip()}'")
            value = NUMBER.fullmatch(words[3])
            if not value:
                raise ExtractionError(f"{path}:{number}: cannot read the value {words[3]}")
            farads = float(value.group(1)) * UNITS[(value.group(2) or "").lower()]
            nets = [_net(node) for node in words[1:3]]
            if nets[0] != nets[1]:
                for net in nets:
                    total[net] += farads * 1e15
    if not seen:
        raise ExtractionError(f"{path} has no .subckt {name}")
    if not total:
        raise ExtractionError(f"{path} holds no capacitor of {name}")
    return dict(total)


def _net(node):
    return node.split("__", 1)[0]


def ratios(own, reference):
    """Rows (net, own fF, reference fF, ratio) for every net of either, then the total of all capacitors."""
    nets = sorted(set(own) | set(reference))
    missing = [net for net in nets if not reference.get(net)]
    if missing:
        raise ExtractionError(f"the reference holds no capacitance on {', '.join(missing)}")
    rows = [(net, own.get(net, 0.0), reference[net], own.get(net, 0.0) / reference[net]) for net in nets]
    # Each capacitor touches two nets, so the total of all capacitors is half the sum over the nets.
    own_total, reference_total = sum(own.values()) / 2, sum(reference.values()) / 2
    return rows + [("total", own_total, reference_total, own_total / reference_total)]


def table(rows):
    lines = ["| net | snipcell.pex (fF) | Magic (fF) | ratio |", "|---|---|---|---|"]
    lines += [f"| {net} | {own:.3f} | {reference:.3f} | {ratio:.2f} |" for net, own, reference, ratio in rows]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m snipcell.pex.compare")
    parser.add_argument("cell")
    parser.add_argument("--own", type=Path, help="default build/pex/CELL.spice")
    parser.add_argument("--magic", type=Path, help="default build/extracted/CELL.spice, from signoff extract")
    args = parser.parse_args(argv)
    try:
        own = net_capacitance(args.own or Path("build/pex") / f"{args.cell}.spice", args.cell)
        magic = net_capacitance(args.magic or Path("build/extracted") / f"{args.cell}.spice", args.cell)
        print(table(ratios(own, magic)))
    except ExtractionError as error:
        print(f"snipcell.pex.compare: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
