# ---------------------------------------------------------------------------
# test_benches.py      signoff benches of ddff cells and their second methods
# ---------------------------------------------------------------------------

import math
import pathlib
import shutil

import pytest

from scstick import cellbench, char, spice, verilog
from scripts import load

ROOT  = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "benches"
RUNS  = ROOT / "build" / "tests" / "benches"


timing    = load("benches/timing/run_timing.py", "run_timing")
retention = load("benches/retention/run_retention.py", "run_retention")


@pytest.fixture(scope="module")
def cell():
    return char.load_cell("ddff_1")


@pytest.fixture(scope="module")
def tt():
    return cellbench.local("tt", RUNS / "tt")


# ---------------------------------------------------------------------------
# Limits of the figures
# ---------------------------------------------------------------------------

def test_kept_one_at_its_limit():
    assert timing.kept_one(0.9, 0.9) == 1
    assert timing.kept_one(0.9, 0.8999) == 0
    assert timing.kept_one(0.8999, 0.95) == 0


def one_run(**levels):
    run = {"vdd": 1.2, "fall": 1e-9, "tstop": 1e-9 + retention.CEILING,
           "q_stored": 1.0, "q_fall": 1.0, "q_end": 0.0, "lost": 4e-6, "x2_fall": 1.2}
    run.update(levels)
    return run


def test_retention_at_its_limits():
    assert retention.retention(one_run()) == pytest.approx((3.999e-6, False))
    assert retention.retention(one_run(q_fall=0.8999)) == (0.0, False)
    assert retention.retention(one_run(lost=None, q_end=0.9)) == (retention.CEILING, True)
    with pytest.raises(cellbench.BenchError, match="never crossed"):
        retention.retention(one_run(lost=None, q_end=0.8999))
    with pytest.raises(cellbench.BenchError, match="no one was stored"):
        retention.retention(one_run(q_stored=0.8999))


def test_window_margin_from_its_parts():
    found = timing.figures({"window": {"window": 100e-12, "discharge": 80e-12,
                                       "clki_slew": 50e-12, "q_end": 1.0}})
    assert found["window_margin_pct"] == pytest.approx(20)
    late = timing.figures({"window": {"window": 100e-12, "discharge": 130e-12,
                                      "clki_slew": 50e-12, "q_end": 1.0}})
    assert late["window_margin_pct"] == pytest.approx(-30)


# ---------------------------------------------------------------------------
# Least and greatest, in both orders
# ---------------------------------------------------------------------------

def edges(rise, fall, hold_rise=None, hold_fall=None):
    """Results of the two edge jobs of a cell: (setup, delay) of each data
    edge, and holds (the rise job holds the falling data edge)."""
    results = {"rise": {"setup": rise[0], "delay": rise[1]}, "fall": {"setup": fall[0], "delay": fall[1]}}
    if hold_rise is not None:
        results["rise"]["hold"] = hold_fall
        results["fall"]["hold"] = hold_rise
    return results


def timing_results(own, reference):
    results = {f"ddff_{word}": value for word, value in own.items()}
    results.update({f"reference_{word}": value for word, value in reference.items()})
    return results


@pytest.mark.parametrize("swap", [False, True])
def test_d_to_q_takes_the_greater_edge(swap):
    slow, fast = (-80e-12, 400e-12), (-90e-12, 300e-12)
    own = edges(*((fast, slow) if swap else (slow, fast)), hold_rise=150e-12, hold_fall=130e-12)
    reference = edges(*(((100e-12, 200e-12), (120e-12, 230e-12)) if swap
                        else ((120e-12, 230e-12), (100e-12, 200e-12))))
    found = timing.figures(timing_results(own, reference))
    assert found["d_q_ps"] == pytest.approx(320)
    assert found["ref_d_q_ps"] == pytest.approx(350)
    assert found["d_q_ratio"] == pytest.approx(320 / 350)


