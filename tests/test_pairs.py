# ---------------------------------------------------------------------------
# test_pairs.py      classes, plan and pair list of the dice_ddff_1 study
# ---------------------------------------------------------------------------

import math
import pathlib
import types

import pytest

from scstick import cellbench, seu, table
from scripts import load

pairs = load("benches/seu/run_pairs.py", "run_pairs")

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "pairs"

# Inner nets of the dice_ddff_1 stacks, as the device table names them
INNER = {f"{stack}{index}": (f"N{index}", stack[1].lower())
         for index in range(4) for stack in ("WN", "VN", "WP", "VP")}

# CLK-low levels of the DICE nodes
CELL = types.SimpleNamespace(name="dice_ddff_1", output="Q", states={
    (0, 0): {"N0": 0, "N1": 1, "N2": 0, "N3": 1},
    (0, 1): {"N0": 1, "N1": 0, "N2": 1, "N3": 0}})


def source(name):
    return table.load(CASES / f"{name}.toml")


def results(*entries):
    """Double-strike results from (first, second, charge in fC or None),
    every other case of the pair held."""
    found = {}
    for first, second, charge in entries:
        for value in seu.WORDS:
            for corner in ("tt", "ss"):
                found[(first, second, value, corner)] = None
        found[(first, second, 1, "tt")] = None if charge is None else charge * 1e-15
    return found


def listed(*entries):
    return pairs.sensitive_pairs(results(*entries), INNER)


# ---------------------------------------------------------------------------
# Stacks
# ---------------------------------------------------------------------------

def test_inner_nets_are_found_outward_from_each_node():
    assert pairs.stacks(source("stacks")) == {"A0": ("N0", "n"), "B0": ("N0", "n"), "C1": ("N1", "p")}


@pytest.mark.parametrize("name", ["stacks", "stacks_node"])
def test_enables_are_the_stack_gates_other_than_data(name):
    # stacks_node has the enable PL next to N0 and the data gate X1 at the rail
    found = source(name)
    assert pairs.enable_gates(found, pairs.stacks(found)) == {"EN": "n", "PL": "n", "PB": "p"}


def test_stack_with_data_gates_only_fails():
    found = source("stacks_data")
    with pytest.raises(pairs.PairsError, match="the stack from N1 through MPW1 has no enable"):
        pairs.enable_gates(found, pairs.stacks(found))


@pytest.mark.parametrize("name, words", [("stacks_none", "no stack from N0 N1 N2 N3 has an inner net"),
                                         ("stacks_mixed", "A0 is not the inner net of one series stack"),
                                         ("stacks_branch", "A0 is not the inner net of one series stack"),
                                         ("stacks_bridge", "a stack joins N0 to N2")])
def test_table_without_plain_stacks_fails(name, words):
    with pytest.raises(pairs.PairsError, match=words):
        pairs.stacks(source(name))


def test_enable_of_both_kinds_fails():
    found = source("stacks_enable")
    with pytest.raises(pairs.PairsError, match="EN gates NMOS and PMOS"):
        pairs.enable_gates(found, pairs.stacks(found))


def test_missing_table_fails(tmp_path):
    with pytest.raises(pairs.PairsError, match="no such size table"):
        pairs.load_source("nocell", tmp_path)


def test_missing_clock_net_fails():
    with pytest.raises(pairs.PairsError, match="no drain or source on the clock nets CLKN CLKM"):
        pairs.check_clocks(source("stacks"), ("CLKN", "CLKM"))


def test_netlist_kind_must_match_the_stack(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt dice_ddff_1 Q VDD VSS\n"
                       "XMNW0 N0 X1 A0 VSS sg13_lv_nmos w=0.30u l=0.13u\n"
                       "XMNV0 A0 PL VSS VSS sg13_lv_nmos w=0.30u l=0.13u\n"
                       "XMPW0 N0 X1 B0 VDD sg13_lv_pmos w=0.30u l=0.13u\n"
                       "XMNV1 B0 PB VSS VSS sg13_lv_nmos w=0.30u l=0.13u\n"
                       ".ends dice_ddff_1\n")
    pairs.check_kinds(netlist, {"A0": ("N0", "n")})
    with pytest.raises(cellbench.BenchError, match=r"B0 has the diffusions \['n', 'p'\], not p only"):
        pairs.check_kinds(netlist, {"B0": ("N0", "p")})


def test_stack_pairs_leave_out_pairs_inside_one_node():
    found = pairs.stack_pairs(pairs.stacks(source("stacks")))
    assert ("A0", "C1") in found and ("B0", "C1") in found
    assert ("A0", "B0") not in found
    assert ("A0", "N1/n") in found and ("A0", "N0/n") not in found
    assert ("C1", "N0/p") in found and ("C1", "N1/p") not in found
    assert len(found) == 2 + 3 * 6


