"""Row bench: function, sequence, measurement and OpenSTA report"""

import pytest

from conftest import ROOT
from jetboothtile import row
from jetboothtile.row import bench, netlist, sta

VDD = 1.8
PERIOD = bench.PERIOD_NS * 1e-9
MIDDLE = bench.ramp_ns() / 2 * 1e-9
CASES = ROOT / "tests" / "cases"

# B steps from 000 to 001 (every PP rises), then A steps from FF to 00 (every PP falls)
STATES = [row.State(0, 0xFF), row.State(1, 0xFF), row.State(1, 0x00)]
DELAYS = {1: 0.300e-9, 2: 0.200e-9}
CURRENT = -1e-6


# function

def test_row_is_digit_times_a():
    print("checking every code against every A")
    for code in range(8):
        for value in range(256):
            assert row.product(code, value) == row.digit(code) * row.signed(value), (code, value)


def test_encoder_follows_the_table():
    table = {0: (0, 0, 0, 0), 1: (0, 1, 0, 1), 2: (0, 1, 0, 1), 3: (0, 0, 1, 1),
             4: (1, 0, 1, 1), 5: (1, 1, 0, 1), 6: (1, 1, 0, 1), 7: (1, 0, 0, 0)}
    for code, (neg, x, x2, z) in table.items():
        assert row.encode(code) == {"NEG": neg, "X": x, "X2": x2, "Z": z, "ZN": 1 - z}


@pytest.mark.parametrize("code", [-1, 8, "1", None])
def test_a_bad_code_fails(code):
    with pytest.raises(row.RowError):
        row.encode(code)


def test_a_bad_a_fails():
    with pytest.raises(row.RowError):
        row.levels(1, 256)


# sequence

def test_sequence_takes_every_pair():
    states = row.sequence()
    print(f"{len(states) - 1} steps")
    assert row.uncovered(states) == []
    assert row.untaken(states) == []
    for before, after in zip(states, states[1:]):
        row.step_kind(before, after)


def test_both_ways_sequence_moves_every_output_both_ways():
    states = row.sequence(patterns=row.BOTH_WAYS_PATTERNS, both_ways=True)
    print(f"{len(states) - 1} steps")
    assert row.uncovered(states, both_ways=True) == []
    assert row.untaken(states) == []


def test_the_one_way_sequence_leaves_directions_out():
    assert (5, 4, ("PP1", True)) in row.uncovered(row.sequence(), both_ways=True)


def test_a_dropped_pattern_leaves_outputs_uncovered():
    states = []
    for state in row.sequence():
        state = row.State(state.code, 0x00 if state.value == 0x55 else state.value)
        if not states or states[-1] != state:
            states.append(state)
    assert (5, 4, "PP1") in row.uncovered(states)


@pytest.mark.parametrize("patterns, both_ways", [((0x00,), False), ((0x00, 0xFF, 0x55), True)])
def test_a_pattern_set_that_cannot_cover_fails(patterns, both_ways):
    with pytest.raises(row.RowError, match="no pattern moves"):
        row.digit_walk(patterns=patterns, both_ways=both_ways)


def test_a_step_of_both_or_neither_fails():
    with pytest.raises(row.RowError):
        row.step_kind(row.State(0, 0), row.State(1, 1))
    with pytest.raises(row.RowError):
        row.step_kind(row.State(1, 1), row.State(1, 1))


def test_every_a_walk_moves_every_select_both_ways():
    states = row.sequence()
    for code in range(8):
        if row.digit(code) == 0:
            continue
        moved = set()
        for before, after in zip(states, states[1:]):
            if before.code == after.code == code and before.value != after.value:
                moved |= {(output, rising) for output, rising in row.moves(code, code, 0)}
                first, second = row.levels(code, before.value), row.levels(code, after.value)
                moved |= {(output, bool(second[output])) for output in row.OUTPUTS if first[output] != second[output]}
        expected = {(f"PP{column}", rising) for column in range(row.SELECTS) for rising in (True, False)
                    if not (column == 0 and abs(row.digit(code)) == 2)}
        assert expected <= moved, (code, sorted(expected - moved))


# netlists

def test_segment_is_the_kits_met3():
    ohms, femtofarads = netlist.segment()
    # 0.047 ohm a square over 5.52 / 0.3 squares; 12.3729e-6 pF/um2 by 0.3 um plus two edges of 40.989e-6 pF/um
    assert ohms == pytest.approx(0.8648, rel=1e-6)
    assert femtofarads == pytest.approx(5.52 * (0.3 * 12.3729e-3 + 2 * 40.989e-3), rel=1e-6)


