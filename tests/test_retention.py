import re
from pathlib import Path

import pytest

from snipcell import spice
from snipcell.measure import retention
from snipcell.measure.retention import LatchError
from snipcell.study import retention as study
from snipcell.measure.post import MeasureError
from snipcell.study.runner import StudyError, printed

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "retention"
BENCHES = ROOT / "build" / "benches"


@pytest.fixture(scope="module")
def tiler():
    return retention.tiler_latches()


def lines(path):
    return path.read_text().splitlines()


# LATCH LIST

def test_the_tiler_list_reads_back_whole(tmp_path, tiler):
    path = tmp_path / "latches.txt"
    retention.write_list(tiler, path)
    assert retention.read_list(path) == tiler
    assert len(tiler) == 256


@pytest.mark.parametrize("case, message", [
    ("empty.txt", "is empty"),
    ("garbled.txt", r":40: 'xr2c7/q, xr2c7/qb' is not"),
    ("duplicate.txt", ":18: xr1c0 is listed twice"),
    ("two_instances.txt", ":6: a latch is two storage nets of one instance"),
    ("short.txt", "255 latches, the tiler places 256"),
    ("long.txt", "257 latches, the tiler places 256"),
])
def test_a_bad_latch_list_is_refused(case, message):
    with pytest.raises(LatchError, match=re.escape(message)):
        retention.read_list(CASES / case)


def test_each_bad_case_differs_from_the_tiler_list_where_it_says(tiler):
    # The cases were written from the tiler's list; they must stay one change away from it.
    clean = [f"{q} {qb}" for q, qb in tiler]
    for case, changed in (("garbled.txt", [39]), ("duplicate.txt", [17]), ("two_instances.txt", [5]), ("misspelt.txt", [clean.index("xr10c7/q xr10c7/qb")])):
        found = lines(CASES / case)
        assert len(found) == len(clean)
        assert [index for index, (one, other) in enumerate(zip(found, clean)) if one != other] == changed, case
    assert lines(CASES / "short.txt") == clean[:-1]
    assert lines(CASES / "long.txt")[:-1] == clean


def test_a_missing_or_unreadable_list_is_refused(tmp_path):
    with pytest.raises(LatchError, match="cannot read"):
        retention.read_list(tmp_path / "absent.txt")
    (tmp_path / "bytes.txt").write_bytes(b"xr0c0/q \xff\xfe\n")
    with pytest.raises(LatchError, match="cannot read"):
        retention.read_list(tmp_path / "bytes.txt")


def test_the_command_writes_nothing_from_a_bad_list(tmp_path, capsys):
    nodesets, check = tmp_path / "nodesets.inc", tmp_path / "check.inc"
    for case in (CASES / "garbled.txt", tmp_path / "absent.txt"):
        assert retention.main(["block", str(case), str(nodesets), str(check)]) == 1
        assert not nodesets.exists() and not check.exists()
    assert "retention:" in capsys.readouterr().err
    listed = tmp_path / "latches.txt"
    assert retention.main(["latches", str(listed)]) == 0
    assert retention.main(["block", str(listed), str(nodesets), str(check), "--flat"]) == 0
    assert "v(xdut.xr0c0_q)" in nodesets.read_text() and "v(xdut.xr15c15_qb)" in check.read_text()


# CHECKERBOARD

@pytest.mark.parametrize("net, one", [("xr0c0/q", True), ("xr0c1/q", False), ("xr1c0/qb", False), ("xr3c5/q", True),
                                      ("xr10c7/q", False), ("xr15c15/q", True)])
def test_the_checkerboard_stores_one_where_word_and_bit_sum_even(net, one):
    assert retention.holds_one(net) is one


def test_a_net_without_word_and_bit_has_no_state():
    with pytest.raises(LatchError):
        retention.holds_one("xdummy/q")


def test_the_nodesets_follow_the_checkerboard(tiler):
    text = retention.nodesets(tiler, "tiler")
    found = re.findall(r"(?m)^\.nodeset v\(xdut\.(xr(\d+)c(\d+))\.(qb?)\)=\{vdd\}\n\.nodeset v\(xdut\.\1\.(qb?)\)=0$", text)
    assert len(found) == len(tiler)
    for instance, word, bit, high, low in found:
        assert (high, low) == (("q", "qb") if (int(word) + int(bit)) % 2 == 0 else ("qb", "q")), instance
    assert sum(high == "q" for *_, high, _ in found) == len(tiler) // 2


# THE STATE CHECK, on stand-in latches held by sources

STAND_IN = """* stand-in latches
.subckt pair vq=0 vqb=0
vq q 0 {{vq}}
vqb qb 0 {{vqb}}
.ends
.subckt stand_in
{instances}
.ends
xdut stand_in
vsup vdd 0 1.2
.csparam supply=1.2
.control
op
let missed = 1
{check}
print latches missed
.endc
.end
"""


