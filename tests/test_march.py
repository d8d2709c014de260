import re
from pathlib import Path

import numpy as np
import pytest

from snipcell import spice
from snipcell.measure import march, retention
from snipcell.measure.post import MeasureError
from snipcell.study import march as study

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "march"
BENCH = ROOT / "build" / "benches" / "march.sp"
ARRAY = ROOT / "build" / "extracted" / "array16x16.spice"
SUPPLY = 1.2
OPS = march.schedule()


def ops_of(kind, word=None, value=None):
    return [op for op in OPS if op.kind == kind and (word is None or op.word == word) and (value is None or op.value == value)]


# MADE-UP RUNS
# The controls follow the bench's own cycle, each bitline rests at VDD and moves to its made-up level at each
# strobe only, and each latch sits at the rails the written way from its write's end on.

def controls(time):
    """The deck's stimulus, as its PWL points, on a time grid."""
    waves = {"vdd_drive": np.full(time.shape, SUPPLY)}
    for line in march.stimulus(OPS, "test").split("\nv")[1:]:
        source, node, text = ("v" + line).split(" ", 2)
        values = re.findall(r"([\d.]+)n (\S+?)\)?(?=\s|$)", text)
        points = [(float(at) * 1e-9, SUPPLY if level == "{vdd}" else float(level)) for at, level in values]
        waves[node.removesuffix("_drive")] = np.interp(time, *zip(*points))
    return waves


def grid():
    points = {0.0, march.stop()}
    for op in OPS:
        start = op.cycle * march.CYCLE
        for at in (march.DATA, march.PRECHARGE_OFF, march.WRITE_ON, march.WORD_ON, march.WORD_OFF, march.WRITE_OFF,
                   march.PRECHARGE_ON, march.MIDDLE, *march.CLOSED, march.CYCLE):
            points |= {start + at, start + at + march.EDGE}
        points.add(start + march.WORD_ON + march.EDGE / 2 + march.STROBE)
    return np.array(sorted(point for point in points if point <= march.stop()))


def made_up(splits=None, held=None, stuck=None):
    """A run's time and waves. splits maps (cycle, bit) of a read to its split the stored way (0.3 V unless
    given), held maps (cycle, bit) of a write to its q - qb the written way at the cycle's end (VDD unless
    given); a latch of stuck never changes."""
    splits, held, stuck = splits or {}, held or {}, stuck or set()
    time = grid()
    waves = controls(time)
    for bit in range(march.BITS):
        bl, blb = np.full(time.shape, SUPPLY), np.full(time.shape, SUPPLY)
        for op in ops_of("r"):
            split = splits.get((op.cycle, bit), 0.3)
            strobe = np.argmin(np.abs(time - (op.cycle * march.CYCLE + march.WORD_ON + march.EDGE / 2 + march.STROBE)))
            low, high = (bl, blb) if op.value == 0 else (blb, bl)
            low[strobe] = SUPPLY - max(split, 0.0)
            high[strobe] = SUPPLY - max(-split, 0.0)
        waves[("bl", bit)], waves[("blb", bit)] = bl, blb
        for word in march.WORDS:
            q, qb = np.zeros(time.shape), np.full(time.shape, SUPPLY)
            for op in ops_of("w", word):
                if (word, bit) in stuck:
                    continue
                end = (op.cycle + 1) * march.CYCLE
                after = time >= end
                difference = held.get((op.cycle, bit), SUPPLY) * (1 if op.value else -1)
                q[after], qb[after] = (SUPPLY + difference) / 2, (SUPPLY - difference) / 2
            waves[(word, bit, "q")], waves[(word, bit, "qb")] = q, qb
    return time, waves


def column(key):
    if isinstance(key, str):
        return f"v({key})"
    if len(key) == 2:
        return f'v(xdut.{key[0]}[{key[1]}])'
    return f"v(xdut.xr{key[0]}c{key[1]}_{key[2]})"


def write_table(folder, time, waves, drop=None, rows=None):
    keys = [key for key in waves if key != drop]
    lines = [" ".join(["time"] + [column(key) for key in keys])]
    for index in range(len(time) if rows is None else rows):
        lines.append(" ".join(f"{value:.9e}" for value in [time[index]] + [waves[key][index] for key in keys]))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / march.TABLE).write_text("\n".join(lines) + "\n")
    return folder


