#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# run_pairs.py      double strikes on the DICE nodes of dice_ddff_1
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

from scstick import cellbench, char, seu  # noqa: E402

import run_seu      # noqa: E402
import study_nodes  # noqa: E402

CELL    = "dice_ddff_1"
NODES   = ("N0", "N1", "N2", "N3")
STACKS  = tuple(f"{stack}{index}" for stack in ("WN", "VN", "WP", "VP") for index in range(4))
SIGNS   = {"n": 1, "p": -1}           # NMOS drains pull the node down, PMOS drains push it up
CLASSES = tuple(f"{node}/{kind}" for node in NODES for kind in SIGNS)
PAIRS   = tuple(itertools.combinations(CLASSES, 2))
PHASES  = ("low", "high")
WORKERS = 3
PARTS   = 2                           # jobs per phase and stored value, so that 3 workers stay busy
FOLDER  = ROOT / "build" / "pairs"
REPORT  = ROOT / "doc" / "seu" / f"{CELL}_pairs.txt"
SCRIPT  = "benches/seu/run_pairs.py"


class PairsError(Exception):
    pass


# ---------------------------------------------------------------------------
# Classes and pairs
# ---------------------------------------------------------------------------

def net_of(name):
    return name.split("/")[0]


def kind_of(name):
    return name.split("/")[1]


def class_key(name):
    return (list(SIGNS).index(kind_of(name)), NODES.index(net_of(name)))


def written(first, second):
    """A class pair as the cell source takes it: NMOS class first, then in
    node order."""
    return sorted((first, second), key=class_key)


def sensitive_pairs(charges):
    """The pair list of the cell source from double-strike results, keyed
    (first, second, phase, value, corner) with the least charge that upset
    or None. Two nets are listed whole when their upsetting pairs take in
    both classes of both nets."""
    upsetting = set()
    for key, charge in charges.items():
        first, second = key[:2]
        for name in (first, second):
            if name not in CLASSES:
                raise PairsError(f"{name!r} is not a diffusion class of {CELL}")
        if charge is None:
            continue
        if not (math.isfinite(charge) and 0 < charge <= seu.TOP):
            raise PairsError(f"{' '.join(str(word) for word in key)} is {charge}, which cannot be ranked")
        upsetting.add(tuple(written(first, second)))

    by_nets = {}
    for first, second in upsetting:
        nets = tuple(sorted({net_of(first), net_of(second)}, key=NODES.index))
        by_nets.setdefault(nets, set()).add((first, second))

    whole, split = [], []
    for nets in sorted(by_nets, key=lambda nets: [NODES.index(net) for net in nets]):
        members = by_nets[nets]
        covered = {name for pair in members for name in pair}
        if len(nets) == 2 and covered == {f"{net}/{kind}" for net in nets for kind in SIGNS}:
            whole.append(list(nets))
        else:
            split += [list(pair) for pair in members]
    split.sort(key=lambda pair: [NODES.index(net_of(name)) for name in pair])
    return whole + split


def pairs_text(pairs):
    return "[" + ", ".join("[" + ", ".join(f'"{name}"' for name in pair) + "]" for pair in pairs) + "]"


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


def stack_signs(netlist, stacks):
    """Strike sign of each stack net, from the diffusion on it."""
    kinds = study_nodes.diffusions(netlist, CELL)
    found = {}
    for net in stacks:
        kind = kinds.get(net.lower())
        if kind == {"n"}:
            found[net] = SIGNS["n"]
        elif kind == {"p"}:
            found[net] = SIGNS["p"]
        else:
            raise cellbench.BenchError(f"{net} has the diffusions {sorted(map(str, kind or ()))}, not one kind")
    return found


