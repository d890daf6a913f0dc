"""Swing figures against levels measured by hand"""

import os
import re
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT

DECK = ROOT / "tests" / "cases" / "swing_hand_pass.sp"
SCRIPT = ROOT / "benches" / "swing_levels.py"
VDD = 1.8


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("swing_hand")
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    models = os.path.join(root, "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    assert os.path.isfile(models), f"no combined models at {models}"
    (folder / "hand.sp").write_text(DECK.read_text().replace("MODELS", models))
    (folder / ".spiceinit").write_text("set num_threads=1\n")

    # simulate once, then read the same run by hand and by the level script
    print(f"running the pass nfet deck in {folder}", flush=True)
    simulation = subprocess.run(["ngspice", "-b", "hand.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=300, env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert simulation.returncode == 0, simulation.stdout[-2000:] + simulation.stderr[-2000:]
    hand = {match.group(1): float(match.group(2)) for match in
            (re.match(r"^(\w+)\s*=\s*([-+0-9.eE]+)", line) for line in simulation.stdout.splitlines()) if match}
    missing = [name for name in ("r_first", "r_high", "r_last", "y_high", "y_low") if name not in hand]
    assert not missing, f"the deck printed no {', '.join(missing)}"
    script = subprocess.run([sys.executable, str(SCRIPT), str(DECK)], cwd=ROOT, capture_output=True, text=True,
                            timeout=60, env=dict(os.environ, SIGNOFF_DIR=str(folder)))
    print(script.stdout, script.stderr)
    assert script.returncode == 0
    figures = {match.group(1): float(match.group(2)) for match in
               (re.match(r"^(\S+) = (\S+)$", line) for line in script.stdout.splitlines()) if match}
    return hand, figures


def test_reduced_swing_figure_agrees_with_the_hand_levels(run):
    hand, figures = run
    expected = 100 * (hand["r_high"] - max(hand["r_first"], hand["r_last"])) / VDD
    print(f"pass node: script {figures['PASS_inner_pct']:.3f}%, hand {expected:.3f}%")
    assert 0.5 * VDD < hand["r_high"] < VDD - 0.3, "the pass nfet should stop about a threshold under VPWR"
    assert figures["PASS_inner_pct"] == pytest.approx(expected, abs=0.01)


def test_output_figure_agrees_with_the_hand_levels(run):
    hand, figures = run
    expected = 100 * (hand["y_high"] - hand["y_low"]) / VDD
    print(f"output: script {figures['PASS_out_pct']:.3f}%, hand {expected:.3f}%")
    assert figures["PASS_out_pct"] == pytest.approx(expected, abs=0.01)
