# ---------------------------------------------------------------------------
# test_char.py      characteriser: search, waveforms, Liberty and Verilog
# ---------------------------------------------------------------------------

import pathlib
import re
import types

import pytest

from scstick import char, liberty, search, spice, table, verilog

ROOT = table.ROOT


# ---------------------------------------------------------------------------
# Search on synthetic functions
# ---------------------------------------------------------------------------

def edge_at(threshold, sense=1, wrong_beyond=None):
    """Passes below threshold (sense 1) or above it (sense -1); the score is
    the distance in ps, and None past wrong_beyond."""
    calls = []

    def probe(t):
        calls.append(t)
        distance = sense * (t - threshold)
        if wrong_beyond is not None and distance > wrong_beyond:
            return None
        return distance * 1e12

    return probe, calls


@pytest.mark.parametrize("sense", [1, -1])
def test_search_finds_the_edge_to_one_ps(sense):
    probe, calls = edge_at(123.4e-12, sense, wrong_beyond=30e-12)
    passing, failing = (-800e-12, 800e-12) if sense == 1 else (800e-12, -800e-12)
    t, runs = search.boundary(probe, passing, failing)
    assert 0 <= sense * (123.4e-12 - t) <= 1e-12
    assert runs == len(calls) and runs <= 20


@pytest.mark.parametrize("guess", [100e-12, 130e-12, 700e-12, -790e-12])
def test_search_from_a_guess_gives_the_same_edge(guess):
    probe, _ = edge_at(123.4e-12, 1, wrong_beyond=30e-12)
    t, _ = search.boundary(probe, -800e-12, 800e-12, guess=guess)
    assert 0 <= 123.4e-12 - t <= 1e-12


def test_search_just_past_the_failing_end_fails():
    probe, _ = edge_at(801e-12)
    with pytest.raises(search.NotBracketed, match="failing end") as caught:
        search.boundary(probe, -800e-12, 800e-12)
    assert caught.value.end == "failing"
    probe, _ = edge_at(801e-12)
    with pytest.raises(search.NotBracketed, match="failing end"):
        search.boundary(probe, -800e-12, 800e-12, guess=790e-12)


def test_search_just_past_the_passing_end_fails():
    probe, _ = edge_at(-801e-12)
    with pytest.raises(search.NotBracketed, match="passing end") as caught:
        search.boundary(probe, -800e-12, 800e-12)
    assert caught.value.end == "passing"
    probe, _ = edge_at(-801e-12)
    with pytest.raises(search.NotBracketed, match="passing end"):
        search.boundary(probe, -800e-12, 800e-12, guess=-790e-12)


def test_search_just_inside_the_bracket_passes():
    probe, _ = edge_at(799e-12)
    t, _ = search.boundary(probe, -800e-12, 800e-12)
    assert 0 <= 799e-12 - t <= 1e-12


def test_search_stops_at_its_run_limit():
    probe, _ = edge_at(123.4e-12, wrong_beyond=1e-12)
    with pytest.raises(search.NotConverged):
        search.boundary(probe, -800e-12, 800e-12, limit=5)


def test_search_refuses_nan():
    with pytest.raises(search.NotConverged, match="nan"):
        search.boundary(lambda t: float("nan"), 0.0, 1e-9)


@pytest.mark.parametrize("order", [(100e-12, 130e-12), (130e-12, 100e-12)])
def test_search_of_all_probes_takes_the_one_nearest_the_passing_end(order):
    probes = [edge_at(threshold)[0] for threshold in order]
    t, _ = search.boundary_of_all(probes, -800e-12, 800e-12, guess=0.0)
    assert 0 <= 100e-12 - t <= 1e-12
    probes = [edge_at(threshold, -1)[0] for threshold in order]
    t, _ = search.boundary_of_all(probes, 800e-12, -800e-12, guess=0.0)
    assert 0 <= t - 130e-12 <= 1e-12


def test_search_of_all_probes_checks_a_later_probe_once_where_it_passes():
    first, _ = edge_at(100e-12)
    second, calls = edge_at(130e-12)
    t, runs = search.boundary_of_all([first, second], -800e-12, 800e-12, guess=0.0)
    assert len(calls) == 1 and calls[0] == t
    assert runs == search.boundary(edge_at(100e-12)[0], -800e-12, 800e-12, guess=0.0)[1] + 1


