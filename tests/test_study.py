"""Tolerance study's comparisons"""

import json
import resource
import shutil

import pytest

from conftest import ROOT
from jetboothtile.char import study
from jetboothtile.char.characterise import NS, PulseResult
from jetboothtile.char.logic import Arc
from jetboothtile.char.measure import Edge, MeasurementError
from jetboothtile.char.study import StudyError

CASES = ROOT / "tests" / "cases"


@pytest.mark.parametrize("kind, value, moved, inside", [
    ("delay", 0.1, 0.1009, True), ("delay", 0.1, 0.1011, False), ("delay", 0.1, 0.0989, False),
    ("slew", 0.01, 0.0104, True), ("slew", 0.01, 0.01041, False), ("slew", 0.01, 0.00959, False),
    ("delay", -0.002, -0.0016, True), ("delay", -0.002, -0.0024100, False),
    ("energy", 0.01, 0.0101, True), ("energy", 0.01, 0.01011, False), ("energy", 0.0001, 0.0003, False),
])
def test_entry_within_the_limit_or_the_floor(kind, value, moved, inside):
    print(f"{kind} {value} to {moved}: {'within' if inside else 'over'}")
    assert study.within(kind, value, moved) is inside


def table(value):
    return [[value, 0.2], [0.3, 0.4]]


@pytest.mark.parametrize("first, second", [(0.1, 0.103), (0.103, 0.1)])
def test_compare_counts_each_kind_in_either_order(first, second):
    reference = {"C|tt|A->Y|rise|delay": table(first), "C|tt|A->Y|rise|energy": table(1.0)}
    other = {"C|tt|A->Y|rise|delay": table(second), "C|tt|A->Y|rise|energy": table(1.0)}
    found = study.compare(reference, other)
    assert found["delay"]["over"] == 1 and found["delay"]["entries"] == 4
    assert found["delay"]["worst"] == pytest.approx(abs(second - first) / first)
    assert found["delay"]["place"][1:3] == (0, 0)
    assert found["energy"]["over"] == 0 and found["slew"]["entries"] == 0


def test_compare_keeps_the_largest_move():
    reference = {"C|tt|A->Y|fall|slew": [[0.1, 0.1], [0.1, 0.1]]}
    for order in ([[0.12, 0.15], [0.1, 0.1]], [[0.15, 0.12], [0.1, 0.1]]):
        found = study.compare(reference, {"C|tt|A->Y|fall|slew": order})
        assert found["slew"]["over"] == 2
        assert found["slew"]["worst"] == pytest.approx(0.5)


@pytest.mark.parametrize("reference, other", [
    ({"C|tt|A->Y|rise|delay": table(0.1)}, {"C|tt|A->Y|fall|delay": table(0.1)}),
    ({"C|tt|A->Y|rise|power": table(0.1)}, {"C|tt|A->Y|rise|power": table(0.1)}),
])
def test_compare_refuses_records_that_do_not_match(reference, other):
    with pytest.raises(StudyError):
        study.compare(reference, other)


def record(reltol, trtol, cpu, delay):
    tables = {"C|tt|A->Y|rise|delay": table(delay)}
    rules = {study.rule_name(near): dict(points=10, steps=100 if near is None else 50, tables=tables)
             for near in study.RULES}
    return dict(reltol=reltol, trtol=trtol, commit="0000000", started="now", cpu_seconds=cpu, rules=rules)


@pytest.mark.parametrize("order", [0, 1])
def test_report_chooses_the_cheapest_setting_within_the_limit(order):
    reference = study.SETTINGS[0]
    records = {reference: record(*reference, 600, 0.1), (3e-4, 0.1): record(3e-4, 0.1, 300, 0.1005),
               (1e-3, 0.1): record(1e-3, 0.1, 200, 0.102)}
    if order:
        records = dict(reversed(list(records.items())))
    lines, setting, near = study.report(records, reference)
    assert setting == (3e-4, 0.1)
    assert near == 0.05
    assert any(line.startswith("| 0.001 | 0.1 |") and "1 of 4" in line for line in lines)


def test_report_without_the_reference_fails():
    with pytest.raises(StudyError, match="no record of the reference"):
        study.report({(1e-3, 0.1): record(1e-3, 0.1, 200, 0.1)}, study.SETTINGS[0])


