#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# run_seu.py      critical charge of ddff cells and the kit's reference
# ---------------------------------------------------------------------------

import dataclasses
import functools
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from scstick import cellbench, char, seu, spice  # noqa: E402

KIND = "seu"
NAME = f"ddff_1_{KIND}"      # with --cell, CELL_seu

# ---------------------------------------------------------------------------
# Conditions
# ---------------------------------------------------------------------------

SLEW    = char.SLEWS[0]               # ns, 20-80 %, CLK and D
LOAD    = 0.005                       # pF on Q
HIGH    = 1.5e-9                      # CLK high
LOW     = 2e-9                        # CLK low
STEP    = 25e-12                      # largest time step
SETTLED = 0.25                        # share of VDD by which a node may leave its level before a strike
LATE    = 0.4                         # the same for a late net with no level
FLIP    = 100e-12                     # D goes opposite this long before the CLK-high strike (data = "opposite")

# The strike of each phase falls in its middle, and the nodes must have
# settled by then. At ss X1 reaches 90 % of VDD 704 ps (ddff_1) and 743 ps
# (ddff_slp_1) after the CLK fall with a one stored, and X2 of ddff_slp_1
# falls to 10 % 541 ps after the CLK rise with a zero stored; with 1 ns phases
# the level checks stopped the bench on both.
#
# With data = "opposite" D changes late in CLK high, after the window has
# closed. The write window of the dice_ddff_1 schematic closes 208 ps before
# the strike at tt, which leaves 92 ps before the D ramp starts; the run with
# no strike checks the order. At ss it closes 156 ps after the strike, and
# the CLK-high jobs stop (doc/seu/seu.rst, section 7).
#
# In the late phase D starts to change where the late_after net falls
# through VDD/2, the end of the evaluation window as the timing bench takes
# it, so its 50 % point is half a ramp (15.5 ps) later. That is after the
# hold time of the dice_ddff_1 schematic at tt and ss. The late strikes
# start there, when CLKB is still at about 18 % to 28 % of VDD, so a late
# net with no level is struck from the nearer rail, and only a net within
# 10 % of VDD of VDD/2 stops the job.
#
# In the runs looked at, the operating point under .ic failed its first
# Newton attempt and went on to gmin stepping. noopiter skips that attempt and
# saves a fifth of the time of a short run, with the same solution.
OPTIONS = "option noopiter"

# The PWL strike puts a time point on each of its corners, and the clock
# ramps are breakpoints too. A largest step of 25 ps in place of char's
# 10 ps, tried with 1 ns of CLK high, gave the same critical charges of ddff_1
# and the reference at tt and ss but for five of 54, each one bisection step
# (0.7 %) apart, in 25 % to 30 % less time. 50 ps saved no more.

# ---------------------------------------------------------------------------
# Reference
# ---------------------------------------------------------------------------

REFERENCE_NETLIST = spice.kit_dir() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
REFERENCE_PORTS   = ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"]

# Storage nodes of sg13g2_dfrbpq_1 in the kit netlist: the master latch
# (net6, and net4 after the inverter XN8/XP8) holds while CLK is high, the
# slave latch (net5, and net2 after the NAND XP12/XN12) while CLK is low.
# Db, net1 and Q are driven by gates from these and store nothing. With D
# held at the stored value the master holds it in both phases.
REFERENCE_NODES = ("net6", "net4", "net5", "net2")


def reference_states():
    return {(clk, q): {"net6": 1 - q, "net4": q, "net5": q, "net2": 1 - q, "net1": 1 - q}
            for clk in (0, 1) for q in (0, 1)}


# RESET_B, the fourth port, is tied to VDD by the instance's nets
REFERENCE = char.Cell(name=seu.REFERENCE, ports=("Q", "CLK", "D", "VDD", "VDD", "VSS"),
                      clock="CLK", data="D", output="Q", states=reference_states())


# ---------------------------------------------------------------------------
# Struck cells
# ---------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Target:
    cell:    char.Cell
    netlist: pathlib.Path
    nodes:   seu.Nodes
    prefix:  str             # of the printed figures


def node_net(cell, node):
    """The net a node's source is tied to: a port as it is, an inner net in
    lower case, as the extraction writes it."""
    for port in cell.ports:
        if port.lower() == node.lower():
            return port
    return node.lower()


def inner(cell, nodes):
    found = []
    for node in nodes:
        net = node_net(cell, node)
        if net not in cell.ports and net not in found:
            found.append(net)
    return found


