#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# study_nodes.py      strikes on stack, clock and rail nets of ddff cells
# ---------------------------------------------------------------------------

import argparse
import functools
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from scstick import cellbench, seu  # noqa: E402

import run_seu  # noqa: E402

# Nets outside the [seu] table: the series-stack nets, the clock buffer and
# chain, and in ddff_slp_1 the virtual rails and SLEEP.
STACKS = ("S0", "S1", "S2", "S3", "P0")
CLOCKS = ("CLKN", "CLKI", "CLKC", "CLKD", "CLKB")
SLEEP  = ("VSSV2", "VDDV2", "SLEEP")

# Levels of the clock nets with CLK low (CLK high inverts them), and of
# SLEEP while SLEEP_B is high
CLOCK_LOW = {"CLKN": 1, "CLKI": 0, "CLKC": 1, "CLKD": 0, "CLKB": 1}
HELD      = {"SLEEP": 0}


def diffusions(netlist, cell):
    """Per net, the device types whose drain or source it is: n, p or both."""
    _, body = cellbench.subckt(pathlib.Path(netlist).read_text(), cell)
    kinds = {}
    for line in body.splitlines():
        words = line.split()
        if len(words) < 6 or words[0][0] not in "Xx":
            continue
        kind = "n" if "nmos" in words[5] else "p" if "pmos" in words[5] else None
        for net in (words[1], words[3]):
            kinds.setdefault(net.lower(), set()).add(kind)
    return kinds


def signs(nodes, kinds, phase):
    """Strike direction of each net. A net with only NMOS diffusion collects
    electrons and is pulled down, one with only PMOS diffusion is pushed up,
    whatever its level; a net with both follows the rule of the bench, by
    its level."""
    found = {}
    for node in nodes:
        kind = kinds.get(node.lower())
        if kind == {"n"}:
            found[node] = 1
        elif kind == {"p"}:
            found[node] = -1
        elif node in CLOCK_LOW:
            level = CLOCK_LOW[node] if phase == "low" else 1 - CLOCK_LOW[node]
            found[node] = 1 if level else -1
        elif node in HELD:
            found[node] = 1 if HELD[node] else -1
        else:
            raise cellbench.BenchError(f"no strike direction for {node}")
    return found


def run(cell, corner, workers=None, opposite=False):
    kinds = diffusions(corner.netlist, cell.name)
    nodes = [node for node in STACKS + CLOCKS + SLEEP if node.lower() in kinds]
    target = run_seu.Target(cell, corner.netlist, seu.Nodes(tuple(nodes)), "")
    jobs = []
    # With D opposite the rising edge would capture it, so only CLK low is struck
    phases = ("low",) if opposite else ("high", "low")
    for value, word in seu.WORDS.items():
        for phase in phases:
            jobs.append(cellbench.Job(f"{phase}_{word}", functools.partial(
                run_seu.phase_job, target, corner, phase, value, signs=signs(nodes, kinds, phase),
                d_level=1 - value if opposite else None)))
    ledger = cellbench.Ledger()
    results, errors = cellbench.run_jobs(jobs, corner.folder, ledger, workers)
    out, notes = {}, []
    for result in results.values():
        for name, critical in result["charges"].items():
            out[name] = (seu.TOP if critical.charge is None else critical.charge) * 1e15
            if critical.charge is None:
                notes.append(seu.no_upset_note(name))
    directions = signs(nodes, kinds, "low")
    notes.append("strike directions with CLK low: " + " ".join(
        f"{node}={'out' if directions[node] > 0 else 'in'}" for node in nodes))
    return out, notes, ledger.seconds, errors


def main(argv=None):
    parser = argparse.ArgumentParser(prog="study_nodes")
    parser.add_argument("--cell", default="ddff_1")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--opposite", action="store_true", help="D opposite to the stored value")
    parser.add_argument("--jobs", type=int, default=None)
    args = parser.parse_args(argv)
    name = f"{args.cell}_seu_nodes" + ("_opposite" if args.opposite else "")
    try:
        corner = cellbench.local(args.corner, ROOT / "build" / "benches" / name / args.corner, args.cell)
        found, notes, seconds, errors = run(cellbench.load_cell(args.cell), corner, args.jobs, args.opposite)
    except cellbench.FAILURES as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    found["core_seconds"] = seconds + cellbench.own_core_seconds()
    return cellbench.report(name, found, notes, errors)


if __name__ == "__main__":
    sys.exit(main())
