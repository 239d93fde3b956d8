# ---------------------------------------------------------------------------
# test_seu.py      critical-charge bench, its search, report and second method
# ---------------------------------------------------------------------------

import itertools
import math
import pathlib
import re
import shutil

import pytest

from scstick import cellbench, seu, spice
from scripts import load

ROOT  = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "seu"
RUNS  = ROOT / "build" / "seu" / "tests"


bench = load("benches/seu/run_seu.py", "run_seu")


@pytest.fixture(scope="module")
def cell():
    return cellbench.load_cell("ddff_1")


@pytest.fixture(scope="module")
def tt():
    return cellbench.local("tt", RUNS / "tt")


# ---------------------------------------------------------------------------
# Bisection
# ---------------------------------------------------------------------------

def threshold(charge, tried=None):
    """An upset test that flips at charge."""
    def upsets(q):
        if tried is not None:
            tried.append(q)
        return q >= charge
    return upsets


@pytest.mark.parametrize("fc", [0.1005, 0.37, 2.5, 7.3, 55.0, 199.0])
def test_bisection_finds_a_synthetic_threshold(fc):
    tried = []
    found = seu.bisect(threshold(fc * 1e-15, tried))
    assert fc * 1e-15 <= found.charge <= fc * 1e-15 * seu.RATIO
    assert found.probes == len(tried) <= 12
    assert tried[0] == seu.TOP


def test_bisection_is_in_log_space():
    tried = []
    seu.bisect(threshold(1e-15, tried))
    assert tried[1] == pytest.approx(math.sqrt(seu.BOTTOM * seu.TOP))


def test_no_upset_just_past_the_top():
    found = seu.bisect(threshold(seu.TOP * 1.001))
    assert found.charge is None and found.probes == 1


def test_upset_just_past_the_bottom_fails():
    with pytest.raises(seu.BelowBracket, match="upsets at 0.1 fC, the bottom of the bracket"):
        seu.bisect(threshold(seu.BOTTOM * 0.999))


def test_bisection_stops_at_its_limit():
    flips = itertools.cycle([True, False])
    with pytest.raises(seu.NotConverged):
        seu.bisect(lambda charge: next(flips), limit=5)


def test_a_bottom_upset_voids_the_bench_figure():
    with pytest.raises(cellbench.BenchError, match="qcrit_x2_low_one_fc: upsets at 0.1 fC"):
        bench.search(threshold(seu.BOTTOM * 0.5), "qcrit_x2_low_one_fc")


# ---------------------------------------------------------------------------
# Least charge and figures
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("swap", [False, True])
def test_least_takes_the_smaller_charge(swap):
    pairs = [("qcrit_x2_low_one_fc", 2.5e-15), ("qcrit_x1_high_zero_fc", 6.5e-15)]
    found = seu.least(dict(reversed(pairs) if swap else pairs))
    assert found == ("qcrit_x2_low_one_fc", 2.5e-15)


@pytest.mark.parametrize("swap", [False, True])
def test_no_upset_ranks_above_every_charge(swap):
    pairs = [("a", None), ("b", 150e-15)]
    assert seu.least(dict(reversed(pairs) if swap else pairs)) == ("b", 150e-15)


@pytest.mark.parametrize("value", [math.nan, math.inf, 0.0, -1e-15])
def test_least_refuses_a_wrong_charge(value):
    with pytest.raises(seu.SeuError, match="cannot be ranked"):
        seu.least({"a": 2e-15, "b": value})


def targets(cell):
    own = bench.Target(cell, pathlib.Path("cell.spice"), seu.Nodes(("X1", "X2")), "")
    reference = bench.Target(bench.REFERENCE, pathlib.Path("ref.spice"), seu.Nodes(("net5",)), "ref_")
    return [own, reference]


def results_of(charges):
    """Bench job results from {figure: charge or None}."""
    found = {name: seu.Critical(charge, 11) for name, charge in charges.items()}
    return {"all": {"charges": found, "windows": {}, "runs": 11 * len(found)}}


def all_cases(target, charge):
    return {name: charge for name in bench.expected_names(target)}


@pytest.mark.parametrize("swap", [False, True])
def test_figures_take_the_least_of_each_cell(cell, swap):
    own, reference = targets(cell)
    charges = all_cases(own, 30e-15) | all_cases(reference, 40e-15)
    low, high = ("qcrit_x1_low_one_fc", "qcrit_x2_low_one_fc")[::-1 if swap else 1]
    charges[low], charges[high] = 3e-15, 8e-15
    charges["ref_qcrit_net5_low_zero_fc"] = 12e-15
    out, notes, errors = bench.figures(results_of(charges), [own, reference])
    assert errors == []
    assert out["qcrit_fc"] == pytest.approx(3)
    assert out["ref_qcrit_fc"] == pytest.approx(12)
    assert out["qcrit_ratio"] == pytest.approx(0.25)
    assert f"qcrit_fc is {low}" in notes


def test_no_upset_printed_as_the_top_with_a_note(cell):
    own, reference = targets(cell)
    charges = all_cases(own, 30e-15) | all_cases(reference, 40e-15)
    charges["qcrit_x2_low_one_fc"] = None
    out, notes, _ = bench.figures(results_of(charges), [own, reference])
    assert out["qcrit_x2_low_one_fc"] == 200
    assert "qcrit_x2_low_one_fc did not upset at 200 fC and is printed as 200" in notes
    assert out["qcrit_fc"] == pytest.approx(30)


def test_ratio_is_a_lower_bound_when_the_cell_never_upsets(cell):
    own, reference = targets(cell)
    charges = all_cases(own, None) | all_cases(reference, 40e-15)
    out, notes, errors = bench.figures(results_of(charges), [own, reference])
    assert errors == []
    assert out["qcrit_fc"] == 200 and out["qcrit_ratio"] == pytest.approx(5)
    assert seu.bound_note() in notes and seu.no_upset_note("qcrit_fc") in notes


def test_no_ratio_when_the_reference_never_upsets(cell):
    own, reference = targets(cell)
    charges = all_cases(own, 30e-15) | all_cases(reference, None)
    out, _, errors = bench.figures(results_of(charges), [own, reference])
    assert "qcrit_ratio" not in out
    assert errors == ["sg13g2_dfrbpq_1 did not upset at 200 fC, so there is no ratio"]


def test_no_least_when_a_job_failed(cell):
    own, reference = targets(cell)
    charges = all_cases(own, 30e-15) | all_cases(reference, 40e-15)
    del charges["qcrit_x2_high_one_fc"]
    out, _, _ = bench.figures(results_of(charges), [own, reference])
    assert "qcrit_fc" not in out and "qcrit_ratio" not in out
    assert out["ref_qcrit_fc"] == pytest.approx(40)


def counted(cell):
    """targets() with data = "opposite", so that the upsets are counted."""
    own = bench.Target(cell, pathlib.Path("cell.spice"), seu.Nodes(("X1", "X2"), ("X1",), "opposite"), "")
    return [own, targets(cell)[1]]