def phase_job(target, corner, phase, value, pairs, singles, folder, ledger):
    """Least charge of each single strike and each equal double strike of
    one phase with value stored, after a quiet run that checks Q, the DICE
    levels and the end of the write pulse."""
    cell, vdd = target.cell, corner.vdd
    start, events, at, sample = run_seu.times(phase, target.nodes.high)
    state = cell.states[(1 if phase == "high" else 0, value)]
    clk, data = (start, events), (value, [])
    tstop = sample + 1e-12
    lines = [f"meas tran qsample find v({cell.output}) at={sample:.6g}"]

    with ledger.open(PairBench(folder, target, corner, start, value)) as bench:
        quiet = [f"meas tran level_{node.lower()} find v({node.lower()}) at={at:.6g}" for node in NODES]
        quiet.append(f"meas tran level_p find v(xdut.p) at={at:.6g}")
        names = ["qsample", "level_p"] + [f"level_{node.lower()}" for node in NODES]
        found = bench.strike(clk, data, [], at, tstop, lines + quiet, names)
        if seu.upset(found["qsample"], value, vdd):
            raise cellbench.BenchError(f"{CELL} lost a stored {seu.WORDS[value]} with no strike (CLK {phase})")
        if found["level_p"] > run_seu.SETTLED * vdd:
            raise cellbench.BenchError(f"P is at {found['level_p']:.4g} V at the CLK-{phase} strike, "
                                       f"so the write pulse has not ended")
        for node in NODES:
            expected = run_seu.level(cell, state, node)
            measured = found[f"level_{node.lower()}"]
            if abs(measured - expected * vdd) > run_seu.SETTLED * vdd:
                raise cellbench.BenchError(f"{node} is at {measured:.4g} V before the CLK-{phase} strike with a "
                                           f"{seu.WORDS[value]} stored, not at its level {expected}")

        def least(strikes, label):
            def upsets(charge):
                run = bench.strike(clk, data, [(net, sign * charge) for net, sign in strikes], at, tstop,
                                   lines, ["qsample"])
                return seu.upset(run["qsample"], value, vdd)
            return run_seu.search(upsets, f"{label} CLK {phase} {seu.WORDS[value]} {corner.name}").charge

        single = {(name, phase, value, corner.name): least([(net, sign)], name) for name, (net, sign) in singles}
        double = {(first, second, phase, value, corner.name):
                  least([(net_of(first), SIGNS[kind_of(first)]), (net_of(second), SIGNS[kind_of(second)])],
                        f"{first} {second}")
                  for first, second in pairs}
        runs = bench.session.runs
    return {"singles": single, "pairs": double, "runs": runs}


def plan(target, corner, stacks):
    singles = [(name, (net_of(name), SIGNS[kind_of(name)])) for name in CLASSES]
    singles += [(net, (net, sign)) for net, sign in stacks.items()]
    jobs = []
    for phase in PHASES:
        for value, word in seu.WORDS.items():
            for part in range(PARTS):
                jobs.append(cellbench.Job(f"{corner.name}/{phase}_{word}_{part}", functools.partial(
                    phase_job, target, corner, phase, value, PAIRS[part::PARTS], singles if part == 0 else [])))
    return jobs


def target_of(corner, cell, stacks=True):
    nets = NODES + (STACKS if stacks else ())
    high = seu.load_nodes(CELL).high
    target = run_seu.Target(cell, corner.netlist, seu.Nodes(nets, high=high), "")
    run_seu.exposed_text(target)
    return target


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def charge_text(charge):
    return f"> {seu.TOP * 1e15:g}" if charge is None else f"{charge * 1e15:.3g}"


def cases():
    for phase in PHASES:
        for value in seu.WORDS:
            yield phase, value


def rows(names, results, corners):
    return [((name, phase, seu.WORDS[value]),
             [charge_text(results[(*name.split(" "), phase, value, corner)]) for corner in corners])
            for name in names for phase, value in cases()]


METHOD = """
The schematic of cells/{cell}.toml (no wiring) is struck with the current of
the SEU bench ({rise:g} ps and {fall:g} ps) in the middle of CLK low and of CLK high,
after the write pulse, with each stored value and D at it. Each DICE node Ni
has two diffusion classes. A strike on Ni/n (NMOS drains) pulls Ni down and
one on Ni/p (PMOS drains) pushes it up, whatever the level of Ni. A double
strike puts equal charges on two classes at the same time. The charge given
is the least that leaves Q more than {off:g} % of VDD from its rail at the end
of the phase, bisected from {bottom:g} fC to {top:g} fC to {step:g} %. Charges are in fC,
and > {top:g} means that the top of the bracket did not upset.
"""


