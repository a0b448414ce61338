"""Characterisation of a statetable cell (kind "sequential").

The decks are those of characterise.py, with the state as the one difference. An arc is an
input edge that changes an output from a state that the inputs before it hold, and its `when`
is the levels of the side inputs, which the edge needs (a C-element: A rises with B = 1 and
Q = 0, A falls with B = 0 and Q = 1). Each arc has one output edge and its own timing group.

A copy's inputs start at a vector that forces the arc's start state, so that the DC point has
one solution. Each other input then moves to its side level on its own ramp, one at a time with
SIDE_SETTLE_NS after each, and a measure checks that the output still holds the start state
just before the related pin switches. A pin's rising and falling arcs follow one another in
one copy, the rising edge first, and its capacitance comes from the input charge over those two
edges at the middle slew and load.

Leakage is taken in every input vector and every state that it holds, the state set by a
.nodeset on the outputs and checked by a measure, and it counts every source of the copy as in
characterise.py. Its `when` names the inputs and the outputs.

Only one side state per output edge is supported, because the slowest-state search of
characterise.py is not built for this kind. A cell that needs more stops with a CharError.
"""

import itertools

import bxchar as bc

SIDE_SLEW_NS = 0.06    # 20-80 % time of a side input's ramp
SIDE_SETTLE_NS = 0.5   # after a side input's ramp, before the next step
SETTLED = 0.02         # an output within 2 % of vdd of its rail (as characterise.py)


def arcs_of(cell, trees):
    """Every (out, pin, side state, related edge) whose edge changes out from a held state.
    Returns dicts: out pin side related_edge out_edge start end (start, end: node levels)."""
    st = cell["statetable"]
    node = st["node"]
    ins = list(cell["inputs"])
    found = []
    for pin in ins:
        side_pins = [p for p in ins if p != pin]
        for bits in itertools.product((0, 1), repeat=len(side_pins)):
            side = dict(zip(side_pins, bits))
            for before in (0, 1):
                env = {**side, pin: before}
                for start in bc.stable_states(st, env):
                    end = bc.next_state(st, {**side, pin: 1 - before}, start)
                    for out, tree in trees.items():
                        o0 = bc.evaluate(tree, {**env, node: start})
                        o1 = bc.evaluate(tree, {**side, pin: 1 - before, node: end})
                        if o0 != o1:
                            found.append({"out": out, "pin": pin, "side": side,
                                          "related_edge": "fall" if before else "rise",
                                          "out_edge": "rise" if o1 else "fall",
                                          "start": start, "end": end})
    return found


def forcing_vector(cell, level):
    """An input vector that sets the node to level from either state (first in binary order)."""
    st = cell["statetable"]
    for bits in itertools.product((0, 1), repeat=len(cell["inputs"])):
        env = dict(zip(cell["inputs"], bits))
        if all(bc.next_state(st, env, s) == level for s in (0, 1)):
            return env
    raise bc.CharError(f"{cell['name']}: no input vector sets {st['node']} to {level}")


class Sequence:
    """Piecewise-linear levels of every input of one copy, built step by step, with the state
    that the statetable gives after each step."""

    def __init__(self, cell, trees, levels, state, t0=0.1):
        self.cell, self.trees = cell, trees
        self.st = cell["statetable"]
        self.levels, self.state, self.t = dict(levels), state, t0
        self.points = {p: [(0.0, lv)] for p, lv in levels.items()}
        self.checks = []   # (t_ns, out, level): the output must be at level at t

    def outputs(self):
        env = {**self.levels, self.st["node"]: self.state}
        return {o: int(bc.evaluate(t, env)) for o, t in self.trees.items()}

    def move(self, pin, level, ramp_ns):
        """pin ramps to level from self.t; returns the ramp's start time."""
        t0 = self.t
        self.points[pin] += [(t0, self.levels[pin]), (t0 + ramp_ns, level)]
        self.levels[pin] = level
        self.state = bc.next_state(self.st, self.levels, self.state)
        return t0

    def side_step(self, pin, level):
        keep = self.state
        self.move(pin, level, SIDE_SLEW_NS * bc.RAMP_PER_SLEW)
        if self.state != keep:
            raise bc.CharError(f"{self.cell['name']}: moving {pin} to {level} changes "
                               f"{self.st['node']}; the side inputs cannot be set in this order")
        self.t += SIDE_SLEW_NS * bc.RAMP_PER_SLEW + SIDE_SETTLE_NS

    def reach(self, target, state):
        """Brings the inputs to target with the node at state, through a forcing vector when
        the node is not there yet."""
        if self.state != state:
            for p, lv in forcing_vector(self.cell, state).items():
                if self.levels[p] != lv:
                    self.move(p, lv, SIDE_SLEW_NS * bc.RAMP_PER_SLEW)
                    self.t += SIDE_SLEW_NS * bc.RAMP_PER_SLEW + SIDE_SETTLE_NS
            if self.state != state:
                raise bc.CharError(f"{self.cell['name']}: the forcing vector did not set "
                                   f"{self.st['node']}={state}")
        for p, lv in target.items():
            if self.levels[p] != lv:
                self.side_step(p, lv)

    def pwl(self):
        return {p: pts for p, pts in self.points.items()}