@pytest.mark.parametrize("swap", [False, True])
def test_hold_takes_the_greater_edge(swap):
    holds = (150e-12, 130e-12)
    rise, fall = holds[::-1] if swap else holds
    own = edges((-80e-12, 300e-12), (-90e-12, 300e-12), hold_rise=rise, hold_fall=fall)
    found = timing.figures({f"ddff_{word}": value for word, value in own.items()})
    assert found["hold_ps"] == pytest.approx(150)
    assert found["hold_rise_ps"] == pytest.approx(rise * 1e12)
    assert "d_q_ratio" not in found


@pytest.mark.parametrize("swap", [False, True])
def test_window_ends_at_the_first_closing_fall(swap):
    falls = (310e-12, 290e-12)
    first, second = falls[::-1] if swap else falls
    assert timing.window_end({"tclkb": first, "tclkbb": second}, ["tclkb", "tclkbb"]) == pytest.approx(290e-12)
    assert timing.CLOSING["dice_ddff_1"] == ("CLKB", "CLKBB")


@pytest.mark.parametrize("swap", [False, True])
def test_share_takes_the_lower_slew(swap):
    lows = (1.10, 1.05)
    fast, slow = lows[::-1] if swap else lows
    found = timing.figures({"share": {"fast": fast, "slow": slow}, "threshold": {"vth": 0.6}})
    assert found["share_margin_mv"] == pytest.approx(450)


@pytest.mark.parametrize("swap", [False, True])
def test_retention_takes_the_least_process(swap):
    short, long_ = {"held": 5e-6, "ceiling": False, "x2_fall": 1.2}, {"held": 9e-6, "ceiling": False, "x2_fall": 1.2}
    results = {"fs": long_, "sf": short} if swap else {"fs": short, "sf": long_}
    found, notes = retention.figures(results, processes=("fs", "sf"))
    assert found["clk_low_ns"] == pytest.approx(5000)
    assert notes == []


def test_retention_says_when_all_reach_the_ceiling():
    top = {"held": retention.CEILING, "ceiling": True, "x2_fall": 1.2}
    found, notes = retention.figures({"tt": top, "ss": top}, processes=("tt", "ss"))
    assert found["clk_low_ns"] == pytest.approx(1e5)
    assert any("whole ceiling, so clk_low_ns is the ceiling of 100000 ns" in note for note in notes)
    assert sum("which is printed as clk_low_" in note for note in notes) == 2


def test_retention_leaves_out_the_least_when_a_process_failed():
    found, _ = retention.figures({"fs": {"held": 5e-6, "ceiling": False, "x2_fall": 1.2}},
                                 processes=("fs", "sf"))
    assert "clk_low_ns" not in found and "clk_low_fs_ns" in found


@pytest.mark.parametrize("swap", [False, True])
def test_no_choice_over_a_wrong_value(swap):
    values = {"rise": math.nan, "fall": 300.0}
    if swap:
        values = dict(reversed(list(values.items())))
    for choose in (cellbench.greatest, cellbench.least):
        with pytest.raises(cellbench.BenchError, match="rise is nan"):
            choose(values)


def test_slow_fall_of_a_wrong_level():
    with pytest.raises(cellbench.BenchError):
        timing.kept_one(math.nan, 1.0)


# ---------------------------------------------------------------------------
# Printing and reading
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("value", [math.nan, math.inf, None, True, "1.0"])
def test_no_figure_printed_from_a_wrong_value(value, capsys):
    assert cellbench.report("bench", {"good": 1.5, "bad": value}, [], []) == 1
    out = capsys.readouterr()
    assert out.out == "good = 1.5\n"
    assert "bad is not a finite number" in out.err


def test_report_passes_clean_figures(capsys):
    assert cellbench.report("bench", {"a": 2, "b": -0.25}, ["a note"], []) == 0
    assert capsys.readouterr().out == "bench: a note\na = 2\nb = -0.25\n"


