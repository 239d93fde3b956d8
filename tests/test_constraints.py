# ---------------------------------------------------------------------------
# test_constraints.py      Liberty constraints re-simulated after a capture
# ---------------------------------------------------------------------------

import pathlib

import pytest

from scstick import cellbench, char
from scripts import load

ROOT  = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "constraints"

bench = load("benches/constraints/run_constraints.py", "run_constraints")


@pytest.fixture(scope="module")
def cell():
    return char.load_cell("ddff_1")


# ---------------------------------------------------------------------------
# Tolerance and comparison
# ---------------------------------------------------------------------------

def test_allowed_error_is_5_percent_or_2_ps():
    assert bench.allowed(100e-12) == pytest.approx(5e-12)
    assert bench.allowed(-100e-12) == pytest.approx(5e-12)
    assert bench.allowed(30e-12) == pytest.approx(2e-12)


@pytest.mark.parametrize("found, misses", [(105e-12, 0), (105.01e-12, 1), (95e-12, 0), (94.99e-12, 1)])
def test_entry_just_past_its_limit(found, misses):
    figures, notes = bench.compare({"setup_d_rise_18p6_18p6": 100e-12}, {"setup_d_rise_18p6_18p6_1": found})
    assert figures["misses"] == misses and len(notes) == misses


@pytest.mark.parametrize("order", [(1, 0), (0, 1)])
def test_width_takes_the_greater_captured_value(order):
    values = {1: 300e-12, 0: 250e-12}
    results = {f"width_high_18p6_18p6_{d}": values[d] for d in order}
    figures, _ = bench.compare({"width_high_18p6_18p6": 300e-12}, results)
    assert figures["width_high_18p6_18p6_ps"] == pytest.approx(300)
    assert figures["misses"] == 0


@pytest.mark.parametrize("order", [("high", "low"), ("low", "high")])
def test_hold_takes_the_worse_earlier_d_change(order):
    values = {"high": 74.9e-12, "low": 81.7e-12}
    results = {f"hold_d_rise_1263_18p6_{phase}": values[phase] for phase in order}
    figures, notes = bench.compare({"hold_d_rise_1263_18p6": 74.9e-12}, results)
    assert figures["hold_d_rise_1263_18p6_ps"] == pytest.approx(81.7)
    assert figures["hold_d_rise_1263_18p6_low_ps"] == pytest.approx(81.7)
    assert figures["hold_d_rise_1263_18p6_high_ps"] == pytest.approx(74.9)
    assert figures["misses"] == 1 and "+6.8 ps" in notes[0]


def test_entry_without_a_result_fails():
    with pytest.raises(cellbench.BenchError, match="nothing to choose from"):
        bench.compare({"setup_d_rise_18p6_18p6": 100e-12}, {"setup_d_fall_18p6_18p6_0": 100e-12})


def test_entry_names():
    assert bench.entry_name("setup", 1, 1.263, 0.0186) == "setup_d_rise_1263_18p6"
    assert bench.entry_name("width_high", None, 0.0186, 0.0186) == "width_high_18p6_18p6"


# ---------------------------------------------------------------------------
# Liberty entries
# ---------------------------------------------------------------------------

def test_liberty_entries(cell):
    text = (CASES / "ddff_1_tt.lib").read_text()
    assert bench.liberty_value(text, cell, "setup", 1, 0.0186, 0.0186) == pytest.approx(-85.1632e-12)
    assert bench.liberty_value(text, cell, "setup", 1, 1.263, 0.0186) == pytest.approx(362.35e-12)
    assert bench.liberty_value(text, cell, "setup", 1, 0.0186, 1.263) == pytest.approx(-163.361e-12)
    assert bench.liberty_value(text, cell, "width_high", None, 0.0186, 0.51636) == pytest.approx(116.061e-12)
    assert bench.liberty_value(text, cell, "hold", 1, 1.263, 0.0186) == pytest.approx(31.3526e-12)


def test_entry_off_the_grid_fails(cell):
    text = (CASES / "ddff_1_tt.lib").read_text()
    with pytest.raises(cellbench.BenchError, match="not both on the constraint grid"):
        bench.liberty_value(text, cell, "setup", 1, 0.0966, 0.0186)


