import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import numpy as np
import pytest

from snipcell import spice
from snipcell.study import peer, peer_report
from snipcell.study.peer import PeerError
from snipcell.study.peer_report import ReportError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "peer"
BITKIT = CASES / "bitkit.cdl"


def kit_cell_text():
    """The kit's own subcircuit of the 1P bitkit cell, continuations joined, read apart from the script."""
    text = peer.kit_files()["cdl"].read_text().replace("\n+", " ")
    found = re.search(r"^\.SUBCKT \S+_1P_BITKIT_CELL .*?^\.ENDS", text, re.M | re.S)
    assert found, "the kit's CDL holds no 1P bitkit cell"
    return found[0]


# NETLIST

def test_kit_cell_keeps_its_devices_and_sizes():
    text, devices = peer.netlist(peer.read_cell(peer.kit_files()["cdl"]))
    kit = {name: (float(w) / 1e3, float(l) / 1e3) for name, w, l in
           re.findall(r"^(M\w+) .* w=([\d.]+)n l=([\d.]+)n", kit_cell_text(), re.M)}
    ours = {name: (float(w), float(l)) for name, w, l in re.findall(r"^X(M\w+) .* w=([\d.]+)u l=([\d.]+)u", text, re.M)}
    assert len(kit) == 6 and sorted(ours) == sorted(kit)
    assert all(ours[name] == pytest.approx(kit[name]) for name in kit)
    assert f".subckt {peer.CELL} BL BLB WL VDD VSS" in text


def test_kit_cell_maps_ports_and_storage_nets():
    text, _ = peer.netlist(peer.read_cell(peer.kit_files()["cdl"]))
    lines = {line.split()[0]: line.split()[1:5] for line in text.splitlines() if line.startswith("X")}
    access = {tuple(sorted((drain, source))) for drain, gate, source, _ in lines.values() if gate == "WL"}
    assert access == {("BL", "q"), ("BLB", "qb")}
    assert {net for nets in lines.values() for net in nets} == {"BL", "BLB", "WL", "VDD", "VSS", "q", "qb"}
    assert "lvsres" not in text and "BLT" not in text and "NW" not in text


def test_case_cell_written_in_our_form():
    text, _ = peer.netlist(peer.read_cell(BITKIT))
    assert text.splitlines()[1:] == [
        f".subckt {peer.CELL} BL BLB WL VDD VSS",
        "XMN0 qb q VSS VSS sg13_lv_nmos w=0.41u l=0.15u ng=1 m=1",
        "XMN1 q qb VSS VSS sg13_lv_nmos w=0.41u l=0.15u ng=1 m=1",
        "XMN3 qb WL BLB VSS sg13_lv_nmos w=0.32u l=0.14u ng=1 m=1",
        "XMN2 BL WL q VSS sg13_lv_nmos w=0.32u l=0.14u ng=1 m=1",
        "XMP1 q qb VDD VDD sg13_lv_pmos w=0.17u l=0.16u ng=1 m=1",
        "XMP0 qb q VDD VDD sg13_lv_pmos w=0.17u l=0.16u ng=1 m=1",
        ".ends",
    ]


def edited(tmp_path, old, new):
    text = BITKIT.read_text()
    assert old in text
    path = tmp_path / "edited.cdl"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("RM_IHPSG13_8x2_c2_1P_BITKIT_CELL BLC_BOT", "RM_IHPSG13_8x2_c2_1P_BITKIT_CORE BLC_BOT", "holds no subcircuit of the 1P bitkit cell"),
    ("w=410.0n l=150.00n ng=1 nrd=0 nrs=0\nMN1", "w=41O.0n l=150.00n ng=1 nrd=0 nrs=0\nMN1", "edited.cdl:9: '41O.0n' is no number"),
    ("MN2 BLT_BOT LWL NT PW", "MN2 BLT_BOT LWL NT", "edited.cdl:12: cannot read"),
    ("R2 RWL LWL lvsres", "C2 RWL LWL lvsres", "edited.cdl:18: cannot read"),
    ("m=1 w=0.32u", "m=1 w= 0.32u", "edited.cdl:11: an empty parameter"),
    ("R1 BLC_BOT BLC_TOP", "R1 BLC_BOT BLT_TOP", "lvsres joins nets that we keep apart, BL and BLB"),
    ("MN2 BLT_BOT LWL NT", "MN2 BLT_BOT LWL NC", "BL must come to q"),
    ("MN0 NC NT VSS PW", "MN0 NC NX VSS PW", "the kit net NX has no place"),
    ("R2 RWL LWL lvsres w=2.6e-07 l=6e-07\n.ENDS", "R2 RWL LWL lvsres w=2.6e-07 l=6e-07\n", "has no .ENDS"),
])
def test_garbled_cdl_fails(tmp_path, old, new, message):
    with pytest.raises(PeerError, match=re.escape(message)):
        peer.netlist(peer.read_cell(edited(tmp_path, old, new)))


