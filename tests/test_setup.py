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
