"""NEG line bench figures and limits"""

import pytest

from jetboothtile import neg

VDD = 1.6


def log(first=300e-12, second=310e-12, high=0.02, low=-0.01):
    return (f"first               =  {first:e} targ=  1.3e-09 trig=  1.04e-09\n"
            f"second              =  {second:e} targ=  4.3e-09 trig=  4.04e-09\n"
            f"neg_high            =  {high:e} at=  1.1e-09\n"
            f"neg_low             =  {low:e} at=  4.1e-09\n")


def runs(driven=(300e-12, 310e-12), ideal=(300e-12, 310e-12), bump=(0.0, 0.0)):
    found = {}
    for level in neg.LEVELS:
        found["ideal", level] = {"first": ideal[0], "second": ideal[1], "neg_high": level * VDD, "neg_low": level * VDD}
        found["driven", level] = {"first": driven[0], "second": driven[1],
                                  "neg_high": level * VDD + bump[0], "neg_low": level * VDD - bump[1]}
    return found


def test_parse_reads_the_four_measures():
    found = neg.parse(log(), "run")
    print(found)
    assert found["first"] == pytest.approx(300e-12) and found["neg_low"] == pytest.approx(-0.01)


@pytest.mark.parametrize("text, message", [
    ("", "printed no first, second, neg_high, neg_low"),
    (log().replace("second", "secnd"), "printed no second"),
    (log() + "first = 1e-10\n", "first is printed twice"),
    (log().replace("3.100000e-10", "nan"), "outside its select state"),
    (log().replace("3.000000e-10", "-3e-10"), "outside its select state"),
    (log().replace("3.000000e-10", "4e-9"), "outside its select state"),
    ("first = failed\n", "garbled measure line"),
])
def test_missing_or_garbled_logs_fail(text, message):
    with pytest.raises(neg.NegError, match=message):
        neg.parse(text, "run")


@pytest.mark.parametrize("driven, ideal", [((320e-12, 300e-12), (300e-12, 310e-12)),
                                           ((300e-12, 320e-12), (310e-12, 300e-12))])
def test_worst_delay_is_taken_in_either_order(driven, ideal):
    result = neg.figures(runs(driven=driven, ideal=ideal), VDD)
    print(result)
    assert result["driven_ps"] == pytest.approx(320) and result["ideal_ps"] == pytest.approx(310)


@pytest.mark.parametrize("bump", [(0.05, 0.02), (0.02, 0.05)])
def test_bump_is_the_larger_swing_either_way(bump):
    result = neg.figures(runs(bump=bump), VDD)
    print(result)
    assert result["bump_mv"] == pytest.approx(50.0)


def test_delay_just_past_five_percent_fails():
    inside = neg.figures(runs(driven=(314.9e-12, 300e-12), ideal=(300e-12, 300e-12)), VDD)
    outside = neg.figures(runs(driven=(315.2e-12, 300e-12), ideal=(300e-12, 300e-12)), VDD)
    print(inside, outside)
    assert neg.judge(inside) == []
    assert "past 5%" in neg.judge(outside)[0]


def test_bump_at_ten_percent_fails():
    inside = neg.figures(runs(bump=(0.159, 0.0)), VDD)
    outside = neg.figures(runs(bump=(0.160, 0.0)), VDD)
    print(inside, outside)
    assert neg.judge(inside) == []
    assert "not under 10%" in neg.judge(outside)[0]


def test_a_missing_netlist_stops_the_bench(tmp_path, capsys):
    out = tmp_path / "neg.json"
    status = neg.main(["--netlist", str(tmp_path / "BSEL.spice"), "--out", str(out), "--corners", "ss"])
    message = capsys.readouterr().err
    print(message)
    assert status != 0 and "BSEL.spice is missing" in message
    assert not out.exists()