def test_search_of_all_probes_with_an_open_failing_end():
    always, _ = edge_at(900e-12)
    later, _ = edge_at(300e-12)
    with pytest.raises(search.NotBracketed, match="failing end"):
        search.boundary_of_all([always, later], -800e-12, 800e-12)
    t, _ = search.boundary_of_all([always, edge_at(900e-12)[0]], -800e-12, 800e-12, open_failing=True)
    assert t == 800e-12
    t, _ = search.boundary_of_all([always, later], -800e-12, 800e-12, open_failing=True)
    assert 0 <= 300e-12 - t <= 1e-12


def test_search_of_all_probes_refuses_nan_and_a_failing_passing_end():
    first, _ = edge_at(100e-12)
    with pytest.raises(search.NotConverged, match="nan"):
        search.boundary_of_all([first, lambda t: float("nan")], -800e-12, 800e-12)
    with pytest.raises(search.NotBracketed, match="passing end"):
        search.boundary_of_all([first, edge_at(-900e-12)[0]], -800e-12, 800e-12, open_failing=True)


# ---------------------------------------------------------------------------
# Waveforms
# ---------------------------------------------------------------------------

def test_ramp_is_the_full_time_of_a_20_80_slew():
    assert char.ramp(0.6) == pytest.approx(1e-9)


def test_pwl_of_a_pulse_and_of_a_pulse_shorter_than_its_ramps():
    full = 100e-12
    points = char.pwl(0, [(1e-9, 1), (2e-9, 0)], full, 1.2)
    assert points == [(0.0, 0.0), (0.95e-9, 0.0), (1.05e-9, 1.2), (1.95e-9, 1.2), (2.05e-9, 0.0)]

    # 50 ps between the 50 % points of 100 ps ramps: a peak at 75 % of VDD
    points = char.pwl(0, [(1e-9, 1), (1.05e-9, 0)], full, 1.2)
    assert points[2][0] == pytest.approx(1.025e-9)
    assert points[2][1] == pytest.approx(0.9)
    points = char.pwl(1, [(1e-9, 0), (1.05e-9, 1)], full, 1.2)
    assert points[2][1] == pytest.approx(0.3)


def test_pwl_refuses_events_out_of_order_or_before_zero():
    with pytest.raises(char.CharError, match="out of order"):
        char.pwl(0, [(2e-9, 1), (1e-9, 0)], 100e-12, 1.2)
    with pytest.raises(char.CharError, match="before 0"):
        char.pwl(0, [(10e-12, 1)], 100e-12, 1.2)


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

def test_lef_area_and_a_lef_without_size(tmp_path):
    good = tmp_path / "good.lef"
    good.write_text("MACRO x\n  SIZE 17.76 BY 3.78 ;\nEND x\n")
    assert char.lef_area(good) == pytest.approx(67.1328)
    bad = tmp_path / "bad.lef"
    bad.write_text("MACRO x\n  SIZE 17.76 3.78 ;\nEND x\n")
    with pytest.raises(char.CharError, match="no SIZE"):
        char.lef_area(bad)
    with pytest.raises(char.CharError, match="no LEF"):
        char.lef_area(tmp_path / "missing.lef")


def test_a_table_without_char_or_with_a_missing_state_fails(tmp_path):
    (tmp_path / "cells").mkdir()
    text = (ROOT / "cells" / "ddff_1.toml").read_text()
    (tmp_path / "cells" / "plain_1.toml").write_text(text.split("[char]")[0])
    with pytest.raises(char.CharError, match=r"no \[char\]"):
        char.load_cell("plain_1", tmp_path)
    short = re.sub(r'\[char\.state\."CLK=1 Q=1"\][^\[]*', "", text)
    (tmp_path / "cells" / "short_1.toml").write_text(short)
    with pytest.raises(char.CharError, match="lacks"):
        char.load_cell("short_1", tmp_path)


def test_values_of_ngspice_output_and_fatal_lines():
    text = ("tq                  =  5.219969e-10\n"
            "charge              =  -3.36140e-14 from=  1.00000e-10 to=  1.16100e-09\n"
            "ileak = 3.842765e-10\n"
            "Error: measure  bad  when(WHEN) : out of interval\n"
            " meas tran bad when v(q)=5 cross=1 failed!\n")
    assert spice.values(text) == {"tq": 5.219969e-10, "charge": -3.3614e-14, "ileak": 3.842765e-10}
    assert spice.fatal_lines(text) == []
    assert spice.fatal_lines("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n")
    assert spice.fatal_lines("Error: unknown subckt: xdut q clk d vdd vss nokit_dff\n")