# SCHEDULE

def test_the_schedule_is_march_c_minus_on_both_words():
    assert len(OPS) == 20 and march.stop() == pytest.approx(100e-9)
    text = " ".join(f"{op.kind}{op.value}@{op.word}" for op in OPS)
    assert text == ("w0@0 w0@15 r0@0 w1@0 r0@15 w1@15 r1@0 w0@0 r1@15 w0@15 "
                    "r0@15 w1@15 r0@0 w1@0 r1@15 w0@15 r1@0 w0@0 r0@0 r0@15")
    assert [op.element for op in OPS] == [1, 1, 2, 2, 2, 2, 3, 3, 3, 3, 4, 4, 4, 4, 5, 5, 5, 5, 6, 6]
    stored = {}
    for op in OPS:
        if op.kind == "w":
            stored[op.word] = op.value
        else:
            assert op.value == stored[op.word], op


# JUDGEMENT

def test_a_clean_run_has_no_fail():
    result = march.judge(*made_up())
    assert len(result.reads) == 10 * 16 and len(result.writes) == 10 * 16
    assert result.fails == []
    assert result.smallest.value == pytest.approx(0.3)


@pytest.mark.parametrize("read", [ops_of("r", 0, 0)[0], ops_of("r", 15, 1)[0]], ids=["r0", "r1"])
def test_a_split_just_under_the_limit_fails_and_just_over_passes(read):
    for split, fails in ((march.SPLIT - 1e-4, 1), (march.SPLIT + 1e-4, 0)):
        result = march.judge(*made_up(splits={(read.cycle, 9): split}))
        assert len(result.fails) == fails, split
        assert result.smallest.op == read and result.smallest.bit == 9
        assert result.smallest.value == pytest.approx(split, abs=1e-9)


def test_a_stored_one_read_as_zero_fails():
    read = ops_of("r", 0, 1)[0]
    result = march.judge(*made_up(splits={(read.cycle, 4): -0.3}))
    assert [(access.op, access.bit) for access in result.fails] == [(read, 4)]
    assert result.smallest.value == pytest.approx(-0.3)
    assert str(result.fails[0]).startswith("r1 of word 0 in element 3 up(r1,w0), cycle 6, bit 4: split -300.0 mV")


@pytest.mark.parametrize("first, second", [(0.15, 0.25), (0.25, 0.15)])
def test_the_smallest_split_is_the_least_of_two_unequal_reads_in_either_order(first, second):
    early, late = ops_of("r", 0, 0)[0], ops_of("r", 15, 0)[-1]
    result = march.judge(*made_up(splits={(early.cycle, 2): first, (late.cycle, 11): second}))
    assert result.fails == []
    expected = (early, 2) if first < second else (late, 11)
    assert (result.smallest.op, result.smallest.bit) == expected
    assert result.smallest.value == pytest.approx(min(first, second))
    assert march.figures(result)[1] == ("split_min_mv", "150.00")


def test_a_write_that_leaves_the_latch_short_of_the_limit_fails():
    write = ops_of("w", 15, 1)[0]
    limit = march.HOLD_SHARE * SUPPLY
    for held, fails in ((limit - 1e-4, 1), (limit + 1e-4, 0)):
        result = march.judge(*made_up(held={(write.cycle, 13): held}))
        assert [(access.op, access.bit) for access in result.fails] == ([(write, 13)] if fails else [])


def test_a_latch_that_never_changes_fails_each_write_of_one():
    result = march.judge(*made_up(stuck={(15, 6)}))
    assert sorted((access.op.cycle, access.bit) for access in result.fails) == \
        [(op.cycle, 6) for op in ops_of("w", 15, 1)]


def test_the_figures_count_every_fail():
    reads = ops_of("r")
    result = march.judge(*made_up(splits={(reads[0].cycle, 0): 0.05, (reads[3].cycle, 7): 0.0}, stuck={(0, 1)}))
    assert dict(march.figures(result))["fails"] == 2 + 2


# BAD RUNS

def test_a_stimulus_that_is_not_march_c_minus_is_refused():
    time, waves = made_up()
    write = ops_of("w", 0, 1)[0]
    start = write.cycle * march.CYCLE
    waves["we"] = np.where((time > start) & (time < start + march.CYCLE), 0.0, waves["we"])
    with pytest.raises(MeasureError, match=f"cycle {write.cycle}: the controls give r0 of word 0, not March C-'s w1"):
        march.judge(time, waves)