def test_missing_cell_or_group_fails(cell):
    text = (CASES / "ddff_1_tt.lib").read_text()
    with pytest.raises(cellbench.BenchError, match="no cell ddff_1"):
        bench.liberty_value(text.replace("cell (ddff_1)", "cell (nocell)"), cell, "setup", 1, 0.0186, 0.0186)
    with pytest.raises(cellbench.BenchError, match="setup_rising"):
        bench.liberty_value(text.replace("setup_rising", "nothing"), cell, "setup", 1, 0.0186, 0.0186)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(cellbench.BenchError, match="no Liberty"):
        bench.liberty_path("nokit", tmp_path)


# ---------------------------------------------------------------------------
# Earlier cycle
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("clk_slew", [0.0186, 1.263])
def test_prior_cycle_ends_low_after_its_capture(clk_slew):
    clk, data, end = bench.prior(clk_slew, clk_slew, 0, 1)
    full = char.ramp(clk_slew)
    (rise, _), (fall, _) = clk
    assert rise - full / 2 >= char.LEAD
    assert data == [(rise + full + char.PRIOR_D, 1)]
    assert fall - rise == pytest.approx(full + char.PRIOR_HIGH)
    assert end - (fall + full / 2) == pytest.approx(char.PRIOR_LOW)
    assert bench.prior(clk_slew, clk_slew, 1, 1)[1] == []


@pytest.mark.parametrize("clk_slew", [0.0186, 1.263])
def test_prior_d_change_in_the_middle_of_clk_low(clk_slew):
    clk, data, end = bench.prior(clk_slew, 1.263, 1, 0, "low")
    full = char.ramp(clk_slew)
    (_, _), (fall, _) = clk
    [(change, level)] = data
    assert level == 0
    assert change - (fall + full / 2) == pytest.approx(char.PRIOR_LOW / 2)
    assert end - change == pytest.approx(char.PRIOR_LOW / 2)
    assert change + char.ramp(1.263) / 2 < end


def test_prior_phase_unknown_fails():
    with pytest.raises(KeyError):
        bench.prior(0.0186, 0.0186, 1, 0, "middle")


@pytest.mark.parametrize("mode", ["garbled", "exit"])
def test_bench_fails_on_broken_output(mode, fake_ngspice, tmp_path, capsys):
    fake_ngspice.setattr(bench, "liberty_path", lambda corner: CASES / "ddff_1_tt.lib")
    fake_ngspice.setenv("FAKE_NGSPICE", mode)
    status = bench.main(["--corner", "tt", "--folder", str(tmp_path / "runs")])
    out = capsys.readouterr()
    assert status == 1
    assert "ddff_1_constraints: " in out.err
    assert [line.split()[0] for line in out.out.splitlines() if " = " in line] == ["core_seconds"]


# ---------------------------------------------------------------------------
# char's runs from Bench.history against the bench's runs with the cycle
# ---------------------------------------------------------------------------

def test_char_setup_against_a_run_with_the_earlier_cycle(cell, tmp_path):
    corner = cellbench.local("tt", tmp_path)
    with_cycle = cellbench.Bench(tmp_path / "cycle", cell, corner, 0, 0, corner.netlist)
    from_levels = cellbench.Bench(tmp_path / "levels", cell, corner, 0, 0, corner.netlist)
    try:
        inline = bench.setup(with_cycle, 1, 0.0186, 0.0186, -80e-12)
        stored = char.constraint_task(from_levels, "setup", 1, 0.0186, 0.0186)["value"]
    finally:
        with_cycle.close()
        from_levels.close()
    assert stored == pytest.approx(inline, abs=2e-12)


def test_char_hold_against_runs_with_either_earlier_d_change(cell, tmp_path):
    corner = cellbench.local("ss", tmp_path)
    from_levels = cellbench.Bench(tmp_path / "levels", cell, corner, 0, 1, corner.netlist)
    inline = {}
    try:
        for phase in bench.PHASES:
            with_cycle = cellbench.Bench(tmp_path / phase, cell, corner, 0, 1, corner.netlist)
            try:
                inline[phase] = bench.hold(with_cycle, 1, 1.263, 0.0186, 75e-12, phase)
            finally:
                with_cycle.close()
        stored = char.constraint_task(from_levels, "hold", 1, 1.263, 0.0186)["value"]
    finally:
        from_levels.close()
    assert inline["low"] > inline["high"] + 4e-12
    assert stored == pytest.approx(inline["low"], abs=2e-12)
