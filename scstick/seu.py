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

PHASES = ("high", "low", "window", "late")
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

DATA        = ("stored", "opposite")
WINDOW_NETS = ("CLKI", "CLKB")
SHARES      = (0.25, 0.5, 0.75)
SEU_KEYS    = ("nodes", "window", "data", "window_nets", "window_shares", "high_ns", "low_ns", "late",
               "late_after")


@dataclasses.dataclass(frozen=True)
class Nodes:
    nodes:       tuple                  # storage and dynamic nodes, schematic names
    window:      tuple = ()             # also struck inside the sampling window
    data:        str | None = None      # D at the strikes, one of DATA; None: not given, stored
    window_nets: tuple = WINDOW_NETS    # the first rises to open the window, the second falls to close it
    shares:      tuple = SHARES         # window strike times, shares of the window
    high:        float | None = None    # s, CLK high of the runs; None: the bench's own
    late:        tuple = ()             # struck after the evaluation closes, with D back at the stored value
    late_after:  str | None = None      # D starts to change where this net falls through VDD/2
    low:         float | None = None    # s, CLK low of the runs; None: the bench's own

    @property
    def opposite(self):
        return self.data == "opposite"

    @property
    def counted(self):
        """Whether the bench prints the storage upsets of the cell."""
        return self.data is not None


def net_name(value):
    return isinstance(value, str) and re.fullmatch(r"[A-Za-z]\w*", value) is not None


def cell_table(cell, root=ROOT):
    """The path and contents of cells/CELL.toml."""
    path = table.table_path(cell, root)
    try:
        return path, table.read(path)
    except table.TableError as error:
        raise SeuError(str(error))


def load_nodes(cell, root=ROOT):
    """The [seu] table of cells/CELL.toml."""
    path, data = cell_table(cell, root)
    entry = data.get("seu")
    if not entry or not entry.get("nodes"):
        raise SeuError(f"{path}: no [seu] nodes")
    unknown = [key for key in entry if key not in SEU_KEYS]
    if unknown:
        raise SeuError(f"{path}: unknown [seu] keys {' '.join(unknown)} (known: {' '.join(SEU_KEYS)})")
    nodes, window, late = entry["nodes"], entry.get("window", []), entry.get("late", [])
    if not isinstance(nodes, list) or not isinstance(window, list) or not isinstance(late, list):
        raise SeuError(f"{path}: [seu] nodes, window and late must be lists of net names")
    for node in nodes + window + late:
        if not net_name(node):
            raise SeuError(f"{path}: [seu] node {node!r} is not a net name")
    if len({node.lower() for node in nodes}) != len(nodes):
        raise SeuError(f"{path}: [seu] names a node twice")
    if len({net.lower() for net in late}) != len(late):
        raise SeuError(f"{path}: [seu] late names a net twice")
    if "late" in entry and not late:
        raise SeuError(f"{path}: [seu] late is empty")
    missing = [node for node in window if node not in nodes]
    if missing:
        raise SeuError(f"{path}: [seu] window nodes {' '.join(missing)} are not in nodes")

    level = entry.get("data")
    if level is not None and level not in DATA:
        raise SeuError(f"{path}: [seu] data is {level!r}, not one of {' '.join(DATA)}")
    nets = entry.get("window_nets", list(WINDOW_NETS))
    if not (isinstance(nets, list) and len(nets) == 2 and all(net_name(net) for net in nets)
            and nets[0].lower() != nets[1].lower()):
        raise SeuError(f"{path}: [seu] window_nets {nets!r} is not two net names, the one that "
                       "opens the window and the one that closes it")
    shares = entry.get("window_shares", list(SHARES))
    if not (isinstance(shares, list) and shares
            and all(isinstance(share, (int, float)) and not isinstance(share, bool) and 0 <= share <= 1
                    for share in shares)
            and all(a < b for a, b in zip(shares, shares[1:]))):
        raise SeuError(f"{path}: [seu] window_shares {shares!r} is not a rising list of shares from 0 to 1")
    for key in ("window_nets", "window_shares"):
        if key in entry and not (window or late):
            raise SeuError(f"{path}: [seu] {key} is given, but no window nodes or late nets")
    after = entry.get("late_after")
    if late and not net_name(after):
        raise SeuError(f"{path}: [seu] late_after {after!r} is not the net after whose fall D changes")
    if after is not None and not late:
        raise SeuError(f"{path}: [seu] late_after is given, but no late nets")
    phases = {}
    for key in ("high_ns", "low_ns"):
        value = entry.get(key)
        if value is not None and not (isinstance(value, (int, float)) and not isinstance(value, bool)
                                      and 0 < value <= 10):
            raise SeuError(f"{path}: [seu] {key} {value!r} is not a time above 0 and up to 10 ns")
        phases[key] = None if value is None else value * 1e-9
    return Nodes(tuple(nodes), tuple(window), level, tuple(nets), tuple(float(share) for share in shares),
                 phases["high_ns"], tuple(late), after, phases["low_ns"])


