#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# run_review.py      schematic runs of the sleep review cases
# ---------------------------------------------------------------------------
#
#   python3 benches/review/run_review.py                      s1, fix and s6
#   python3 benches/review/run_review.py --set MPI4.l=0.40 s1

import argparse
import concurrent.futures
import dataclasses
import hashlib
import json
import math
import os
import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT))

sys.path.insert(0, str(HERE.parent / "sizing"))

from scstick import table  # noqa: E402
import run_sizing          # noqa: E402

MODELS     = ["mos_tt", "mos_ss", "mos_fs", "mos_sf", "mos_ff"]
S1_VDD     = [1.08, 1.2]
S1_TEMP    = 125
S6_CORNERS = [("mos_tt", 1.2, 25), ("mos_ss", 1.08, 125)]

# Wiring load of the sizing benches; the nodes added by the variants lie
# inside series stacks.
WIRE = {**run_sizing.WIRE, "F2": 0.5, "F4": 0.5, "P2": 0.5, "NB0": 0.5}

FOOTER_W = 0.5
FOOTER_L = 0.13

TSLEEP_S1 = 1e-3
TMAX_S1   = 20e-9
TSLEEP_S6 = 1e-6
TMAX_S6   = 20e-12
DELAYS    = [0, 10e-12, 20e-12, 30e-12, 50e-12, 100e-12, 200e-12, 500e-12]

JOBS = 4


# ---- variants ---------------------------------------------------------------

def variant_devices(cell, variant):
    """ddff_1 devices with the sleep devices of one review variant."""
    devices = list(cell.devices)
    extra = []

    def move_source(name, net):
        for i, dev in enumerate(devices):
            if dev.name == name:
                devices[i] = dataclasses.replace(dev, s=net)
                return
        raise KeyError(name)

    if variant in ("slp", "fix"):
        move_source("MNI2", "F2")
        extra.append(table.Device("MNF2", "n", "F2", "SLEEP_B", "VSS", FOOTER_W, FOOTER_L))
    if variant == "slp":
        move_source("MNI4", "F4")
        extra.append(table.Device("MNF4", "n", "F4", "SLEEP_B", "VSS", FOOTER_W, FOOTER_L))
    if variant == "fix":
        # MP2 sits under a PMOS gated by CLKN, which is off while CLK is low
        move_source("MP2", "P2")
        extra.append(table.Device("MPS2", "p", "P2", "CLKN", "VDD", cell.device("MP2").w, cell.device("MP2").l))
    if variant == "clkfoot":
        move_source("MNB0", "NB0")
        extra.append(table.Device("MNSB0", "n", "NB0", "SLEEP_B", "VSS", cell.device("MNB0").w, cell.device("MNB0").l))
    if variant not in ("ddff", "slp", "fix", "clkfoot"):
        raise ValueError(variant)
    return devices + extra


def netlist(cell, variant):
    lines = [f"* {cell.name} from cells/{cell.name}.toml, review variant {variant}",
             "* wiring load estimated (schematic, not extracted)"]
    lines += run_sizing.subckt(["Q", "CLK", "D", "SLEEP_B", "VDD", "VSS"], variant_devices(cell, variant), WIRE,
                               lambda dev: f"w={dev.w:.2f}u l={dev.l:.2f}u",
                               lambda net, cap: f"{cap}f")
    return "\n".join(lines) + "\n"


# ---- running ----------------------------------------------------------------

class Runner:
    def __init__(self, cell, out):
        self.cell = cell
        self.out = pathlib.Path(out)
        pdk = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
        self.spiceinit = pdk / "libs.tech" / "ngspice" / ".spiceinit"
        self.env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1",
                        PDK_ROOT=str(pdk.parent))

    def run(self, deck, variant, model, vdd, temp, params):
        files = {
            "corner.inc": f".lib cornerMOSlv.lib {model}\n.temp {temp}\n.param vdd={vdd}\n",
            "bench.inc":  "".join(f".param {k}={v!r}\n" for k, v in sorted(params.items())),
            "cell.cir":   netlist(self.cell, variant),
            "deck.sp":    (HERE / deck).read_text(),
        }
        folder = self.out / "runs" / f"{deck[:-3]}-{variant}-{model}-{run_sizing.run_key(files)}"
        return run_sizing.simulate(folder, files, self.spiceinit, self.env, reader=parse)[0]

    def many(self, jobs):
        with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
            return list(pool.map(lambda job: self.run(*job), jobs))


def parse(text, folder):
    values = {"folder": str(folder)}
    values.update((name, value) for name, value in run_sizing.measurements(text).items() if value is not None)
    if "Timestep too small" in text or "simulation(s) aborted" in text:
        values["aborted"] = True
    return values


def value(meas, key):
    return meas.get(key, math.nan)


# ---- case S1 ----------------------------------------------------------------