def test_header_of_another_process(tmp_path):
    corner = cellbench.Corner("ss", "ss", 1.08, 125, CASES / "header_signoff_ss.spice", tmp_path, tmp_path)
    changed = cellbench.with_process(corner, "fs", 125, tmp_path / "fs")
    text = changed.header.read_text()
    assert "cornerMOSlv.lib mos_fs" in text
    assert "cornerMOShv.lib mos_ss" in text
    assert ".param vdd=1.08" in text and text.count(".temp 125") == 1
    assert (changed.process, changed.vdd, changed.temp) == ("fs", 1.08, 125)


@pytest.mark.parametrize("case, words", [("header_no_mos.spice", "found 0 and 1"),
                                         ("header_two_temps.spice", "found 1 and 2")])
def test_header_that_cannot_be_changed(case, words, tmp_path):
    corner = cellbench.Corner("ss", "ss", 1.08, 125, CASES / case, tmp_path, tmp_path)
    with pytest.raises(cellbench.BenchError, match=words):
        cellbench.with_process(corner, "fs", 125, tmp_path)


def test_header_of_an_unknown_process(tmp_path):
    corner = cellbench.Corner("ss", "ss", 1.08, 125, CASES / "header_signoff_ss.spice", tmp_path, tmp_path)
    with pytest.raises(cellbench.BenchError, match="no model section"):
        cellbench.with_process(corner, "xx", 125, tmp_path)


def signoff_environment(tmp_path, **changes):
    environ = {"SIGNOFF_CORNER": "ss", "SIGNOFF_PROCESS": "ss", "SIGNOFF_VDD": "1.08",
               "SIGNOFF_TEMP": "125", "SIGNOFF_HEADER": str(CASES / "header_signoff_ss.spice"),
               "SIGNOFF_NETLIST": str(ROOT / "build" / "extracted" / "ddff_1.spice"),
               "SIGNOFF_DIR": str(tmp_path)}
    environ.update(changes)
    return {key: value for key, value in environ.items() if value is not None}


def test_signoff_environment(tmp_path):
    corner = cellbench.from_signoff(signoff_environment(tmp_path))
    assert (corner.name, corner.process, corner.vdd, corner.temp) == ("ss", "ss", 1.08, 125)


@pytest.mark.parametrize("changes, words", [({"SIGNOFF_HEADER": None}, "not set by signoff: SIGNOFF_HEADER"),
                                            ({"SIGNOFF_VDD": "1.08V"}, "unreadable corner"),
                                            ({"SIGNOFF_NETLIST": "/nonexistent/cells.spice"}, "no such file")])
def test_signoff_environment_that_cannot_be_used(changes, words, tmp_path):
    with pytest.raises(cellbench.BenchError, match=words):
        cellbench.from_signoff(signoff_environment(tmp_path, **changes))


def test_unknown_local_corner(tmp_path):
    with pytest.raises(cellbench.BenchError, match="unknown corner 'nokit'"):
        cellbench.local("nokit", tmp_path)


def test_expose_adds_ports():
    text = (ROOT / "build" / "extracted" / "ddff_1.spice").read_text()
    exposed = cellbench.expose(text, "ddff_1", ["x1", "x2"], "probe")
    assert exposed.startswith(".subckt probe Q CLK D VDD VSS x1 x2\n")
    assert exposed.rstrip().endswith(".ends probe")
    with pytest.raises(cellbench.BenchError, match="no net x9"):
        cellbench.expose(text, "ddff_1", ["x9"], "probe")
    with pytest.raises(cellbench.BenchError, match="no subcircuit nocell"):
        cellbench.expose(text, "nocell", ["x1"], "probe")


def test_reference_nodes_in_the_kit_netlist():
    assert timing.reference_netlist() == timing.REFERENCE_NETLIST


# ---------------------------------------------------------------------------
# Broken ngspice output voids the benches
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("mode", ["silent", "garbled", "nan", "exit"])
@pytest.mark.parametrize("bench", ["timing", "retention"])
def test_bench_fails_on_broken_output(bench, mode, fake_ngspice, tmp_path, capsys):
    module = {"timing": timing, "retention": retention}[bench]
    fake_ngspice.setenv("FAKE_NGSPICE", mode)
    status = module.main(["--corner", "tt", "--folder", str(tmp_path / "runs")])
    out = capsys.readouterr()
    assert status == 1
    assert f"ddff_1_{bench}: " in out.err
    assert [line.split()[0] for line in out.out.splitlines()] == ["core_seconds"]