def test_select_cells_cover_every_output_once():
    netlist.check_columns()
    assert [cell[0] for cell in netlist.columns()][:2] == ["select8", "select7"]
    assert netlist.columns()[0][1:3] == ("A7", "A7")
    assert netlist.columns()[-2][1:3] == ("A0", None)


def test_spef_ladder_holds_the_line(tmp_path):
    netlist.spef(tmp_path / "row.spef")
    text = (tmp_path / "row.spef").read_text()
    ohms, femtofarads = netlist.segment()
    section = text.split("*D_NET X2 ")[1].split("*END")[0]
    caps = [float(line.split()[-1]) for line in section.split("*CAP")[1].split("*RES")[0].strip().splitlines()]
    resistors = section.split("*RES")[1].strip().splitlines()
    assert sum(caps) == pytest.approx(10 * femtofarads, rel=1e-5)
    assert len(resistors) == 10
    assert resistors[0].split()[1:3] == ["encoder:X2", "select8:X2"]


# measurement

def waveform(path, states=STATES, delays=DELAYS, finals=None, current=CURRENT, step=10e-12, stop=None):
    """Write a wrdata file in which each output moves linearly through 50% at its step's delay."""
    finals = finals or {}
    outputs = row.OUTPUTS
    targets = [row.levels(state.code, state.value) for state in states]
    stop = stop if stop is not None else bench.stop_time(states)
    lines = ["time " + " ".join(f"v({output.lower()})" for output in outputs) + f" {bench.CURRENT}"]
    count = int(round(stop / step))
    for index in range(count + 1):
        moment = index * step
        values = []
        for output in outputs:
            level = targets[0][output] * VDD
            for number in range(1, len(states)):
                old, new = targets[number - 1][output] * VDD, targets[number][output] * VDD
                centre = number * PERIOD + MIDDLE + delays.get(number, 0.0)
                if old != new and moment >= centre - 50e-12:
                    share = min(1.0, (moment - centre + 50e-12) / 100e-12)
                    level = old + share * (new - old)
            for (number, name), value in finals.items():
                if name == output and moment >= (number + 1) * PERIOD - 200e-12 and moment < (number + 1) * PERIOD + 1e-12 + (
                        PERIOD if number + 1 == len(states) else 0):
                    level = value
            values.append(level)
        lines.append(f"{moment:.9e} " + " ".join(f"{value:.9e}" for value in values) + f" {current:.9e}")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_measure_reads_delays_levels_and_energy(tmp_path):
    measured = bench.measure(waveform(tmp_path / "row.txt"), STATES, VDD)
    assert bench.check_levels(measured, STATES, VDD) == []
    b_worst = bench.worst(measured.timings, STATES, "B")
    a_worst = bench.worst(measured.timings, STATES, "A")
    assert b_worst.delay_ns == pytest.approx(0.300, abs=1e-6) and b_worst.rising
    assert a_worst.delay_ns == pytest.approx(0.200, abs=1e-6) and not a_worst.rising
    assert len(measured.timings) == 18

    # 1 uA drawn for 3 ns at 1.8 V is 5.4 fJ a step
    assert measured.energy_fj[1] == pytest.approx(5.4, rel=1e-6)
    assert measured.energy_fj[2] == pytest.approx(5.4, rel=1e-6)


@pytest.mark.parametrize("level", [0.1 * VDD + 0.001, 0.3 * VDD])
def test_a_low_level_just_past_the_limit_fails(tmp_path, level):
    measured = bench.measure(waveform(tmp_path / "row.txt", finals={(2, "PP3"): level}), STATES, VDD)
    faults = bench.check_levels(measured, STATES, VDD)
    assert len(faults) == 1 and "PP3 is unsettled" in faults[0]


def test_an_output_at_the_wrong_rail_fails(tmp_path):
    measured = bench.measure(waveform(tmp_path / "row.txt", finals={(1, "CORR"): VDD}), STATES, VDD)
    faults = bench.check_levels(measured, STATES, VDD)
    assert len(faults) == 1 and "CORR is wrong" in faults[0]
    assert measured.glitches == 2


def test_a_low_level_just_inside_the_limit_passes(tmp_path):
    measured = bench.measure(waveform(tmp_path / "row.txt", finals={(2, "PP3"): 0.1 * VDD - 0.001}), STATES, VDD)
    assert bench.check_levels(measured, STATES, VDD) == []


def test_a_high_level_just_past_the_limit_fails(tmp_path):
    measured = bench.measure(waveform(tmp_path / "row.txt", finals={(1, "PP5"): 0.9 * VDD - 0.001}), STATES, VDD)
    faults = bench.check_levels(measured, STATES, VDD)
    assert len(faults) == 1 and "PP5" in faults[0]


