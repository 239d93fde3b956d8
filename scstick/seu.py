# ---------------------------------------------------------------------------
# seu.py      critical charge: strike, bisection and report
# ---------------------------------------------------------------------------

import argparse
import dataclasses
import math
import pathlib
import re
import sys
import textwrap

from scstick import table

ROOT = table.ROOT

REFERENCE = "sg13g2_dfrbpq_1"

# ---------------------------------------------------------------------------
# Strike and search
# ---------------------------------------------------------------------------

RISE    = 5e-12       # s, time constants of the double exponential
FALL    = 50e-12
BOTTOM  = 0.1e-15     # C, ends of the bracket
TOP     = 200e-15
RATIO   = 1.01        # the bisection stops when its interval spans at most this ratio
PROBES  = 16          # most charges tried by one search
OFF     = 0.1         # share of VDD by which Q may leave its rail

# The strike is a PWL of the double exponential on POINTS times, spaced
# geometrically from FIRST to LAST after its start and scaled so that its
# area is the charge exactly. ngspice steps on every PWL point, so the whole
# charge reaches the node at any largest step. An EXP source delivered 3.6 %
# too little at the benches' 10 ps step.
POINTS = 15
FIRST  = 0.5e-12
LAST   = 8 * FALL

PHASES = ("high", "low", "window")
WORDS  = {0: "zero", 1: "one"}


class SeuError(Exception):
    pass


class BelowBracket(SeuError):
    pass


class NotConverged(SeuError):
    pass


def shape(t):
    """The double exponential of unit area at t after its start."""
    return (math.exp(-t / FALL) - math.exp(-t / RISE)) / (FALL - RISE)


def strike_points(charge, at):
    """PWL points (time, current) of a strike of this charge starting at
    at; a negative charge enters the node."""
    offsets = [0.0] + [FIRST * (LAST / FIRST) ** (k / (POINTS - 1)) for k in range(POINTS)]
    offsets.append(LAST * 1.05)
    values = [shape(t) for t in offsets[:-1]] + [0.0]
    area = sum((b - a) * (x + y) / 2 for a, b, x, y in zip(offsets, offsets[1:], values, values[1:]))
    points = [(0.0, 0.0)] if at > 0 else []
    return points + [(at + offset, charge * value / area) for offset, value in zip(offsets, values)]


def upset(level, expected, vdd):
    """Whether Q at the sampling point is more than OFF of VDD away from the
    rail of the expected value."""
    if level is None or not math.isfinite(level):
        raise SeuError(f"Q at the sampling point is {level}")
    return abs(level - expected * vdd) > OFF * vdd


@dataclasses.dataclass
class Critical:
    charge: float | None      # least charge seen to upset, C; None: no upset at TOP
    probes: int


def bisect(upsets, bottom=BOTTOM, top=TOP, ratio=RATIO, limit=PROBES):
    """Least charge that upsets, by bisection in log space between bottom
    and top. The top is tried first; the bottom only where every charge
    tried upset, and an upset there raises BelowBracket. The result is the
    least charge seen to upset, within ratio above the boundary."""
    probes = 0

    def probe(charge):
        nonlocal probes
        if probes >= limit:
            raise NotConverged(f"{probes} charges tried, no boundary found")
        probes += 1
        return bool(upsets(charge))

    if not probe(top):
        return Critical(None, probes)
    low, high, low_passed = bottom, top, False
    while high / low > ratio:
        middle = math.sqrt(low * high)
        if probe(middle):
            high = middle
        else:
            low, low_passed = middle, True
    if not low_passed and probe(bottom):
        raise BelowBracket(f"upsets at {bottom * 1e15:g} fC, the bottom of the bracket")
    return Critical(high, probes)


def least(charges):
    """The least of named charges, (name, charge); None stands for no upset
    at TOP and ranks above every number."""
    if not charges:
        raise SeuError("no charges to choose from")
    for name, charge in charges.items():
        if charge is not None and not (math.isfinite(charge) and charge > 0):
            raise SeuError(f"{name} is {charge}, which cannot be ranked")
    return min(charges.items(), key=lambda item: math.inf if item[1] is None else item[1])


# ---------------------------------------------------------------------------
# Nodes and names
# ---------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Nodes:
    nodes:  tuple          # storage and dynamic nodes, schematic names
    window: tuple = ()     # also struck inside the sampling window


