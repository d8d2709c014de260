import argparse
import concurrent.futures
import dataclasses
import json
import re
import sys
import time
from pathlib import Path

import numpy as np

from snipcell import spice
from snipcell.schematic import SchematicError, read_devices
from snipcell.study import runner
from snipcell.study.runner import StudyError

ROOT = runner.ROOT
OUT = ROOT / "build" / "study" / "periphery"
CORE = OUT / "core_extracted.spice"
NETLISTS = ROOT / "build" / "netlists"
SCHEMATICS = ROOT / "xschem"
CELLS = ("precharge", "writedriver")
CORNERS = spice.CORNERS

SUPPLY = 1.2  # V
LIMIT = 1.25e-9  # s, a quarter of the march's 5 ns cycle
WORDS = BITS = 16
WORD = 0  # the write driver sits at word 15's end, so word 0 is its far cell
WORKERS = 4  # ngspice runs at once; other users share the machine's cores
OFF_BUDGET = 50e-9  # A, the 16 columns' periphery at ff beside the core's 167 nA
HAND_FACTOR = 1.4  # the simulated precharge time and the hand estimate agree within this factor

# LAYOUT LIMITS ON THE SIZES, um
WIDTH_MAX = {"sg13_lv_nmos": 0.5, "sg13_lv_pmos": 0.6}
LENGTH_RANGE = (0.13, 0.3)
EQUAL = (("precharge", "MP1", "MP2"), ("writedriver", "MN1", "MN3"), ("writedriver", "MN2", "MN4"))

# TRANSIENT, ns
# PRE_N rises to end the precharge, WL[0] and WE rise together and stay up longer than the
# limit, WE falls after WL, then PRE_N falls to restore the bitline the driver pulled down.
PRE_OFF = 0.2
WRITE_ON = 0.4
WL_OFF = 1.9
WE_OFF = 2.0
PRE_ON = 2.2
EDGE = 0.02
STOP = 4.0
STEP = 1e-3
START_PROBE = 0.3  # the cell's state before the write
LOW_PROBE = 2.15  # the driven bitline just before the precharge
LOAD_RAMP = (0.1, 1.1)  # the bitline forced from 0 to VDD in the load run

FIGURE = re.compile(r"^figure (\w+) (\S+)$", re.M)
FAILED_MEASURE = re.compile(r"^Error: measure\s+(\w+)\s+(.*)$", re.M)
MOS_LINE = re.compile(r"^X(\w+)\s+(?:\S+\s+){4}(sg13_lv_[np]mos)\b.*?\bw=([\d.]+)u\s+l=([\d.]+)u", re.M)


# INPUTS

def core_ports(text):
    """The port list of .subckt array16x16 in the core's netlist, checked against the array's."""
    found = re.search(r"^\.subckt\s+array16x16\s+(.*)$", text, re.M | re.I)
    if not found:
        raise StudyError("the core netlist holds no .subckt array16x16")
    ports = found.group(1).split()
    wanted = ([f"WL[{word}]" for word in range(WORDS)]
              + [name for bit in range(BITS) for name in (f"BL[{bit}]", f"BLB[{bit}]")] + ["VDD", "VSS"])
    if ports != wanted:
        raise StudyError(f"array16x16 has the ports {' '.join(ports[:4])} ... ({len(ports)}), not "
                         f"WL[0..15], BL[0] BLB[0] ... BL[15] BLB[15], VDD, VSS ({len(wanted)})")
    return ports


def net_capacitance(text):
    """{net: F} summed over the extracted capacitors of the netlist."""
    total = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.startswith(("C", "c")):
            continue
        fields = line.split()
        try:
            value = float(fields[3])
        except (IndexError, ValueError):
            raise StudyError(f"line {number} of the core netlist is no capacitor: {line[:60]}") from None
        for net in fields[1:3]:
            total[net] = total.get(net, 0.0) + value
    return total


def pick_column(capacitance):
    """The column whose bitline pair carries the most wire capacitance; the lower on a tie."""
    loads = {}
    for bit in range(BITS):
        names = (f"BL[{bit}]", f"BLB[{bit}]")
        if not all(name in capacitance for name in names):
            raise StudyError(f"the core netlist gives no capacitance on {names[0]} or {names[1]}")
        loads[bit] = sum(capacitance[name] for name in names)
    return max(loads, key=lambda bit: (loads[bit], -bit))


