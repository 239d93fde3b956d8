#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# run_pairs.py      double strikes on the storage nets of dice_ddff_1
# ---------------------------------------------------------------------------

import argparse
import functools
import itertools
import math
import pathlib
import sys
import textwrap

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(HERE))

from scstick import cellbench, char, seu, table  # noqa: E402

import run_seu      # noqa: E402
import study_nodes  # noqa: E402

CELL       = "dice_ddff_1"
NODES      = ("N0", "N1", "N2", "N3")
DATA       = ("X1", "X1B", "X1L")     # stack gates that follow D, not enables
RAILS      = ("VDD", "VSS")
SIGNS      = {"n": 1, "p": -1}        # NMOS diffusion pulls its net down, PMOS diffusion pushes it up
CLASSES    = tuple(f"{node}/{kind}" for node in NODES for kind in SIGNS)
NODE_PAIRS = tuple(itertools.combinations(CLASSES, 2))
PHASE      = "low"
BOTTOM     = 1e-15                    # C, the bracket starts above seu.BOTTOM to save runs
RATIO      = 1.1                      # bisection stops at 10 %
WORKERS    = 3
PARTS      = 3                        # jobs per stored value
FOLDER     = ROOT / "build" / "pairs"
REPORT     = ROOT / "doc" / "seu" / f"{CELL}_pairs.txt"
SCRIPT     = "benches/seu/run_pairs.py"

# One net of each clock buffer. Each net here, pulled from its rail, reaches
# the stacks of all four nodes: CLKN and CLKI through CLKC (and they start
# the X1 evaluation), CLKM and CLKE through PB. CLKDA, CLKDB, PLA and PLB
# reach the NMOS stacks of one region only, and with X1 precharged those
# write a single node, which the DICE restores, so they are not paired.
BUFFER      = ("CLKN", "CLKI", "CLKC")
PULSE       = ("CLKM", "CLKE", "PB")
CLOCKS      = BUFFER + PULSE
CLOCK_PAIRS = tuple(itertools.product(BUFFER, PULSE))

# Not struck, shown with the clock levels: PB = CLKE nand CLKL, so the write
# pulse needs CLKL high, and CLKL rises slowly after the CLK fall
SHOWN = ("CLKL",)


class PairsError(Exception):
    pass


# ---------------------------------------------------------------------------
# Stacks
# ---------------------------------------------------------------------------

def load_source(cell=CELL, root=ROOT):
    try:
        return table.load(table.table_path(cell, root))
    except table.TableError as error:
        raise PairsError(str(error))


def far_end(device, net):
    return device.s if device.d == net else device.d


def stacks(source, nodes=NODES):
    """Inner nets of the series stacks from the DICE nodes to the rails, in
    node order and outward from each node: net -> (node, kind)."""
    channels, gates = {}, {device.g for device in source.devices}
    for device in source.devices:
        for net in {device.d, device.s}:
            channels.setdefault(net, []).append(device)

    found = {}
    for node in nodes:
        if node not in channels:
            raise PairsError(f"{source.name}: no device has a drain or source on {node}")
        for first in channels[node]:
            previous, net = first, far_end(first, node)
            while net not in RAILS:
                if net in nodes:
                    raise PairsError(f"{source.name}: a stack joins {node} to {net}")
                members = channels[net]
                if (len(members) != 2 or {device.type for device in members} != {first.type}
                        or net in gates or net in source.ports or net in found):
                    raise PairsError(f"{source.name}: {net} is not the inner net of one series stack from {node}")
                found[net] = (node, first.type)
                previous = members[1] if members[0] is previous else members[0]
                net = far_end(previous, net)
    if not found:
        raise PairsError(f"{source.name}: no stack from {' '.join(nodes)} has an inner net")
    return found