def load_nodes(cell, root=ROOT):
    """The [seu] table of cells/CELL.toml."""
    path = table.table_path(cell, root)
    try:
        data = table.read(path)
    except table.TableError as error:
        raise SeuError(str(error))
    entry = data.get("seu")
    if not entry or not entry.get("nodes"):
        raise SeuError(f"{path}: no [seu] nodes")
    nodes, window = list(entry["nodes"]), list(entry.get("window", []))
    for node in nodes + window:
        if not isinstance(node, str) or not re.fullmatch(r"[A-Za-z]\w*", node):
            raise SeuError(f"{path}: [seu] node {node!r} is not a net name")
    if len({node.lower() for node in nodes}) != len(nodes):
        raise SeuError(f"{path}: [seu] names a node twice")
    missing = [node for node in window if node not in nodes]
    if missing:
        raise SeuError(f"{path}: [seu] window nodes {' '.join(missing)} are not in nodes")
    return Nodes(tuple(nodes), tuple(window))


def figure(node, phase, value, prefix=""):
    return f"{prefix}qcrit_{node.lower()}_{phase}_{WORDS[value]}_fc"


FIGURE = re.compile(r"^(ref_)?qcrit_([a-z]\w*?)_(high|low|window)_(zero|one)_fc$")


# Notes the bench prints; the report takes no other line of that form.
def no_upset_note(name):
    return f"{name} did not upset at {TOP * 1e15:g} fC and is printed as {TOP * 1e15:g}"


def least_note(name, found):
    return f"{name} is {found}"


def bound_note():
    return f"qcrit_ratio is a lower bound, as no strike upset the cell at {TOP * 1e15:g} fC"


def window_note(name, share, after):
    return f"{name} is least at {share:g} of the window, {after * 1e12:.1f} ps after the CLKI rise"


NOTES = {
    "no_upset": re.compile(rf"^(\w+) did not upset at {TOP * 1e15:g} fC and is printed as {TOP * 1e15:g}$"),
    "least":    re.compile(r"^((?:ref_)?qcrit_fc) is (\w+)$"),
    "window":   re.compile(r"^(\w+) is least at ([0-9.]+) of the window, ([0-9.]+) ps after the CLKI rise$"),
    "bound":    re.compile(rf"^qcrit_ratio is a lower bound, as no strike upset the cell at {TOP * 1e15:g} fC$"),
}


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

CORNERS = ("tt", "ss")


def log_path(cell, corner, root=ROOT):
    return pathlib.Path(root) / "build" / "signoff" / "scstick" / "spec" / f"{cell}_seu" / corner / "command.log"


@dataclasses.dataclass
class Log:
    figures:  dict
    no_upset: set
    least:    dict
    window:   dict
    bound:    bool = False


VALUE_LINE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")


def read_log(path, cell):
    """The figures and notes of one bench log; a missing file, a line of
    another form or a value that is not a number raises SeuError."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SeuError(f"{path}: no bench output (signoff run signoff/scstick.toml writes it)")
    if not text.strip():
        raise SeuError(f"{path}: empty bench output")
    prefix = f"{cell}_seu: "
    log = Log({}, set(), {}, {})
    for number, line in enumerate(text.splitlines(), 1):
        where = f"{path}:{number}"
        if match := VALUE_LINE.match(line):
            try:
                value = float(match.group(2))
            except ValueError:
                raise SeuError(f"{where}: {match.group(1)} is not a number: {match.group(2)!r}")
            if not math.isfinite(value):
                raise SeuError(f"{where}: {match.group(1)} is {value}")
            if match.group(1) in log.figures:
                raise SeuError(f"{where}: {match.group(1)} is printed twice")
            log.figures[match.group(1)] = value
            continue
        if not line.startswith(prefix):
            raise SeuError(f"{where}: not a line of the bench {cell}_seu: {line!r}")
        note = line[len(prefix):]
        if found := NOTES["no_upset"].match(note):
            log.no_upset.add(found.group(1))
        elif found := NOTES["least"].match(note):
            log.least[found.group(1)] = found.group(2)
        elif found := NOTES["window"].match(note):
            log.window[found.group(1)] = (float(found.group(2)), float(found.group(3)))
        elif NOTES["bound"].match(note):
            log.bound = True
        else:
            raise SeuError(f"{where}: the bench printed an error or an unknown note: {note!r}")
    return log


def cases(nodes):
    """(node, phase, value) of every strike of a cell, in table order."""
    for node in nodes.nodes:
        for phase in PHASES:
            if phase == "window" and node not in nodes.window:
                continue
            for value in (0, 1):
                yield node, phase, value


def reference_nodes(log):
    """The reference's nodes, in the order of the log."""
    found = []
    for name in log.figures:
        match = FIGURE.match(name)
        if match and match.group(1) and match.group(2) not in found:
            found.append(match.group(2))
    return Nodes(tuple(found))


