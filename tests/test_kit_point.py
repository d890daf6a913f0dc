"""The kit's full adder characterised here, against the kit's own Liberty"""

import json
import math

import pytest

from conftest import ROOT
from jetboothtile.char import kit
from jetboothtile.char.liberty import LibertyError

REPORT = ROOT / "build" / "kit" / "kit_point.json"
TABLES = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]

# fa_1's CIN to COUT slews land over the kit's tt Liberty on its capacitance-only netlist, the rise by 10.5%
# and the fall, the largest over the side states, by 12.8%
MISSES = {"rise_transition": "rise slew lands 10.5%", "fall_transition": "fall slew, the largest over the side "
          "states, lands 12.8%"}


# agreement rule on hand-set figures

def test_limit_is_ten_percent():
    assert kit.AGREEMENT_PCT == 10.0


@pytest.mark.parametrize("ours, agrees", [(1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False)])
def test_limit_holds_either_way(ours, agrees):
    print(f"ours {ours} against kit 1.0: {kit.difference_pct(ours, 1.0):+.3f}%")
    assert kit.agrees(ours, 1.0) == agrees


# 11 and 9 against 10 give exactly +10.0 and -10.0 in binary, where 1.1 against 1.0 gives 10.000000000000009
@pytest.mark.parametrize("ours, difference", [(11.0, 10.0), (9.0, -10.0)])
def test_difference_of_exactly_the_limit_agrees(ours, difference):
    assert kit.difference_pct(ours, 10.0) == difference
    assert kit.agrees(ours, 10.0)


@pytest.mark.parametrize("ours, kit_value, difference", [(1.25, 1.0, 25.0), (0.75, 1.0, -25.0), (1.0, 1.25, -20.0),
                                                        (2.0, 2.0, 0.0)])
def test_difference_is_taken_against_the_kit(ours, kit_value, difference):
    assert kit.difference_pct(ours, kit_value) == pytest.approx(difference)


@pytest.mark.parametrize("ours, kit_value", [
    (1.0, 0.0), (0.0, 0.0), (1.0, -1.0), (-1.1, -1.0), (1.0, math.nan), (1.0, math.inf), (1.0, -math.inf),
    (math.nan, 1.0), (math.inf, 1.0), (-math.inf, 1.0), (1.0, None), (None, 1.0), (1.0, "1.0"), ("1.0", 1.0),
    (1.0, True),
], ids=["kit zero", "both zero", "kit negative", "both negative", "kit nan", "kit inf", "kit -inf", "ours nan",
        "ours inf", "ours -inf", "kit none", "ours none", "kit text", "ours text", "kit bool"])
def test_garbled_figure_is_refused(ours, kit_value):
    with pytest.raises(LibertyError):
        kit.difference_pct(ours, kit_value)
    with pytest.raises(LibertyError):
        kit.agrees(ours, kit_value)


# report of make kit-point

@pytest.fixture(scope="module")
def report():
    assert REPORT.is_file(), f"{REPORT} is missing: run `make kit-point`"
    data = json.loads(REPORT.read_text())["kit_point"]
    assert data["cell"] == "sky130_fd_sc_hd__fa_1" and data["corner"] == "tt"
    assert (data["pin"], data["output"], data["sense"]) == ("CIN", "COUT", "positive_unate")
    assert data["limit_pct"] == kit.AGREEMENT_PCT
    print(f"{data['cell']} on its {data['style']} netlist {data['netlist']}")
    assert data["style"] == kit.extraction_style(ROOT / data["netlist"])
    return {row["table"]: row for row in data["rows"]}


def test_report_holds_every_table(report):
    assert sorted(report) == sorted(TABLES)


@pytest.mark.parametrize("table", TABLES)
def test_report_row_follows_the_rule(report, table):
    row = report[table]
    print(f"{table}: ours {row['ours_ns']:.4f} ns, kit {row['kit_ns']:.4f} ns, {row['difference_pct']:+.2f}%, "
          f"agrees {row['agrees']}")
    assert row["difference_pct"] == pytest.approx(kit.difference_pct(row["ours_ns"], row["kit_ns"]), abs=1e-9)
    assert row["agrees"] is kit.agrees(row["ours_ns"], row["kit_ns"])


@pytest.mark.parametrize("table", [
    pytest.param(table, marks=pytest.mark.xfail(strict=True, reason=f"listed miss: fa_1's CIN to COUT "
                                                                    f"{MISSES[table]} over the kit's tt Liberty"))
    if table in MISSES else table for table in TABLES])
def test_kit_cell_lands_within_ten_percent_of_its_liberty(report, table):
    row = report[table]
    print(f"{table}: ours {row['ours_ns']:.4f} ns, kit {row['kit_ns']:.4f} ns, {row['difference_pct']:+.1f}%")
    assert row["agrees"]
    assert kit.agrees(row["ours_ns"], row["kit_ns"])
