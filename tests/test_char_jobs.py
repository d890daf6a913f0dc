"""Library against the number of ngspice runs"""

import os
import resource
import shutil
from types import SimpleNamespace

from conftest import ROOT
from jetboothtile.cells import fa_x1
from jetboothtile.char import characterise, command

CASES = ROOT / "tests" / "cases"
LIBRARY = "jetboothtile__tt_025C_1v80.lib"
PORTS = [("A", "INPUT"), ("B", "INPUT"), ("Y", "OUTPUT"), ("VGND", "INOUT"), ("VNB", "INOUT"), ("VPB", "INOUT"),
         ("VPWR", "INOUT")]
NAND = SimpleNamespace(NAME="NAND_T", PORTS=PORTS, FUNCTIONS={"Y": "!(A & B)"}, LOADS=fa_x1.LOADS)

# A library run holds several points in each of its 128 sessions. A run this small would hold one,
# so the test cuts its phases into fewer sessions to keep points sharing a session.
SESSIONS = 12


def characterise_nand(folder, jobs):
    """Characterise NAND_T at tt with the given number of ngspice runs; the library's bytes and the decks."""
    print(f"characterising NAND_T at tt with --jobs {jobs} in {folder}", flush=True)
    extracted = folder / "extracted"
    extracted.mkdir(parents=True)
    shutil.copy(CASES / "char_jobs_nand.spice", extracted / "NAND_T.spice")
    arguments = SimpleNamespace(corners="tt", cell=None, extracted=str(extracted), lef=str(CASES / "char_cells.lef"),
                                out=str(folder / "lib"), verilog=str(CASES), models="", work=str(folder / "work"),
                                jobs=jobs)
    assert command.run(arguments, {"NAND_T": NAND}) == 0
    decks = {}
    for deck in sorted((folder / "work").rglob("session.sp")):
        decks[deck.relative_to(folder).as_posix()] = deck.read_text().replace(str(folder), "FOLDER")
    return (folder / "lib" / LIBRARY).read_bytes(), decks


def test_library_is_byte_identical_for_one_and_three_jobs(tmp_path, monkeypatch):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    monkeypatch.setattr(characterise, "SESSIONS", SESSIONS)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    libraries, decks = {}, {}
    for jobs in (1, 3):
        libraries[jobs], decks[jobs] = characterise_nand(tmp_path / f"jobs{jobs}", jobs)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"{len(decks[1])} sessions a run, {after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime:.1f} "
          "CPU seconds in ngspice", flush=True)

    # the same sessions, then the same library
    assert sorted(decks[1]) == sorted(decks[3]) and len(decks[1]) > 2
    assert decks[1] == decks[3]
    assert any(deck.count("tran ") > 1 for deck in decks[1].values())
    assert libraries[1] == libraries[3]