def figure(node, phase, value, prefix=""):
    return f"{prefix}qcrit_{node.lower()}_{phase}_{WORDS[value]}_fc"


FIGURE = re.compile(r"^(ref_)?qcrit_([a-z]\w*?)_(high|low|window|late)_(zero|one)_fc$")


# Notes the bench prints; the report takes no other line of that form.
def no_upset_note(name):
    return f"{name} did not upset at {TOP * 1e15:g} fC and is printed as {TOP * 1e15:g}"


def least_note(name, found):
    return f"{name} is {found}"


def bound_note():
    return f"qcrit_ratio is a lower bound, as no strike upset the cell at {TOP * 1e15:g} fC"


def window_note(name, share, after, opens="CLKI"):
    return f"{name} is least at {share:g} of the window, {after * 1e12:.1f} ps after the {opens} rise"


def late_note(name, share, after, falls):
    return f"{name} is least at {share:g} of the late window, {after * 1e12:.1f} ps after the {falls} fall"


def upset_note(name):
    return f"{name} upset at {TOP * 1e15:g} fC and is counted in {UPSETS}"


UPSETS = f"storage_upsets_{TOP * 1e15:g}fc"

NOTES = {
    "no_upset": re.compile(rf"^(\w+) did not upset at {TOP * 1e15:g} fC and is printed as {TOP * 1e15:g}$"),
    "least":    re.compile(r"^((?:ref_)?qcrit_fc) is (\w+)$"),
    "window":   re.compile(r"^(\w+) is least at ([0-9.]+) of the window, ([0-9.]+) ps after the (\w+) rise$"),
    "late":     re.compile(r"^(\w+) is least at ([0-9.]+) of the late window, ([0-9.]+) ps after the (\w+) fall$"),
    "bound":    re.compile(rf"^qcrit_ratio is a lower bound, as no strike upset the cell at {TOP * 1e15:g} fC$"),
    "upset":    re.compile(rf"^(\w+) upset at {TOP * 1e15:g} fC and is counted in {UPSETS}$"),
}


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

CORNERS = ("tt", "ss")


def log_path(cell, corner, root=ROOT, kind="seu"):
    """The output that signoff run keeps of the bench CELL_KIND at a corner.
    The hardening bench reads no corner but runs at each one all the same."""
    return pathlib.Path(root) / "build" / "signoff" / "scstick" / "spec" / f"{cell}_{kind}" / corner / "command.log"


@dataclasses.dataclass
class Log:
    figures:  dict
    no_upset: set
    least:    dict
    window:   dict             # name: (share, ps after the opening, opening net)
    late:     dict = dataclasses.field(default_factory=dict)     # name: (share, ps after the fall, falling net)
    bound:    bool = False
    upsets:   list = dataclasses.field(default_factory=list)


VALUE_LINE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")


def read_text(path, bench):
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SeuError(f"{path}: no output of the bench {bench} (signoff run signoff/scstick.toml writes it)")
    if not text.strip():
        raise SeuError(f"{path}: empty output of the bench {bench}")
    return text


def value_of(match, figures, where):
    try:
        value = float(match.group(2))
    except ValueError:
        raise SeuError(f"{where}: {match.group(1)} is not a number: {match.group(2)!r}")
    if not math.isfinite(value):
        raise SeuError(f"{where}: {match.group(1)} is {value}")
    if match.group(1) in figures:
        raise SeuError(f"{where}: {match.group(1)} is printed twice")
    figures[match.group(1)] = value