def names(nodes, prefix=""):
    return [figure(*case, prefix) for case in cases(nodes)]


def check_log(log, cell, nodes, path):
    """Every figure of the cell and of the reference, least figures that
    are the least of them, and the ratio of the two; returns the
    reference's nodes."""
    reference = reference_nodes(log)
    if not reference.nodes:
        raise SeuError(f"{path}: incomplete bench output, no critical charge of {REFERENCE}")
    required = ["qcrit_ratio", "qcrit_fc", "ref_qcrit_fc", "runs", "core_seconds"]
    required += names(nodes) + names(reference, "ref_")
    missing = [name for name in required if name not in log.figures]
    if missing:
        more = f" and {len(missing) - 4} more" if len(missing) > 4 else ""
        raise SeuError(f"{path}: incomplete bench output, no {' '.join(missing[:4])}{more}")
    extra = [name for name in log.figures if name not in required]
    if extra:
        raise SeuError(f"{path}: figures of no node in the [seu] table of {cell}: {' '.join(extra)}")

    for prefix, members in (("", names(nodes)), ("ref_", names(reference, "ref_"))):
        charges = {name: None if name in log.no_upset else log.figures[name] * 1e-15 for name in members}
        name, charge = least(charges)
        printed = log.figures[f"{prefix}qcrit_fc"]
        shown = TOP if charge is None else charge
        if not math.isclose(printed * 1e-15, shown, rel_tol=1e-5):
            raise SeuError(f"{path}: {prefix}qcrit_fc = {printed:g} is not the least of its nodes, "
                           f"{name} = {shown * 1e15:g}")
    if "ref_qcrit_fc" in log.no_upset:
        raise SeuError(f"{path}: {REFERENCE} did not upset, and a ratio is printed")
    ratio = log.figures["qcrit_fc"] / log.figures["ref_qcrit_fc"]
    if not math.isclose(ratio, log.figures["qcrit_ratio"], rel_tol=1e-4):
        raise SeuError(f"{path}: qcrit_ratio = {log.figures['qcrit_ratio']:g} is not "
                       f"qcrit_fc over ref_qcrit_fc, {ratio:.6g}")
    if log.bound != ("qcrit_fc" in log.no_upset):
        raise SeuError(f"{path}: the ratio is marked as a lower bound only where the cell did not upset")
    return reference


def charge_text(log, name):
    value = log.figures[name]
    return f"> {TOP * 1e15:g}" if name in log.no_upset else f"{value:.3g}"


def table_lines(header, rows, corners, width=10):
    lines = ["   " + "".join(f"{word:<{size}}" for word, size in header) +
             "".join(f"{corner:>{width}}" for corner in corners)]
    lines.append("   " + "-" * (sum(size for _, size in header) + width * len(corners)))
    for words, texts in rows:
        lines.append("   " + "".join(f"{word:<{size}}" for word, (_, size) in zip(words, header)) +
                     "".join(f"{text:>{width}}" for text in texts))
    return lines


def charge_lines(nodes, corners, logs, prefix):
    header = (("Node", 9), ("Phase", 9), ("Stored", 8))
    rows = [((node, phase, WORDS[value]), [charge_text(logs[corner], figure(node, phase, value, prefix))
                                           for corner in corners])
            for node, phase, value in cases(nodes)]
    return table_lines(header, rows, corners)


def case_label(name, nodes):
    """'X2 low one' for qcrit_x2_low_one_fc, the node as the [seu] table
    spells it."""
    match = FIGURE.match(name or "")
    if not match:
        return "?"
    spelled = {node.lower(): node for node in nodes.nodes}
    return f"{spelled.get(match.group(2), match.group(2))} {match.group(3)} {match.group(4)}"


def least_lines(cell, nodes, reference, corners, logs):
    rows = []
    for label, name, members in ((f"Least of {cell}, fC", "qcrit_fc", nodes),
                                 (f"Least of {REFERENCE}, fC", "ref_qcrit_fc", reference)):
        rows.append(((label,), [charge_text(logs[corner], name) for corner in corners]))
        rows.append((("   struck node",), [case_label(logs[corner].least.get(name), members) for corner in corners]))
    rows.append((("Ratio",), [(">= " if logs[corner].bound else "") + f"{logs[corner].figures['qcrit_ratio']:.3g}"
                              for corner in corners]))
    rows.append((("Runs",), [f"{logs[corner].figures['runs']:.0f}" for corner in corners]))
    rows.append((("Core-seconds",), [f"{logs[corner].figures['core_seconds']:.1f}" for corner in corners]))
    return table_lines((("Figure", 34),), rows, corners, width=18)