def enable_gates(source, inner, nodes=NODES, data=DATA):
    """Gate nets of the stack devices other than the data gates, and the
    device type each holds off. Every stack must have one."""
    found = {}
    for node in nodes:
        for first in (device for device in source.devices if node in (device.d, device.s)):
            if far_end(first, node) not in inner:
                continue
            chain, net = [first], far_end(first, node)
            while net in inner:
                chain += [device for device in source.devices
                          if net in (device.d, device.s) and device not in chain]
                net = far_end(chain[-1], net)
            gates = [device for device in chain if device.g not in data]
            if not gates:
                raise PairsError(f"{source.name}: the stack from {node} through {first.name} has no enable")
            for device in gates:
                found.setdefault(device.g, set()).add(device.type)
    for gate, kinds in found.items():
        if len(kinds) != 1:
            raise PairsError(f"{source.name}: {gate} gates NMOS and PMOS stack devices, so no level holds both off")
    return {gate: kinds.pop() for gate, kinds in found.items()}


def check_clocks(source, clocks=CLOCKS):
    drains = {net for device in source.devices for net in (device.d, device.s)}
    missing = [net for net in clocks if net not in drains]
    if missing:
        raise PairsError(f"{source.name}: no drain or source on the clock nets {' '.join(missing)}")


def check_kinds(netlist, inner):
    """The netlist must give each inner net the diffusion kind of its stack."""
    kinds = study_nodes.diffusions(netlist, CELL)
    for net, (_, kind) in inner.items():
        if kinds.get(net.lower()) != {kind}:
            found = sorted(map(str, kinds.get(net.lower()) or ()))
            raise cellbench.BenchError(f"{net} has the diffusions {found}, not {kind} only")


def stack_pairs(inner):
    """Inner nets of different nodes, and each inner net with the node
    classes of the other nodes."""
    pairs = [(first, second) for first, second in itertools.combinations(inner, 2)
             if inner[first][0] != inner[second][0]]
    pairs += [(net, name) for net in inner for name in CLASSES if net_of(name) != inner[net][0]]
    return pairs


# ---------------------------------------------------------------------------
# Classes and pairs
# ---------------------------------------------------------------------------

def net_of(name):
    return name.split("/")[0]


def order(inner, clocks=CLOCKS):
    """Every class in list order: node classes, inner nets, clock classes."""
    return list(CLASSES) + list(inner) + [f"{net}/{kind}" for net in clocks for kind in SIGNS]


def kind_of(name, inner):
    return inner[name][1] if name in inner else name.split("/")[1]


def group_of(name, inner):
    return 0 if name in CLASSES else 1 if name in inner else 2


def written(first, second, inner, places):
    """A class pair as the cell source takes it: NMOS class first, then in
    list order."""
    return tuple(sorted((first, second), key=lambda name: (list(SIGNS).index(kind_of(name, inner)), places[name])))


def sensitive_pairs(charges, inner, clocks=CLOCKS):
    """The pair list of the cell source from double-strike results, keyed
    (first, second, value, corner) with the least charge that upset or
    None. Two nets are listed whole where their upsetting pairs take in
    every class of both; an inner net is one class, and a clock net is
    struck on one kind only, so it is never whole."""
    classes = order(inner, clocks)
    places = {name: index for index, name in enumerate(classes)}
    upsetting = set()
    for key, charge in charges.items():
        first, second = key[:2]
        for name in (first, second):
            if name not in places:
                raise PairsError(f"{name!r} is not a diffusion class of {CELL}")
        if charge is None:
            continue
        if not (math.isfinite(charge) and 0 < charge <= seu.TOP):
            raise PairsError(f"{' '.join(str(word) for word in key)} is {charge}, which cannot be ranked")
        upsetting.add(written(first, second, inner, places))

    def whole(net):
        return {net} if net in inner else {f"{net}/{kind}" for kind in SIGNS}

    def net_place(net):
        return min(places[name] for name in whole(net) if name in places)

    by_nets = {}
    for pair in upsetting:
        nets = tuple(sorted({net_of(name) for name in pair}, key=net_place))
        by_nets.setdefault(nets, set()).add(pair)

    listed = []
    for nets, members in by_nets.items():
        rank = max(group_of(name, inner) for pair in members for name in pair)
        covered = {name for pair in members for name in pair}
        if len(nets) == 2 and covered == whole(nets[0]) | whole(nets[1]):
            listed.append(((rank, 0, [net_place(net) for net in nets]), list(nets)))
        else:
            listed += [((rank, 1, [places[name] for name in pair]), list(pair)) for pair in members]
    return [pair for _, pair in sorted(listed)]