def storage_nets(text):
    """The data latches' storage nets, which every deck sets by nodeset."""
    nets = {f"xr{word}c{bit}_{side}" for word in range(WORDS) for bit in range(BITS) for side in ("q", "qb")}
    missing = sorted(net for net in nets if not re.search(rf"\s{net}\s", text))
    if missing:
        raise StudyError(f"the core netlist lacks {len(missing)} storage nets, first {missing[0]}")
    return nets


def subckt_sizes(text, cell):
    """{instance: (model, w, l)} of one .subckt in a netlist, the X prefix dropped."""
    found = re.search(rf"^\.subckt {cell} .*?^\.ends", text, re.M | re.S)
    if not found:
        raise StudyError(f"the netlist holds no .subckt {cell}")
    return {name: (model, float(w), float(l)) for name, model, w, l in MOS_LINE.findall(found.group(0))}


def size_misses(devices):
    """Reasons the schematic sizes leave the layout's limits; devices {cell: {name: Device}}."""
    misses = []
    for cell, found in devices.items():
        for device in found.values():
            if device.w > WIDTH_MAX[device.model] + 1e-9:
                misses.append(f"{cell} {device.name}: w = {device.w:g} um is over {WIDTH_MAX[device.model]:g}")
            if not LENGTH_RANGE[0] - 1e-9 <= device.l <= LENGTH_RANGE[1] + 1e-9:
                misses.append(f"{cell} {device.name}: l = {device.l:g} um is outside {LENGTH_RANGE[0]:g} to "
                              f"{LENGTH_RANGE[1]:g}")
            if device.ng != 1:
                misses.append(f"{cell} {device.name}: ng = {device.ng}, not 1")
    for cell, first, second in EQUAL:
        one, other = devices[cell][first], devices[cell][second]
        if (one.w, one.l) != (other.w, other.l):
            misses.append(f"{cell}: {first} {one.w:g}/{one.l:g} and {second} {other.w:g}/{other.l:g} differ")
    return misses


def cells(netlists=NETLISTS, schematics=SCHEMATICS):
    """({cell: netlist text}, {cell: {name: Device}}) of the periphery, each netlist checked
    to hold its schematic's sizes."""
    texts, devices = {}, {}
    for cell in CELLS:
        path = Path(netlists) / f"{cell}.spice"
        try:
            texts[cell] = path.read_text()
            devices[cell] = read_devices(Path(schematics) / f"{cell}.sch")
        except OSError:
            raise StudyError(f"{path} is missing; make netlists writes it") from None
        except SchematicError as error:
            raise StudyError(str(error)) from None
        drawn = {name: (device.model, device.w, device.l) for name, device in devices[cell].items()}
        if subckt_sizes(texts[cell], cell) != drawn:
            raise StudyError(f"{path} does not hold the sizes of {cell}.sch; make netlists again")
    return texts, devices


# DECKS

def header(title, corner, core, netlists):
    lines = [f"* {title} at {corner}, {SUPPLY:g} V, 27 C", spice.models(corner).rstrip()]
    lines += [f".include {Path(core).resolve()}"]
    lines += [f".include {(Path(netlists) / f'{cell}.spice').resolve()}" for cell in CELLS]
    return "\n".join(lines) + "\n.temp 27\n"


def core_instance(wordline):
    words = " ".join([wordline] + ["0"] * (WORDS - 1))
    bits = " ".join(f"BL[{bit}] BLB[{bit}]" for bit in range(BITS))
    return f"xcore {words} {bits} VDD 0 array16x16\n"


def nodesets(column, written):
    """Every latch in a checkerboard, the written cell at the opposite of the value written."""
    lines = []
    for word in range(WORDS):
        for bit in range(BITS):
            high = (word + bit) % 2 == 0 if (word, bit) != (WORD, column) else written == 0
            q, qb = (SUPPLY, 0) if high else (0, SUPPLY)
            lines.append(f".nodeset v(xcore.xr{word}c{bit}_q)={q:g} v(xcore.xr{word}c{bit}_qb)={qb:g}")
    return "\n".join(lines) + "\n"


