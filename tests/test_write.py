# ---------------------------------------------------------------------------
# test_write.py      capture bench of dice_ddff_1
# ---------------------------------------------------------------------------

import pathlib

import pytest

from scstick import cellbench
from scripts import load

ROOT  = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "benches"

write = load("benches/write/run_write.py", "run_write")


def levels(vdd, **changes):
    """Q at each sample, right rail for every edge, with changes by index."""
    found = {f"q{index}": value * vdd for index, value in enumerate(write.SEQUENCE)}
    found.update({f"q{index}": value * vdd for index, value in changes.items()})
    return found


# ---------------------------------------------------------------------------
# Counting
# ---------------------------------------------------------------------------

def test_every_value_written_over_every_value():
    stored = [0] + list(write.SEQUENCE)
    pairs = {(old, new) for old, new in zip(stored, stored[1:])}
    assert pairs == {(0, 0), (0, 1), (1, 0), (1, 1)}


def test_capture_at_its_limit():
    assert write.captures(levels(1.2), 1.2) == 0
    assert write.captures(levels(1.2, **{"0": 0.9}), 1.2) == 0
    assert write.captures(levels(1.2, **{"0": 0.8999}), 1.2) == 1
    assert write.captures(levels(1.08, **{"2": 0.1}), 1.08) == 0
    assert write.captures(levels(1.08, **{"2": 0.1001}), 1.08) == 1


def test_every_wrong_capture_counts():
    assert write.captures(levels(1.2, **{"0": 0, "2": 1, "6": 0.5}), 1.2) == 3


def test_missing_sample_fails():
    found = levels(1.2)
    del found["q3"]
    with pytest.raises(KeyError):
        write.captures(found, 1.2)


# ---------------------------------------------------------------------------
# Points and headers
# ---------------------------------------------------------------------------

def test_points_of_each_corner():
    tt = write.grid("tt")
    assert {point.process for point in tt} == {"tt", "ff"} and len(tt) == 9
    assert write.Point("tt", 1.2, 25) in tt
    assert {point.process for point in write.grid("ss")} == {"ss"}
    assert len(write.samples("tt")) == write.SAMPLES and write.samples("ss") == []
    assert len({point.seed for point in write.samples("tt")}) == write.SAMPLES


def test_no_points_of_an_unknown_corner():
    with pytest.raises(cellbench.BenchError, match="no write points for corner 'nokit'"):
        write.grid("nokit")


def test_header_of_a_point():
    text = (CASES / "header_signoff_ss.spice").read_text()
    changed = write.header(text, write.Point("ff", 1.32, -40))
    assert "cornerMOSlv.lib mos_ff\n" in changed and "cornerMOShv.lib mos_ss" in changed
    assert ".temp -40" in changed and ".param vdd=1.32" in changed
    assert ".temp 125" not in changed and ".param vdd=1.08" not in changed


def test_header_of_a_mismatch_sample():
    text = (CASES / "header_signoff_ss.spice").read_text()
    changed = write.header(text, write.Point("tt", 1.2, 25, 7))
    assert "cornerMOSlv.lib mos_tt_mismatch" in changed
    assert changed.count("seed") == 1 and ".option seed=7" in changed


@pytest.mark.parametrize("case", ["header_no_mos.spice", "header_two_temps.spice"])
def test_header_that_cannot_be_changed(case):
    with pytest.raises(cellbench.BenchError, match="expected one"):
        write.header((CASES / case).read_text(), write.Point("tt", 1.2, 25))


def test_header_without_a_supply():
    text = (CASES / "header_signoff_ss.spice").read_text().replace(".param vdd=1.08\n", "")
    with pytest.raises(cellbench.BenchError, match="found 1, 1 and 0"):
        write.header(text, write.Point("tt", 1.2, 25))


# ---------------------------------------------------------------------------
# Waveforms
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("drive", list(write.TIMES))
def test_d_ramps_between_clk_ramps(drive):
    rises, changes, period = write.edges(drive)
    full = write.EDGE if drive == "kit" else write.char.ramp(write.SLOW_SLEW)
    for rise, change in zip(rises, changes):
        assert change - full / 2 > rise - period / 2 - full / 2
        assert change + full / 2 < rise - full / 2


@pytest.mark.parametrize("mode", ["garbled", "exit"])
def test_bench_fails_on_broken_output(mode, fake_ngspice, tmp_path, capsys):
    fake_ngspice.setenv("FAKE_NGSPICE", mode)
    status = write.main(["--corner", "ss", "--folder", str(tmp_path / "runs")])
    out = capsys.readouterr()
    assert status == 1
    assert "dice_ddff_1_write: " in out.err
    assert [line.split()[0] for line in out.out.splitlines() if " = " in line] == ["core_seconds"]
