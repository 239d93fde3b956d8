# ---------------------------------------------------------------------------
# test_footer.py      footer study of ddff_slp_1: choices and readings
# ---------------------------------------------------------------------------

import math
import os
import pathlib
import stat

import pytest

from scstick import spice
from scripts import load

ROOT = pathlib.Path(__file__).resolve().parent.parent


footer = load("benches/footer/run_footer.py", "run_footer")

SINGLE = footer.VARIANTS[1]
STACK2 = footer.VARIANTS[2]


@pytest.fixture(scope="module")
def studied(tmp_path_factory):
    """The size table of the work tree, its cell and CLK-low states."""
    text, _, _ = footer.read_table()
    cell, data = footer.load_table(text, tmp_path_factory.mktemp("table"))
    return text, cell, footer.states(data)


def test_x2_starts_high_with_clk_low(studied):
    _, _, levels = studied
    assert levels[0]["X2"] == 1 and levels[1]["X2"] == 1


# ---------------------------------------------------------------------------
# Worst state
# ---------------------------------------------------------------------------

def ordered(values, swap):
    return dict(reversed(list(values.items()))) if swap else dict(values)


@pytest.mark.parametrize("swap", [False, True])
def test_worst_state_is_the_greatest_ratio_not_the_greatest_current(swap):
    awake = ordered({"D=0 Q=0": 100e-12, "D=1 Q=1": 400e-12}, swap)
    asleep = ordered({"D=0 Q=0": 70e-12, "D=1 Q=1": 200e-12}, swap)
    label, ratio = footer.worst_state(awake, asleep)
    assert label == "D=0 Q=0"
    assert ratio == pytest.approx(0.7)


@pytest.mark.parametrize("swap", [False, True])
def test_worst_state_of_two_close_ratios(swap):
    awake = ordered({"D=1 Q=0": 2000e-12, "D=0 Q=1": 1000e-12}, swap)
    asleep = ordered({"D=1 Q=0": 1500e-12, "D=0 Q=1": 751e-12}, swap)
    assert footer.worst_state(awake, asleep) == ("D=0 Q=1", pytest.approx(0.751))


@pytest.mark.parametrize("awake, asleep", [
    ({"D=0 Q=0": math.nan}, {"D=0 Q=0": 1e-12}),
    ({"D=0 Q=0": 0.0}, {"D=0 Q=0": 1e-12}),
    ({"D=0 Q=0": 1e-12}, {"D=0 Q=0": None}),
    ({"D=0 Q=0": 1e-12, "D=1 Q=0": 1e-12}, {"D=0 Q=0": 1e-12}),
    ({}, {}),
])
def test_no_worst_state_from_wrong_values(awake, asleep):
    with pytest.raises(footer.FooterError):
        footer.worst_state(awake, asleep)


# ---------------------------------------------------------------------------
# Penalty, choice and limit
# ---------------------------------------------------------------------------

def test_penalty_at_its_edge():
    base = 400e-12
    assert footer.within(1.10 * base, base)
    assert not footer.within(1.1001 * base, base)
    assert not footer.within(math.inf, base)
    with pytest.raises(footer.FooterError):
        footer.within(300e-12, math.nan)


def candidate(ratio, delay, sites, width, base=400e-12):
    return {"ratio": ratio, "within": footer.within(delay, base), "sites": sites, "width": width}


@pytest.mark.parametrize("swap", [False, True])
def test_choice_takes_the_lower_ratio(swap):
    rows = ordered({"a": candidate(0.70, 410e-12, 12, 4.5), "b": candidate(0.65, 420e-12, 16, 6.0)}, swap)
    assert footer.choose(rows) == "b"


@pytest.mark.parametrize("swap", [False, True])
def test_choice_skips_a_variant_just_past_the_penalty(swap):
    rows = ordered({"a": candidate(0.70, 440e-12, 12, 4.5),
                    "b": candidate(0.60, 440.04e-12, 12, 4.5)}, swap)
    assert footer.choose(rows) == "a"


@pytest.mark.parametrize("swap", [False, True])
def test_choice_breaks_a_tie_by_width(swap):
    tied = ordered({"a": candidate(0.705, 400e-12, 12, 4.5), "b": candidate(0.700, 400e-12, 16, 4.0)}, swap)
    assert footer.choose(tied) == "a"
    apart = ordered({"a": candidate(0.7101, 400e-12, 12, 4.5), "b": candidate(0.700, 400e-12, 16, 4.0)}, swap)
    assert footer.choose(apart) == "b"


def test_no_choice_when_none_is_within():
    assert footer.choose({"a": candidate(0.6, 500e-12, 12, 8.0)}) is None
    with pytest.raises(footer.FooterError):
        footer.choose({"a": candidate(math.nan, 400e-12, 12, 4.0)})


