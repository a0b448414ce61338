#!/usr/bin/env python3
"""Characterisation of one bx336 cell at one corner with ngspice.

The figures come from transient decks that carry several copies of the cell, each copy with its
own VDD source, input sources and load so that its currents are read apart. An input edge is a
straight ramp from rail to rail lasting slew / 0.6. Delay runs from the input at 50 % of vdd to
the output at 50 %, and transition is the output's 20-80 % time. The internal energy of an
output edge is the energy drawn from VDD over the edge's window, less the VDD leakage over that
window (the mean of the states at its two ends) and, for a rising output, less C_load * vdd^2.
Pin capacitance is the charge that the input source delivers over a whole edge, over vdd.

The leakage of an input state is the power that every source of its copy delivers after the DC
point, the input sources included. An input held at vdd drives gate current into the cell, and
that power is dissipated in the cell as well.

Where the side inputs of an arc can be set several ways, every such state is measured at the
middle grid point and only the slowest is swept, for each output edge on its own. A statetable
cell (kind "sequential") goes to sequential.py.
"""

import argparse
import itertools
import json
import os
import resource
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import bxchar as bc
import sequential

SETTLE_NS = 0.5          # settling time after a ramp, plus ...
SETTLE_NS_PER_PF = 60.0  # ... this much per pF of the deck's largest load
SETTLED = 0.02           # an output within 2 % of vdd of its rail at a window's end


class Deck:
    """One transient with several copies of the cell; each copy has its own VDD source,
    input sources and load, so that its currents can be read apart."""

    def __init__(self, cell, corner, netlist, title):
        self.cell, self.corner, self.netlist = cell, corner, netlist
        self.vdd = bc.CORNERS[corner]["vdd"]
        self.order = bc.subckt_ports(netlist, cell["name"])
        if sorted(self.order) != sorted(cell["ports"]):
            raise bc.CharError(f"{netlist}: ports {self.order} are not those of cell.toml "
                               f"{cell['ports']}")
        self.lines = [f"* bx336 characterisation: {cell['name']} {corner} {title}"]
        self.lines += bc.model_lines(corner)
        self.lines.append(f".include {Path(netlist).resolve()}")
        self.meas = []
        self.nodesets = []
        self.sources = {}

    def node(self, k, port):
        return "0" if port == "VSS" else f"n{k}_{port}"

    def add_copy(self, k, drive, loads):
        """drive: pin -> number (a level) or list of (t_ns, level) points; loads: out -> pF."""
        v = self.vdd
        self.lines.append(f"vdd{k} {self.node(k, 'VDD')} 0 {v:g}")
        self.sources[k] = [("VDD", f"vdd{k}", v)]
        for pin, d in drive.items():
            if isinstance(d, list):
                pts = " ".join(f"{t:.6g}n {lv * v:g}" for t, lv in d)
                self.lines.append(f"v{k}_{pin} {self.node(k, pin)} 0 PWL({pts})")
                self.sources[k].append((pin, f"v{k}_{pin}", None))
            else:
                self.lines.append(f"v{k}_{pin} {self.node(k, pin)} 0 {d * v:g}")
                self.sources[k].append((pin, f"v{k}_{pin}", d * v))
        self.lines.append(f"x{k} " + " ".join(self.node(k, p) for p in self.order)
                          + f" {self.cell['name']}")
        for out, c in loads.items():
            self.lines.append(f"c{k}_{out} {self.node(k, out)} 0 {c:g}p")

    def measure(self, name, text):
        name = name.lower()
        self.meas.append(name)
        self.lines.append(f".meas tran {name} {text}")

    def measure_leakage(self, k):
        """Mean current of every source of copy k over 0.5-1 ns; returns (port, measure, volts)
        for each, as bxchar.source_power reads them."""
        read = []
        for port, source, volts in self.sources[k]:
            if volts is None:
                raise bc.CharError(f"leakage of copy {k}: source {source} is no constant level")
            name = f"l{k}_{port}".lower()
            self.measure(name, f"AVG i({source}) FROM=0.5n TO=1n")
            read.append((port, name, volts))
        return read

    def finish(self, tstop_ns, step_ps=bc.TMAX_PS):
        if self.nodesets:
            self.lines.append(".nodeset " + " ".join(self.nodesets))
        # 0.1 ns past the last measure: a FIND exactly at the stop time can fall outside it
        self.lines.append(f".tran {step_ps:g}p {tstop_ns + 0.1:.6g}n 0 {step_ps:g}p")
        return self.lines + bc.CONTROL