def test_garbled_record_fails(tmp_path):
    folder = tmp_path / "reltol0.001_trtol0.1"
    folder.mkdir()
    (folder / "record.json").write_text("{ not json")
    with pytest.raises(StudyError, match="cannot be read"):
        study.read_records(tmp_path)
    (folder / "record.json").write_text(json.dumps({"reltol": 1e-3}))
    with pytest.raises(StudyError, match="cannot be read"):
        study.read_records(tmp_path)


def test_report_of_no_record_fails(tmp_path):
    with pytest.raises(StudyError, match="no record"):
        study.write_report(tmp_path, tmp_path / "study.md")


def test_report_reads_no_converged_record_as_a_tolerance_record(tmp_path):
    folder = tmp_path / "converge"
    folder.mkdir()
    (folder / "record.json").write_text(json.dumps({"settings": []}))
    assert study.read_records(tmp_path) == {}


# converged comparison

def test_entries_name_real_arcs_spread_over_the_cells():
    names = []
    for entry in study.ENTRIES:
        module, corner, arc = study.resolve(entry)
        names.append(study.entry_name(entry))
        print(names[-1], flush=True)
    assert len(set(names)) == len(names) >= 16
    assert {(cell, corner) for cell, corner, *_ in study.ENTRIES} == {
        (cell, corner) for cell in ("FA_X1", "BENC", "BSEL") for corner in ("tt", "ss")}
    screen = [entry for entry in study.ENTRIES if entry[4:] in ((1, 1), (4, 4), (7, 7))]
    assert 0 < len(screen) < len(study.ENTRIES) / 2
    assert any(study.resolve(entry)[2].partners for entry in study.ENTRIES if entry[0] == "BSEL")


@pytest.mark.parametrize("entry, message", [
    (("BENC", "tt", "B2->X negative_unate", "fall", 7, 3), "has no arc"),
    (("BENC", "tt", "B0->X negative", "fall", 7, 3), "has no arc"),
    (("BENC", "tt", "B0->X negative_unate", "up", 7, 3), "neither rise nor fall"),
    (("BENC", "tt", "B0->X negative_unate", "fall", 8, 3), "slew index 8"),
    (("BENC", "tt", "B0->X negative_unate", "fall", 0, 3), "slew index 0"),
    (("BENC", "tt", "B0->X negative_unate", "fall", 7, 8), "load index 8"),
    (("BENC", "tt", "B0->X negative_unate", "fall", 7, "3"), "load index '3'"),
    (("BENC", "tt", "B0->X negative_unate", "fall", True, 3), "slew index True"),
    (("BENC", "ff", "B0->X negative_unate", "fall", 7, 3), "no corner ff"),
    (("TAP", "tt", "A->Y positive_unate", "rise", 1, 1), "no logic cell"),
    (("NOPE", "tt", "A->Y positive_unate", "rise", 1, 1), "no logic cell"),
    (("BENC", "tt", "B0->X negative_unate", "fall", 7), "is not a cell"),
])
def test_entry_that_does_not_exist_fails(entry, message):
    with pytest.raises(StudyError, match=message):
        study.resolve(entry)


@pytest.mark.parametrize("kind, converged, tighter, inside", [
    ("delay", 1.0, 1.000999, True), ("delay", 1.0, 1.001001, False), ("delay", 1.0, 0.998999, False),
    ("delay", -0.002, -0.002001998, True), ("delay", -0.002, -0.002002002, False),
    ("energy", 0.01, 0.0100099, True), ("energy", 0.01, 0.0100101, False),
    ("slew", 0.0, 0.0, True), ("slew", 0.0, 1e-12, False),
])
def test_converged_just_inside_and_past_the_limit(kind, converged, tighter, inside):
    print(f"{kind} {converged} to {tighter}: {'converged' if inside else 'moved'}")
    assert study.is_converged(converged, tighter) is inside


def test_difference_is_signed_against_the_reference_magnitude():
    assert study.difference(0.1, 0.11) == pytest.approx(0.1)
    assert study.difference(-0.1, -0.11) == pytest.approx(-0.1)
    assert study.difference(0.0, 0.0) == 0.0
    assert study.difference(0.0, 0.1) == float("inf")


def edge(delay, slew):
    return Edge(False, delay * NS, slew * NS, 0.0)