def test_two_open_wordlines_are_refused():
    time, waves = made_up()
    waves["wl15"] = np.maximum(waves["wl15"], waves["wl0"])
    with pytest.raises(MeasureError, match="cycle 0: 2 of the wordlines"):
        march.judge(time, waves)


def test_a_wordline_high_outside_its_pulse_is_refused():
    time, waves = made_up()
    waves["wl0"] = np.where((time > 9.0e-9) & (time < 14.0e-9), SUPPLY, waves["wl0"])
    with pytest.raises(MeasureError, match="cycle 2: wl0 is high at 10.000 ns"):
        march.judge(time, waves)


def test_a_precharge_left_on_or_a_read_before_any_write_is_refused():
    time, waves = made_up()
    start = 7 * march.CYCLE
    waves["pre_n"] = np.where((time > start) & (time < start + march.CYCLE), 0.0, waves["pre_n"])
    with pytest.raises(MeasureError, match="cycle 7: the precharge is on while the wordline is open"):
        march.judge(time, waves)
    time, waves = made_up()
    waves["we"] = np.where(time < march.CYCLE, 0.0, waves["we"])
    with pytest.raises(MeasureError, match="cycle 0: word 0 is read before it is written"):
        march.judge(time, waves)


def test_the_table_reads_back_whole(tmp_path):
    time, waves = made_up(splits={(2, 5): 0.12})
    result = march.measure(write_table(tmp_path, time, waves))
    assert result.fails == [] and result.smallest.value == pytest.approx(0.12, abs=1e-8)


@pytest.mark.parametrize("drop, message", [(("blb", 3), "no vector of blb[3]"), ((15, 0, "qb"), "no vector of xr15c0/qb"),
                                           ("pre_n", "no vector of pre_n")])
def test_a_missing_vector_is_refused(tmp_path, drop, message):
    with pytest.raises(MeasureError, match=re.escape(message)):
        march.measure(write_table(tmp_path, *made_up(), drop=drop))


def test_a_short_transient_is_refused(tmp_path):
    time, waves = made_up()
    rows = int(np.searchsorted(time, 95e-9))
    with pytest.raises(MeasureError, match=r"the transient ends at 9\d\.\d+ ns, before the march's 100 ns"):
        march.measure(write_table(tmp_path, time, waves, rows=rows))


def test_a_garbled_or_missing_table_is_refused(tmp_path):
    folder = write_table(tmp_path / "garbled", *made_up())
    lines = (folder / march.TABLE).read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    (folder / march.TABLE).write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match=":41: a value is not a number"):
        march.measure(folder)
    with pytest.raises(MeasureError, match="cannot read the table"):
        march.measure(tmp_path / "absent")
    (tmp_path / "other").mkdir()
    (tmp_path / "other" / march.TABLE).write_text("time v(wl0) v(xdut.bl[16])\n0 0 0\n")
    with pytest.raises(MeasureError, match=re.escape("'v(xdut.bl[16])' is no net that the march saves")):
        march.measure(tmp_path / "other")


def test_the_command_prints_figures_or_fails(tmp_path, capsys):
    folder = write_table(tmp_path / "run", *made_up(splits={(2, 5): -0.02}))
    assert march.main([str(folder)]) == 0
    output = capsys.readouterr().out
    assert re.search(r"(?m)^fails = 1$", output) and re.search(r"(?m)^split_min_mv = -20.00$", output)
    assert "march: fail: r0 of word 0 in element 2 up(r0,w1), cycle 2, bit 5: split -20.0 mV" in output
    assert march.main([str(tmp_path / "absent")]) == 1
    assert "fails =" not in capsys.readouterr().out


# GENERATED BLOCKS

def test_the_blocks_save_every_bitline_and_the_corner_words(tmp_path):
    latches = retention.tiler_latches()
    saved = march.saves(latches, "test").splitlines()[-1].split()[1:]
    assert len(saved) == 6 + 32 + 64
    assert "xdut.bl[15]" in saved and "xdut.xr15c15.qb" in saved and "xdut.xr1c0.q" not in saved
    assert "xdut.xr0c3_q" in march.saves(latches, "test", flat=True)
    table = march.writes(latches, "test").splitlines()[-1].split()
    assert table[:2] == ["wrdata", march.TABLE] and 'v("xdut.blb[7]")' in table and "v(xdut.xr0c7.q)" in table
    with pytest.raises(MeasureError, match="not 32"):
        march.saves(latches[16:], "test")