def case_s1(runner, tmax=TMAX_S1):
    jobs, keys = [], []
    for variant in ("slp", "fix"):
        for vdd in S1_VDD:
            for model in MODELS:
                for stored in (1, 0):
                    params = {"value": stored, "tsleep": TSLEEP_S1, "tmax": tmax}
                    jobs.append(("sleep_hold.sp", variant, model, vdd, S1_TEMP, params))
                    keys.append((variant, vdd, model, stored))
    rows = []
    for (variant, vdd, model, stored), meas in zip(keys, runner.many(jobs)):
        tsl = 10e-9
        flip = value(meas, "tflip") - tsl
        rows.append({
            "variant": variant, "vdd": vdd, "model": model, "stored": stored,
            "qpre": value(meas, "qpre") / vdd,
            "tflip": flip if flip > 0 else math.nan,
            "q1u": value(meas, "q1u") / vdd, "qb1u": value(meas, "qb1u") / vdd,
            "x21u": value(meas, "x21u") / vdd,
            "qend": value(meas, "qend") / vdd, "qbend": value(meas, "qbend") / vdd,
            "x2end": value(meas, "x2end") / vdd, "qwake": value(meas, "qwake") / vdd,
            "aborted": meas.get("aborted", False), "folder": meas["folder"]})
    return rows


def report_s1(rows):
    print("S1  125 C, sleep 1 ms, node voltages in % of VDD")
    print(f"{'variant':8}{'VDD':>6} {'model':8}{'stored':>7}{'Q pre':>7}{'flip at':>11}"
          f"{'Q 1us':>7}{'QB 1us':>7}{'X2 1us':>7}{'Q 1ms':>7}{'QB 1ms':>7}{'X2 1ms':>7}{'Q wake':>7}")
    for r in rows:
        flip = "none" if math.isnan(r["tflip"]) else f"{r['tflip'] * 1e6:.3g} us"
        print(f"{r['variant']:8}{r['vdd']:6.2f} {r['model']:8}{r['stored']:7d}{r['qpre'] * 100:7.1f}"
              f"{flip:>11}{r['q1u'] * 100:7.1f}{r['qb1u'] * 100:7.1f}{r['x21u'] * 100:7.1f}"
              f"{r['qend'] * 100:7.1f}{r['qbend'] * 100:7.1f}{r['x2end'] * 100:7.1f}"
              f"{r['qwake'] * 100:7.1f}{'  ABORTED' if r['aborted'] else ''}")


# ---- capture through the fix -------------------------------------------------

def fix_capture(runner, tmax=TMAX_S6):
    jobs, keys = [], []
    for model, vdd, temp in S6_CORNERS:
        for variant in ("ddff", "fix"):
            for stored in (1, 0):
                params = {"value": stored, "sleep": 0, "tsleep": 20e-9, "delay": 0, "tmax": tmax}
                jobs.append(("wake_clock.sp", variant, model, vdd, temp, params))
                keys.append((model, vdd, variant, stored))
    rows = []
    for (model, vdd, variant, stored), meas in zip(keys, runner.many(jobs)):
        rows.append({"model": model, "variant": variant, "value": stored,
                     "c2q": value(meas, "c2q"), "qcap": value(meas, "qcap") / vdd,
                     "aborted": meas.get("aborted", False), "folder": meas["folder"]})
    return rows


def report_fix(rows):
    print("fix: capture awake, no sleep (clock-to-Q, Q after the edge in % of VDD)")
    for r in rows:
        print(f"{r['model']:8}{r['variant']:6}D={r['value']}{r['c2q'] * 1e12:9.1f} ps{r['qcap'] * 100:7.1f}"
              f"{'  ABORTED' if r['aborted'] else ''}")


# ---- case S6 ----------------------------------------------------------------

def case_s6(runner, tmax=TMAX_S6):
    jobs, keys = [], []
    for model, vdd, temp in S6_CORNERS:
        for variant in ("clkfoot", "ddff"):
            params = {"value": 1, "sleep": 0, "tsleep": TSLEEP_S6, "delay": 0, "tmax": tmax}
            jobs.append(("wake_clock.sp", variant, model, vdd, temp, params))
            keys.append((model, variant, "settled"))
        for delay in DELAYS:
            params = {"value": 1, "sleep": 1, "tsleep": TSLEEP_S6, "delay": delay, "tmax": tmax}
            jobs.append(("wake_clock.sp", "clkfoot", model, vdd, temp, params))
            keys.append((model, "clkfoot", delay))
    rows = []
    for (model, variant, delay), meas in zip(keys, runner.many(jobs)):
        vdd = dict((m, v) for m, v, _ in S6_CORNERS)[model]
        rows.append({
            "model": model, "variant": variant, "delay": delay,
            "qpre": value(meas, "qpre") / vdd, "vnb0": value(meas, "vnb0"),
            "clki": value(meas, "clki"), "c2q": value(meas, "c2q"),
            "qcap": value(meas, "qcap") / vdd,
            "aborted": meas.get("aborted", False), "folder": meas["folder"]})
    return rows