def check_stand_in(folder, states):
    """Run the generated check on latches xr0c<n> whose q and qb sources are set to states' (q, qb); (latches, missed, output)."""
    latches = [(f"xr0c{bit}/q", f"xr0c{bit}/qb") for bit in range(len(states))]
    instances = "\n".join(f"xr0c{bit} pair vq={q} vqb={qb}" for bit, (q, qb) in enumerate(states))
    output = spice.run(STAND_IN.format(instances=instances, check=retention.check(latches, "stand-in")), folder)
    return printed(output, "latches"), printed(output, "missed"), output


LIMIT = 0.8 * 1.2


def test_the_check_holds_just_past_the_limit_either_way(tmp_path):
    # xr0c0 stores q high, xr0c1 qb high: one mV either side of 0.8 VDD, in both orders.
    held, missed, output = check_stand_in(tmp_path / "over", [(LIMIT + 0.001, 0), (0, LIMIT + 0.001)])
    assert (held, missed) == (2, 0)
    held, missed, output = check_stand_in(tmp_path / "under", [(LIMIT - 0.001, 0), (0, LIMIT - 0.001)])
    assert (held, missed) == (0, 2)
    assert "latch xr0c0/q xr0c0/qb does not hold q high" in output
    assert "latch xr0c1/q xr0c1/qb does not hold qb high" in output


def test_the_check_counts_a_latch_holding_the_other_way_as_missed(tmp_path):
    held, missed, output = check_stand_in(tmp_path / "swapped", [(0, 1.2), (1.2, 0)])
    assert (held, missed) == (0, 2)
    held, missed, output = check_stand_in(tmp_path / "one", [(1.2, 0), (1.2, 0)])
    assert (held, missed) == (1, 1) and "xr0c1/q xr0c1/qb does not hold qb high" in output


# THE DECK'S OWN CONTROL, on a stand-in array of two latches, a load to VSS and one to PRE_N

STAND_IN_ARRAY = """.subckt array16x16 {ports} WE PRE_N VDD VSS
rvss VDD VSS 12meg
rpre VDD PRE_N 24meg
{instances}
.ends
.subckt pair vq=0 vqb=0
vq q 0 {{vq}}
vqb qb 0 {{vqb}}
.ends
"""


def run_deck(folder, states, latches=None, check=True):
    """The netlisted bench on the stand-in array, whose latches xr0c<n> hold states' (q, qb); (figures printed,
    output). The loads draw 100 nA to VSS and 50 nA into the source of PRE_N, both from VDD."""
    latches = latches or [(f"xr0c{bit}/q", f"xr0c{bit}/qb") for bit in range(len(states))]
    ports = " ".join([f"WL[{word}]" for word in range(16)] + [f"D[{bit}]" for bit in range(16)])
    instances = "\n".join(f"xr0c{bit} pair vq={q} vqb={qb}" for bit, (q, qb) in enumerate(states))
    files = {"retention_nodesets.inc": retention.nodesets(latches, "stand-in"),
             "retention_check.inc": retention.check(latches, "stand-in") if check else "* no check\n"}
    deck = study.bench_deck("tt", STAND_IN_ARRAY.format(ports=ports, instances=instances))
    try:
        output = spice.execute(deck, folder, files).output
    except spice.SpiceError:
        output = (folder / "run.log").read_text()
    return dict(re.findall(r"(?m)^(current_na|latches) = (\S+)$", output)), output


def test_the_deck_prints_the_current_when_every_latch_holds(tmp_path):
    figures, output = run_deck(tmp_path, [(1.2, 0), (0, 1.2)])
    assert not re.search(r"(?mi)^\s*error|checkvalid", output)
    assert float(figures["latches"]) == 2
    assert float(figures["current_na"]) == pytest.approx(150, rel=1e-6)


def test_the_deck_prints_no_current_when_a_latch_misses(tmp_path):
    figures, output = run_deck(tmp_path, [(1.2, 0), (1.2, 0)])
    assert float(figures["latches"]) == 1 and "current_na" not in figures
    assert "retention: latch xr0c1/q xr0c1/qb does not hold qb high" in output


def test_a_misspelt_net_set_to_vdd_stops_the_run(tmp_path):
    # ngspice takes a nodeset of {vdd} on a node that does not exist for a syntax error and runs nothing.
    figures, output = run_deck(tmp_path, [(1.2, 0), (0, 1.2)], [("xr0c0/qx", "xr0c0/qb"), ("xr0c1/q", "xr0c1/qb")])
    assert figures == {}
    assert ".nodeset syntax error" in output


def test_the_deck_prints_no_current_without_its_check(tmp_path):
    figures, output = run_deck(tmp_path, [(1.2, 0), (0, 1.2)], check=False)
    assert figures == {}
    assert "vector latches is not available" in output