def test_signoff_run_fails_on_broken_output(fake_ngspice, tmp_path, capsys):
    for key, value in signoff_environment(tmp_path).items():
        fake_ngspice.setenv(key, value)
    fake_ngspice.setenv("FAKE_NGSPICE", "silent")
    assert retention.main([]) == 1
    assert "clk_low_ns" not in capsys.readouterr().out


@pytest.mark.parametrize("mode", ["garbled", "exit"])
@pytest.mark.parametrize("bench", ["timing", "retention"])
def test_sleep_cell_bench_fails_on_broken_output(bench, mode, fake_ngspice, tmp_path, capsys):
    module = {"timing": timing, "retention": retention}[bench]
    fake_ngspice.setenv("FAKE_NGSPICE", mode)
    status = module.main(["--cell", "ddff_slp_1", "--corner", "tt", "--schematic",
                          "--folder", str(tmp_path / "runs")])
    out = capsys.readouterr()
    assert status == 1
    assert f"ddff_slp_1_{bench}: " in out.err and "ddff_1_" not in out.err
    assert [line.split()[0] for line in out.out.splitlines() if " = " in line] == ["core_seconds"]


# ---------------------------------------------------------------------------
# ddff_slp_1 on the same benches, schematic
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def slp_cell():
    return cellbench.load_cell("ddff_slp_1")


@pytest.fixture(scope="module")
def slp_tt():
    folder = RUNS / "slp_tt"
    return cellbench.local("tt", folder, netlist=cellbench.schematic("ddff_slp_1", folder))


def test_cell_loads_without_a_lef(tmp_path):
    (tmp_path / "cells").mkdir()
    shutil.copy(ROOT / "cells" / "ddff_slp_1.toml", tmp_path / "cells")
    with pytest.raises(char.CharError, match="no LEF"):
        char.load_cell("ddff_slp_1", tmp_path)
    cell = cellbench.load_cell("ddff_slp_1", tmp_path)
    assert cell.area == 0.0 and cell.ties == {"SLEEP_B": 1}
    assert char.lef_area(ROOT / "build" / "lef" / "ddff_1.lef") > 0


def test_local_corner_on_a_given_netlist(tmp_path):
    netlist = cellbench.schematic("ddff_slp_1", tmp_path)
    corner = cellbench.local("tt", tmp_path / "run", "ddff_slp_1", netlist=netlist)
    assert corner.netlist == netlist and ".subckt ddff_slp_1 " in netlist.read_text()
    with pytest.raises(cellbench.BenchError, match="no such file"):
        cellbench.local("tt", tmp_path / "run", "ddff_slp_1", netlist=tmp_path / "none.spice")


def test_netlist_only_outside_signoff():
    with pytest.raises(SystemExit):
        cellbench.arguments("bench", ["--netlist", "cell.spice"])
    with pytest.raises(SystemExit):
        cellbench.arguments("bench", ["--corner", "tt", "--netlist", "cell.spice", "--schematic"])


def test_threshold_deck_of_ddff_1_unchanged(cell, tt, tmp_path):
    """The deck as it was before the bench took other cells."""
    assert timing.threshold_deck(cell, tt, tmp_path) == "\n".join([
        "ddff_1 INV1 threshold", f".include {tt.header}", ".include exposed.spice", "VDD VDD 0 {vdd}",
        "VSS VSS 0 0", "VCLK CLK 0 0", "VD D 0 0", "VX1 x1 0 0", "XDUT Q CLK D VDD VSS x1 ddff_1_x1",
        ".end", ""])
    assert (tmp_path / "exposed.spice").read_text().startswith(
        "* ddff_1 with X1 as a port, written by ddff_1_timing\n.subckt ddff_1_x1 Q CLK D VDD VSS x1\n")