# ---------------------------------------------------------------------------
# Plan
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name, value, expected", [("N0/n", 1, True), ("N0/n", 0, False),
                                                   ("N1/n", 0, True), ("N1/n", 1, False),
                                                   ("WP1", 1, True), ("WP1", 0, False),
                                                   ("VN3", 0, True), ("VN3", 1, False),
                                                   ("CLKN", 0, True), ("CLKN", 1, True)])
def test_class_acts_only_where_it_can_move_its_node(name, value, expected):
    assert pairs.acts(name, value, INNER, CELL) is expected


def test_plan_strikes_stack_pairs_where_both_act_and_node_pairs_always():
    struck, singles = pairs.planned(INNER, CELL)
    assert len(struck) == len(set(struck))
    assert [value for pair, value in struck if pair == ("N0/n", "N1/n")] == [0, 1]
    assert [value for pair, value in struck if pair == ("WN0", "WN2")] == [1]
    assert [value for pair, value in struck if pair == ("WN1", "N3/n")] == [0]
    assert [value for pair, value in struck if pair == ("WN0", "WN1")] == []
    assert not any(pair == ("WN0", "VN0") or pair == ("WN0", "N0/p") for pair, _ in struck)
    for pair, value in struck:
        if pair in pairs.stack_pairs(INNER):
            assert all(pairs.acts(name, value, INNER, CELL) for name in pair)
    assert len([case for case in struck if case[0] in pairs.CLOCK_PAIRS]) == 18
    assert (("WN0",), 1) in singles and (("WN0",), 0) not in singles
    assert len(singles) == 16 + 12
    assert len(struck) == 56 + 96 + 18


def test_every_case_is_in_one_job_of_its_value():
    target = types.SimpleNamespace(cell=CELL)
    corner = types.SimpleNamespace(name="tt")
    jobs = pairs.plan(target, corner, INNER, {})
    assert [job.name for job in jobs] == [f"tt/{word}_{part}" for word in ("zero", "one") for part in range(3)]
    struck, singles = pairs.planned(INNER, CELL)
    split = sorted((names, job.function.args[2]) for job in jobs for names in job.function.args[5])
    assert split == sorted(struck + singles)


# ---------------------------------------------------------------------------
# Run with no strike
# ---------------------------------------------------------------------------

def quiet(**levels):
    found = {"N0": 1.2, "N1": 0.0, "N2": 1.2, "N3": 0.0, "CLKDA": 0.0, "PB": 1.2}
    found.update(levels)
    return found


def check(levels, qsample=1.2):
    cell = types.SimpleNamespace(name="dice_ddff_1", output="Q", states={(0, 1): CELL.states[(0, 1)]})
    pairs.check_quiet(cell, cell.states[(0, 1)], 1, 1.2, qsample, levels, {"CLKDA": "n", "PB": "p"})


@pytest.mark.parametrize("levels", [quiet(CLKDA=0.29), quiet(PB=0.91), quiet(N1=0.29), quiet(N0=0.91)])
def test_quiet_run_within_the_settled_share_passes(levels):
    check(levels)


@pytest.mark.parametrize("levels, words", [(quiet(CLKDA=0.31), "CLKDA is at 0.31 V"),
                                           (quiet(PB=0.89), "PB is at 0.89 V"),
                                           (quiet(N1=0.31), "N1 is at 0.31 V"),
                                           (quiet(N0=0.89), "N0 is at 0.89 V")])
def test_quiet_run_past_the_settled_share_fails(levels, words):
    with pytest.raises(cellbench.BenchError, match=words):
        check(levels)


def test_quiet_run_that_loses_the_value_fails():
    with pytest.raises(cellbench.BenchError, match="lost a stored one with no strike"):
        check(quiet(), qsample=1.0)


# ---------------------------------------------------------------------------
# Pair list
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("first, second, written", [("N0/n", "N3/p", ["N0/n", "N3/p"]),
                                                    ("WN0", "N2/n", ["N2/n", "WN0"]),
                                                    ("WP1", "WP3", ["WP1", "WP3"]),
                                                    ("CLKN/n", "CLKM/n", ["CLKN/n", "CLKM/n"])])
@pytest.mark.parametrize("charge", [199.9, 200.0])
def test_pair_that_upsets_at_or_below_the_top_is_listed(first, second, written, charge):
    assert listed((first, second, charge)) == [written]