def pair_text(pair):
    return "[" + ", ".join(f'"{name}"' for name in pair) + "]"


def pairs_text(pairs):
    return "[" + ", ".join(pair_text(pair) for pair in pairs) + "]"


def pairs_lines(pairs, lead, width=79):
    """pairs_text broken between pairs to fit the width, continued under
    the first pair."""
    if not pairs:
        return [lead + "[]"]
    lines, line = [], lead + "["
    for index, pair in enumerate(pairs):
        piece = pair_text(pair) + ("]" if index == len(pairs) - 1 else ",")
        if len(line) + len(piece) > width and not line.endswith("["):
            lines.append(line.rstrip())
            line = " " * (len(lead) + 1)
        line += piece + " "
    return lines + [line.rstrip()]


def unlabelled(pairs, inner):
    """The listed pairs that name an inner stack net."""
    return [pair for pair in pairs if any(net_of(name) in inner for name in pair)]


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

class PairBench(run_seu.StrikeBench):
    """The SEU bench session with any number of nets struck at once."""

    def strike(self, clk, data, strikes, at, tstop, lines, names):
        """strikes holds (net, charge) pairs, all at the time at; charges on
        one net add up."""
        cell, vdd = self.target.cell, self.vdd
        full = char.ramp(run_seu.SLEW)
        text = [f"alter @v{cell.clock.lower()}[pwl] = [ {char.pwl_text(char.pwl(*clk, full, vdd))} ]",
                f"alter @v{cell.data.lower()}[pwl] = [ {char.pwl_text(char.pwl(*data, full, vdd))} ]"]
        for node in self.target.nodes.nodes:
            charge = sum(amount for net, amount in strikes if net == node)
            points = char.pwl_text(seu.strike_points(charge, at)) if charge else "0 0 1 0"
            text.append(f"alter @i{node.lower()}[pwl] = [ {points} ]")
        text.append(f"tran {run_seu.STEP:g} {tstop:.6g}")
        text += lines
        return cellbench.measured(self.session.measure("\n".join(text), names))


def probe(net, exposed):
    return f"v({net.lower()})" if net in exposed else f"v(xdut.{net.lower()})"


def check_quiet(cell, state, value, vdd, qsample, levels, enables):
    """The run with no strike keeps Q and the DICE levels, and every stack
    has a device held off."""
    if seu.upset(qsample, value, vdd):
        raise cellbench.BenchError(f"{CELL} lost a stored {seu.WORDS[value]} with no strike (CLK {PHASE})")
    words = f"at the CLK-{PHASE} strike with a {seu.WORDS[value]} stored"
    for node in NODES:
        expected = run_seu.level(cell, state, node)
        if abs(levels[node] - expected * vdd) > run_seu.SETTLED * vdd:
            raise cellbench.BenchError(f"{node} is at {levels[node]:.4g} V {words}, not at its level {expected}")
    for gate, kind in enables.items():
        off = 0 if kind == "n" else 1
        if abs(levels[gate] - off * vdd) > run_seu.SETTLED * vdd:
            raise cellbench.BenchError(f"{gate} is at {levels[gate]:.4g} V {words}, so the stack devices "
                                       "it gates are not off")