def test_the_command_writes_the_blocks_from_the_latch_list(tmp_path, capsys):
    listed = tmp_path / "latches.txt"
    retention.write_list(retention.tiler_latches(), listed)
    paths = [tmp_path / name for name in ("stimulus.inc", "save.inc", "table.inc")]
    assert march.main(["block", str(listed), *map(str, paths)]) == 0
    assert all(path.is_file() for path in paths)
    assert march.main(["block", str(tmp_path / "absent.txt"), *(str(tmp_path / f"x{index}") for index in range(3))]) == 1
    assert "march:" in capsys.readouterr().err
    assert not (tmp_path / "x0").exists()


def test_the_stimulus_decodes_to_the_schedule_in_ngspice(tmp_path):
    # The PWL sources alone, each into a resistor; the other vectors of the table are made up.
    deck = (f"* march stimulus\n.param vdd={SUPPLY}\nvsup vdd_drive 0 {{vdd}}\n{march.stimulus(OPS, 'test')}"
            + "".join(f"rload_{node} {node} 0 1meg\n" for node in ("wl0", "wl15", "we", "d", "pre_n"))
            + f".control\ntran {march.STEP} {march.stop() * 1e9:g}n\nset wr_singlescale\nset wr_vecnames\n"
            + "wrdata controls v(vdd_drive) v(wl0) v(wl15) v(we) v(d) v(pre_n)\n.endc\n.end\n")
    spice.run(deck, tmp_path)
    rows = np.loadtxt(tmp_path / "controls", skiprows=1)
    time, waves = rows[:, 0], {}
    made = made_up()
    for key in made[1]:
        waves[key] = np.interp(time, made[0], made[1][key])
    for index, node in enumerate(march.CONTROLS, start=1):
        waves[node] = rows[:, index]
    ops, strobes = march.decode(time, waves, SUPPLY)
    assert ops == OPS
    assert strobes[2] == pytest.approx(2 * march.CYCLE + march.WORD_ON + march.EDGE / 2 + march.STROBE, abs=1e-13)


def test_the_bench_includes_its_blocks_and_steps_as_planned():
    assert BENCH.is_file(), f"{BENCH} is missing; make views netlists the benches"
    text = BENCH.read_text()
    for name in ("march_stimulus.inc", "retention_nodesets.inc", "march_save.inc", "march_table.inc"):
        assert f".include {name}" in text
    assert f"tran {march.STEP} {march.stop() * 1e9:g}n" in text
    assert re.search(r"(?m)^xdut wl0( wlo){14} wl15( d){16} we pre_n vdd GND array16x16$", text)


# CUT ACCESS GATES, on the extracted array at tt
# A cell cut from its wordline can neither be written nor drive its bitlines, so each of its reads finds the pair
# unsplit and each write of the value it does not hold leaves it as it was.

MOS = re.compile(r"^(X\S+) (\S+) (\S+) (\S+) (\S+) (sg13_lv_nmos\b.*)$", re.M)


def cut_access(text, cell, word):
    """The netlist with the access gates of cell (on WL[word], reaching cell's q or qb) tied to VSS."""
    storage = {f"{cell}_q", f"{cell}_qb"}
    cut = []

    def replace(match):
        name, drain, gate, source, bulk, rest = match.groups()
        if gate == f"WL[{word}]" and storage & {drain, source}:
            cut.append(name)
            return f"{name} {drain} VSS {source} {bulk} {rest}"
        return match[0]

    changed = MOS.sub(replace, text)
    assert len(cut) == 2, f"{cell}: {len(cut)} access devices on WL[{word}], not 2"
    return changed


def case_cell():
    lines = [line for line in (CASES / "cut_access.txt").read_text().splitlines() if line and not line.startswith("#")]
    assert len(lines) == 1 and re.fullmatch(r"xr15c\d+", lines[0]), lines
    return lines[0]