# THE NETLISTED BENCH

def test_the_clean_deck_checks_every_latch_of_the_tiler(tiler):
    listed = BENCHES / "retention_latches.txt"
    assert listed.is_file(), "make views writes the latch list and the bench"
    assert retention.read_list(listed) == tiler
    nodesets, check = ((BENCHES / name).read_text() for name in ("retention_nodesets.inc", "retention_check.inc"))
    assert nodesets == retention.nodesets(tiler, listed.relative_to(ROOT)) and check == retention.check(tiler, listed.relative_to(ROOT))
    assert nodesets.count("\n.nodeset ") == 2 * len(tiler) and check.count("  let latches = latches + 1\n") == len(tiler)
    deck = (BENCHES / "retention.sp").read_text()
    assert re.search(r"(?m)^\.include retention_nodesets\.inc$", deck)
    control = deck[deck.index(".control"):deck.index(".endc")]
    assert re.search(r"(?m)^\.include retention_check\.inc$", control)


def test_the_instance_lists_its_nets_in_the_order_of_the_array_ports():
    deck = (BENCHES / "retention.sp").read_text()
    instance = re.search(r"(?m)^xdut (.*) array16x16$", deck)
    assert instance, "the bench instantiates no array16x16"
    wanted = {"WE": "we", "PRE_N": "pre_n", "VDD": "vdd", "VSS": "GND"}
    for netlist in (study.ARRAY_SCHEMATIC, study.ARRAY):
        assert netlist.is_file(), f"{netlist} is missing"
        ports = re.search(r"(?m)^\.subckt array16x16 (.*)$", netlist.read_text())[1].split()
        nets = [wanted.get(port) or {"WL": "wl", "D": "d"}.get(re.sub(r"\[\d+\]$", "", port)) for port in ports]
        assert nets == instance[1].split(), f"{netlist.name}: ports {' '.join(ports)}"


def test_a_dropped_nodeset_and_a_misspelt_net_leave_no_figure(tmp_path):
    # One run of the whole extracted array at tt with two faults planted: the nodeset of xr3c5 is dropped, and
    # the list misspells xr10c7's q, so that latch has neither nodeset nor check on a real net. xr10c7 stores
    # q low, so the misspelt nodeset is only a warning and the check runs.
    files = study.blocks(CASES / "misspelt.txt")
    dropped = ".nodeset v(xdut.xr3c5_q)={vdd}\n.nodeset v(xdut.xr3c5_qb)=0\n"
    assert files["retention_nodesets.inc"].count(dropped) == 1
    files["retention_nodesets.inc"] = files["retention_nodesets.inc"].replace(dropped, "")
    with pytest.raises(spice.SpiceError, match="xdut.xr10c7_qx"):
        study.run_bench(tmp_path, "tt", files=files)
    output = (tmp_path / "run.log").read_text()
    assert "Nodeset on non-existent node - xdut.xr10c7_qx" in output
    assert "retention: latch xr3c5/q xr3c5/qb does not hold q high" in output
    assert "retention: latch xr10c7/qx xr10c7/qb does not hold qb high" in output
    assert printed(output, "latches") == 254
    assert not re.search(r"(?m)^current_na\b", output)


# SECOND SIMULATION, outside CI: its parts alone and its counts

LOADS = """.subckt load a b
ra a b 12meg
rb a 0 24meg
.ends
.subckt stuck bl blb wl vdd vss
vq q 0 0
vqb qb 0 1.2
.ends
"""


def test_a_part_counts_what_its_sources_at_vdd_give(tmp_path):
    # 100 nA flow into the source at 0 and 50 nA to ground, all from VDD.
    deck = study.part_deck("loads", "tt", LOADS, "xdut vdd pre load", {"vdd": "vdd", "pre": 0})
    assert printed(spice.run(deck, tmp_path), "current_na") == pytest.approx(150, rel=1e-6)


def test_a_part_that_does_not_hold_its_state_gives_no_figure(tmp_path):
    deck = study.part_deck("stuck", "tt", LOADS, "xdut bl blb wl vdd 0 stuck", {"vdd": "vdd", "bl": "vdd", "blb": "vdd", "wl": 0}, True)
    output = spice.run(deck, tmp_path)
    assert "the cell does not hold q high" in output
    with pytest.raises(MeasureError):
        printed(output, "current_na")


def test_the_counts_of_the_array():
    text = study.read(study.ARRAY_SCHEMATIC, "make views writes it")
    assert study.counts(text) == {"data": 256, "dummies": 68, "tied": 36, "precharge": 16, "writedriver": 16}
    without = re.sub(r"(?m)^x\S*\s.*\sprecharge\s*$", "", text)
    with pytest.raises(StudyError, match="0 precharges and 16 write drivers"):
        study.counts(without)