STATES = ((("A", 0),), (("A", 1),))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_entry_figures_take_each_largest_in_either_order(order):
    arc = Arc("B", "Y", "positive_unate", STATES)
    pulses = [PulseResult({"fall": edge(0.3, 0.1)}, {"fall": 4e-15}, {}),
              PulseResult({"fall": edge(0.2, 0.15)}, {"fall": 3e-15}, {})]
    ordered = {STATES[index]: pulses[index] for index in order}
    found = study.entry_figures(arc, "fall", ordered, {STATES[0]: 2, STATES[1]: 1})
    assert found["delay"] == pytest.approx(0.3)
    assert found["slew"] == pytest.approx(0.15)

    # the first state's energy is the larger but is shared between two outputs
    assert found["energy"] == pytest.approx(0.003)


def test_entry_figures_without_the_edge_fail():
    arc = Arc("B", "Y", "positive_unate", STATES[:1])
    pulse = PulseResult({"rise": edge(0.3, 0.1)}, {"rise": 4e-15}, {})
    with pytest.raises(MeasurementError, match="no fall edge"):
        study.entry_figures(arc, "fall", {STATES[0]: pulse}, {STATES[0]: 1})
    with pytest.raises(MeasurementError, match="no side state"):
        study.entry_figures(arc, "fall", {}, {})


def held(delay, energy, name="A->Y positive_unate"):
    figures = {"characteriser": dict(delay=delay[0], slew=0.1, energy=energy[0]),
               "converged": dict(delay=delay[1], slew=0.1, energy=energy[1]),
               "tighter": dict(delay=delay[2], slew=0.1, energy=energy[2])}
    return dict(cell="C", corner="tt", arc=name, edge="rise", slew=1, load=1, figures=figures)


@pytest.mark.parametrize("order", [0, 1])
def test_largest_picks_the_largest_change_in_either_order(order):
    entries = [held((0.100, 0.101, 0.101), (1.0, 1.0, 1.0), "first"),
               held((1.000, 0.995, 0.995), (2.0, 2.1, 2.1), "second")]
    if order:
        entries.reverse()
    found, change = study.largest(entries, "delay", "characteriser", "converged")
    assert found["arc"] == "first" and change == pytest.approx(0.01)
    found, change = study.largest(entries, "delay", "characteriser", "converged", absolute=True)
    assert found["arc"] == "second" and change == pytest.approx(-0.005)
    found, change = study.largest(entries, "energy", "characteriser", "converged")
    assert found["arc"] == "second" and change == pytest.approx(0.05)


def test_largest_of_no_entry_fails():
    with pytest.raises(StudyError, match="no entry"):
        study.largest([], "delay", "characteriser", "converged")


CASE_SLEWS = (0.01, 1.5)
CASE_LOADS = (0.0005, 0.1565651)


def test_library_figures_by_index_position():
    library = CASES / "study_two_senses.lib"
    two_senses = ("BENC", "tt", "B0->X negative_unate", "fall", 2, 1)
    assert study.library_figures(library, two_senses, CASE_SLEWS, CASE_LOADS) == {
        "delay": 0.703, "slew": 0.803, "energy": None}
    one_sense = ("BENC", "tt", "B2->NEG positive_unate", "rise", 1, 2)
    assert study.library_figures(library, one_sense, CASE_SLEWS, CASE_LOADS) == {
        "delay": 0.112, "slew": 0.212, "energy": 0.032}


@pytest.mark.parametrize("entry, slews, message", [
    (("BENC", "tt", "B1->X negative_unate", "fall", 1, 1), CASE_SLEWS, "0 timing groups"),
    (("BENC", "tt", "B2->Z negative_unate", "fall", 1, 1), CASE_SLEWS, "0 groups pin"),
    (("BSEL", "tt", "A->PP positive_unate", "fall", 1, 1), CASE_SLEWS, "no cell BSEL"),
    (("BENC", "tt", "B2->NEG positive_unate", "rise", 2, 1), (0.01, 1.4), "not indexed"),
])
def test_library_figures_of_a_missing_table_fail(entry, slews, message):
    with pytest.raises(StudyError, match=message):
        study.library_figures(CASES / "study_two_senses.lib", entry, slews, CASE_LOADS)


def test_library_figures_of_a_missing_library_fail(tmp_path):
    with pytest.raises(StudyError, match="cannot read"):
        study.library_figures(tmp_path / "none.lib", study.ENTRIES[0], CASE_SLEWS, CASE_LOADS)