@pytest.mark.parametrize("swap", [False, True])
def test_storage_upsets_count_a_case_just_below_the_top(cell, swap):
    own, reference = counted(cell)
    charges = all_cases(own, None) | all_cases(reference, 40e-15)
    upset, held = ("qcrit_x1_high_one_fc", "qcrit_x2_low_zero_fc")[::-1 if swap else 1]
    charges[upset] = 199e-15
    out, notes, errors = bench.figures(results_of(charges), [own, reference])
    assert errors == []
    assert out[seu.UPSETS] == 1
    assert seu.upset_note(upset) in notes
    assert seu.upset_note(held) not in notes and seu.no_upset_note(held) in notes


@pytest.mark.parametrize("swap", [False, True])
def test_storage_upsets_count_two_cases(cell, swap):
    own, reference = counted(cell)
    charges = all_cases(own, None) | all_cases(reference, 40e-15)
    first, second = ("qcrit_x2_high_zero_fc", "qcrit_x1_low_one_fc")[::-1 if swap else 1]
    charges[first], charges[second] = 3e-15, seu.TOP
    out, notes, _ = bench.figures(results_of(charges), [own, reference])
    assert out[seu.UPSETS] == 2
    assert [note for note in notes if seu.UPSETS in note] == [
        seu.upset_note("qcrit_x1_low_one_fc"), seu.upset_note("qcrit_x2_high_zero_fc")]


def test_window_strikes_are_not_storage_upsets(cell):
    own, reference = counted(cell)
    charges = all_cases(own, None) | all_cases(reference, 40e-15)
    charges["qcrit_x1_window_one_fc"] = 5e-15
    out, _, _ = bench.figures(results_of(charges), [own, reference])
    assert out[seu.UPSETS] == 0 and out["qcrit_fc"] == pytest.approx(5)


def test_no_storage_upsets_without_the_data_key(cell):
    own, reference = targets(cell)
    charges = all_cases(own, 30e-15) | all_cases(reference, 40e-15)
    out, notes, _ = bench.figures(results_of(charges), [own, reference])
    assert seu.UPSETS not in out and not any(seu.UPSETS in note for note in notes)


def test_no_storage_upsets_when_a_job_failed(cell):
    own, reference = counted(cell)
    charges = all_cases(own, 30e-15) | all_cases(reference, 40e-15)
    del charges["qcrit_x2_low_one_fc"]
    out, _, _ = bench.figures(results_of(charges), [own, reference])
    assert seu.UPSETS not in out


# ---------------------------------------------------------------------------
# D opposite and the window nets
# ---------------------------------------------------------------------------

FULL = bench.char.ramp(bench.SLEW)


def opposite(nodes=("X1", "X2"), window=("X1",), nets=("CLKD", "CLKB")):
    return seu.Nodes(nodes, window, "opposite", nets)


def logged(folder):
    return (folder / "session.txt").read_text()


def d_line(text):
    return next(line for line in text.splitlines() if line.startswith("alter @vd[pwl]"))


@pytest.mark.parametrize("value", [0, 1])
def test_opposite_d_in_the_deck(value, cell, tt, fake_ngspice, tmp_path):
    """The stand-in ngspice answers no measurement, so each job stops after
    its run with no strike, whose commands are in the session log."""
    target = bench.Target(cell, tt.netlist, opposite(), "")
    for phase in ("high", "low"):
        with pytest.raises(spice.SpiceError, match="no value of qsample"):
            bench.phase_job(target, tt, phase, value, tmp_path / phase, cellbench.Ledger())
    _, _, at, _ = bench.times("high")
    high = bench.char.pwl_text(bench.char.pwl(value, [(at - bench.FLIP, 1 - value)], FULL, tt.vdd))
    assert d_line(logged(tmp_path / "high")) == f"alter @vd[pwl] = [ {high} ]"
    assert d_line(logged(tmp_path / "low")) == f"alter @vd[pwl] = [ 0 {(1 - value) * tt.vdd:g} ]"
    assert len(high.split()) == 6


@pytest.mark.parametrize("value", [0, 1])
def test_stored_d_in_the_deck_by_default(value, cell, tt, fake_ngspice, tmp_path):
    target = bench.Target(cell, tt.netlist, seu.Nodes(("X1", "X2"), ("X1",)), "")
    for phase in ("high", "low"):
        with pytest.raises(spice.SpiceError):
            bench.phase_job(target, tt, phase, value, tmp_path / phase, cellbench.Ledger())
        assert d_line(logged(tmp_path / phase)) == f"alter @vd[pwl] = [ 0 {value * tt.vdd:g} ]"


@pytest.mark.parametrize("nets, opens, closes", [(None, "clki", "clkb"), (("CLKD", "X2"), "clkd", "x2")])
def test_window_nets_in_the_deck(nets, opens, closes, cell, tt, fake_ngspice, tmp_path):
    nodes = seu.Nodes(("X1", "X2"), ("X1",)) if nets is None else opposite(nets=nets)
    target = bench.Target(cell, tt.netlist, nodes, "")
    with pytest.raises(spice.SpiceError):
        bench.window_job(target, tt, 1, tmp_path / "window", cellbench.Ledger())
    text = logged(tmp_path / "window")
    assert f"meas tran topen when v({opens})=0.6 rise=1" in text
    assert f"meas tran tclose when v({closes})=0.6 fall=1" in text
    with pytest.raises(spice.SpiceError):
        bench.phase_job(target, tt, "high", 1, tmp_path / "high", cellbench.Ledger())
    assert f"meas tran tclose when v({closes})=0.6 fall=1" in logged(tmp_path / "high")


def test_window_net_that_is_struck_is_a_port_once(cell, tt):
    target = bench.Target(cell, tt.netlist, opposite(nodes=("X1", "CLKD"), nets=("CLKD", "CLKB")), "")
    text, nets = bench.exposed_text(target, target.nodes.window_nets)
    assert nets == ["x1", "clkd", "clkb"]
    assert text.splitlines()[0] == ".subckt ddff_1_seu Q CLK D VDD VSS x1 clkd clkb"


def test_missing_window_net_fails(cell, tt):
    with pytest.raises(cellbench.BenchError, match="ddff_1 has no net clkz"):
        bench.run(cell, tt, nodes=opposite(nets=("CLKZ", "CLKB")), reference=False)


def test_window_closes_before_d_changes():
    at = 1e-9
    data = (1, [(at - bench.FLIP, 0)])
    start = at - bench.FLIP - FULL / 2
    bench.check_closed(start - 1e-12, at, data, FULL)
    with pytest.raises(cellbench.BenchError, match="D starts to change at .* inside the window"):
        bench.check_closed(start + 1e-12, at, data, FULL)


def test_window_closes_before_the_strike():
    at = 1e-9
    bench.check_closed(at - 1e-12, at, (1, []), FULL)
    with pytest.raises(cellbench.BenchError, match="strike at 1000 ps is inside the window, which ends at 1001 ps"):
        bench.check_closed(at + 1e-12, at, (1, []), FULL)
    with pytest.raises(cellbench.BenchError, match="which ends never"):
        bench.check_closed(None, at, (1, []), FULL)


