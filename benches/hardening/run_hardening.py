#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# run_hardening.py      hardening deck of one cell, as a bench
# ---------------------------------------------------------------------------

import argparse
import math
import os
import pathlib
import re
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from scstick import spec, table  # noqa: E402

DECK    = ROOT / "rules" / "hardening.drc"
KLAYOUT = "klayout"
MINUTES = 10
COUNTS  = ("h1_markers", "h2_markers", "h3_markers", "h4_markers", "markers", "pairs", "sensitive_nets")
FIGURE  = re.compile(r"([A-Za-z_]\w*) = (\S+)")


class HardeningError(Exception):
    pass


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

def side_of(path, text):
    """A side of a pair as (net, type), the type "" for the whole net."""
    net, slash, kind = text.partition("/")
    if not re.fullmatch(r"[^\s:,/]+", net):
        raise HardeningError(f"{path}: net {net!r} of {text!r} is empty or holds a space, ':' or ','")
    if slash and kind not in ("n", "p"):
        raise HardeningError(f"{path}: {text!r} is not NET, NET/n or NET/p")
    return net, kind


def spacing_name(first, second):
    return re.sub(r"[^A-Za-z0-9_]", "_", f"spacing_{first}_{second}_um")


def pairs_of(path):
    """The sensitive pairs of a cell source, from its [hardening] table."""
    try:
        data = table.read(path)
    except table.TableError as error:
        raise HardeningError(str(error))
    hardening = data.get("hardening")
    if not isinstance(hardening, dict) or "pairs" not in hardening:
        raise HardeningError(f"{path}: no [hardening] table with pairs (write pairs = [] for none)")
    pairs = hardening["pairs"]
    if not isinstance(pairs, list):
        raise HardeningError(f"{path}: [hardening] pairs is not a list")

    # The deck takes the pairs as A:B,C:D on its command line and splits
    # each side at '/'.
    found, seen, names = [], set(), set()
    for pair in pairs:
        if not (isinstance(pair, list) and len(pair) == 2 and all(isinstance(side, str) for side in pair)):
            raise HardeningError(f"{path}: pair {pair!r} is not two net names")
        first, second = (side_of(path, side) for side in pair)
        if first[0] == second[0]:
            raise HardeningError(f"{path}: pair {pair!r} names net {first[0]} on both sides")
        key = frozenset((first, second))
        if key in seen:
            raise HardeningError(f"{path}: pair {pair!r} is listed twice")
        name = spacing_name(*pair)
        if name in names:
            raise HardeningError(f"{path}: two pairs give the figure name {name}")
        seen.add(key)
        names.add(name)
        found.append(tuple(pair))
    return found


def check_netlist(cell, environ):
    """signoff hands a command bench the cell's netlist. The deck works on
    the GDS, so the netlist only has to hold the cell; outside signoff there
    is none. Returns a note or None."""
    path = environ.get("SIGNOFF_NETLIST")
    if not path:
        return "run outside signoff, so no netlist was checked for the cell"
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise HardeningError(f"netlist {path}: {error.strerror}")
    if not re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}(\s|$)", text):
        raise HardeningError(f"netlist {path} holds no subcircuit {cell}")
    return None


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def run_deck(cell, gds, pairs, folder, tap_width):
    """klayout's standard output, with its log written to the folder."""
    folder.mkdir(parents=True, exist_ok=True)
    report = folder / "hardening.lyrdb"
    report.unlink(missing_ok=True)
    command = [KLAYOUT, "-b", "-r", str(DECK),
               "-rd", f"input={gds}",
               "-rd", f"cell={cell}",
               "-rd", "pairs=" + ",".join(f"{first}:{second}" for first, second in pairs),
               "-rd", f"report={report}",
               "-rd", f"tap_width={tap_width:g}"]
    log = folder / "klayout.log"
    try:
        done = subprocess.run(command, capture_output=True, text=True, cwd=folder, timeout=MINUTES * 60)
    except FileNotFoundError:
        raise HardeningError(f"{KLAYOUT} is not on PATH")
    except subprocess.TimeoutExpired:
        raise HardeningError(f"klayout ran longer than {MINUTES} minutes")
    log.write_text(" ".join(command) + "\n\n" + done.stdout + done.stderr)
    if done.returncode != 0:
        errors = [line for line in done.stderr.splitlines() if line.startswith("ERROR: In")]
        reason = errors[0].split(": ", 2)[-1] if errors else f"exit status {done.returncode}"
        raise HardeningError(f"the deck failed: {reason} (see {log})")
    return done.stdout


