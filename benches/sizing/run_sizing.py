#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# run_sizing.py      schematic sizing benches of ddff_1 (ngspice, IHP SG13G2)
# ---------------------------------------------------------------------------

# Schematic runs only: the wiring load is the WIRE table below, not extracted.

import argparse
import concurrent.futures
import dataclasses
import hashlib
import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT))

from scstick import table  # noqa: E402

# corner: (model section, VDD, temperature)
CORNERS = {"tt": ("mos_tt", 1.2, 25), "ss": ("mos_ss", 1.08, 125)}

# process corners outside the sign-off pair, for the precharge against the keeper
EXTRA = {"fs":      ("mos_fs", 1.2, 25),    "sf":      ("mos_sf", 1.2, 25),
         "fs_cold": ("mos_fs", 1.08, -40),  "fs_hot":  ("mos_fs", 1.08, 125),
         "ff_cold": ("mos_ff", 1.32, -40),  "sf_hot":  ("mos_sf", 1.08, 125)}
CORNERS.update(EXTRA)

# Estimated wiring load in fF (schematic runs, not extracted), by the span of
# each net in a cell of this size: CLKI crosses the whole cell (2 fF), X1 and
# CLKD join six and four devices across the evaluation part (1.5 fF), the other
# routed nets 1 fF, and the nodes inside series stacks are shared diffusion
# with at most a short strap (0.5 fF). Q has its 23.4 fF load in the decks.
WIRE = {"CLKN": 1, "CLKI": 2, "CLKC": 1, "CLKD": 1.5, "CLKB": 1,
        "X1": 1.5, "X1B": 1, "X2": 1, "QB": 1,
        "P0": 0.5, "S0": 0.5, "S1": 0.5, "S2": 0.5, "S3": 0.5}

# The same rule on sg13g2_dfrbpq_1 for the like-for-like D-to-Q comparison:
# its two clock nets span the cell, the latch nodes are routed, the rest are
# nodes inside series stacks.
REF_CELL = "sg13g2_dfrbpq_1"
REF_WIRE = {"clkneg": 2, "clkpos": 2,
            "Db": 1, "net6": 1, "net4": 1, "net5": 1, "net2": 1, "net1": 1,
            "net3": 0.5, "net7": 0.5, "net8": 0.5, "net9": 0.5, "net10": 0.5,
            "net11": 0.5, "net12": 0.5}

HOLD_LIMIT = {"tt": 120e-12, "ss": 250e-12}   # ddff_1_hold_tt and ddff_1_hold_ss

SLEW_FAST = 18.6e-12    # CLK and D ramp, 0-100 %
SLEW_SLOW = 1.263e-9    # slow CLK ramp, 0-100 %
TPER = 4e-9

JOBS = 4


# --- netlists ---------------------------------------------------------------

def original_phases(devices):
    """The plan's original phases: X2 pulled down by MN3 (CLKI) and MN5 only,
    X1 precharged by a single PMOS gated by CLKD (MP0's width)."""
    out = []
    for dev in devices:
        if dev.name in ("MN3D", "MP0D"):
            continue
        if dev.name == "MN5":
            dev = dataclasses.replace(dev, d="S2")
        if dev.name == "MP0":
            dev = dataclasses.replace(dev, g="CLKD", s="VDD")
        out.append(dev)
    return out