def sensitising(cell, trees):
    """Candidates (out, pin, side state) where a change of pin changes out."""
    ins = list(cell["inputs"])
    out = []
    for o in cell["outputs"]:
        for pin in ins:
            side = [p for p in ins if p != pin]
            for bits in itertools.product((0, 1), repeat=len(side)):
                state = dict(zip(side, bits))
                lo = bc.evaluate(trees[o], {**state, pin: 0})
                hi = bc.evaluate(trees[o], {**state, pin: 1})
                if lo != hi:
                    out.append((o, pin, state, "rise" if hi else "fall"))
    return out  # last item: output edge for a rising pin


def slowest(measured):
    """measured: list of (delay_ns, candidate). Returns the candidate with the largest delay;
    equal delays keep the first listed (the enumeration order is fixed)."""
    if not measured:
        raise bc.CharError("no side state to choose from")
    best = measured[0]
    for item in measured[1:]:
        if item[0] > best[0]:
            best = item
    return best[1]


def timing_sense(edges):
    """edges: output edges that a rising related pin gives, over the sensitising states."""
    if set(edges) == {"rise"}:
        return "positive_unate"
    if set(edges) == {"fall"}:
        return "negative_unate"
    return "non_unate"


def two_edge_drive(cell, pin, state, slew_ns, hold_ns):
    """Pin rises at t1 and falls at t2; the side inputs hold their state."""
    r = slew_ns * bc.RAMP_PER_SLEW
    t1 = 0.1
    t2 = t1 + r + hold_ns
    tend = t2 + r + hold_ns
    drive = {p: state[p] for p in cell["inputs"] if p != pin}
    drive[pin] = [(0, 0), (t1, 0), (t1 + r, 1), (t2, 1), (t2 + r, 0)]
    return drive, (t1, t2, tend)


def edge_measures(deck, k, pin, out, times, rise_edge_of_out):
    """Delay, transition, supply and input charge and the end level of
    both edges (j = 1 pin rises, j = 2 pin falls) of copy k."""
    t1, t2, tend = times
    names = {}
    for j, (t0, t9) in ((1, (t1, t2)), (2, (t2, tend))):
        out_rises = (rise_edge_of_out == "rise") == (j == 1)
        tag = f"k{k}e{j}"
        sequential.edge_measure(deck, k, pin, out, t0, t9,
                                {"related_edge": "rise" if j == 1 else "fall",
                                 "out_edge": "rise" if out_rises else "fall"}, tag)
        names[j] = (tag, "rise" if out_rises else "fall", t9 - t0)
    return names


def read_edge(m, vdd, tag, out_edge, window_ns, load_pf, i_leak, where):
    """Figures of one edge from the measures; checks that the output settled. i_leak: the
    mean VDD leakage current (A) of the states before and after the edge, from the leakage
    deck (a current read at one time point of a transient carries the trapezoidal rule's
    ringing; the charge integrals do not)."""
    end = m[f"v_{tag}"]
    target = vdd if out_edge == "rise" else 0.0
    if abs(end - target) > SETTLED * vdd:
        raise bc.CharError(f"{where}: output at {end:.4g} V, not within {SETTLED:.0%} of "
                           f"{target:g} V at the end of its window")
    q_supply = -m[f"q_{tag}"]                       # C drawn from VDD
    e = vdd * q_supply - vdd * i_leak * window_ns * 1e-9
    if out_edge == "rise":
        e -= load_pf * 1e-12 * vdd * vdd
    q_in = -m[f"g_{tag}"]                            # C delivered by the input source
    return {
        "delay_ns": m[f"d_{tag}"] * 1e9,
        "transition_ns": m[f"s_{tag}"] * 1e9,
        "energy_pj": e * 1e12,
        "input_charge_pc": q_in * 1e12,
    }


def hold_ns(loads):
    return SETTLE_NS + SETTLE_NS_PER_PF * max(loads)


class Runner:
    def __init__(self, work, jobs, ngspice):
        self.work, self.jobs, self.ngspice = Path(work), jobs, ngspice
        self.count = 0

    def run(self, decks):
        """decks: list of (Deck, tstop_ns). Returns their measures in the same order."""
        jobs = []
        for deck, tstop in decks:
            jobs.append((self.work / f"run_{self.count:03d}", deck.finish(tstop), deck.meas))
            self.count += 1
        with ThreadPoolExecutor(max_workers=self.jobs) as pool:
            futures = [pool.submit(bc.run_deck, d, lines, names, self.ngspice)
                       for d, lines, names in jobs]
            return [f.result() for f in futures]


