"""Model subset tests"""

import os
import re
import shutil
import subprocess
import time

import pytest

from conftest import ROOT
from jetboothtile.char import corners, subset
from jetboothtile.char.subset import SubsetError

CASES = ROOT / "tests" / "cases"
EXTRACTED = ROOT / "build" / "extracted"
DECK = CASES / "subset_devices.spice"

NFET = "sky130_fd_pr__nfet_01v8"
NFET_LVT = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8"
PFET_HVT = "sky130_fd_pr__pfet_01v8_hvt"

COLUMNS = ["v(nfet_lvt)", "v(nfet)", "v(pfet)", "v(pfet_hvt)",
           "i(vnfet_lvt)", "i(vnfet)", "i(vpfet)", "i(vpfet_hvt)"]

# a session that runs longer than this many seconds has hung
TIMEOUT = 300


def extracted(name):
    path = EXTRACTED / name
    assert path.is_file(), f"{path} is missing; run `make extract`"
    return path


@pytest.mark.parametrize("name, expected", [
    ("FA_X1.spice", {NFET_LVT, PFET}),
    ("sky130_fd_sc_hd__fa_1.spice", {NFET, PFET_HVT}),
])
def test_devices_of_an_extracted_cell(name, expected):
    found = subset.devices([extracted(name)])
    print(f"{name}: {sorted(found)}")
    assert found == expected


def test_devices_across_continuation_lines():
    found = subset.devices(CASES / "subset_continued.spice")
    print(f"continued instances: {sorted(found)}")
    assert found == {NFET_LVT, PFET}


def test_subset_holds_the_switches_parameters_and_requested_devices(tmp_path):
    path = subset.write("ss", {PFET, NFET_LVT}, tmp_path / "models.spice")
    with open(path) as handle:
        text = handle.read()
    lines = text.splitlines()
    print(f"subset of {len(lines)} lines at {path}")
    assert "jetboothtile char" in lines[0] and "ss" in lines[0] and "not edit or commit" in lines[0]
    assert ".param corner_factor=1" in lines
    includes = [line.split()[1] for line in lines if line.startswith(".include")]
    assert [os.path.basename(include) for include in includes] == [
        "parameters_fet_ss.spice", "parameters_res_nom.spice", "parameters_cap_nom.spice", "models_global.spice"]
    assert all(os.path.isabs(include) for include in includes)
    starts = [line.split()[1] for line in lines if line.lower().startswith(".subckt")]
    assert starts == [NFET_LVT, PFET]
    assert [line.split()[1] for line in lines if line.lower().startswith(".ends")] == starts


# refused inputs

def test_device_the_kit_lacks(tmp_path):
    netlist_devices = subset.devices([CASES / "subset_nokit.spice"])
    assert netlist_devices == {"sky130_fd_pr__nfet_nokit", PFET}
    with pytest.raises(SubsetError, match="sky130_fd_pr__nfet_nokit.*models_fet.spice") as error:
        subset.write("tt", netlist_devices, tmp_path / "models.spice")
    print(error.value)
    assert not (tmp_path / "models.spice").exists()


@pytest.mark.parametrize("name, message", [
    ("subset_absent.spice", "cannot read"),
    ("subset_empty.spice", "no device"),
    ("subset_no_device.spice", "no device"),
    ("subset_local_only.spice", "no device"),
    ("subset_garbled.spice", "no subcircuit"),
])
def test_refused_netlist(name, message):
    with pytest.raises(SubsetError, match=message) as error:
        subset.devices([CASES / name])
    print(error.value)


def test_process_without_a_section(tmp_path):
    with pytest.raises(SubsetError, match="no section '.lib nokit'") as error:
        subset.write("nokit", {NFET}, tmp_path / "models.spice")
    print(error.value)


def test_kit_without_its_models(tmp_path):
    with pytest.raises(SubsetError, match="no combined models") as error:
        subset.write("tt", {NFET}, tmp_path / "models.spice", pdk_root=str(tmp_path))
    print(error.value)


# same waveforms from the subset as from the combined library

# Print 18 significant digits, more than the 17 that tell every two doubles apart, so that a
# value compared here is the one ngspice computed.
DIGITS = 17


