#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# run_sleep.py      sleep leakage, retention and wake-up bench of ddff_slp_1
# ---------------------------------------------------------------------------

import dataclasses
import functools
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from scstick import cellbench, char, search, spice  # noqa: E402

KIND  = "sleep"
NAME  = f"ddff_slp_1_{KIND}"
SLEEP = "SLEEP_B"                     # active low; held high by the cell's [char] ties

# ---------------------------------------------------------------------------
# Conditions
# ---------------------------------------------------------------------------

SLEW  = char.SLEWS[0]                 # ns, 20-80 %, every ramp
LOAD  = char.CONSTRAINT_LOAD          # pF on Q
OFF   = 0.1                           # share of VDD by which Q may leave its rail
WORDS = {0: "zero", 1: "one"}         # stored value
EDGES = {1: "rise", 0: "fall"}        # Q edge by the captured value

# Leakage
LEAK_READ  = 20e-9                    # VDD current read here
LEAK_CHECK = 100e-9                   # and here, to show that it has settled
SETTLED    = 0.01                     # largest change between the two, share

# Retention through sleep
PROCESSES  = ("tt", "ss", "fs", "sf", "ff")
TEMP       = 125                      # C, for every process
SLEEP_TIME = 1e-3                     # s of SLEEP_B low
HIGH_TIME  = 2e-9                     # CLK high after the capture
D_LATE     = 1e-9                     # D moves to the other value this long after the CLK fall
SLEEP_LATE = 3e-9                     # SLEEP_B falls this long after the CLK fall
WAKE_READ  = 10e-9                    # run time after SLEEP_B rises
PRINT_STEP = 1e-9

# With the trapezoidal rule the retention bench's times depended on the step;
# Gear did not (benches/retention). Here a largest step of 1 us and of 100 ns
# gave the same Q and X2 to six digits in all twenty runs at 1.2 V and 1.08 V
# (schematic, 84580cc).
METHOD = "option method=gear"
STEPS  = 1000

# Wake-up
WAKE_AT    = 0.5e-9                   # SLEEP_B rises (50 %)
DELAYS_PS  = (0, 50, 100, 200, 500)   # SLEEP_B 50 % to CLK 50 %
WAKE_TAIL  = 2e-9                     # run time after the CLK rise
PUSHOUT    = 0.10                     # clock-to-Q over the settled one, least that is late
WAKE_LIMIT = 2e-9                     # passing end of the wake_setup search


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def deck(cell, corner, q):
    """The cell in the CLK-low state of a stored q, with PWL sources on CLK,
    D and SLEEP_B; other tied inputs stay at their levels."""
    untied = dataclasses.replace(cell, ties={pin: level for pin, level in cell.ties.items() if pin != SLEEP})
    state = cell.states[(0, q)]
    ic = " ".join(f"v(xdut.{node.lower()})={level * corner.vdd:g}" for node, level in state.items())
    return "\n".join([
        f"{cell.name} sleep",
        f".include {corner.header}",
        f".include {corner.netlist}",
        "VDD VDD 0 {vdd}",
        "VSS VSS 0 0",
        *(f"V{pin} {pin} 0 PWL(0 0 1 0)" for pin in (cell.clock, cell.data, SLEEP)),
        char.instance(untied),
        f"CL {cell.output} 0 1f",
        f".ic {ic} v({cell.output})={q * corner.vdd:g}",
        ".end", ""])


class SleepBench:
    """One session of the cell with a stored value; each run sets CLK, D
    and SLEEP_B with alter."""

    def __init__(self, folder, cell, corner, q):
        if cell.ties.get(SLEEP) != 1:
            raise cellbench.BenchError(f"{cell.name} has no {SLEEP} tied high in its [char] table")
        self.cell, self.vdd, self.q = cell, corner.vdd, q
        self.session = spice.Session(folder, deck(cell, corner, q))

    def run(self, waves, tstop, lines, names, may_fail=(), step=char.TSTEP, max_step=None):
        """waves: pin -> (start level, events, slew in ns), as char.pwl."""
        text = []
        for pin, (start, events, slew) in waves.items():
            points = char.pwl(start, events, char.ramp(slew), self.vdd)
            text.append(f"alter @v{pin.lower()}[pwl] = [ {char.pwl_text(points)} ]")
        text.append(f"alter cl {LOAD * 1e-12:.6g}")
        text.append(f"tran {step:g} {tstop:.6g}" + (f" 0 {max_step:.6g}" if max_step else ""))
        return cellbench.measured(self.session.measure("\n".join(text + lines), names, may_fail))

    def close(self):
        return self.session.close()


