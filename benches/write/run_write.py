#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# run_write.py      capture of every value over every value
# ---------------------------------------------------------------------------

import dataclasses
import functools
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from scstick import cellbench, char, spice  # noqa: E402

KIND = "write"
NAME = f"dice_ddff_1_{KIND}"      # with --cell, CELL_write

# ---------------------------------------------------------------------------
# Conditions
# ---------------------------------------------------------------------------

# D at the edges. From the stored zero of the .ic levels this writes each
# value over each value, and a one over a zero after each earlier value.
SEQUENCE   = (1, 1, 0, 0, 1, 0, 1)

# Each signoff corner runs its own process at the four points of SUPPLIES by
# TEMPS. The locked limits have no ff corner, so the tt run also takes ff,
# with NOMINAL and the mismatch samples there.
PROCESSES  = {"tt": ("tt", "ff"), "ss": ("ss",)}
SUPPLIES   = (1.08, 1.32)                 # V
TEMPS      = (-40, 125)                   # C
NOMINAL    = ("tt", 1.2, 25)
SAMPLES    = 40                           # mismatch seeds 1 to 40 at NOMINAL

KIT_NETLIST = spice.kit_dir() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
DRIVER     = "sg13g2_buf_1"               # X A VDD VSS
RECEIVER   = "sg13g2_inv_1"               # Y A VDD VSS
SERIES     = 200                          # ohm between a driver and its pin
EDGE       = 30e-12                       # s, 0-100 %, ramps into the drivers
Q_LOAD     = 1e-15                        # F beside the receiver
SLOW_SLEW  = char.MAX_TRANSITION          # ns, 20-80 %, straight CLK and D

# (period, D change before the CLK rise) of each drive
TIMES      = {"kit": (4e-9, 1e-9), "slow": (6e-9, 2.2e-9)}
FIRST      = 1.5e-9                       # s, 50 % of the first D change
RIGHT      = 0.1                          # a capture is right when Q is within this share of its rail

# A largest step of 25 ps in place of char's 10 ps halved the time and gave
# the same wrong captures in 28 runs: seven points, both drives, and two
# copies of the three-device cell with CLKL pull-downs 0.65 um and 0.72 um
# long, the first failing and the second clean at -40 C.
STEP       = 25e-12


# ---------------------------------------------------------------------------
# Points
# ---------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Point:
    process: str
    vdd:     float
    temp:    float
    seed:    int = 0                     # 0: nominal models

    @property
    def name(self):
        text = f"{self.process}_{self.vdd:g}V_{self.temp:g}C".replace("-", "m")
        return f"{text}_seed{self.seed}" if self.seed else text


def grid(corner):
    if corner not in PROCESSES:
        raise cellbench.BenchError(f"no write points for corner {corner!r} (known: {', '.join(PROCESSES)})")
    points = [Point(process, vdd, temp) for process in PROCESSES[corner] for vdd in SUPPLIES for temp in TEMPS]
    return points + [Point(*NOMINAL)] if corner == NOMINAL[0] else points


def samples(corner):
    return [Point(*NOMINAL, seed) for seed in range(1, SAMPLES + 1)] if corner == NOMINAL[0] else []


VDD_LINE    = re.compile(r"^\.param\s+vdd\s*=\s*\S+", re.IGNORECASE | re.MULTILINE)
SEED_LINE   = re.compile(r"^\.options?\s+seed\s*=\s*\S+[ \t]*\n?", re.IGNORECASE | re.MULTILINE)


def header(text, point):
    """A corner's header at the point's process, supply and temperature;
    with a seed, the mismatch section of the process."""
    section = spice.SECTIONS[point.process] + ("_mismatch" if point.seed else "")
    text, sections = cellbench.MOS_SECTION.subn(lambda match: match.group(1) + section, text)
    text, temps = cellbench.TEMP_LINE.subn(f".temp {point.temp:g}", text)
    text, supplies = VDD_LINE.subn(f".param vdd={point.vdd:g}", text)
    if (sections, temps, supplies) != (1, 1, 1):
        raise cellbench.BenchError(f"header: expected one cornerMOSlv.lib, .temp and .param vdd line, "
                                   f"found {sections}, {temps} and {supplies}")
    if point.seed:
        text = SEED_LINE.sub("", text) + f".option seed={point.seed}\n"
    return text


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def edges(drive):
    """CLK rise times (50 %) and D change times of the sequence."""
    period, lead = TIMES[drive]
    rises = [FIRST + lead + index * period for index in range(len(SEQUENCE))]
    return rises, [rise - lead for rise in rises], period