class Canned(spice.Session):
    """A session that returns a fixed ngspice output."""

    def __init__(self, output):
        self.output = output
        self.runs = 0
        self.folder = pathlib.Path("canned")

    def command(self, text):
        bad = spice.fatal_lines(self.output)
        if bad:
            raise spice.SpiceError(bad[0])
        return self.output


def test_a_missing_or_garbled_measurement_fails():
    with pytest.raises(spice.SpiceError, match="no value of tq"):
        Canned("").measure("tran 1p 1n", ["tq"])
    with pytest.raises(spice.SpiceError, match="unreadable"):
        Canned("tq = 5.2e-10.3e\n").measure("tran 1p 1n", ["tq"])
    with pytest.raises(spice.SpiceError, match="Timestep too small"):
        Canned("tq = 5.2e-10\ndoAnalyses: TRAN: Timestep too small\n").measure("tran 1p 1n", ["tq"])
    assert Canned("").measure("tran 1p 1n", ["tq"], may_fail=("tq",)) == {"tq": None}


def test_ngspice_on_a_deck_with_an_unknown_cell_fails(tmp_path):
    deck = "\n".join(["nokit cell", spice.header("tt", 1.2, 25).rstrip(),
                      "VDD VDD 0 1.2", "X1 Q VDD nokit_inv_1", ".end", ""])
    with pytest.raises(spice.SpiceError):
        with spice.Session(tmp_path / "run", deck) as session:
            session.measure("tran 10p 100p\nmeas tran q find v(q) at=50p", ["q"])


def test_an_unknown_process_fails():
    with pytest.raises(spice.SpiceError, match="nokit"):
        spice.header("nokit", 1.2, 25)


# ---------------------------------------------------------------------------
# Liberty and Verilog from a synthetic result
# ---------------------------------------------------------------------------

def synthetic(width_order=(0.1e-9, 0.3e-9)):
    """A result with distinct entries, so that a swapped index shows."""
    n, m, k = len(char.SLEWS), len(char.LOADS), len(char.CONSTRAINT)
    result = {"cell": {"name": "ddff_1", "clock": "CLK", "data": "D", "output": "Q", "area": 67.1328},
              "corner": {"name": "tt", "vdd": 1.2, "temp": 25}, "grid": char.grid(),
              "delay": {}, "clock_energy": {}, "data_energy": {}, "setup": {}, "hold": {},
              "width": {}, "leakage": {}}
    for d in (0, 1):
        for s in range(n):
            for c in range(m):
                result["delay"][(d, s, c)] = {"delay": (300 + 10 * s + c + 50 * d) * 1e-12,
                                              "transition": (40 + s + 10 * c) * 1e-12,
                                              "energy": 40e-15 + d * m * 1e-15, "window": 1e-9}
        for s in range(n):
            run = {"rise": 16e-15, "fall": 19e-15, "rise_window": 1e-9, "fall_window": 1e-9,
                   "cap_rise": 2.6e-15, "cap_fall": 2.5e-15}
            result["clock_energy"][(d, s)] = run
            result["data_energy"][(d, s)] = run
    for d in (0, 1):
        for i in range(k):
            for j in range(k):
                result["setup"][(d, i, j)] = (-80 + 100 * i - 40 * j + 5 * d) * 1e-12
                result["hold"][(d, i, j)] = (150 - 50 * i + 30 * j + 5 * d) * 1e-12
    for level in (0, 1):
        for j in range(k):
            for d in (0, 1):
                result["width"][(level, d, j)] = width_order[d] + j * 1e-12 + level * 1e-9
    for clk in (0, 1):
        for d in (0, 1):
            for q in (0, 1):
                result["leakage"][(clk, d, q)] = (400 + 10 * clk + 20 * d + 40 * q) * 1e-12
    return result


def width_values(text, constraint):
    block = re.search(r"timing_type : min_pulse_width;.*?" + constraint + r".*?values \(\"([^\"]*)\"", text, re.S)
    return [float(value) for value in block.group(1).split(",")]


@pytest.mark.parametrize("order", [(0.1e-9, 0.3e-9), (0.3e-9, 0.1e-9)])
def test_pulse_width_takes_the_greater_of_the_two_stored_values(order):
    text = liberty.flip_flop(synthetic(order))
    assert width_values(text, "rise_constraint") == pytest.approx([1.3, 1.301, 1.302])
    assert width_values(text, "fall_constraint") == pytest.approx([0.3, 0.301, 0.302])


@pytest.mark.parametrize("values", [[1.0, 2.0], [2.0, 1.0]])
def test_worst_in_both_orders(values):
    assert liberty.worst(values) == 2.0