def strike_job(target, corner, value, inner, enables, cases, folder, ledger):
    """Least charge of each single and equal double strike of cases in CLK
    low with value stored and D opposite, after a run with no strike that
    checks Q, the DICE levels and the stack enables and finds the clock
    levels."""
    cell, vdd = target.cell, corner.vdd
    start, events, at, sample = run_seu.times(PHASE)
    state = cell.states[(0, value)]
    clk, data = (start, events), (1 - value, [])
    tstop = sample + 1e-12
    lines = [f"meas tran qsample find v({cell.output}) at={sample:.6g}"]
    exposed = target.nodes.nodes
    watched = list(dict.fromkeys(list(exposed) + list(enables) + list(SHOWN)))

    with ledger.open(PairBench(folder, target, corner, start, value)) as bench:
        quiet = [f"meas tran level_{net.lower()} find {probe(net, exposed)} at={at:.6g}" for net in watched]
        found = bench.strike(clk, data, [], at, tstop, lines + quiet,
                             ["qsample"] + [f"level_{net.lower()}" for net in watched])
        levels = {net: found[f"level_{net.lower()}"] for net in watched}
        check_quiet(cell, state, value, vdd, found["qsample"], levels, enables)

        signs = {name: SIGNS[name.split("/")[1]] for name in CLASSES}
        signs.update({net: SIGNS[kind] for net, (_, kind) in inner.items()})
        for net in CLOCKS:
            rail = run_seu.settled_level(cell, state, net, value, levels[net], vdd, PHASE)
            signs[net] = 1 if rail else -1

        def least(names):
            label = f"{' '.join(names)} CLK {PHASE} {seu.WORDS[value]} {corner.name}"

            def upsets(charge):
                strikes = [(net_of(name), signs[name] * charge) for name in names]
                run = bench.strike(clk, data, strikes, at, tstop, lines, ["qsample"])
                return seu.upset(run["qsample"], value, vdd)
            try:
                return seu.bisect(upsets, bottom=BOTTOM, ratio=RATIO).charge
            except seu.SeuError as error:
                raise cellbench.BenchError(f"{label}: {error}")

        charges = {(*names, value, corner.name): least(names) for names in cases}
        runs = bench.session.runs
    kept = {(net, value, corner.name): levels[net] for net in list(inner) + list(CLOCKS) + list(SHOWN)}
    return {"charges": charges, "levels": kept, "runs": runs}


def acts(name, value, inner, cell):
    """Whether a strike on a class can move its node with value stored:
    NMOS diffusion moves only a node at VDD, PMOS diffusion only one at VSS.
    A clock class acts at either value, as the write takes D."""
    if name in CLOCKS:
        return True
    node, kind = inner[name] if name in inner else name.split("/")
    return run_seu.level(cell, cell.states[(0, value)], node) == (1 if kind == "n" else 0)


def planned(inner, cell):
    """The single and double strikes, as (names, value). A stack pair is
    struck only with a value at which both its classes act; the node pairs
    are struck with both values, so that the other value is seen to hold."""
    def both(names, value):
        return all(acts(name, value, inner, cell) for name in names)

    pairs = [(pair, value) for pair in NODE_PAIRS for value in seu.WORDS]
    pairs += [(pair, value) for pair in stack_pairs(inner) for value in seu.WORDS if both(pair, value)]
    pairs += [(pair, value) for pair in CLOCK_PAIRS for value in seu.WORDS]
    singles = [((net,), value) for net in inner for value in seu.WORDS if acts(net, value, inner, cell)]
    singles += [((net,), value) for net in CLOCKS for value in seu.WORDS]
    return pairs, singles


def plan(target, corner, inner, enables):
    pairs, singles = planned(inner, target.cell)
    jobs = []
    for value, word in seu.WORDS.items():
        cases = [names for names, struck in singles + pairs if struck == value]
        for part in range(PARTS):
            jobs.append(cellbench.Job(f"{corner.name}/{word}_{part}", functools.partial(
                strike_job, target, corner, value, inner, enables, cases[part::PARTS])))
    return jobs


def target_of(corner, cell, inner):
    nets = NODES + tuple(inner) + CLOCKS
    target = run_seu.Target(cell, corner.netlist, seu.Nodes(nets), "")
    run_seu.exposed_text(target)
    return target


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def charge_text(charge):
    return f"> {seu.TOP * 1e15:g}" if charge is None else f"{charge * 1e15:.3g}"