def copy_sequence(cell, trees, pin_arcs, slew_ns, hold):
    """One copy's stimulus for the arcs of one (out, pin), rising related edge first.
    Returns (drive, windows, tend): windows are (t0, t9, arc, before_state, after_state)."""
    ordered = sorted(pin_arcs, key=lambda a: a["related_edge"] != "rise")
    first = ordered[0]
    start_levels = forcing_vector(cell, first["start"])
    seq = Sequence(cell, trees, start_levels, first["start"])
    r = slew_ns * bc.RAMP_PER_SLEW
    windows = []
    for a in ordered:
        before_pin = 0 if a["related_edge"] == "rise" else 1
        seq.reach({**a["side"], a["pin"]: before_pin}, a["start"])
        before = {**seq.levels, cell["statetable"]["node"]: seq.state}
        for o, lv in seq.outputs().items():
            seq.checks.append((seq.t, o, lv))
        t0 = seq.move(a["pin"], 1 - before_pin, r)
        if seq.state != a["end"]:
            raise bc.CharError(f"{cell['name']}: {a['pin']} {a['related_edge']} ends in "
                               f"{seq.state}, the arc says {a['end']}")
        seq.t = t0 + r + hold
        after = {**seq.levels, cell["statetable"]["node"]: seq.state}
        windows.append((t0, seq.t, a, before, after))
    return seq.pwl(), windows, seq.checks, seq.t


def edge_measure(deck, k, pin, out, t0, t9, a, tag):
    """The measures of one arc edge of copy k, named as characterise.read_edge reads them."""
    v = deck.vdd
    in_dir = "RISE" if a["related_edge"] == "rise" else "FALL"
    od = "RISE" if a["out_edge"] == "rise" else "FALL"
    lo, hi = (bc.SLEW_LO, bc.SLEW_HI) if od == "RISE" else (bc.SLEW_HI, bc.SLEW_LO)
    n_in, n_out = deck.node(k, pin), deck.node(k, out)
    deck.measure(f"d_{tag}", f"TRIG v({n_in}) VAL={v / 2:g} TD={t0:.6g}n {in_dir}=1 "
                             f"TARG v({n_out}) VAL={v / 2:g} TD={t0:.6g}n {od}=1")
    deck.measure(f"s_{tag}", f"TRIG v({n_out}) VAL={lo * v:g} TD={t0:.6g}n {od}=1 "
                             f"TARG v({n_out}) VAL={hi * v:g} TD={t0:.6g}n {od}=1")
    deck.measure(f"q_{tag}", f"INTEG i(vdd{k}) FROM={t0:.6g}n TO={t9:.6g}n")
    deck.measure(f"g_{tag}", f"INTEG i(v{k}_{pin}) FROM={t0:.6g}n TO={t9:.6g}n")
    deck.measure(f"v_{tag}", f"FIND v({n_out}) AT={t9:.6g}n")


