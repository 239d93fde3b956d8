#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# run_constraints.py      Liberty constraints re-simulated after a capture
# ---------------------------------------------------------------------------

import functools
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from scstick import cellbench, char, liberty, search, verilog  # noqa: E402

KIND = "constraints"
NAME = f"ddff_1_{KIND}"      # with --cell, CELL_constraints

# ---------------------------------------------------------------------------
# Entries and tolerance
# ---------------------------------------------------------------------------

# (kind, new D or captured value, D slew, CLK slew), slews in ns 20-80 %.
# A width entry takes the greater of the two captured values, as the Liberty
# does, and its D slew is the CLK slew. A hold entry takes the greater of an
# earlier D change in CLK high and one in the middle of CLK low.
CORNERS = [(0.0186, 0.0186), (1.263, 0.0186), (0.0186, 1.263), (1.263, 1.263)]

ENTRIES = {
    "ddff_1":      [("setup", 1, 0.0186, 0.0186)] + [("hold", 1, d, c) for d, c in CORNERS],
    "ddff_slp_1":  [("setup", 1, 0.0186, 0.0186)] + [("hold", 1, d, c) for d, c in CORNERS],
    "dice_ddff_1": [("setup", 1, 1.263, 1.263), ("width_high", None, 0.0186, 0.0186)],
}

PHASES = ("high", "low")      # CLK level while the earlier cycle changes D

SHARE = 0.05                  # allowed error, share of the Liberty value
FLOOR = 2e-12                 # allowed error at least, s


def allowed(value):
    return max(SHARE * abs(value), FLOOR)


def entry_name(kind, level, d_slew, clk_slew):
    edge = "" if level is None else ("_d_rise" if level else "_d_fall")
    slews = f"{d_slew * 1000:g}_{clk_slew * 1000:g}".replace(".", "p")
    return f"{kind}{edge}_{slews}"


# ---------------------------------------------------------------------------
# Liberty entries
# ---------------------------------------------------------------------------

def liberty_path(corner, root=ROOT):
    path = pathlib.Path(root) / "build" / "lib" / corner / f"scstick_{corner}.lib"
    if not path.is_file():
        raise cellbench.BenchError(f"{path}: no Liberty (run make lib)")
    return path


def liberty_value(text, cell, kind, level, d_slew, clk_slew):
    """The entry in seconds, at grid points of char.CONSTRAINT only."""
    try:
        i, j = char.CONSTRAINT.index(d_slew), char.CONSTRAINT.index(clk_slew)
    except ValueError:
        raise cellbench.BenchError(f"slews {d_slew} and {clk_slew} ns are not both on the constraint grid")
    try:
        group = liberty.cells_of(text)[cell.name]
        if kind == "width_high":
            width = verilog.timing_of(verilog.group(group, f"pin ({cell.clock})"), "min_pulse_width")
            return verilog.rows(width, "rise_constraint")[0][j] * 1e-9
        timing = verilog.timing_of(verilog.group(group, f"pin ({cell.data})"), f"{kind}_rising")
        return verilog.rows(timing, "rise_constraint" if level else "fall_constraint")[i][j] * 1e-9
    except KeyError:
        raise cellbench.BenchError(f"the Liberty has no cell {cell.name}")
    except (liberty.LibertyError, verilog.VerilogError, IndexError) as error:
        raise cellbench.BenchError(f"Liberty entry {kind} of {cell.name}: {error}")


# ---------------------------------------------------------------------------
# Runs after an earlier capture
# ---------------------------------------------------------------------------

def prior(clk_slew, d_slew, stored, d_after, phase="high"):
    """CLK and D events of an earlier cycle that captures the stored value
    with D at that value, then CLK low for PRIOR_LOW. D goes to d_after
    PRIOR_D after the CLK ramp (phase high) or in the middle of CLK low
    (phase low). Returns the events and the end of the cycle."""
    full = char.ramp(clk_slew)
    first = char.LEAD + max(full, char.ramp(d_slew)) / 2
    fall = first + full + char.PRIOR_HIGH
    end = fall + full / 2 + char.PRIOR_LOW
    change = {"high": first + full + char.PRIOR_D, "low": end - char.PRIOR_LOW / 2}[phase]
    d_events = [] if d_after == stored else [(change, d_after)]
    return [(first, 1), (fall, 0)], d_events, end


def settled(bench, target, clk_slew, d_slew, phase="high"):
    """Clock-to-Q of a capture of target with D still at target, after an
    earlier capture of the other value."""
    clk, data, start = prior(clk_slew, d_slew, 1 - target, target, phase)
    tclk = start + char.ramp(clk_slew) / 2
    tstop = tclk + char.ramp(clk_slew) / 2 + char.TAIL
    lines = char.fill(bench.cell, [f"meas tran tq when v({{output}})={{half}} {char.edge(target)}=1 from={tclk:.6g}",
                                   "meas tran qend find v({output}) at={tstop}"])
    found = bench.run((0, clk + [(tclk, 1)], clk_slew), (1 - target, data, d_slew), char.CONSTRAINT_LOAD,
                      tstop, lines, ["tq", "qend"])
    if abs(found["qend"] - target * bench.vdd) > 0.1 * bench.vdd:
        raise cellbench.BenchError(f"{bench.cell.name}: the reference capture of {target} failed")
    return found["tq"] - tclk


