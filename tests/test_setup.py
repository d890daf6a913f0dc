"""Interpreter check of the Makefile"""

import subprocess

import pytest

from conftest import ROOT


def python_check(interpreter):
    result = subprocess.run(["make", "--no-print-directory", "-C", str(ROOT), "python-check",
                             f"BASE_PYTHON={interpreter}"], capture_output=True, text=True, timeout=60)
    print(f"{interpreter}: exit {result.returncode} {result.stderr.strip()}")
    return result


def fake_python(folder, output):
    """An interpreter that prints a fixed answer to the version query"""
    path = folder / "python"
    path.write_text(f"#!/bin/sh\necho '{output}'\n")
    path.chmod(0o755)
    return path


@pytest.mark.parametrize("version", ["3 11", "3 13", "4 0"])
def test_new_enough_interpreter_passes(tmp_path, version):
    result = python_check(fake_python(tmp_path, version))
    assert result.returncode == 0, result.stderr


@pytest.mark.parametrize("version", ["3 10", "2 7", "2 12"])
def test_old_interpreter_is_refused(tmp_path, version):
    result = python_check(fake_python(tmp_path, version))
    assert result.returncode != 0
    assert "needs 3.11 or newer" in result.stderr


@pytest.mark.parametrize("output", ["", "Python 3.11.7", "three eleven", "3 1a", "3 11 7", "3", "3 11\n3 11"])
def test_garbled_version_is_refused(tmp_path, output):
    result = python_check(fake_python(tmp_path, output))
    assert result.returncode != 0
    assert "gave no version" in result.stderr


def test_missing_interpreter_is_refused(tmp_path):
    result = python_check(tmp_path / "missing-python")
    assert result.returncode != 0
    assert "cannot run" in result.stderr


def test_real_interpreter_passes():
    result = python_check("python3")
    assert result.returncode == 0, result.stderr


# CPU time of a step

def cpu_time(text, wall):
    result = subprocess.run(["awk", "-v", f"wall={wall}", "-f", str(ROOT / ".ci" / "cpu.awk")], input=text,
                            capture_output=True, text=True, timeout=60)
    print(f"{text!r} over {wall} s: exit {result.returncode} {result.stdout.strip()} {result.stderr.strip()}")
    return result


def test_cpu_time_adds_the_childrens_user_and_system_time():
    result = cpu_time("0m0.01s 0m0.00s\n1m2.50s 0m3.25s\n", 10)
    assert result.returncode == 0
    assert result.stdout == "66 CPU s, 6.6 cores\n"


def test_cpu_time_over_no_wall_time_gives_no_core_use():
    assert cpu_time("0m0.00s 0m0.00s\n0m0.40s 0m0.10s\n", 0).stdout == "0 CPU s, 0.0 cores\n"


@pytest.mark.parametrize("text", ["", "0m0.00s 0m0.00s\n", "0m0.00s 0m0.00s\n62.5 3.25\n",
                                  "0m0.00s 0m0.00s\n1m2.50s\n", "0m0.00s 0m0.00s\n1m2.50s 0m3.25s 0m1.00s\n"])
def test_cpu_time_that_cannot_be_read_fails(text):
    result = cpu_time(text, 10)
    assert result.returncode != 0
    assert result.stderr