def add_sequence(deck, k, cell, trees, pin_arcs, slew_ns, load_pf, hold):
    """Copy k of the cell driven through the arcs of one (out, pin); returns what to read."""
    out, pin = pin_arcs[0]["out"], pin_arcs[0]["pin"]
    drive, windows, checks, tend = copy_sequence(cell, trees, pin_arcs, slew_ns, hold)
    deck.add_copy(k, drive, {out: load_pf})
    tags = []
    for j, (t0, t9, a, before, after) in enumerate(windows):
        tag = f"k{k}e{j + 1}"
        edge_measure(deck, k, pin, out, t0, t9, a, tag)
        tags.append((tag, t9 - t0, a, before, after))
    holds = []
    for n, (t, o, lv) in enumerate(checks):
        name = f"h_k{k}c{n}"
        deck.measure(name, f"FIND v({deck.node(k, o)}) AT={t:.6g}n")
        holds.append((name, o, lv, t))
    return tags, holds, tend


def check_holds(m, vdd, holds, where):
    for name, o, lv, t in holds:
        got = m[name]
        if abs(got - lv * vdd) > SETTLED * vdd:
            raise bc.CharError(f"{where}: {o} at {got:.4g} V at {t:.4g} ns, before the related "
                               f"edge; the start state needs {lv * vdd:g} V")


def state_key(levels):
    return tuple(sorted(levels.items()))