def window_nets(target):
    """The nets that open and close the window, as the deck names them."""
    return tuple(node_net(target.cell, net) for net in target.nodes.window_nets)


def watched(target):
    """Whether the phase jobs time the window: with window nodes, and where
    D changes in CLK high."""
    return bool(target.nodes.window) or target.nodes.opposite


def late_nets(target):
    """The late nets with the nets that time the late window."""
    nodes = target.nodes
    return nodes.late + (nodes.late_after,) + nodes.window_nets if nodes.late else ()


def late_target(target):
    """The target with its late nets as the struck nodes."""
    return dataclasses.replace(target, nodes=dataclasses.replace(target.nodes, nodes=target.nodes.late))


def exposed_text(target, extra=()):
    """The target's subcircuit with its struck inner nets (and extra nets)
    as ports; a node missing from the netlist raises BenchError."""
    cell = target.cell
    text = target.netlist.read_text()
    nets = inner(cell, list(target.nodes.nodes) + list(extra))
    return cellbench.expose(text, cell.name, nets, f"{cell.name}_seu"), nets


def reference_target():
    if not REFERENCE_NETLIST.is_file():
        raise cellbench.BenchError(f"{REFERENCE_NETLIST}: no such file")
    ports, body = cellbench.subckt(REFERENCE_NETLIST.read_text(), REFERENCE.name)
    if ports != REFERENCE_PORTS:
        raise cellbench.BenchError(f"{REFERENCE.name} has the ports {' '.join(ports)}")
    for node in REFERENCE_NODES:
        if not cellbench.has_net(body, node):
            raise cellbench.BenchError(f"{REFERENCE.name} has no net {node}")
    return Target(REFERENCE, REFERENCE_NETLIST, seu.Nodes(REFERENCE_NODES), "ref_")


def level(cell, state, node):
    """Level (0 or 1) of a node in a [char.state] entry, or of the output."""
    for name, value in state.items():
        if name.lower() == node.lower():
            return value
    if node.lower() == cell.output.lower():
        return None
    raise cellbench.BenchError(f"{cell.name}: {node} has no level in [char.state]")


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def deck(target, corner, start, value, nets):
    """The target in the state (CLK, Q) = (start, value), with PWL sources on
    CLK and D and one strike source per node, all at zero."""
    cell = target.cell
    state = cell.states[(start, value)]
    ic = []
    for node, share in state.items():
        net = node.lower()
        ic.append(f"v({net})={share * corner.vdd:g}" if net in nets else f"v(xdut.{net})={share * corner.vdd:g}")
    ic.append(f"v({cell.output})={value * corner.vdd:g}")
    ties = [f"V{pin} {pin} 0 PWL(0 {{{tied}*vdd}} 1 {{{tied}*vdd}})" for pin, tied in sorted(cell.ties.items())]
    strikes = [f"I{node.lower()} {node_net(cell, node)} 0 PWL(0 0 1 0)" for node in target.nodes.nodes]
    return "\n".join([
        f"{cell.name} single-event strikes",
        f".include {corner.header}",
        ".include exposed.spice",
        "VDD VDD 0 {vdd}",
        "VSS VSS 0 0",
        f"V{cell.clock} {cell.clock} 0 PWL(0 0 1 0)",
        f"V{cell.data} {cell.data} 0 PWL(0 0 1 0)",
        *ties,
        f"XDUT {' '.join(list(cell.ports) + nets)} {cell.name}_seu",
        f"CL {cell.output} 0 {LOAD * 1e-12:g}",
        *strikes,
        f".ic {' '.join(ic)}",
        ".end", ""])


