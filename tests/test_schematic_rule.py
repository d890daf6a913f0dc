"""Reduced-swing rule on every schematic"""

import pytest

from conftest import ROOT
from jetboothtile import schematic
from jetboothtile.cells import CELLS

CASES = ROOT / "tests" / "cases"
NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8"


def repository_schematics():
    folder = ROOT / "cells"
    return sorted(folder.glob("*.spice")) if folder.is_dir() else []


def inputs_of(name):
    assert name in CELLS, f"no cell module gives the port directions of {name}"
    return [port for port, direction in CELLS[name].PORTS if direction == "INPUT"]


# the project's own schematics

def test_repository_has_schematics():
    folder = ROOT / "cells"
    assert folder.is_dir(), f"{folder} is missing"
    assert repository_schematics(), f"no schematic in {folder}"


@pytest.mark.parametrize("path", repository_schematics(), ids=lambda path: path.name)
def test_repository_schematic_passes_the_rule(path):
    subckts = schematic.read(path)
    assert path.stem in subckts, f"{path.name} does not define {path.stem}"
    for name, subckt in subckts.items():
        found = schematic.violations(subckt, inputs_of(name))
        assert not found, "\n".join(str(violation) for violation in found)


@pytest.mark.parametrize("path", repository_schematics(), ids=lambda path: path.name)
def test_repository_schematic_ports_follow_the_cell_module(path):
    subckt = schematic.read(path)[path.stem]
    assert path.stem in CELLS, f"no cell module for {path.stem}"
    assert list(subckt.ports) == [port for port, _ in CELLS[path.stem].PORTS]


# breaking and legal cases

BREAKING = {
    "reduced_swing_pass_gate.spice": ("A B C S SN", {("R", "XBPASS")}),
    "reduced_swing_pfet_gate.spice": ("A S SN", {("R", "XYP")}),
    "reduced_swing_source_drain.spice": ("A S SN T", {("R", "XMPASS"), ("M", "XMPASS")}),
    "reduced_swing_transmission_gate.spice": ("A S SN T TN", {("R", "XTN"), ("R", "XTP"), ("M", "XYP")}),
    "reduced_swing_low_nfet_gate.spice": ("A S SN", {("L", "XYN")}),
    "reduced_swing_port.spice": ("A S SN", {("R", "")}),
    "reduced_swing_bare_name.spice": ("A S SN", {("7", "")}),
    "reduced_swing_follower.spice": ("A S SN", {("R", "XYUP"), ("Y", "")}),
    "reduced_swing_unrestored_source.spice": ("C S SN T TN", {("R", "XRPASS")}),
    "reduced_swing_shared_stack.spice": ("A S SN", {("R", "XA")}),
}

LEGAL = {
    "legal_pull_down_stack.spice": "A AN S SN EN",
    "legal_mirror_adder.spice": "A B CIN",
    "legal_pass_logic.spice": "A B S C D",
    "legal_tie.spice": "",
}


# Known misses: breaking cases that the rule does not report yet
MISSED = {
    "reduced_swing_backdrive.spice": ("A B", {("rs", "XN3")}),
}


def test_every_case_file_is_listed():
    listed = set(BREAKING) | set(LEGAL) | set(MISSED) | {path.name for path in CASES.glob("garbled_*.spice")}
    # char_, subset_ and kit_style_ netlists belong to the characteriser's tests
    others = ("char_", "subset_", "kit_style_")
    assert {path.name for path in CASES.glob("*.spice") if not path.name.startswith(others)} == listed


@pytest.mark.parametrize("name", sorted(BREAKING))
def test_breaking_case_is_reported(name):
    inputs, expected = BREAKING[name]
    (subckt,) = schematic.read(CASES / name).values()
    found = schematic.violations(subckt, inputs.split())
    for violation in found:
        print(violation)
    reported = {(violation.net, violation.device) for violation in found}
    assert expected <= reported


# A channel from a reduced node to a restored net is taken as the node's pull-up, so the rule
# cannot tell it from the node driving a pass device into that net.
@pytest.mark.xfail(strict=True, reason="miss: the rule cannot see the direction of a pass channel")
@pytest.mark.parametrize("name", sorted(MISSED))
def test_missed_breaking_case_is_reported(name):
    inputs, expected = MISSED[name]
    (subckt,) = schematic.read(CASES / name).values()
    found = schematic.violations(subckt, inputs.split())
    reported = {(violation.net, violation.device) for violation in found}
    assert expected <= reported


@pytest.mark.parametrize("name", sorted(LEGAL))
def test_legal_case_passes(name):
    (subckt,) = schematic.read(CASES / name).values()
    found = schematic.violations(subckt, LEGAL[name].split())
    assert not found, "\n".join(str(violation) for violation in found)


def test_reduced_swing_violation_names_net_and_device():
    (subckt,) = schematic.read(CASES / "reduced_swing_pass_gate.spice").values()
    (violation,) = schematic.violations(subckt, "A B C S SN".split())
    assert violation.subckt == "PASS_GATE"
    assert str(violation) == ("PASS_GATE: R is reduced-swing high and drives the gate of XBPASS, "
                              "which is not in a pull-down stack")


def test_stack_node_with_a_number_needs_no_name():
    (subckt,) = schematic.read(CASES / "legal_pull_down_stack.spice").values()
    assert {"1", "2"} <= subckt.nets()
    assert not schematic.violations(subckt, "A AN S SN EN".split())


def test_undriven_output_is_reported():
    text = f"""
.subckt FLOAT A Y VGND VNB VPB VPWR
XN Q A VGND VNB {NFET} w=0.42 l=0.15
XP Q A VPWR VPB {PFET} w=0.42 l=0.15
XM Q Y VGND VNB {NFET} w=0.42 l=0.15
.ends FLOAT
"""
    found = schematic.violations(schematic.parse(text)["FLOAT"], ["A"])
    assert [(violation.net, violation.device) for violation in found] == [("Y", "")]
    assert "undriven" in found[0].text