def test_limit_just_past_the_ratio():
    largest, corners = footer.limit()
    assert largest == 0.5 and corners == ["tt", "ss"]
    assert footer.meets(0.5, largest)
    assert not footer.meets(0.5001, largest)
    with pytest.raises(footer.FooterError):
        footer.meets(math.nan, largest)


def test_limit_row_missing(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kind = "cells"\nkit = "nokit"\n[[corner]]\nname = "tt"\n')
    with pytest.raises(footer.FooterError, match="no single row"):
        footer.limit(path)


# ---------------------------------------------------------------------------
# Sizes and sites
# ---------------------------------------------------------------------------

def test_staircase_on_a_monotone_penalty():
    # passes where footer / 2 + header >= 2.5
    runs = []
    widths = (0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0)

    def passes(size):
        runs.append(size)
        return size[0] / 2 + size[1] >= 2.5

    least = footer.staircase(passes, widths, widths)
    assert least == {0.5: 3.0, 0.75: 3.0, 1.0: 2.0, 1.5: 2.0, 2.0: 1.5, 3.0: 1.0, 4.0: 0.5}
    assert len(runs) <= 2 * len(widths)
    other = {**least, 1.0: None, 4.0: 1.0}
    assert footer.combine({"tt": least, "ss": other}) == other
    assert footer.combine({"tt": other, "ss": least}) == other
    assert footer.least_size(STACK2, least) == ((1.0, 2.0), True)
    widest = (max(footer.FOOTER_WIDTHS), max(footer.HEADER_WIDTHS))
    assert footer.least_size(STACK2, dict.fromkeys(least)) == (widest, False)


def test_columns_of_long_gates_and_stacks():
    assert footer.gate_columns(0.13, 1) == 1
    assert footer.gate_columns(0.13, 3) == 3
    assert footer.gate_columns(0.5, 1) == 1
    assert footer.gate_columns(1.0, 1) == 3
    with pytest.raises(footer.FooterError):
        footer.gate_columns(0.5, 2)


def test_sites_of_the_variants(studied):
    # cells/ddff_slp_1.stk is 45 sites, ddff_1 with MPK 39
    assert footer.extra_sites(footer.VARIANTS[0], 0.0, 0.0) == 0
    assert footer.extra_sites(SINGLE, *footer.table_size(studied[1])) == 6
    assert footer.extra_sites(SINGLE, 1.5, 3.0) == 14
    assert footer.extra_sites(STACK2, 0.84, 0.86) == 7
    assert footer.extra_sites(STACK2, 0.84, 2.58) == 13
    assert footer.extra_sites(footer.VARIANTS[5], 0.84, 0.86) == 8


def test_layout_limit():
    assert footer.fits_layout(SINGLE, (0.84, 0.86))
    assert not footer.fits_layout(SINGLE, (0.85, 0.86))
    assert not footer.fits_layout(SINGLE, (0.84, 0.87))
    assert not footer.fits_layout(STACK2, (0.3, 0.3))
    assert not footer.fits_layout(footer.VARIANTS[4], (0.3, 0.3))


def test_table_of_another_shape(studied, tmp_path):
    text = studied[0].replace('d = "VSSV2"\ng = "SLEEP_B"', 'd = "VSSV3"\ng = "SLEEP_B"')
    assert text != studied[0]
    with pytest.raises(footer.FooterError, match="one footer on VSSV2"):
        footer.load_table(text, tmp_path)
    text = studied[0] + '\n[device.MNF3]\ntype = "n"\nd = "VSSV3"\ng = "SLEEP_B"\ns = "VSS"\nw = 0.84\nl = 0.13\n'
    with pytest.raises(footer.FooterError, match="MNF3 is a sleep device"):
        footer.load_table(text, tmp_path)


# ---------------------------------------------------------------------------
# Readings that must fail
# ---------------------------------------------------------------------------

FAKE = """#!/usr/bin/env python3
import os, sys
mode = os.environ["FAKE_MODE"]
if mode == "exit":
    sys.exit(0)
for line in sys.stdin:
    words = line.split()
    if line.startswith("echo @@end"):
        print("@@end", flush=True)
    elif line.startswith("meas tran current"):
        if mode == "garbled":
            print("current = -3.1e-10.5", flush=True)
        elif mode == "nan":
            print("current = nan", flush=True)
    elif line.startswith("meas"):
        print(words[2] + " = 0", flush=True)
    elif line.strip() == "quit":
        break
"""


@pytest.mark.parametrize("mode, error", [("garbled", "unreadable value"), ("missing", "no value of current"),
                                         ("nan", "no usable value of current"), ("exit", "ngspice")])
def test_bad_ngspice_output_fails(mode, error, tmp_path, monkeypatch, studied):
    _, cell, levels = studied
    tools = tmp_path / "bin"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text(FAKE)
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("FAKE_MODE", mode)
    path = tmp_path / "single.spice"
    path.write_text(footer.netlist_text(cell, SINGLE))
    with pytest.raises((spice.SpiceError, footer.FooterError), match=error):
        session = spice.Session(tmp_path / "run", footer.deck(cell, "tt", path))
        try:
            footer.leakage_point(session, SINGLE, 1.2, (1.0, 1.0), levels[1], 1, 1, True)
        finally:
            session.close()


def test_missing_ngspice_fails_the_study(tmp_path, monkeypatch, studied, capsys):
    table = tmp_path / "ddff_slp_1.toml"
    table.write_text(studied[0])
    monkeypatch.setenv("PATH", str(tmp_path / "nothing"))
    assert footer.main(["--table", str(table), "--out", str(tmp_path / "out"), "--jobs", "1"]) == 1
    assert "ngspice" in capsys.readouterr().err


def test_capture_that_neither_crossed_nor_held():
    found = {"tclk": 1e-10, "tq": None, "qend": 0.6}
    with pytest.raises(footer.FooterError, match="neither crossed nor held"):
        footer.captured(found, 1, 1.2)
    assert footer.captured(dict(found, qend=0.0), 1, 1.2) == math.inf
    assert footer.captured(dict(found, tq=4.5e-10, qend=1.2), 1, 1.2) == pytest.approx(3.5e-10)


def test_point_that_lost_its_state():
    found = {"current": -3e-10, "q": 0.5, "x1": 1.2, "x1b": 0, "x2": 1.2, "qb": 0, "mps": 1e-11,
             "footer": 1e-11, "header": 1e-11, "vssv2_start": 0.05, "vssv2": 0.05,
             "vddv2_start": 1.15, "vddv2": 1.15}
    levels = {"X1": 1, "X1B": 0, "X2": 1, "QB": 0}
    with pytest.raises(footer.FooterError, match="Q left 1"):
        footer.read_point(found, SINGLE, 1.2, levels, 1)
    with pytest.raises(footer.FooterError, match="X2 left 1"):
        footer.read_point(dict(found, q=1.2, x2=0.3), SINGLE, 1.2, levels, 1)
    with pytest.raises(footer.FooterError, match="vssv2 moved"):
        footer.read_point(dict(found, q=1.2, vssv2=0.051), SINGLE, 1.2, levels, 1, drift=1e-4)
    assert footer.read_point(dict(found, q=1.2), SINGLE, 1.2, levels, 1)["current"] == pytest.approx(3e-10)


def test_device_currents_that_miss_the_vdd_current(studied):
    _, cell, levels = studied
    point = footer.Point(SINGLE, footer.device_probes(cell, SINGLE))
    found = {name: 0.0 for name in point.names()}
    found.update({"current": -3e-10, "q": 1.2, "x1": 1.2, "x2": 1.2, "vddv2": 1.15, "vddv2_start": 1.15})
    found.update({"dv_mpi3": 2e-10, "mps": 0.5e-10, "header": 0.5e-10})
    assert footer.read_point(found, point, 1.2, levels[1], 1)["devices"]["MPS"]["vdd"] == pytest.approx(0.5e-10)
    with pytest.raises(footer.FooterError, match="add up"):
        footer.read_point(dict(found, dv_mpi3=1.9e-10), point, 1.2, levels[1], 1)


# ---------------------------------------------------------------------------
# Ratio against the device currents (ngspice)
# ---------------------------------------------------------------------------

def test_ratio_against_the_device_currents(tmp_path, studied):
    """Sleep changes only the currents through the footer (from VSSV2), the
    header and the SLEEP inverter's PMOS (from VDD), so the asleep leakage
    of a state is the awake one less those currents awake plus them asleep."""
    _, cell, levels = studied
    path = tmp_path / "single.spice"
    path.write_text(footer.netlist_text(cell, SINGLE, probes=True))
    point = footer.Point(SINGLE, footer.device_probes(cell, SINGLE))
    size, vdd = footer.table_size(cell), footer.CORNERS["tt"][1]
    with spice.Session(tmp_path / "run", footer.deck(cell, "tt", path.resolve())) as session:
        awake = footer.leakage_point(session, point, vdd, size, levels[1], 1, 1, False)
        asleep = footer.leakage_point(session, point, vdd, size, levels[1], 1, 1, True)
    _, ratio = footer.worst_state({"D=1 Q=1": awake["current"]}, {"D=1 Q=1": asleep["current"]})

    paths = ("footer", "header", "mps")
    saved = sum(awake[name] for name in paths) - sum(asleep[name] for name in paths)
    assert awake["current"] - asleep["current"] == pytest.approx(saved, rel=0.05)
    assert ratio == pytest.approx((awake["current"] - saved) / awake["current"], abs=0.002)
    assert 0.9 < ratio < 0.97
    assert asleep["footer"] < 0.7 * awake["footer"]
    assert 0.01 < asleep["vssv2"] < 0.05 and asleep["vddv2"] < vdd - 0.01