def waves(cell, clk, d, sleep):
    return {cell.clock: clk, cell.data: d, SLEEP: sleep}


def state_lines(cell, q, at):
    return [f"meas tran node_{node.lower()} find v(xdut.{node.lower()}) at={at:.6g}"
            for node in cell.states[(0, q)]]


def state_names(cell, q):
    return [f"node_{node.lower()}" for node in cell.states[(0, q)]]


def check_state(cell, q, vdd, found, label):
    """The storage nodes must still be near the [char.state] levels that
    .ic gave them, or the run did not start from the state it names."""
    for node, level in cell.states[(0, q)].items():
        value = found[f"node_{node.lower()}"]
        if abs(value - level * vdd) > OFF * vdd:
            raise cellbench.BenchError(f"{node} went from {level * vdd:g} V to {value:.4g} V in {label}, so "
                                       f"[char.state] is not the CLK-low state of a stored {q}")


# ---------------------------------------------------------------------------
# Leakage
# ---------------------------------------------------------------------------

# Each state is read from a DC point: a run starts from the operating point
# with only the storage nodes held by .ic, so the virtual rails start at the
# level they settle to, which a run from awake reaches only after some
# microseconds. A 1 ms Gear run from awake to asleep ended within 1.1 % of
# the DC point in all eight states at tt and ss (schematic, 84580cc), the
# difference being X2 of a stored zero, which floats up over that time;
# tests/test_sleep.py repeats it for one state. The current is read
# LEAK_READ after the nodes are let go, as in char.leakage_task, and again
# at LEAK_CHECK; the two must agree within SETTLED.

def leakage(cell, corner, q, folder, ledger):
    """VDD current asleep and awake of the CLK-low states of a stored q, by
    level of D."""
    vdd = corner.vdd
    out = {}
    lines = [f"meas tran early find i(vdd) at={LEAK_READ:g}",
             f"meas tran late find i(vdd) at={LEAK_CHECK:g}",
             f"meas tran level find v({cell.output}) at={LEAK_CHECK:g}"] + state_lines(cell, q, LEAK_READ)
    names = ["early", "late", "level"] + state_names(cell, q)
    with ledger.open(SleepBench(folder, cell, corner, q)) as bench:
        for d in (0, 1):
            out[d] = {}
            for mode, level in (("asleep", 0), ("awake", 1)):
                found = bench.run(waves(cell, (0, [], SLEW), (d, [], SLEW), (level, [], SLEW)),
                                  LEAK_CHECK + 1e-9, lines, names, step=1e-9)
                label = f"D={d} Q={q} {mode}"
                check_state(cell, q, vdd, found, f"the leakage state {label}")
                if abs(found["level"] - q * vdd) > OFF * vdd:
                    raise cellbench.BenchError(f"{cell.output} left {q} in the leakage state {label}")
                early, late = -found["early"], -found["late"]
                if early <= 0 or late <= 0:
                    raise cellbench.BenchError(f"VDD current of {label} is {early:g} A, not drawn from VDD")
                if abs(late - early) > SETTLED * late:
                    raise cellbench.BenchError(f"VDD current of {label} moved from {early:g} A to {late:g} A "
                                               f"between {LEAK_READ * 1e9:g} and {LEAK_CHECK * 1e9:g} ns")
                out[d][mode] = early
    return out


# ---------------------------------------------------------------------------
# Retention through sleep
# ---------------------------------------------------------------------------

def sleep_times():
    """50 % times of the CLK rise and fall, the SLEEP_B fall and rise, and
    the stop time."""
    full = char.ramp(SLEW)
    rise = char.LEAD + full / 2
    fall = rise + full + HIGH_TIME
    asleep = fall + SLEEP_LATE
    awake = asleep + SLEEP_TIME
    return rise, fall, asleep, awake, awake + WAKE_READ