def reference_netlist(wire=True):
    """sg13g2_dfrbpq_1 from the kit's schematic netlist as the DUT, RESET_B tied
    to VDD, with wiring load by REF_WIRE (or none, as the kit's netlist is)."""
    pdk = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    text = (pdk / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice").read_text()
    match = re.search(rf"^\.subckt {REF_CELL} (.*?)^\.ends", text, re.M | re.S | re.I)
    body = match.group(1).splitlines()[1:]
    lines = [f"* {REF_CELL} from the kit's sg13g2_stdcell.spice, RESET_B = VDD",
             "* wiring load estimated (schematic, not extracted)",
             ".subckt dut Q CLK D VDD VSS"]
    for line in body:
        lines.append(re.sub(r"\bRESET_B\b", "VDD", line))
    for net, cap in REF_WIRE.items() if wire else ():
        lines.append(f"CW_{net} {net} VSS {cap}f")
    lines.append(".ends dut")
    return "\n".join(lines) + "\n"


def netlist(cell, variant):
    lines = [f"* {cell.name} from cells/{cell.name}.toml, variant {variant}",
             "* wiring load estimated (schematic, not extracted)"]
    for dev in cell.devices:
        lines.append(f".param w_{dev.name.lower()}={dev.w:.2f}u l_{dev.name.lower()}={dev.l:.2f}u")
    if variant in ("ref", "ref0"):
        return reference_netlist(wire=variant == "ref")
    devices = list(cell.devices)
    if variant == "orig":
        devices = original_phases(devices)
    lines.append(".param " + " ".join(f"cw_{net.lower()}={cap}f" for net, cap in WIRE.items()))
    lines += subckt(cell.ports, devices, WIRE,
                    lambda dev: f"w={{w_{dev.name.lower()}}} l={{l_{dev.name.lower()}}}",
                    lambda net, cap: f"{{cw_{net.lower()}}}")
    return "\n".join(lines) + "\n"


def subckt(ports, devices, wire, size, load):
    """The cell as subcircuit dut, with a wiring capacitor on each listed net it uses."""
    lines = [".subckt dut " + " ".join(ports)]
    nets = set()
    for dev in devices:
        lines.append(f"X{dev.name} {dev.d} {dev.g} {dev.s} {dev.bulk} {dev.model} {size(dev)}")
        nets.update((dev.d, dev.g, dev.s))
    for net, cap in wire.items():
        if net in nets:
            lines.append(f"CW_{net} {net} VSS {load(net, cap)}")
    lines.append(".ends dut")
    return lines


# --- running ----------------------------------------------------------------

class Runner:
    def __init__(self, cell, out):
        self.cell = cell
        self.out = pathlib.Path(out)
        self.count = 0
        pdk = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
        self.spiceinit = pdk / "libs.tech" / "ngspice" / ".spiceinit"
        self.env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1",
                        PDK_ROOT=str(pdk.parent))

    def run(self, deck, corner, params=None, variant="ddff"):
        """One ngspice run; returns the measured values (None where failed)."""
        section, vdd, temp = CORNERS[corner]
        files = {
            "corner.inc": f".lib cornerMOSlv.lib {section}\n.temp {temp}\n.param vdd={vdd}\n.csparam vdd={{vdd}}\n",
            "bench.inc": "".join(f".param {k}={v!r}\n" for k, v in sorted((params or {}).items())),
            "cell.cir": netlist(self.cell, variant),
            "deck.sp": (HERE / deck).read_text(),
        }
        folder = self.out / "runs" / f"{deck[:-3]}-{corner}-{variant}-{run_key(files)}"
        measured, runs = simulate(folder, files, self.spiceinit, self.env, retries=3)
        self.count += runs
        return measured

    def many(self, jobs):
        with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
            return list(pool.map(lambda job: self.run(*job), jobs))


def run_key(files):
    """Key of a run: its files, without the comment lines of the deck."""
    deck = "\n".join(line for line in files["deck.sp"].splitlines() if not line.startswith("*"))
    text = json.dumps({**files, "deck.sp": deck}, sort_keys=True)
    return hashlib.sha1(text.encode()).hexdigest()[:12]


def simulate(folder, files, spiceinit, env, retries=1, reader=None):
    """Run deck.sp in its own folder once; a folder with a good log is reused."""
    log = folder / "ngspice.log"
    runs = 0
    if not log.exists() or "Timestep too small" in log.read_text():
        folder.mkdir(parents=True, exist_ok=True)
        for name, text in files.items():
            (folder / name).write_text(text)
        shutil.copy(spiceinit, folder / ".spiceinit")
        text = files["deck.sp"]
        for attempt in range(retries):
            result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env,
                                    capture_output=True, text=True)
            runs += 1
            if "Timestep too small" not in result.stdout + result.stderr:
                break
            # ngspice now and then stops at the corner of a slow ramp; another
            # maximum step gets it through (the deck in the folder says which)
            text = retry_step(text)
            (folder / "deck.sp").write_text(text)
        (folder / "ngspice.part").write_text(result.stdout + result.stderr)
        (folder / "ngspice.part").rename(log)
    return (reader or parse)(log.read_text(), folder), runs