def test_a_high_level_just_inside_the_limit_passes(tmp_path):
    measured = bench.measure(waveform(tmp_path / "row.txt", finals={(1, "PP5"): 0.9 * VDD + 0.001}), STATES, VDD)
    assert bench.check_levels(measured, STATES, VDD) == []


@pytest.mark.parametrize("first, second", [(0.3, 0.5), (0.5, 0.3)])
def test_worst_takes_the_larger_delay_in_either_order(first, second):
    states = [row.State(0, 0xFF), row.State(1, 0xFF), row.State(0, 0xFF)]
    timings = [bench.Timing(1, "PP0", True, first), bench.Timing(2, "PP0", False, second)]
    assert bench.worst(timings, states, "B").delay_ns == max(first, second)
    assert bench.worst(list(reversed(timings)), states, "B").delay_ns == max(first, second)


def test_worst_of_no_step_fails():
    with pytest.raises(row.RowError):
        bench.worst([bench.Timing(1, "PP0", True, 0.3)], STATES, "A")


def garbled(tmp_path, change):
    path = waveform(tmp_path / "row.txt")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(change(lines)) + "\n")
    return path


@pytest.mark.parametrize("name, change", [
    ("empty", lambda lines: []),
    ("headerless", lambda lines: lines[1:]),
    ("missing column", lambda lines: [lines[0].replace("v(pp4)", "v(pq4)")] + lines[1:]),
    ("repeated column", lambda lines: [lines[0].replace("v(pp4)", "v(pp3)")] + lines[1:]),
    ("short row", lambda lines: lines[:50] + [" ".join(lines[50].split()[:-1])] + lines[51:]),
    ("not a number", lambda lines: lines[:50] + [lines[50].replace(lines[50].split()[3], "1.2.3")] + lines[51:]),
    ("not finite", lambda lines: lines[:50] + [lines[50].replace(lines[50].split()[3], "nan")] + lines[51:]),
    ("time backwards", lambda lines: lines[:50] + [lines[49]] + lines[51:]),
    ("truncated", lambda lines: lines[:700]),
    ("late start", lambda lines: [lines[0]] + lines[2:]),
])
def test_a_garbled_data_file_fails(tmp_path, name, change):
    with pytest.raises(row.RowError):
        bench.measure(garbled(tmp_path, change), STATES, VDD)


def test_a_missing_data_file_fails(tmp_path):
    with pytest.raises(row.RowError, match="cannot read"):
        bench.measure(tmp_path / "none.txt", STATES, VDD)


def test_an_output_that_never_crosses_fails(tmp_path):
    with pytest.raises(row.RowError, match="PP0 does not cross"):
        bench.measure(waveform(tmp_path / "row.txt", finals={(1, "PP0"): 0.0}, delays={1: 2.9e-9, 2: 0.2e-9}),
                      STATES, VDD)


def test_ports_that_the_bench_cannot_wire_fail():
    ports = row.INPUTS + row.OUTPUTS + ["VPWR", "VGND"]
    bench.check_ports(ports)
    with pytest.raises(row.RowError, match="VSUBS unknown"):
        bench.check_ports(ports + ["VSUBS"])
    with pytest.raises(row.RowError, match="A3 missing"):
        bench.check_ports([port for port in ports if port != "A3"])


# OpenSTA report

def test_sta_report_gives_each_groups_path():
    paths = sta.parse_report((CASES / "row_sta_good.txt").read_text())
    assert paths["B"].start == "B0" and paths["B"].end == "PP1" and paths["B"].arrival_ns == 0.9592
    assert [stage.point for stage in paths["B"].stages] == ["B0", "encoder/X2", "select1/PP", "PP1"]
    assert paths["A"].arrival_ns == 0.4888


@pytest.mark.parametrize("case", ["row_sta_no_arrival", "row_sta_no_group", "row_sta_wrong_start",
                                  "row_sta_truncated", "row_sta_stages_off", "row_sta_error"])
def test_a_garbled_sta_report_fails(case):
    with pytest.raises(row.RowError):
        sta.parse_report((CASES / f"{case}.txt").read_text(), case)


@pytest.mark.parametrize("bench_ns, sta_ns, agree", [
    (1.0, 1.1499, True), (1.0, 1.1501, False), (1.0, 0.8501, True), (1.0, 0.8499, False),
    (1.1501, 1.0, True), (1.1768, 1.0, False)])
def test_agreement_holds_at_fifteen_percent(bench_ns, sta_ns, agree):
    assert sta.agrees(bench_ns, sta_ns) is agree


@pytest.mark.parametrize("value", [0, -0.5, float("nan"), None, "0.8", True])
def test_agreement_of_a_bad_delay_fails(value):
    with pytest.raises(row.RowError):
        sta.difference_pct(value, 0.9)
    with pytest.raises(row.RowError):
        sta.difference_pct(0.9, value)