def read_log(path, cell):
    """The figures and notes of one bench log; a missing file, a line of
    another form or a value that is not a number raises SeuError."""
    text = read_text(path, f"{cell}_seu")
    prefix = f"{cell}_seu: "
    log = Log({}, set(), {}, {})
    for number, line in enumerate(text.splitlines(), 1):
        where = f"{path}:{number}"
        if match := VALUE_LINE.match(line):
            value_of(match, log.figures, where)
            continue
        if not line.startswith(prefix):
            raise SeuError(f"{where}: not a line of the bench {cell}_seu: {line!r}")
        note = line[len(prefix):]
        if found := NOTES["no_upset"].match(note):
            log.no_upset.add(found.group(1))
        elif found := NOTES["least"].match(note):
            log.least[found.group(1)] = found.group(2)
        elif found := NOTES["window"].match(note):
            log.window[found.group(1)] = (float(found.group(2)), float(found.group(3)), found.group(4))
        elif found := NOTES["late"].match(note):
            log.late[found.group(1)] = (float(found.group(2)), float(found.group(3)), found.group(4))
        elif NOTES["bound"].match(note):
            log.bound = True
        elif found := NOTES["upset"].match(note):
            log.upsets.append(found.group(1))
        else:
            raise SeuError(f"{where}: the bench printed an error or an unknown note: {note!r}")
    return log


def cases(nodes, phases=PHASES):
    """(node, phase, value) of every strike of a cell, in table order, the
    late nets last."""
    for node in nodes.nodes:
        for phase in phases:
            if phase == "late" or (phase == "window" and node not in nodes.window):
                continue
            for value in (0, 1):
                yield node, phase, value
    if "late" in phases:
        for net in nodes.late:
            for value in (0, 1):
                yield net, "late", value


COUNTED_PHASES = ("high", "low", "late")


def storage_names(nodes):
    """The figures of the CLK-high, CLK-low and late strikes, those that
    storage_upsets counts."""
    return [figure(*case) for case in cases(nodes, COUNTED_PHASES)]


def counted_words(nodes):
    return "CLK-high, CLK-low and late" if nodes.late else "CLK-high and CLK-low"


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
    are the least of them, the ratio of the two and the storage upsets;
    returns the reference's nodes."""
    reference = reference_nodes(log)
    if not reference.nodes:
        raise SeuError(f"{path}: incomplete bench output, no critical charge of {REFERENCE}")
    required = ["qcrit_ratio", "qcrit_fc", "ref_qcrit_fc", "runs", "core_seconds"]
    required += [UPSETS] if nodes.counted else []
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

    upset = [name for name in storage_names(nodes) if name not in log.no_upset] if nodes.counted else []
    if nodes.counted and log.figures[UPSETS] != len(upset):
        raise SeuError(f"{path}: {UPSETS} = {log.figures[UPSETS]:g}, but {len(upset)} {counted_words(nodes)} "
                       f"figures are below {TOP * 1e15:g} fC")
    if sorted(log.upsets) != sorted(upset):
        raise SeuError(f"{path}: the cases noted as counted in {UPSETS} are not those that upset "
                       f"({' '.join(log.upsets) or 'none'} against {' '.join(upset) or 'none'})")
    timed = ((log.window, "window", "", nodes.window_nets[0], "rise"),
             (log.late, "late window", "late ", nodes.late_after or "late_after", "fall"))
    for entries, what, kind, edge_net, edge in timed:
        wrong = [name for name, (_, _, net) in entries.items() if net.lower() != edge_net.lower()]
        if wrong:
            raise SeuError(f"{path}: the {what} of {' '.join(wrong)} is not timed from the {edge_net} {edge}")
        wrong = [name for name, (share, _, _) in entries.items()
                 if not any(math.isclose(share, given, abs_tol=1e-9) for given in nodes.shares)]
        if wrong:
            raise SeuError(f"{path}: {' '.join(wrong)} is least at a {kind}strike time that window_shares "
                           "does not list")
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
    spelled = {node.lower(): node for node in nodes.nodes + nodes.late}
    return f"{spelled.get(match.group(2), match.group(2))} {match.group(3)} {match.group(4)}"


