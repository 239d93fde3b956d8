# ---------------------------------------------------------------------------
# cellbench.py      helpers of the signoff command benches
# ---------------------------------------------------------------------------

import argparse
import concurrent.futures
import contextlib
import dataclasses
import decimal
import math
import os
import pathlib
import re
import resource
import sys
import threading
import traceback
import unittest.mock

from scstick import char, netlist, search, spice, table

ROOT = char.ROOT

SIGNOFF_KEYS = ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP",
                "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")


class BenchError(Exception):
    pass


# Errors that void a bench run
FAILURES = (BenchError, char.CharError, spice.SpiceError, search.NotBracketed,
            search.NotConverged)


# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    vdd:     float
    temp:    float
    header:  pathlib.Path      # model sections, .temp and .param vdd
    netlist: pathlib.Path      # the extracted cells
    folder:  pathlib.Path      # run folders go below this one


def from_signoff(environ=None):
    """The corner that signoff hands a command bench."""
    environ = os.environ if environ is None else environ
    missing = [key for key in SIGNOFF_KEYS if not environ.get(key)]
    if missing:
        raise BenchError(f"not set by signoff: {' '.join(missing)}")
    try:
        vdd, temp = float(environ["SIGNOFF_VDD"]), float(environ["SIGNOFF_TEMP"])
    except ValueError as error:
        raise BenchError(f"unreadable corner: {error}")
    corner = Corner(environ["SIGNOFF_CORNER"], environ["SIGNOFF_PROCESS"], vdd, temp,
                    *(pathlib.Path(environ[key]).resolve()
                      for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")))
    for path in (corner.header, corner.netlist):
        if not path.is_file():
            raise BenchError(f"{path}: no such file")
    return corner


def local(name, folder, cell="ddff_1", root=ROOT, netlist=None):
    """A corner of spice.CORNERS for a run outside signoff, with a header of
    the same form as signoff's, on the given netlist or else on the one of
    build/extracted."""
    if name not in spice.CORNERS:
        raise BenchError(f"unknown corner {name!r} (known: {', '.join(spice.CORNERS)})")
    process, vdd, temp = spice.CORNERS[name]
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(f"* {name}, written by scstick/cellbench.py\n" + spice.header(process, vdd, temp))
    if netlist is None:
        netlist = (pathlib.Path(root) / "build" / "extracted" / f"{cell}.spice").resolve()
        if not netlist.is_file():
            raise BenchError(f"{netlist}: no extracted netlist (run make extract)")
    netlist = pathlib.Path(netlist).resolve()
    if not netlist.is_file():
        raise BenchError(f"{netlist}: no such file")
    return Corner(name, process, vdd, temp, header, netlist, folder)


MOS_SECTION = re.compile(r"(cornerMOSlv\.lib\s+)mos_\w+", re.IGNORECASE)
TEMP_LINE   = re.compile(r"^\.temp\s+\S+", re.IGNORECASE | re.MULTILINE)


def with_process(corner, process, temp, folder):
    """The corner's header with another low-voltage MOS section and
    temperature, written in folder; the supply and the rest stay."""
    if process not in spice.SECTIONS:
        raise BenchError(f"no model section for process {process!r}")
    text = corner.header.read_text()
    text, sections = MOS_SECTION.subn(lambda match: match.group(1) + spice.SECTIONS[process], text)
    text, temps = TEMP_LINE.subn(f".temp {temp:g}", text)
    if sections != 1 or temps != 1:
        raise BenchError(f"{corner.header}: expected one cornerMOSlv.lib line and one .temp line, "
                         f"found {sections} and {temps}")
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(f"* {process} at {temp:g} C, written by scstick/cellbench.py from {corner.header}\n"
                      + text)
    return dataclasses.replace(corner, process=process, temp=temp, header=header)


# ---------------------------------------------------------------------------
# Cells and netlists
# ---------------------------------------------------------------------------

def load_cell(name, root=ROOT):
    """The [char] description of a cell. The benches use no area, so a cell
    whose layout is not drawn yet (no LEF) is loaded with an area of 0."""
    lef = pathlib.Path(root) / "build" / "lef" / f"{name}.lef"
    if lef.is_file():
        return char.load_cell(name, root)
    with unittest.mock.patch.object(char, "lef_area", return_value=0.0):
        return char.load_cell(name, root)


def schematic(name, folder, root=ROOT):
    """The size table of a cell as a simulation netlist with no wiring,
    written in folder."""
    try:
        text = netlist.simulation_text(table.load(table.table_path(name, root)))
    except table.TableError as error:
        raise BenchError(str(error))
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}_schematic.spice"
    path.write_text(text)
    return path


def subckt(text, name):
    """Port line and body of one subcircuit of a netlist."""
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+([^\n]*)\n(.*?)^\.ends\b[^\n]*",
                      text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise BenchError(f"no subcircuit {name}")
    return match.group(1).split(), match.group(2)


def has_net(body, net):
    """Whether a net is named on the element lines of a body (the element
    names and the parameters are left out)."""
    for line in body.splitlines():
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("."):
            continue
        if any(word.lower() == net.lower() for word in words[1:] if "=" not in word):
            return True
    return False


def expose(text, cell, nets, name):
    """The subcircuit cell renamed to name, with inner nets added as ports,
    so that a source can hold them."""
    ports, body = subckt(text, cell)
    for net in nets:
        if not has_net(body, net):
            raise BenchError(f"{cell} has no net {net}")
    return f".subckt {name} {' '.join(ports + list(nets))}\n{body}.ends {name}\n"


# ---------------------------------------------------------------------------
# Transient benches
# ---------------------------------------------------------------------------

class Bench(char.Bench):
    """char.Bench on the header of a signoff corner."""

    def __init__(self, folder, cell, corner, clk, q, netlist):
        super().__init__(folder, cell, (corner.process, corner.vdd, corner.temp), clk, q, netlist,
                         corner.header)


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def greatest(values):
    """The greatest of named values: (name, value). A value that is not a
    finite number cannot be ranked, and voids the choice."""
    return max(ranked(values), key=lambda item: item[1])


def least(values):
    return min(ranked(values), key=lambda item: item[1])


def ranked(values):
    if not values:
        raise BenchError("nothing to choose from")
    for name, value in values.items():
        if value is None or not math.isfinite(value):
            raise BenchError(f"{name} is {value}, which cannot be ranked")
    return values.items()


def measured(found):
    """Measured values, each a finite number or None (a measure that may
    fail); nan or inf voids the run."""
    for name, value in found.items():
        if value is not None and not math.isfinite(value):
            raise BenchError(f"ngspice gave {name} = {value}")
    return found


def figure_lines(figures):
    """'name = number' lines, and an error for each value that is not a
    finite number."""
    lines, errors = [], []
    for name, value in figures.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            errors.append(f"{name} is not a finite number: {value!r}")
            continue
        text = str(value) if isinstance(value, int) else f"{value:.6g}"
        lines.append(f"{name} = {text}")
    return lines, errors


def upward(value, digits=6):
    """value rounded up to the digits that figure_lines prints, so that a
    figure just past a maximum is not printed at it."""
    if value == 0 or not math.isfinite(value):
        return value
    exponent = decimal.Decimal(repr(abs(value))).adjusted()
    step = decimal.Decimal(1).scaleb(exponent - digits + 1)
    return float(decimal.Decimal(repr(value)).quantize(step, rounding=decimal.ROUND_CEILING))


def own_core_seconds():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


# ---------------------------------------------------------------------------
# Running
# ---------------------------------------------------------------------------

class Ledger:
    """Core-seconds of the ngspice processes of a bench run."""

    def __init__(self):
        self.seconds = 0.0
        self.lock = threading.Lock()

    @contextlib.contextmanager
    def open(self, bench):
        """Closes the bench or session after use, and counts its time
        whether or not its runs succeeded."""
        try:
            yield bench
        finally:
            used = bench.close()
            with self.lock:
                self.seconds += used


@dataclasses.dataclass
class Job:
    name:     str
    function: object           # function(folder, ledger) -> result


def run_jobs(jobs, folder, ledger, workers=None):
    """Runs the jobs, each in its own folder with its own ngspice. Returns
    the results by job name and the errors."""
    results, errors = {}, []
    workers = max(1, min(len(jobs), workers or os.cpu_count() or 1))
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        futures = [pool.submit(job.function, pathlib.Path(folder) / job.name, ledger) for job in jobs]
        for job, future in zip(jobs, futures):
            try:
                results[job.name] = future.result()
            except FAILURES as error:
                errors.append(f"{job.name}: {error}")
            except Exception:
                errors.append(f"{job.name}: {traceback.format_exc().strip()}")
    return results, errors


def main(kind, run, argv=None, cell="ddff_1"):
    """A bench's command line: run(cell, corner, workers) gives the figures,
    notes, core-seconds and errors of one corner; returns the exit status."""
    args = arguments(f"{cell}_{kind}", argv, cell)
    name = f"{args.cell}_{kind}"
    try:
        corner = corner_of(args, name)
        found, notes, seconds, errors = run(load_cell(args.cell), corner, args.jobs)
    except FAILURES as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    found["core_seconds"] = seconds + own_core_seconds()
    return report(name, found, notes, errors)


def arguments(prog, argv, cell="ddff_1"):
    parser = argparse.ArgumentParser(prog=prog)
    parser.add_argument("--corner", help="run outside signoff at this corner of scstick/spice.py")
    parser.add_argument("--folder", help="run folder outside signoff (default build/benches/NAME/CORNER)")
    parser.add_argument("--cell", default=cell)
    source = parser.add_mutually_exclusive_group()
    source.add_argument("--netlist", help="netlist outside signoff (default build/extracted/CELL.spice)")
    source.add_argument("--schematic", action="store_true",
                        help="outside signoff, simulate the size table of cells/CELL.toml with no wiring")
    parser.add_argument("--jobs", type=int, default=None)
    args = parser.parse_args(argv)
    if (args.netlist or args.schematic) and not args.corner:
        parser.error("--netlist and --schematic need --corner; signoff hands the netlist")
    return args


def corner_of(args, bench, root=ROOT):
    if args.corner:
        folder = args.folder or pathlib.Path(root) / "build" / "benches" / bench / args.corner
        path = args.netlist
        if args.schematic:
            path = schematic(args.cell, folder, root)
        return local(args.corner, folder, args.cell, root, path)
    return from_signoff()


def report(prog, figures, notes, errors, stream=None):
    """Prints the figures and notes; returns the exit status."""
    stream = stream or sys.stdout
    lines, wrong = figure_lines(figures)
    for note in notes:
        print(f"{prog}: {note}", file=stream)
    for line in lines:
        print(line, file=stream)
    for error in errors + wrong:
        print(f"{prog}: {error}", file=sys.stderr)
    stream.flush()
    return 1 if errors or wrong else 0