def clock_classes(levels, corners, vdd_of):
    """The class each clock net was struck as, which must be the same in
    every case."""
    found = {}
    for net in CLOCKS:
        names = set()
        for corner in corners:
            for value in seu.WORDS:
                if (net, value, corner) not in levels:
                    raise PairsError(f"no level of {net} with a {seu.WORDS[value]} stored at {corner}")
                names.add(f"{net}/n" if levels[(net, value, corner)] > vdd_of[corner] / 2 else f"{net}/p")
        if len(names) != 1:
            raise PairsError(f"{net} was struck as {' and '.join(sorted(names))}, so it has no one class")
        found[net] = names.pop()
    return found


def resolved(charges, cases, corners, names):
    """The charges of the planned cases with the clock nets named by their
    classes; a missing one raises PairsError."""
    found = {}
    for labels, value in cases:
        for corner in corners:
            key = (*labels, value, corner)
            if key not in charges:
                raise PairsError(f"no result of {' '.join(labels)} with a {seu.WORDS[value]} stored at {corner}")
            found[(*(names.get(label, label) for label in labels), value, corner)] = charges[key]
    return found


def rows(cases, charges, corners):
    return [((" ".join(labels), seu.WORDS[value]), [charge_text(charges[(*labels, value, corner)])
                                                     for corner in corners])
            for labels, value in cases]


def level_rows(inner, names, levels, corners):
    found = []
    for net in list(inner) + list(CLOCKS) + list(SHOWN):
        node, kind = inner[net] if net in inner else ("", names[net].split("/")[1] if net in names else "")
        for value in seu.WORDS:
            texts = []
            for corner in corners:
                if (net, value, corner) not in levels:
                    raise PairsError(f"no level of {net} with a {seu.WORDS[value]} stored at {corner}")
                texts.append(f"{levels[(net, value, corner)]:.3f}")
            found.append(((net, node, kind, seu.WORDS[value]), texts))
    return found


METHOD = """
The schematic of cells/{cell}.toml (no wiring) is struck in the middle of CLK
low with the current of the SEU bench ({rise:g} ps and {fall:g} ps), with each stored
value and D at the opposite value. A strike on NMOS diffusion pulls its net
down and one on PMOS diffusion pushes it up, whatever the level of the net.
Each DICE node Ni has two classes, Ni/n and Ni/p. The inner nets of the write
stacks, found in the device table as the nets between the devices of a
series stack from a node to a rail, have one kind of diffusion each and are
struck whole. A clock net is struck from the rail at which the run with no
strike finds it, pulled down through its NMOS diffusion (NET/n) from VDD or
pushed up through its PMOS diffusion (NET/p) from VSS. A double strike puts
equal charges on two classes at the same time. The charge given is the least
that leaves Q more than {off:g} % of VDD from its rail at the end of CLK low,
bisected from {bottom:g} fC to {top:g} fC to {step:g} %. Charges are in fC, and > {top:g}
means that the top of the bracket did not upset.
"""

PHASES_TEXT = """
Only CLK low is struck. X1 is precharged there whatever the stored value, so
the data transistor of every stack that would write a zero is on and joins
the two inner nets on either side of it, and a glitch through both clock
buffers can start a write. The pulse enable between the node and its inner
nets is off, but a strike that drives an inner net past the rail turns it on.
In CLK high after the write pulse each stack whose data transistor is on
would write the stored value, so a strike on its inner nets drives the node
towards the level it holds. An earlier run of this study (commit a8e5f37, on
an earlier schematic) struck the node pairs in CLK high as well, and every
pair that upset there upset in CLK low at a lower charge.
"""

VALUES_TEXT = """
A class acts with a stored value where its strike can move its node: NMOS
diffusion, of the node or of a pull-down stack, moves only a node at VDD, and
PMOS diffusion only a node at VSS. A stack pair is struck only with a value
at which both its classes act, and an inner net alone only with the value at
which it acts. The node pairs are struck with both values as a check of the
rule.
"""