def test_missing_cdl_fails(tmp_path):
    with pytest.raises(PeerError, match="no such CDL file"):
        peer.read_cell(tmp_path / "none.cdl")


def test_kit_not_on_this_machine_fails():
    with pytest.raises(PeerError, match="the kit nokit is not installed"):
        peer.kit_files("nokit")
    assert peer.main(["--kit", "nokit", "--out", "/nonexistent"]) == 1


def fake_kit(tmp_path, macros, gds=True):
    library = tmp_path / "ihp-sg13g2" / peer.LIBRARY
    (library / "cdl").mkdir(parents=True)
    (library / "gds").mkdir()
    for name in macros:
        shutil.copy(BITKIT, library / "cdl" / f"{name}.cdl")
        if gds:
            (library / "gds" / f"{name}.gds").write_bytes(b"")
    return tmp_path


@pytest.mark.parametrize("macros, smallest", [
    (["RM_IHPSG13_1P_512x8_c2", "RM_IHPSG13_1P_64x16_c2"], "RM_IHPSG13_1P_64x16_c2"),
    (["RM_IHPSG13_1P_128x8_c2", "RM_IHPSG13_1P_64x64_c2"], "RM_IHPSG13_1P_128x8_c2"),
    (["RM_IHPSG13_2P_8x8_c2", "RM_IHPSG13_1P_64x64_c2"], "RM_IHPSG13_1P_64x64_c2"),
])
def test_smallest_macro_by_bits_in_either_name_order(tmp_path, macros, smallest):
    assert peer.kit_files(pdk_root=fake_kit(tmp_path, macros))["macro"] == smallest


def test_missing_gds_fails(tmp_path):
    with pytest.raises(PeerError, match="the GDS of the macro RM_IHPSG13_1P_64x16_c2 is missing"):
        peer.kit_files(pdk_root=fake_kit(tmp_path, ["RM_IHPSG13_1P_64x16_c2"], gds=False))
    with pytest.raises(PeerError, match="no such GDS file"):
        peer.read_layout(tmp_path / "none.gds")


def test_gds_without_the_kit_cells_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell(peer.CELL)
    layout.write(str(tmp_path / "bare.gds"))
    with pytest.raises(PeerError, match=f"no cell {peer.TAP}"):
        peer.read_layout(tmp_path / "bare.gds")


# PITCH

def tiled(steps):
    """A parent placing a 1 x 2 um child on a grid with the given x steps, every other column mirrored in x."""
    layout = db.Layout()
    layout.dbu = 0.001
    child = layout.create_cell("child")
    child.shapes(layout.layer(1, 0)).insert(db.DBox(0, 0, 1, 2))
    parent = layout.create_cell("parent")
    x = 0.0
    for column, step in enumerate((0.0,) + tuple(steps)):
        x += step
        for row in range(2):
            if column % 2:
                place = db.DCplxTrans(1, 180, True, x + 1, 2.5 * row)
            else:
                place = db.DCplxTrans(1, 0, False, x, 2.5 * row)
            parent.insert(db.DCellInstArray(child.cell_index(), place))
    return layout


@pytest.mark.parametrize("steps", [(1.5, 3.0), (3.0, 1.5)])
def test_pitch_is_the_least_step_in_either_order(steps):
    found = peer.pitch(tiled(steps), "parent", "child")
    assert (found["x_um"], found["y_um"], found["cells"]) == (1.5, 2.5, 6)


def test_pitch_of_one_column_fails():
    with pytest.raises(PeerError, match="gives no pitch"):
        peer.pitch(tiled(()), "parent", "child")


def test_kit_pitch_against_its_own_cell_outline():
    # The kit's cells overlap their neighbours at shared contacts, so the pitch lies inside the outline.
    layout = peer.read_layout(peer.kit_files()["gds"])
    found = peer.pitch(layout, peer.BLOCK, peer.CELL)
    outline = layout.cell(peer.CELL).dbbox()
    assert found["cells"] == 32
    assert 0.5 * outline.width() < found["x_um"] <= outline.width()
    assert 0.5 * outline.height() < found["y_um"] <= outline.height()


# BENCHES AND LAYOUT