def test_worst_refuses_a_missing_value():
    with pytest.raises(liberty.LibertyError):
        liberty.worst([1.0, None])
    with pytest.raises(liberty.LibertyError):
        liberty.worst([])


def test_a_missing_table_entry_fails():
    result = synthetic()
    del result["delay"][(1, 2, 3)]
    with pytest.raises(KeyError):
        liberty.flip_flop(result)
    result = synthetic()
    result["setup"][(1, 0, 0)] = None
    with pytest.raises(TypeError):
        liberty.flip_flop(result)


def test_tables_keep_slew_in_rows_and_load_in_columns():
    text = liberty.flip_flop(synthetic())
    rise = re.search(r"cell_rise \(delay_5x5\) \{.*?values \( \\\n\s*\"([^\"]*)\"", text, re.S)
    first_row = [float(value) for value in rise.group(1).split(",")]
    assert first_row == pytest.approx([0.35, 0.351, 0.352, 0.353, 0.354])
    energy = re.search(r"rise_power \(energy_5x5\) \{.*?values \( \\\n\s*\"([^\"]*)\"", text, re.S)
    first = float(energy.group(1).split(",")[0])
    # 45 fJ from VDD, less 460 pW over 1 ns and the 1 fF load's CV2
    assert first == pytest.approx((45e-15 - 460e-12 * 1e-9 - 1e-15 * 1.44) * 1e12, rel=1e-5)


def test_verilog_takes_the_stated_grid_point():
    text = liberty.flip_flop(synthetic())
    found = verilog.figures(text, "CLK", "D", "Q")
    assert found["rise"] == pytest.approx(0.351)      # smallest slew, 23.4 fF
    assert found["fall"] == pytest.approx(0.301)
    assert found["setup_rise"] == pytest.approx(-0.075)
    assert found["hold_fall"] == pytest.approx(0.150)
    assert found["width_high"] == pytest.approx(1.3)
    model = verilog.flip_flop("ddff_1", "CLK", "D", "Q", text, "tt_1p20V_25C")
    assert "(posedge CLK => (Q : D)) = (0.3510, 0.3010);" in model


def test_verilog_from_a_cell_without_setup_fails():
    text = liberty.flip_flop(synthetic()).replace("setup_rising", "setup_falling")
    with pytest.raises(verilog.VerilogError, match="setup_rising"):
        verilog.figures(text, "CLK", "D", "Q")


# ---------------------------------------------------------------------------
# Merged library
# ---------------------------------------------------------------------------

def write_cell(folder, name):
    result = synthetic()
    result["cell"]["name"] = name
    text = liberty.library_text(name, result["corner"], result["grid"], [liberty.flip_flop(result)])
    path = folder / f"{name}.lib"
    path.write_text(text)
    return path


def test_merge_takes_only_the_listed_cells(tmp_path):
    paths = {name: write_cell(tmp_path, name) for name in ("ddff_1", "old_1")}
    text = liberty.merge("scstick_tt", char.corner_dict("tt"), char.grid(), paths, ["ddff_1"])
    assert list(liberty.cells_of(text)) == ["ddff_1"]
    assert "old_1" not in text
    assert text.count("library (") == 1 and text.rstrip().endswith("}")


def test_merge_of_a_listed_cell_without_liberty_fails(tmp_path):
    paths = {"ddff_1": write_cell(tmp_path, "ddff_1"), "ddff_2": tmp_path / "ddff_2.lib"}
    with pytest.raises(liberty.LibertyError, match="ddff_2"):
        liberty.merge("scstick_tt", char.corner_dict("tt"), char.grid(), paths, ["ddff_1", "ddff_2"])


def test_condition_names():
    assert liberty.condition_name(char.corner_dict("tt")) == "tt_1p20V_25C"
    assert liberty.condition_name(char.corner_dict("ss")) == "ss_1p08V_125C"
    assert liberty.condition_name({"name": "ff", "vdd": 1.32, "temp": -40}) == "ff_1p32V_m40C"


# ---------------------------------------------------------------------------
# Inputs held at a level
# ---------------------------------------------------------------------------