LEVELS_TEXT = """
The run with no strike found the inner nets and the clock nets at the levels
below (V) at the strike time. The two inner nets of a stack whose data
transistor is on sit at one level. The inner nets of the other stacks float
between devices that are off and can sit beyond the rails. Kind gives
the diffusion struck. CLKL is not struck and is shown because the write pulse
needs it high.
"""

CLOCK_TEXT = """
Each pair takes one net of the CLKB buffer (CLKN, CLKI, CLKC) and one of the
write-pulse buffer (CLKM, CLKE, PB). Each of these nets reaches the stacks of
all four nodes. CLKDA, CLKDB, PLA and PLB reach the NMOS stacks of one region
only, and with X1 precharged these write a single node, so they are not
paired. The pairs are struck at one time only. A pair with CLKM or CLKE
makes a write pulse only while CLKL is high (section 2), so later in CLK low,
with CLKL higher, it can upset at a lower charge than given here.
"""

DECK_TEXT = """
The hardening deck finds a net by its label, and the stick writer labels
only nets with Metal1 (benches/hardening/README.rst, section 5). An inner
stack net drawn as diffusion shared by two gates, as S0 of ddff_1, has no
Metal1, so the deck cannot check the pairs below while their stacks are
drawn that way.
"""


def wrapped(text):
    text = " ".join(text.split()).replace("> ", ">\0")
    return [line.replace(">\0", "> ")
            for line in textwrap.wrap(text, 79, initial_indent="   ", subsequent_indent="   ")]


