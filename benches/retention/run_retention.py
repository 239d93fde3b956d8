#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# run_retention.py      CLK-low retention bench of ddff cells
# ---------------------------------------------------------------------------

import functools
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from scstick import cellbench, char  # noqa: E402

KIND = "retention"
NAME = f"ddff_1_{KIND}"      # with --cell, CELL_retention

PROCESSES  = ("tt", "ss", "fs", "sf", "ff")
TEMP       = 125                      # C, for every process
CEILING    = 100e-6                   # s of CLK low
SLEW       = char.SLEWS[0]            # ns, 20-80 %, both CLK edges
LOAD       = char.CONSTRAINT_LOAD     # pF on Q
HIGH_TIME  = 2e-9                     # CLK high after the capturing edge
KEPT       = 0.9                      # least Q of a kept one, share of VDD
SETTLE     = 1e-9                     # X2 is read this long after the CLK fall
PRINT_STEP = 1e-9

# With the trapezoidal rule the retention time at fs, 1.2 V, 125 C fell from
# 14.6 us to 8.8 us as the largest step grew from 5 ns to 100 ns. Gear gave
# 14.6 to 14.7 us for largest steps from 20 ns to 200 ns, so it is used here
# with a largest step of a thousandth of the ceiling.
METHOD = "option method=gear"
STEPS  = 1000


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def waveforms(vdd, stored, ceiling):
    """PWL text of CLK and D, the CLK fall (50 %) and the stop time."""
    full = char.ramp(SLEW)
    rise = char.LEAD + full / 2
    fall = rise + full + HIGH_TIME
    clk = char.pwl_text(char.pwl(0, [(rise, 1), (fall, 0)], full, vdd))
    data = char.pwl_text(char.pwl(stored, [], full, vdd))
    return clk, data, fall, fall + ceiling


# With CLK low X2 floats. A stored one is lost when X2 leaks low enough for
# MP2 to overcome the keeper INV4. A stored zero is not at risk, as X2
# drifting up from 0 V only turns MP2 further off. One run of hold_run with a
# zero at fs, 125 C (1.2 V and 1.08 V) kept Q within 1 uV of VSS through
# 100 us of CLK low, and tests/test_benches.py repeats it at 1.2 V.
#
# Each process gets one transient: a one is captured, CLK falls and stays
# low up to the ceiling. The next rising edge sees the Q of that moment, and
# a run whose CLK low ended at time T is the same as this one up to T. So the
# longest CLK low that keeps Q within 10 % of its rail is the first time
# after the CLK fall (50 %) at which Q falls through 90 % of VDD. A run that
# keeps Q to the end reports the ceiling, and says so.
#
# In ddff_slp_1 the keeper MPK holds X2 up while a one is stored, so every
# process is expected to reach the ceiling there.

def hold_run(cell, corner, process, stored, folder, ledger, ceiling=CEILING):
    """One CLK-low run with a one (or a zero) captured. Returns the levels
    of Q at the capture, at the CLK fall and at the end, the first time Q
    left its rail by 10 % after the fall (None if it did not), and X2 after
    the falling edge has settled."""
    case = cellbench.with_process(corner, process, TEMP, folder)
    vdd = case.vdd
    clk, data, fall, tstop = waveforms(vdd, stored, ceiling)
    full = char.ramp(SLEW)
    if stored:
        leave = f"meas tran tlost when v(q)={KEPT * vdd:.6g} fall=1 from={fall:.6g}"
    else:
        leave = f"meas tran tlost when v(q)={(1 - KEPT) * vdd:.6g} rise=1 from={fall:.6g}"
    text = "\n".join([
        f"alter @v{cell.clock.lower()}[pwl] = [ {clk} ]",
        f"alter @v{cell.data.lower()}[pwl] = [ {data} ]",
        f"alter cl {LOAD * 1e-12:.6g}",
        f"tran {PRINT_STEP:g} {tstop:.6g} 0 {ceiling / STEPS:.6g}",
        f"meas tran qcap find v(q) at={fall - full / 2:.6g}",
        f"meas tran qfall find v(q) at={fall:.6g}",
        leave,
        f"meas tran qend find v(q) at={tstop - 1e-12:.6g}",
        f"meas tran x2fall find v(xdut.x2) at={fall + SETTLE:.6g}"])
    with ledger.open(cellbench.Bench(folder, cell, case, 0, 1 - stored, case.netlist)) as bench:
        bench.session.command(METHOD)
        found = cellbench.measured(bench.session.measure(text, ["qcap", "qfall", "tlost", "qend", "x2fall"],
                                                         may_fail=("tlost",)))
    return {"vdd": vdd, "fall": fall, "tstop": tstop,
            "q_stored": found["qcap"] / vdd, "q_fall": found["qfall"] / vdd, "q_end": found["qend"] / vdd,
            "lost": found["tlost"], "x2_fall": found["x2fall"]}


def retention(run, ceiling=CEILING):
    """Longest CLK-low time of a one-run result, and whether it is the
    ceiling."""
    if run["q_stored"] < KEPT:
        raise cellbench.BenchError("no one was stored before the CLK fall")
    if run["q_fall"] < KEPT:
        return 0.0, False
    if run["lost"] is None:
        if run["q_end"] < KEPT:
            raise cellbench.BenchError("Q ended low but never crossed 90 % of VDD")
        return ceiling, True
    return run["lost"] - run["fall"], False


def process_job(cell, corner, process, ceiling, folder, ledger):
    run = hold_run(cell, corner, process, 1, folder, ledger, ceiling)
    held, at_ceiling = retention(run, ceiling)
    return {"held": held, "ceiling": at_ceiling, "x2_fall": run["x2_fall"]}


def plan(cell, corner, processes=PROCESSES, ceiling=CEILING):
    return [cellbench.Job(process, functools.partial(process_job, cell, corner, process, ceiling))
            for process in processes]


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def figures(results, ceiling=CEILING, processes=PROCESSES):
    """clk_low_ns (least over the processes that ran) and one per process;
    notes for each result at the ceiling."""
    out, notes = {}, []
    times = {process: results[process]["held"] for process in processes if process in results}
    if len(times) == len(processes):
        process, value = cellbench.least(times)
        out["clk_low_ns"] = value * 1e9
        if results[process]["ceiling"]:
            notes.append(f"every process kept Q for the whole ceiling, so clk_low_ns is the ceiling "
                         f"of {ceiling * 1e9:g} ns")
    for process in processes:
        if process not in results:
            continue
        out[f"clk_low_{process}_ns"] = times[process] * 1e9
        out[f"x2_after_fall_{process}_mv"] = results[process]["x2_fall"] * 1e3
        if results[process]["ceiling"]:
            notes.append(f"{process} kept Q for the whole ceiling of {ceiling * 1e9:g} ns, "
                         f"which is printed as clk_low_{process}_ns")
    return out, notes


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def run(cell, corner, workers=None, processes=PROCESSES, ceiling=CEILING):
    ledger = cellbench.Ledger()
    results, errors = cellbench.run_jobs(plan(cell, corner, processes, ceiling), corner.folder, ledger, workers)
    found, notes = figures(results, ceiling, processes)
    return found, notes, ledger.seconds, errors


def main(argv=None):
    return cellbench.main(KIND, run, argv)


if __name__ == "__main__":
    sys.exit(main())