def retry_step(deck):
    """Halve the maximum step of the deck's tran line, with a note."""
    lines = deck.splitlines()
    for i, line in enumerate(lines):
        if line.startswith("tran "):
            words = line.split()
            words[-1] = f"{float(words[-1].rstrip('p')) / 2:g}p"
            lines[i] = " ".join(words)
            lines.insert(i, "* run_sizing.py: maximum step halved after 'timestep too small'")
            break
    return "\n".join(lines) + "\n"


def measurements(text):
    """The name = number lines of an ngspice log; an unreadable number is None."""
    values = {}
    for line in text.splitlines():
        match = re.match(r"^(\w+)\s*=\s*(\S+)", line)
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                values[match.group(1).lower()] = None
    return values


def parse(text, folder):
    values = measurements(text)
    if not values:
        raise RuntimeError(f"no measurement in {folder}/ngspice.log")
    return Measured(values)


class Measured(dict):
    """Measured values; a failed or missing measurement reads as nan."""
    def __missing__(self, key):
        return math.nan

    def __getitem__(self, key):
        value = dict.get(self, key)
        return math.nan if value is None else value


# --- figures ----------------------------------------------------------------

def timing_params(d0, d1, d2, tdat, vdd):
    return {"tper": TPER, "tr": SLEW_FAST, "tdr": SLEW_FAST,
            "d0": d0 * vdd, "d1": d1 * vdd, "d2": d2 * vdd, "tdat": tdat}


def captured(meas, vdd):
    if math.isnan(meas["qcap"]):
        raise RuntimeError("timing.sp: no qcap")
    return 1 if meas["qcap"] > vdd / 2 else 0


def clock_to_q(runner, corner, variant="ddff"):
    vdd = CORNERS[corner][1]
    rise, fall = runner.many([("timing.sp", corner, timing_params(0, 1, 1, 0, vdd), variant),
                              ("timing.sp", corner, timing_params(1, 0, 0, 0, vdd), variant)])
    return {"c2q_rise": rise["tq"] - rise["tclk2"], "c2q_fall": fall["tq"] - fall["tclk2"]}


def boundary(runner, corner, d0, d1, d2, lo, hi, step, variant="ddff"):
    """Bisect tdat in [lo, hi] for the change of captured value, the captured
    value being d2 at lo and d1 at hi; returns the first tdat that captures d1."""
    vdd = CORNERS[corner][1]
    def value(tdat):
        return captured(runner.run("timing.sp", corner, timing_params(d0, d1, d2, tdat, vdd),
                                   variant), vdd)
    if value(lo) == d1:
        return lo
    if value(hi) != d1:
        return math.inf
    while hi - lo > step:
        mid = (lo + hi) / 2
        if value(mid) == d1:
            hi = mid
        else:
            lo = mid
    return hi


def hold(runner, corner, step=2e-12):
    """Latest D change after the CLK rise (50 %) that still alters the captured
    value: D = v set up early, changes to not v at tdat after CLK. Returns the
    first tdat that keeps v, for v = 1 and v = 0."""
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        one = pool.submit(boundary, runner, corner, 0, 1, 0, 0.0, 500e-12, step)
        zero = pool.submit(boundary, runner, corner, 1, 0, 1, 0.0, 500e-12, step)
        return {"hold_1": one.result(), "hold_0": zero.result()}


def d_to_q(runner, corner, variant="ddff", step=4e-12):
    """Least D-to-Q (D at 50 % to Q at 50 %) over the D arrival time, for Q rise
    and fall. The latest arrival still captured is found by bisection
    (tdat = 50 % of D after 50 % of CLK, may be positive), then D-to-Q is
    sampled at earlier arrivals and the least taken (setup = -tdat there)."""
    vdd = CORNERS[corner][1]
    out = {}
    def one(v):
        # D = not v at the first edge and set up for the second, changes to v at tdat
        lo, hi = -250e-12, 250e-12
        def cap(tdat):
            m = runner.run("timing.sp", corner, timing_params(1 - v, 1 - v, v, tdat, vdd), variant)
            return m, captured(m, vdd) == v
        # bisection for the latest capturing tdat (captured at lo, not at hi)
        if not cap(lo)[1] or cap(hi)[1]:
            raise RuntimeError(f"d_to_q {corner} {variant}: no capture boundary in range")
        while hi - lo > step:
            mid = (lo + hi) / 2
            if cap(mid)[1]:
                lo = mid
            else:
                hi = mid
        last = lo
        offsets = [5e-12, 10e-12, 20e-12, 35e-12, 60e-12, 100e-12]
        jobs = [("timing.sp", corner, timing_params(1 - v, 1 - v, v, last - o, vdd), variant)
                for o in offsets]
        best = None
        for o, m in zip(offsets, runner.many(jobs)):
            if captured(m, vdd) != v or math.isnan(m["tq"]):
                continue
            tdat = last - o
            dq = m["tq"] - (m["tclk2"] + tdat)
            if best is None or dq < best[0]:
                best = (dq, tdat, m["tq"] - m["tclk2"])
        return {"last": last, "dq": best[0], "setup": -best[1], "c2q": best[2]}
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        rise = pool.submit(one, 1)
        fall = pool.submit(one, 0)
        for name, fut in (("rise", rise), ("fall", fall)):
            r = fut.result()
            out[f"dq_{name}"] = r["dq"]
            out[f"setup_{name}"] = r["setup"]
            out[f"c2q_at_setup_{name}"] = r["c2q"]
            out[f"last_d_{name}"] = r["last"]
    return out


