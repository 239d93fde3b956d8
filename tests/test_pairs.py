# ---------------------------------------------------------------------------
# test_pairs.py      pair list of the double-strike study of dice_ddff_1
# ---------------------------------------------------------------------------

import math

import pytest

from scstick import seu
from scripts import load

pairs = load("benches/seu/run_pairs.py", "run_pairs")


def results(*entries):
    """Double-strike results from (first, second, charge in fC or None),
    every other case of the pair held."""
    found = {}
    for first, second, charge in entries:
        for phase in pairs.PHASES:
            for value in seu.WORDS:
                for corner in ("tt", "ss"):
                    found[(first, second, phase, value, corner)] = None
        found[(first, second, "low", 1, "tt")] = None if charge is None else charge * 1e-15
    return found


# ---------------------------------------------------------------------------
# Pair list
# ---------------------------------------------------------------------------

def test_pair_that_upsets_below_the_top_is_listed():
    assert pairs.sensitive_pairs(results(("N0/n", "N3/p", 199.0))) == [["N0/n", "N3/p"]]


def test_pair_that_held_at_the_top_is_not_listed():
    assert pairs.sensitive_pairs(results(("N0/n", "N3/p", None), ("N0/n", "N1/n", None))) == []


@pytest.mark.parametrize("upset", ["tt", "ss"])
def test_pair_that_upsets_at_one_corner_only_is_listed(upset):
    found = results(("N1/n", "N0/p", None))
    found[("N1/n", "N0/p", "high", 0, upset)] = 5e-15
    assert pairs.sensitive_pairs(found) == [["N1/n", "N0/p"]]


@pytest.mark.parametrize("first, second", [("N0/p", "N1/n"), ("N1/n", "N0/p")])
def test_pair_is_written_nmos_first_whatever_its_order(first, second):
    assert pairs.sensitive_pairs(results((first, second, 4.0))) == [["N1/n", "N0/p"]]


def test_nets_are_listed_whole_when_both_classes_of_both_upset():
    found = results(("N0/n", "N2/n", 6.2), ("N2/p", "N0/p", 9.5), ("N3/n", "N1/n", 8.2), ("N1/p", "N3/p", None))
    assert pairs.sensitive_pairs(found) == [["N0", "N2"], ["N1/n", "N3/n"]]


def test_pair_list_in_the_form_of_the_cell_source():
    found = results(("N0/n", "N2/n", 6.2), ("N0/p", "N2/p", 9.5), ("N0/p", "N1/n", 5.2), ("N0/n", "N3/p", 3.1))
    listed = pairs.sensitive_pairs(found)
    assert pairs.pairs_text(listed) == '[["N0", "N2"], ["N0/n", "N3/p"], ["N1/n", "N0/p"]]'


@pytest.mark.parametrize("charge", [math.nan, 0.0, 201.0])
def test_charge_that_cannot_be_ranked_fails(charge):
    with pytest.raises(pairs.PairsError, match="cannot be ranked"):
        pairs.sensitive_pairs(results(("N0/n", "N2/n", charge)))


def test_unknown_class_fails():
    with pytest.raises(pairs.PairsError, match="not a diffusion class"):
        pairs.sensitive_pairs(results(("N0/x", "N2/n", 6.0)))


# ---------------------------------------------------------------------------
# Plan and report
# ---------------------------------------------------------------------------

def test_every_pair_is_struck_once():
    assert len(pairs.PAIRS) == 28
    split = [pair for part in range(pairs.PARTS) for pair in pairs.PAIRS[part::pairs.PARTS]]
    assert sorted(split) == sorted(pairs.PAIRS)


def test_report_names_its_script_corners_and_runs():
    corners = ("tt", "ss")
    found = {"singles": {}, "pairs": {}}
    for phase in pairs.PHASES:
        for value in seu.WORDS:
            for corner in corners:
                for name in pairs.CLASSES:
                    found["singles"][(name, phase, value, corner)] = None
                for first, second in pairs.PAIRS:
                    found["pairs"][(first, second, phase, value, corner)] = None
    found["pairs"][("N0/n", "N2/n", "low", 1, "ss")] = 4.51e-15
    lines = pairs.report(found, corners, 752, []).splitlines()
    assert lines[:2] == ["dice_ddff_1 sensitive pairs",
                         "Written by benches/seu/run_pairs.py at tt and ss, in 752 ngspice runs."]
    assert "   N0/n N2/n       low      one          > 200      4.51" in lines
    assert lines[-1] == '   pairs = [["N0/n", "N2/n"]]'


# ---------------------------------------------------------------------------
# Broken ngspice output
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("mode, words", [("silent", "no value of qsample"),
                                         ("garbled", "unreadable value"),
                                         ("nan", "ngspice gave qsample = nan")])
def test_study_fails_on_broken_output(mode, words, fake_ngspice, tmp_path, capsys):
    fake_ngspice.setenv("FAKE_NGSPICE", mode)
    report = tmp_path / "pairs.txt"
    status = pairs.main(["--corner", "tt", "--folder", str(tmp_path / "runs"), "--report", str(report)])
    out = capsys.readouterr()
    assert status == 1
    assert "run_pairs: tt/low_zero_0: " in out.err
    assert words in out.err
    assert out.out == ""
    assert not report.exists()