def least_lines(cell, nodes, reference, corners, logs):
    rows = []
    for label, name, members in ((f"Least of {cell}, fC", "qcrit_fc", nodes),
                                 (f"Least of {REFERENCE}, fC", "ref_qcrit_fc", reference)):
        rows.append(((label,), [charge_text(logs[corner], name) for corner in corners]))
        rows.append((("   struck node",), [case_label(logs[corner].least.get(name), members) for corner in corners]))
    rows.append((("Ratio",), [(">= " if logs[corner].bound else "") + f"{logs[corner].figures['qcrit_ratio']:.3g}"
                              for corner in corners]))
    if nodes.counted:
        rows.append(((f"Storage upsets at {TOP * 1e15:g} fC",),
                     [f"{logs[corner].figures[UPSETS]:.0f}" for corner in corners]))
    rows.append((("Runs",), [f"{logs[corner].figures['runs']:.0f}" for corner in corners]))
    rows.append((("Core-seconds",), [f"{logs[corner].figures['core_seconds']:.1f}" for corner in corners]))
    lines = table_lines((("Figure", 34),), rows, corners, width=18)

    upset = [(corner, name) for corner in corners for name in logs[corner].upsets]
    if nodes.counted and upset:
        lines += ["", f"   The {counted_words(nodes)} cases below upset at {TOP * 1e15:g} fC.", ""]
        lines += [f"   {corner:<8}{case_label(name, nodes)}" for corner, name in upset]
    return lines


METHOD = """
A double-exponential current ({rise:g} ps and {fall:g} ps) strikes one node at a
time. It leaves a node at one and enters a node at zero, in the middle of CLK
high after the sampling window and in the middle of CLK low, with each stored
value. {data} In the window phase {window} are struck at {count} times of the
window ({opens} rise to {closes} fall) while the edge captures the value
opposite to the stored one, and the least charge is kept. {late}
The critical charge is the least that leaves Q more than {off:g} % of VDD from its
rail at the end of the phase, bisected in log space from {bottom:g} fC to {top:g} fC
to {step:g} %, and given as the least charge seen to upset. Charges are in fC, and
> {top:g} means that the top of the bracket did not upset. doc/seu/seu.rst
describes the bench.
"""

def wrapped(text):
    """Text filled to 79 columns; "> 200" is never split at its space."""
    text = " ".join(text.split()).replace("> ", ">\0")
    return textwrap.fill(text, 79, initial_indent="   ", subsequent_indent="   ").replace(">\0", "> ")


DATA_TEXT = {
    "stored":   "D is at the stored value.",
    "opposite": "D is at the value opposite to the stored one at every strike, and in CLK high it changes "
                "after the window has closed.",
}

LATE_TEXT = ("In the late phase the edge captures the value opposite to the stored one, D starts to go "
             "back to the stored value at the {after} fall, and {nets} are struck at {count} times from the "
             "50 % point of D to the {closes} fall. A strike that makes the cell take the late D is an upset.")


# ---------------------------------------------------------------------------
# Pair spacing
# ---------------------------------------------------------------------------

def hardening_pairs(cell, root=ROOT):
    """The sensitive pairs of the [hardening] table of cells/CELL.toml."""
    path, data = cell_table(cell, root)
    entry = data.get("hardening")
    if not isinstance(entry, dict) or not isinstance(entry.get("pairs"), list):
        raise SeuError(f"{path}: no [hardening] pairs")
    for pair in entry["pairs"]:
        if not (isinstance(pair, list) and len(pair) == 2 and all(isinstance(net, str) and net for net in pair)):
            raise SeuError(f"{path}: [hardening] pair {pair!r} is not two net names")
    return [tuple(pair) for pair in entry["pairs"]]


def spacing_name(first, second):
    """The hardening bench's figure of a pair, as benches/hardening/README.rst
    names it."""
    return re.sub(r"[^A-Za-z0-9_]", "_", f"spacing_{first}_{second}_um")


def read_hardening(path, cell):
    """The figures of one output of the bench CELL_hardening; its notes are
    passed over, and any other line raises SeuError."""
    text = read_text(path, f"{cell}_hardening")
    prefix = f"{cell}_hardening: "
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        where = f"{path}:{number}"
        if match := VALUE_LINE.match(line):
            value_of(match, figures, where)
        elif not line.startswith(prefix):
            raise SeuError(f"{where}: not a line of the bench {cell}_hardening: {line!r}")
    return figures