@pytest.mark.parametrize("measured, rail", [(0.0, 0), (0.299, 0), (0.901, 1), (1.2, 1)])
def test_net_with_no_level_is_struck_from_its_rail(cell, measured, rail):
    state = cell.states[(1, 1)]
    assert bench.settled_level(cell, state, "CLKD", 1, measured, 1.2, "high") == rail


@pytest.mark.parametrize("measured", [0.301, 0.6, 0.899])
def test_net_with_no_level_between_the_rails_fails(cell, measured):
    with pytest.raises(cellbench.BenchError, match="CLKD is at .* near neither rail"):
        bench.settled_level(cell, cell.states[(1, 1)], "CLKD", 1, measured, 1.2, "high")


@pytest.mark.parametrize("measured, passes", [(0.299, True), (0.301, False)])
def test_node_with_a_level_keeps_its_check(cell, measured, passes):
    state = cell.states[(1, 1)]
    if passes:
        assert bench.settled_level(cell, state, "X1", 1, measured, 1.2, "high") == 0
    else:
        with pytest.raises(cellbench.BenchError, match="X1 is at 0.301 V .* not at its level 0"):
            bench.settled_level(cell, state, "X1", 1, measured, 1.2, "high")


# ---------------------------------------------------------------------------
# Late D and the late nets
# ---------------------------------------------------------------------------

FALLS  = 0.3002e-9     # s, late_after fall answered by the stand-in
CLOSES = 0.6e-9        # s, close of the window
CHANGE = FALLS + FULL / 2


def late_nodes():
    return seu.Nodes(("X1", "X2"), ("X1",), "opposite", ("CLKI", "CLKB"), late=("CLKD", "CLKB"),
                     late_after="CLKD")


class StandIn:
    """spice.Session of the late job. The run with no strike gives the fall
    and the close, the run with the late D gives Q (quiet, a share of VDD)
    and the net levels, and a strike flips Q where its charge reaches the
    threshold of its net at its start time (None: no flip)."""

    def __init__(self, captured, falls=FALLS, closes=CLOSES, quiet=None, levels=None, thresholds=None):
        self.captured, self.falls, self.closes = captured, falls, closes
        self.quiet = captured if quiet is None else quiet
        self.levels = levels or {}
        self.thresholds = thresholds or {}
        self.texts, self.strikes = [], []

    def __call__(self, folder, deck):
        self.runs = 0
        return self

    def command(self, text):
        return ""

    def measure(self, text, names, may_fail=()):
        self.runs += 1
        self.texts.append(text)
        vdd = 1.2
        if "tafter" in names:
            return {"qsample": self.captured * vdd, "tafter": self.falls, "tclose": self.closes}
        if len(names) > 1:
            levels = {name: self.levels.get(name.split("_")[1], 0) * vdd for name in names[1:]}
            return {"qsample": self.quiet * vdd} | levels
        for net, points in re.findall(r"alter @i(\w+)\[pwl\] = \[ ([^]]*) \]", text):
            if points == "0 0 1 0":
                continue
            values = [float(word) for word in points.split()]
            pairs = list(zip(values[::2], values[1::2]))
            charge = sum((b[0] - a[0]) * (a[1] + b[1]) / 2 for a, b in zip(pairs, pairs[1:]))
            self.strikes.append((net, charge, pairs[1][0]))
            threshold = self.thresholds.get(net, lambda moment: None)(pairs[1][0])
            flipped = threshold is not None and abs(charge) >= threshold
            return {"qsample": (1 - self.captured if flipped else self.captured) * vdd}
        raise AssertionError(f"no strike in {text!r}")

    def close(self):
        return 0.0


def late_run(cell, tt, monkeypatch, tmp_path, value=1, **answers):
    stand_in = StandIn(1 - value, **answers)
    monkeypatch.setattr(bench.spice, "Session", stand_in)
    target = bench.Target(cell, tt.netlist, late_nodes(), "")
    return bench.late_job(target, tt, value, tmp_path, cellbench.Ledger()), stand_in


def moments(closes=CLOSES):
    return [CHANGE + share * (closes - CHANGE) for share in seu.SHARES]


@pytest.mark.parametrize("value", [0, 1])
def test_late_d_in_the_deck(value, cell, tt, monkeypatch, tmp_path):
    result, stand_in = late_run(cell, tt, monkeypatch, tmp_path, value)
    captured = 1 - value
    assert d_line(stand_in.texts[0]) == f"alter @vd[pwl] = [ 0 {captured * tt.vdd:g} ]"
    late = bench.char.pwl_text(bench.char.pwl(captured, [(FALLS + FULL / 2, value)], FULL, tt.vdd))
    assert late.split()[2] == f"{FALLS:g}"
    assert all(d_line(text) == f"alter @vd[pwl] = [ {late} ]" for text in stand_in.texts[1:])
    assert sorted({moment for _, _, moment in stand_in.strikes}) == pytest.approx(moments())
    assert all(charge is None for charge in (found.charge for found in result["charges"].values()))
    assert result["runs"] == 2 + 2 * len(seu.SHARES) and result["late"] == {}


def test_late_strike_follows_the_rail_of_each_net(cell, tt, monkeypatch, tmp_path):
    _, stand_in = late_run(cell, tt, monkeypatch, tmp_path, levels={"clkd": 0.61, "clkb": 0.39})
    assert {net for net, charge, _ in stand_in.strikes if charge > 0} == {"clkd"}
    assert {net for net, charge, _ in stand_in.strikes if charge < 0} == {"clkb"}


@pytest.mark.parametrize("level", [0.41, 0.5, 0.59])
def test_late_net_between_the_rails_fails(level, cell, tt, monkeypatch, tmp_path):
    with pytest.raises(cellbench.BenchError, match="CLKB is at .* at the late strike at .* near neither rail"):
        late_run(cell, tt, monkeypatch, tmp_path, levels={"clkb": level})


def test_quiet_run_that_takes_the_late_d_fails(cell, tt, monkeypatch, tmp_path):
    with pytest.raises(cellbench.BenchError, match="ddff_1 took the late D with no strike: D changes at 316 ps, "
                                                    "after the CLKD fall at 300 ps, over a captured zero"):
        late_run(cell, tt, monkeypatch, tmp_path, quiet=1)


@pytest.mark.parametrize("closes, passes", [(CHANGE + 1e-12, True), (CHANGE - 1e-12, False), (None, False)])
def test_late_window_ends_after_the_d_change(closes, passes, cell, tt, monkeypatch, tmp_path):
    if passes:
        late_run(cell, tt, monkeypatch, tmp_path, closes=closes)
    else:
        with pytest.raises(cellbench.BenchError, match="no late window: D changes at 316 ps, after the CLKD "
                                                        "fall, and CLKB falls"):
            late_run(cell, tt, monkeypatch, tmp_path, closes=closes)


