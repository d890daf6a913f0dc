"""Library against the number of ngspice runs"""

import os
import shutil
import subprocess
import sys

from conftest import ROOT

NETLIST = ROOT / "build" / "extracted" / "FA_X1.spice"
LEF = ROOT / "build" / "lef" / "jetboothtile.lef"


def characterise(folder, jobs):
    """FA_X1 at tt with the given number of ngspice runs; the library's bytes."""
    print(f"characterising FA_X1 at tt with --jobs {jobs} in {folder}", flush=True)
    result = subprocess.run([sys.executable, "-m", "jetboothtile.cli", "char", "--cell", "FA_X1", "--corners", "tt",
                             "--jobs", str(jobs), "--extracted", str(NETLIST.parent), "--lef", str(LEF),
                             "--out", str(folder / "lib"), "--work", str(folder / "work"), "--models", ""],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    print(result.stdout.splitlines()[-1], flush=True)
    return (folder / "lib" / "jetboothtile__tt_025C_1v80.lib").read_bytes()


def test_library_is_byte_identical_for_one_and_three_jobs(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    assert NETLIST.is_file() and LEF.is_file(), "run `make extract` first"
    one = characterise(tmp_path / "one", 1)
    three = characterise(tmp_path / "three", 3)
    assert one == three