def test_sleep_b_held_high_in_the_decks(slp_cell, slp_tt, tmp_path):
    deck = timing.threshold_deck(slp_cell, slp_tt, tmp_path)
    assert "\nVSLEEP_B SLEEP_B 0 PWL(0 {1*vdd} 1 {1*vdd})\nXDUT Q CLK D SLEEP_B VDD VSS x1 ddff_slp_1_x1\n" in deck
    assert "\n.subckt ddff_slp_1_x1 Q CLK D SLEEP_B VDD VSS x1\n" in (tmp_path / "exposed.spice").read_text()
    deck = char.transient_deck(slp_cell, (slp_tt.process, slp_tt.vdd, slp_tt.temp), 0, 1, slp_tt.netlist,
                               slp_tt.header)
    assert "\nVSLEEP_B SLEEP_B 0 PWL(0 {1*vdd} 1 {1*vdd})\nXDUT Q CLK D SLEEP_B VDD VSS ddff_slp_1\n" in deck


def test_sleep_cell_keeps_a_one_to_the_ceiling(slp_cell, slp_tt):
    """At fs, where ddff_1 loses a stored one after about 15 us of CLK low,
    MPK holds X2 in ddff_slp_1 and the run reaches the ceiling."""
    found, notes, _, errors = retention.run(slp_cell, slp_tt, processes=("fs",))
    assert errors == []
    assert found["clk_low_ns"] == found["clk_low_fs_ns"] == retention.CEILING * 1e9
    assert found["x2_after_fall_fs_mv"] > 0.99e3 * slp_tt.vdd
    assert any("fs kept Q for the whole ceiling" in note for note in notes)


# ---------------------------------------------------------------------------
# Second methods on the extracted netlist, tt
# ---------------------------------------------------------------------------

RAILS = ("VDD", "VSS")


def isolate(text, keep, ties, name):
    """A part of the extracted ddff_1: every device with a drain, gate or
    source on the kept nets, and every wiring capacitor on them. Other nets
    go to ties[net] (a rail, or a port of that name), else to the device's
    bulk; a capacitor's far end goes to VSS. Returns the subcircuit and
    its ports."""
    _, body = cellbench.subckt(text, "ddff_1")
    outer = sorted({net for net in ties.values() if net not in RAILS and net not in keep})
    ports = sorted(keep) + outer + list(RAILS)

    def place(net, other):
        return net if net in keep or net in RAILS else ties.get(net, other)

    lines = ["* part of ddff_1, written by tests/test_benches.py", f".subckt {name} {' '.join(ports)}"]
    for line in body.splitlines():
        words = line.split()
        if words and words[0][0] in "Xx" and set(words[1:4]) & keep:
            d, g, s, b = words[1:5]
            lines.append(" ".join([words[0], place(d, b), place(g, b), place(s, b), b] + words[5:]))
        elif words and words[0][0] in "Cc" and set(words[1:3]) & keep:
            lines.append(" ".join([words[0], place(words[1], "VSS"), place(words[2], "VSS")] + words[3:]))
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n", ports


def part_session(corner, folder, name, part, sources, ledger):
    """A session of one isolated part, its ports driven as sources say."""
    text, ports = part
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.spice").write_text(text)
    deck = "\n".join([f"{name} on its own", f".include {corner.header}", f".include {name}.spice",
                      "VDD VDD 0 {vdd}", "VSS VSS 0 0", *sources,
                      f"XPART {' '.join(ports)} {name}", ".end", ""])
    return ledger.open(spice.Session(folder, deck))


@pytest.fixture(scope="module")
def window_run(cell, tt):
    return timing.window(cell, tt, RUNS / "window", cellbench.Ledger())