@pytest.mark.parametrize("first, second", [("N0/n", "N3/p"), ("WN0", "N2/n"), ("CLKI/p", "CLKE/p")])
def test_pair_that_held_at_the_top_is_not_listed(first, second):
    assert listed((first, second, None)) == []


@pytest.mark.parametrize("first, second", [("N0/n", "N2/n"), ("WN0", "N2/n"), ("CLKC/n", "PB/n")])
@pytest.mark.parametrize("charge", [200.1, 0.0, -3.0, math.nan, math.inf])
def test_charge_that_cannot_be_ranked_fails(first, second, charge):
    with pytest.raises(pairs.PairsError, match="cannot be ranked"):
        listed((first, second, charge))


@pytest.mark.parametrize("first, second", [("N0/x", "N2/n"), ("WX9", "N2/n"), ("CLKN/q", "CLKM/n"),
                                           ("CLKQ/n", "CLKM/n"), ("WN0/n", "N2/n")])
def test_unknown_class_fails(first, second):
    with pytest.raises(pairs.PairsError, match="not a diffusion class"):
        listed((first, second, 6.0))


@pytest.mark.parametrize("upsets, holds", [("tt", "ss"), ("ss", "tt")])
def test_pair_that_upsets_at_one_corner_only_is_listed(upsets, holds):
    found = results(("WN1", "N3/n", None))
    found[("WN1", "N3/n", 0, upsets)] = 9.2e-15
    found[("WN1", "N3/n", 0, holds)] = None
    assert pairs.sensitive_pairs(found, INNER) == [["N3/n", "WN1"]]


@pytest.mark.parametrize("tt, ss", [(5e-15, 7e-15), (7e-15, 5e-15)])
def test_unequal_charges_list_a_pair_once(tt, ss):
    found = results(("VN0", "VN2", None))
    found[("VN0", "VN2", 1, "tt")] = tt
    found[("VN0", "VN2", 1, "ss")] = ss
    assert pairs.sensitive_pairs(found, INNER) == [["VN0", "VN2"]]


@pytest.mark.parametrize("first, second", [("N0/p", "N1/n"), ("N1/n", "N0/p"), ("N2/n", "WN0"),
                                           ("WN0", "N2/n")])
def test_pair_is_written_nmos_first_then_in_list_order_whatever_its_order(first, second):
    expected = {"N0/p": [["N1/n", "N0/p"]], "N1/n": [["N1/n", "N0/p"]]}.get(first, [["N2/n", "WN0"]])
    assert listed((first, second, 4.0)) == expected


def test_nets_are_listed_whole_when_every_class_of_both_upsets():
    found = listed(("N0/n", "N2/n", 6.2), ("N2/p", "N0/p", 9.5), ("N3/n", "N1/n", 8.2), ("N1/p", "N3/p", None),
                   ("WN0", "N2/n", 12.0), ("N2/p", "WN0", 30.0), ("WP1", "N3/p", 14.0))
    assert found == [["N0", "N2"], ["N1/n", "N3/n"], ["N2", "WN0"], ["N3/p", "WP1"]]


def test_clock_net_is_never_listed_whole():
    assert listed(("CLKN/n", "CLKM/n", 10.0), ("CLKN/n", "CLKE/p", 9.0)) == [["CLKN/n", "CLKM/n"],
                                                                          ["CLKN/n", "CLKE/p"]]


def test_pair_list_in_the_form_of_the_cell_source():
    found = listed(("CLKI/p", "CLKE/p", 3.0), ("WP1", "WP3", 8.0), ("N0/n", "N2/n", 6.2), ("N0/p", "N2/p", 9.5),
                   ("N0/p", "N1/n", 5.2), ("N0/n", "N3/p", 3.1), ("WN0", "N3/p", 7.0))
    assert pairs.pairs_text(found) == ('[["N0", "N2"], ["N0/n", "N3/p"], ["N1/n", "N0/p"], ["WP1", "WP3"], '
                                       '["WN0", "N3/p"], ["CLKI/p", "CLKE/p"]]')


def test_short_pair_list_fits_one_line():
    assert pairs.pairs_lines([["N0", "N2"], ["N0/n", "N3/p"]], "   pairs = ") == [
        '   pairs = [["N0", "N2"], ["N0/n", "N3/p"]]']
    assert pairs.pairs_lines([], "   pairs = ") == ["   pairs = []"]


