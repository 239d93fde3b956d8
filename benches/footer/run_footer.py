#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# run_footer.py      footer and header study of ddff_slp_1 (schematic)
# ---------------------------------------------------------------------------

# Schematic runs only: the wiring load is the WIRE rule of benches/sizing
# plus the sleep nets, not extracted.

import argparse
import concurrent.futures
import dataclasses
import datetime
import functools
import hashlib
import importlib.util
import json
import math
import os
import pathlib
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from scstick import cellbench, char, spice, table  # noqa: E402


def _sizing():
    spec = importlib.util.spec_from_file_location("run_sizing", ROOT / "benches" / "sizing" / "run_sizing.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# ---------------------------------------------------------------------------
# Conditions
# ---------------------------------------------------------------------------

CELL   = "ddff_slp_1"
LIMITS = ROOT / "signoff" / "scstick.limits.toml"
SPEC   = "ddff_slp_1_sleep_leakage"

# sleep devices and virtual rails of the table
FOOTER   = "MNF2"
HEADER   = "MPH2"
INVERTER = ("MNS", "MPS")
GROUND   = "VSSV2"
SUPPLY   = "VDDV2"

# corner: process, VDD, temperature
CORNERS = {"tt": ("tt", 1.2, 25), "ss": ("ss", 1.08, 125), "tt_hot": ("tt", 1.2, 125)}

SLEW    = char.SLEWS[0]              # ns, 20-80 %, CLK and D
LOAD    = char.CONSTRAINT_LOAD       # pF on Q
PENALTY = 1.10                       # clock-to-Q over variant none's
TAIL    = 3e-9                       # s after the CLK ramp; a later Q is too slow
TIE     = 0.01                       # ratios this close are tied, and the narrower wins

# Width lists in um: one finger of the layout's gate pitch and less, then
# two, three and five fingers.
FOOTER_WIDTHS = (0.3, 0.5, 0.84, 1.68, 2.52, 4.2)
HEADER_WIDTHS = (0.3, 0.5, 0.86, 1.72, 2.58, 4.3)

# Wiring in fF: the rule of benches/sizing for the nets of ddff_1. VSSV2 and
# VDDV2 are one shared contact each in cells/ddff_slp_1.stk, SLEEP runs on m2
# over twelve columns, and the nodes inside a stack are diffusion.
WIRE       = dict(_sizing().WIRE, VSSV2=0.5, VDDV2=0.5, SLEEP=1)
STACK_WIRE = 0.5

# Leakage. Each state is a DC point with the storage nodes held by .ic, read
# LEAK_TIME after they are let go (at the point itself the held nodes draw
# from the .ic source). The virtual rails are not held, so the DC point
# gives them their settled level; the long run of SETTLE_TIME checks it.
LEAK_TIME    = 20e-9
SETTLE_TIME  = 1e-3
SETTLE_STEP  = SETTLE_TIME / 1000
RAIL_DRIFT   = 2e-3          # V, rail of the DC point against the long run
POINT_DRIFT  = 0.1e-3        # V, rail movement within LEAK_TIME
HELD_CURRENT = 0.01          # share, DC point against the long run
KEPT         = 0.1           # share of VDD a held node may move
BALANCE      = 1e-3          # share by which the device currents may miss the VDD current
SHOWN        = 0.03          # least share of a device in the printed breakdown

STORAGE = ("X1", "X1B", "X2", "QB")

# Template numbers for the width count (doc/spec.rst, sections 1 and 2)
SITE           = 0.48
POLY_SPACE     = 0.18        # Gat.b
NMOS_FINGER    = 0.84        # um, NMOS under a gate contact on track 3
PMOS_FINGER    = 0.86        # um, PMOS under a gate contact on track 5
CONTACT_GAP    = 0.11 + 0.08 # Cnt.f and half a contact, from a gate edge
INVERTER_STRIP = 4           # columns of the SLEEP inverter strip


class FooterError(Exception):
    pass


FAILURES = cellbench.FAILURES + (FooterError, FileNotFoundError, table.TableError)


# ---------------------------------------------------------------------------
# Variants
# ---------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Variant:
    name:   str
    stack:  int              # sleep devices in series; 0 none, -1 rails left open
    length: float = 0.13     # um
    sized:  bool = True      # widths from the lists, else those of the table

    @property
    def timed(self):
        return self.stack >= 0


VARIANTS = (
    Variant("none", 0, sized=False),
    Variant("single", 1, sized=False),
    Variant("stack2", 2),
    Variant("stack3", 3),
    Variant("long05", 1, 0.5),
    Variant("long10", 1, 1.0),
)

# Bound row: the virtual rails with no footer or header at all, the least
# sleep leakage that any footer and header on MNC0 and MPC1 can give.
OPEN    = Variant("open", -1, sized=False)
ALL     = VARIANTS + (OPEN,)
NO_SIZE = (0.0, 0.0)


# ---------------------------------------------------------------------------
# Size table
# ---------------------------------------------------------------------------

def read_table(path=None):
    """Text, git blob and path of the size table in the work tree."""
    path = pathlib.Path(path or table.table_path(CELL))
    text = path.read_text()
    data = text.encode()
    blob = hashlib.sha1(b"blob %d\0" % len(data) + data).hexdigest()
    return text, blob, str(path)


def load_table(text, folder):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{CELL}.toml"
    path.write_text(text)
    cell = table.load(path)
    check_table(cell)
    return cell, tomllib.loads(text)


def check_table(cell):
    """The study replaces one footer on VSSV2 and one header on VDDV2,
    driven by the SLEEP inverter."""
    expected = {FOOTER: ("n", GROUND, "SLEEP_B", "VSS"), HEADER: ("p", SUPPLY, "SLEEP", "VDD"),
                "MNS": ("n", "SLEEP", "SLEEP_B", "VSS"), "MPS": ("p", "SLEEP", "SLEEP_B", "VDD")}
    found = {device.name: device for device in cell.devices}
    for name, (kind, d, g, s) in expected.items():
        device = found.get(name)
        if device is None or (device.type, device.d, device.g, device.s) != (kind, d, g, s):
            raise FooterError(f"{CELL}: expected {name} as {kind} {d}/{g}/{s}; the study handles one "
                              f"footer on {GROUND} and one header on {SUPPLY} only")
    others = [device for device in cell.devices if device.name not in expected]
    for device in others:
        if device.g in ("SLEEP", "SLEEP_B"):
            raise FooterError(f"{CELL}: {device.name} is a sleep device the study does not handle")
    for rail in (GROUND, SUPPLY):
        if rail in cell.ports:
            raise FooterError(f"{CELL}: {rail} is a port")
        if not any(rail in (device.d, device.s) for device in others):
            raise FooterError(f"{CELL}: no device on {rail}")


def table_size(cell):
    return (cell.device(FOOTER).w, cell.device(HEADER).w)


def states(data):
    """Stored value -> storage node levels, from the CLK-low [char.state] tables."""
    found = {}
    for key, nodes in data.get("char", {}).get("state", {}).items():
        words = dict(word.split("=") for word in key.split())
        if words.get("CLK") != "0":
            continue
        missing = set(STORAGE) - set(nodes)
        if missing:
            raise FooterError(f"[char.state.\"{key}\"] lacks {', '.join(sorted(missing))}")
        found[int(words["Q"])] = {node: nodes[node] for node in STORAGE}
    if set(found) != {0, 1}:
        raise FooterError("[char.state] needs CLK=0 Q=0 and CLK=0 Q=1")
    return found


def state_label(d, q):
    return f"D={d} Q={q}"


def state_of(label):
    d, q = (int(word.split("=")[1]) for word in label.split())
    return d, q


# ---------------------------------------------------------------------------
# Netlists
# ---------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Row:
    name:   str
    kind:   str
    d:      str
    g:      str
    s:      str
    width:  str
    length: float

    @property
    def bulk(self):
        return table.BULK[self.kind]


def string(kind, name, top, bottom, gate, count, width, length, prefix):
    """A stack of count devices from top to bottom; returns rows and inner nodes."""
    nodes = [top] + [f"{prefix}{i}" for i in range(1, count)] + [bottom]
    rows = [Row(name if count == 1 else f"{name}{'abc'[i]}", kind, nodes[i], gate, nodes[i + 1], width, length)
            for i in range(count)]
    return rows, nodes[1:-1]


def rows_of(cell, variant):
    """The devices of a variant, and the nodes inside its stacks. The
    footer's drain, the header's source and the SLEEP inverter's PMOS
    source go through zero-volt sources (VPF, VPH, VPS)."""
    removed = {FOOTER, HEADER} | (set(INVERTER) if variant.stack == 0 else set())
    tied = {GROUND: "VSS", SUPPLY: "VDD"} if variant.stack == 0 else {}
    rows = []
    for device in cell.devices:
        if device.name in removed:
            continue
        rows.append(Row(device.name, device.type, tied.get(device.d, device.d), device.g,
                        "PS" if device.name == "MPS" else tied.get(device.s, device.s),
                        f"{device.w:.2f}u", device.l))
    inner = []
    if variant.stack > 0:
        footer, header = cell.device(FOOTER), cell.device(HEADER)
        found, nodes = string("n", FOOTER, "PF", "VSS", footer.g, variant.stack, "{w_footer}", variant.length, "NF")
        rows += found
        inner += nodes
        found, nodes = string("p", HEADER, SUPPLY, "PH", header.g, variant.stack, "{w_header}", variant.length, "NH")
        rows += found
        inner += nodes
    return rows, inner


def sources(variant):
    lines = []
    if variant.stack != 0:
        lines.append("VPS VDD PS 0")
    if variant.stack > 0:
        lines += [f"VPF {GROUND} PF 0", "VPH VDD PH 0"]
    return lines


def probed(rows):
    """Each device's terminals on VDD and on VSS, bulk included, moved to a
    node of its own behind a zero-volt source (VDV_ and VDG_)."""
    moved, lines = [], []
    for row in rows:
        node = {"VDD": f"DV_{row.name}", "VSS": f"DG_{row.name}"}
        terminals = (row.d, row.s, row.bulk)
        if "VDD" in terminals:
            lines.append(f"VDV_{row.name} VDD DV_{row.name} 0")
        if "VSS" in terminals:
            lines.append(f"VDG_{row.name} DG_{row.name} VSS 0")
        moved.append((row, node.get(row.d, row.d), node.get(row.s, row.s), node.get(row.bulk, row.bulk)))
    return moved, lines


def netlist_text(cell, variant, probes=False):
    """The variant as subcircuit ddff_slp_1, with the footer and header
    widths as parameters w_footer and w_header; with probes, every device's
    current from VDD and to VSS can be read."""
    rows, inner = rows_of(cell, variant)
    extra = sources(variant)
    if probes:
        placed, lines = probed(rows)
        extra += lines
    else:
        placed = [(row, row.d, row.s, row.bulk) for row in rows]
    nets = set(cell.ports)
    for row in rows:
        nets.update((row.d, row.g, row.s))
    extra += [f"CW_{net} {net} VSS {load}f" for net, load in WIRE.items() if net in nets]
    extra += [f"CW_{net} {net} VSS {STACK_WIRE}f" for net in inner]
    lines = [f"* {CELL} variant {variant.name}: sleep devices of run_footer.py, estimated wiring (CW_)",
             ".param w_footer=1u w_header=1u",
             f".subckt {cell.name} {' '.join(cell.ports)}"]
    lines += [f"X{row.name} {d} {row.g} {s} {bulk} {table.TYPES[row.kind]} w={row.width} l={row.length:.2f}u"
              for row, d, s, bulk in placed]
    lines += extra + [f".ends {cell.name}", ""]
    return "\n".join(lines)


def probes(variant):
    """Current probes of the sleep paths: name -> source."""
    found = {}
    if variant.stack != 0:
        found["mps"] = "vps"
    if variant.stack > 0:
        found["footer"] = "vpf"
        found["header"] = "vph"
    return found


def device_probes(cell, variant):
    """Device -> measure names of its current from VDD and to VSS."""
    rows, _ = rows_of(cell, variant)
    found = {}
    for row in rows:
        terminals = (row.d, row.s, row.bulk)
        vdd = [f"dv_{row.name.lower()}"] if "VDD" in terminals else []
        vss = [f"dg_{row.name.lower()}"] if "VSS" in terminals else []
        if row.name == "MPS":
            vdd.append("mps")
        if row.s == "PH":
            vdd.append("header")
        found[row.name] = (vdd, vss)
    return found


def rails(variant):
    return (GROUND.lower(), SUPPLY.lower()) if variant.stack != 0 else ()


# ---------------------------------------------------------------------------
# Width in sites
# ---------------------------------------------------------------------------

def gate_columns(length, stack):
    """Columns of one finger of a stack. Series gates of 0.13 um share
    diffusion in adjacent columns; a gate spreads over more columns until
    the contacts beside it keep Cnt.f."""
    if stack > 1 and SITE - length < POLY_SPACE:
        raise FooterError(f"no count for a stack of {length} um gates")
    reach = math.ceil(round((length / 2 + CONTACT_GAP) / SITE, 6))
    return stack * (2 * reach - 1)


def fingers(width, finger):
    """Fingers of a footer or header, made odd: the place starts on the
    virtual rail's contact and ends on the real rail's."""
    count = math.ceil(round(width / finger, 6))
    return count if count % 2 else count + 1


@functools.lru_cache(maxsize=None)
def extra_sites(variant, footer, header):
    """Columns that the sleep devices add to the cell of variant none.

    In cells/ddff_slp_1.stk the footer and header sit in the same two
    columns between MPC0/MNC0 and MPC1/MNC1 (a gate column and the contact
    of VSSV2 and VDDV2), and the SLEEP inverter is a strip of four. A place
    of s fingers of g columns takes s (g + 1) columns, the row with fewer
    fingers being split to match."""
    if variant.stack <= 0:
        return 0
    g = gate_columns(variant.length, variant.stack)
    count = max(fingers(footer, NMOS_FINGER), fingers(header, PMOS_FINGER))
    return count * (g + 1) + INVERTER_STRIP


def fits_layout(variant, size):
    """Whether the footer and header are drawn as in cells/ddff_slp_1.stk:
    one finger of L = 0.13 um each."""
    return (variant.stack == 1 and variant.length == 0.13
            and size[0] <= NMOS_FINGER + 1e-9 and size[1] <= PMOS_FINGER + 1e-9)


# ---------------------------------------------------------------------------
# Deck and points
# ---------------------------------------------------------------------------

def deck(cell, corner, path):
    """The variant with PWL inputs; widths, D and the stored state are
    parameters, set by alterparam and reset."""
    process, vdd, temp = CORNERS[corner]
    ic = " ".join(f"v(xdut.{node.lower()})={{ic_{node.lower()}*vdd}}" for node in STORAGE)
    params = " ".join(f"ic_{node.lower()}=0" for node in STORAGE)
    return "\n".join([
        f"{cell.name} footer study, CLK low or one rising edge",
        spice.header(process, vdd, temp).rstrip(),
        f".include {path}",
        f".param level_q=0 {params}",
        "VDD VDD 0 {vdd}",
        "VSS VSS 0 0",
        "VCLK CLK 0 PWL(0 0 1 0)",
        "VD D 0 PWL(0 0 1 0)",
        "VSLEEP_B SLEEP_B 0 PWL(0 {vdd} 1 {vdd})",
        f"XDUT {' '.join(cell.ports)} {cell.name}",
        f"CL Q 0 {LOAD}p",
        f".ic {ic} v(q)={{level_q*vdd}}",
        ".end", ""])


def setting(size, q, levels):
    """alterparam lines of a size and a stored state, and the reset."""
    footer, header = size
    lines = [f"alterparam w_footer={footer:g}u", f"alterparam w_header={header:g}u",
             f"alterparam level_q={q}"]
    lines += [f"alterparam ic_{node.lower()}={level}" for node, level in levels.items()]
    return lines + ["reset"]


def level(value, vdd):
    return f"[ 0 {value * vdd:g} 1 {value * vdd:g} ]"


class Bench(char.Bench):
    """char.Bench on the study's deck, so that one session steps both edges
    and every size."""

    def __init__(self, folder, cell, state_levels, corner, path):
        self.cell = char.Cell(cell.name, cell.ports, "CLK", "D", "Q")
        self.levels = state_levels
        self.vdd = CORNERS[corner][1]
        self.settled, self.last = {}, {}
        self.session = spice.Session(folder, deck(cell, corner, path))

    def delay(self, size, d):
        """Clock-to-Q (50 % to 50 %) of a capture of d over its complement,
        awake, or inf where Q has not crossed within TAIL of the edge."""
        self.session.command("\n".join(setting(size, 1 - d, self.levels[1 - d])
                                       + [f"alter @vsleep_b[pwl] = {level(1, self.vdd)}"]))
        full = char.ramp(SLEW)
        tclk = char.LEAD + full / 2
        tstop = tclk + full / 2 + TAIL
        lines = ["meas tran tclk when v(clk)={half} rise=1",
                 f"meas tran tq when v(q)={{half}} {char.edge(d)}=1",
                 "meas tran qend find v(q) at={tstop}"]
        found = self.run((0, [(tclk, 1)], SLEW), (d, [], SLEW), LOAD, tstop, lines,
                         ["tclk", "tq", "qend"], may_fail=("tq",))
        return captured(found, d, self.vdd)


def captured(found, d, vdd):
    """Clock-to-Q from the measures of a capture run."""
    for name in ("tclk", "qend"):
        if found.get(name) is None or not math.isfinite(found[name]):
            raise FooterError(f"capture run without {name}: {found.get(name)!r}")
    if found.get("tq") is None:
        if abs(found["qend"] - (1 - d) * vdd) > KEPT * vdd:
            raise FooterError(f"Q at {found['qend']:.3f} V, neither crossed nor held")
        return math.inf
    value = found["tq"] - found["tclk"]
    if not math.isfinite(value) or value <= 0 or abs(found["qend"] - d * vdd) > KEPT * vdd:
        raise FooterError(f"capture of {d} failed: Q ends at {found['qend']:.3f} V, delay {value!r}")
    return value


class Point:
    """Measures of a leakage point of one variant; devices maps a device to
    the measure names of its currents from VDD and to VSS, if probed."""

    def __init__(self, variant, devices=None):
        self.variant = variant
        self.devices = devices or {}

    def sources(self):
        found = {name: f"v.xdut.{source}" for name, source in probes(self.variant).items()}
        for vdd, vss in self.devices.values():
            found.update((name, f"v.xdut.v{name}") for name in vdd + vss if name[:3] in ("dv_", "dg_"))
        return found

    def lines(self, at):
        lines = [f"meas tran current find i(vdd) at={at:.6g}",
                 f"meas tran q find v(q) at={at:.6g}"]
        lines += [f"meas tran {node.lower()} find v(xdut.{node.lower()}) at={at:.6g}" for node in STORAGE]
        lines += [f"meas tran {name} find i({source}) at={at:.6g}" for name, source in self.sources().items()]
        for rail in rails(self.variant):
            lines += [f"meas tran {rail}_start find v(xdut.{rail}) at=0",
                      f"meas tran {rail} find v(xdut.{rail}) at={at:.6g}"]
        return lines

    def names(self):
        names = ["current", "q"] + [node.lower() for node in STORAGE] + list(self.sources())
        for rail in rails(self.variant):
            names += [f"{rail}_start", rail]
        return names


def read_point(found, point, vdd, levels, q, drift=None):
    """VDD leakage and the probe currents (A, drawn positive) of a point,
    after checking that every value is a finite number, that the held nodes
    kept their levels, that the virtual rails stayed within drift and that
    the device currents add up to the VDD current."""
    if not isinstance(point, Point):
        point = Point(point)
    name = point.variant.name
    for key in point.names():
        value = found.get(key)
        if value is None or isinstance(value, bool) or not math.isfinite(value):
            raise FooterError(f"{name}: no usable value of {key}: {value!r}")
    for node, share in dict(levels, Q=q).items():
        if abs(found[node.lower()] - share * vdd) > KEPT * vdd:
            raise FooterError(f"{name}: {node} left {share} in the leakage state")
    for rail in rails(point.variant):
        moved = abs(found[rail] - found[f"{rail}_start"])
        if drift is not None and moved > drift:
            raise FooterError(f"{name}: {rail} moved {moved * 1e3:.2f} mV after the DC point")
    result = {"current": -found["current"]}
    if result["current"] <= 0:
        raise FooterError(f"{name}: VDD delivers {result['current']:.3g} A")
    result.update((key, found[key]) for key in probes(point.variant))
    result.update((rail, found[rail]) for rail in rails(point.variant))
    if point.devices:
        result["devices"] = {device: {"vdd": sum(found[key] for key in vdd), "vss": sum(found[key] for key in vss)}
                             for device, (vdd, vss) in point.devices.items()}
        total = sum(entry["vdd"] for entry in result["devices"].values())
        if abs(total - result["current"]) > BALANCE * result["current"]:
            raise FooterError(f"{name}: device currents from VDD add up to {total:.4g} A, "
                              f"VDD delivers {result['current']:.4g} A")
    return result


def leakage_point(session, point, vdd, size, levels, d, q, asleep):
    """One CLK-low state at its DC point, awake or asleep."""
    if not isinstance(point, Point):
        point = Point(point)
    at = LEAK_TIME - 0.1e-9
    found = session.measure("\n".join(setting(size, q, levels) + [
        f"alter @vd[pwl] = {level(d, vdd)}",
        f"alter @vsleep_b[pwl] = {level(0 if asleep else 1, vdd)}",
        f"tran 100p {LEAK_TIME:g} 0 1n"] + point.lines(at)), point.names())
    return read_point(found, point, vdd, levels, q, drift=POINT_DRIFT)


def settle_run(session, point, vdd, size, levels, d, q):
    """SLEEP_B falls at 10 ns from the awake DC point and stays low for
    SETTLE_TIME, with Gear as in the retention bench."""
    full = char.ramp(SLEW)
    at = SETTLE_TIME - SETTLE_STEP
    found = session.measure("\n".join(setting(size, q, levels) + [
        "option method=gear",
        f"alter @vd[pwl] = {level(d, vdd)}",
        f"alter @vsleep_b[pwl] = [ 0 {vdd:g} 10n {vdd:g} {10e-9 + full:.6g} 0 1 0 ]",
        f"tran {SETTLE_STEP / 10:g} {SETTLE_TIME:g} 0 {SETTLE_STEP:g}"] + point.lines(at)), point.names())
    result = read_point(found, point, vdd, levels, q)
    result["x2"] = found["x2"]
    return result


def settled(point, long_run):
    """Checks the DC point of a state against the end of its long run."""
    for rail in (GROUND.lower(), SUPPLY.lower()):
        if abs(point[rail] - long_run[rail]) > RAIL_DRIFT:
            raise FooterError(f"{rail} at {point[rail]:.4f} V at the DC point, {long_run[rail]:.4f} V "
                              f"after {SETTLE_TIME * 1e6:g} us of sleep")
    change = long_run["current"] / point["current"] - 1
    if abs(change) > HELD_CURRENT:
        raise FooterError(f"leakage {change:+.1%} after {SETTLE_TIME * 1e6:g} us of sleep")
    return change


# ---------------------------------------------------------------------------
# Jobs
# ---------------------------------------------------------------------------

class Ledger(cellbench.Ledger):
    def __init__(self):
        super().__init__()
        self.runs = 0

    def count(self, runs):
        with self.lock:
            self.runs += runs


def run_all(jobs, workers):
    """Runs (key, function) jobs in threads; the first failure stops the study."""
    results = {}
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        futures = {key: pool.submit(function) for key, function in jobs}
        for key, future in futures.items():
            results[key] = future.result()
    return results


def timing_job(cell, state_levels, corner, path, size_list, folder, ledger):
    """Rise and fall clock-to-Q at each size: size -> (rise, fall)."""
    with ledger.open(Bench(folder, cell, state_levels, corner, path)) as bench:
        delays = {}
        for size in size_list:
            delays[size] = (bench.delay(size, 1), bench.delay(size, 0))
            ledger.count(2)
    return delays


def staircase_job(cell, state_levels, corner, base, path, folder, ledger):
    """The least header width of each footer width at one corner, and the
    clock-to-Q of every size run."""
    with ledger.open(Bench(folder, cell, state_levels, corner, path)) as bench:
        delays = {}

        def passes(size):
            delays[size] = clock_to_q(bench.delay(size, 1), bench.delay(size, 0))
            ledger.count(2)
            return within(delays[size], base)

        least = staircase(passes, FOOTER_WIDTHS, HEADER_WIDTHS)
    return least, delays


def leakage_job(cell, state_levels, variant, corner, size, path, folder, ledger):
    """Leakage of the four CLK-low states at one size, awake and asleep
    (asleep only with the rails left open), with every device's current,
    and the long run of the state with the greatest ratio (of the greatest
    current, with the rails open)."""
    vdd = CORNERS[corner][1]
    point = Point(variant, device_probes(cell, variant))
    modes = (True,) if variant.stack < 0 else (False, True)
    with ledger.open(spice.Session(folder, deck(cell, corner, path))) as session:
        points = {}
        for q, levels in state_levels.items():
            for d in (0, 1):
                for asleep in modes:
                    points[(state_label(d, q), asleep)] = leakage_point(session, point, vdd, size, levels,
                                                                        d, q, asleep)
                    ledger.count(1)
        asleep = {label: found["current"] for (label, sleep), found in points.items() if sleep}
        awake = {label: found["current"] for (label, sleep), found in points.items() if not sleep}
        if awake:
            check_state = worst_state(awake, asleep)[0]
        else:
            check_state = cellbench.greatest(asleep)[0]
        long_run = change = None
        if variant.stack != 0:
            d, q = state_of(check_state)
            long_run = settle_run(session, point, vdd, size, state_levels[q], d, q)
            change = settled(points[(check_state, True)], long_run)
            ledger.count(1)
    return {"points": {f"{label} {'asleep' if sleep else 'awake'}": value
                       for (label, sleep), value in points.items()},
            "awake": awake, "asleep": asleep, "check_state": check_state,
            "long_run": long_run, "long_change": change}


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def worst_state(awake, asleep):
    """The CLK-low state with the greatest asleep/awake ratio: (label, ratio)."""
    if set(awake) != set(asleep) or not awake:
        raise FooterError(f"awake states {sorted(awake)} and asleep states {sorted(asleep)} differ")
    ratios = {}
    for label in awake:
        for value in (awake[label], asleep[label]):
            if value is None or isinstance(value, bool) or not math.isfinite(value) or value <= 0:
                raise FooterError(f"leakage of {label} is {value!r}")
        ratios[label] = asleep[label] / awake[label]
    return cellbench.greatest(ratios)


def clock_to_q(rise, fall):
    """The worse of the two edges; inf stands for an edge slower than TAIL."""
    for value in (rise, fall):
        if value is None or isinstance(value, bool) or math.isnan(value) or value <= 0:
            raise FooterError(f"clock-to-Q of {value!r}")
    return max(rise, fall)


def within(delay, base):
    if not (math.isfinite(base) and base > 0):
        raise FooterError(f"clock-to-Q of variant none is {base!r}")
    return delay <= PENALTY * base


def staircase(passes, footers, headers):
    """For each footer width, the least header width whose size passes
    (None where none does). It walks from the widest footer down and
    carries the header width on, so it relies on clock-to-Q falling as
    either width grows; about two sizes per width are run."""
    least = {footer: None for footer in footers}
    k = 0
    for footer in reversed(footers):
        while k < len(headers) and not passes((footer, headers[k])):
            k += 1
        if k == len(headers):
            break
        least[footer] = headers[k]
    return least


def combine(least_by_corner):
    """The least header width of each footer width at every corner at once."""
    footers = next(iter(least_by_corner.values()))
    found = {}
    for footer in footers:
        headers = [least[footer] for least in least_by_corner.values()]
        found[footer] = None if None in headers else max(headers)
    return found


def least_size(variant, least):
    """The passing size with the least footer plus header width, then the
    fewest sites, then the narrower footer; else the widest pair."""
    passing = [(footer, header) for footer, header in least.items() if header is not None]
    if not passing:
        return (max(FOOTER_WIDTHS), max(HEADER_WIDTHS)), False
    return min(passing, key=lambda size: (sum(size), extra_sites(variant, *size), size[0])), True


def choose(candidates):
    """The variant of lowest worst-state ratio at ss among those within the
    penalty; ratios within TIE of the lowest are tied, and the fewest sites,
    then the least footer plus header width, win. candidates: name ->
    {"ratio", "within", "sites", "width"}. None if none is within."""
    eligible = {name: row for name, row in candidates.items() if row["within"]}
    for name, row in eligible.items():
        if row["ratio"] is None or not math.isfinite(row["ratio"]):
            raise FooterError(f"{name}: ratio {row['ratio']!r}")
    if not eligible:
        return None
    lowest = min(row["ratio"] for row in eligible.values())
    tied = [name for name, row in eligible.items() if row["ratio"] <= lowest + TIE]
    return min(tied, key=lambda name: (eligible[name]["sites"], eligible[name]["width"],
                                       eligible[name]["ratio"]))


def limit(path=LIMITS):
    """Largest ratio and corners of the specification row."""
    data = tomllib.loads(pathlib.Path(path).read_text())
    rows = [row for row in data.get("spec", []) if row.get("name") == SPEC]
    if len(rows) != 1 or "max" not in rows[0]:
        raise FooterError(f"{path}: no single row {SPEC} with a max")
    corners = rows[0].get("corners") or [corner["name"] for corner in data.get("corner", [])]
    if not corners:
        raise FooterError(f"{path}: no corners")
    return float(rows[0]["max"]), corners


def meets(ratio, largest):
    if ratio is None or not math.isfinite(ratio):
        raise FooterError(f"ratio {ratio!r}")
    return ratio <= largest


def breakdown(point, side, share=SHOWN):
    """Devices of a point whose current from VDD (side "vdd") or to VSS
    ("vss") is at least share of the VDD leakage, greatest first."""
    if "devices" not in point:
        raise FooterError("point without device currents")
    total = point["current"]
    found = [(name, entry[side]) for name, entry in point["devices"].items() if entry[side] >= share * total]
    return sorted(found, key=lambda item: -item[1])


# ---------------------------------------------------------------------------
# Study
# ---------------------------------------------------------------------------

def study(cell, data, folder, workers):
    """Clock-to-Q of variants none and single, and of the sizes along each
    sized variant's staircase at every corner, the chosen size of each
    variant, then its clock-to-Q at every corner and its leakage."""
    state_levels = states(data)
    ledger = Ledger()
    folder = pathlib.Path(folder)
    paths = {}
    for variant in ALL:
        for kind, probes_on in (("timing", False), ("leakage", True)):
            path = folder / "netlists" / f"{variant.name}_{kind}.spice"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(netlist_text(cell, variant, probes=probes_on))
            paths[(variant.name, kind)] = path.resolve()

    fixed = {"none": NO_SIZE, "single": table_size(cell), "open": NO_SIZE}

    def timing_jobs(variants, sizes_of):
        return [((variant.name, corner), lambda v=variant, c=corner: timing_job(
                    cell, state_levels, c, paths[(v.name, "timing")], [sizes_of(v)],
                    folder / "timing" / f"{v.name}_{c}", ledger))
                for variant in variants for corner in CORNERS]

    # variants none and single
    unsized = [variant for variant in VARIANTS if not variant.sized]
    found = run_all(timing_jobs(unsized, lambda v: fixed[v.name]), workers)
    bases = {corner: clock_to_q(*found[("none", corner)][NO_SIZE]) for corner in CORNERS}

    # staircases
    sized = [variant for variant in VARIANTS if variant.sized]
    jobs = [((variant.name, corner), lambda v=variant, c=corner: staircase_job(
                cell, state_levels, c, bases[c], paths[(v.name, "timing")],
                folder / "staircase" / f"{v.name}_{c}", ledger))
            for variant in sized for corner in CORNERS]
    stairs = run_all(jobs, workers)
    frontier, chosen = {}, {}
    for variant in ALL:
        if variant.sized:
            by_corner = {corner: stairs[(variant.name, corner)][0] for corner in CORNERS}
            frontier[variant.name] = {"corners": by_corner, "all": combine(by_corner)}
            chosen[variant.name] = least_size(variant, frontier[variant.name]["all"])
        else:
            chosen[variant.name] = (fixed[variant.name], None)

    # the chosen sizes at every corner, and leakage
    jobs = timing_jobs(sized, lambda v: chosen[v.name][0])
    for variant in ALL:
        for corner in CORNERS:
            jobs.append(((variant.name, corner, "leakage"), lambda v=variant, c=corner: leakage_job(
                cell, state_levels, v, c, chosen[v.name][0], paths[(v.name, "leakage")],
                folder / "leakage" / f"{v.name}_{c}", ledger)))
    found.update(run_all(jobs, workers))

    rows = {}
    for variant in ALL:
        size, fits = chosen[variant.name]
        row = {"size": size, "within": fits, "corners": {},
               "sites": extra_sites(variant, *size) if variant.timed else None,
               "fits_layout": fits_layout(variant, size)}
        for corner in CORNERS:
            entry = dict(found[(variant.name, corner, "leakage")])
            none_awake = found[("none", corner, "leakage")]["awake"]
            if variant.stack < 0:
                # asleep with open rails over awake with the rails tied
                entry["awake"] = none_awake
            entry["worst"], entry["ratio"] = worst_state(entry["awake"], entry["asleep"])
            entry["against_none"] = max(entry["asleep"][label] / none_awake[label] for label in none_awake)
            if variant.timed:
                entry["rise"], entry["fall"] = found[(variant.name, corner)][size]
                entry["penalty"] = clock_to_q(entry["rise"], entry["fall"]) / bases[corner]
            row["corners"][corner] = entry
        if fits is None and variant.timed:
            row["within"] = all(entry["penalty"] <= PENALTY for entry in row["corners"].values())
        rows[variant.name] = row
    return rows, frontier, ledger


def decide(rows, largest, limit_corners):
    """The chosen variant and, for it, whether each corner meets the limit."""
    candidates = {variant.name: {"ratio": rows[variant.name]["corners"]["ss"]["ratio"],
                                 "within": rows[variant.name]["within"],
                                 "sites": rows[variant.name]["sites"],
                                 "width": sum(rows[variant.name]["size"])}
                  for variant in VARIANTS}
    best = choose(candidates)
    verdict = None
    if best is not None:
        verdict = {corner: meets(rows[best]["corners"][corner]["ratio"], largest) for corner in limit_corners}
    return best, verdict


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def pico(value):
    return f"{value * 1e12:.1f}"


def report(rows, frontier, best, verdict, largest, stream=sys.stdout):
    say = lambda text="": print(text, file=stream)
    say(f"{'variant':8} {'footer/header um':>17} {'sites':>5} {'within':>6} {'layout':>6}")
    for name, row in rows.items():
        fits = {True: "yes", False: "no", None: "-"}[row["within"]]
        sites = "-" if row["sites"] is None else row["sites"]
        say(f"{name:8} {row['size'][0]:>8g}/{row['size'][1]:<8g} {sites:>5} {fits:>6} "
            f"{'yes' if row['fits_layout'] else 'no':>6}")
    say()
    for corner, (_, vdd, temp) in CORNERS.items():
        say(f"{corner} ({vdd} V, {temp} C): VDD leakage in pA, awake / asleep; ratio of the worst state, "
            f"greatest asleep over none's awake, clock-to-Q and its share of none's")
        labels = list(rows["none"]["corners"][corner]["awake"])
        say(f"{'variant':8} " + " ".join(f"{label:>17}" for label in labels)
            + f" {'worst':>8} {'ratio':>6} {'/none':>6} {'rise ps':>8} {'fall ps':>8} {'c2q':>6}")
        for name, row in rows.items():
            entry = row["corners"][corner]
            cells = " ".join(f"{pico(entry['awake'][label]):>8}/{pico(entry['asleep'][label]):<8}"
                             for label in labels)
            timing = (f" {pico(entry['rise']):>8} {pico(entry['fall']):>8} {entry['penalty']:6.3f}"
                      if "rise" in entry else "")
            say(f"{name:8} {cells} {entry['worst']:>8} {entry['ratio']:6.3f} {entry['against_none']:6.3f}{timing}")
        say()
    say(f"sleep paths in the worst state, pA, awake / asleep: footer (from {GROUND}), header and MPS (from VDD)")
    for name, row in rows.items():
        for corner, entry in row["corners"].items():
            points = [entry["points"].get(f"{entry['worst']} {mode}") for mode in ("awake", "asleep")]
            if row["size"] == NO_SIZE or None in points:
                continue
            say(f"  {name:8} {corner:7} {entry['worst']}: " + ", ".join(
                f"{path} {pico(points[0][path])} / {pico(points[1][path])}" for path in ("footer", "header", "mps")))
    say()
    say(f"long runs ({SETTLE_TIME * 1e6:g} us asleep from the awake point): DC point / end of the run")
    for name, row in rows.items():
        for corner, entry in row["corners"].items():
            if entry["long_run"] is None:
                continue
            point, end = entry["points"][f"{entry['check_state']} asleep"], entry["long_run"]
            ground, supply = GROUND.lower(), SUPPLY.lower()
            say(f"  {name:8} {corner:7} {entry['check_state']}: {GROUND} {point[ground] * 1e3:7.2f} / "
                f"{end[ground] * 1e3:7.2f} mV, {SUPPLY} {point[supply]:.4f} / {end[supply]:.4f} V, "
                f"VDD {pico(point['current'])} / {pico(end['current'])} pA ({entry['long_change']:+.1%}), "
                f"X2 {end['x2']:.3f} V")
    say()
    say("least header width for each footer width within the penalty (um), by corner and at all:")
    for name, found in frontier.items():
        for key, least in list(found["corners"].items()) + [("all", found["all"])]:
            say(f"  {name:8} {key:6} " + "  ".join(f"{footer:g}:{'-' if header is None else f'{header:g}'}"
                                                 for footer, header in least.items()))
    say()
    shown = best or "single"
    say(f"device currents of {shown} in its worst state, pA, awake / asleep, "
        f"devices at {SHOWN:.0%} of the asleep VDD leakage or more")
    for corner, entry in rows[shown]["corners"].items():
        awake, asleep = (entry["points"][f"{entry['worst']} {mode}"] for mode in ("awake", "asleep"))
        say(f"  {corner} {entry['worst']}, VDD {pico(awake['current'])} / {pico(asleep['current'])}")
        for side, words in (("vdd", "from VDD"), ("vss", "to VSS")):
            say(f"    {words}: " + ", ".join(f"{device} {pico(awake['devices'][device][side])} / {pico(value)}"
                                          for device, value in breakdown(asleep, side)))
    say()
    if best is None:
        say("no variant keeps clock-to-Q within the penalty")
        return
    say(f"chosen: {best}, footer {rows[best]['size'][0]:g} um, header {rows[best]['size'][1]:g} um, "
        f"{'as' if rows[best]['fits_layout'] else 'not as'} drawn in cells/{CELL}.stk")
    for corner, ok in verdict.items():
        say(f"  {SPEC} at {corner}: ratio {rows[best]['corners'][corner]['ratio']:.3f} "
            f"({rows[best]['corners'][corner]['worst']}), limit {largest:g}: {'met' if ok else 'not met'}")


def record(rows, frontier, best, verdict, label, blob, seconds, runs):
    def plain(value):
        if isinstance(value, dict):
            return {str(key): plain(item) for key, item in value.items()}
        if isinstance(value, (list, tuple)):
            return [plain(item) for item in value]
        return value
    return plain({"table": label, "blob": blob, "date": datetime.date.today().isoformat(),
                  "chosen": best, "verdict": verdict, "core_seconds": seconds, "runs": runs,
                  "frontier": frontier, "rows": rows})


def main(argv=None):
    parser = argparse.ArgumentParser(prog="run_footer.py", description="footer study of ddff_slp_1")
    parser.add_argument("--table", help=f"size table (default cells/{CELL}.toml)")
    parser.add_argument("--out", default=str(ROOT / "build" / "footer"))
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--json", help="write the figures to this file")
    args = parser.parse_args(argv)

    try:
        text, blob, label = read_table(args.table)
        folder = pathlib.Path(args.out)
        cell, data = load_table(text, folder)
        largest, limit_corners = limit()
        missing = [corner for corner in limit_corners if corner not in CORNERS]
        if missing:
            raise FooterError(f"no conditions for the corners {missing} of {SPEC}")
        print(f"size table {label} (git blob {blob[:12]})", flush=True)
        rows, frontier, ledger = study(cell, data, folder, args.jobs)
        best, verdict = decide(rows, largest, limit_corners)
    except FAILURES as error:
        print(f"run_footer.py: {error}", file=sys.stderr)
        return 1

    report(rows, frontier, best, verdict, largest)
    seconds = ledger.seconds + cellbench.own_core_seconds()
    print(f"ngspice runs: {ledger.runs}, core-seconds: {seconds:.1f}")
    if args.json:
        pathlib.Path(args.json).write_text(json.dumps(
            record(rows, frontier, best, verdict, label, blob, seconds, ledger.runs), indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