def test_late_net_that_does_not_fall_fails(cell, tt, monkeypatch, tmp_path):
    with pytest.raises(cellbench.BenchError, match="CLKD does not fall in CLK high"):
        late_run(cell, tt, monkeypatch, tmp_path, falls=None)


@pytest.mark.parametrize("swap", [False, True])
def test_late_charge_is_the_least_over_the_times(swap, cell, tt, monkeypatch, tmp_path):
    first, last = moments()[0], moments()[-1]
    low, high = (first, last)[::-1 if swap else 1]

    def threshold(moment):
        if moment == pytest.approx(low):
            return 20e-15
        return 80e-15 if moment == pytest.approx(high) else None

    result, _ = late_run(cell, tt, monkeypatch, tmp_path, thresholds={"clkb": threshold})
    found = result["charges"]["qcrit_clkb_late_one_fc"].charge
    assert 20e-15 <= found <= 20e-15 * seu.RATIO
    share = seu.SHARES[-1 if swap else 0]
    assert result["late"] == {"qcrit_clkb_late_one_fc": (share, pytest.approx(low - FALLS))}
    assert result["charges"]["qcrit_clkd_late_one_fc"].charge is None


@pytest.mark.parametrize("mode", ["silent", "garbled", "nan"])
def test_late_job_fails_on_broken_output(mode, cell, tt, fake_ngspice, tmp_path):
    fake_ngspice.setenv("FAKE_NGSPICE", mode)
    target = bench.Target(cell, tt.netlist, late_nodes(), "")
    with pytest.raises(cellbench.FAILURES):
        bench.late_job(target, tt, 1, tmp_path / "late", cellbench.Ledger())


def late_targets(cell):
    """counted() with late nets."""
    nodes = seu.Nodes(("X1", "X2"), ("X1",), "opposite", late=("CLKB", "CLKD"), late_after="CLKB")
    return [bench.Target(cell, pathlib.Path("cell.spice"), nodes, ""), targets(cell)[1]]


@pytest.mark.parametrize("swap", [False, True])
def test_storage_upsets_count_a_late_case_just_below_the_top(cell, swap):
    own, reference = late_targets(cell)
    charges = all_cases(own, None) | all_cases(reference, 40e-15)
    upset, held = ("qcrit_clkb_late_one_fc", "qcrit_clkd_late_zero_fc")[::-1 if swap else 1]
    charges[upset] = 199e-15
    out, notes, errors = bench.figures(results_of(charges), [own, reference])
    assert errors == []
    assert out[seu.UPSETS] == 1 and out[upset] == pytest.approx(199)
    assert seu.upset_note(upset) in notes
    assert seu.upset_note(held) not in notes and seu.no_upset_note(held) in notes


def test_late_cases_that_hold_at_the_top_are_not_counted(cell):
    own, reference = late_targets(cell)
    charges = all_cases(own, None) | all_cases(reference, 40e-15)
    out, notes, _ = bench.figures(results_of(charges), [own, reference])
    assert out[seu.UPSETS] == 0 and not any(seu.UPSETS in note for note in notes)
    assert [name for name in out if "_late_" in name] == [
        "qcrit_clkb_late_zero_fc", "qcrit_clkb_late_one_fc", "qcrit_clkd_late_zero_fc", "qcrit_clkd_late_one_fc"]


def test_no_storage_upsets_when_a_late_job_failed(cell):
    own, reference = late_targets(cell)
    charges = all_cases(own, None) | all_cases(reference, 40e-15)
    del charges["qcrit_clkd_late_one_fc"]
    out, _, _ = bench.figures(results_of(charges), [own, reference])
    assert seu.UPSETS not in out and "qcrit_fc" not in out


def test_late_note_names_the_strike_time(cell):
    own, reference = late_targets(cell)
    charges = all_cases(own, None) | all_cases(reference, 40e-15)
    charges["qcrit_clkb_late_one_fc"] = 9e-15
    results = results_of(charges)
    results["all"]["late"] = {"qcrit_clkb_late_one_fc": (0.05, 32.5e-12)}
    out, notes, _ = bench.figures(results, [own, reference])
    assert "qcrit_clkb_late_one_fc is least at 0.05 of the late window, 32.5 ps after the CLKB fall" in notes
    assert out["qcrit_fc"] == pytest.approx(9)


def test_late_nets_missing_from_the_netlist_fail(cell, tt):
    nodes = seu.Nodes(("X1",), (), "opposite", late=("CLKB", "CLKZ"), late_after="CLKB")
    with pytest.raises(cellbench.BenchError, match="ddff_1 has no net clkz"):
        bench.run(cell, tt, nodes=nodes, reference=False)


# ---------------------------------------------------------------------------
# Strike
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("charge", [3e-15, -3e-15])
def test_strike_area_is_the_charge(charge):
    points = seu.strike_points(charge, 1e-9)
    area = sum((b[0] - a[0]) * (a[1] + b[1]) / 2 for a, b in zip(points, points[1:]))
    assert area == pytest.approx(charge, rel=1e-9)
    peak = max(points, key=lambda point: abs(point[1]))
    rise, fall = seu.RISE, seu.FALL
    assert peak[0] - 1e-9 == pytest.approx(rise * fall / (fall - rise) * math.log(fall / rise), rel=0.2)
    assert points[0] == (0.0, 0.0) and points[-1][1] == 0.0


def test_strike_on_a_capacitor(tt):
    """5 fC leaving a 10 fF capacitor at 1.2 V leaves 0.7 V, and 5 fC
    entering it leaves 1.7 V: the bench's source, direction and charge."""
    deck = "\n".join(["strike on a capacitor", f".include {tt.header}", "VTOP top 0 1.2",
                      "R1 top n 1e12", "C1 n 0 10f", "I1 n 0 PWL(0 0 1 0)", ".ic v(n)=1.2", ".end", ""])
    levels = {}
    with cellbench.Ledger().open(spice.Session(RUNS / "capacitor", deck)) as session:
        for charge in (5e-15, -5e-15):
            points = bench.char.pwl_text(seu.strike_points(charge, 0.1e-9))
            levels[charge] = session.measure(f"alter @i1[pwl] = [ {points} ]\ntran 25p 1n\n"
                                             "meas tran end find v(n) at=0.99n", ["end"])["end"]
    assert levels[5e-15] == pytest.approx(0.7, abs=2e-3)
    assert levels[-5e-15] == pytest.approx(1.7, abs=2e-3)


# ---------------------------------------------------------------------------
# Nodes
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["ddff_1", "ddff_slp_1"])
def test_seu_nodes_are_in_the_extracted_netlists(name, tmp_path):
    corner = cellbench.local("tt", tmp_path, name)
    found = bench.targets_of(cellbench.load_cell(name), corner)
    assert found[0].nodes == seu.Nodes(("X1", "X1B", "X2", "QB", "Q"), ("X1", "X1B"))
    assert found[1].nodes.nodes == bench.REFERENCE_NODES