def figures(runner, corner, benches):
    vdd = CORNERS[corner][1]
    res = {}
    jobs = {}
    if "vm" in benches or "share" in benches:
        jobs["vm"] = ("inv1_vm.sp", corner, {})
    if "func" in benches:
        jobs["func"] = ("func.sp", corner, {"tper": TPER, "tr": SLEW_FAST})
    if "window" in benches:
        jobs["window"] = ("window.sp", corner, {"tr": SLEW_SLOW})
        jobs["window_fast"] = ("window.sp", corner, {"tr": SLEW_FAST})
    if "slowfall" in benches:
        jobs["slowfall"] = ("slowfall.sp", corner, {"tr": SLEW_SLOW, "thigh": 3e-9, "tlow": 50e-9})
    if "share" in benches:
        jobs["share"] = ("share.sp", corner, {"tr": SLEW_FAST})
        jobs["share_slow"] = ("share.sp", corner, {"tr": SLEW_SLOW})
    if "glitch" in benches:
        jobs["glitch"] = ("glitch.sp", corner, {"tper": TPER, "tr": SLEW_FAST})
        jobs["glitch_slow"] = ("glitch.sp", corner, {"tper": TPER, "tr": SLEW_SLOW})
        jobs["glitch_orig"] = ("glitch.sp", corner, {"tper": TPER, "tr": SLEW_FAST}, "orig")
        jobs["glitch_orig_slow"] = ("glitch.sp", corner, {"tper": TPER, "tr": SLEW_SLOW}, "orig")
    if "leak" in benches:
        for q in (1, 0):
            for clk in (1, 0):
                x1 = 0 if (q and clk) else 1          # X1 low only after capturing a one
                state = {"clkv": clk * vdd, "dv": q * vdd, "qv": q * vdd, "qb": (1 - q) * vdd,
                         "x1": x1 * vdd, "x1b": (1 - x1) * vdd, "x2": q * vdd}
                jobs[f"leak_q{q}_clk{'hi' if clk else 'lo'}"] = ("leak.sp", corner, state)
    names = list(jobs)
    got = dict(zip(names, runner.many([jobs[n] for n in names])))

    if "vm" in got:
        res["vm_inv1"] = got["vm"]["vm"]
    if "func" in got:
        m = got["func"]
        seq = [1, 0, 1, 1, 0, 0]
        worst = 0.0
        ok = True
        for k, v in enumerate(seq):
            lo, hi = m[f"qmin{k}"], m[f"qmax{k}"]
            dev = (vdd - lo) if v else hi          # distance from the rail
            worst = max(worst, dev)
            ok &= dev < 0.01 * vdd
        res["func_ok"] = ok
        res["func_worst_from_rail"] = worst
        res["energy_per_cycle"] = -m["ivdd"] * vdd * TPER
    if "window" in got:
        for tag in ("window", "window_fast"):
            m = got[tag]
            res[f"{tag}_len"] = m["window"]
            res[f"{tag}_margin"] = m["margin"]
    if "slowfall" in got:
        m = got["slowfall"]
        res["slowfall_qcap"] = m["qcap"] / vdd
        res["slowfall_qmin"] = m["qmin"] / vdd
        res["slowfall_x2min"] = m["x2min"] / vdd
    if "share" in got:
        for tag in ("share", "share_slow"):
            m = got[tag]
            res[f"{tag}_x1min"] = m["x1min"]
            res[f"{tag}_margin"] = m["x1min"] - res["vm_inv1"]
            res[f"{tag}_qend"] = m["qend"] / vdd
            res[f"{tag}_s01pre"] = max(m["s0pre"], m["s1pre"])
    if "glitch" in got:
        for tag in ("glitch", "glitch_slow", "glitch_orig", "glitch_orig_slow"):
            m = got[tag]
            res[f"{tag}_qpre"] = m["qpre"] / vdd
            res[f"{tag}_qmin"] = m["qmin"] / vdd
            res[f"{tag}_x2min"] = m["x2min"] / vdd
    if "leak_q1_clkhi" in got:
        ok = True
        for s in ("q1_clkhi", "q1_clklo", "q0_clkhi", "q0_clklo"):
            m = got["leak_" + s]
            res[f"leak_{s}"] = m["ileak"]
            res[f"leak_{s}_x2"] = m["vx2"] / vdd
            ok &= (m["vq"] > 0.9 * vdd) if s.startswith("q1") else (m["vq"] < 0.1 * vdd)
        res["leak_states_ok"] = ok
    if "c2q" in benches:
        res.update(clock_to_q(runner, corner))
    if "hold" in benches:
        res.update(hold(runner, corner))
    if "dq" in benches:
        res.update(d_to_q(runner, corner))
    return res