def characterise(cell, corner, netlist, runner, ch, result):
    """Fills result (characterise.characterise's dict) for a statetable cell. ch is the
    characterise module (Deck, read_edge, hold_ns)."""
    v = bc.CORNERS[corner]["vdd"]
    st = cell["statetable"]
    node = st["node"]
    trees = {o: bc.parse_function(f) for o, f in cell["outputs"].items()}
    result["statetable"] = {"inputs": st["inputs"], "node": node, "table": st["text"]}
    for o, f in cell["outputs"].items():
        result["pins"][o] = {"direction": "output", "function": f}

    arcs = arcs_of(cell, trees)
    groups = {}
    for a in arcs:
        groups.setdefault((a["out"], a["pin"]), []).append(a)
    for (o, pin), lst in groups.items():
        edges = [a["out_edge"] for a in lst]
        if len(edges) != len(set(edges)):
            raise bc.CharError(f"{cell['name']} {pin}->{o}: several side states per output edge; "
                               f"the slowest-state search is not built for kind sequential")
    for pin in cell["inputs"]:
        rel = sorted(a["related_edge"] for a in arcs if a["pin"] == pin)
        if "rise" not in rel or "fall" not in rel:
            raise bc.CharError(f"{cell['name']}: input {pin} needs a rising and a falling arc "
                               f"for its capacitance")

    # Leakage: every input vector in every state that it holds.
    deck = ch.Deck(cell, corner, netlist, "leakage")
    states = []
    for bits in itertools.product((0, 1), repeat=len(cell["inputs"])):
        env = dict(zip(cell["inputs"], bits))
        for s in bc.stable_states(st, env):
            states.append((env, s))
    leak_read = []
    for k, (env, s) in enumerate(states):
        deck.add_copy(k, dict(env), {})
        for o, tree in trees.items():
            level = bc.evaluate(tree, {**env, node: s})
            deck.nodesets.append(f"v({deck.node(k, o)})={level * v:g}")
            deck.measure(f"o{k}_{o}", f"FIND v({deck.node(k, o)}) AT=1n")
        leak_read.append(deck.measure_leakage(k))
    jobs = [(deck, 1.0)]

    # Pin capacitance: each input through its arcs at the middle slew and load.
    cap_deck = ch.Deck(cell, corner, netlist, "pin capacitance")
    cap_read = {}
    tend_max = 0.0
    for k, pin in enumerate(cell["inputs"]):
        lst = [a for a in arcs if a["pin"] == pin]
        lst = [a for a in lst if a["out"] == lst[0]["out"]]
        tags, holds, tend = add_sequence(cap_deck, k, cell, trees, lst, bc.SLEWS_NS[bc.MID],
                                         bc.LOADS_PF[bc.MID], ch.hold_ns([bc.LOADS_PF[bc.MID]]))
        cap_read[pin] = (tags, holds)
        tend_max = max(tend_max, tend)
    jobs.append((cap_deck, tend_max))

    measured = runner.run(jobs)
    lm = measured[0]
    leak_a = {}
    for k, (env, s) in enumerate(states):
        full = dict(env)
        for o, tree in trees.items():
            want = bc.evaluate(tree, {**env, node: s})
            got = lm[f"o{k}_{o}".lower()]
            if abs(got - want * v) > SETTLED * v:
                raise bc.CharError(f"leakage state {bc.when_string(env)} {node}={s}: {o} at "
                                   f"{got:.4g} V, the state needs {want * v:g} V")
            full[o] = int(want)
        power = bc.source_power(lm, leak_read[k])
        result["leakage"].append({"when": bc.when_string(full), "state": {**env, node: s},
                                  "power_pw": sum(power.values()) * 1e12})
        leak_a[state_key({**env, node: s})] = power["VDD"] / v
    result["cell_leakage_pw"] = sum(x["power_pw"] for x in result["leakage"]) / len(states)

    def edge_leak(before, after):
        """Mean VDD leakage current (A) of the states before and after an edge."""
        return (leak_a[state_key(before)] + leak_a[state_key(after)]) / 2

    cm = measured[1]
    for pin, (tags, holds) in cap_read.items():
        check_holds(cm, v, holds, f"capacitance of {pin}")
        cap = {}
        for tag, window, a, before, after in tags:
            e = ch.read_edge(cm, v, tag, a["out_edge"], window, bc.LOADS_PF[bc.MID],
                             edge_leak(before, after), f"capacitance of {pin}")
            q = e["input_charge_pc"]
            cap[a["related_edge"]] = (q if a["related_edge"] == "rise" else -q) / v
        result["pins"][pin] = {"direction": "input", "cap_rise_pf": cap["rise"],
                               "cap_fall_pf": cap["fall"],
                               "cap_pf": (cap["rise"] + cap["fall"]) / 2}

    # Sweep: one deck per (out, pin) and input slew, one copy per load.
    sweep = []
    for (o, pin) in sorted(groups):
        lst = groups[(o, pin)]
        for si, slew in enumerate(bc.SLEWS_NS):
            deck = ch.Deck(cell, corner, netlist, f"{pin}->{o} slew {slew:g} ns")
            reads = []
            tend_max = 0.0
            for li, load in enumerate(bc.LOADS_PF):
                tags, holds, tend = add_sequence(deck, li, cell, trees, lst, slew, load,
                                                 ch.hold_ns(bc.LOADS_PF))
                reads.append((tags, holds))
                tend_max = max(tend_max, tend)
            sweep.append(((o, pin), si, reads, deck, tend_max))
    swept = runner.run([(deck, tstop) for _, _, _, deck, tstop in sweep])

    tables = {}
    for (key, si, reads, _, _), m in zip(sweep, swept):
        for li, (tags, holds) in enumerate(reads):
            where = (f"{key[1]}->{key[0]} slew {bc.SLEWS_NS[si]:g} load "
                     f"{bc.LOADS_PF[li]:g}")
            check_holds(m, v, holds, where)
            for tag, window, a, before, after in tags:
                e = ch.read_edge(m, v, tag, a["out_edge"], window, bc.LOADS_PF[li],
                                 edge_leak(before, after), f"{where} {a['out_edge']}")
                t = tables.setdefault((a["out"], a["pin"], a["related_edge"]), {
                    "related_edge": a["related_edge"], "side_state": a["side"],
                    "start_state": {node: a["start"]}, "states_tried": 1,
                    "delay_ns": [[None] * 5 for _ in range(5)],
                    "transition_ns": [[None] * 5 for _ in range(5)],
                    "energy_pj": [[None] * 5 for _ in range(5)]})
                for f in ("delay_ns", "transition_ns", "energy_pj"):
                    t[f][si][li] = e[f]

    for a in sorted(arcs, key=lambda a: (a["out"], a["pin"], a["related_edge"] != "rise")):
        same = a["related_edge"] == a["out_edge"]
        result["arcs"].append({
            "pin": a["out"], "related_pin": a["pin"],
            "timing_sense": "positive_unate" if same else "negative_unate",
            "when": bc.when_string(a["side"]),
            a["out_edge"]: tables[(a["out"], a["pin"], a["related_edge"])]})
    return result
