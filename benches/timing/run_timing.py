#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# run_timing.py      timing, window and charge-sharing bench of ddff cells
# ---------------------------------------------------------------------------

import dataclasses
import functools
import math
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from scstick import cellbench, char, spice  # noqa: E402

KIND = "timing"
NAME = f"ddff_1_{KIND}"      # with --cell, CELL_timing

# ---------------------------------------------------------------------------
# Conditions
# ---------------------------------------------------------------------------

SLEW       = char.SLEWS[0]            # ns, 20-80 %, smallest of the tables
SLOW_SLEW  = char.MAX_TRANSITION      # ns, 20-80 %
LOAD       = char.CONSTRAINT_LOAD     # pF on Q
EDGES      = {1: "rise", 0: "fall"}   # data edge by its new value
KEPT       = 0.9                      # least Q of a kept one, share of VDD
X1_LOW     = 0.1                      # X1 level that ends the discharge, share of VDD
DISCHARGED = 0.1                      # highest S0 and S1 before the sharing edge, share of VDD
HIGH_TIME  = 3e-9                     # CLK high in the slow-fall run
LOW_TIME   = 50e-9                    # CLK low after the slow fall
D_LATE     = 1e-9                     # D falls this long after the slow rise
SHARE_LEAD = 0.5e-9                   # D falls this long before the CLK ramp
AFTER      = 2e-9                     # run time after the last ramp
DC_STEP    = 0.5e-3                   # V, sweep of X1

# node that holds a stored one with CLK low, printed by the slow-fall run
HOLDING    = {"dice_ddff_1": "N0"}
CLOSING    = {"dice_ddff_1": ("CLKB", "CLKBB")}

# ---------------------------------------------------------------------------
# Reference
# ---------------------------------------------------------------------------

REFERENCE_NETLIST = spice.kit_dir() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

# RESET_B, the fourth port of the kit's subcircuit, is tied to VDD by the
# instance's nets. cells/ holds no .ic levels for the reference, so they are
# written here from the kit netlist. With CLK low its slave latch (net5 at Q,
# net2 and net1 at the complement) holds the stored value and the master
# follows D, so only the slave is set.
REFERENCE = char.Cell(
    name="sg13g2_dfrbpq_1", ports=("Q", "CLK", "D", "VDD", "VDD", "VSS"),
    clock="CLK", data="D", output="Q",
    states={(0, 0): {"net5": 0, "net2": 1, "net1": 1},
            (0, 1): {"net5": 1, "net2": 0, "net1": 0}})


def reference_netlist():
    if not REFERENCE_NETLIST.is_file():
        raise cellbench.BenchError(f"{REFERENCE_NETLIST}: no such file")
    ports, body = cellbench.subckt(REFERENCE_NETLIST.read_text(), REFERENCE.name)
    if ports != ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"]:
        raise cellbench.BenchError(f"{REFERENCE.name} has the ports {' '.join(ports)}")
    for node in REFERENCE.states[(0, 0)]:
        if not cellbench.has_net(body, node):
            raise cellbench.BenchError(f"{REFERENCE.name} has no net {node}")
    return REFERENCE_NETLIST


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def edge(cell, netlist, corner, d, with_hold, folder, ledger):
    """Clock-to-Q and setup of the data edge towards d, and hold of the
    opposite edge, on one bench with 1 - d stored. Setup and hold are the
    Liberty's searches (10 % clock-to-Q pushout)."""
    with ledger.open(cellbench.Bench(folder, cell, corner, 0, 1 - d, netlist)) as bench:
        result = {"delay": char.delay_task(bench, SLEW, LOAD, d)["delay"],
                  "setup": char.constraint_task(bench, "setup", d, SLEW, SLEW)["value"]}
        if with_hold:
            result["hold"] = char.constraint_task(bench, "hold", 1 - d, SLEW, SLEW)["value"]
    return cellbench.measured(result)


def window(cell, corner, folder, ledger):
    """A one captured over a zero with D set up early, slow CLK."""
    vdd = corner.vdd
    full = char.ramp(SLOW_SLEW)
    tclk = char.LEAD + full / 2
    tstop = tclk + full / 2 + AFTER
    lines = ["meas tran tclki when v(xdut.clki)={half} rise=1",
             "meas tran tclki_low when v(xdut.clki)={low} rise=1",
             "meas tran tclki_high when v(xdut.clki)={high} rise=1",
             f"meas tran tx1 when v(xdut.x1)={X1_LOW * vdd:.6g} fall=1",
             "meas tran qend find v(q) at={tstop}"]
    closing = [f"t{net.lower()}" for net in CLOSING.get(cell.name, ("CLKB",))]
    lines += [f"meas tran {name} when v(xdut.{name[1:]})={{half}} fall=1" for name in closing]
    names = ["tclki", "tclki_low", "tclki_high", "tx1", "qend"] + closing
    with ledger.open(cellbench.Bench(folder, cell, corner, 0, 0, corner.netlist)) as bench:
        found = cellbench.measured(bench.run((0, [(tclk, 1)], SLOW_SLEW), (1, [], SLEW), LOAD, tstop,
                                             lines, names, may_fail=("tx1",)))
    if found["tx1"] is None:
        raise cellbench.BenchError(f"X1 never fell to {X1_LOW:.0%} of VDD in the window run")
    return {"window": window_end(found, closing) - found["tclki"], "discharge": found["tx1"] - found["tclki"],
            "clki_slew": found["tclki_high"] - found["tclki_low"], "q_end": found["qend"] / vdd}