def pulse(name, node, rise, fall):
    return (f"{name} {node} 0 pwl(0 0 {rise:g}n 0 {rise + EDGE:g}n {SUPPLY:g} {fall:g}n {SUPPLY:g} "
            f"{fall + EDGE:g}n 0)\n")


def echo(names):
    return "".join(f'echo "figure {name} $&{name}"\n' for name in names)


WRITE_FIGURES = ("wl_rise", "we_rise", "driven", "flip", "q_start", "qb_start", "q_end", "qb_end", "pre_fall",
                 "low", "restored")


def write_deck(corner, column, written, core=CORE, netlists=NETLISTS):
    """The write of WRITTEN into word 0 of the column, then the precharge of the bitline pulled low.
    Node names with [ ] are quoted inside expressions of the control block, where ngspice would
    read the brackets as an index; meas and save take them bare."""
    cell = f"xcore.xr{WORD}c{column}"
    low = f"BL[{column}]" if written == 0 else f"BLB[{column}]"
    text = header(f"periphery: write {written} into word {WORD} of column {column}, then precharge", corner,
                  core, netlists)
    text += f"vdd VDD 0 {SUPPLY:g}\nvd D 0 {SUPPLY * written:g}\n"
    text += pulse("vwl", f"WL[{WORD}]", WRITE_ON, WL_OFF) + pulse("vwe", "WE", WRITE_ON, WE_OFF)
    text += (f"vpre PRE_N 0 pwl(0 0 {PRE_OFF:g}n 0 {PRE_OFF + EDGE:g}n {SUPPLY:g} {PRE_ON:g}n {SUPPLY:g} "
             f"{PRE_ON + EDGE:g}n 0)\n")
    text += core_instance(f"WL[{WORD}]")
    text += "".join(f"xpre{bit} BL[{bit}] BLB[{bit}] PRE_N VDD precharge\n" for bit in range(BITS))
    text += f"xdrive BL[{column}] BLB[{column}] D WE VDD 0 writedriver\n"
    text += nodesets(column, written)
    half, restored = SUPPLY / 2, 0.9 * SUPPLY
    text += f"""\
.control
tran {STEP:g}n {STOP:g}n
let split = v("{cell}_q") - v("{cell}_qb")
meas tran wl_rise when v(WL[{WORD}])={half:g} rise=1
meas tran we_rise when v(WE)={half:g} rise=1
meas tran driven when v({low})={half:g} fall=1 td={START_PROBE:g}n
meas tran flip when split=0 cross=1 td={START_PROBE:g}n
meas tran q_start find v({cell}_q) at={START_PROBE:g}n
meas tran qb_start find v({cell}_qb) at={START_PROBE:g}n
meas tran q_end find v({cell}_q) at={STOP - 0.05:g}n
meas tran qb_end find v({cell}_qb) at={STOP - 0.05:g}n
meas tran pre_fall when v(PRE_N)={half:g} fall=1 td={PRE_ON - 0.05:g}n
meas tran low find v({low}) at={LOW_PROBE:g}n
meas tran restored when v({low})={restored:g} rise=1 td={PRE_ON - 0.05:g}n
{echo(WRITE_FIGURES)}set wr_singlescale
set wr_vecnames
wrdata wave v("WL[{WORD}]") v(WE) v(PRE_N) v("{low}") v("{cell}_q") v("{cell}_qb")
.endc
.end
"""
    return text


LOAD_FIGURES = ("charge_full", "charge_ninety")


def load_deck(corner, column, core=CORE, netlists=NETLISTS):
    """BL of the column forced from 0 to VDD in a ramp, everything else held, the periphery
    attached and off: the charge the source gives up to 90% of VDD and up to VDD."""
    start, end = LOAD_RAMP
    ninety = start + 0.9 * (end - start)
    text = header(f"periphery: load of BL[{column}]", corner, core, netlists)
    text += f"vdd VDD 0 {SUPPLY:g}\nvpre PRE_N 0 {SUPPLY:g}\nvwe WE 0 0\nvd D 0 0\n"
    text += f"vbl BL[{column}] 0 pwl(0 0 {start:g}n 0 {end:g}n {SUPPLY:g})\n"
    text += "".join(f"vhold{side}{bit} {side.upper()}[{bit}] 0 {SUPPLY:g}\n" for bit in range(BITS)
                    for side in ("bl", "blb") if (side, bit) != ("bl", column))
    text += core_instance("0")
    text += "".join(f"xpre{bit} BL[{bit}] BLB[{bit}] PRE_N VDD precharge\n" for bit in range(BITS))
    text += f"xdrive BL[{column}] BLB[{column}] D WE VDD 0 writedriver\n"
    text += nodesets(column, 1)
    text += f"""\
.control
tran {STEP:g}n {end + 0.1:g}n
meas tran charge_full integ i(vbl) from={start:g}n to={end:g}n
meas tran charge_ninety integ i(vbl) from={start:g}n to={ninety:g}n
{echo(LOAD_FIGURES)}.endc
.end
"""
    return text