def test_long_pair_list_breaks_between_pairs():
    found = [["N0", "N2"], ["N1", "N3"], ["N0/n", "N3/p"], ["N1/n", "N0/p"], ["N2/n", "N1/p"], ["N3/n", "N2/p"],
             ["WN0", "WN2"], ["CLKN/n", "CLKM/n"]]
    lines = pairs.pairs_lines(found, "   pairs = ")
    assert len(lines) == 3 and max(len(line) for line in lines) <= 79
    assert all(line.startswith("            [") for line in lines[1:])
    assert " ".join(line.strip() for line in lines) == "pairs = " + pairs.pairs_text(found)


def test_pairs_with_an_inner_net_cannot_be_checked_by_the_deck():
    found = [["N0", "N2"], ["N2/n", "WN0"], ["WP1", "WP3"], ["CLKN/n", "CLKM/n"]]
    assert pairs.unlabelled(found, INNER) == [["N2/n", "WN0"], ["WP1", "WP3"]]


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

CORNERS = ("tt", "ss")
VDD     = {"tt": 1.2, "ss": 1.08}


def study(inner=INNER):
    """Results of every planned case, all held, with the clock levels of
    CLK low."""
    struck, singles = pairs.planned(inner, CELL)
    found = {"charges": {}, "levels": {}}
    for names, value in struck + singles:
        for corner in CORNERS:
            found["charges"][(*names, value, corner)] = None
    high = {"CLKN": 1, "CLKI": 0, "CLKC": 1, "CLKM": 1, "CLKE": 0, "PB": 1}
    for value in seu.WORDS:
        for corner in CORNERS:
            for net in inner:
                found["levels"][(net, value, corner)] = 0.0
            for net, level in high.items():
                found["levels"][(net, value, corner)] = level * VDD[corner]
            found["levels"][("CLKL", value, corner)] = 0.5
    return found


def test_report_names_its_script_corners_runs_and_pairs():
    found = study()
    found["charges"][("WN0", "N2/n", 1, "ss")] = 11.2e-15
    found["charges"][("CLKI", "CLKE", 0, "tt")] = 4.51e-15
    lines = pairs.report(found, CORNERS, 1452, INNER, CELL, VDD).splitlines()
    assert lines[:2] == ["dice_ddff_1 sensitive pairs",
                         "Written by benches/seu/run_pairs.py at tt and ss, in 1452 ngspice runs."]
    assert "   WN0 N2/n        one          > 200      11.2" in lines
    assert "   CLKI/p CLKE/p   zero          4.51     > 200" in lines
    assert "   CLKN           n      zero         1.200     1.080" in lines
    assert '   pairs = [["N2/n", "WN0"], ["CLKI/p", "CLKE/p"]]' in lines
    assert lines[-1] == '   [["N2/n", "WN0"]]'


def test_report_with_no_pair_names_none_for_the_deck():
    lines = pairs.report(study(), CORNERS, 1000, INNER, CELL, VDD).splitlines()
    assert lines[-1] == "   pairs = []"


def test_report_with_a_missing_result_fails():
    found = study()
    del found["charges"][("VP1", "VP3", 1, "ss")]
    with pytest.raises(pairs.PairsError, match="no result of VP1 VP3 with a one stored at ss"):
        pairs.report(found, CORNERS, 1000, INNER, CELL, VDD)


def test_clock_net_struck_from_both_rails_fails():
    found = study()
    found["levels"][("CLKE", 1, "ss")] = 1.08
    with pytest.raises(pairs.PairsError, match="CLKE was struck as CLKE/n and CLKE/p"):
        pairs.report(found, CORNERS, 1000, INNER, CELL, VDD)


@pytest.mark.parametrize("net", ["PB", "CLKL", "VN2"])
def test_net_without_a_level_fails(net):
    found = study()
    del found["levels"][(net, 0, "tt")]
    with pytest.raises(pairs.PairsError, match=f"no level of {net} with a zero stored at tt"):
        pairs.report(found, CORNERS, 1000, INNER, CELL, VDD)


# ---------------------------------------------------------------------------
# Broken ngspice output
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("mode, words", [("silent", "no value of qsample"),
                                         ("garbled", "unreadable value"),
                                         ("nan", "ngspice gave qsample = nan"),
                                         ("exit", "ngspice")])
def test_study_fails_on_broken_output(mode, words, fake_ngspice, tmp_path, capsys):
    fake_ngspice.setenv("FAKE_NGSPICE", mode)
    report = tmp_path / "pairs.txt"
    status = pairs.main(["--corner", "tt", "--folder", str(tmp_path / "runs"), "--report", str(report)])
    out = capsys.readouterr()
    assert status == 1
    assert "run_pairs: tt/zero_0: " in out.err
    assert words in out.err
    assert out.out == ""
    assert not report.exists()