def test_window_against_the_chain_alone(window_run, tt):
    """Window length: the bench's CLKI rise to CLKB fall (slow CLK) against
    the three chain inverters alone, with their gate loads and wiring, CLKI
    driven by a ramp of the bench's CLKI slew. They agreed within 6 % when
    this was written; 15 % is allowed, far short of a factor of two, and a
    CLKB rise in place of its fall would be off by the CLK high time."""
    vdd = tt.vdd
    full = window_run["clki_slew"] / char.SLEW_SHARE
    part = isolate(tt.netlist.read_text(), {"clki", "clkc", "clkd", "clkb"}, {}, "chain")
    source = f"VCLKI clki 0 PWL(0 0 100p 0 {100e-12 + full:.6g} {vdd})"
    with part_session(tt, RUNS / "chain", "chain", part, [source], cellbench.Ledger()) as session:
        found = session.measure(f"tran 1p 1n\nmeas tran tclki when v(clki)={vdd / 2} rise=1\n"
                                f"meas tran tclkb when v(clkb)={vdd / 2} fall=1", ["tclki", "tclkb"])
    chain = found["tclkb"] - found["tclki"]
    assert chain == pytest.approx(window_run["window"], rel=0.15)


def test_discharge_against_the_stack_alone(window_run, tt):
    """X1 discharge: the bench's CLKI rise (50 %) to X1 at 10 % of VDD
    against the stack with its loads alone, CLKB and D held high and CLKI
    a ramp of the bench's slew, the keeper PMOS on as X1B is low before the
    edge. They agreed within 13 % when this was written; 25 % is allowed.
    The window margin is 1 - discharge / window (test_window_margin_from_its_parts),
    a difference of two near times, so it is checked through these parts."""
    vdd = tt.vdd
    full = window_run["clki_slew"] / char.SLEW_SHARE
    part = isolate(tt.netlist.read_text(), {"x1", "s0", "s1"},
                   {"clki": "clki", "clkb": "VDD", "D": "D", "x1b": "VSS"}, "stack")
    sources = [f"VCLKI clki 0 PWL(0 0 500p 0 {500e-12 + full:.6g} {vdd})", f"VD D 0 {vdd}"]
    with part_session(tt, RUNS / "stack", "stack", part, sources, cellbench.Ledger()) as session:
        found = session.measure(f"tran 1p 1.5n\nmeas tran tclki when v(clki)={vdd / 2} rise=1\n"
                                f"meas tran tx1 when v(x1)={0.1 * vdd} fall=1", ["tclki", "tx1"])
    assert found["tx1"] - found["tclki"] == pytest.approx(window_run["discharge"], rel=0.25)


def test_share_margin_against_the_parts_alone(cell, tt):
    """Charge sharing: the bench's lowest X1 and INV1 threshold against
    (1) the same stack alone, D falling while CLKI is low and then CLKI a
    fast ramp, and (2) INV1 alone, X1 set by a source and the threshold
    found by bisection of operating points. The drop of X1 below VDD
    (91 and 84 mV when this was written) must agree within a factor of 1.5,
    the thresholds within 5 mV, and the margins within 40 mV: a factor of
    two or a highest X1 in place of the lowest would fail."""
    ledger = cellbench.Ledger()
    vdd = tt.vdd
    shared = timing.share(cell, tt, RUNS / "share", ledger)
    threshold = timing.threshold(cell, tt, RUNS / "threshold", ledger)["vth"]
    bench_margin = timing.figures({"share": shared, "threshold": {"vth": threshold}})["share_margin_mv"]

    text = tt.netlist.read_text()
    full = char.ramp(timing.SLEW)
    stack = isolate(text, {"x1", "s0", "s1"}, {"clki": "clki", "clkb": "VDD", "D": "D", "x1b": "VSS"}, "stack")
    sources = [f"VCLKI clki 0 PWL(0 0 500p 0 {500e-12 + full:.6g} {vdd})",
               f"VD D 0 PWL(0 {vdd} 100p {vdd} {100e-12 + full:.6g} 0)"]
    with part_session(tt, RUNS / "share_alone", "stack", stack, sources, ledger) as session:
        alone = session.measure("tran 1p 1.5n\nmeas tran x1min min v(x1) from=0.45n\n"
                                "meas tran s0pre find v(s0) at=0.45n", ["x1min", "s0pre"])
    assert alone["s0pre"] < 0.1 * vdd

    inverter = isolate(text, {"x1b"}, {"x1": "x1"}, "inv1")
    with part_session(tt, RUNS / "inv1_alone", "inv1", inverter, ["VX1 x1 0 0"], ledger) as session:
        low, high = 0.0, vdd
        while high - low > 0.2e-3:
            middle = (low + high) / 2
            level = session.measure(f"alter vx1 dc = {middle:.6g}\nop\nlet level = v(x1b)\nprint level",
                                    ["level"])["level"]
            low, high = (middle, high) if level > vdd / 2 else (low, middle)
    threshold_alone = (low + high) / 2

    drop, drop_alone = vdd - shared["fast"], vdd - alone["x1min"]
    assert 1 / 1.5 < drop / drop_alone < 1.5
    assert threshold == pytest.approx(threshold_alone, abs=5e-3)
    assert bench_margin == pytest.approx((alone["x1min"] - threshold_alone) * 1e3, abs=40)


