"""Drive bench for BSEL's a-lines"""

import shutil

import pytest

from conftest import ROOT, run_hand_deck
from jetboothtile import drive
from jetboothtile.char import corners

CASES = ROOT / "tests" / "cases"
SCHEMATIC = ROOT / "cells" / "BSEL.spice"
SINGLE = CASES / "drive_single.sp"

# The inverters keep the driven line's delays within 10% of the ideal ones. The single-cell run
# must match the four-cell ideal run within 5%, which a swapped edge or a factor of two is not.
DRIVEN_SHARE = 0.10
SINGLE_SHARE = 0.05


def fake_ngspice(folder, body):
    """A stand-in for ngspice that runs the given shell lines."""
    program = folder / "ngspice"
    program.write_text(f"#!/bin/sh\n{body}\n")
    program.chmod(0o755)
    return str(program)


# deck

def test_deck_is_at_the_reported_point():
    text = drive.DECK.read_text()
    ramp = drive.SLEW_NS / 0.6
    print(f"ramp {ramp:.7f} ns, load {drive.LOAD_FF} fF, source {drive.SOURCE_OHMS:g} ohm")
    assert f"1n 0 {1 + ramp:.7f}n {{vdd}} 3n {{vdd}} {3 + ramp:.7f}n 0" in text
    assert f"1n {{vdd}} {1 + ramp:.7f}n 0 3n 0 {3 + ramp:.7f}n {{vdd}}" in text
    assert text.count(f" {drive.LOAD_FF}f\n") == 8
    assert text.count(f" {drive.SOURCE_OHMS / 1000:g}k\n") == 2
    assert f" {ramp:.7f}n {ramp:.7f}n " in SINGLE.read_text()


def test_deck_tokens_are_all_replaced():
    text = drive.deck_text(drive.DECK.read_text(), "/kit/models.spice", "/cells/BSEL.spice", corners.CORNERS["ss"])
    print(text.splitlines()[3:8])
    assert ".lib /kit/models.spice ss\n" in text
    assert ".temp 100\n" in text and ".param vdd=1.6\n" in text and ".include /cells/BSEL.spice\n" in text
    for token in ("MODELS", "NETLIST", "CORNER", "TEMPERATURE", "SUPPLY"):
        assert token not in text


# log parsing

def test_delays_are_read_in_ps():
    delays = drive.parse_delays((CASES / "drive_good.log").read_text(), "drive_good.log")
    print(delays)
    assert delays == pytest.approx({"x_rise_source": 232.0793, "x2_rise_source": 174.1283,
                                    "x_rise_ideal": 232.2496, "x2_rise_ideal": 174.9150})


@pytest.mark.parametrize("case, message", [("drive_missing.log", "printed no x2_rise_source"),
                                           ("drive_garbled.log", "garbled measure line")])
def test_a_bad_log_stops_the_bench(case, message):
    with pytest.raises(drive.DriveError, match=message) as caught:
        drive.parse_delays((CASES / case).read_text(), case)
    print(caught.value)


def test_a_measure_printed_twice_stops_the_bench():
    text = (CASES / "drive_good.log").read_text()
    line = next(line for line in text.splitlines() if line.startswith("x_rise_ideal"))
    with pytest.raises(drive.DriveError, match="printed twice"):
        drive.parse_delays(text + line + "\n", "twice")


@pytest.mark.parametrize("seconds", [0.0, -1e-15, float("nan"), 2.000001e-9])
def test_a_delay_just_past_a_limit_stops_the_bench(seconds):
    with pytest.raises(drive.DriveError) as caught:
        drive.check_delay("x_rise_ideal", seconds)
    print(caught.value)


@pytest.mark.parametrize("seconds", [1e-15, 1.999999e-9])
def test_a_delay_just_inside_the_limits_is_kept(seconds):
    assert drive.check_delay("x_rise_ideal", seconds) == pytest.approx(seconds * 1e12)


# netlist and ngspice

def test_a_missing_netlist_stops_the_bench(tmp_path, capsys):
    out = tmp_path / "drive.json"
    status = drive.main(["--netlist", str(tmp_path / "BSEL.spice"), "--out", str(out), "--corners", "tt"])
    message = capsys.readouterr().err
    print(message)
    assert status != 0
    assert "BSEL.spice is missing" in message
    assert not out.exists()


def test_a_netlist_with_other_ports_stops_the_bench(tmp_path):
    netlist = tmp_path / "BSEL.spice"
    netlist.write_text(SCHEMATIC.read_text().replace(".subckt BSEL A AM ", ".subckt BSEL AM A "))
    with pytest.raises(drive.DriveError, match="BSEL ports are AM A") as caught:
        drive.check_netlist(netlist)
    print(caught.value)


@pytest.mark.parametrize("body, timeout, message", [
    ("exit 3", 60, "exited with 3"),
    ("exec sleep 30", 1, "timed out after 1 s"),
    (f"cat {CASES / 'drive_missing.log'}", 60, "out of interval"),
    (f"cat {CASES / 'drive_good.log'} | grep -v x2_rise_ideal", 60, "printed no x2_rise_ideal"),
])
def test_a_failed_run_stops_the_bench(tmp_path, body, timeout, message):
    program = fake_ngspice(tmp_path, body)
    with pytest.raises(drive.DriveError, match=message) as caught:
        drive.run_corner(corners.CORNERS["tt"], SCHEMATIC, tmp_path / "tt", "/kit/models.spice", program, timeout)
    print(caught.value)


# schematic at tt

@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    folder = tmp_path_factory.mktemp("drive_schematic")
    netlist = folder / "BSEL.spice"
    shutil.copy(SCHEMATIC, netlist)
    drive.check_netlist(netlist)
    delays = drive.run_corner(corners.CORNERS["tt"], netlist, folder / "tt", corners.models())
    print(drive.table({"tt": delays}))
    return netlist, delays


@pytest.mark.parametrize("arc", drive.ARCS)
def test_driven_line_keeps_the_ideal_delay(schematic, arc):
    _, delays = schematic
    ideal, driven = delays[f"{arc}_ideal"], delays[f"{arc}_source"]
    print(f"{arc}: ideal {ideal:.1f} ps, {drive.SOURCES['source']} {driven:.1f} ps")
    assert abs(driven - ideal) <= DRIVEN_SHARE * ideal


def test_ideal_delay_agrees_with_a_single_cell(schematic, tmp_path):
    netlist, delays = schematic
    single = run_hand_deck(SINGLE, netlist, tmp_path, ["single_x_rise"])["single_x_rise"] * 1e12
    ideal = delays["x_rise_ideal"]
    print(f"x_rise: four cells {ideal:.1f} ps, one cell {single:.1f} ps")
    assert abs(ideal - single) <= SINGLE_SHARE * single
