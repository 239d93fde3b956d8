# ---------------------------------------------------------------------------
# char.py      flip-flop characterisation on the extracted netlist
# ---------------------------------------------------------------------------

import argparse
import concurrent.futures
import functools
import os
import pathlib
import re
import sys
import threading
import tomllib
from dataclasses import dataclass, field

from scstick import liberty, search, spice, table, verilog

ROOT = table.ROOT

# ---------------------------------------------------------------------------
# Grids and criteria
# ---------------------------------------------------------------------------

SLEWS           = (0.0186, 0.0966, 0.3294, 0.6408, 1.263)    # ns, 20-80 %
LOADS           = (0.001, 0.0234, 0.0648, 0.108, 0.18)       # pF
CONSTRAINT      = (0.0186, 0.51636, 1.263)                   # ns
MAX_TRANSITION  = 1.263
MAX_CAPACITANCE = 0.18
SLEW_SHARE      = 0.6       # 20-80 % of a straight ramp
PUSHOUT         = 1.10      # clock-to-Q degradation that ends a constraint
RESOLUTION      = 1e-12
SEARCH_LIMIT    = 30        # runs of one search
CONSTRAINT_LOAD = 0.0234    # pF on the output while constraints are searched
TSTEP           = 10e-12     # maximum step; 25 ps moved a slow-D setup by 14 ps

# Fixed brackets, seconds from the clock's 50 % point to the data's (setup,
# hold) or of the pulse (width): (passing end, failing end).
BRACKET = {
    "setup":      (-0.8e-9, 0.8e-9),
    "hold":       (1.1e-9, -0.4e-9),
    "width_high": (0.8e-9, 1e-12),
    "width_low":  (1.6e-9, 1e-12),
}

# First point of the first search of a bench; later searches start from the
# bench's last result.
START = {"setup": 0.0, "hold": 0.15e-9, "width_high": 0.15e-9, "width_low": 0.4e-9}


class CharError(Exception):
    pass


# ---------------------------------------------------------------------------
# Cell description
# ---------------------------------------------------------------------------

@dataclass
class Cell:
    name:   str
    ports:  tuple
    clock:  str
    data:   str
    output: str
    states: dict = field(default_factory=dict)    # (clk, q) -> {node: share of VDD}
    area:   float = 0.0
    ties:   dict = field(default_factory=dict)    # input held at a level: pin -> 0 or 1
    prior:  bool = False                          # delay edges follow a capture of the stored value

    @property
    def inputs(self):
        return (self.clock, self.data)


def load_cell(name, root=ROOT):
    path = table.table_path(name, root)
    try:
        data = table.read(path)
    except table.TableError as error:
        raise CharError(str(error))
    char = data.get("char")
    if not char:
        raise CharError(f"{path}: no [char] table")
    for key in ("clock", "data", "output", "state"):
        if key not in char:
            raise CharError(f"{path}: [char] has no '{key}'")

    states = {}
    for key, nodes in char["state"].items():
        words = dict(word.split("=") for word in key.split())
        states[(int(words[char["clock"]]), int(words[char["output"]]))] = nodes
    missing = {(c, q) for c in (0, 1) for q in (0, 1)} - set(states)
    if missing:
        raise CharError(f"{path}: [char.state] lacks {sorted(missing)}")

    lef = pathlib.Path(root) / "build" / "lef" / f"{name}.lef"
    ties = dict(char.get("ties", {}))
    for pin, level in ties.items():
        if pin not in data["ports"] or level not in (0, 1):
            raise CharError(f"{path}: [char] ties {pin} = {level!r}, not a port at 0 or 1")
    prior = char.get("prior_edge", False)
    if prior not in (True, False):
        raise CharError(f"{path}: [char] prior_edge = {prior!r}, not true or false")
    return Cell(name, tuple(data["ports"]), char["clock"], char["data"], char["output"],
                states, lef_area(lef), ties, prior)


def lef_area(path):
    try:
        text = pathlib.Path(path).read_text()
    except FileNotFoundError:
        raise CharError(f"{path}: no LEF (run scstick stick first)")
    for line in text.splitlines():
        words = line.replace(";", " ").split()
        if words[:1] == ["SIZE"] and len(words) >= 4 and words[2] == "BY":
            return round(float(words[1]) * float(words[3]), 4)
    raise CharError(f"{path}: no SIZE line")


# ---------------------------------------------------------------------------
# Waveforms
# ---------------------------------------------------------------------------

def ramp(slew_ns):
    """Full 0-100 % time of a straight ramp with this 20-80 % slew, seconds."""
    return slew_ns * 1e-9 / SLEW_SHARE