@pytest.mark.parametrize("value, printed, same", [
    (0.0018281539146, 0.001828154, True), (0.0018281549, 0.001828154, False), (2.5053574, 2.505357, True),
    (2.5053576, 2.505357, False), (0.0, 0.0, True),
])
def test_a_figure_matches_the_liberty_to_its_printed_digits(value, printed, same):
    assert study.matches(value, printed) is same


def converge_record(tighter=1.0005, liberty_delay=1.0, energy=None):
    """A converged record of two real entries, the second moving by tighter from converged to the tighter run."""
    entries = []
    for index, entry in enumerate(study.ENTRIES[:2]):
        cell, corner, arc, edge, slew, load = entry
        scale = tighter if index else 1.0
        figures = {"characteriser": dict(delay=1.0, slew=0.1, energy=0.01),
                   "converged": dict(delay=1.002, slew=0.1001, energy=0.0101),
                   "tighter": dict(delay=1.002 * scale, slew=0.1001, energy=0.0101)}
        entries.append(dict(cell=cell, corner=corner, arc=arc, edge=edge, slew=slew, load=load, slew_ns=1.5,
                            load_ff=3.395301, on_screen=False, states=2, figures=figures,
                            liberty=dict(delay=liberty_delay, slew=0.1, energy=energy)))
    settings = [dict(name=setting.name, reltol=setting.reltol, trtol=setting.trtol, largest=setting.largest,
                     transients=4, steps=400, cpu_seconds=60.0, wall_seconds=30.0)
                for setting in study.CONVERGE_SETTINGS]
    return dict(generator="test", commit="0000000", started="2000-01-01 00:00 UTC", jobs=1,
                screen=dict(transients=12, cpu_seconds=6.0), settings=settings, entries=entries)


def test_converged_section_names_the_run_and_its_largest_differences():
    lines = study.converge_section(converge_record())
    text = "\n".join(lines)
    print(text)
    assert lines[0] == "## Converged comparison"
    assert "0000000, 2000-01-01 00:00 UTC" in text
    assert "every delay and slew of the 2 entries equals the committed Liberty's" in text
    assert "compared only where the pin has one sense to the output, at 0 entries" in text
    assert "| delay | +0.200% (+2.0000 ps) | BENC tt B0->X negative_unate fall, slew 7, load 3 |" in text
    assert "Every figure moves by less than 0.1% from the converged to the tighter setting." in text


@pytest.mark.parametrize("tighter, settled", [(1.000999, True), (1.001001, False), (0.998999, False)])
def test_converged_section_names_an_entry_that_moves_past_the_limit(tighter, settled):
    text = "\n".join(study.converge_section(converge_record(tighter=tighter)))
    assert ("Every figure moves by less than 0.1%" in text) is settled
    if not settled:
        assert "1 figure moves by 0.1% or more" in text
        assert "- BENC ss B0->X negative_unate fall, slew 6, load 1 delay: " in text


def test_converged_section_reports_a_liberty_mismatch():
    text = "\n".join(study.converge_section(converge_record(liberty_delay=1.000001, energy=0.0100001)))
    assert "2 of the 4 delay and slew figures differ from the committed Liberty's" in text
    assert "- BENC tt B0->X negative_unate fall, slew 7, load 3 delay: 1 against 1.000001" in text
    assert "At 2 of them it differs" in text


def write_record(folder, record):
    path = folder / "converge" / "record.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(record if isinstance(record, str) else json.dumps(record))
    return path


def test_converged_record_reads_back(tmp_path):
    record = study.read_converge(write_record(tmp_path, converge_record()))
    assert len(record["entries"]) == 2


def garbled_records():
    missing_setting = converge_record()
    missing_setting["settings"].pop()
    missing_figure = converge_record()
    del missing_figure["entries"][1]["figures"]["tighter"]["slew"]
    text_figure = converge_record()
    text_figure["entries"][0]["figures"]["converged"]["delay"] = "1.0"
    no_arc = converge_record()
    no_arc["entries"][0]["arc"] = "B2->X negative_unate"
    no_index = converge_record()
    no_index["entries"][1]["load"] = 9
    no_entry = converge_record()
    no_entry["entries"] = []
    nan_figure = converge_record()
    nan_figure["entries"][1]["figures"]["tighter"]["energy"] = float("nan")
    return [("{ not json", "cannot be read"), (json.dumps({"commit": "0"}), "the record lacks started"),
            (json.dumps([1, 2]), "the record is not a table"), (missing_setting, "no tighter setting"),
            (missing_figure, "at the tighter setting lacks slew"),
            (text_figure, "not a number"), (no_arc, "has no arc"), (no_index, "load index 9"),
            (no_entry, "no entry"), (json.dumps(nan_figure), "not a number")]


