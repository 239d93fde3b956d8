# ---------------------------------------------------------------------------
# test_sleep.py      sleep bench of ddff_slp_1 and its second methods
# ---------------------------------------------------------------------------

import pathlib
import tomllib

import pytest

from scstick import cellbench, char, spice, table
from scripts import load

ROOT  = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "benches"
RUNS  = ROOT / "build" / "tests" / "sleep"


sleep = load("benches/sleep/run_sleep.py", "run_sleep")


def limit(row):
    """The max of a locked row."""
    rows = tomllib.loads((ROOT / "signoff" / "scstick.limits.toml").read_text())["spec"]
    return next(entry["max"] for entry in rows if entry["name"] == row)


# ---------------------------------------------------------------------------
# Leakage figures
# ---------------------------------------------------------------------------

def leakage_results(currents):
    """Bench results from {(d, q): (asleep, awake)} in amperes."""
    results = {}
    for (d, q), (asleep, awake) in currents.items():
        results.setdefault(f"leakage_{sleep.WORDS[q]}", {})[d] = {"asleep": asleep, "awake": awake}
    return results


EVEN = {(0, 0): (30e-12, 100e-12), (1, 0): (32e-12, 100e-12), (0, 1): (31e-12, 100e-12),
        (1, 1): (33e-12, 100e-12)}


@pytest.mark.parametrize("worst", [(0, 0), (1, 1)])
def test_leakage_ratio_takes_the_worst_state(worst):
    """The worst ratio first and last in the order of the states; the
    state with the greatest asleep current (d1_q1 or d0_q0 at 33 pA) is
    not the worst."""
    currents = dict(EVEN)
    currents[worst] = (40e-12, 90e-12)
    found, notes = sleep.figures(leakage_results(currents))
    name = f"d{worst[0]}_q{worst[1]}"
    assert found["leakage_ratio"] == pytest.approx(40 / 90, rel=1e-5)
    assert f"leakage_ratio is leakage_ratio_{name}" in notes
    assert found[f"leakage_asleep_{name}_pa"] == pytest.approx(40)
    assert found[f"leakage_awake_{name}_pa"] == pytest.approx(90)


def test_leakage_ratio_just_past_its_limit(capsys):
    """A worst state 0.4 ppm past the row's limit must print past it, not
    rounded to it by the six digits of a printed figure."""
    largest = limit("ddff_slp_1_sleep_leakage")
    assert largest == 0.5
    currents = dict(EVEN)
    currents[(1, 0)] = (500.0004e-12, 1000e-12)
    found, notes = sleep.figures(leakage_results(currents))
    assert cellbench.report(sleep.NAME, found, notes, []) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["leakage_ratio"]) > largest

    currents[(1, 0)] = (500e-12, 1000e-12)
    found, _ = sleep.figures(leakage_results(currents))
    assert cellbench.figure_lines({"leakage_ratio": found["leakage_ratio"]})[0] == ["leakage_ratio = 0.5"]


def test_leakage_ratio_needs_all_four_states():
    currents = {key: value for key, value in EVEN.items() if key[1] == 0}
    found, _ = sleep.figures(leakage_results(currents))
    assert "leakage_ratio" not in found and "leakage_ratio_d0_q0" in found


# ---------------------------------------------------------------------------
# Retention and wake-up figures
# ---------------------------------------------------------------------------

def test_kept_at_its_limits():
    assert sleep.kept(1, 0.9) and not sleep.kept(1, 0.8999)
    assert sleep.kept(0, 0.1) and not sleep.kept(0, 0.1001)


def hold_results(lost=()):
    """Every process keeps both values but those in lost, (value, process)."""
    return {f"hold_{word}_{process}": {"kept": (value, process) not in lost,
                                       "q_extreme": 0.5 if (value, process) in lost else float(value),
                                       "x2_end": 1.0}
            for value, word in sleep.WORDS.items() for process in sleep.PROCESSES}


@pytest.mark.parametrize("process", ["tt", "ff"])
def test_a_value_lost_at_one_process_is_not_kept(process):
    found, _ = sleep.figures(hold_results([(1, process)]))
    assert found["values_kept"] == 1
    assert found["kept_one"] == 0 and found["kept_zero"] == 1
    assert found[f"kept_one_{process}"] == 0
    assert sleep.figures(hold_results())[0]["values_kept"] == 2


def test_values_kept_left_out_when_a_process_failed():
    results = hold_results()
    del results["hold_zero_sf"]
    found, _ = sleep.figures(results)
    assert "values_kept" not in found and "kept_zero" not in found and found["kept_one"] == 1


def wake_runs(**late):
    """Prompt captures at the listed delays (clk_q 100 ps against a settled
    100 ps), but those given as ps=clk_q (None: not captured)."""
    runs = {ps: {"captured": True, "clk_q": 100e-12} for ps in sleep.DELAYS_PS}
    for key, clk_q in late.items():
        runs[int(key[1:])] = {"captured": clk_q is not None, "clk_q": clk_q}
    return runs