def run_deck(folder, corner, models_line):
    """Run the four-device transient with the given model line; return its rows and its wall time."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    folder.mkdir()
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    deck = [
        f"* four devices at {corner.name}",
        ".option seed=1",
        f".param supply={corner.vdd}",
        f".temp {corner.temperature}",
        models_line,
        f".include {DECK}",
        ".control",
        "tran 10p 2.5n",
        "set wr_singlescale",
        "set wr_vecnames",
        f"set numdgt={DIGITS}",
        "wrdata waves.txt " + " ".join(COLUMNS),
        "quit",
        ".endc",
        ".end",
        "",
    ]
    (folder / "deck.sp").write_text("\n".join(deck))
    environment = dict(os.environ, OMP_NUM_THREADS="1")

    start = time.monotonic()
    result = subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True,
                            text=True, timeout=TIMEOUT)
    seconds = time.monotonic() - start
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    errors = [line.strip() for line in log.splitlines() if re.search(r"error|undefined", line, re.IGNORECASE)]
    assert result.returncode == 0, f"{folder}: ngspice exited with {result.returncode} {errors[:3]}"
    assert not errors, f"{folder}: {errors[:3]}"

    # read the waveforms
    waves = folder / "waves.txt"
    assert waves.is_file(), f"{folder}: no waveforms written"
    header, *rows = waves.read_text().splitlines()
    assert header.split() == ["time"] + COLUMNS
    rows = [[float(value) for value in row.split()] for row in rows]
    assert len(rows) > 100 and all(len(row) == len(COLUMNS) + 1 for row in rows)

    # check that every device switches its load
    for index, name in enumerate(COLUMNS[:4], 1):
        levels = [row[index] for row in rows]
        assert max(levels) - min(levels) > 0.2 * corner.vdd, f"{folder}: {name} does not switch"
    return rows, seconds


@pytest.mark.parametrize("corner", corners.CORNERS.values(), ids=corners.CORNERS)
def test_subset_gives_the_waveforms_of_the_combined_library(tmp_path, corner):
    models = subset.write(corner.process, subset.devices([DECK]), tmp_path / f"models_{corner.process}.spice")

    print(f"{corner.name}: running the combined library", flush=True)
    combined, combined_seconds = run_deck(tmp_path / "combined", corner,
                                          f".lib {corners.models()} {corner.process}")
    print(f"{corner.name}: running the subset", flush=True)
    cut, cut_seconds = run_deck(tmp_path / "subset", corner, f".include {models}")
    print(f"{corner.name}: session with the combined library {combined_seconds:.2f} s, "
          f"with the subset {cut_seconds:.2f} s, nearly all of it loading the models")

    # compare every printed value
    assert len(cut) == len(combined), f"{len(cut)} time points from the subset, {len(combined)} from the library"
    different = [(row[0], name, ours, theirs)
                 for row, other in zip(cut, combined)
                 for name, ours, theirs in zip(["time"] + COLUMNS, row, other) if ours != theirs]
    print(f"{corner.name}: {len(cut)} rows of {len(COLUMNS) + 1} values, {len(different)} different")
    assert not different, f"first differences (time, column, subset, library): {different[:5]}"


def test_cells_defined_beside_a_netlist_are_no_devices(tmp_path):
    row = tmp_path / "row.spice"
    row.write_text(".subckt ROW A Y VGND VNB VPB VPWR\nx1 A Y VGND VNB VPB VPWR FA_X1\n.ends ROW\n")
    assert subset.devices([row]) == {"fa_x1"}
    assert subset.devices([extracted("FA_X1.spice"), row]) == {NFET_LVT, PFET}


def test_netlists_that_only_use_each_other_have_no_device(tmp_path):
    first, second = tmp_path / "first.spice", tmp_path / "second.spice"
    first.write_text(".subckt FIRST A Y\nx1 A Y SECOND\n.ends FIRST\n")
    second.write_text(".subckt SECOND A Y\nx1 A Y FIRST\n.ends SECOND\n")
    with pytest.raises(SubsetError, match="no device"):
        subset.devices([first, second])