def parse(text, pairs):
    """The deck's figures, all of them present, each once and each a number;
    any other line is an error."""
    figures = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = FIGURE.fullmatch(line.strip())
        if not match:
            raise HardeningError(f"unparsed line from the deck: {line.strip()!r}")
        name, value = match[1], match[2]
        if name in figures:
            raise HardeningError(f"the deck printed {name} twice")
        try:
            figures[name] = float(value)
        except ValueError:
            raise HardeningError(f"the deck printed {name} = {value}, not a number")
        if not math.isfinite(figures[name]) or figures[name] < 0:
            raise HardeningError(f"the deck printed {name} = {value}")

    spacings = {spacing_name(first, second) for first, second in pairs}
    wanted = set(COUNTS) | (spacings | {"pair_spacing_um"} if pairs else set())
    missing, extra = sorted(wanted - set(figures)), sorted(set(figures) - wanted)
    if missing or extra:
        raise HardeningError(f"the deck's figures differ from those expected: "
                             f"missing {' '.join(missing) or 'none'}, extra {' '.join(extra) or 'none'}")

    for name in COUNTS:
        if figures[name] != int(figures[name]):
            raise HardeningError(f"the deck printed {name} = {figures[name]}, not a count")
        figures[name] = int(figures[name])
    if figures["markers"] != sum(figures[f"h{rule}_markers"] for rule in range(1, 5)):
        raise HardeningError("the deck's markers are not the sum of its rule counts")
    if figures["pairs"] != len(pairs):
        raise HardeningError(f"the deck checked {figures['pairs']} pairs, not {len(pairs)}")
    nets = {side.partition("/")[0] for pair in pairs for side in pair}
    if figures["sensitive_nets"] != len(nets):
        raise HardeningError(f"the deck counted {figures['sensitive_nets']} sensitive nets, not {len(nets)}")
    if pairs and figures["pair_spacing_um"] != min(figures[name] for name in spacings):
        raise HardeningError("the deck's pair_spacing_um is not its least pair spacing")
    return figures


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def arguments(argv):
    parser = argparse.ArgumentParser(prog="run_hardening.py")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--gds", help="default build/gds/CELL.gds")
    parser.add_argument("--source", help="cell source with the [hardening] table (default cells/CELL.toml)")
    parser.add_argument("--folder", help="run folder (default $SIGNOFF_DIR, else build/hardening/CELL)")
    return parser.parse_args(argv)


def run(args, environ):
    """Figures and notes of one cell."""
    notes = []
    note = check_netlist(args.cell, environ)
    if note:
        notes.append(note)

    source = pathlib.Path(args.source) if args.source else table.table_path(args.cell, ROOT)
    pairs = pairs_of(source)
    if not pairs:
        notes.append(f"{source} lists no sensitive pair, so H.1 and H.3 check nothing")

    gds = pathlib.Path(args.gds) if args.gds else ROOT / "build" / "gds" / f"{args.cell}.gds"
    if not gds.is_file():
        raise HardeningError(f"{gds}: no such GDS (make views)")
    try:
        tap_width = spec.template(ROOT)["tap_width"]
    except (spec.SpecError, KeyError) as error:
        raise HardeningError(f"no tap_width in the template of doc/spec.rst: {error}")

    if args.folder:
        folder = pathlib.Path(args.folder)
    elif environ.get("SIGNOFF_DIR"):
        folder = pathlib.Path(environ["SIGNOFF_DIR"])
    else:
        folder = ROOT / "build" / "hardening" / args.cell
    text = run_deck(args.cell, gds.resolve(), pairs, folder.resolve(), tap_width)
    return parse(text, pairs), notes


def core_seconds():
    seconds = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        seconds += usage.ru_utime + usage.ru_stime
    return seconds


def main(argv=None, environ=None):
    args = arguments(argv)
    environ = os.environ if environ is None else environ
    name = f"{args.cell}_hardening"
    try:
        figures, notes = run(args, environ)
    except HardeningError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1

    for note in notes:
        print(f"{name}: {note}", file=sys.stderr)
    for key, value in figures.items():
        print(f"{key} = {value if isinstance(value, int) else f'{value:.6g}'}")
    print(f"core_seconds = {core_seconds():.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