def test_wake_setup_of_prompt_and_late_captures():
    assert sleep.wake_setup(wake_runs(d0=109.9e-12), 100e-12) == 0
    assert sleep.wake_setup(wake_runs(d0=110.1e-12), 100e-12, 37e-12) == pytest.approx(37e-12)
    with pytest.raises(cellbench.BenchError, match="no later time was searched"):
        sleep.wake_setup(wake_runs(d0=None), 100e-12)
    with pytest.raises(cellbench.BenchError, match="the capture at 100 ps is late"):
        sleep.wake_setup(wake_runs(d0=120e-12, d100=None), 100e-12, 37e-12)
    with pytest.raises(cellbench.BenchError, match="the capture at 200 ps is late"):
        sleep.wake_setup(wake_runs(d200=111e-12), 100e-12)


class Idle:
    def __init__(self, *args):
        self.cell = None

    def close(self):
        return 0.0


def test_wake_searches_when_the_first_capture_is_late(monkeypatch):
    """Clock-to-Q 100 ps settled, pushed out by 50 ps at 0 ps and falling
    linearly to nothing at 225 ps: within 10 % from 180 ps on."""
    def capture(bench, target, delay):
        if delay is None:
            return {"captured": True, "clk_q": 100e-12}
        return {"captured": True, "clk_q": 100e-12 + max(0.0, 50e-12 * (1 - delay / 225e-12))}

    monkeypatch.setattr(sleep, "SleepBench", Idle)
    monkeypatch.setattr(sleep, "capture", capture)
    result = sleep.wake(None, None, 0, None, cellbench.Ledger())
    assert result["setup"] == pytest.approx(180e-12, abs=1e-12)
    found, notes = sleep.figures({"wake_rise": result, "wake_fall": dict(result, setup=0.0)})
    assert found["wake_setup_ps"] == pytest.approx(180, abs=1)
    assert any("needs CLK" in note and "(Q rise)" in note for note in notes)


def test_a_state_that_does_not_hold_voids_the_run():
    """X2 of a stored zero leaving its .ic level (a [char.state] that a
    changed circuit no longer holds) voids the run; a drift within 10 % of
    VDD does not."""
    cell = cellbench.load_cell("ddff_slp_1")
    levels = {f"node_{node.lower()}": level * 1.2 for node, level in cell.states[(0, 0)].items()}
    start = levels["node_x2"]
    drifted, other = (start - 0.119, 0.0) if start > 0.6 else (start + 0.119, 1.2)
    sleep.check_state(cell, 0, 1.2, dict(levels, node_x2=drifted), "a run")
    with pytest.raises(cellbench.BenchError, match=f"X2 went from {start:g} V to {other:.4g} V in a run"):
        sleep.check_state(cell, 0, 1.2, dict(levels, node_x2=other), "a run")


# ---------------------------------------------------------------------------
# Broken ngspice output voids the bench
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("mode", ["silent", "garbled", "nan", "exit"])
def test_sleep_bench_fails_on_broken_output(mode, fake_ngspice, tmp_path, capsys):
    fake_ngspice.setenv("FAKE_NGSPICE", mode)
    status = sleep.main(["--corner", "tt", "--schematic", "--folder", str(tmp_path / "runs")])
    out = capsys.readouterr()
    assert status == 1
    assert "ddff_slp_1_sleep: " in out.err
    assert [line.split()[0] for line in out.out.splitlines() if " = " in line] == ["core_seconds"]