def pwl(start, events, full, vdd):
    """PWL points of a 0/1 signal starting at level start; events are
    (time of the 50 % point, new level). Ramps that overlap meet at a peak."""
    points = [(0.0, start * vdd)]
    level, previous = start, None
    for time, new in events:
        if new == level:
            continue
        if previous is not None and time <= previous:
            raise CharError(f"events out of order at {time:g}")
        begin, end = time - full / 2, time + full / 2
        if begin < 0:
            raise CharError(f"an event at {time:g} starts before 0")
        if previous is not None and begin < points[-1][0]:
            points.pop()
            peak = vdd * (time - previous) / (2 * full)
            points.append(((previous + time) / 2, vdd / 2 + peak if new == 0 else vdd / 2 - peak))
        else:
            points.append((begin, level * vdd))
        points.append((end, new * vdd))
        level, previous = new, time
    return points


def pwl_text(points):
    return " ".join(f"{time:.6g} {value:.6g}" for time, value in points)


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def netlist_path(cell, root=ROOT):
    path = pathlib.Path(root) / "build" / "extracted" / f"{cell.name}.spice"
    if not path.exists():
        raise CharError(f"{path}: no extracted netlist (run make extract)")
    return path


def instance(cell):
    """The cell, and a source on each input held at a level (PWL, so that a
    run can move it)."""
    nets = " ".join(cell.ports)
    lines = [f"V{pin} {pin} 0 PWL(0 {{{level}*vdd}} 1 {{{level}*vdd}})"
             for pin, level in sorted(cell.ties.items())]
    return "\n".join(lines + [f"XDUT {nets} {cell.name}"])


def transient_deck(cell, corner, clk, q, netlist, header=None, levels=None):
    """The cell with PWL inputs, a load and .ic levels of one state, or of
    every net where levels gives them in volts. The models come from header
    (a file, such as the one signoff hands a bench) or from the corner."""
    process, vdd, temp = corner
    if levels is None:
        state = cell.states[(clk, q)]
        ic = " ".join(f"v(xdut.{node.lower()})={level * vdd:g}" for node, level in state.items())
        ic += f" v({cell.output})={q * vdd:g}"
    else:
        items = [f"v({net})={level:.6g}" for net, level in levels.items()]
        ic = "\n+ ".join(" ".join(items[start:start + 8]) for start in range(0, len(items), 8))
    models = f".include {header}" if header else spice.header(process, vdd, temp).rstrip()
    return "\n".join([
        f"{cell.name} characterisation",
        models,
        f".include {netlist}",
        "VDD VDD 0 {vdd}",
        "VSS VSS 0 0",
        f"V{cell.clock} {cell.clock} 0 PWL(0 0 1 0)",
        f"V{cell.data} {cell.data} 0 PWL(0 0 1 0)",
        instance(cell),
        f"CL {cell.output} 0 1f",
        f".ic {ic}",
        ".end", ""])


PORT_COUNT = {"c": 2, "r": 2, "m": 4}