class StrikeBench:
    """One session of a target from one state; each run sets CLK, D and the
    strike with alter."""

    def __init__(self, folder, target, corner, start, value, window=False, extra=()):
        folder = pathlib.Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        extra = (target.nodes.window_nets if window else ()) + tuple(extra)
        text, nets = exposed_text(target, extra)
        (folder / "exposed.spice").write_text(f"* {target.cell.name} with its struck nets as ports, "
                                              f"written by benches/seu/run_seu.py\n" + text)
        self.target, self.vdd = target, corner.vdd
        self.session = spice.Session(folder, deck(target, corner, start, value, nets))
        self.session.command(OPTIONS)

    def run(self, clk, data, strike, tstop, lines, names, may_fail=()):
        """clk and data are (start level, events); strike is (node, charge,
        time) or None. The charge leaves the node, or enters it if negative."""
        cell, vdd = self.target.cell, self.vdd
        full = char.ramp(SLEW)
        text = [f"alter @v{cell.clock.lower()}[pwl] = [ {char.pwl_text(char.pwl(*clk, full, vdd))} ]",
                f"alter @v{cell.data.lower()}[pwl] = [ {char.pwl_text(char.pwl(*data, full, vdd))} ]"]
        for node in self.target.nodes.nodes:
            if strike and strike[0] == node:
                points = char.pwl_text(seu.strike_points(strike[1], strike[2]))
            else:
                points = "0 0 1 0"
            text.append(f"alter @i{node.lower()}[pwl] = [ {points} ]")
        text.append(f"tran {STEP:g} {tstop:.6g}")
        text += lines
        return cellbench.measured(self.session.measure("\n".join(text), names, may_fail))

    def close(self):
        return self.session.close()


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def times(phase, high=None, low=None):
    """CLK start level and events, the strike time of the phase (None for
    the window) and the sampling point, where the phase ends: the start of
    the ramp that ends it."""
    full = char.ramp(SLEW)
    edge = char.LEAD + full / 2
    if phase == "low":
        low = low or LOW
        return 1, [(edge, 0), (edge + low, 1)], edge + low / 2, edge + low - full / 2
    high = high or HIGH
    strike = edge + high / 2 if phase == "high" else None
    return 0, [(edge, 1), (edge + high, 0)], strike, edge + high - full / 2


def search(upsets, name):
    try:
        return seu.bisect(upsets)
    except seu.SeuError as error:
        raise cellbench.BenchError(f"{name}: {error}")


def data_wave(target, phase, value, at):
    """D as (start level, events) in a phase with value stored: the stored
    value, or with data = "opposite" the other value at the strike. In CLK
    high D is at the stored value at the rising edge, so that the edge
    keeps it, and changes FLIP before the strike."""
    if not target.nodes.opposite:
        return value, []
    if phase == "low":
        return 1 - value, []
    return value, [(at - FLIP, 1 - value)]


def has_level(cell, state, node):
    return node.lower() == cell.output.lower() or any(name.lower() == node.lower() for name in state)


def settled_level(cell, state, node, value, measured, vdd, phase, words=None, spread=SETTLED):
    """The level a node is struck from: that of [char.state] (Q at the
    stored value), or for a node with none, such as a clock net, the rail
    it is at in the run with no strike, within spread of VDD."""
    words = words or f"before the CLK-{phase} strike with a {seu.WORDS[value]} stored"
    if not has_level(cell, state, node):
        expected = 1 if measured > vdd / 2 else 0
        if abs(measured - expected * vdd) > spread * vdd:
            raise cellbench.BenchError(f"{node} is at {measured:.4g} V {words}, near neither rail, and has "
                                       "no level in [char.state]")
        return expected
    expected = level(cell, state, node)
    expected = value if expected is None else expected
    if abs(measured - expected * vdd) > SETTLED * vdd:
        raise cellbench.BenchError(f"{node} is at {measured:.4g} V {words}, not at its level {expected}")
    return expected


def check_closed(closes, at, data, full):
    """The window must have closed before the CLK-high strike, and before D
    starts to change where it does."""
    if closes is None or closes >= at:
        shown = "never" if closes is None else f"at {closes * 1e12:.0f} ps"
        raise cellbench.BenchError(f"the CLK-high strike at {at * 1e12:.0f} ps is inside the window, "
                                   f"which ends {shown}")
    for moment, _ in data[1]:
        if closes >= moment - full / 2:
            raise cellbench.BenchError(f"D starts to change at {(moment - full / 2) * 1e12:.0f} ps inside the "
                                       f"window, which ends at {closes * 1e12:.0f} ps")