OFF_FIGURES = ("precharge_na", "driver_d0_na", "driver_d1_na")
DRIVE_POINTS = 121  # BL from 0 to VDD in 10 mV steps


def cells_deck(corner, netlists=NETLISTS):
    """Each cell alone. The off-currents of one precharge and one write driver at retention (WE
    low, PRE_N low, bitlines at VDD; D at 0 and at 1), as drawn from the sources at VDD; then
    the current a precharge gives into BL swept from 0 to VDD, once with BLB held at VDD and
    once with BLB tied to BL, where the equaliser carries nothing."""
    lines = [f"* periphery: one precharge and one write driver alone at {corner}, {SUPPLY:g} V, 27 C",
             spice.models(corner).rstrip()]
    lines += [f".include {(Path(netlists) / f'{cell}.spice').resolve()}" for cell in CELLS]
    lines += [".temp 27",
              f"vddp vddp 0 {SUPPLY:g}", f"vblp blp 0 {SUPPLY:g}", f"vblbp blbp 0 {SUPPLY:g}", "vprep prep 0 0",
              "xpre blp blbp prep vddp precharge"]
    for value in (0, 1):
        lines += [f"vdd{value} vdd{value} 0 {SUPPLY:g}", f"vbl{value} bl{value} 0 {SUPPLY:g}",
                  f"vblb{value} blb{value} 0 {SUPPLY:g}", f"vd{value} d{value} 0 {SUPPLY * value:g}",
                  f"vwe{value} we{value} 0 0", f"xdrive{value} bl{value} blb{value} d{value} we{value} vdd{value} 0 "
                  "writedriver"]
    lines += [f"vdds vdds 0 {SUPPLY:g}", "vpres pres 0 0", "vbls bls 0 0", f"vblbs blbs 0 {SUPPLY:g}",
              "vsplit bls blsplit 0", "xsplit blsplit blbs pres vdds precharge",
              "vpair bls blpair 0", "xpair blpair blpair pres vdds precharge"]
    text = "\n".join(lines) + "\n"
    text += f"""\
.control
set wr_singlescale
option numdgt=9
op
let precharge_na = -1e9 * (i(vddp) + i(vblp) + i(vblbp))
let driver_d0_na = -1e9 * (i(vdd0) + i(vbl0) + i(vblb0))
let driver_d1_na = -1e9 * (i(vdd1) + i(vbl1) + i(vblb1) + i(vd1))
{echo(OFF_FIGURES)}dc vbls 0 {SUPPLY:g} {SUPPLY / (DRIVE_POINTS - 1):g}
wrdata drive i(vsplit) i(vpair)
.endc
.end
"""
    return text


# FIGURES

def figures(output, names):
    """{name: value} of the 'figure NAME VALUE' lines ngspice printed; every name once, a number."""
    found = {}
    for name, value in FIGURE.findall(output):
        if name in found:
            raise StudyError(f"ngspice printed {name} twice")
        try:
            number = float(value)
        except ValueError:
            raise StudyError(f"ngspice printed {name} = {value}, which is no number") from None
        if not np.isfinite(number):
            raise StudyError(f"ngspice printed {name} = {value}")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise StudyError(f"ngspice printed no {', '.join(missing)}")
    return {name: found[name] for name in names}


def failed_measures(log):
    """The reason of each meas that ngspice could not take, from its log."""
    return [f"{name} {reason.strip()}" for name, reason in FAILED_MEASURE.findall(log)]