def window_end(found, closing):
    """The evaluation ends at the first fall of the nets in series that close it."""
    return min(found[name] for name in closing)


def slow_fall(cell, corner, folder, ledger):
    """A one captured at a slow rising edge, D low again, then a slow
    falling edge and LOW_TIME of CLK low (R2 of the design review)."""
    vdd = corner.vdd
    full = char.ramp(SLOW_SLEW)
    rise = char.LEAD + full / 2
    fall = rise + full + HIGH_TIME
    d_fall = rise + full / 2 + D_LATE + char.ramp(SLEW) / 2
    tstop = fall + full / 2 + LOW_TIME
    start = fall - full / 2
    node = holding(cell)
    lines = [f"meas tran qcap find v(q) at={start:.6g}",
             f"meas tran qmin min v(q) from={start:.6g} to={{tstop}}",
             f"meas tran nodemin min v(xdut.{node.lower()}) from={start:.6g} to={{tstop}}"]
    with ledger.open(cellbench.Bench(folder, cell, corner, 0, 0, corner.netlist)) as bench:
        found = cellbench.measured(bench.run((0, [(rise, 1), (fall, 0)], SLOW_SLEW), (1, [(d_fall, 0)], SLEW),
                                             LOAD, tstop, lines, ["qcap", "qmin", "nodemin"]))
    return {"q_stored": found["qcap"] / vdd, "q_min": found["qmin"] / vdd, "node": node, "node_min": found["nodemin"] / vdd}


def holding(cell):
    return HOLDING.get(cell.name, "X2")


def share(cell, corner, folder, ledger):
    """Lowest X1 when CLK rises with D low and S0, S1 discharged while D was
    high, at the smallest and at the slow CLK slew."""
    vdd = corner.vdd
    result = {}
    with ledger.open(cellbench.Bench(folder, cell, corner, 0, 0, corner.netlist)) as bench:
        for label, slew in (("fast", SLEW), ("slow", SLOW_SLEW)):
            full = char.ramp(slew)
            d_fall = char.LEAD + char.ramp(SLEW) / 2
            start = d_fall + SHARE_LEAD
            tclk = start + full / 2
            tstop = tclk + full / 2 + AFTER
            lines = [f"meas tran s0pre find v(xdut.s0) at={start:.6g}",
                     f"meas tran s1pre find v(xdut.s1) at={start:.6g}",
                     f"meas tran x1min min v(xdut.x1) from={start:.6g} to={{tstop}}"]
            found = cellbench.measured(bench.run((0, [(tclk, 1)], slew), (1, [(d_fall, 0)], SLEW), LOAD, tstop,
                                                 lines, ["s0pre", "s1pre", "x1min"]))
            if max(found["s0pre"], found["s1pre"]) > DISCHARGED * vdd:
                raise cellbench.BenchError(f"S0 or S1 above {DISCHARGED:.0%} of VDD before the {label} edge")
            result[label] = found["x1min"]
    return result


def threshold_deck(cell, corner, folder):
    """The extracted cell with X1 held by a source, CLK and D low and the
    tied inputs at their levels: X1B is driven by INV1 alone and loaded only
    by gates."""
    exposed = cellbench.expose(corner.netlist.read_text(), cell.name, ["x1"], f"{cell.name}_x1")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "exposed.spice").write_text(f"* {cell.name} with X1 as a port, written by {cell.name}_{KIND}\n"
                                          + exposed)
    probe = dataclasses.replace(cell, name=f"{cell.name}_x1", ports=tuple(cell.ports) + ("x1",))
    return "\n".join([
        f"{cell.name} INV1 threshold",
        f".include {corner.header}",
        ".include exposed.spice",
        "VDD VDD 0 {vdd}",
        "VSS VSS 0 0",
        f"V{cell.clock} {cell.clock} 0 0",
        f"V{cell.data} {cell.data} 0 0",
        "VX1 x1 0 0",
        char.instance(probe),
        ".end", ""])