def characterise(cell, corner, netlist, runner):
    v = bc.CORNERS[corner]["vdd"]
    result = {
        "cell": cell["name"], "kind": cell["kind"], "corner": corner,
        "process": bc.CORNERS[corner]["process"], "vdd": v, "temp": bc.CORNERS[corner]["temp"],
        "netlist": str(netlist), "ports": cell["ports"],
        "index": {"slew_ns": bc.SLEWS_NS, "load_pf": bc.LOADS_PF, "middle": bc.MID},
        "pins": {}, "arcs": [], "leakage": [],
    }
    bc.subckt_ports(netlist, cell["name"])  # refuses a netlist without the cell
    if cell["kind"] == "physical":
        result["cell_leakage_pw"] = 0.0
        return result
    if cell["kind"] == "sequential":
        return sequential.characterise(cell, corner, netlist, runner, sys.modules[__name__],
                                       result)

    trees = {o: bc.parse_function(f) for o, f in cell["outputs"].items()}
    for o, f in cell["outputs"].items():
        result["pins"][o] = {"direction": "output", "function": f}

    # Leakage in every input state; the outputs must hold the function's levels.
    deck = Deck(cell, corner, netlist, "leakage")
    states = [dict(zip(cell["inputs"], bits))
              for bits in itertools.product((0, 1), repeat=len(cell["inputs"]))]
    leak_read = []
    for k, state in enumerate(states):
        deck.add_copy(k, dict(state), {})
        for o in cell["outputs"]:
            level = bc.evaluate(trees[o], state)
            deck.nodesets.append(f"v({deck.node(k, o)})={level * v:g}")
            deck.measure(f"o{k}_{o}", f"FIND v({deck.node(k, o)}) AT=1n")
        leak_read.append(deck.measure_leakage(k))
    jobs = [(deck, 1.0)]

    # Pin capacitance: each input toggled in its first sensitising state, the output it
    # switches loaded with the middle load, the middle slew.
    cands = sensitising(cell, trees)
    cap_deck = None
    if cell["inputs"]:
        cap_deck = Deck(cell, corner, netlist, "pin capacitance")
        cap_tags = {}
        for k, pin in enumerate(cell["inputs"]):
            first = next((c for c in cands if c[1] == pin), None)
            if first is None:
                raise bc.CharError(f"input {pin} switches no output")
            o, _, state, rise_edge = first
            drive, times = two_edge_drive(cell, pin, state, bc.SLEWS_NS[bc.MID],
                                          hold_ns([bc.LOADS_PF[bc.MID]]))
            cap_deck.add_copy(k, drive, {o: bc.LOADS_PF[bc.MID]})
            cap_tags[pin] = (edge_measures(cap_deck, k, pin, o, times, rise_edge), o, state)
        jobs.append((cap_deck, times[2]))

    # Side-state search, at the middle grid point, only where an arc has a choice.
    arcs = {}
    for c in cands:
        arcs.setdefault((c[0], c[1]), []).append(c)
    search = {key: lst for key, lst in arcs.items() if len(lst) > 1}
    if search:
        sdeck = Deck(cell, corner, netlist, "side-state search")
        stags = []
        k = 0
        for key, lst in sorted(search.items()):
            for c in lst:
                o, pin, state, rise_edge = c
                drive, stimes = two_edge_drive(cell, pin, state, bc.SLEWS_NS[bc.MID],
                                               hold_ns([bc.LOADS_PF[bc.MID]]))
                sdeck.add_copy(k, drive, {o: bc.LOADS_PF[bc.MID]})
                stags.append((c, edge_measures(sdeck, k, pin, o, stimes, rise_edge)))
                k += 1
        jobs.append((sdeck, stimes[2]))

    measured = runner.run(jobs)
    lm = measured[0]
    leak_a = {}
    for k, state in enumerate(states):
        for o in cell["outputs"]:
            want = bc.evaluate(trees[o], state) * v
            got = lm[f"o{k}_{o}".lower()]
            if abs(got - want) > SETTLED * v:
                raise bc.CharError(f"leakage state {bc.when_string(state) or 'none'}: "
                                   f"{o} at {got:.4g} V, function says {want:g} V")
        power = bc.source_power(lm, leak_read[k])
        result["leakage"].append({"when": bc.when_string(state), "state": state,
                                  "power_pw": sum(power.values()) * 1e12})
        leak_a[tuple(sorted(state.items()))] = power["VDD"] / v
    result["cell_leakage_pw"] = sum(x["power_pw"] for x in result["leakage"]) / len(states)

    def edge_leak(pin, state, j):
        """Mean VDD leakage current of the states before and after edge j of pin."""
        ends = [tuple(sorted({**state, pin: b}.items())) for b in (0, 1)]
        return (leak_a[ends[0]] + leak_a[ends[1]]) / 2

    if cap_deck is not None:
        cm = measured[1]
        for pin, (names, o, state) in cap_tags.items():
            cap = {}
            for j, (tag, out_edge, window) in names.items():
                e = read_edge(cm, v, tag, out_edge, window, bc.LOADS_PF[bc.MID],
                              edge_leak(pin, state, j),
                              f"capacitance of {pin}")
                q = e["input_charge_pc"]
                cap["rise" if j == 1 else "fall"] = (q if j == 1 else -q) / v
            result["pins"][pin] = {"direction": "input", "cap_rise_pf": cap["rise"],
                                   "cap_fall_pf": cap["fall"],
                                   "cap_pf": (cap["rise"] + cap["fall"]) / 2}

    # The slowest state of each arc and output edge.
    chosen = {}
    trials = {}
    if search:
        sm = measured[-1]
        per_edge = {}
        for c, names in stags:
            for j, (tag, out_edge, window) in names.items():
                d = sm[f"d_{tag}"] * 1e9
                per_edge.setdefault((c[0], c[1], out_edge), []).append((d, c))
        for key, lst in per_edge.items():
            chosen[key] = slowest(lst)
            trials[key] = len(lst)
    for (o, pin), lst in arcs.items():
        for edge in ("rise", "fall"):
            chosen.setdefault((o, pin, edge), lst[0])
            trials.setdefault((o, pin, edge), 1)

    # Sweep: one deck per chosen state and input slew, one copy per load.
    groups = {}
    for key, c in chosen.items():
        gid = (c[0], c[1], tuple(sorted(c[2].items())))
        groups.setdefault(gid, (c, []))[1].append(key)
    sweep = []
    for gid in sorted(groups):
        c, keys = groups[gid]
        o, pin, state, rise_edge = c
        for si, slew in enumerate(bc.SLEWS_NS):
            deck = Deck(cell, corner, netlist, f"{pin}->{o} slew {slew:g} ns")
            tags = []
            for li, load in enumerate(bc.LOADS_PF):
                drive, times = two_edge_drive(cell, pin, state, slew, hold_ns(bc.LOADS_PF))
                deck.add_copy(li, drive, {o: load})
                tags.append(edge_measures(deck, li, pin, o, times, rise_edge))
            sweep.append((gid, si, tags, deck, times[2]))
    swept = runner.run([(deck, tstop) for _, _, _, deck, tstop in sweep])

    tables = {}
    for (gid, si, tags, _, _), m in zip(sweep, swept):
        c, keys = groups[gid]
        for li, names in enumerate(tags):
            for j, (tag, out_edge, window) in names.items():
                if (c[0], c[1], out_edge) not in keys:
                    continue
                e = read_edge(m, v, tag, out_edge, window, bc.LOADS_PF[li],
                              edge_leak(c[1], c[2], j),
                              f"{c[1]}->{c[0]} {out_edge} slew {bc.SLEWS_NS[si]:g} "
                              f"load {bc.LOADS_PF[li]:g}")
                t = tables.setdefault((c[0], c[1], out_edge), {
                    "related_edge": "rise" if j == 1 else "fall", "side_state": c[2],
                    "states_tried": trials[(c[0], c[1], out_edge)],
                    "delay_ns": [[None] * 5 for _ in range(5)],
                    "transition_ns": [[None] * 5 for _ in range(5)],
                    "energy_pj": [[None] * 5 for _ in range(5)]})
                for f in ("delay_ns", "transition_ns", "energy_pj"):
                    t[f][si][li] = e[f]

    for (o, pin), lst in sorted(arcs.items()):
        result["arcs"].append({
            "pin": o, "related_pin": pin,
            "timing_sense": timing_sense([c[3] for c in lst]),
            "rise": tables[(o, pin, "rise")], "fall": tables[(o, pin, "fall")]})
    return result


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("cell")
    ap.add_argument("--corner", required=True, choices=sorted(bc.CORNERS))
    ap.add_argument("--netlist", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    ap.add_argument("--cells-dir", default=str(bc.ROOT / "cells"))
    ap.add_argument("--ngspice", default="ngspice")
    a = ap.parse_args(argv)
    out = Path(a.out)
    try:
        cell = bc.load_cell(a.cell, a.cells_dir)
        if not Path(a.netlist).is_file():
            raise bc.CharError(f"{a.netlist}: no such file")
        work = out.parent / out.stem
        for old in sorted(work.glob("run_*")):  # runs of an earlier characterisation
            shutil.rmtree(old)
        runner = Runner(work, max(1, a.jobs), a.ngspice)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        result = characterise(cell, a.corner, a.netlist, runner)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
    except bc.CharError as e:
        print(f"characterise {a.cell} {a.corner}: FAILED: {e}", file=sys.stderr)
        if out.exists():
            out.unlink()
        return 1
    result["runs"] = runner.count
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    result["cpu_s"] = round(max(cpu, 0.0), 2)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(result, indent=1, sort_keys=True) + "\n")
    print(f"characterise {a.cell} {a.corner}: {result['runs']} runs, {result['cpu_s']} CPU s, "
          f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