def write_time(found, written):
    """Seconds from the later of WL and WE at 50% to q crossing qb; the cell must start at the
    opposite value and end holding the written one, both by more than 0.8 VDD."""
    start = found["q_start"] - found["qb_start"]
    end = found["q_end"] - found["qb_end"]
    sign = 1 if written else -1
    if -sign * start < 0.8 * SUPPLY:
        raise StudyError(f"the cell does not start at q = {1 - written} (q - qb = {start:.3f} V)")
    if sign * end < 0.8 * SUPPLY:
        raise StudyError(f"the cell does not end at q = {written} (q - qb = {end:.3f} V)")
    later = max(found["wl_rise"], found["we_rise"])
    elapsed = found["flip"] - later
    if elapsed <= 0:
        raise StudyError(f"q crosses qb {-elapsed * 1e12:.1f} ps before WL and WE are up")
    return elapsed


def precharge_time(found):
    """Seconds from PRE_N at 50% falling to the bitline at 90% of VDD; the bitline must start below 10%."""
    if found["low"] > 0.1 * SUPPLY:
        raise StudyError(f"the driver left the bitline at {found['low']:.3f} V, not below {0.1 * SUPPLY:g} V")
    elapsed = found["restored"] - found["pre_fall"]
    if elapsed <= 0:
        raise StudyError("the bitline is restored before PRE_N falls")
    return elapsed


def worst(values):
    """(key, value) of the largest value of {key: value or None}; a None is a failure."""
    if not values:
        raise StudyError("no values to pick from")
    failed = [key for key, value in values.items() if value is None]
    if failed:
        raise StudyError(f"no figure at {', '.join(map(str, failed))}")
    key = max(values, key=lambda key: values[key])
    return key, values[key]


def meets(seconds):
    return seconds <= LIMIT


def drive_curve(path):
    """(BL voltage, current into BL with BLB at VDD, current into each bitline of the tied pair),
    in V and A, from the precharge's DC sweep, checked."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError):
        raise StudyError(f"{path} is missing or garbled") from None
    if table.shape != (DRIVE_POINTS, 3):
        raise StudyError(f"{path} holds {table.shape[0]} by {table.shape[1]} values, not {DRIVE_POINTS} by 3")
    voltage, split, pair = table[:, 0], -table[:, 1], -table[:, 2] / 2
    if not np.allclose(voltage, np.linspace(0, SUPPLY, DRIVE_POINTS), atol=1e-6):
        raise StudyError(f"{path}: BL runs {voltage[0]:g} to {voltage[-1]:g} V, not 0 to {SUPPLY:g} V")
    return voltage, split, pair


def hand_estimate(capacitance, voltage, current):
    """Precharge time by charge control, t = C * integral of dV / I(V) from 0 to 0.9 VDD, and
    the plain C * 0.9 VDD / I(0); C the bitline's charge to 0.9 VDD over 0.9 VDD."""
    top = 0.9 * SUPPLY
    inside = voltage <= top + 1e-9
    if np.any(current[inside] <= 0):
        raise StudyError("the precharge gives no current into BL somewhere below 0.9 VDD")
    integral = float(np.trapezoid(1.0 / current[inside], voltage[inside]))
    return capacitance * integral, capacitance * top / current[0]


# RUNS

@dataclasses.dataclass(frozen=True)
class Job:
    kind: str  # write0, write1, load, cells
    corner: str

    @property
    def name(self):
        return f"{self.corner}_{self.kind}"


def deck(job, column, core, netlists):
    if job.kind.startswith("write"):
        return write_deck(job.corner, column, int(job.kind[-1]), core, netlists)
    if job.kind == "load":
        return load_deck(job.corner, column, core, netlists)
    return cells_deck(job.corner, netlists)


def run_job(job, column, core, netlists, out):
    """(job, {figure: value} or None, reason or None, seconds)."""
    folder = Path(out) / job.name
    start = time.monotonic()
    try:
        output = spice.run(deck(job, column, core, netlists), folder)
    except spice.SpiceError as error:
        log = folder / "run.log"
        failed = failed_measures(log.read_text()) if log.is_file() else []
        reason = f"meas failed: {'; '.join(failed)}" if failed else str(error)
        return job, None, reason, time.monotonic() - start
    names = {"load": LOAD_FIGURES, "cells": OFF_FIGURES}.get(job.kind, WRITE_FIGURES)
    try:
        found = figures(output, names)
    except StudyError as error:
        return job, None, str(error), time.monotonic() - start
    return job, found, None, time.monotonic() - start