def inner_nets(netlist, cell):
    """Nets of the cell's subcircuit in netlist other than its ports, from
    the element lines (X lines end their nets before the subcircuit name)."""
    text = pathlib.Path(netlist).read_text()
    match = re.search(rf"^\.subckt\s+{re.escape(cell.name)}\s+([^\n]*)\n(.*?)^\.ends\b",
                      text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise CharError(f"{netlist}: no subcircuit {cell.name}")
    ports = {port.lower() for port in match.group(1).split()}
    nets = []
    for line in match.group(2).splitlines():
        words = line.split()
        if not words or words[0][0] in "*+.":
            continue
        kind = words[0][0].lower()
        if kind == "x":
            plain = [word for word in words[1:] if "=" not in word]
            found = plain[:-1]
        elif kind in PORT_COUNT:
            found = words[1:1 + PORT_COUNT[kind]]
        else:
            raise CharError(f"{netlist}: element {words[0]} of {cell.name} is not read here")
        nets += [net.lower() for net in found if net.lower() not in ports and net != "0"]
    if not nets:
        raise CharError(f"{netlist}: {cell.name} has no inner nets")
    return list(dict.fromkeys(nets))


def leakage_deck(cell, corner, netlist):
    """The cell with DC inputs and .ic levels set by parameters."""
    process, vdd, temp = corner
    nodes = sorted(next(iter(cell.states.values())))
    ic = " ".join(f"v(xdut.{node.lower()})={{ic_{node.lower()}*vdd}}" for node in nodes)
    params = " ".join(f"ic_{node.lower()}=0" for node in nodes)
    return "\n".join([
        f"{cell.name} leakage",
        spice.header(process, vdd, temp).rstrip(),
        f".include {netlist}",
        f".param level_clk=0 level_d=0 level_q=0 {params}",
        "VDD VDD 0 {vdd}",
        "VSS VSS 0 0",
        f"V{cell.clock} {cell.clock} 0 {{level_clk*vdd}}",
        f"V{cell.data} {cell.data} 0 {{level_d*vdd}}",
        instance(cell),
        f"CL {cell.output} 0 1f",
        f".ic {ic} v({cell.output})={{level_q*vdd}}",
        ".end", ""])


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

class Bench:
    """One session of the cell in one stored state; each run sets the input
    waveforms and the load with alter, so the deck is read once."""

    def __init__(self, folder, cell, corner, clk, q, netlist, header=None):
        self.cell = cell
        self.vdd = corner[1]
        self.settled = {}
        self.last = {}
        self.state_clk = clk
        self.state_q = q
        self.setup = (pathlib.Path(folder), corner, netlist, header)
        self.session = spice.Session(folder, transient_deck(cell, corner, clk, q, netlist, header))
        self.histories = {}

    @property
    def runs(self):
        return self.session.runs + sum(session.runs for session in self.histories.values())

    def phases(self, d):
        """CLK levels at which an earlier cycle can change D to d: none
        changes it when d is stored. A bench that starts in CLK high can
        change D only after its capture, in CLK high."""
        if d == self.state_q or self.state_clk:
            return ("high",)
        return PHASES

    def history(self, d, phase="high"):
        """A session that starts from the levels of every net after an
        earlier cycle of the cell: CLK captures the stored value with D at
        that value, D goes to d PRIOR_D after the CLK ramp (phase high) or
        in the middle of CLK low (phase low), and CLK ends at the bench's
        level. Each CLK level lasts HISTORY_PHASE beyond its ramp. Kept per
        bench."""
        if phase not in self.phases(d):
            raise CharError(f"{self.cell.name}: no earlier D change to {d} in CLK {phase} "
                            f"from CLK {self.state_clk}, Q {self.state_q}")
        if (d, phase) in self.histories:
            return self.histories[(d, phase)]
        folder, corner, netlist, header = self.setup
        cell, q, slew = self.cell, self.state_q, SLEWS[0]
        full = ramp(slew)
        first = LEAD + full / 2
        if self.state_clk:
            rise = first + full + HISTORY_PHASE
            clk, tstop = (1, [(first, 0), (rise, 1)], slew), rise + full / 2 + HISTORY_PHASE
        else:
            rise = first
            clk = (0, [(rise, 1), (rise + full + HISTORY_PHASE, 0)], slew)
            tstop = rise + 1.5 * full + 2 * HISTORY_PHASE
        change = rise + full + PRIOR_D if phase == "high" else tstop - HISTORY_PHASE / 2
        data = (q, [] if d == q else [(change, d)], slew)
        nets = [f"xdut.{net}" for net in inner_nets(netlist, cell)] + [cell.output.lower()]
        lines = [f"meas tran level{index} find v({net}) at={{tstop}}" for index, net in enumerate(nets)]
        found = self.run(clk, data, CONSTRAINT_LOAD, tstop, lines, [f"level{index}" for index in range(len(nets))])
        levels = {net: found[f"level{index}"] for index, net in enumerate(nets)}
        if abs(levels[cell.output.lower()] - q * self.vdd) > 0.1 * self.vdd:
            raise CharError(f"{cell.name}: the earlier capture of {q} failed")
        self.histories[(d, phase)] = spice.Session(
            folder / f"history_{d}_{phase}", transient_deck(cell, corner, self.state_clk, q, netlist, header, levels))
        return self.histories[(d, phase)]

    def run(self, clk, data, load, tstop, lines, names, may_fail=(), tie=None, history=None, phase="high"):
        """clk and data are (start level, events, slew in ns); tie moves one
        tied input as (pin, events, slew), and the others stay at their level.
        With history = d the run starts from the levels of history(d, phase)."""
        vdd = self.vdd
        text = [f"alter @v{self.cell.clock.lower()}[pwl] = [ {pwl_text(pwl(clk[0], clk[1], ramp(clk[2]), vdd))} ]",
                f"alter @v{self.cell.data.lower()}[pwl] = [ {pwl_text(pwl(data[0], data[1], ramp(data[2]), vdd))} ]",
                f"alter cl {load * 1e-12:.6g}"]
        for pin, level in sorted(self.cell.ties.items()):
            events, slew = (tie[1], tie[2]) if tie and tie[0] == pin else ([], clk[2])
            text.append(f"alter @v{pin.lower()}[pwl] = [ {pwl_text(pwl(level, events, ramp(slew), vdd))} ]")
        text.append(f"tran {TSTEP:g} {tstop:.6g}")
        text += [line.format(vdd=vdd, half=vdd / 2, low=0.2 * vdd, high=0.8 * vdd, tstop=tstop - 1e-12)
                 for line in lines]
        session = self.session if history is None else self.history(history, phase)
        return session.measure("\n".join(text), names, may_fail)

    def close(self):
        return self.session.close() + sum(session.close() for session in self.histories.values())


def edge(level):
    return "rise" if level else "fall"


def output_lines(q, after=None):
    """Measures of an output edge towards level q: 50 % time and 20-80 % slew,
    the first such edge after the time after when it is given."""
    first, second = ("low", "high") if q else ("high", "low")
    start = "" if after is None else f" from={after:.6g}"
    return [f"meas tran tq when v({{output}})={{half}} {edge(q)}=1{start}",
            f"meas tran ta when v({{output}})={{{first}}} {edge(q)}=1{start}",
            f"meas tran tb when v({{output}})={{{second}}} {edge(q)}=1{start}"]


def fill(cell, lines):
    return [line.replace("{output}", cell.output).replace("{clock}", cell.clock)
            .replace("{data}", cell.data) for line in lines]


# ---------------------------------------------------------------------------
# Tasks: each returns a record and runs in a bench of its state
# ---------------------------------------------------------------------------

LEAD = 0.1e-9      # quiet time before the first ramp
SETTLE = 1.0e-9    # time after the last ramp, plus 30 ns/pF of load


def settle(load):
    return SETTLE + 30e-9 * load


# A prior capture cycle: CLK high and low times beyond the ramps, and the D
# change after the end of the first CLK ramp
PRIOR_HIGH = 1.5e-9
PRIOR_LOW  = 2.5e-9
PRIOR_D    = 0.75e-9

# Constraint and width runs start from the levels that an earlier cycle left
# on every net (Bench.history). From the .ic levels alone the nets that no
# state names start where the cell never is in use. Where that cycle changes
# D, a search takes the worse of a change in CLK high and one in CLK low.
# The two leave different charge on the nodes between the D and CLK devices
# of a stack, and which of them gives the longer hold depends on the corner.
HISTORY_PHASE = 2.5e-9
PHASES        = ("high", "low")


def delay_task(bench, slew, load, d):
    """Capture d over its complement: clock-to-Q, output slew, energy. A cell
    with prior_edge first captures its stored value one cycle earlier, so
    that its inner nodes hold what an earlier write left there."""
    cell = bench.cell
    full = ramp(slew)
    if cell.prior:
        first = LEAD + full / 2
        tclk = first + full + PRIOR_HIGH + full + PRIOR_LOW
        clk = (0, [(first, 1), (first + full / 2 + PRIOR_HIGH + full / 2, 0), (tclk, 1)], slew)
        data = (1 - d, [(first + full + PRIOR_D, d)], slew)
        rise = 2
    else:
        tclk = LEAD + full / 2
        clk, data, rise = (0, [(tclk, 1)], slew), (d, [], slew), 1
    tstop = tclk + full / 2 + settle(load)
    start = tclk - full / 2
    lines = fill(cell, [f"meas tran tclk when v({{clock}})={{half}} rise={rise}"]
                 + output_lines(d, start if cell.prior else None) + [
        "meas tran qend find v({output}) at={tstop}",
        f"meas tran charge integ i(vdd) from={start:.6g} to={{tstop}}"])
    found = bench.run(clk, data, load, tstop, lines, ["tclk", "tq", "ta", "tb", "qend", "charge"])
    if abs(found["qend"] - d * bench.vdd) > 0.1 * bench.vdd:
        raise CharError(f"{cell.name}: capture of {d} failed at slew {slew}, load {load}")
    energy = -found["charge"] * bench.vdd
    return {"delay": found["tq"] - found["tclk"], "transition": found["tb"] - found["ta"],
            "energy": energy, "window": tstop - start}


def toggle_task(bench, pin, slew, state):
    """An input up and down while Q keeps state (CLK with D equal to the
    stored value, or D with CLK low): the supply energy of each edge and the
    charge drawn from the input's source on the way up and down."""
    cell = bench.cell
    full = ramp(slew)
    rise = LEAD + full / 2
    fall = rise + full + SETTLE
    tstop = fall + full / 2 + SETTLE
    middle = fall - full / 2
    source = f"v{pin.lower()}"
    lines = [f"meas tran erise integ i(vdd) from={rise - full / 2:.6g} to={middle:.6g}",
             f"meas tran efall integ i(vdd) from={middle:.6g} to={{tstop}}",
             f"meas tran crise integ i({source}) from={rise - full / 2:.6g} to={middle:.6g}",
             f"meas tran cfall integ i({source}) from={middle:.6g} to={{tstop}}",
             "meas tran qend find v(" + cell.output + ") at={tstop}"]
    toggled = (0, [(rise, 1), (fall, 0)], slew)
    if pin == cell.clock:
        clk, data = toggled, (state, [], slew)
    else:
        clk, data = (0, [], slew), toggled
    found = bench.run(clk, data, LOADS[0], tstop, lines, ["erise", "efall", "crise", "cfall", "qend"])
    if abs(found["qend"] - state * bench.vdd) > 0.1 * bench.vdd:
        raise CharError(f"{cell.name}: {cell.output} moved while {pin} toggled")
    vdd = bench.vdd
    return {"rise": -found["erise"] * vdd, "fall": -found["efall"] * vdd,
            "rise_window": middle - (rise - full / 2), "fall_window": tstop - middle,
            "cap_rise": -found["crise"] / vdd, "cap_fall": found["cfall"] / vdd}


def tie_task(bench, pin, slew):
    """A tied input away from its level and back with CLK low: the charge
    drawn from its source on each edge, as a capacitance."""
    cell = bench.cell
    level = cell.ties[pin]
    full = ramp(slew)
    first = LEAD + full / 2
    second = first + full + SETTLE
    tstop = second + full / 2 + SETTLE
    middle = second - full / 2
    source = f"v{pin.lower()}"
    lines = [f"meas tran cfirst integ i({source}) from={first - full / 2:.6g} to={middle:.6g}",
             f"meas tran csecond integ i({source}) from={middle:.6g} to={{tstop}}"]
    found = bench.run((0, [], slew), (bench.state_q, [], slew), LOADS[0], tstop, lines,
                      ["cfirst", "csecond"], tie=(pin, [(first, 1 - level), (second, level)], slew))
    vdd = bench.vdd
    charges = {1 - level: found["cfirst"], level: found["csecond"]}
    return {"cap_rise": -charges[1] / vdd, "cap_fall": charges[0] / vdd}


SETTLED_LOW = 2.5e-9    # CLK low before the reference edge of a low pulse


def settled_delay(bench, target, clk_slew, low_pulse, phase="high"):
    """Clock-to-Q of a capture of target with the data still, from the
    bench's state (Q at the other level) after history(target, phase): a
    rising edge, or for a low pulse a falling edge and a long CLK low before
    it. Kept per bench."""
    key = (target, clk_slew, low_pulse, phase)
    if key in bench.settled:
        return bench.settled[key]
    half = ramp(clk_slew) / 2
    start = LEAD + half
    if low_pulse:
        tclk = start + SETTLED_LOW
        clk = (1, [(start, 0), (tclk, 1)], clk_slew)
    else:
        tclk = start
        clk = (0, [(tclk, 1)], clk_slew)
    tstop = tclk + half + TAIL
    lines = fill(bench.cell, [f"meas tran tq when v({{output}})={{half}} {edge(target)}=1 from={tclk:.6g}",
                              "meas tran qend find v({output}) at={tstop}"])
    found = bench.run(clk, (target, [], clk_slew), CONSTRAINT_LOAD, tstop, lines, ["tq", "qend"],
                      history=target, phase=phase)
    if abs(found["qend"] - target * bench.vdd) > 0.1 * bench.vdd:
        raise CharError(f"{bench.cell.name}: the reference capture of {target} failed")
    bench.settled[key] = found["tq"] - tclk
    return bench.settled[key]


def capture_probe(bench, target, waveforms, delay, history=None, phase="high"):
    """A probe for search.boundary. waveforms(t, tail) gives, for the
    searched time t, the clk and data inputs, the 50 % time of the capturing
    clock edge and the stop time. The score is how far Q is from 50 % at
    PUSHOUT times the settled delay after that edge, and None for a wrong
    final value."""
    cell, vdd = bench.cell, bench.vdd
    tail = max(TAIL_LEAST, TAIL_SHARE * delay)

    def probe(t):
        clk, data, tclk, tstop = waveforms(t, tail)
        lines = fill(cell, ["meas tran qend find v({output}) at={tstop}",
                            f"meas tran qobs find v({{output}}) at={tclk + PUSHOUT * delay:.6g}"])
        found = bench.run(clk, data, CONSTRAINT_LOAD, tstop, lines, ["qend", "qobs"], history=history,
                          phase=phase)
        if abs(found["qend"] - target * vdd) > 0.1 * vdd:
            return None
        share = found["qobs"] / vdd
        return (0.5 - share) if target else (share - 0.5)

    return probe


# Time after the last ramp of a constraint or width run: TAIL_SHARE times
# the settled clock-to-Q, at least TAIL_LEAST (TAIL for the reference run).
# dice_ddff_1 at ss takes over 1 ns from CLK to Q at the constraint load.
TAIL       = 2.0e-9
TAIL_SHARE = 2.5
TAIL_LEAST = 0.4e-9


def probes(bench, target, waveforms, clk_slew, low_pulse, d):
    """One capture probe for each earlier D change to d (Bench.phases),
    each against its own settled delay, made when the search reaches it."""
    made = {}

    def probe(phase, t):
        if phase not in made:
            delay = settled_delay(bench, target, clk_slew, low_pulse, phase)
            made[phase] = capture_probe(bench, target, waveforms, delay, d, phase)
        return made[phase](t)

    return [functools.partial(probe, phase) for phase in bench.phases(d)]


def constraint_task(bench, kind, d_new, d_slew, clk_slew):
    """Setup or hold of a data edge towards d_new, in seconds, and the runs
    taken: the worse over the earlier D changes. Setup captures d_new; hold
    keeps the old value. Every run starts LEAD before its first ramp. The
    search starts from the bench's last result of the same kind, when there
    is one."""
    d_old = 1 - d_new
    target = d_new if kind == "setup" else d_old
    clk_half, d_half = ramp(clk_slew) / 2, ramp(d_slew) / 2

    def waveforms(t, tail):
        tclk = LEAD + max(clk_half, d_half - t)
        tstop = tclk + max(clk_half, t + d_half) + tail
        return (0, [(tclk, 1)], clk_slew), (d_old, [(tclk + t, d_new)], d_slew), tclk, tstop

    passing, failing = BRACKET[kind]
    t, runs = search.boundary_of_all(probes(bench, target, waveforms, clk_slew, False, d_old),
                                     passing, failing, RESOLUTION, SEARCH_LIMIT,
                                     bench.last.get(kind, START[kind]))
    bench.last[kind] = t
    return {"value": -t if kind == "setup" else t, "runs": runs}


def width_task(bench, level, d, clk_slew):
    """Shortest CLK pulse at level (1 high, 0 low) that captures d, the
    worse over the earlier D changes. A high pulse starts with the capturing
    edge; a low pulse ends with it."""
    half = ramp(clk_slew) / 2
    start = LEAD + half

    def waveforms(w, tail):
        tclk = start if level else start + w
        tstop = start + w + half + tail
        return (1 - level, [(start, level), (start + w, 1 - level)], clk_slew), (d, [], clk_slew), tclk, tstop

    kind = "width_high" if level else "width_low"
    passing, failing = BRACKET[kind]

    # The failing end is the shortest pulse a ramp can make. Where even that
    # captures, the cell has no width limit to find, and the shortest pulse
    # tried is what Liberty states.
    w, runs = search.boundary_of_all(probes(bench, d, waveforms, clk_slew, not level, d),
                                     passing, failing, RESOLUTION, SEARCH_LIMIT,
                                     bench.last.get(kind, START[kind]), open_failing=True)
    if w == failing:
        print(f"scstick char: {bench.cell.name}: a CLK {'high' if level else 'low'} pulse of "
              f"{failing * 1e12:g} ps captures {d} at slew {clk_slew} ns; stated as the width", flush=True)
    bench.last[kind] = w
    return {"value": w, "runs": runs}


# ---------------------------------------------------------------------------
# Leakage
# ---------------------------------------------------------------------------

LEAK_SETTLE = 20e-9


def leakage_task(session, cell, vdd, clk, d, q):
    """Supply current LEAK_SETTLE after the .ic levels are let go. At the
    initial point itself the held nodes draw their leakage from the .ic
    source instead of VDD, which read up to 40 % low at tt."""
    state = cell.states[(clk, q)]
    params = [f"alterparam level_clk={clk}", f"alterparam level_d={d}", f"alterparam level_q={q}"]
    params += [f"alterparam ic_{node.lower()}={level}" for node, level in state.items()]
    at = LEAK_SETTLE - 0.1e-9
    found = session.measure("\n".join(params + [
        "reset", f"tran 100p {LEAK_SETTLE:g} 0 1n",
        f"meas tran current find i(vdd) at={at:g}",
        f"meas tran level find v({cell.output}) at={at:g}"]), ["current", "level"])
    if abs(found["level"] - q * vdd) > 0.1 * vdd:
        raise CharError(f"{cell.name}: {cell.output} left {q} in the leakage state "
                        f"{cell.clock}={clk} {cell.data}={d}")
    return -found["current"] * vdd


# ---------------------------------------------------------------------------
# Plan and run
# ---------------------------------------------------------------------------

@dataclass
class Job:
    name:  str
    clk:   int                  # clock level and stored value of the bench
    q:     int
    tasks: list                 # (key, function, arguments)


def plan(cell):
    """The jobs of one corner, each one ngspice session."""
    n, m, k = len(SLEWS), len(LOADS), len(CONSTRAINT)
    jobs = []
    for d in (1, 0):
        tasks = [(("delay", (d, s, c)), delay_task, (SLEWS[s], LOADS[c], d))
                 for s in range(n) for c in range(m)]
        tasks += [(("clock_energy", (1 - d, s)), toggle_task, (cell.clock, SLEWS[s], 1 - d))
                  for s in range(n)]
        if d:
            tasks += [(("data_energy", (0, s)), toggle_task, (cell.data, SLEWS[s], 0)) for s in range(n)]
            tasks += [(("tie", pin), tie_task, (pin, SLEWS[0])) for pin in sorted(cell.ties)]
        jobs.append(Job(f"edge_{d}", 0, 1 - d, tasks))
    for kind in ("setup", "hold"):
        for d_new in (1, 0):
            q = 1 - d_new if kind == "setup" else d_new
            for i in range(k):
                tasks = [((kind, (d_new, i, j)), constraint_task, (kind, d_new, CONSTRAINT[i], CONSTRAINT[j]))
                         for j in range(k)]
                jobs.append(Job(f"{kind}_{d_new}_{i}", 0, q, tasks))
    for level in (1, 0):
        for d in (1, 0):
            tasks = [(("width", (level, d, j)), width_task, (level, d, CONSTRAINT[j])) for j in range(k)]
            jobs.append(Job(f"width_{level}_{d}", 1 - level, 1 - d, tasks))
    return jobs


class Progress:
    def __init__(self, label, total):
        self.label, self.total, self.done, self.runs = label, total, 0, 0
        self.lock = threading.Lock()

    def step(self, runs):
        with self.lock:
            self.done += 1
            self.runs += runs
            if self.done == self.total or self.done % 10 == 0:
                print(f"scstick char: {self.label}: {self.done} of {self.total} points, {self.runs} runs",
                      flush=True)


def run_job(job, cell, corner, netlist, folder, progress):
    bench = Bench(folder / job.name, cell, corner, job.clk, job.q, netlist)
    results = {}
    try:
        for key, function, arguments in job.tasks:
            before = bench.runs
            results[key] = function(bench, *arguments)
            progress.step(bench.runs - before)
    finally:
        seconds = bench.close()
    return results, seconds, bench.runs


def run_leakage(cell, corner, netlist, folder, progress):
    session = spice.Session(folder / "leakage", leakage_deck(cell, corner, netlist))
    results = {}
    try:
        for clk in (0, 1):
            for d in (0, 1):
                for q in (0, 1):
                    results[("leakage", (clk, d, q))] = leakage_task(session, cell, corner[1], clk, d, q)
                    progress.step(1)
    finally:
        seconds = session.close()
    return results, seconds, session.runs


def characterise(cell, corner_name, root=ROOT, workers=None):
    """All tables of one cell at one corner; returns (result, core-seconds)."""
    corner = spice.CORNERS[corner_name]
    netlist = netlist_path(cell, root)
    folder = pathlib.Path(root) / "build" / "char" / cell.name / corner_name
    jobs = plan(cell)
    progress = Progress(f"{cell.name} {corner_name}", sum(len(job.tasks) for job in jobs) + 8)
    workers = workers or os.cpu_count() or 1

    found, seconds, lines = {}, 0.0, []
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        futures = {"leakage": pool.submit(run_leakage, cell, corner, netlist, folder, progress)}
        futures.update((job.name, pool.submit(run_job, job, cell, corner, netlist, folder, progress))
                       for job in jobs)
        for name, future in futures.items():
            results, used, runs = future.result()
            found.update(results)
            seconds += used
            lines.append(f"{name:<12} {runs:>5} {used:>8.1f}")
    write_atomic(folder / "jobs.txt", f"{'job':<12} {'runs':>5} {'core-s':>8}\n" + "\n".join(lines) + "\n")

    result = {"cell": {"name": cell.name, "clock": cell.clock, "data": cell.data,
                       "output": cell.output, "area": cell.area},
              "corner": {"name": corner_name, "vdd": corner[1], "temp": corner[2]},
              "grid": grid(),
              "delay": {}, "clock_energy": {}, "data_energy": {}, "setup": {}, "hold": {},
              "width": {}, "leakage": {}, "tie": {}, "ties": dict(cell.ties), "runs": progress.runs}
    for (kind, key), value in found.items():
        result[kind][key] = value["value"] if kind in ("setup", "hold", "width") else value
    return result, seconds


def grid():
    return {"slews": SLEWS, "loads": LOADS, "constraint": CONSTRAINT,
            "max_transition": MAX_TRANSITION, "max_capacitance": MAX_CAPACITANCE}


# ---------------------------------------------------------------------------
# Outputs
# ---------------------------------------------------------------------------

BUDGET = 120    # core-seconds per cell and corner, one constrained data pin


def library_cells(root=ROOT):
    config = pathlib.Path(root) / "signoff" / "scstick.toml"
    try:
        return tomllib.loads(config.read_text())["library"]["cells"]
    except (FileNotFoundError, KeyError, tomllib.TOMLDecodeError) as error:
        raise CharError(f"{config}: no [library] cells ({error})")


def corner_dict(name):
    process, vdd, temp = spice.CORNERS[name]
    return {"name": name, "vdd": vdd, "temp": temp}


def write_atomic(path, text):
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    part = path.with_suffix(path.suffix + ".part")
    part.write_text(text)
    part.replace(path)


def write_cell(result, root=ROOT):
    corner = result["corner"]["name"]
    name = result["cell"]["name"]
    text = liberty.library_text(name, result["corner"], result["grid"], [liberty.flip_flop(result)])
    path = pathlib.Path(root) / "build" / "lib" / corner / f"{name}.lib"
    write_atomic(path, text)
    return path


def write_merged(corner, root=ROOT):
    cells = library_cells(root)
    folder = pathlib.Path(root) / "build" / "lib" / corner
    paths = {cell: folder / f"{cell}.lib" for cell in cells}
    text = liberty.merge(f"scstick_{corner}", corner_dict(corner), grid(), paths, cells)
    path = folder / f"scstick_{corner}.lib"
    write_atomic(path, text)
    return path


def write_verilog(cell, root=ROOT, corner="tt"):
    path = pathlib.Path(root) / "build" / "lib" / corner / f"{cell.name}.lib"
    if not path.exists():
        raise CharError(f"{path}: no typical Liberty of {cell.name}")
    groups = liberty.cells_of(path.read_text(), path)
    text = verilog.flip_flop(cell.name, cell.clock, cell.data, cell.output, groups[cell.name],
                             liberty.condition_name(corner_dict(corner)), cell.ties)
    out = pathlib.Path(root) / "build" / "verilog" / f"{cell.name}.v"
    write_atomic(out, text)
    return out


def main(argv, root=ROOT):
    parser = argparse.ArgumentParser(prog="scstick char")
    parser.add_argument("cell", nargs="?")
    parser.add_argument("--corner", default="tt,ss")
    parser.add_argument("--merge", action="store_true",
                        help="merge the one-cell Liberty files of the listed cells")
    parser.add_argument("--jobs", type=int, default=None)
    args = parser.parse_args(argv)
    corners = [name for name in args.corner.split(",") if name]
    root = pathlib.Path(root)
    try:
        for name in corners:
            if name not in spice.CORNERS:
                raise CharError(f"unknown corner {name!r} (known: {', '.join(spice.CORNERS)})")
        if args.cell is None and not args.merge:
            raise CharError("give a cell, or --merge")
        if args.cell:
            cell = load_cell(args.cell, root)
            for name in corners:
                result, seconds = characterise(cell, name, root, args.jobs)
                path = write_cell(result, root)
                note = "" if seconds <= BUDGET else f", over the budget of {BUDGET}"
                print(f"scstick char: {cell.name} {name}: {result['runs']} runs, "
                      f"{seconds:.1f} core-seconds{note}")
                print(path.relative_to(root))
            if "tt" in corners:
                print(write_verilog(cell, root).relative_to(root))
        if args.merge:
            for name in corners:
                print(write_merged(name, root).relative_to(root))
    except (CharError, spice.SpiceError, search.NotBracketed, search.NotConverged,
            liberty.LibertyError, verilog.VerilogError) as error:
        print(f"scstick char: {error}", file=sys.stderr)
        return 1
    return 0
