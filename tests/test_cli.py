"""Command line"""

import os
import re
import subprocess
import sys

import klayout.db as db

from conftest import ROOT
from jetboothtile.cells import CELLS


def run(*arguments):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "jetboothtile.cli", *arguments], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=300)


def test_unknown_cell_fails_with_one_line_and_writes_nothing(tmp_path):
    result = run("cells", "--cell", "nokit", "--out", str(tmp_path / "out"), "--lef", str(tmp_path / "lef" / "x.lef"))
    assert result.returncode != 0
    assert len(result.stderr.strip().splitlines()) == 1
    assert "nokit" in result.stderr
    assert result.stdout == ""
    assert list(tmp_path.iterdir()) == []


def test_unwritable_out_fails(tmp_path):
    blocker = tmp_path / "blocker"
    blocker.write_text("")
    result = run("cells", "--out", str(blocker / "cells"), "--lef", "")
    assert result.returncode != 0
    assert len(result.stderr.strip().splitlines()) == 1
    assert "cannot" in result.stderr
    assert sorted(path.name for path in tmp_path.iterdir()) == ["blocker"]


def test_unwritable_lef_fails_and_draws_nothing(tmp_path):
    blocker = tmp_path / "blocker"
    blocker.write_text("")
    out = tmp_path / "cells"
    result = run("cells", "--out", str(out), "--lef", str(blocker / "lef" / "x.lef"))
    assert result.returncode != 0
    assert len(result.stderr.strip().splitlines()) == 1
    assert not out.exists()


def test_good_run_reports_each_cell_and_writes_gds_and_lef(tmp_path):
    out = tmp_path / "cells"
    lef = tmp_path / "lef" / "library.lef"
    result = run("cells", "--out", str(out), "--lef", str(lef))
    assert result.returncode == 0, result.stderr
    print(result.stdout, end="")

    # check progress per cell
    count = len(CELLS)
    for index, name in enumerate(CELLS, 1):
        assert re.search(rf"^\[{index}/{count}\] {name}: \d+\.\d\d x 5\.44 um$", result.stdout, re.M), name
    assert result.stdout.splitlines()[-1].startswith(f"wrote {count} cells")

    # check the written files
    assert (out / "TAP.gds").is_file()
    for name in CELLS:
        layout = db.Layout()
        layout.read(str(out / f"{name}.gds"))
        assert layout.has_cell(name)
    text = lef.read_text()
    assert re.findall(r"^MACRO (\S+)$", text, re.M) == list(CELLS)
    assert not [path.name for path in out.iterdir() if path.name.startswith(".")]


def test_one_cell_without_lef(tmp_path):
    out = tmp_path / "cells"
    result = run("cells", "--cell", "TAP", "--out", str(out), "--lef", "")
    assert result.returncode == 0, result.stderr
    assert "[1/1] TAP:" in result.stdout
    assert sorted(path.name for path in tmp_path.rglob("*") if path.is_file()) == ["TAP.gds"]


# characterisation

def test_char_refuses_an_unknown_corner(tmp_path):
    result = run("char", "--corners", "tt,nokit", "--work", str(tmp_path / "work"), "--out", str(tmp_path / "lib"))
    assert result.returncode != 0
    assert "nokit" in result.stderr and len(result.stderr.strip().splitlines()) == 1
    assert not (tmp_path / "lib").exists()


def test_char_refuses_an_unknown_cell(tmp_path):
    result = run("char", "--cell", "nokit", "--work", str(tmp_path / "work"), "--out", str(tmp_path / "lib"))
    assert result.returncode != 0
    assert "nokit" in result.stderr and len(result.stderr.strip().splitlines()) == 1
    assert not (tmp_path / "lib").exists()


def test_char_without_the_kit_fails(tmp_path):
    environment = dict(os.environ, PYTHONPATH=str(ROOT), PDK_ROOT=str(tmp_path / "nokit"))
    result = subprocess.run([sys.executable, "-m", "jetboothtile.cli", "char", "--work", str(tmp_path / "work"),
                             "--out", str(tmp_path / "lib")],
                            cwd=ROOT, env=environment, capture_output=True, text=True, timeout=300)
    assert result.returncode != 0
    assert "no combined models" in result.stderr
    assert not (tmp_path / "lib").exists()


def test_char_without_a_netlist_fails(tmp_path):
    result = run("char", "--corners", "tt", "--cell", "FA_X1", "--extracted", str(tmp_path / "none"),
                 "--work", str(tmp_path / "work"), "--out", str(tmp_path / "lib"), "--models", "")
    assert result.returncode != 0
    assert "signoff extract" in result.stderr
    assert not (tmp_path / "lib").exists()