def threshold(cell, corner, folder, ledger):
    """X1 level at which X1B crosses VDD/2."""
    vdd = corner.vdd
    deck = threshold_deck(cell, corner, folder)
    with ledger.open(spice.Session(folder, deck)) as session:
        found = cellbench.measured(session.measure(f"dc vx1 0 {vdd:.6g} {DC_STEP:g}\n"
                                                   f"meas dc vth when v(xdut.x1b)={vdd / 2:.6g} cross=1",
                                                   ["vth"]))
    return {"vth": found["vth"]}


def plan(cell, corner):
    reference = reference_netlist()
    jobs = []
    for d, word in EDGES.items():
        jobs.append(cellbench.Job(f"ddff_{word}", functools.partial(edge, cell, corner.netlist, corner, d, True)))
        jobs.append(cellbench.Job(f"reference_{word}",
                                  functools.partial(edge, REFERENCE, reference, corner, d, False)))
    jobs += [cellbench.Job("window", functools.partial(window, cell, corner)),
             cellbench.Job("slow_fall", functools.partial(slow_fall, cell, corner)),
             cellbench.Job("share", functools.partial(share, cell, corner)),
             cellbench.Job("threshold", functools.partial(threshold, cell, corner))]
    return jobs


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def kept_one(q_stored, q_min):
    """1 where a one was stored and Q never left KEPT of VDD, both as shares."""
    if not (math.isfinite(q_stored) and math.isfinite(q_min)):
        raise cellbench.BenchError(f"Q levels {q_stored}, {q_min} of the slow-fall run")
    return 1 if q_stored >= KEPT and q_min >= KEPT else 0


def d_to_q(results, prefix, key):
    """Setup, clock-to-Q and D-to-Q of both data edges, and the greater
    D-to-Q, in ps. D-to-Q of an edge is its setup plus the settled
    clock-to-Q at the same slews and load, as a timer adds them from the
    Liberty."""
    out, totals = {}, {}
    for word in EDGES.values():
        result = results[f"{key}_{word}"]
        totals[word] = result["setup"] + result["delay"]
        out[f"{prefix}setup_{word}_ps"] = result["setup"] * 1e12
        out[f"{prefix}clk_q_{word}_ps"] = result["delay"] * 1e12
        out[f"{prefix}d_q_{word}_ps"] = totals[word] * 1e12
    out[f"{prefix}d_q_ps"] = cellbench.greatest(totals)[1] * 1e12
    return out


def figures(results):
    """The printed figures from the results of the jobs that ran; a group
    whose job failed is left out."""
    out = {}
    have = lambda *names: all(name in results for name in names)

    if have("ddff_rise", "ddff_fall", "reference_rise", "reference_fall"):
        own = d_to_q(results, "", "ddff")
        reference = d_to_q(results, "ref_", "reference")
        out["d_q_ratio"] = own["d_q_ps"] / reference["ref_d_q_ps"]
        out.update(own)
        out.update(reference)

    # hold of a data edge comes from the bench that stores its new value
    if have("ddff_rise", "ddff_fall"):
        holds = {"rise": results["ddff_fall"]["hold"], "fall": results["ddff_rise"]["hold"]}
        out["hold_ps"] = cellbench.greatest(holds)[1] * 1e12
        out["hold_rise_ps"] = holds["rise"] * 1e12
        out["hold_fall_ps"] = holds["fall"] * 1e12

    if have("window"):
        result = results["window"]
        out["window_margin_pct"] = 100 * (result["window"] - result["discharge"]) / result["window"]
        out["window_ps"] = result["window"] * 1e12
        out["window_discharge_ps"] = result["discharge"] * 1e12
        out["window_clki_slew_ps"] = result["clki_slew"] * 1e12
        out["window_q_end_pct"] = 100 * result["q_end"]

    if have("slow_fall"):
        result = results["slow_fall"]
        out["slow_fall_kept"] = kept_one(result["q_stored"], result["q_min"])
        out["slow_fall_q_stored_pct"] = 100 * result["q_stored"]
        out["slow_fall_q_min_pct"] = 100 * result["q_min"]
        out[f"slow_fall_{result['node'].lower()}_min_pct"] = 100 * result["node_min"]

    if have("share", "threshold"):
        lowest = cellbench.least(results["share"])[1]
        vth = results["threshold"]["vth"]
        out["share_margin_mv"] = (lowest - vth) * 1e3
        out["share_x1_min_mv"] = results["share"]["fast"] * 1e3
        out["share_x1_min_slow_mv"] = results["share"]["slow"] * 1e3
        out["inv1_threshold_mv"] = vth * 1e3
    return out


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def run(cell, corner, workers=None):
    """Figures, notes (none), core-seconds of ngspice and errors of one corner."""
    ledger = cellbench.Ledger()
    results, errors = cellbench.run_jobs(plan(cell, corner), corner.folder, ledger, workers)
    return figures(results), [], ledger.seconds, errors


def main(argv=None):
    return cellbench.main(KIND, run, argv)


if __name__ == "__main__":
    sys.exit(main())
