import argparse
import re
import sys
import time
from pathlib import Path

from snipcell import spice
from snipcell.blocks import array16x16
from snipcell.measure import retention
from snipcell.measure.post import MeasureError
from snipcell.study.runner import ROOT, StudyError, header, printed, read

BENCH = ROOT / "build" / "benches" / "retention.sp"
LATCHES = ROOT / "build" / "benches" / "retention_latches.txt"
ARRAY = ROOT / "build" / "extracted" / "array16x16.spice"
ARRAY_SCHEMATIC = ROOT / "build" / "netlists" / "array16x16.spice"
BITCELL = ROOT / "build" / "extracted" / "bitcell6t.spice"
PRECHARGE = ROOT / "build" / "netlists" / "precharge.spice"
WRITEDRIVER = ROOT / "build" / "netlists" / "writedriver.spice"
OUT = ROOT / "build" / "study" / "retention"
CORNER, SUPPLY = "ff", 1.2
AGREE = 0.10  # the sum of the parts against the whole array


# THE WHOLE ARRAY

def bench_deck(corner, array_text, supply=SUPPLY, bench=BENCH):
    """The retention bench with the models at a corner and the array netlist before it, as signoff runs it."""
    body = read(bench, "make views netlists the benches").split("\n", 1)[1]
    return header("retention", corner, supply) + array_text + "\n" + body


def blocks(latches=LATCHES, flat=True):
    """The two files that the bench includes, from a latch list, for a run folder."""
    try:
        found = retention.read_list(latches)
    except retention.LatchError as error:
        raise StudyError(str(error)) from None
    return {"retention_nodesets.inc": retention.nodesets(found, latches, flat),
            "retention_check.inc": retention.check(found, latches, flat)}


def run_bench(folder, corner, array=ARRAY, files=None, supply=SUPPLY):
    """ngspice's output of the retention bench on an array netlist; SpiceError when ngspice reports an error."""
    files = blocks() if files is None else files
    return spice.execute(bench_deck(corner, read(array, "signoff extract signoff/array.toml array16x16 writes it"), supply), folder, files).output


# PARTS ALONE

PART = """{header}{netlist}
{instance}
{sources}
{nodeset}.csparam supply={{vdd}}
.control
op
let current_na = -1e9 * ({drawn})
{check}.endc
.end
"""
HOLDS = """let state = v(xdut.{high}) - v(xdut.{low})
if state > {share} * supply
  print current_na
else
  echo part: the cell does not hold {high} high
end
"""


def part_deck(title, corner, netlist, instance, levels, stored=None, supply=SUPPLY):
    """A deck of one part: levels maps each source's node to its level ('vdd' or 0). The figure is the current that
    the sources at VDD give, so a current that a source at 0 takes back is counted once, where it leaves VDD."""
    sources = "\n".join(f"v{node} {node} 0 {'{vdd}' if level == 'vdd' else 0}" for node, level in levels.items())
    drawn = " + ".join(f"i(v{node})" for node, level in levels.items() if level == "vdd")
    nodeset, check = "", "print current_na\n"
    if stored is not None:
        high, low = ("q", "qb") if stored else ("qb", "q")
        nodeset = f".nodeset v(xdut.{high})={{vdd}} v(xdut.{low})=0\n"
        check = HOLDS.format(high=high, low=low, share=retention.HOLD_SHARE)
    return PART.format(header=header(title, corner, supply), netlist=netlist, instance=instance,
                       sources=sources, nodeset=nodeset, drawn=drawn, check=check)