def test_missing_node_fails(cell, tt):
    with pytest.raises(cellbench.BenchError, match="ddff_1 has no net x9"):
        bench.run(cell, tt, nodes=seu.Nodes(("X1", "X9")))


def test_missing_reference_node_fails(monkeypatch):
    monkeypatch.setattr(bench, "REFERENCE_NODES", ("net5", "net99"))
    with pytest.raises(cellbench.BenchError, match="sg13g2_dfrbpq_1 has no net net99"):
        bench.reference_target()


def test_missing_node_fails_the_command(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(bench.seu, "load_nodes", lambda name: seu.Nodes(("X1", "X9")))
    assert bench.main(["--corner", "tt", "--folder", str(tmp_path)]) == 1
    out = capsys.readouterr()
    assert out.out == "" and "ddff_1_seu: ddff_1 has no net x9" in out.err


SEU_TABLES = {
    "none":   ("", "no \\[seu\\] nodes"),
    "window": ('[seu]\nnodes = ["X1"]\nwindow = ["X1B"]\n', "window nodes X1B are not in nodes"),
    "twice":  ('[seu]\nnodes = ["X1", "x1"]\n', "names a node twice"),
    "name":   ('[seu]\nnodes = ["X1", "1X"]\n', "is not a net name"),
}


WINDOWED = '[seu]\nnodes = ["X1", "P"]\nwindow = ["X1"]\n'
LATE_TABLE = '[seu]\nnodes = ["X1"]\ndata = "opposite"\n'

SEU_KEYS = {
    "data":         (WINDOWED + 'data = "oposite"\n', "[seu] data is 'oposite', not one of stored opposite"),
    "data_number":  (WINDOWED + "data = 1\n", "[seu] data is 1"),
    "misspelt":     (WINDOWED + 'window_net = ["CLKD", "P"]\n', "unknown [seu] keys window_net"),
    "one_net":      (WINDOWED + 'window_nets = ["CLKD"]\n', "window_nets ['CLKD'] is not two net names"),
    "three_nets":   (WINDOWED + 'window_nets = ["CLKD", "P", "PB"]\n', "is not two net names"),
    "same_net":     (WINDOWED + 'window_nets = ["P", "p"]\n', "window_nets ['P', 'p'] is not two net names"),
    "text_nets":    (WINDOWED + 'window_nets = "CLKD P"\n', "window_nets 'CLKD P' is not two net names"),
    "bad_net":      (WINDOWED + 'window_nets = ["CLKD", "1P"]\n', "is not two net names"),
    "no_window":    ('[seu]\nnodes = ["X1"]\nwindow_nets = ["CLKD", "P"]\n',
                     "window_nets is given, but no window nodes"),
    "shares_past":  (WINDOWED + "window_shares = [0.5, 1.001]\n", "window_shares [0.5, 1.001] is not a rising"),
    "shares_below": (WINDOWED + "window_shares = [-0.001, 0.5]\n", "is not a rising list"),
    "shares_order": (WINDOWED + "window_shares = [0.5, 0.25]\n", "is not a rising list"),
    "shares_twice": (WINDOWED + "window_shares = [0.25, 0.25]\n", "is not a rising list"),
    "shares_none":  (WINDOWED + "window_shares = []\n", "is not a rising list"),
    "shares_text":  (WINDOWED + 'window_shares = ["0.5"]\n', "is not a rising list"),
    "high_past":    (WINDOWED + "high_ns = 10.001\n", "high_ns 10.001 is not a time above 0"),
    "high_zero":    (WINDOWED + "high_ns = 0\n", "high_ns 0 is not a time above 0"),
    "high_text":    (WINDOWED + 'high_ns = "2.5"\n', "high_ns '2.5' is not a time"),
    "low_past":     (WINDOWED + "low_ns = 10.001\n", "low_ns 10.001 is not a time above 0"),
    "low_zero":     (WINDOWED + "low_ns = 0\n", "low_ns 0 is not a time above 0"),
    "late_text":    (LATE_TABLE + 'late = "CLKB"\nlate_after = "CLKB"\n', "nodes, window and late must be lists"),
    "late_bad":     (LATE_TABLE + 'late = ["CLKB", "1B"]\nlate_after = "CLKB"\n', "node '1B' is not a net name"),
    "late_twice":   (LATE_TABLE + 'late = ["CLKB", "clkb"]\nlate_after = "CLKB"\n', "late names a net twice"),
    "late_empty":   (LATE_TABLE + "late = []\n", "[seu] late is empty"),
    "no_after":     (LATE_TABLE + 'late = ["CLKB"]\n', "late_after None is not the net after whose fall D changes"),
    "after_list":   (LATE_TABLE + 'late = ["CLKB"]\nlate_after = ["CLKB"]\n', "late_after ['CLKB'] is not the net"),
    "after_bad":    (LATE_TABLE + 'late = ["CLKB"]\nlate_after = "2B"\n', "late_after '2B' is not the net"),
    "after_alone":  (LATE_TABLE + 'late_after = "CLKB"\n', "late_after is given, but no late nets"),
    "late_net":     (LATE_TABLE + 'late = ["CLKB"]\nlate_net = "CLKB"\n', "unknown [seu] keys late_net"),
}


@pytest.mark.parametrize("case", SEU_KEYS)
def test_seu_key_that_cannot_be_used(case, tmp_path):
    text, words = SEU_KEYS[case]
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "cell.toml").write_text(f'cell = "cell"\nports = ["Q"]\n{text}')
    with pytest.raises(seu.SeuError, match=re.escape(words)):
        seu.load_nodes("cell", tmp_path)


def test_seu_keys_of_the_dice_table(tmp_path):
    (tmp_path / "cells").mkdir()
    shutil.copy(CASES / "dice_table.txt", tmp_path / "cells" / "dice_ddff_1.toml")
    nodes = seu.load_nodes("dice_ddff_1", tmp_path)
    assert nodes.opposite and nodes.counted
    assert nodes.window_nets == ("CLKD", "P")
    assert nodes.shares == (0, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.4, 0.5, 0.75)


def test_late_nets_without_window_nodes(tmp_path):
    (tmp_path / "cells").mkdir()
    text = ('late = ["CLKB", "CLKD"]\nlate_after = "CLKB"\nwindow_nets = ["CLKDA", "PLA"]\n'
            "window_shares = [0, 1]\n")
    (tmp_path / "cells" / "cell.toml").write_text(f'cell = "cell"\nports = ["Q"]\n{LATE_TABLE}{text}')
    nodes = seu.load_nodes("cell", tmp_path)
    assert nodes.late == ("CLKB", "CLKD") and nodes.late_after == "CLKB" and nodes.window == ()
    assert nodes.window_nets == ("CLKDA", "PLA") and nodes.shares == (0.0, 1.0)
    assert seu.storage_names(nodes)[-4:] == ["qcrit_clkb_late_zero_fc", "qcrit_clkb_late_one_fc",
                                             "qcrit_clkd_late_zero_fc", "qcrit_clkd_late_one_fc"]