def test_a_tied_input_gets_a_pin_and_enters_the_leakage_states():
    result = synthetic()
    result["ties"] = {"SLEEP_B": 1}
    result["tie"] = {"SLEEP_B": {"cap_rise": 1.2e-15, "cap_fall": 1.0e-15}}
    text = liberty.flip_flop(result)
    pin = verilog.group(text, "pin (SLEEP_B)")
    assert 'direction : "input";' in pin
    assert "capacitance : 0.0011;" in pin and "rise_capacitance : 0.0012;" in pin
    whens = re.findall(r'when : "([^"]*)";', text.split("ff (IQ,IQN)")[0])
    assert len(whens) == 8 and all("&SLEEP_B&" in when for when in whens)

    model = verilog.flip_flop("ddff_slp_1", "CLK", "D", "Q", text, "tt_1p20V_25C", {"SLEEP_B": 1})
    assert "module ddff_slp_1 (Q, CLK, D, SLEEP_B);" in model
    assert "input CLK, D, SLEEP_B;" in model


def test_a_tie_that_is_no_port_fails(tmp_path):
    (tmp_path / "cells").mkdir()
    text = (ROOT / "cells" / "ddff_slp_1.toml").read_text().replace("ties   = {SLEEP_B = 1}",
                                                                      "ties   = {SLEEP = 1}")
    (tmp_path / "cells" / "ddff_slp_1.toml").write_text(text)
    with pytest.raises(char.CharError, match="ties SLEEP"):
        char.load_cell("ddff_slp_1", tmp_path)


def test_sleep_b_capacitance_against_an_ac_run(tmp_path):
    """signoff does not simulate SLEEP_B's capacitance (no legal sequence
    moves it), so the committed typical Liberty is held to a second method:
    the small-signal input capacitance of the extracted cell at SLEEP_B high,
    CLK and D low, from an AC run (Im(Y) / omega at 10 MHz). The Liberty
    value is charge over swing on a full edge, which also counts the gates
    that switch; they agreed within 20 % when this was written, and a
    factor of 1.5 is allowed, tight enough to catch a factor of two."""
    netlist = ROOT / "build" / "extracted" / "ddff_slp_1.spice"
    assert netlist.exists(), "run make extract first"
    library = (ROOT / "lib" / "tt" / "scstick_tt.lib").read_text()
    pin = verilog.group(verilog.group(library, "cell (ddff_slp_1)"), "pin (SLEEP_B)")
    stated = float(re.search(r"\n\s*capacitance : ([0-9.e+-]+);", pin).group(1)) * 1e-12

    deck = "\n".join(["ddff_slp_1 SLEEP_B capacitance", spice.header("tt", 1.2, 25).rstrip(),
                      f".include {netlist}", "VDD VDD 0 1.2", "VSS VSS 0 0", "VCLK CLK 0 0", "VD D 0 0",
                      "VS SLEEP_B 0 DC 1.2 AC 1", "XDUT Q CLK D SLEEP_B VDD VSS ddff_slp_1",
                      "CL Q 0 1f", ".end", ""])
    with spice.Session(tmp_path / "ac", deck) as session:
        found = session.measure("ac lin 1 10meg 10meg\nlet cin = -imag(i(vs)) / (2 * pi * 10e6)\nprint cin",
                                ["cin"])
    measured = found["cin"]
    assert measured > 0
    assert 1 / 1.5 < stated / measured < 1.5, (stated, measured)


def test_prior_edge_is_read_and_a_garbled_one_fails(tmp_path):
    assert char.load_cell("dice_ddff_1").prior is True
    assert char.load_cell("ddff_1").prior is False
    (tmp_path / "cells").mkdir()
    text = (ROOT / "cells" / "dice_ddff_1.toml").read_text().replace("prior_edge = true", 'prior_edge = "yes"')
    (tmp_path / "cells" / "dice_ddff_1.toml").write_text(text)
    with pytest.raises(char.CharError, match="prior_edge = 'yes'"):
        char.load_cell("dice_ddff_1", tmp_path)