def test_the_cut_copy_changes_two_gates_only():
    assert ARRAY.is_file(), f"{ARRAY} is missing; signoff extract signoff/array.toml array16x16 writes it"
    text = ARRAY.read_text()
    cell = case_cell()
    changed = cut_access(text, cell, 15)
    differ = [(one, other) for one, other in zip(text.splitlines(), changed.splitlines()) if one != other]
    assert len(differ) == 2 and all(" WL[15] " in one and " VSS " in other for one, other in differ)
    with pytest.raises(AssertionError, match="0 access devices"):
        cut_access(text, cell, 14)


def test_a_cell_cut_from_its_wordline_fails_each_of_its_reads_and_writes_of_one(tmp_path):
    cell = case_cell()
    bit = int(cell.split("c")[1])
    assert not retention.holds_one(f"{cell}/q")
    files = study.blocks()
    # KLU in place of ngspice's default Sparse 1.3 runs this case faster and gives the same figures.
    deck = study.deck("tt", cut_access(ARRAY.read_text(), cell, 15)).replace("\n", "\n.options klu\n", 1)
    done = spice.execute(deck, tmp_path, files)
    assert "Using KLU as Direct Linear Solver" in done.output
    result = march.measure(tmp_path)
    failed = sorted((access.op.cycle, access.bit) for access in result.fails)
    reads, ones = ops_of("r", 15), ops_of("w", 15, 1)
    assert failed == sorted([(op.cycle, bit) for op in reads + ones])
    assert {access.op.word for access in result.fails} == {15}
    lines = march.notes(result)
    for op in reads:
        assert any(line.startswith(f"march: fail: {op}, bit {bit}: split ") for line in lines), op
    # the reads that follow a write of the other value on the shared bitlines are among the fails
    after_other = [op for op in reads if OPS[op.cycle - 1].kind == "w" and OPS[op.cycle - 1].value != op.value]
    assert after_other and {(op.cycle, bit) for op in after_other} <= set(failed)
    assert all(abs(access.value) < march.SPLIT for access in result.fails if access.op.kind == "r")


# STUDY DECKS

def test_the_study_deck_stops_after_the_cycles_asked(tmp_path):
    text = study.deck("ss", "* array\n", step=study.FINE, cycles=3)
    assert "tran 5p 15n" in text and "tran 20p 100n" not in text
    assert text.startswith("* march at ss, 1.2 V") and "mos_ss" in text
    bench = tmp_path / "march.sp"
    bench.write_text("* title\n.control\nrun\n.endc\n")
    with pytest.raises(study.StudyError, match="0 tran lines"):
        study.deck("tt", "", bench=bench)


def test_the_study_blocks_name_the_storage_nets_flat():
    files = study.blocks()
    assert "xdut.xr15c3_qb" in files["march_save.inc"] and "v(xdut.xr0c0_q)" in files["march_table.inc"]
    assert ".nodeset v(xdut.xr3c5_q)={vdd}" in files["retention_nodesets.inc"]


@pytest.mark.parametrize("first, second", [(0.26, 0.29), (0.29, 0.26)])
def test_the_study_picks_the_corner_of_the_least_split_in_either_order(first, second):
    read = ops_of("r", 0, 0)[-1]
    results = {corner: march.judge(*made_up(splits={(read.cycle, 0): split}))
               for corner, split in (("ss", first), ("sf", second))}
    corner, smallest = study.least(results)
    assert corner == ("ss" if first < second else "sf")
    assert (smallest.op, smallest.bit) == (read, 0) and smallest.value == pytest.approx(min(first, second))


def test_the_study_compares_the_fine_read_with_the_least_split_of_all_corners(tmp_path, monkeypatch, capsys):
    # The fine run sits 2 mV under ss's least split; fs, the last corner, has a larger one.
    read = ops_of("r", 0, 0)[-1]
    splits = {"ss": 0.258, "fs": 0.360}

    def fake_run(folder, corner, array_text, step=march.STEP, cycles=None, files=None):
        split = splits[corner] - (0.002 if step == study.FINE else 0.0)
        return march.judge(*made_up(splits={(read.cycle, 0): split})), 1.0, 1024

    monkeypatch.setattr(study, "run", fake_run)
    netlist = tmp_path / "array.spice"
    netlist.write_text("* array\n")
    assert study.main(["--corners", "ss", "fs", "--netlist", str(netlist), "--out", str(tmp_path / "out")]) == 0
    output = capsys.readouterr().out
    assert "at ss and a 20p step" in output and "256.00 mV, a difference of -2.00 mV" in output