def report(corner, res):
    vdd = CORNERS[corner][1]
    ps = lambda x: f"{x * 1e12:7.1f} ps"
    rows = []
    def row(name, value, check=None):
        rows.append(f"  {name:34s} {value:>14s}  {'' if check is None else ('ok' if check else 'FAIL')}")
    if "vm_inv1" in res:
        row("INV1 threshold", f"{res['vm_inv1'] * 1e3:.0f} mV")
    if "func_ok" in res:
        row("1,0,1,1,0,0 captured, Q rail (worst)", f"{res['func_worst_from_rail'] * 1e3:.2f} mV", res["func_ok"])
        row("energy per cycle (that pattern)", f"{res['energy_per_cycle'] * 1e15:.1f} fJ")
    if "window_margin" in res:
        row("window, slow CLK", ps(res["window_len"]))
        row("window margin, slow CLK", f"{res['window_margin'] * 100:.1f} %", res["window_margin"] >= 0.2)
        row("window, fast CLK", ps(res["window_fast_len"]))
        row("window margin, fast CLK", f"{res['window_fast_margin'] * 100:.1f} %", res["window_fast_margin"] >= 0.2)
    if "slowfall_qmin" in res:
        row("slow fall: Q captured", f"{res['slowfall_qcap'] * 100:.1f} %VDD", res["slowfall_qcap"] > 0.9)
        row("slow fall + 50 ns low: lowest Q", f"{res['slowfall_qmin'] * 100:.1f} %VDD", res["slowfall_qmin"] > 0.9)
        row("slow fall: lowest X2", f"{res['slowfall_x2min'] * 100:.1f} %VDD")
    if "share_margin" in res:
        row("charge sharing: lowest X1", f"{res['share_x1min'] * 1e3:.0f} mV")
        row("charge sharing margin", f"{res['share_margin'] * 1e3:.0f} mV",
            res["share_margin"] >= 0.2 and res["share_qend"] < 0.1)
        row("charge sharing margin, slow CLK", f"{res['share_slow_margin'] * 1e3:.0f} mV",
            res["share_slow_margin"] >= 0.2 and res["share_slow_qend"] < 0.1)
    if "glitch_qmin" in res:
        for tag, name in (("glitch", "1 over 1, lowest Q"), ("glitch_slow", "1 over 1, slow CLK, lowest Q"),
                          ("glitch_orig", "orig phases 1 over 1, lowest Q"),
                          ("glitch_orig_slow", "orig phases, slow CLK, lowest Q")):
            ok = res[tag + "_qmin"] > 0.9 and res[tag + "_qpre"] > 0.9
            value = f"{res[tag + '_qmin'] * 100:.1f} %VDD"
            if "orig" in tag:     # shown for comparison, not a figure of ddff_1
                row(name + f" (Q before {res[tag + '_qpre'] * 100:.0f} %)", value)
                rows[-1] += "glitch" if not ok else "no glitch"
            else:
                row(name, value, ok)
    if "leak_q1_clkhi" in res:
        for s in ("q1_clkhi", "q1_clklo", "q0_clkhi", "q0_clklo"):
            row(f"leakage {s} (X2 {res['leak_' + s + '_x2'] * 100:.0f} %VDD)",
                f"{res['leak_' + s] * 1e9:.3f} nA", res["leak_states_ok"])
    if "c2q_rise" in res:
        row("clock-to-Q rise", ps(res["c2q_rise"]))
        row("clock-to-Q fall", ps(res["c2q_fall"]))
    if "hold_1" in res:
        limit = HOLD_LIMIT.get(corner)
        row("hold, D = 1 kept", ps(res["hold_1"]), None if limit is None else res["hold_1"] <= limit)
        row("hold, D = 0 kept", ps(res["hold_0"]), None if limit is None else res["hold_0"] <= limit)
    if "dq_rise" in res:
        for e in ("rise", "fall"):
            row(f"least D-to-Q {e}", ps(res[f"dq_{e}"]))
            row(f"  setup there / clock-to-Q {e}", f"{res[f'setup_{e}'] * 1e12:.0f} / {res[f'c2q_at_setup_{e}'] * 1e12:.0f} ps")
            row(f"  latest D captured ({e})", ps(res[f"last_d_{e}"]))
    print(f"{corner} ({CORNERS[corner][1]} V, {CORNERS[corner][2]} C)")
    print("\n".join(rows))