# REPORT

def summarize(results, column, corners):
    """Each corner's figures, and the list of misses, from {job name: (figures, reason)}."""
    rows, misses = {}, []
    for corner in corners:
        row = {}
        for written in (0, 1):
            found, reason = results[f"{corner}_write{written}"]
            row[f"write{written}_ps"] = row[f"precharge{written}_ps"] = None
            if found is None:
                misses.append(f"{corner} write {written}: {reason}")
                continue
            for key, measure in ((f"write{written}_ps", lambda: write_time(found, written)),
                                 (f"precharge{written}_ps", lambda: precharge_time(found))):
                try:
                    row[key] = measure() * 1e12
                except StudyError as error:
                    misses.append(f"{corner} {key.replace('_ps', '')}: {error}")
        found, reason = results[f"{corner}_load"]
        if found is None:
            misses.append(f"{corner} load: {reason}")
            row["c_full_ff"] = row["c_ninety_ff"] = None
        else:
            row["c_full_ff"] = -found["charge_full"] / SUPPLY * 1e15
            row["c_ninety_ff"] = -found["charge_ninety"] / (0.9 * SUPPLY) * 1e15
        found, reason = results[f"{corner}_cells"]
        if found is None:
            misses.append(f"{corner} cells: {reason}")
            row.update({name: None for name in OFF_FIGURES})
        else:
            row.update(found)
        rows[corner] = row

    for figure in ("write0_ps", "write1_ps", "precharge0_ps", "precharge1_ps"):
        for corner, row in rows.items():
            if row[figure] is not None and not meets(row[figure] * 1e-12):
                misses.append(f"{corner} {figure.replace('_ps', '')}: {row[figure]:.1f} ps is over "
                              f"{LIMIT * 1e12:.0f} ps")
    if "ff" in rows and None not in (rows["ff"]["precharge_na"], rows["ff"]["driver_d0_na"],
                                     rows["ff"]["driver_d1_na"]):
        share = BITS * (rows["ff"]["precharge_na"] + max(rows["ff"]["driver_d0_na"], rows["ff"]["driver_d1_na"]))
        if share * 1e-9 > OFF_BUDGET:
            misses.append(f"ff: the 16 columns' periphery draws {share:.2f} nA, over {OFF_BUDGET * 1e9:.0f} nA")
    return rows, misses


def cell(value, digits=1):
    return "no figure" if value is None else f"{value:.{digits}f}"