@pytest.fixture(scope="module")
def built():
    """The peer's files in build/peer, as make peer writes them, for signoff/peer.toml."""
    return peer.build()


@pytest.mark.xdist_group("peer")
@pytest.mark.parametrize("name", peer.DECKS)
def test_peer_deck_differs_from_ours_only_in_the_cell_name(built, name):
    ours = (peer.BENCHES / f"{name}.sp").read_text()
    theirs = (peer.OUT / "benches" / f"{name}.sp").read_text()
    assert re.search(rf"^xdut .* {peer.CELL}$", theirs, re.M)
    assert theirs != ours and theirs.replace(peer.CELL, peer.OURS) == ours


def test_deck_without_our_cell_fails():
    with pytest.raises(PeerError, match="instantiates no bitcell6t"):
        peer.peer_deck("* a deck\nxdut bl blb wl vdd GND othercell\n")


def magic_netlist(folder, gds):
    """Magic's own flat netlist from signoff extract, its labels renamed back to ours by position."""
    flat = next(Path(folder).glob("cells/*/flat.spice")).read_text()
    names = {}
    for path in (gds, next(Path(folder).glob("cells/*/flat.gds"))):
        layout = db.Layout()
        layout.read(str(path))
        top = layout.top_cell()
        for index in layout.layer_indexes():
            for shape in top.shapes(index).each():
                if shape.is_text():
                    place = (str(layout.get_info(index)), shape.text.trans.disp.x, shape.text.trans.disp.y)
                    names.setdefault(place, []).append(shape.text_string)
    rename = {}
    for texts in names.values():
        assert len(texts) == 2, texts
        rename[texts[1]] = texts[0]
    return [[rename.get(word, word) for word in line.split()] for line in flat.splitlines() if line[:1] in ("X", "R")]