@pytest.mark.parametrize("record, message", garbled_records())
def test_garbled_converged_record_fails(tmp_path, record, message):
    with pytest.raises(StudyError, match=message):
        study.read_converge(write_record(tmp_path, record))


def test_missing_converged_record_fails(tmp_path):
    with pytest.raises(StudyError, match="cannot be read"):
        study.read_converge(tmp_path / "converge" / "record.json")


EARLIER = """<!-- Generated by an earlier report -->

# Characterisation study

Introduction.

## Simulator tolerance

Tolerance table.

## Side states

Side-state table.

## Chosen

Chosen text.

## Converged comparison

An earlier comparison.
"""


def test_report_without_tolerance_records_keeps_the_earlier_sections(tmp_path):
    out = tmp_path / "study.md"
    out.write_text(EARLIER)
    write_record(tmp_path, converge_record())
    assert study.write_report(tmp_path, out) == (None, None)
    text = out.read_text()
    print(text)
    assert text.startswith("<!-- Generated by `python -m jetboothtile.char.study report` from the records in")
    assert "with sections kept from the earlier report" in text.splitlines()[0]
    for kept in ("## Simulator tolerance\n\nTolerance table.\n", "## Side states\n\nSide-state table.\n",
                 "## Chosen\n\nChosen text.\n"):
        assert kept in text
    assert "An earlier comparison." not in text
    assert text.count("## Converged comparison") == 1 and "0000000, 2000-01-01 00:00 UTC" in text


def test_report_without_any_record_keeps_the_earlier_comparison_too(tmp_path):
    out = tmp_path / "study.md"
    out.write_text(EARLIER)
    study.write_report(tmp_path, out)
    assert "## Converged comparison\n\nAn earlier comparison.\n" in out.read_text()


def test_report_without_tolerance_records_or_their_sections_fails(tmp_path):
    out = tmp_path / "study.md"
    out.write_text(EARLIER.replace("## Side states", "## Other"))
    write_record(tmp_path, converge_record())
    with pytest.raises(StudyError, match="holds no Side states section"):
        study.write_report(tmp_path, out)
    assert out.read_text() == EARLIER.replace("## Side states", "## Other")


def test_report_with_a_garbled_converged_record_fails(tmp_path):
    out = tmp_path / "study.md"
    out.write_text(EARLIER)
    write_record(tmp_path, "{ not json")
    with pytest.raises(StudyError, match="cannot be read"):
        study.write_report(tmp_path, out)
    assert out.read_text() == EARLIER


def test_converge_run_reproduces_the_liberty_off_the_screen_grid(tmp_path):
    netlist = ROOT / "build" / "extracted" / "FA_X1.spice"
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert netlist.is_file(), "run `make extract` first"
    entry = ("FA_X1", "tt", "A->SUM positive_unate", "rise", 2, 2)
    settings = (study.CONVERGE_SETTINGS[0], study.Setting("converged", 1e-5, 0.03, 5e-12))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    path = study.run_converge([entry], netlist.parent, tmp_path, 2, settings, ROOT / "lib")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"{after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime:.1f} CPU seconds in ngspice")

    # check the record against the Liberty and the second setting's fixed step
    with open(path) as handle:
        record = json.load(handle)
    held = record["entries"][0]
    print(json.dumps(held["figures"]), json.dumps(held["liberty"]))
    assert not held["on_screen"] and held["states"] == 2
    for kind in ("delay", "slew"):
        assert study.matches(held["figures"]["characteriser"][kind], held["liberty"][kind])
    assert held["liberty"]["energy"] is None
    assert record["settings"][1]["largest"] == 5e-12
    assert record["settings"][1]["steps"] > 2 * record["settings"][0]["steps"]
    assert abs(study.difference(held["figures"]["characteriser"]["delay"], held["figures"]["converged"]["delay"])) < 0.01
