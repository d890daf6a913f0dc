"""Row bench step against a hand-written ngspice deck"""

import pytest

from conftest import ROOT, run_hand_deck
from jetboothtile import row
from jetboothtile.char import corners
from jetboothtile.row import netlist
from jetboothtile.row.__main__ import our_row, run_corner

DECK = ROOT / "tests" / "cases" / "hand_row_step.sp"
VDD = 1.8
STATES = [row.State(0b000, 0xFF), row.State(0b001, 0xFF)]

# The deck runs at the characteriser's tolerances and the bench at its own, which the row study
# found within 0.7% of them. Energy counted twice or on the wrong edge is off by far more than 3%,
# and a delay taken from the wrong edge by more than 2%.
ENERGY_SHARE = 0.03
DELAY_SHARE = 0.02


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    folder = tmp_path_factory.mktemp("row_hand")
    netlists = our_row(folder, "c")
    print("running the bench on one step", flush=True)
    bench_figures = run_corner("hand step", corners.CORNERS["tt"], netlists, netlist.NAME, folder / "bench",
                               states=STATES)
    combined = folder / "combined.spice"
    combined.write_text("\n".join(ROOT.joinpath(path).read_text() if not path.is_absolute() else path.read_text()
                                  for path in netlists))
    hand = run_hand_deck(DECK, combined, folder, [f"pp{column}_delay" for column in range(9)] + ["step_charge"])
    return bench_figures, hand


def test_every_column_rises(figures):
    bench_figures, _ = figures
    assert bench_figures["faults"] == []
    assert bench_figures["timed_edges"] == 9


def test_step_energy_matches_the_deck(figures):
    bench_figures, hand = figures
    energy_fj = -hand["step_charge"] * VDD * 1e15
    print(f"bench {bench_figures['energy_fj'][1]:.2f} fJ, deck {energy_fj:.2f} fJ", flush=True)

    # nine 8.85 fF loads charged to 1.8 V take 258 fJ of it
    assert energy_fj > 9 * 8.847744 * VDD ** 2
    assert bench_figures["energy_fj"][1] == pytest.approx(energy_fj, rel=ENERGY_SHARE)


def test_worst_delay_matches_the_deck(figures):
    bench_figures, hand = figures
    worst = bench_figures["worst_b_to_pp"]
    delays = {f"PP{column}": hand[f"pp{column}_delay"] * 1e9 for column in range(9)}
    slowest = max(delays, key=delays.get)
    print(f"bench {worst['output']} {worst['delay_ns']:.4f} ns, deck {slowest} {delays[slowest]:.4f} ns", flush=True)
    assert worst["edge"] == "rise"
    assert worst["delay_ns"] == pytest.approx(delays[slowest], rel=DELAY_SHARE)