def waveforms(drive, vdd):
    """PWL text of the CLK and D sources, and the stop time."""
    rises, changes, period = edges(drive)
    full = EDGE if drive == "kit" else char.ramp(SLOW_SLEW)
    clk = char.pwl(0, [event for rise in rises for event in ((rise, 1), (rise + period / 2, 0))], full, vdd)
    data = char.pwl(0, list(zip(changes, SEQUENCE)), full, vdd)
    return char.pwl_text(clk), char.pwl_text(data), rises[-1] + period


def deck(cell, point, drive, corner):
    """The cell between kit cells (drive "kit") or on straight slow ramps
    ("slow"), with a kit inverter and Q_LOAD on Q."""
    clk, data, _ = waveforms(drive, point.vdd)
    state = cell.states[(0, 0)]
    ic = " ".join(f"v(xdut.{node.lower()})={level * point.vdd:g}" for node, level in state.items())
    nets = " ".join({cell.clock: "clk", cell.data: "d", cell.output: "q"}.get(pin, pin.lower())
                    for pin in cell.ports)
    if drive == "kit":
        inputs = [f"Vclkin clkin 0 PWL({clk})",
                  f"Vdin din 0 PWL({data})",
                  f"XCLK clkbuf clkin vdd vss {DRIVER}",
                  f"XD dbuf din vdd vss {DRIVER}",
                  f"RCLK clkbuf clk {SERIES}",
                  f"RD dbuf d {SERIES}"]
    else:
        inputs = [f"Vclk clk 0 PWL({clk})", f"Vd d 0 PWL({data})"]
    ties = [f"V{pin.lower()} {pin.lower()} 0 {level * point.vdd:g}" for pin, level in sorted(cell.ties.items())]
    return "\n".join([
        f"{cell.name} capture of every value over every value",
        header(corner.header.read_text(), point).rstrip(),
        f".include {KIT_NETLIST}",
        f".include {corner.netlist}",
        "Vvdd vdd 0 {vdd}",
        "Vvss vss 0 0",
        *inputs, *ties,
        f"XDUT {nets} {cell.name}",
        f"XQ qb q vdd vss {RECEIVER}",
        f"CQ q 0 {Q_LOAD:g}",
        f".ic {ic} v(q)=0",
        ".end", ""])


def transient(drive, vdd):
    """The run and a measure of Q just before each next CLK ramp starts."""
    rises, _, period = edges(drive)
    _, _, tstop = waveforms(drive, vdd)
    full = EDGE if drive == "kit" else char.ramp(SLOW_SLEW)
    lines = [f"tran {STEP:g} {tstop:.6g}"]
    lines += [f"meas tran q{index} find v(q) at={rise + period - full / 2 - 50e-12:.6g}"
              for index, rise in enumerate(rises)]
    return "\n".join(lines)


def captures(found, vdd):
    """The number of captures after which Q is not within RIGHT of the
    written value's rail."""
    wrong = 0
    for index, value in enumerate(SEQUENCE):
        level = found[f"q{index}"] / vdd
        wrong += (level if value else 1 - level) < 1 - RIGHT
    return wrong


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def one(cell, corner, point, drive, folder, ledger):
    names = [f"q{index}" for index in range(len(SEQUENCE))]
    with ledger.open(spice.Session(folder, deck(cell, point, drive, corner))) as session:
        found = cellbench.measured(session.measure(transient(drive, point.vdd), names))
    return captures(found, point.vdd)


def run(cell, corner, workers):
    if not KIT_NETLIST.is_file():
        raise cellbench.BenchError(f"{KIT_NETLIST}: no such file")
    ledger = cellbench.Ledger()
    groups = {"grid": grid(corner.name), "mismatch": samples(corner.name)}
    jobs = [cellbench.Job(f"{drive}_{point.name}", functools.partial(one, cell, corner, point, drive))
            for points in groups.values() for point in points for drive in TIMES]
    results, errors = cellbench.run_jobs(jobs, corner.folder, ledger, workers)
    figures, notes = {}, []
    if errors:
        return figures, notes, ledger.seconds, errors
    for group, points in groups.items():
        if not points:
            continue
        keys = [f"{drive}_{point.name}" for point in points for drive in TIMES]
        figures[f"wrong_{group}"] = sum(results[key] for key in keys)
        notes += [f"{key}: {results[key]} of {len(SEQUENCE)} captures wrong" for key in keys if results[key]]
    return figures, notes, ledger.seconds, errors


def main(argv=None):
    return cellbench.main(KIND, run, argv, cell="dice_ddff_1")


if __name__ == "__main__":
    sys.exit(main())