# ---------------------------------------------------------------------------
# Retention
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def fs_retention(cell, tt):
    return retention.run(cell, cellbench.local("tt", RUNS / "retention_fs"), processes=("fs",))


def test_retention_search_bracketed(fs_retention):
    found, notes, _, errors = fs_retention
    assert errors == [] and notes == []
    assert 0 < found["clk_low_fs_ns"] < retention.CEILING * 1e9
    assert found["clk_low_ns"] == found["clk_low_fs_ns"]


def test_retention_search_unbracketed(cell, capsys):
    """tt at 125 C keeps X2 up (its PMOS leaks more than its NMOS stack), so
    the run reaches the ceiling, prints it and says so."""
    corner = cellbench.local("tt", RUNS / "retention_tt")
    found, notes, _, errors = retention.run(cell, corner, processes=("tt",))
    assert errors == []
    assert cellbench.report(retention.NAME, found, notes, errors) == 0
    out = capsys.readouterr().out
    assert "clk_low_ns = 100000\n" in out
    assert "ddff_1_retention: tt kept Q for the whole ceiling of 100000 ns" in out


def test_stored_zero_kept(cell):
    """A stored zero at fs, 125 C: X2 may drift up, and Q stays low."""
    corner = cellbench.local("tt", RUNS / "retention_zero")
    run = retention.hold_run(cell, corner, "fs", 0, RUNS / "retention_zero" / "fs", cellbench.Ledger())
    assert run["q_stored"] < 0.1 and run["q_end"] < 0.1
    assert run["lost"] is None