@pytest.mark.parametrize("prior", [False, True])
def test_delay_run_with_and_without_a_prior_capture(prior):
    # with a prior capture, CLK rises twice, D changes after the end of the
    # first CLK ramp and well before the second, and every measure is taken
    # on the second edge
    runs = []

    class Bench:
        vdd = 1.2
        cell = types.SimpleNamespace(name="cell", clock="CLK", data="D", output="Q", prior=prior)

        def run(self, clk, data, load, tstop, lines, names):
            runs.append((clk, data, tstop, lines))
            return {"tclk": 1e-9, "tq": 1.3e-9, "ta": 1.25e-9, "tb": 1.35e-9, "qend": 1.2, "charge": -1e-14}

    found = char.delay_task(Bench(), 0.3294, 23.4e-15, 1)
    clk, data, tstop, lines = runs[0]
    full = char.ramp(0.3294)
    assert found["delay"] == pytest.approx(0.3e-9) and found["transition"] == pytest.approx(0.1e-9)
    if not prior:
        assert clk[1] == [(char.LEAD + full / 2, 1)] and data == (1, [], 0.3294)
        assert not any("from=" in line for line in lines if "v(Q)" in line and "when" in line)
        return
    rises = [time for time, level in clk[1] if level == 1]
    assert len(rises) == 2
    (change, level), = data[1]
    assert data[0] == 0 and level == 1
    assert rises[0] + full / 2 < change - full / 2 and change + full / 2 < rises[1] - full / 2
    assert any("rise=2" in line for line in lines)
    assert all(f"from={rises[1] - full / 2:.6g}" in line for line in lines if line.startswith("meas tran t")
               and "v(Q)" in line)


# ---------------------------------------------------------------------------
# Runs after an earlier cycle
# ---------------------------------------------------------------------------

def test_inner_nets_of_one_subcircuit():
    netlist = ROOT / "tests" / "cases" / "char" / "inner_nets.spice"
    cell = types.SimpleNamespace(name="probe")
    assert char.inner_nets(netlist, cell) == ["x1", "s0", "x1b"]


@pytest.mark.parametrize("name, words", [("broken", "element L1 of broken is not read here"),
                                         ("nocell", "no subcircuit nocell")])
def test_inner_nets_of_an_unread_subcircuit_fail(name, words):
    netlist = ROOT / "tests" / "cases" / "char" / "inner_nets.spice"
    with pytest.raises(char.CharError, match=words):
        char.inner_nets(netlist, types.SimpleNamespace(name=name))


def test_deck_from_levels_of_every_net():
    cell = char.load_cell("ddff_1")
    levels = {f"xdut.n{index}": index / 10 for index in range(10)} | {"q": 1.2}
    deck = char.transient_deck(cell, ("tt", 1.2, 25), 0, 1, "cells.spice", levels=levels)
    ic = deck[deck.index(".ic"):deck.index(".end")]
    assert ic.count("v(") == 11 and "v(xdut.n9)=0.9" in ic and "v(q)=1.2" in ic
    assert ic.count("\n+ ") == 1
    assert "v(xdut.x2)" not in deck


class HistoryOnly(char.Bench):
    """A bench that records the waveforms of its earlier cycle and runs
    nothing."""

    def __init__(self, clk, q):
        self.cell = char.load_cell("ddff_1")
        self.state_clk, self.state_q = clk, q
        self.setup = (pathlib.Path("unused"), ("tt", 1.2, 25), ROOT / "nonetlist.spice", None)
        self.histories = {}
        self.waveforms = None

    def run(self, clk, data, load, tstop, lines, names, **_):
        self.waveforms = (clk, data, tstop)
        raise RuntimeError("recorded")


@pytest.mark.parametrize("clk, q, d, phases", [(0, 1, 0, ("high", "low")), (0, 0, 1, ("high", "low")),
                                               (0, 1, 1, ("high",)), (1, 1, 0, ("high",))])
def test_earlier_d_changes_of_a_bench(clk, q, d, phases):
    assert HistoryOnly(clk, q).phases(d) == phases


@pytest.mark.parametrize("phase", ["high", "low"])
def test_earlier_d_change_in_clk_high_or_in_the_middle_of_clk_low(phase, monkeypatch):
    monkeypatch.setattr(char, "inner_nets", lambda netlist, cell: ["x1"])
    bench = HistoryOnly(0, 1)
    with pytest.raises(RuntimeError, match="recorded"):
        bench.history(0, phase)
    clk, data, tstop = bench.waveforms
    full = char.ramp(char.SLEWS[0])
    (rise, _), (fall, _) = clk[1]
    [(change, level)] = data[1]
    assert clk[0] == 0 and data[0] == 1 and level == 0
    if phase == "high":
        assert change == pytest.approx(rise + full + char.PRIOR_D)
        assert rise + full / 2 < change - full / 2 and change + full / 2 < fall - full / 2
    else:
        assert change - (fall + full / 2) == pytest.approx(char.HISTORY_PHASE / 2)
        assert tstop - change == pytest.approx(char.HISTORY_PHASE / 2)


def test_earlier_d_change_in_clk_low_from_clk_high_fails():
    with pytest.raises(char.CharError, match="no earlier D change to 0 in CLK low"):
        HistoryOnly(1, 1).history(0, "low")