def hold(cell, corner, process, value, folder, ledger):
    """value captured over its complement, CLK low, D to the other value,
    SLEEP_TIME asleep and WAKE_READ awake again: Q at the SLEEP_B fall, its
    extreme from there to the end (the lowest of a one, the highest of a
    zero), and X2 at the end of sleep, all as shares of VDD."""
    case = cellbench.with_process(corner, process, TEMP, folder)
    vdd = case.vdd
    full = char.ramp(SLEW)
    rise, fall, asleep, awake, tstop = sleep_times()
    start = asleep - full / 2
    extreme = "min" if value else "max"
    lines = [f"meas tran qcap find v({cell.output}) at={start:.6g}",
             f"meas tran qext {extreme} v({cell.output}) from={start:.6g} to={tstop - 1e-12:.6g}",
             f"meas tran x2end find v(xdut.x2) at={awake - full / 2:.6g}"]
    with ledger.open(SleepBench(folder, cell, case, 1 - value)) as bench:
        bench.session.command(METHOD)
        found = bench.run(waves(cell, (0, [(rise, 1), (fall, 0)], SLEW),
                                (value, [(fall + D_LATE, 1 - value)], SLEW),
                                (1, [(asleep, 0), (awake, 1)], SLEW)),
                          tstop, lines, ["qcap", "qext", "x2end"], step=PRINT_STEP, max_step=SLEEP_TIME / STEPS)
    q_stored, q_extreme = found["qcap"] / vdd, found["qext"] / vdd
    if abs(q_stored - value) > OFF:
        raise cellbench.BenchError(f"{process}: no {WORDS[value]} was stored before SLEEP_B fell")
    return {"kept": kept(value, q_extreme), "q_extreme": q_extreme, "x2_end": found["x2end"] / vdd}


def kept(value, q_extreme):
    """Whether Q stayed within OFF of the rail of value."""
    return q_extreme >= 1 - OFF if value else q_extreme <= OFF


# ---------------------------------------------------------------------------
# Wake-up
# ---------------------------------------------------------------------------

# Each wake-up run starts asleep from a DC point (the storage nodes of the
# stored value held by .ic, everything else free), so the virtual rails start
# where a long sleep leaves them. One run per corner and value with 1 us of
# sleep entered from awake gave a clock-to-Q at 0 ps 2 to 3 ps longer than
# these (read to 1 ps), at most 0.8 % over the settled one (schematic,
# 84580cc). D is at the other value from the start, so the capture must move
# Q. The settled run is the same capture with SLEEP_B high throughout.

def capture(bench, target, delay):
    """CLK rises delay after SLEEP_B (None: awake throughout). Whether Q
    took target, and the clock-to-Q (None where Q never crossed 50 %)."""
    cell, vdd = bench.cell, bench.vdd
    full = char.ramp(SLEW)
    tclk = WAKE_AT + (delay or 0.0)
    tstop = tclk + full / 2 + WAKE_TAIL
    sleep_b = (1, [], SLEW) if delay is None else (0, [(WAKE_AT, 1)], SLEW)
    lines = [f"meas tran tq when v({cell.output})={vdd / 2:.6g} {EDGES[target]}=1 from={tclk:.6g}",
             f"meas tran qend find v({cell.output}) at={tstop - 1e-12:.6g}"]
    lines += state_lines(cell, bench.q, WAKE_AT - full / 2)
    found = bench.run(waves(cell, (0, [(tclk, 1)], SLEW), (target, [], SLEW), sleep_b),
                      tstop, lines, ["tq", "qend"] + state_names(cell, bench.q), may_fail=("tq",))
    check_state(cell, bench.q, vdd, found, "the wake-up run" if delay is not None else "the settled run")
    captured = abs(found["qend"] - target * vdd) <= OFF * vdd
    return {"captured": captured, "clk_q": None if found["tq"] is None else found["tq"] - tclk}


def prompt(run, settled):
    """Whether a wake-up capture took its value within PUSHOUT of the
    settled clock-to-Q."""
    return run["captured"] and run["clk_q"] is not None and run["clk_q"] <= (1 + PUSHOUT) * settled


def wake_setup(runs, settled, searched=None):
    """Least SLEEP_B-to-CLK time of a prompt capture, seconds: 0 where the
    capture at 0 ps is prompt, else the searched one. Every listed delay
    from there on must be prompt too."""
    if prompt(runs[0], settled):
        setup = 0.0
    elif searched is None:
        raise cellbench.BenchError("the capture at 0 ps is late and no later time was searched")
    else:
        setup = searched
    late = [ps for ps, run in sorted(runs.items()) if ps * 1e-12 >= setup and not prompt(run, settled)]
    if late:
        raise cellbench.BenchError(f"the capture at {late[0]} ps is late, after a prompt one at "
                                   f"{setup * 1e12:.1f} ps")
    return setup


def wake(cell, corner, q, folder, ledger):
    """Capture of 1 - q after q was stored: settled, at each listed delay,
    and the least delay of a prompt capture."""
    target = 1 - q
    with ledger.open(SleepBench(folder, cell, corner, q)) as bench:
        settled = capture(bench, target, None)
        if not settled["captured"] or settled["clk_q"] is None:
            raise cellbench.BenchError(f"the settled capture of {target} failed")
        settled = settled["clk_q"]
        runs = {ps: capture(bench, target, ps * 1e-12) for ps in DELAYS_PS}
        searched = None
        if not prompt(runs[0], settled):
            def probe(delay):
                run = capture(bench, target, delay)
                if not run["captured"] or run["clk_q"] is None:
                    return None
                return run["clk_q"] / settled - 1 - PUSHOUT

            searched, _ = search.boundary(probe, WAKE_LIMIT, 0.0, char.RESOLUTION, char.SEARCH_LIMIT)
    return {"settled": settled, "runs": runs, "setup": wake_setup(runs, settled, searched)}