@pytest.mark.parametrize("text, data, shares", [
    ('data = "stored"\nwindow_shares = [0, 1]\n', "stored", (0.0, 1.0)),
    ("", None, seu.SHARES),
])
def test_seu_keys_at_their_limits(text, data, shares, tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "cell.toml").write_text(f'cell = "cell"\nports = ["Q"]\n{WINDOWED}{text}')
    nodes = seu.load_nodes("cell", tmp_path)
    assert nodes.data == data and nodes.shares == shares and nodes.window_nets == ("CLKI", "CLKB")
    assert nodes.counted == (data is not None) and not nodes.opposite


@pytest.mark.parametrize("case", SEU_TABLES)
def test_seu_table_that_cannot_be_used(case, tmp_path):
    text, words = SEU_TABLES[case]
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "cell.toml").write_text(f'cell = "cell"\nports = ["Q"]\n{text}')
    with pytest.raises(seu.SeuError, match=words):
        seu.load_nodes("cell", tmp_path)


# ---------------------------------------------------------------------------
# Broken ngspice output
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("mode", ["silent", "garbled", "nan", "exit"])
def test_bench_fails_on_broken_output(mode, fake_ngspice, tmp_path, capsys):
    fake_ngspice.setenv("FAKE_NGSPICE", mode)
    status = bench.main(["--corner", "tt", "--folder", str(tmp_path / "runs")])
    out = capsys.readouterr()
    assert status == 1
    assert "ddff_1_seu: cell_low_one: " in out.err
    assert [line.split()[0] for line in out.out.splitlines()] == ["core_seconds"]


def test_signoff_run_fails_on_broken_output(fake_ngspice, tmp_path, capsys):
    environ = {"SIGNOFF_CORNER": "ss", "SIGNOFF_PROCESS": "ss", "SIGNOFF_VDD": "1.08", "SIGNOFF_TEMP": "125",
               "SIGNOFF_HEADER": str(ROOT / "tests" / "cases" / "benches" / "header_signoff_ss.spice"),
               "SIGNOFF_NETLIST": str(ROOT / "build" / "extracted" / "ddff_1.spice"),
               "SIGNOFF_DIR": str(tmp_path)}
    for key, value in environ.items():
        fake_ngspice.setenv(key, value)
    fake_ngspice.setenv("FAKE_NGSPICE", "garbled")
    assert bench.main([]) == 1
    assert "qcrit" not in capsys.readouterr().out


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

@pytest.fixture
def project(tmp_path):
    """A project root with the cell source of ddff_1 and the good logs."""
    (tmp_path / "cells").mkdir()
    shutil.copy(ROOT / "cells" / "ddff_1.toml", tmp_path / "cells")
    for corner in seu.CORNERS:
        place(tmp_path, corner, f"good_{corner}.txt")
        place(tmp_path, corner, "hardening_ddff_1.txt", kind="hardening")
    return tmp_path


@pytest.fixture
def dice(tmp_path):
    """A project root with the tables of dice_ddff_1 and its logs at tt."""
    (tmp_path / "cells").mkdir()
    shutil.copy(CASES / "dice_table.txt", tmp_path / "cells" / "dice_ddff_1.toml")
    place(tmp_path, "tt", "dice_tt.txt", "dice_ddff_1")
    place(tmp_path, "tt", "hardening_dice.txt", "dice_ddff_1", "hardening")
    return tmp_path


def place(root, corner, case, cell="ddff_1", kind="seu"):
    path = seu.log_path(cell, corner, root, kind)
    path.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / case, path)


def edit(root, changes, cell="dice_ddff_1", kind="seu", corner="tt"):
    """Replaces text of a placed log; each old text must be there."""
    path = seu.log_path(cell, corner, root, kind)
    text = path.read_text()
    for old, new in changes:
        assert old in text, old
        text = text.replace(old, new)
    path.write_text(text)


def dice_report(root, capsys):
    status = seu.main(["dice_ddff_1", "--corner", "tt"], root=root)
    err = capsys.readouterr().err
    if status == 0:
        return (root / "build" / "seu" / "dice_ddff_1.txt").read_text(), err
    assert not (root / "build" / "seu" / "dice_ddff_1.txt").exists()
    return None, err


def test_report_of_good_logs(project, capsys):
    assert seu.main(["ddff_1"], root=project) == 0
    assert capsys.readouterr().out == "build/seu/ddff_1.txt\n"
    text = (project / "build" / "seu" / "ddff_1.txt").read_text()
    assert "   X2       low      one           2.51      2.28\n" in text
    assert "   X1       low      one          > 200     > 200\n" in text
    assert "   net6     high     zero          9.05      7.14\n" in text
    assert "   Ratio" in text and "0.277" in text and "0.319" in text
    assert "X2 low one" in text and "net6 high zero" in text
    assert "5. Pair spacing\n\n   ddff_1 lists no sensitive pair in its [hardening] table" in text
    assert "Written by scstick seu" in text and "Storage upsets" not in text
    assert "(CLKI rise to CLKB fall)" in text


def test_report_fails_on_a_missing_log(project, capsys):
    seu.log_path("ddff_1", "ss", project).unlink()
    assert seu.main(["ddff_1"], root=project) == 1
    assert "ddff_1_seu/ss/command.log: no output of the bench ddff_1_seu" in capsys.readouterr().err
    assert not (project / "build" / "seu" / "ddff_1.txt").exists()


@pytest.mark.parametrize("case, words", [
    ("garbled_value.txt", "qcrit_x2_low_one_fc is not a number: '2.50.651'"),
    ("error_line.txt", "the bench printed an error or an unknown note: 'cell_low_one: "),
    ("truncated.txt", "incomplete bench output"),
    ("wrong_least.txt", "qcrit_fc = 5 is not the least of its nodes, qcrit_x2_low_one_fc = 2.50651"),
    ("unknown_node.txt", "figures of no node in the [seu] table of ddff_1: qcrit_x9_low_one_fc"),
])
def test_report_fails_on_a_garbled_log(case, words, project, capsys):
    place(project, "tt", case)
    assert seu.main(["ddff_1"], root=project) == 1
    assert words in capsys.readouterr().err or pytest.fail(words)
    assert not (project / "build" / "seu" / "ddff_1.txt").exists()


def test_report_fails_on_an_empty_log(project, capsys):
    seu.log_path("ddff_1", "tt", project).write_text("")
    assert seu.main(["ddff_1"], root=project) == 1
    assert "empty output of the bench ddff_1_seu" in capsys.readouterr().err


def test_report_fails_on_a_missing_hardening_log(project, capsys):
    seu.log_path("ddff_1", "ss", project, "hardening").unlink()
    assert seu.main(["ddff_1"], root=project) == 1
    assert "ddff_1_hardening/ss/command.log: no output of the bench ddff_1_hardening" in capsys.readouterr().err
    assert not (project / "build" / "seu" / "ddff_1.txt").exists()