# stages of our row

@pytest.mark.parametrize("x_far, z_far", [(0.40, 0.30), (0.30, 0.40)])
def test_stage_split_takes_the_latest_select_line(x_far, z_far):
    from jetboothtile.row.__main__ import probes, stage_split
    lines = probes(netlist.NAME)
    measured = bench.Measured(probes={(3, lines["X"][0]): x_far - 0.01, (3, lines["X"][1]): x_far,
                                      (3, lines["Z"][0]): z_far - 0.01, (3, lines["Z"][1]): z_far})
    split = stage_split(measured, {"step": 3, "delay_ns": 0.8}, lines)
    assert set(split["lines"]) == {"X", "Z"}
    assert split["latest"] == ("X" if x_far > z_far else "Z")
    assert split["select_ns"] == pytest.approx(0.8 - max(x_far, z_far))


def test_the_kit_row_has_no_probes():
    from jetboothtile.row.__main__ import probes
    assert probes("booth_row") == {}


def test_a_missing_probe_column_fails(tmp_path):
    with pytest.raises(row.RowError, match="no column"):
        bench.measure(waveform(tmp_path / "row.txt"), STATES, VDD, probes=["xrow.x_0"])


# study

def bench_report(style="rc", run="abc1234, 2026-12-21 04:00 UTC", faults=()):
    corner = {"faults": list(faults), "steps": 99, "energy_per_step_fj": 400.0,
              "worst_b_to_pp": {"delay_ns": 0.8, "step": 3, "output": "PP1", "edge": "fall",
                                "from": {"B": "101", "A": "55"}, "to": {"B": "100", "A": "55"}},
              "worst_a_to_pp": {"delay_ns": 0.5, "step": 9, "output": "PP2", "edge": "rise",
                                "from": {"B": "001", "A": "00"}, "to": {"B": "001", "A": "FF"}},
              "stages_b_to_pp": {"lines": {"X2": {"encoder_ns": 0.4, "far_end_ns": 0.41}}, "latest": "X2",
                                 "select_ns": 0.39}}
    return {"run": run, "style": style, "period_ns": 3.0, "trtol": 7, "corners": {"tt": dict(corner), "ss": dict(corner)}}


def sta_report(run="abc1234, 2026-12-21 04:00 UTC"):
    path = {"delay_ns": 0.9, "start": "B0", "end": "PP1",
            "stages": [{"point": "encoder/X2", "cell": "BENC", "edge": "rise", "increment_ns": 0.45, "arrival_ns": 0.45},
                       {"point": "select1/PP", "cell": "BSEL", "edge": "rise", "increment_ns": 0.45, "arrival_ns": 0.9}]}
    return {"run": run, "corners": {"tt": {"worst_b_to_pp": path}, "ss": {"worst_b_to_pp": path}}}


def kit_record(style="rc"):
    summary = {"area": {"logic_um2": 356.6}, "cells": {"logic": {"sky130_fd_sc_hd__nand2_1": 15}, "logic_count": 15,
                                                      "tap": {"sky130_fd_sc_hd__tapvpwrvgnd_1": 2}, "fill": {}}}
    tight = bench_report()
    tight["trtol"] = 0.1
    return {"run": "abc1234, 2026-12-21 04:00 UTC", "kit_summary": summary, "kit_bench": bench_report(style),
            "kit_sta": sta_report(), "ours_tight": tight}


def test_study_sets_both_rows_side_by_side():
    from jetboothtile.row import study
    text = study.report(bench_report(), sta_report(), kit_record())
    assert "| tt | ours | 800.0 ps | 500.0 ps | 900.0 ps | +12.5% (agree) |" in text
    assert "1.00 times the kit row's at tt" in text


def test_study_of_two_styles_fails():
    from jetboothtile.row import study
    with pytest.raises(row.RowError, match="extraction"):
        study.report(bench_report("c"), sta_report(), kit_record("rc"))


def test_study_of_a_faulty_bench_fails():
    from jetboothtile.row import study
    with pytest.raises(row.RowError, match="wrong or unsettled"):
        study.report(bench_report(faults=["state 3: PP1 is wrong"]), sta_report(), kit_record())


def test_study_of_a_report_without_its_run_fails():
    from jetboothtile.row import study
    with pytest.raises(row.RowError, match="names no run"):
        study.report(bench_report(run=""), sta_report(), kit_record())


def test_study_of_a_garbled_record_fails(tmp_path):
    from jetboothtile.row import study
    path = tmp_path / "record.json"
    path.write_text("{not json")
    with pytest.raises(row.RowError, match="not JSON"):
        study.load(path, "the record")
    with pytest.raises(row.RowError, match="cannot read"):
        study.load(tmp_path / "none.json", "the record")