def test_retention_against_leakage_and_capacitance(fs_retention, tt):
    """Retention at fs, 1.2 V, 125 C against the integral of C(X2) dV /
    I(X2) from X2 after the CLK fall (the bench's level) down to the trip
    level. With X2 held by a source in the CLK-low state of a stored one:
    I(X2) and Q come from a DC sweep (1 mV steps, from the top, so Q stays
    on its high branch), the trip level is where Q falls through 90 % of
    VDD, and C(X2) is the imaginary part of the source's admittance at
    100 MHz at six levels, interpolated. They agreed within 9 % when this
    was written; a factor of 1.33 either way is allowed."""
    found = fs_retention[0]
    start = found["x2_after_fall_fs_mv"] * 1e-3
    folder = RUNS / "retention_dc"
    case = cellbench.with_process(tt, "fs", retention.TEMP, folder)
    vdd = case.vdd
    (folder / "x2.spice").write_text("* ddff_1 with X2 as a port, written by tests/test_benches.py\n"
                                     + cellbench.expose(case.netlist.read_text(), "ddff_1", ["x2"], "ddff_1_x2"))
    deck = "\n".join(["ddff_1 with X2 held", f".include {case.header}", ".include x2.spice",
                      "VDD VDD 0 {vdd}", "VSS VSS 0 0", "VCLK CLK 0 0", "VD D 0 {vdd}",
                      f"VX2 x2 0 DC {start:.6g} AC 1", "XDUT Q CLK D VDD VSS x2 ddff_1_x2",
                      ".nodeset v(q)={vdd} v(xdut.qb)=0 v(xdut.x1)={vdd} v(xdut.x1b)=0", ".end", ""])
    with cellbench.Ledger().open(spice.Session(folder, deck)) as session:
        session.command(f"dc vx2 {start:.6g} 0 -1m\nwrdata sweep.txt v(q) i(vx2)")
        points, trip = [], None
        for line in (folder / "sweep.txt").read_text().splitlines():
            level, q, _, current = (float(word) for word in line.split())
            if q < 0.9 * vdd:
                trip = level
                break
            points.append((level, -current))
        assert trip is not None and all(current > 0 for _, current in points)
        levels = [start + (trip - start) * k / 5 for k in range(6)]
        capacitances = [session.measure(f"alter vx2 dc = {level:.6g}\nac lin 1 1e8 1e8\n"
                                        f"let cx = abs(imag(i(vx2))) / (2 * {math.pi} * 1e8)\nprint cx",
                                        ["cx"])["cx"] for level in levels]

    def capacitance(level):
        for (top, c_top), (bottom, c_bottom) in zip(zip(levels, capacitances), zip(levels[1:], capacitances[1:])):
            if bottom <= level <= top:
                return c_top + (c_bottom - c_top) * (level - top) / (bottom - top)
        return capacitances[-1]

    held = sum((top - bottom) * (capacitance(top) / i_top + capacitance(bottom) / i_bottom) / 2
               for (top, i_top), (bottom, i_bottom) in zip(points, points[1:]))
    assert 1 / 1.33 < held / (found["clk_low_fs_ns"] * 1e-9) < 1.33


def test_bench_reads_the_corner_header(cell, tt):
    folder = RUNS / "header"
    with cellbench.Ledger().open(cellbench.Bench(folder, cell, tt, 0, 0, tt.netlist)):
        deck = (folder / "deck.sp").read_text()
    assert f".include {tt.header}\n" in deck
    assert "cornerMOSlv" not in deck


# ---------------------------------------------------------------------------
# Reference of the D-to-Q ratio
# ---------------------------------------------------------------------------

def test_reference_against_the_kit_liberty(tt):
    """Setup and clock-to-Q of sg13g2_dfrbpq_1 from the bench against the
    kit's own Liberty at the same grid point (18.6 ps slews, 23.4 fF, tt),
    a second source for the denominator of d_q_ratio. The kit's tables come
    from its own characterisation, and the two agreed within 7 % when this
    was written. 15 % is allowed, which catches a factor of two; the kit's
    rise and fall differ by only 6 %, so a swapped edge would pass here."""
    results = {}
    for d, word in timing.EDGES.items():
        results[f"reference_{word}"] = timing.edge(timing.REFERENCE, timing.reference_netlist(), tt, d,
                                                   False, RUNS / f"reference_{word}", cellbench.Ledger())
    bench = timing.d_to_q(results, "ref_", "reference")

    library = spice.kit_dir() / "libs.ref" / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
    text = library.read_text()
    start = text.index("cell (sg13g2_dfrbpq_1)")
    kit = verilog.figures(verilog.group(text[start:], "cell (sg13g2_dfrbpq_1)"), "CLK", "D", "Q")
    pairs = {"ref_clk_q_rise_ps": kit["rise"], "ref_clk_q_fall_ps": kit["fall"],
             "ref_setup_rise_ps": kit["setup_rise"], "ref_setup_fall_ps": kit["setup_fall"],
             "ref_d_q_rise_ps": kit["setup_rise"] + kit["rise"],
             "ref_d_q_fall_ps": kit["setup_fall"] + kit["fall"]}
    for name, nanoseconds in pairs.items():
        assert bench[name] == pytest.approx(nanoseconds * 1e3, rel=0.15), name