def test_signoff_run_fails_on_broken_output(fake_ngspice, tmp_path, capsys):
    netlist = cellbench.schematic("ddff_slp_1", tmp_path)
    environ = {"SIGNOFF_CORNER": "ss", "SIGNOFF_PROCESS": "ss", "SIGNOFF_VDD": "1.08",
               "SIGNOFF_TEMP": "125", "SIGNOFF_HEADER": str(CASES / "header_signoff_ss.spice"),
               "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path / "runs")}
    for key, value in environ.items():
        fake_ngspice.setenv(key, value)
    fake_ngspice.setenv("FAKE_NGSPICE", "garbled")
    assert sleep.main([]) == 1
    out = capsys.readouterr().out
    assert "leakage_ratio" not in out and "values_kept" not in out and "wake_setup_ps" not in out


def test_cell_without_the_sleep_tie(tmp_path):
    cell = cellbench.load_cell("ddff_1")
    corner = cellbench.Corner("tt", "tt", 1.2, 25, tmp_path / "header.spice", tmp_path / "cell.spice", tmp_path)
    with pytest.raises(cellbench.BenchError, match="no SLEEP_B tied high"):
        sleep.SleepBench(tmp_path, cell, corner, 0)


# ---------------------------------------------------------------------------
# Second methods on the schematic, tt
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def cell():
    return cellbench.load_cell("ddff_slp_1")


@pytest.fixture(scope="module")
def tt():
    folder = RUNS / "tt"
    return cellbench.local("tt", folder, netlist=cellbench.schematic("ddff_slp_1", folder))


# The state D=1, Q=1: a stored one, so X2 is held by MPK and does not drift.
STATE = (1, 1)


@pytest.fixture(scope="module")
def bench_leakage(cell, tt):
    return sleep.leakage(cell, tt, STATE[1], RUNS / "leakage", cellbench.Ledger())[STATE[0]]


def test_leakage_against_device_currents(cell, tt, bench_leakage):
    """VDD current of one state, asleep and awake, against the sum of the
    terminal currents of every device with a terminal on VDD, from a deck
    of fixed sources written here and read at the same time. PSP reports
    the currents of a PMOS with the sign of an NMOS (positive into the drain
    of a conducting NMOS and out of that of a conducting PMOS), so they are
    negated. They agreed within 0.02 % when this was written; 5 % is allowed,
    which catches a factor of two in either current or in the ratio, and a
    swap of asleep and awake. An operating point with .nodeset was tried
    first, and fell into the other stored value."""
    d, q = STATE
    devices = table.load(table.table_path("ddff_slp_1")).devices
    terms = [(device, terminal) for device in devices
             for terminal, net in (("d", device.d), ("g", device.g), ("s", device.s), ("b", device.bulk))
             if net == "VDD"]
    assert any(device.type == "p" for device, _ in terms)
    probes = [f"@n.xdut.x{device.name.lower()}.n{device.model}[i{terminal}e]" for device, terminal in terms]

    vdd = tt.vdd
    nodes = " ".join(f"v(xdut.{node.lower()})={level * vdd:g}" for node, level in cell.states[(0, q)].items())
    deck = "\n".join(["ddff_slp_1 device currents", f".include {tt.header}", f".include {tt.netlist}",
                      "VDD VDD 0 {vdd}", "VSS VSS 0 0", "VCLK CLK 0 0", f"VD D 0 {d * vdd:g}",
                      "VSLEEP_B SLEEP_B 0 0", "XDUT Q CLK D SLEEP_B VDD VSS ddff_slp_1",
                      f".ic {nodes} v(q)={q * vdd:g}", f".save all {' '.join(probes)}", ".end", ""])
    at = sleep.LEAK_READ
    lines = [f"meas tran c{k} find {probe} at={at:g}" for k, probe in enumerate(probes)]
    lines += [f"meas tran level find v(q) at={at:g}", f"meas tran source find i(vdd) at={at:g}"]
    names = [f"c{k}" for k in range(len(terms))] + ["level", "source"]

    hand = {}
    sign = {"p": -1, "n": 1}
    with cellbench.Ledger().open(spice.Session(RUNS / "devices", deck)) as session:
        for mode, level in (("asleep", 0), ("awake", 1)):
            found = session.measure(f"alter vsleep_b dc = {level * vdd:g}\ntran 1n {at + 1e-9:g}\n"
                                    + "\n".join(lines), names)
            assert abs(found["level"] - q * vdd) < 0.1 * vdd
            hand[mode] = sum(sign[device.type] * found[f"c{k}"] for k, (device, _) in enumerate(terms))
            assert hand[mode] == pytest.approx(-found["source"], rel=1e-3)

    for mode in ("asleep", "awake"):
        assert bench_leakage[mode] == pytest.approx(hand[mode], rel=0.05), mode
    ratio = bench_leakage["asleep"] / bench_leakage["awake"]
    assert ratio == pytest.approx(hand["asleep"] / hand["awake"], rel=0.05)


def test_leakage_against_a_long_run_from_awake(cell, tt, bench_leakage):
    """The DC-point reading asleep against the VDD current at the end of
    1 ms asleep, entered from awake with the rails at their awake levels,
    Gear and 1 us steps. A stored one keeps X2 held, so nothing else drifts;
    they agreed within 0.02 % when this was written, and 2 % is allowed."""
    d, q = STATE
    full = char.ramp(sleep.SLEW)
    enter = sleep.LEAK_READ + full
    tstop = enter + 1e-3
    with cellbench.Ledger().open(sleep.SleepBench(RUNS / "long", cell, tt, q)) as bench:
        bench.session.command(sleep.METHOD)
        found = bench.run(sleep.waves(cell, (0, [], sleep.SLEW), (d, [], sleep.SLEW),
                                      (1, [(enter, 0)], sleep.SLEW)),
                          tstop, [f"meas tran awake find i(vdd) at={sleep.LEAK_READ:g}",
                                  f"meas tran late find i(vdd) at={tstop - 1e-9:.6g}"],
                          ["awake", "late"], step=1e-9, max_step=1e-6)
    assert -found["awake"] == pytest.approx(bench_leakage["awake"], rel=0.02)
    assert -found["late"] == pytest.approx(bench_leakage["asleep"], rel=0.02)
