"""Row bench against OpenSTA, the second simulation of its delays"""

import json

import pytest

from conftest import ROOT
from jetboothtile.row import sta

OURS = ROOT / "build" / "row" / "ours.json"
OURS_STA = ROOT / "build" / "row" / "sta_ours.json"
RECORD = ROOT / "flow" / "kitref" / "row_record.json"

MISSES = {
    ("ours", "tt"): "listed miss (study:row-slice:sta-ours-tt): OpenSTA on our Liberty gives 797 ps from B0 to PP1, "
                    "about 20% over the bench's 665 ps, because it adds BENC's slowest B0 to X2 arc to BSEL's slowest "
                    "X2 to PP arc, a swap with X that the row never makes at once",
    ("ours", "ss"): "listed miss (study:row-slice:sta-ours-ss): OpenSTA gives 1166 ps from B0 to PP1, about 20% over "
                    "the bench's 973 ps, for the same reason",
}


def load(path):
    assert path.is_file(), f"{path} is missing: run `make row` (or `make kitrow` for the record)"
    return json.loads(path.read_text())


def figures(design):
    if design == "ours":
        return load(OURS), load(OURS_STA)
    record = load(RECORD)
    return record["kit_bench"], record["kit_sta"]


CASES = [pytest.param(design, corner, marks=pytest.mark.xfail(strict=True, reason=MISSES[design, corner]))
         if (design, corner) in MISSES else pytest.param(design, corner)
         for design in ("ours", "kit") for corner in ("tt", "ss")]


@pytest.mark.parametrize("design, corner", CASES)
def test_bench_and_opensta_agree(design, corner):
    bench_report, sta_report = figures(design)
    bench_ns = bench_report["corners"][corner]["worst_b_to_pp"]["delay_ns"]
    sta_ns = sta_report["corners"][corner]["worst_b_to_pp"]["delay_ns"]
    difference = sta.difference_pct(bench_ns, sta_ns)
    print(f"{design} at {corner}: bench {bench_ns * 1000:.1f} ps, OpenSTA {sta_ns * 1000:.1f} ps ({difference:+.1f}%)")
    assert abs(difference) <= sta.AGREEMENT_PCT


@pytest.mark.parametrize("design", ["ours", "kit"])
def test_bench_levels_are_right(design):
    bench_report, _ = figures(design)
    for corner in ("tt", "ss"):
        assert bench_report["corners"][corner]["faults"] == [], corner


def test_both_rows_share_the_bench():
    ours, _ = figures("ours")
    kit, _ = figures("kit")
    for key in ("style", "slew_ns", "load_ff", "period_ns"):
        assert ours[key] == kit[key], key
    for corner in ("tt", "ss"):
        assert ours["corners"][corner]["steps"] == kit["corners"][corner]["steps"]
