"""Tolerance study's comparisons"""

import json

import pytest

from jetboothtile.char import study
from jetboothtile.char.study import StudyError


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