METHOD = """
A double-exponential current ({rise:g} ps and {fall:g} ps) strikes one node at a
time. It leaves a node at one and enters a node at zero, in the middle of CLK
high after the sampling window and in the middle of CLK low, with each stored
value. In the window phase {window} are struck at three times while the edge
captures the value opposite to the stored one, and the least charge is kept.
The critical charge is the least that leaves Q more than {off:g} % of VDD from its
rail at the end of the phase, bisected in log space from {bottom:g} fC to {top:g} fC
to {step:g} %, and given as the least charge seen to upset. Charges are in fC, and
> {top:g} means that the top of the bracket did not upset. doc/seu/seu.rst
describes the bench.
"""


# The pair spacing of the layout comes from the hardening deck
# rules/hardening.drc, which is being written apart from this report. Until
# its output is read here, the report says so in a section of its own.
def pair_spacing_lines(cell):
    return ["5. Pair spacing", "",
            f"   Not reported. The spacing of sensitive pairs in the layout of {cell} comes",
            f"   from the hardening deck rules/hardening.drc (bench {cell}_hardening),",
            "   whose output this report does not read yet."]


def report(cell, corners=CORNERS, root=ROOT):
    """The text of build/seu/CELL.txt from the bench logs of signoff run."""
    nodes = load_nodes(cell, root)
    logs, references = {}, {}
    for corner in corners:
        path = log_path(cell, corner, root)
        logs[corner] = read_log(path, cell)
        references[corner] = check_log(logs[corner], cell, nodes, path)
    reference = references[corners[0]]
    for corner in corners[1:]:
        if references[corner] != reference:
            raise SeuError(f"{cell}_seu struck other nodes of {REFERENCE} at {corner} than at {corners[0]}")

    sources = [str(log_path(cell, corner, root).relative_to(root)) for corner in corners]
    method = METHOD.format(rise=RISE * 1e12, fall=FALL * 1e12, window=" and ".join(nodes.window) or "no node",
                           off=OFF * 100, bottom=BOTTOM * 1e15, top=TOP * 1e15, step=(RATIO - 1) * 100)
    lines = [f"{cell} critical charge",
             f"Written by scstick seu from the output of the bench {cell}_seu in signoff run:",
             *(f"   {source}" for source in sources), "",
             "1. Method", "",
             textwrap.fill(" ".join(method.split()), 79, initial_indent="   ", subsequent_indent="   "), "",
             f"2. {cell}", ""]
    lines += charge_lines(nodes, corners, logs, "")
    lines += ["", f"3. {REFERENCE}, RESET_B at VDD", ""]
    lines += charge_lines(reference, corners, logs, "ref_")
    lines += ["", "4. Least charges", ""]
    lines += least_lines(cell, nodes, reference, corners, logs)
    rows = [((case_label(name, nodes), corner), (f"{share:g}", f"{after:.1f}"))
            for corner in corners for name, (share, after) in logs[corner].window.items()]
    if rows:
        lines += ["", "   The least charge of each window case was found at the strike time below,",
                  "   as a share of the window (CLKI rise to CLKB fall) and in ps after the CLKI rise.", ""]
        lines += table_lines((("Case", 22), ("Corner", 8)), rows, ("share", "ps"))
    lines += [""] + pair_spacing_lines(cell) + [""]
    return "\n".join(lines)


def main(argv=None, root=ROOT):
    parser = argparse.ArgumentParser(prog="scstick seu")
    parser.add_argument("cell")
    parser.add_argument("--corner", default=",".join(CORNERS))
    args = parser.parse_args(argv)
    corners = tuple(name for name in args.corner.split(",") if name)
    root = pathlib.Path(root)
    try:
        if not corners:
            raise SeuError("no corner given")
        text = report(args.cell, corners, root)
    except SeuError as error:
        print(f"scstick seu: {error}", file=sys.stderr)
        return 1
    path = root / "build" / "seu" / f"{args.cell}.txt"
    path.parent.mkdir(parents=True, exist_ok=True)
    part = path.with_suffix(".txt.part")
    part.write_text(text)
    part.replace(path)
    print(path.relative_to(root))
    return 0