@pytest.mark.xdist_group("peer")
def test_labels_sit_on_the_nets_that_magic_finds(built):
    done = subprocess.run(["signoff", "extract", "signoff/peer.toml", peer.CELL], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    lines = magic_netlist(ROOT / "build" / "signoff" / f"peer.extract.{peer.CELL}", peer.OUT / f"{peer.CELL}.gds")

    # Magic draws the kit's lvsres markers as small resistors; joined, they leave our nets.
    group = {}

    def find(net):
        while group.setdefault(net, net) != net:
            net = group[net]
        return net

    for line in lines:
        if line[0].startswith("R"):
            group[find(line[1])] = find(line[2])
    devices = [[find(net) for net in line[1:5]] + [line[5]] for line in lines if line[0].startswith("X")]
    access = {tuple(sorted((drain, source))) for drain, gate, source, _, model in devices
              if model == "sg13_lv_nmos" and gate == find("WL")}
    assert access == {tuple(sorted((find("BL"), "q"))), tuple(sorted((find("BLB"), "qb")))}
    assert find("q") == "q" and find("qb") == "qb"
    pull_ups = {(tuple(sorted((drain, source))), gate) for drain, gate, source, _, model in devices if model == "sg13_lv_pmos"}
    assert pull_ups == {((find("VDD"), "q"), "qb"), ((find("VDD"), "qb"), "q")}


# SECOND SIMULATION

HALF = """* half of the kit's cell: one inverter and its access device, the input swept
{models}.param vdd=1.2
vsup vdd 0 {{vdd}}
vbl bl 0 {{vdd}}
vwl wl 0 {wordline}
vin in 0 0
xpu out in vdd vdd sg13_lv_pmos w={pull_up.w}u l={pull_up.l}u ng=1 m=1
xpd out in 0 0 sg13_lv_nmos w={pull_down.w}u l={pull_down.l}u ng=1 m=1
xpg out wl bl 0 sg13_lv_nmos w={access.w}u l={access.l}u ng=1 m=1
.control
set wr_singlescale
option numdgt=9
dc vin 0 1.2 0.0002
wrdata vtc v(out)
.endc
.end
"""

WHOLE = """* the kit's cell written out, q held high, BL at 0, the wordline swept up
{models}.param vdd=1.2
vsup vdd 0 {{vdd}}
vbl bl 0 0
vblb blb 0 {{vdd}}
vwl wl 0 0
xpu1 q qb vdd vdd sg13_lv_pmos w={pull_up.w}u l={pull_up.l}u ng=1 m=1
xpd1 q qb 0 0 sg13_lv_nmos w={pull_down.w}u l={pull_down.l}u ng=1 m=1
xpg1 q wl bl 0 sg13_lv_nmos w={access.w}u l={access.l}u ng=1 m=1
xpu2 qb q vdd vdd sg13_lv_pmos w={pull_up.w}u l={pull_up.l}u ng=1 m=1
xpd2 qb q 0 0 sg13_lv_nmos w={pull_down.w}u l={pull_down.l}u ng=1 m=1
xpg2 qb wl blb 0 sg13_lv_nmos w={access.w}u l={access.l}u ng=1 m=1
.nodeset v(q)=1.2 v(qb)=0
.control
set wr_singlescale
option numdgt=9
dc vwl 0 1.2 0.0001
wrdata sweep v(q) v(qb)
.endc
.end
"""


def seevinck_snm(inputs, outputs):
    """The SNM of a cell of two equal halves by Seevinck's rotated axes: along each line of slope one, the
    distance between the curve and its mirror image, over the square root of two, at its greatest in a lobe."""
    across_a, along = outputs - inputs, (inputs + outputs) / np.sqrt(2)
    order = np.argsort(across_a)
    grid = np.linspace(across_a.min(), across_a.max(), 40001)
    curve = np.interp(grid, across_a[order], along[order])
    mirror = np.interp(-grid, across_a[order], along[order])
    gap = (curve - mirror) / np.sqrt(2)
    return min(gap.max(), -gap.min())


def kit_sizes():
    _, devices = peer.netlist(peer.read_cell(peer.kit_files()["cdl"]))
    return peer.roles(devices)


def signoff_schematic(tmp_path, bench, corner):
    done = subprocess.run(["signoff", "sim", "signoff/peer.toml", bench, "--schematic", "--corner", corner,
                           "--samples", "0", "--out", str(tmp_path / f"signoff_{bench}")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    found = re.search(rf"^{bench} {corner}: (?:snm_mv|margin_mv)=(\S+?),", done.stdout, re.M)
    assert found, done.stdout
    return float(found[1])


# The peer's worst corners on its extraction in doc/peer.md: hold at ff, read at fs, write at sf.
@pytest.mark.xdist_group("peer")
@pytest.mark.parametrize("bench, corner", [("hold", "ff"), ("read", "fs")])
def test_snm_against_a_plain_deck(built, tmp_path, bench, corner):
    wordline = "0" if bench == "hold" else "{vdd}"
    spice.run(HALF.format(models=spice.models(corner), wordline=wordline, **kit_sizes()), tmp_path / "plain")
    data = np.loadtxt(tmp_path / "plain" / "vtc")
    plain = 1e3 * seevinck_snm(data[:, 0], data[:, -1])
    assert plain == pytest.approx(signoff_schematic(tmp_path, bench, corner), abs=2.0)


@pytest.mark.xdist_group("peer")
def test_write_margin_against_a_plain_deck(built, tmp_path):
    spice.run(WHOLE.format(models=spice.models("sf"), **kit_sizes()), tmp_path / "plain")
    data = np.loadtxt(tmp_path / "plain" / "sweep")
    flipped = np.nonzero(data[:, 1] < data[:, 2])[0]
    assert flipped.size and data[0, 1] > data[0, 2]
    plain = 1e3 * (1.2 - data[flipped[0], 0])
    assert plain == pytest.approx(signoff_schematic(tmp_path, "write", "sf"), abs=2.0)


def test_seevinck_reads_a_square_lobe_by_hand():
    # An ideal inverter stepping from 1 to 0 at 0.5 V leaves two 0.5 V squares.
    inputs = np.linspace(0, 1, 2001)
    outputs = np.where(inputs < 0.5, 1.0, 0.0)
    assert seevinck_snm(inputs, outputs) == pytest.approx(0.5, abs=2e-3)


# REPORT

def write_run(folder, values=None, leak=None, seeds=range(1, 41)):
    """A signoff sim folder with a full set of rows; values and leak replace entries by (row, corner, sample)."""
    values, leak = values or {}, leak or {}
    lines = [",".join(peer_report.HEADER)]
    for row in peer_report.ROWS:
        if row == "read_snm_sigma_over_mean":
            lines.append(f'{row},"tt, sigma/mean of 40 samples",{values.get((row, "tt", None), 0.05)},,layout')
            continue
        for corner in peer_report.CORNERS:
            if row == "retention_voltage":
                lines += [f"{row},{corner} sample {sample},{values.get((row, corner, sample), 150.0)},mV,layout"
                          for sample in range(1, 41)]
            else:
                where = f"{corner} vdd=0.6" if row == "read_snm_0v6" else corner
                lines.append(f"{row},{where},{values.get((row, corner, None), 300.0)},mV,layout")
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    for corner in peer_report.CORNERS:
        (folder / "spec" / "leak" / corner).mkdir(parents=True)
        (folder / "spec" / "leak" / corner / "run.log").write_text(f"current_na = {leak.get(corner, 0.1)}\n")
    for seed in seeds:
        (folder / "spec" / "drv" / f"tt_sample_{seed}").mkdir(parents=True)
        (folder / "spec" / "drv" / f"tt_sample_{seed}" / "run.sp").write_text(f"* run\n.option seed={seed} \n")
    if seeds:
        (folder / "spec" / "hold" / "tt").mkdir(parents=True)
        (folder / "spec" / "hold" / "tt" / "run.sp").write_text("* run\n.option seed=1 \n")
    return folder


@pytest.mark.parametrize("low, high", [("ss", "ff"), ("ff", "ss")])
def test_worst_is_picked_in_either_order(tmp_path, low, high):
    values = {("hold_snm", low, None): 280.0, ("hold_snm", high, None): 320.0,
              ("retention_voltage", low, 7): 140.0, ("retention_voltage", high, 9): 210.0}
    rows = peer_report.side(write_run(tmp_path / "run", values, {low: 0.2, high: 0.7}))
    assert peer_report.worst(rows["hold_snm"], min) == (280.0, low, None)
    assert peer_report.worst(rows["retention_voltage"], max) == (210.0, high, 9)
    assert peer_report.worst(rows["leak"], max) == (0.7, high, None)


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("hold_snm,ff,300.0", "hold_snm,ff,3OO"), "cannot read"),
    (lambda text: text.replace("hold_snm,ff,300.0,mV,layout\n", ""), "4 values of hold_snm"),
    (lambda text: text.replace("retention_voltage,fs sample 40,150.0,mV,layout\n", ""), "199 values of retention_voltage"),
    (lambda text: text.replace("read_snm,tt,300.0,mV,layout", "read_snm,tt,300.0,mV,schematic"), "not the extracted layout"),
    (lambda text: text.replace("write_margin,sf,", "write_margins,sf,"), "cannot read"),
    (lambda text: text.replace("row,where", "row,place"), "the header is not"),
    (lambda text: text.replace("read_snm,fs,", "read_snm,xx,"), "cannot read"),
    (lambda text: text.replace("write_margin,tt,300.0", "write_margin,tt,nan"), "cannot read"),
    (lambda text: text.replace("retention_voltage,ss sample 3,150.0", "retention_voltage,ss sample 3,inf"), "cannot read"),
])
def test_garbled_values_fail(tmp_path, damage, message):
    folder = write_run(tmp_path / "run")
    path = folder / "spec" / "values.csv"
    path.write_text(damage(path.read_text()))
    with pytest.raises(ReportError, match=message):
        peer_report.side(folder)