def report_s6(rows):
    print("S6  clock-to-Q of the first edge after sleep (CLK 50 % to Q 50 %)")
    settled = {r["model"]: r["c2q"] for r in rows if r["delay"] == "settled" and r["variant"] == "clkfoot"}
    print(f"{'model':8}{'variant':9}{'delay':>10}{'NB0 V':>7}{'CLK-CLKI':>10}{'CLK-Q':>9}{'ratio':>7}{'Q cap':>7}")
    for r in rows:
        delay = r["delay"] if isinstance(r["delay"], str) else f"{r['delay'] * 1e12:.0f} ps"
        ratio = r["c2q"] / settled[r["model"]]
        print(f"{r['model']:8}{r['variant']:9}{delay:>10}{r['vnb0']:7.3f}{r['clki'] * 1e12:8.1f}ps"
              f"{r['c2q'] * 1e12:7.1f}ps{ratio:7.3f}{r['qcap'] * 100:7.1f}{'  ABORTED' if r['aborted'] else ''}")
    for model, base in settled.items():
        within = [r["delay"] for r in rows if r["model"] == model and not isinstance(r["delay"], str)
                  and r["c2q"] <= 1.1 * base and r["qcap"] > 0.9]
        least = f"{min(within) * 1e12:.0f} ps" if within else "none"
        print(f"{model}: least delay within 10 % of settled {base * 1e12:.1f} ps: {least}")


# ---- step check -------------------------------------------------------------

def step_check(runner):
    """Earliest flips and the 0 ps wake-up, each at two largest steps."""
    jobs, keys = [], []
    for model in ("mos_tt", "mos_ff"):
        for tmax in (TMAX_S1, TMAX_S1 / 4):
            params = {"value": 1, "tsleep": TSLEEP_S1, "tmax": tmax}
            jobs.append(("sleep_hold.sp", "slp", model, 1.2, S1_TEMP, params))
            keys.append(("S1 flip", model, tmax, "tflip", 10e-9))
    for model, vdd, temp in S6_CORNERS:
        for tmax in (TMAX_S6, TMAX_S6 / 10):
            params = {"value": 1, "sleep": 1, "tsleep": TSLEEP_S6, "delay": 0, "tmax": tmax}
            jobs.append(("wake_clock.sp", "clkfoot", model, vdd, temp, params))
            keys.append(("S6 clock-to-Q", model, tmax, "c2q", 0))
    print("step check (largest step against the result)")
    for (name, model, tmax, key, offset), meas in zip(keys, runner.many(jobs)):
        print(f"{name:14}{model:8} tmax {tmax:8.2g} s: {value(meas, key) - offset:.4g} s")


# ---- main -------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="schematic runs of the sleep review cases")
    parser.add_argument("cases", nargs="*", help="of s1 fix s6 step (default s1 fix s6)")
    parser.add_argument("--out", default=str(ROOT / "build" / "review"), help="run folder")
    parser.add_argument("--table", default=str(table.table_path("ddff_1")))
    parser.add_argument("--set", action="append", default=[], metavar="DEV.w=VALUE",
                        help="override a width or length (um) of the table")
    parser.add_argument("--s1-tmax", type=float, default=TMAX_S1)
    parser.add_argument("--s6-tmax", type=float, default=TMAX_S6)
    parser.add_argument("--json", help="write the figures to this file")
    args = parser.parse_args(argv)
    args.cases = args.cases or ["s1", "fix", "s6"]
    if set(args.cases) - {"s1", "fix", "s6", "step"}:
        parser.error(f"unknown case in {' '.join(args.cases)}")

    text = pathlib.Path(args.table).read_bytes()
    blob = hashlib.sha1(b"blob %d\0" % len(text) + text).hexdigest()
    cell = run_sizing.with_sizes(table.load(args.table), args.set)
    print(f"size table {args.table} (git blob {blob[:12]}), overrides: {' '.join(args.set) or 'none'}")

    runner = Runner(cell, args.out)
    results = {"table_blob": blob, "set": args.set}
    if "s1" in args.cases:
        results["s1"] = case_s1(runner, args.s1_tmax)
        report_s1(results["s1"])
    if "fix" in args.cases:
        results["fix"] = fix_capture(runner)
        report_fix(results["fix"])
    if "s6" in args.cases:
        results["s6"] = case_s6(runner, args.s6_tmax)
        report_s6(results["s6"])
    if "step" in args.cases:
        step_check(runner)
    if args.json:
        pathlib.Path(args.json).write_text(json.dumps(results, indent=1))


if __name__ == "__main__":
    main()