def phase_job(target, corner, phase, value, folder, ledger, signs=None, d_level=None):
    """Critical charge of each node of the target in one phase with value
    stored: a quiet run checks Q and the node levels at the strike time,
    then each node is bisected. signs gives the strike direction of nodes
    that have no level to check (1 leaves the node, -1 enters it); D
    follows data_wave unless d_level holds it at another level."""
    signs = signs or {}
    cell, vdd = target.cell, corner.vdd
    start, events, at, sample = times(phase, target.nodes.high, target.nodes.low)
    watch = watched(target)
    state = cell.states[(1 if phase == "high" else 0, value)]
    clk = (start, events)
    data = data_wave(target, phase, value, at) if d_level is None else (d_level, [])
    tstop = sample + 1e-12
    lines = [f"meas tran qsample find v({cell.output}) at={sample:.6g}"]

    with ledger.open(StrikeBench(folder, target, corner, start, value, window=watch)) as bench:
        quiet = [f"meas tran level_{node.lower()} find v({node_net(cell, node)}) at={at:.6g}"
                 for node in target.nodes.nodes]
        names = ["qsample"] + [f"level_{node.lower()}" for node in target.nodes.nodes]
        may_fail = ()
        if watch and phase == "high":
            quiet.append(f"meas tran tclose when v({window_nets(target)[1]})={vdd / 2:.6g} fall=1")
            names.append("tclose")
            may_fail = ("tclose",)
        found = bench.run(clk, data, None, tstop, lines + quiet, names, may_fail)
        if seu.upset(found["qsample"], value, vdd):
            raise cellbench.BenchError(f"{cell.name} lost a stored {seu.WORDS[value]} with no strike "
                                       f"(CLK {phase})")
        if "tclose" in found:
            check_closed(found["tclose"], at, data, char.ramp(SLEW))

        levels = {node: (1 + sign) // 2 for node, sign in signs.items()}
        for node in target.nodes.nodes:
            if node not in signs:
                levels[node] = settled_level(cell, state, node, value, found[f"level_{node.lower()}"], vdd, phase)

        results = {}
        for node in target.nodes.nodes:
            sign = 1 if levels[node] else -1

            def upsets(charge, node=node, sign=sign):
                run = bench.run(clk, data, (node, sign * charge, at), tstop, lines, ["qsample"])
                return seu.upset(run["qsample"], value, vdd)

            name = seu.figure(node, phase, value, target.prefix)
            results[name] = search(upsets, name)
        runs = bench.session.runs
    measured = {node: found[f"level_{node.lower()}"] for node in target.nodes.nodes}
    return {"charges": results, "windows": {}, "runs": runs, "levels": measured}


def least_over_times(bench, clk, data, net, sign_of, moments, tstop, lines, captured, vdd, name):
    """Least charge on net over the strike times, and the index of the time
    that gave it (None if nothing upset). The least over the times is
    bisected at once: a charge upsets when it upsets at any time, and the
    time that upset last is tried first."""
    order, hit = list(range(len(moments))), {}

    def upsets(charge):
        for index in list(order):
            run = bench.run(clk, data, (net, sign_of(index) * charge, moments[index]), tstop, lines, ["qsample"])
            if seu.upset(run["qsample"], captured, vdd):
                order.remove(index)
                order.insert(0, index)
                hit[charge] = index
                return True
        return False

    critical = search(upsets, name)
    return critical, (None if critical.charge is None else hit[critical.charge])


def window_job(target, corner, value, folder, ledger):
    """Critical charge of the window nodes while the opposite of value is
    captured, least over the strike times of the window (shares of the rise
    of its first net to the fall of its second). The strike pushes each node
    away from the level the capture drives it to."""
    cell, vdd = target.cell, corner.vdd
    start, events, _, sample = times("window", target.nodes.high)
    captured = 1 - value
    state = cell.states[(1, captured)]
    clk, data = (start, events), (captured, [])
    tstop = sample + 1e-12
    lines = [f"meas tran qsample find v({cell.output}) at={sample:.6g}"]

    opening, closing = window_nets(target)
    with ledger.open(StrikeBench(folder, target, corner, 0, value, window=True)) as bench:
        found = bench.run(clk, data, None, tstop, lines + [
            f"meas tran topen when v({opening})={vdd / 2:.6g} rise=1",
            f"meas tran tclose when v({closing})={vdd / 2:.6g} fall=1"], ["qsample", "topen", "tclose"])
        if seu.upset(found["qsample"], captured, vdd):
            raise cellbench.BenchError(f"{cell.name} did not capture a {seu.WORDS[captured]} over a "
                                       f"{seu.WORDS[value]} with no strike")
        opens, closes = found["topen"], found["tclose"]
        if not opens < closes < events[1][0]:
            first, second = target.nodes.window_nets
            raise cellbench.BenchError(f"no window: {first} rises at {opens * 1e12:.0f} ps and {second} falls "
                                       f"at {closes * 1e12:.0f} ps")
        shares = target.nodes.shares
        moments = [opens + share * (closes - opens) for share in shares]

        results, windows = {}, {}
        for node in target.nodes.window:
            expected = level(cell, state, node)
            sign = 1 if (captured if expected is None else expected) else -1
            name = seu.figure(node, "window", value, target.prefix)
            critical, index = least_over_times(bench, clk, data, node, lambda index, sign=sign: sign, moments,
                                               tstop, lines, captured, vdd, name)
            results[name] = critical
            if index is not None:
                windows[name] = (shares[index], moments[index] - opens)
        runs = bench.session.runs
    return {"charges": results, "windows": windows, "runs": runs}


def late_data(captured, falls):
    """D in the late phase: at the captured value through the edge, and
    back to the other value in a ramp that starts at the late_after fall."""
    return captured, [(falls + char.ramp(SLEW) / 2, 1 - captured)]


def late_job(target, corner, value, folder, ledger):
    """Critical charge of the late nets while the edge captures the opposite
    of value and D goes back to value after the front end has closed, least
    over the strike times from the D change to the close of the window. A
    first run with no strike times the late_after fall and the close, a
    second with the late D must keep the captured value and gives the rail
    of each net at each strike time."""
    cell, vdd = target.cell, corner.vdd
    start, events, _, sample = times("window", target.nodes.high)
    captured = 1 - value
    state = cell.states[(1, captured)]
    clk = (start, events)
    tstop = sample + 1e-12
    lines = [f"meas tran qsample find v({cell.output}) at={sample:.6g}"]
    struck = late_target(target)
    after = target.nodes.late_after
    closing = window_nets(target)[1]

    extra = (after,) + target.nodes.window_nets
    with ledger.open(StrikeBench(folder, struck, corner, 0, value, extra=extra)) as bench:
        found = bench.run(clk, (captured, []), None, tstop, lines + [
            f"meas tran tafter when v({node_net(cell, after)})={vdd / 2:.6g} fall=1",
            f"meas tran tclose when v({closing})={vdd / 2:.6g} fall=1"], ["qsample", "tafter", "tclose"],
            may_fail=("tafter", "tclose"))
        if seu.upset(found["qsample"], captured, vdd):
            raise cellbench.BenchError(f"{cell.name} did not capture a {seu.WORDS[captured]} over a "
                                       f"{seu.WORDS[value]} with no strike")
        falls, closes = found["tafter"], found["tclose"]
        if falls is None:
            raise cellbench.BenchError(f"{after} does not fall in CLK high")
        data = late_data(captured, falls)
        changes = data[1][0][0]
        if closes is None or not falls < changes < closes < events[1][0]:
            shown = "never" if closes is None else f"at {closes * 1e12:.0f} ps"
            raise cellbench.BenchError(f"no late window: D changes at {changes * 1e12:.0f} ps, after the "
                                       f"{after} fall, and {target.nodes.window_nets[1]} falls {shown}")
        shares = target.nodes.shares
        moments = [changes + share * (closes - changes) for share in shares]

        quiet = [f"meas tran level_{net.lower()}_{index} find v({node_net(cell, net)}) at={moment:.6g}"
                 for net in struck.nodes.nodes for index, moment in enumerate(moments)]
        names = ["qsample"] + [f"level_{net.lower()}_{index}" for net in struck.nodes.nodes
                               for index in range(len(moments))]
        found = bench.run(clk, data, None, tstop, lines + quiet, names)
        if seu.upset(found["qsample"], captured, vdd):
            raise cellbench.BenchError(f"{cell.name} took the late D with no strike: D changes at "
                                       f"{changes * 1e12:.0f} ps, after the {after} fall at {falls * 1e12:.0f} ps, "
                                       f"over a captured {seu.WORDS[captured]}")
        signs = {}
        for net in struck.nodes.nodes:
            signs[net] = []
            for index, moment in enumerate(moments):
                words = f"at the late strike at {moment * 1e12:.0f} ps with a {seu.WORDS[captured]} captured"
                measured = found[f"level_{net.lower()}_{index}"]
                level = settled_level(cell, state, net, captured, measured, vdd, "late", words, LATE)
                signs[net].append(1 if level else -1)

        results, late = {}, {}
        for net in struck.nodes.nodes:
            name = seu.figure(net, "late", value, target.prefix)
            critical, index = least_over_times(bench, clk, data, net, lambda index, net=net: signs[net][index],
                                               moments, tstop, lines, captured, vdd, name)
            results[name] = critical
            if index is not None:
                late[name] = (shares[index], moments[index] - falls)
        runs = bench.session.runs
    return {"charges": results, "windows": {}, "late": late, "runs": runs}


def plan(targets, corner):
    jobs = []
    for target in targets:
        label = "reference" if target.prefix else "cell"
        for value, word in seu.WORDS.items():
            for phase in ("high", "low"):
                jobs.append(cellbench.Job(f"{label}_{phase}_{word}",
                                          functools.partial(phase_job, target, corner, phase, value)))
            if target.nodes.window:
                jobs.append(cellbench.Job(f"{label}_window_{word}",
                                          functools.partial(window_job, target, corner, value)))
            if target.nodes.late:
                jobs.append(cellbench.Job(f"{label}_late_{word}",
                                          functools.partial(late_job, target, corner, value)))
    return jobs


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def expected_names(target):
    return [seu.figure(node, phase, value, target.prefix) for node, phase, value in seu.cases(target.nodes)]


def figures(results, targets):
    """The printed figures, notes and errors; the least of a target is left
    out unless all its jobs ran, and the ratio unless both leasts are
    there."""
    out, notes, errors = {}, [], []
    charges, windows, late, runs = {}, {}, {}, 0
    for result in results.values():
        charges.update(result["charges"])
        windows.update(result["windows"])
        late.update(result.get("late", {}))
        runs += result["runs"]

    leasts = {}
    for target in targets:
        names = expected_names(target)
        if all(name in charges for name in names):
            name, charge = seu.least({name: charges[name].charge for name in names})
            leasts[target.prefix] = charge
            out[f"{target.prefix}qcrit_fc"] = (seu.TOP if charge is None else charge) * 1e15
            notes.append(seu.least_note(f"{target.prefix}qcrit_fc", name))
            if charge is None:
                notes.append(seu.no_upset_note(f"{target.prefix}qcrit_fc"))
    if "" in leasts and "ref_" in leasts:
        own, reference = leasts[""], leasts["ref_"]
        if reference is None:
            errors.append(f"{seu.REFERENCE} did not upset at {seu.TOP * 1e15:g} fC, so there is no ratio")
        else:
            out["qcrit_ratio"] = (seu.TOP if own is None else own) / reference
            if own is None:
                notes.append(seu.bound_note())

    # The search tries the top first, so a charge of None is a case that
    # held at the top, and any other one upset there.
    for target in targets:
        if target.prefix or not target.nodes.counted:
            continue
        names = seu.storage_names(target.nodes)
        if all(name in charges for name in names):
            upset = [name for name in names if charges[name].charge is not None]
            out[seu.UPSETS] = len(upset)
            notes += [seu.upset_note(name) for name in upset]

    for target in targets:
        for name in expected_names(target):
            if name not in charges:
                continue
            charge = charges[name].charge
            out[name] = (seu.TOP if charge is None else charge) * 1e15
            if charge is None:
                notes.append(seu.no_upset_note(name))
            if name in windows:
                notes.append(seu.window_note(name, *windows[name], target.nodes.window_nets[0]))
            if name in late:
                notes.append(seu.late_note(name, *late[name], target.nodes.late_after))
    if results:
        out["runs"] = runs
    return out, notes, errors


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def targets_of(cell, corner, nodes=None, reference=True):
    """The cell and the reference; a node missing from a netlist raises
    BenchError here, before any job starts."""
    nodes = nodes or seu.load_nodes(cell.name)
    found = [Target(cell, corner.netlist, nodes, "")]
    if reference:
        found.append(reference_target())
    for target in found:
        exposed_text(target, (target.nodes.window_nets if watched(target) else ()) + late_nets(target))
    return found


def run(cell, corner, workers=None, nodes=None, reference=True):
    """Figures, notes, core-seconds of ngspice and errors of one corner."""
    try:
        targets = targets_of(cell, corner, nodes, reference)
    except seu.SeuError as error:
        raise cellbench.BenchError(str(error))
    ledger = cellbench.Ledger()
    results, errors = cellbench.run_jobs(plan(targets, corner), corner.folder, ledger, workers)
    found, notes, wrong = figures(results, targets)
    return found, notes, ledger.seconds, errors + wrong


def main(argv=None):
    return cellbench.main(KIND, run, argv)


if __name__ == "__main__":
    sys.exit(main())