def test_input_makes_its_net_full_swing():
    (subckt,) = schematic.read(CASES / "reduced_swing_port.spice").values()
    assert schematic.violations(subckt, ["A", "S", "SN", "R"]) == []


@pytest.mark.parametrize("inputs, message", [(["A", "Q"], "not ports"), (["A", "VPWR"], "cannot be inputs"),
                                             (["VNB"], "cannot be inputs")])
def test_bad_inputs_are_refused(inputs, message):
    (subckt,) = schematic.read(CASES / "reduced_swing_port.spice").values()
    with pytest.raises(ValueError, match=message):
        schematic.violations(subckt, inputs)


# reader

INVERTER = f"""* inverter
.subckt INV A Y VGND VNB VPB VPWR
XN Y A VGND VNB {NFET} w=0.42 l=0.15
XP Y A VPWR VPB {PFET} w=0.84 l=0.15
.ends INV
"""


def test_reader_accepts_the_subset():
    text = f"""* upper case, spaced parameters, continuation and comments
.SUBCKT INV A Y VGND VNB VPB VPWR

XN Y A VGND VNB
* the pull-down
+ {NFET.upper()}
+ W = 0.42 L=0.15
XP Y A VPWR VPB {PFET} w=0.84 l=0.15
.ENDS
"""
    subckt = schematic.parse(text)["INV"]
    assert subckt.ports == ("A", "Y", "VGND", "VNB", "VPB", "VPWR")
    pull_down, pull_up = subckt.devices
    assert (pull_down.kind, pull_down.drain, pull_down.gate, pull_down.source, pull_down.body) == \
        ("n", "Y", "A", "VGND", "VNB")
    assert (pull_down.width, pull_down.length) == (0.42, 0.15)
    assert (pull_up.kind, pull_up.width) == ("p", 0.84)
    assert schematic.violations(subckt, ["A"]) == []


@pytest.mark.parametrize("name, message", [
    ("garbled_truncated.spice", "has no .ends"),
    ("garbled_unknown_device.spice", "unknown device"),
    ("garbled_missing_width.spice", "no w="),
])
def test_garbled_case_file_is_an_error(name, message):
    with pytest.raises(schematic.SchematicError, match=message):
        schematic.read(CASES / name)


GARBLED = {
    "continuation first": ("+ w=0.42\n" + INVERTER, "nothing to continue"),
    "nested subckt": (INVERTER.replace(".ends INV", ".subckt INNER A\n.ends INNER\n.ends INV"), "inside INV"),
    "stray ends": (INVERTER + ".ends INV\n", "without .subckt"),
    "wrong ends": (INVERTER.replace(".ends INV", ".ends BUF"), "does not close"),
    "outside": (INVERTER + f"XQ Y A VGND VNB {NFET} w=0.42 l=0.15\n", "outside a .subckt"),
    "three terminals": (INVERTER.replace("XN Y A VGND VNB", "XN Y A VGND"), "3 terminals"),
    "five terminals": (INVERTER.replace("XN Y A VGND VNB", "XN Y A VGND VNB VNB"), "5 terminals"),
    "extra parameter": (INVERTER.replace("w=0.84 l=0.15", "w=0.84 l=0.15 nf=2"), "unsupported parameter"),
    "width twice": (INVERTER.replace("w=0.84 l=0.15", "w=0.84 l=0.15 w=1"), "twice"),
    "missing length": (INVERTER.replace("w=0.84 l=0.15", "w=0.84"), "no l="),
    "unit suffix": (INVERTER.replace("w=0.84", "w=0.84u"), "plain number"),
    "zero width": (INVERTER.replace("w=0.84", "w=0"), "positive"),
    "long gate": (INVERTER.replace("w=0.84 l=0.15", "w=0.84 l=0.18"), "l=0.18"),
    "narrow": (INVERTER.replace("w=0.42", "w=0.41"), "under the 0.42"),
    "wrong body": (INVERTER.replace("XN Y A VGND VNB", "XN Y A VGND VPB"), "body VPB"),
    "body as gate": (INVERTER.replace("XN Y A VGND", "XN Y VNB VGND"), "body net VNB"),
    "shorted channel": (INVERTER.replace("XN Y A VGND", "XN Y A Y"), "both on Y"),
    "repeated instance": (INVERTER.replace("XP ", "XN "), "repeats"),
    "case clash": (INVERTER.replace("XP Y A", "XP y A"), "differ only in case"),
    "supply not a port": (INVERTER.replace(" VGND VNB VPB VPWR\n", " VNB VPB VPWR\n", 1), "without a port"),
    "repeated port": (INVERTER.replace(".subckt INV A Y", ".subckt INV A A Y"), "listed twice"),
    "resistor": (INVERTER.replace(".ends INV", "R1 Y A 10\n.ends INV"), "unsupported statement R1"),
    "include": (".include other.spice\n" + INVERTER, "unsupported statement"),
    "end": (INVERTER + ".end\n", "unsupported statement"),
    "inline comment": (INVERTER.replace("l=0.15\nXP", "l=0.15 $ pull-down\nXP"), "unknown device"),
    "second definition": (INVERTER + INVERTER, "second .subckt"),
    "nothing": ("* only a comment\n", "no .subckt"),
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_text_is_an_error(case):
    text, message = GARBLED[case]
    with pytest.raises(schematic.SchematicError, match=message):
        schematic.parse(text)


def test_unreadable_file_is_an_error(tmp_path):
    with pytest.raises(schematic.SchematicError, match="cannot read"):
        schematic.read(tmp_path / "missing.spice")
