# ---------------------------------------------------------------------------
# test_seu.py      critical-charge bench, its search, report and second method
# ---------------------------------------------------------------------------

import itertools
import math
import pathlib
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
    """A project root with the [seu] table of ddff_1 and the good logs."""
    (tmp_path / "cells").mkdir()
    shutil.copy(ROOT / "cells" / "ddff_1.toml", tmp_path / "cells")
    for corner in seu.CORNERS:
        place(tmp_path, corner, f"good_{corner}.txt")
    return tmp_path


def place(root, corner, case):
    path = seu.log_path("ddff_1", corner, root)
    path.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / case, path)


def test_report_of_good_logs(project, capsys):
    assert seu.main(["ddff_1"], root=project) == 0
    assert capsys.readouterr().out == "build/seu/ddff_1.txt\n"
    text = (project / "build" / "seu" / "ddff_1.txt").read_text()
    assert "   X2       low      one           2.51      2.28\n" in text
    assert "   X1       low      one          > 200     > 200\n" in text
    assert "   net6     high     zero          9.05      7.14\n" in text
    assert "   Ratio" in text and "0.277" in text and "0.319" in text
    assert "X2 low one" in text and "net6 high zero" in text
    assert "5. Pair spacing\n\n   Not reported." in text and "rules/hardening.drc" in text
    assert "Written by scstick seu" in text


def test_report_fails_on_a_missing_log(project, capsys):
    seu.log_path("ddff_1", "ss", project).unlink()
    assert seu.main(["ddff_1"], root=project) == 1
    assert "ss/command.log: no bench output" in capsys.readouterr().err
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
    assert "empty bench output" in capsys.readouterr().err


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