def parts(corner=CORNER, supply=SUPPLY):
    """Each part's deck: the extracted cell holding 1 and 0 with both bitlines at VDD, the cell holding 0 with BL at 0
    as a dummy of a tied column sees it, and one precharge and one write driver in the retention state."""
    cell = read(BITCELL, "make build/extracted/bitcell6t.spice")
    precharge = read(PRECHARGE, "make views netlists the precharge")
    driver = read(WRITEDRIVER, "make views netlists the write driver")
    instance = "xdut bl blb wl vdd 0 bitcell6t"
    held = {"vdd": "vdd", "bl": "vdd", "blb": "vdd", "wl": 0}
    return {
        "cell_1": part_deck("cell holding 1", corner, cell, instance, held, True, supply),
        "cell_0": part_deck("cell holding 0", corner, cell, instance, held, False, supply),
        "cell_0_tied": part_deck("cell holding 0, BL at 0", corner, cell, instance, held | {"bl": 0}, False, supply),
        "precharge": part_deck("precharge on", corner, precharge, "xdut bl blb pre_n vdd precharge",
                               {"vdd": "vdd", "bl": "vdd", "blb": "vdd", "pre_n": 0}, None, supply),
        "writedriver": part_deck("write driver off", corner, driver, "xdut bl blb d we vdd 0 writedriver",
                                 {"vdd": "vdd", "bl": "vdd", "blb": "vdd", "d": 0, "we": 0}, None, supply),
    }


def counts(netlist_text):
    """Data cells, dummies (and of those, the ones whose BL is tied to VSS) and periphery columns, from the tiler and
    from the array's schematic netlist."""
    tiled = array16x16.tiling()
    cells = [placement.cell for placement in tiled.placements]
    dummies = [name for name in cells if name.startswith("bitcell6t_dummy")]
    tied = [name for name in dummies if tiled.cells[name].bitlines == "tied"]
    instances = re.findall(r"(?m)^x\S*\s.*\s(precharge|writedriver)\s*$", netlist_text)
    found = {"data": cells.count("bitcell6t"), "dummies": len(dummies), "tied": len(tied),
             "precharge": instances.count("precharge"), "writedriver": instances.count("writedriver")}
    if found["data"] != len(tiled.latches) or not found["precharge"] or found["precharge"] != found["writedriver"]:
        raise StudyError(f"the array holds {found['data']} data cells for {len(tiled.latches)} latches, "
                         f"{found['precharge']} precharges and {found['writedriver']} write drivers")
    return found


# COMPARISON

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m snipcell.study.retention",
                                     description="the retention bench on the extracted array against the sum of its parts, each simulated alone")
    parser.add_argument("--corner", default=CORNER)
    parser.add_argument("--work", type=Path, default=OUT)
    args = parser.parse_args(argv)
    start = time.perf_counter()

    try:
        number = counts(read(ARRAY_SCHEMATIC, "make views writes the array's netlist"))
        ones = sum(retention.holds_one(q) for q, _ in retention.read_list(LATCHES))
        alone = {}
        for name, deck in parts(args.corner).items():
            output = spice.run(deck, args.work / name)
            alone[name] = printed(output, "current_na")
        output = run_bench(args.work / "array", args.corner)
        whole, latches = printed(output, "current_na"), printed(output, "latches")
    except (StudyError, retention.LatchError, spice.SpiceError, MeasureError) as error:
        print(f"retention: {error}", file=sys.stderr)
        return 1

    periphery = alone["precharge"] + alone["writedriver"]
    plain = ones * alone["cell_1"] + (number["data"] - ones + number["dummies"]) * alone["cell_0"] + number["precharge"] * periphery
    tied = plain - number["tied"] * (alone["cell_0"] - alone["cell_0_tied"])
    print(f"retention at {args.corner}, {SUPPLY:g} V, 27 C; each part alone, in nA")
    for name, value in alone.items():
        print(f"  {name}: {value:.4f}")
    print(f"counts: {number['data']} data cells ({ones} holding 1), {number['dummies']} dummies "
          f"({number['tied']} with BL tied to VSS), {number['precharge']} precharges and write drivers")
    print(f"sum of the parts, every dummy as a cell holding 0: {plain:.2f} nA")
    print(f"sum of the parts, the tied dummies' BL at 0: {tied:.2f} nA")
    print(f"whole array (extracted, bench retention): {whole:.2f} nA, latches = {latches:g}")
    ratio = whole / plain
    print(f"ratio whole / sum: {ratio:.4f}; with the tied dummies: {whole / tied:.4f}")
    print(f"time: {time.perf_counter() - start:.1f} s")
    if latches != number["data"] or abs(ratio - 1) > AGREE:
        print(f"retention: the whole array and the sum of its parts differ by more than {AGREE:.0%}, "
              f"or not every latch held", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