def test_report_fails_on_storage_upsets_of_a_cell_without_the_key(project, capsys):
    edit(project, [("runs = ", "storage_upsets_200fc = 0\nruns = ")], "ddff_1")
    assert seu.main(["ddff_1"], root=project) == 1
    assert "figures of no node in the [seu] table of ddff_1: storage_upsets_200fc" in capsys.readouterr().err


# ---------------------------------------------------------------------------
# Report of dice_ddff_1: storage upsets, write window and pair spacing
# ---------------------------------------------------------------------------

def test_report_of_dice(dice, capsys):
    text, _ = dice_report(dice, capsys)
    assert re.search(r"\n   Storage upsets at 200 fC +0\n", text)
    assert "D is at the value opposite to the stored one at every strike" in text
    assert "struck at 10 times of the window (CLKD rise to P fall)" in text
    assert "as a share of the window (CLKD rise to P fall) and in ps after the CLKD rise." in text
    assert "   N0/n N3/p                   2.14\n" in text
    assert "   N1 N3                       2.38\n" in text
    assert "   Least                       2.14\n" in text
    assert "build/signoff/scstick/spec/dice_ddff_1_hardening/tt/command.log" in text
    assert "upset at 200 fC." not in text


def test_report_lists_the_storage_upsets(dice, capsys):
    edit(dice, [("qcrit_clki_low_one_fc = 200", "qcrit_clki_low_one_fc = 150"),
                ("qcrit_p_high_zero_fc = 200", "qcrit_p_high_zero_fc = 199"),
                ("dice_ddff_1_seu: qcrit_clki_low_one_fc did not upset at 200 fC and is printed as 200",
                 "dice_ddff_1_seu: " + seu.upset_note("qcrit_clki_low_one_fc")),
                ("dice_ddff_1_seu: qcrit_p_high_zero_fc did not upset at 200 fC and is printed as 200",
                 "dice_ddff_1_seu: " + seu.upset_note("qcrit_p_high_zero_fc")),
                ("storage_upsets_200fc = 0", "storage_upsets_200fc = 2")])
    text, _ = dice_report(dice, capsys)
    assert re.search(r"\n   Storage upsets at 200 fC +2\n", text)
    assert "   tt      CLKI low one\n" in text and "   tt      P high zero\n" in text


@pytest.mark.parametrize("changes, words", [
    ([("storage_upsets_200fc = 0", "storage_upsets_200fc = 1")],
     "storage_upsets_200fc = 1, but 0 CLK-high and CLK-low figures are below 200 fC"),
    ([("storage_upsets_200fc = 0\n", "")], "incomplete bench output, no storage_upsets_200fc"),
    ([("storage_upsets_200fc = 0\n",
       "storage_upsets_200fc = 0\ndice_ddff_1_seu: " + seu.upset_note("qcrit_q_low_one_fc") + "\n")],
     "the cases noted as counted in storage_upsets_200fc are not those that upset"),
    ([("after the CLKD rise", "after the CLKI rise")], "is not timed from the CLKD rise"),
    ([("is least at 0.15 of", "is least at 0.125 of")], "at a strike time that window_shares does not list"),
])
def test_report_fails_on_a_wrong_dice_log(changes, words, dice, capsys):
    edit(dice, changes)
    text, err = dice_report(dice, capsys)
    assert text is None and words in err


@pytest.fixture
def late(tmp_path):
    """A project root with the tables of dice_ddff_1 with late nets and
    its logs at tt and ss."""
    (tmp_path / "cells").mkdir()
    shutil.copy(CASES / "dice_late_table.txt", tmp_path / "cells" / "dice_ddff_1.toml")
    for corner in seu.CORNERS:
        place(tmp_path, corner, f"dice_late_{corner}.txt", "dice_ddff_1")
        place(tmp_path, corner, "hardening_dice.txt", "dice_ddff_1", "hardening")
    return tmp_path


def late_report(root, capsys):
    status = seu.main(["dice_ddff_1"], root=root)
    err = capsys.readouterr().err
    if status == 0:
        return (root / "build" / "seu" / "dice_ddff_1.txt").read_text(), err
    assert not (root / "build" / "seu" / "dice_ddff_1.txt").exists()
    return None, err


def test_report_of_late_cases(late, capsys):
    text, _ = late_report(late, capsys)
    assert "   CLKB     late     one           15.1       8.4\n" in text
    assert "   CLKD     late     one          > 200      9.33\n" in text
    assert "   CLKN     late     zero         > 200     > 200\n" in text
    assert re.search(r"\n   Storage upsets at 200 fC +1 +2\n", text)
    assert "   The CLK-high, CLK-low and late cases below upset at 200 fC.\n" in text
    assert "   tt      CLKB late one\n   ss      CLKD late one\n   ss      CLKB late one\n" in text
    assert "   CLKB late one         tt               0      15.5\n" in text
    words = " ".join(text.split())
    assert ("D starts to go back to the stored value at the CLKB fall, and CLKN, CLKI, CLKC, CLKD, CLKB, "
            "CLKDA, CLKDB are struck at 10 times from the 50 % point of D to the PLA fall.") in words
    assert "as a share of the late window (D change to PLA fall) and in ps after the CLKB fall." in words
    assert all(len(line) <= 79 for line in text.splitlines() if "late" in line)


@pytest.mark.parametrize("changes, words", [
    ([("15.5 ps after the CLKB fall", "15.5 ps after the CLKD fall")],
     "the late window of qcrit_clkb_late_one_fc is not timed from the CLKB fall"),
    ([("least at 0 of the late window", "least at 0.125 of the late window")],
     "qcrit_clkb_late_one_fc is least at a late strike time that window_shares does not list"),
    ([("storage_upsets_200fc = 1", "storage_upsets_200fc = 2")],
     "storage_upsets_200fc = 2, but 1 CLK-high, CLK-low and late figures are below 200 fC"),
    ([("dice_ddff_1_seu: qcrit_clkb_late_one_fc upset at 200 fC and is counted in storage_upsets_200fc\n", "")],
     "the cases noted as counted in storage_upsets_200fc are not those that upset"),
    ([("qcrit_clkn_late_zero_fc = 200\n", "")], "incomplete bench output, no qcrit_clkn_late_zero_fc"),
    ([("qcrit_clkb_late_one_fc = 15.1076", "qcrit_clkb_late_one_fc = 15.10.76")],
     "qcrit_clkb_late_one_fc is not a number: '15.10.76'"),
    ([("qcrit_clkb_late_one_fc = 15.1076", "qcrit_clkb_late_one_fc = 4.78")],
     "qcrit_fc = 4.7811 is not the least of its nodes, qcrit_clkb_late_one_fc = 4.78"),
    ([("dice_ddff_1_seu: qcrit_clkb_late_one_fc is least at 0 of the late window",
       "dice_ddff_1_seu: qcrit_clkb_late_one_fc is least at 0 of the late windows")],
     "the bench printed an error or an unknown note"),
])
def test_report_fails_on_a_wrong_late_log(changes, words, late, capsys):
    edit(late, changes)
    text, err = late_report(late, capsys)
    assert text is None and words in err