def table(rows, column):
    lines = [f"Column {column}, word {WORD}'s cell. Times in ps (limit {LIMIT * 1e12:.0f}), bitline capacitance "
             "in fF as charge over swing, off-currents in nA at retention (one column).", "",
             "| corner | write 0 | write 1 | precharge BL | precharge BLB | C_BL to 0.9 VDD | C_BL to VDD "
             "| precharge off | driver off, D=0 | driver off, D=1 |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for corner, row in rows.items():
        lines.append(f"| {corner} | {cell(row['write0_ps'])} | {cell(row['write1_ps'])} | "
                     f"{cell(row['precharge0_ps'])} | {cell(row['precharge1_ps'])} | {cell(row['c_ninety_ff'], 2)} | "
                     f"{cell(row['c_full_ff'], 2)} | {cell(row['precharge_na'], 4)} | "
                     f"{cell(row['driver_d0_na'], 4)} | {cell(row['driver_d1_na'], 4)} |")
    return "\n".join(lines) + "\n"


def worst_lines(rows):
    lines = []
    for label, keys in (("write", ("write0_ps", "write1_ps")), ("precharge", ("precharge0_ps", "precharge1_ps"))):
        values = {(corner, key): row[key] for corner, row in rows.items() for key in keys}
        try:
            (corner, key), value = worst(values)
        except StudyError as error:
            lines.append(f"worst {label}: {error}")
            continue
        lines.append(f"worst {label}: {value:.1f} ps at {corner} ({key.replace('_ps', '')})")
    return lines


def hand_check(rows, out, corner="tt"):
    """The simulated precharge of BL at a corner against the hand estimate, as text lines, and a
    miss or None. The estimate charges C_BL through MP1 alone; the equaliser can only add to
    that, and with BLB held at VDD at most doubles it, which gives the lower bound."""
    row = rows.get(corner)
    if not row or row["precharge0_ps"] is None or row["c_ninety_ff"] is None:
        return [f"hand check at {corner}: no simulated figure to compare"], f"{corner}: no hand check"
    voltage, split, pair = drive_curve(Path(out) / f"{corner}_cells" / "drive")
    capacitance = row["c_ninety_ff"] * 1e-15
    alone, plain = hand_estimate(capacitance, voltage, pair)
    bound, _ = hand_estimate(capacitance, voltage, split)
    simulated = row["precharge0_ps"] * 1e-12
    ratio = simulated / alone
    top = np.interp(0.9 * SUPPLY, voltage, pair)
    lines = [f"hand check at {corner}: C_BL = {row['c_ninety_ff']:.2f} fF to 0.9 VDD; MP1 alone gives "
             f"{pair[0] * 1e6:.1f} uA at BL = 0 and {top * 1e6:.1f} uA at 0.9 VDD",
             f"  C * 0.9 VDD / I_MP1(0) = {plain * 1e12:.1f} ps; C * integral of dV / I_MP1(V) = "
             f"{alone * 1e12:.1f} ps; with the equaliser fed from a held BLB {bound * 1e12:.1f} ps",
             f"  simulated {simulated * 1e12:.1f} ps, {ratio:.2f} times the MP1 integral and "
             f"{simulated / plain:.2f} times the plain estimate"]
    miss = None
    if not 1 / HAND_FACTOR <= ratio <= HAND_FACTOR:
        miss = (f"{corner}: simulated precharge is {ratio:.2f} times the hand estimate, outside "
                f"1/{HAND_FACTOR:g} to {HAND_FACTOR:g}")
    return lines, miss


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m snipcell.study.periphery")
    parser.add_argument("--netlist", type=Path, default=CORE, help="the array core's extracted netlist")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS)
    parser.add_argument("--out", type=Path, default=OUT)
    args = parser.parse_args(argv)

    try:
        try:
            core = args.netlist.read_text()
        except OSError:
            raise StudyError(f"{args.netlist} is missing; it is signoff's extraction of the array core") from None
        core_ports(core)
        storage_nets(core)
        column = pick_column(net_capacitance(core))
        _, devices = cells()
    except StudyError as error:
        print(f"periphery: {error}", file=sys.stderr)
        return 1

    misses = size_misses(devices)
    stamp = time.strftime("%Y%m%d-%H%M%S")
    out = args.out / stamp
    jobs = [Job(kind, corner) for corner in args.corners for kind in ("write0", "write1", "load", "cells")]
    results, seconds = {}, {}
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        for job, found, reason, elapsed in pool.map(lambda job: run_job(job, column, args.netlist, NETLISTS, out),
                                                   jobs):
            results[job.name] = (found, reason)
            seconds[job.name] = round(elapsed, 1)
            print(f"{job.name}: {'done' if found else reason} ({elapsed:.0f} s)", flush=True)

    rows, found_misses = summarize(results, column, args.corners)
    misses += found_misses
    try:
        hand, miss = hand_check(rows, out)
    except StudyError as error:
        hand, miss = [f"hand check: {error}"], str(error)
    if miss:
        misses.append(miss)

    sizes = {cell: {name: [device.w, device.l] for name, device in found.items()} for cell, found in devices.items()}
    title = (f"periphery study, {time.strftime('%Y-%m-%d')}, commit {runner.commit()}, "
             f"python -m snipcell.study.periphery {' '.join(argv if argv is not None else sys.argv[1:])}".rstrip())
    text = "\n".join([title, "", table(rows, column)] + worst_lines(rows) + hand
                     + ["", "misses:" if misses else "misses: none"] + [f"- {miss}" for miss in misses]) + "\n"
    print(text)
    out.mkdir(parents=True, exist_ok=True)
    (out / "table.md").write_text(text)
    (out / "results.json").write_text(json.dumps(
        {"title": title, "column": column, "sizes": sizes, "rows": rows, "misses": misses, "seconds": seconds,
         "netlist": str(args.netlist.resolve())}, indent=1) + "\n")
    print(f"run folder: {out}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