def with_sizes(cell, overrides):
    """The cell with --set DEV.w=VALUE and DEV.l=VALUE applied."""
    devices = {dev.name: dev for dev in cell.devices}
    for item in overrides:
        name, value = item.split("=")
        dev, key = name.split(".")
        devices[dev] = dataclasses.replace(devices[dev], **{key: float(value)})
    return dataclasses.replace(cell, devices=tuple(devices.values()))


ALL = ["vm", "func", "window", "slowfall", "share", "glitch", "leak", "c2q", "hold", "dq"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("benches", nargs="*",
                        help=f"of {' '.join(ALL)} ref ref0 (default: all but ref, ref0)")
    parser.add_argument("--corner", nargs="+", default=["tt", "ss"], choices=list(CORNERS))
    parser.add_argument("--table", default=str(table.table_path("ddff_1")))
    parser.add_argument("--set", action="append", default=[], metavar="DEV.w=VALUE",
                        help="override a width or length (um) of the table")
    parser.add_argument("--out", default=str(ROOT / "build" / "sizing"))
    parser.add_argument("--json", help="write the figures to this file")
    args = parser.parse_args(argv)

    cell = with_sizes(table.load(args.table), args.set)

    benches = args.benches or ALL
    runner = Runner(cell, args.out)
    results = {}
    for corner in args.corner:
        if "ref" in benches:
            results[f"ref_{corner}"] = {**clock_to_q(runner, corner, "ref"),
                                        **d_to_q(runner, corner, "ref")}
            r = results[f"ref_{corner}"]
            print(f"{REF_CELL} {corner}, same wiring rule: clock-to-Q rise {r['c2q_rise'] * 1e12:.1f} ps, "
                  f"fall {r['c2q_fall'] * 1e12:.1f} ps; least D-to-Q rise {r['dq_rise'] * 1e12:.1f} ps "
                  f"(setup {r['setup_rise'] * 1e12:.0f} ps), fall {r['dq_fall'] * 1e12:.1f} ps "
                  f"(setup {r['setup_fall'] * 1e12:.0f} ps)")
        if "ref0" in benches:
            results[f"ref0_{corner}"] = r = clock_to_q(runner, corner, "ref0")
            print(f"{REF_CELL} {corner}, kit netlist without wiring: clock-to-Q rise "
                  f"{r['c2q_rise'] * 1e12:.1f} ps, fall {r['c2q_fall'] * 1e12:.1f} ps")
        rest = [b for b in benches if b not in ("ref", "ref0")]
        if rest:
            results[corner] = figures(runner, corner, rest)
            report(corner, results[corner])
    print(f"ngspice runs: {runner.count} (others reused from {args.out}/runs)")
    if args.json:
        pathlib.Path(args.json).write_text(json.dumps(results, indent=1, default=str))


if __name__ == "__main__":
    main()
