"""Library against the number of ngspice runs"""

import os
import shutil
import subprocess
import sys

from conftest import ROOT

NETLIST = ROOT / "build" / "extracted" / "FA_X1.spice"
LEF = ROOT / "build" / "lef" / "jetboothtile.lef"
LIBRARY = "jetboothtile__tt_025C_1v80.lib"


def start(folder, jobs):
    """Start characterising FA_X1 at tt with the given number of ngspice runs."""
    print(f"characterising FA_X1 at tt with --jobs {jobs} in {folder}", flush=True)
    return subprocess.Popen([sys.executable, "-m", "jetboothtile.cli", "char", "--cell", "FA_X1", "--corners", "tt",
                             "--jobs", str(jobs), "--extracted", str(NETLIST.parent), "--lef", str(LEF),
                             "--out", str(folder / "lib"), "--work", str(folder / "work"), "--models", ""],
                            cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)


def test_library_is_byte_identical_for_one_and_three_jobs(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    assert NETLIST.is_file() and LEF.is_file(), "run `make extract` first"

    # run both at once, so the test takes the time of the single-job run
    runs = {jobs: start(tmp_path / f"jobs{jobs}", jobs) for jobs in (1, 3)}
    texts = {}
    for jobs, process in runs.items():
        output, _ = process.communicate()
        assert process.returncode == 0, output[-2000:]
        print(f"--jobs {jobs}: {output.splitlines()[-1]}", flush=True)
        texts[jobs] = (tmp_path / f"jobs{jobs}" / "lib" / LIBRARY).read_bytes()
    assert texts[1] == texts[3]