def report(results, corners, runs, inner, cell, vdd_of):
    names = clock_classes(results["levels"], corners, vdd_of)
    pairs, singles = planned(inner, cell)
    charges = resolved(results["charges"], pairs + singles, corners, names)
    listed = sensitive_pairs({key: charge for key, charge in charges.items() if len(key) == 4}, inner)
    blind = unlabelled(listed, inner)

    def named(cases):
        return [(tuple(names.get(label, label) for label in labels), value) for labels, value in cases]

    def struck(group):
        return [(labels, value) for labels, value in pairs if labels in group]

    stack = stack_pairs(inner)
    stack_cases = named(struck(stack))
    upsetting = [case for case in stack_cases
                 if any(charges[(*case[0], case[1], corner)] is not None for corner in corners)]
    unstruck = len(stack) - len({labels for labels, _ in struck(stack)})
    method = METHOD.format(cell=CELL, rise=seu.RISE * 1e12, fall=seu.FALL * 1e12, off=seu.OFF * 100,
                           bottom=BOTTOM * 1e15, top=seu.TOP * 1e15, step=(RATIO - 1) * 100)
    header = (("Stored", 8),)
    lines = [f"{CELL} sensitive pairs",
             f"Written by {SCRIPT} at {' and '.join(corners)}, in {runs} ngspice runs.", "",
             "1. Method", "", *wrapped(method), "", *wrapped(PHASES_TEXT), "", *wrapped(VALUES_TEXT), "",
             "2. Struck nets", "", *wrapped(LEVELS_TEXT), ""]
    lines += seu.table_lines((("Net", 8), ("Node", 7), ("Kind", 7), ("Stored", 8)),
                             level_rows(inner, names, results["levels"], corners), corners)
    lines += ["", "3. Single strikes", "",
              *wrapped("Each inner net, with the value at which it acts, and each clock net alone "
                       "gave the least charges below."), ""]
    lines += seu.table_lines((("Class", 16),) + header, rows(named(singles), charges, corners), corners)
    lines += ["", "4. Node pairs", "",
              *wrapped("Each pair of node classes, equal charge on both, gave the least charges below."), ""]
    lines += seu.table_lines((("Pair", 16),) + header, rows(struck(NODE_PAIRS), charges, corners), corners)
    idle = [(labels, value) for labels, value in struck(NODE_PAIRS)
            if not all(acts(label, value, inner, cell) for label in labels)]
    moved = [case for case in idle if any(charges[(*case[0], case[1], corner)] is not None for corner in corners)]
    lines += ["", *wrapped(f"{len(idle)} of these cases have a class that does not act, and {len(moved)} of "
                           f"them upset.")]
    lines += ["", "5. Stack pairs", "",
              *wrapped(f"Each inner net was paired with each inner net of another node and with each "
                       f"class of another node, {len(stack)} pairs in all. Pairs inside one node were "
                       f"left out. {len(stack) - unstruck} pairs were struck with the value at which "
                       f"both their classes act, and the other {unstruck} have no such value. Of these "
                       f"{len(stack_cases)} cases, the {len(upsetting)} below upset at one corner or both, "
                       f"and the others did not upset at {seu.TOP * 1e15:g} fC."), ""]
    lines += seu.table_lines((("Pair", 16),) + header, rows(upsetting, charges, corners), corners)
    lines += ["", "6. Clock pairs", "", *wrapped(CLOCK_TEXT), ""]
    lines += seu.table_lines((("Pair", 16),) + header, rows(named(struck(CLOCK_PAIRS)), charges, corners),
                             corners)
    lines += ["", "7. Sensitive pairs", "",
              *wrapped("The pairs that upset at or below the top of the bracket in any case, in the form "
                       "of the [hardening] table. Two nets are named whole where their upsetting pairs "
                       "take in every class of both, and an inner net is always named whole."), "",
              *pairs_lines(listed, "   pairs = "), ""]
    if blind:
        lines += [*wrapped(DECK_TEXT), "", *pairs_lines(blind, "   "), ""]
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def run(corners, folder, workers):
    cell = cellbench.load_cell(CELL)
    source = load_source()
    inner = stacks(source)
    enables = enable_gates(source, inner)
    check_clocks(source, CLOCKS + SHOWN)
    jobs, vdd_of = [], {}
    for name in corners:
        place = pathlib.Path(folder) / name
        corner = cellbench.local(name, place, CELL, ROOT, cellbench.schematic(CELL, place))
        check_kinds(corner.netlist, inner)
        jobs += plan(target_of(corner, cell, inner), corner, inner, enables)
        vdd_of[name] = corner.vdd
    ledger = cellbench.Ledger()
    results, errors = cellbench.run_jobs(jobs, folder, ledger, workers)
    merged = {"charges": {}, "levels": {}}
    for result in results.values():
        for key in merged:
            merged[key].update(result[key])
    runs = sum(result["runs"] for result in results.values())
    return merged, runs, ledger.seconds, errors, inner, cell, vdd_of


def main(argv=None):
    parser = argparse.ArgumentParser(prog="run_pairs")
    parser.add_argument("--corner", default="tt,ss")
    parser.add_argument("--folder", default=str(FOLDER))
    parser.add_argument("--report", default=str(REPORT))
    parser.add_argument("--jobs", type=int, default=WORKERS, help=f"at most {WORKERS}")
    args = parser.parse_args(argv)
    corners = tuple(name for name in args.corner.split(",") if name)
    workers = max(1, min(args.jobs, WORKERS))
    try:
        if not corners:
            raise PairsError("no corner given")
        results, runs, seconds, errors, inner, cell, vdd_of = run(corners, args.folder, workers)
        if errors:
            for error in errors:
                print(f"run_pairs: {error}", file=sys.stderr)
            return 1
        text = report(results, corners, runs, inner, cell, vdd_of)
    except (PairsError, seu.SeuError, *cellbench.FAILURES) as error:
        print(f"run_pairs: {error}", file=sys.stderr)
        return 1

    path = pathlib.Path(args.report)
    path.parent.mkdir(parents=True, exist_ok=True)
    part = path.with_suffix(".txt.part")
    part.write_text(text)
    part.replace(path)
    print(text)
    print(f"runs = {runs}")
    print(f"core_seconds = {seconds + cellbench.own_core_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