def setup(bench, d_new, d_slew, clk_slew, guess):
    """Setup of a D edge towards d_new after an earlier capture of the
    other value with D at that value through CLK low."""
    d_old = 1 - d_new
    clk_half, d_half = char.ramp(clk_slew) / 2, char.ramp(d_slew) / 2
    clk, data, start = prior(clk_slew, d_slew, d_old, d_old)

    def waveforms(t, tail):
        tclk = start + max(clk_half, d_half - t)
        tstop = tclk + max(clk_half, t + d_half) + tail
        return (0, clk + [(tclk, 1)], clk_slew), (d_old, [(tclk + t, d_new)], d_slew), tclk, tstop

    probe = char.capture_probe(bench, d_new, waveforms, settled(bench, d_new, clk_slew, d_slew))
    t, _ = search.boundary(probe, *char.BRACKET["setup"], char.RESOLUTION, char.SEARCH_LIMIT, -guess)
    return -t


def hold(bench, d_new, d_slew, clk_slew, guess, phase):
    """Hold of a D edge towards d_new after an earlier capture of d_new,
    with D at the other value from the earlier cycle's D change."""
    d_old = 1 - d_new
    clk_half, d_half = char.ramp(clk_slew) / 2, char.ramp(d_slew) / 2
    clk, data, start = prior(clk_slew, d_slew, d_new, d_old, phase)

    def waveforms(t, tail):
        tclk = start + max(clk_half, d_half - t)
        tstop = tclk + max(clk_half, t + d_half) + tail
        return (0, clk + [(tclk, 1)], clk_slew), (d_new, data + [(tclk + t, d_new)], d_slew), tclk, tstop

    probe = char.capture_probe(bench, d_old, waveforms, settled(bench, d_old, clk_slew, d_slew, phase))
    t, _ = search.boundary(probe, *char.BRACKET["hold"], char.RESOLUTION, char.SEARCH_LIMIT, guess)
    return t


def width_high(bench, d, clk_slew, guess):
    """Least CLK high that captures d after an earlier capture of the other
    value, D at d from the end of that cycle."""
    half = char.ramp(clk_slew) / 2
    clk, data, start = prior(clk_slew, clk_slew, 1 - d, d)

    def waveforms(w, tail):
        tclk = start + half
        return (0, clk + [(tclk, 1), (tclk + w, 0)], clk_slew), (1 - d, data, clk_slew), tclk, tclk + w + half + tail

    probe = char.capture_probe(bench, d, waveforms, settled(bench, d, clk_slew, clk_slew))
    w, _ = search.boundary(probe, *char.BRACKET["width_high"], char.RESOLUTION, char.SEARCH_LIMIT, guess)
    return w


def one(cell, corner, kind, level, d_slew, clk_slew, guess, phase, folder, ledger):
    stored = level if kind == "hold" else 1 - level
    with ledger.open(cellbench.Bench(folder, cell, corner, 0, stored, corner.netlist)) as bench:
        if kind == "setup":
            return setup(bench, level, d_slew, clk_slew, guess)
        if kind == "hold":
            return hold(bench, level, d_slew, clk_slew, guess, phase)
        return width_high(bench, level, clk_slew, guess)


def run(cell, corner, workers):
    if cell.name not in ENTRIES:
        raise cellbench.BenchError(f"no entries for {cell.name}")
    text = liberty_path(corner.name).read_text()
    ledger = cellbench.Ledger()
    jobs, expected = [], {}
    for kind, level, d_slew, clk_slew in ENTRIES[cell.name]:
        name = entry_name(kind, level, d_slew, clk_slew)
        expected[name] = liberty_value(text, cell, kind, level, d_slew, clk_slew)
        if kind == "hold":
            variants = [(level, phase, f"{name}_{phase}") for phase in PHASES]
        else:
            variants = [(captured, "high", f"{name}_{captured}")
                        for captured in ((1, 0) if level is None else (level,))]
        for captured, phase, job in variants:
            jobs.append(cellbench.Job(job, functools.partial(
                one, cell, corner, kind, captured, d_slew, clk_slew, expected[name], phase)))
    results, errors = cellbench.run_jobs(jobs, corner.folder, ledger, workers)
    if errors:
        return {}, [], ledger.seconds, errors
    figures, notes = compare(expected, results)
    return figures, notes, ledger.seconds, errors


def compare(expected, results):
    """Figures and notes of the entries against the Liberty. The results are
    by job, ENTRY_VALUE; an entry takes the greatest of its jobs."""
    figures, notes, misses = {}, [], 0
    for name, value in expected.items():
        jobs = {job: result for job, result in results.items() if job.rsplit("_", 1)[0] == name}
        _, found = cellbench.greatest(jobs)
        if name.startswith("hold"):
            figures.update((f"{job}_ps", result * 1e12) for job, result in jobs.items())
        error = found - value
        figures[f"{name}_ps"] = found * 1e12
        figures[f"{name}_liberty_ps"] = value * 1e12
        if abs(error) > allowed(value) + 1e-15:
            misses += 1
            notes.append(f"{name}: {found * 1e12:.1f} ps re-simulated against {value * 1e12:.1f} ps "
                         f"in the Liberty, {error * 1e12:+.1f} ps, allowed {allowed(value) * 1e12:.1f} ps")
    figures["misses"] = misses
    return figures, notes


def main(argv=None):
    return cellbench.main(KIND, run, argv)


if __name__ == "__main__":
    sys.exit(main())