def spacings(cell, corners, root=ROOT):
    """The pairs of the cell and, by corner, the spacing of each pair and
    the least, in um."""
    pairs = hardening_pairs(cell, root)
    found = {}
    for corner in corners:
        path = log_path(cell, corner, root, "hardening")
        figures = read_hardening(path, cell)
        if figures.get("pairs") != len(pairs):
            checked = f"{figures['pairs']:g}" if "pairs" in figures else "no"
            raise SeuError(f"{path}: the bench checked {checked} pairs, and {cell} lists {len(pairs)}")
        missing = [spacing_name(*pair) for pair in pairs if spacing_name(*pair) not in figures]
        if missing:
            raise SeuError(f"{path}: no spacing of the pairs {' '.join(missing)}")
        values = {pair: figures[spacing_name(*pair)] for pair in pairs}
        if pairs:
            if "pair_spacing_um" not in figures:
                raise SeuError(f"{path}: no pair_spacing_um")
            if not math.isclose(figures["pair_spacing_um"], min(values.values()), rel_tol=1e-5):
                raise SeuError(f"{path}: pair_spacing_um = {figures['pair_spacing_um']:g} is not the least "
                               f"of the pairs, {min(values.values()):g}")
        found[corner] = (values, figures.get("pair_spacing_um"))
    return pairs, found


def pair_spacing_lines(cell, corners, root=ROOT):
    pairs, found = spacings(cell, corners, root)
    lines = ["5. Pair spacing", ""]
    if not pairs:
        return lines + [f"   {cell} lists no sensitive pair in its [hardening] table, so there is no",
                        "   spacing to report."]
    lines += ["   The least distance between the diffusions of each sensitive pair, in um,",
              f"   was read from the output of the bench {cell}_hardening in signoff run:",
              *(f"      {log_path(cell, corner, root, 'hardening').relative_to(root)}" for corner in corners), ""]
    rows = [((" ".join(pair),), [f"{found[corner][0][pair]:.3g}" for corner in corners]) for pair in pairs]
    rows.append((("Least",), [f"{found[corner][1]:.3g}" for corner in corners]))
    return lines + table_lines((("Pair", 22),), rows, corners)


# ---------------------------------------------------------------------------
# Text
# ---------------------------------------------------------------------------

def report(cell, corners=CORNERS, root=ROOT):
    """The text of build/seu/CELL.txt from the bench logs of signoff run."""
    root = pathlib.Path(root)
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
    spacing = pair_spacing_lines(cell, corners, root)

    sources = [str(log_path(cell, corner, root).relative_to(root)) for corner in corners]
    opens, closes = nodes.window_nets
    late = ""
    if nodes.late:
        late = LATE_TEXT.format(after=nodes.late_after, nets=", ".join(nodes.late), count=len(nodes.shares),
                                closes=closes)
    method = METHOD.format(rise=RISE * 1e12, fall=FALL * 1e12, window=" and ".join(nodes.window) or "no node",
                           data=DATA_TEXT[nodes.data or "stored"], opens=opens, closes=closes,
                           count=len(nodes.shares), late=late,
                           off=OFF * 100, bottom=BOTTOM * 1e15, top=TOP * 1e15, step=(RATIO - 1) * 100)
    lines = [f"{cell} critical charge",
             f"Written by scstick seu from the output of the bench {cell}_seu in signoff run:",
             *(f"   {source}" for source in sources), "",
             "1. Method", "",
             wrapped(method), "",
             f"2. {cell}", ""]
    lines += charge_lines(nodes, corners, logs, "")
    lines += ["", f"3. {REFERENCE}, RESET_B at VDD", ""]
    lines += charge_lines(reference, corners, logs, "ref_")
    lines += ["", "4. Least charges", ""]
    lines += least_lines(cell, nodes, reference, corners, logs)
    rows = [((case_label(name, nodes), corner), (f"{share:g}", f"{after:.1f}"))
            for corner in corners for name, (share, after, _) in logs[corner].window.items()]
    if rows:
        lines += ["", "   The least charge of each window case was found at the strike time below,",
                  f"   as a share of the window ({opens} rise to {closes} fall) and in ps after the {opens} rise.", ""]
        lines += table_lines((("Case", 22), ("Corner", 8)), rows, ("share", "ps"))
    rows = [((case_label(name, nodes), corner), (f"{share:g}", f"{after:.1f}"))
            for corner in corners for name, (share, after, _) in logs[corner].late.items()]
    if rows:
        lines += ["", wrapped(f"The least charge of each late case was found at the strike time below, as a "
                              f"share of the late window (D change to {closes} fall) and in ps after the "
                              f"{nodes.late_after} fall."), ""]
        lines += table_lines((("Case", 22), ("Corner", 8)), rows, ("share", "ps"))
    lines += [""] + spacing + [""]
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