def report(results, corners, runs, stacks):
    method = METHOD.format(cell=CELL, rise=seu.RISE * 1e12, fall=seu.FALL * 1e12, off=seu.OFF * 100,
                           bottom=seu.BOTTOM * 1e15, top=seu.TOP * 1e15, step=(seu.RATIO - 1) * 100)
    header = (("Class", 16), ("Phase", 9), ("Stored", 8))
    pairs = sensitive_pairs(results["pairs"])
    lines = [f"{CELL} sensitive pairs",
             f"Written by {SCRIPT} at {' and '.join(corners)}, in {runs} ngspice runs.", "",
             "1. Method", "",
             *wrapped(method), "",
             "2. Single strikes", "",
             "   Each class alone gave the least charges below.", ""]
    lines += seu.table_lines(header, rows(CLASSES, results["singles"], corners), corners)
    lines += ["", "3. Double strikes", "",
              "   Each pair of classes, equal charge on both, gave the least charges below.", ""]
    lines += seu.table_lines((("Pair", 16),) + header[1:],
                             rows([f"{first} {second}" for first, second in PAIRS], results["pairs"], corners),
                             corners)
    if stacks:
        lines += ["", "4. Write-stack nets", "",
                  "   Each inner net of the write stacks was struck alone, pulled down where it",
                  "   holds NMOS diffusion only and pushed up where it holds PMOS diffusion only.", ""]
        lines += seu.table_lines((("Net", 16),) + header[1:], rows(stacks, results["singles"], corners), corners)
    lines += ["", f"{5 if stacks else 4}. Sensitive pairs", "",
              "   The pairs that upset at or below the top of the bracket in any case, in the",
              "   form of the [hardening] table. Two nets are named whole where their",
              "   upsetting pairs take in both classes of both nets.", "",
              f"   pairs = {pairs_text(pairs)}", ""]
    return "\n".join(lines)


def wrapped(text):
    return textwrap.wrap(" ".join(text.split()), 79, initial_indent="   ", subsequent_indent="   ")


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def run(corners, folder, workers, stacks=True):
    cell = cellbench.load_cell(CELL)
    jobs, signs = [], {}
    for name in corners:
        place = pathlib.Path(folder) / name
        corner = cellbench.local(name, place, CELL, ROOT, cellbench.schematic(CELL, place))
        signs = stack_signs(corner.netlist, STACKS) if stacks else {}
        jobs += plan(target_of(corner, cell, stacks), corner, signs)
    ledger = cellbench.Ledger()
    results, errors = cellbench.run_jobs(jobs, folder, ledger, workers)
    merged = {"singles": {}, "pairs": {}}
    for result in results.values():
        merged["singles"].update(result["singles"])
        merged["pairs"].update(result["pairs"])
    runs = sum(result["runs"] for result in results.values())
    return merged, runs, ledger.seconds, errors, list(signs)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="run_pairs")
    parser.add_argument("--corner", default="tt,ss")
    parser.add_argument("--folder", default=str(FOLDER))
    parser.add_argument("--report", default=str(REPORT))
    parser.add_argument("--jobs", type=int, default=WORKERS, help=f"at most {WORKERS}")
    parser.add_argument("--no-stacks", action="store_true", help="leave the write-stack nets out")
    args = parser.parse_args(argv)
    corners = tuple(name for name in args.corner.split(",") if name)
    workers = max(1, min(args.jobs, WORKERS))
    try:
        if not corners:
            raise PairsError("no corner given")
        results, runs, seconds, errors, stacks = run(corners, args.folder, workers, not args.no_stacks)
        if errors:
            for error in errors:
                print(f"run_pairs: {error}", file=sys.stderr)
            return 1
        text = report(results, corners, runs, stacks)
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