def test_missing_values_or_leak_fail(tmp_path):
    with pytest.raises(ReportError, match="no values"):
        peer_report.side(tmp_path)
    folder = write_run(tmp_path / "run")
    (folder / "spec" / "leak" / "fs" / "run.log").write_text("current_na = 0.1\ncurrent_na = 0.2\n")
    with pytest.raises(ReportError, match="2 lines of current_na"):
        peer_report.side(folder)
    (folder / "spec" / "leak" / "fs" / "run.log").write_text("current_na = nan\n")
    with pytest.raises(ReportError, match="is no number"):
        peer_report.side(folder)
    (folder / "spec" / "leak" / "fs" / "run.log").unlink()
    with pytest.raises(ReportError, match="did not run at fs"):
        peer_report.side(folder)


def test_seeds_are_read_from_the_decks(tmp_path):
    assert peer_report.seeds(write_run(tmp_path / "one", seeds=(3, 1, 2))) == [1, 2, 3]
    with pytest.raises(ReportError, match="no run deck names its seed"):
        peer_report.seeds(write_run(tmp_path / "none", seeds=()))


@pytest.mark.parametrize("folder, text, message", [
    ("drv/tt_sample_2", ".option seed=3 \n", "seeds 3, where seed 2 is expected"),
    ("hold/tt", ".option seed=2 \n", "seeds 2, where seed 1 is expected"),
    ("hold/tt", "* no seed\n", "seeds none, where seed 1 is expected"),
])
def test_a_deck_off_its_seed_fails(tmp_path, folder, text, message):
    run = write_run(tmp_path / "run", seeds=(1, 2))
    (run / "spec" / folder / "run.sp").write_text(text)
    with pytest.raises(ReportError, match=message):
        peer_report.seeds(run)