def plan(cell, corner, processes=PROCESSES):
    jobs = []
    for q in (0, 1):
        jobs.append(cellbench.Job(f"leakage_{WORDS[q]}", functools.partial(leakage, cell, corner, q)))
        jobs.append(cellbench.Job(f"wake_{EDGES[1 - q]}", functools.partial(wake, cell, corner, q)))
    for process in processes:
        for value in (0, 1):
            jobs.append(cellbench.Job(f"hold_{WORDS[value]}_{process}",
                                      functools.partial(hold, cell, corner, process, value)))
    return jobs


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def ratios(results):
    """Asleep over awake VDD current by CLK-low state, of the stored values
    whose job ran."""
    out = {}
    for q in (0, 1):
        for d, modes in sorted(results.get(f"leakage_{WORDS[q]}", {}).items()):
            out[f"d{d}_q{q}"] = modes["asleep"] / modes["awake"]
    return out


def figures(results, processes=PROCESSES):
    """The printed figures, and notes; a group whose job failed is left
    out."""
    out, notes = {}, []

    # leakage
    by_state = ratios(results)
    if len(by_state) == 4:
        state, worst = cellbench.greatest(by_state)
        out["leakage_ratio"] = cellbench.upward(worst)
        notes.append(f"leakage_ratio is leakage_ratio_{state}")
    for q in (0, 1):
        for d, modes in sorted(results.get(f"leakage_{WORDS[q]}", {}).items()):
            state = f"d{d}_q{q}"
            out[f"leakage_ratio_{state}"] = by_state[state]
            out[f"leakage_asleep_{state}_pa"] = modes["asleep"] * 1e12
            out[f"leakage_awake_{state}_pa"] = modes["awake"] * 1e12

    # retention through sleep
    held = {}
    for value, word in WORDS.items():
        runs = {process: results[f"hold_{word}_{process}"] for process in processes
                if f"hold_{word}_{process}" in results}
        if len(runs) == len(processes):
            held[value] = int(all(run["kept"] for run in runs.values()))
        for process, run in runs.items():
            out[f"kept_{word}_{process}"] = int(run["kept"])
            out[f"sleep_q_{word}_{process}_pct"] = 100 * run["q_extreme"]
            out[f"sleep_x2_{word}_{process}_pct"] = 100 * run["x2_end"]
    if len(held) == 2:
        out["values_kept"] = sum(held.values())
        notes.append(f"values_kept counts the values held through {SLEEP_TIME * 1e3:g} ms of sleep at "
                     f"{TEMP} C over {' '.join(processes)}")
    for value, word in WORDS.items():
        if value in held:
            out[f"kept_{word}"] = held[value]

    # wake-up
    setups = {}
    for edge in EDGES.values():
        result = results.get(f"wake_{edge}")
        if result is None:
            continue
        setups[edge] = result["setup"]
        out[f"wake_setup_{edge}_ps"] = result["setup"] * 1e12
        out[f"wake_clk_q_settled_{edge}_ps"] = result["settled"] * 1e12
        for ps, run in sorted(result["runs"].items()):
            out[f"wake_{ps}ps_{edge}_captured"] = int(run["captured"])
            if run["clk_q"] is not None:
                out[f"wake_{ps}ps_{edge}_clk_q_ps"] = run["clk_q"] * 1e12
                out[f"wake_{ps}ps_{edge}_pushout_pct"] = 100 * (run["clk_q"] / result["settled"] - 1)
    if len(setups) == len(EDGES):
        edge, setup = cellbench.greatest(setups)
        out["wake_setup_ps"] = setup * 1e12
        if setup > 0:
            notes.append(f"the first capture after wake-up needs CLK {setup * 1e12:.1f} ps after SLEEP_B "
                         f"(Q {edge})")
    return out, notes


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def run(cell, corner, workers=None, processes=PROCESSES):
    ledger = cellbench.Ledger()
    results, errors = cellbench.run_jobs(plan(cell, corner, processes), corner.folder, ledger, workers)
    found, notes = figures(results, processes)
    return found, notes, ledger.seconds, errors


def main(argv=None):
    return cellbench.main(KIND, run, argv, cell="ddff_slp_1")


if __name__ == "__main__":
    sys.exit(main())