def test_report_fails_on_late_figures_of_a_table_without_late_nets(late, capsys):
    table = late / "cells" / "dice_ddff_1.toml"
    table.write_text(table.read_text().replace('late          = ["CLKN", "CLKI", "CLKC", "CLKD", "CLKB", "CLKDA", '
                                               '"CLKDB"]\nlate_after    = "CLKB"\n', ""))
    text, err = late_report(late, capsys)
    assert text is None and "figures of no node in the [seu] table of dice_ddff_1: qcrit_clkn_late_zero_fc" in err


def test_report_fails_on_a_pair_without_its_spacing(dice, capsys):
    edit(dice, [("spacing_N0_n_N3_p_um = 2.14\n", "")], kind="hardening")
    text, err = dice_report(dice, capsys)
    assert text is None and "no spacing of the pairs spacing_N0_n_N3_p_um" in err


def test_report_fails_on_a_missing_dice_hardening_log(dice, capsys):
    seu.log_path("dice_ddff_1", "tt", dice, "hardening").unlink()
    text, err = dice_report(dice, capsys)
    assert text is None and "dice_ddff_1_hardening/tt/command.log: no output of the bench" in err


@pytest.mark.parametrize("changes, words", [
    ([("pairs = 6", "pairs = 5")], "the bench checked 5 pairs, and dice_ddff_1 lists 6"),
    ([("pairs = 6\n", "")], "the bench checked no pairs, and dice_ddff_1 lists 6"),
    ([("spacing_N1_N3_um = 2.38", "spacing_N1_N3_um = 2.3.8")], "spacing_N1_N3_um is not a number: '2.3.8'"),
    ([("spacing_N1_N3_um = 2.38", "spacing_N1_N3_um = 2.38\nspacing_N1_N3_um = 2.38")], "printed twice"),
    ([("pair_spacing_um = 2.14", "pair_spacing_um = 2.2")], "pair_spacing_um = 2.2 is not the least of the pairs"),
    ([("pair_spacing_um = 2.14\n", "")], "no pair_spacing_um"),
    ([("markers = 0\n", "markers = 0\nTraceback (most recent call last):\n")], "not a line of the bench"),
    ([("h1_markers = 0", "dice_ddff_1_hardening: run outside signoff, so no netlist was checked for the cell\n"
                         "h1_markers = 0")], None),
])
def test_report_reads_the_hardening_log(changes, words, dice, capsys):
    edit(dice, changes, kind="hardening")
    text, err = dice_report(dice, capsys)
    if words is None:
        assert text is not None
    else:
        assert text is None and words in err


# ---------------------------------------------------------------------------
# Second method: X2 with CLK low and a one stored, tt
# ---------------------------------------------------------------------------

def test_x2_critical_charge_against_a_hand_estimate(cell, tt):
    """The bench's critical charge of X2 (CLK low, a one stored) against
    the charge that takes X2 from its level before the strike down to the
    level at which the QB/Q latch flips. The trip level comes from a DC
    sweep of X2, held by a source from VDD down in 1 mV steps in the CLK-low
    state (Q falls through 90 % of VDD). The capacitance of X2 is the
    imaginary part of the source's admittance at 100 MHz at six levels over
    that swing, integrated. It holds the wiring capacitors of the extracted
    netlist (1.22 fF on X2) and the devices' gate and junction charge. The
    two agreed within 10 % when this was written; a factor of 1.25 is
    allowed, which a factor of two in either does not pass."""
    ledger = cellbench.Ledger()
    vdd = tt.vdd
    target = bench.Target(cell, tt.netlist, seu.Nodes(("X2",)), "")
    result = bench.phase_job(target, tt, "low", 1, RUNS / "x2_bench", ledger)
    critical = result["charges"]["qcrit_x2_low_one_fc"].charge
    start = result["levels"]["X2"]
    assert critical is not None and 0.9 * vdd < start <= vdd

    folder = RUNS / "x2_hand"
    folder.mkdir(parents=True, exist_ok=True)
    text = tt.netlist.read_text()
    (folder / "x2.spice").write_text("* ddff_1 with X2 as a port, written by tests/test_seu.py\n"
                                     + cellbench.expose(text, "ddff_1", ["x2"], "ddff_1_x2"))
    deck = "\n".join(["ddff_1 with X2 held", f".include {tt.header}", ".include x2.spice",
                      "VDD VDD 0 {vdd}", "VSS VSS 0 0", "VCLK CLK 0 0", "VD D 0 {vdd}",
                      f"VX2 x2 0 DC {start:.6g} AC 1", "XDUT Q CLK D VDD VSS x2 ddff_1_x2",
                      f"CL Q 0 {bench.LOAD * 1e-12:g}",
                      ".nodeset v(q)={vdd} v(xdut.qb)=0 v(xdut.x1)={vdd} v(xdut.x1b)=0", ".end", ""])
    with ledger.open(spice.Session(folder, deck)) as session:
        session.command(f"dc vx2 {start:.6g} 0 -1m\nwrdata sweep.txt v(q)")
        trip = None
        for line in (folder / "sweep.txt").read_text().splitlines():
            level, q = (float(word) for word in line.split())
            if q < 0.9 * vdd:
                trip = level
                break
        assert trip is not None and 0 < trip < start
        levels = [trip + (start - trip) * k / 5 for k in range(6)]
        capacitances = [session.measure(f"alter vx2 dc = {level:.6g}\nac lin 1 1e8 1e8\n"
                                        f"let cx = abs(imag(i(vx2))) / (2 * {math.pi} * 1e8)\nprint cx",
                                        ["cx"])["cx"] for level in levels]

    wiring = sum(float(line.split()[3]) for line in text.splitlines()
                 if line.startswith("Cw") and "x2" in line.split()[1:3])
    assert 0 < wiring < min(capacitances)
    estimate = sum((b - a) * (c_a + c_b) / 2 for a, b, c_a, c_b
                   in zip(levels, levels[1:], capacitances, capacitances[1:]))
    assert 1 / 1.25 < estimate / critical < 1.25


@pytest.mark.parametrize("phase, length, strike", [("high", None, 0.75e-9), ("high", 10, 5e-9),
                                                   ("low", None, 1e-9), ("low", 10, 5e-9)])
def test_clk_phase_of_a_table(phase, length, strike, tmp_path):
    (tmp_path / "cells").mkdir()
    text = "" if length is None else f"{phase}_ns = {length}\n"
    (tmp_path / "cells" / "cell.toml").write_text(f'cell = "cell"\nports = ["Q"]\n{WINDOWED}{text}')
    nodes = seu.load_nodes("cell", tmp_path)
    start, events, at, sample = bench.times(phase, nodes.high, nodes.low)
    assert start == (phase == "low") and at - events[0][0] == pytest.approx(strike)
    assert events[1][0] - events[0][0] == pytest.approx(2 * strike)
