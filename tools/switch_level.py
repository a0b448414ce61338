#!/usr/bin/env python3
"""Switch-level check of an N-core ECDL cell over every legal input vector.

The cell is one `.subckt` of `sg13_lv_nmos` and `sg13_lv_pmos`; its `legal.txt` and `cell.toml`
are read from the netlist's folder unless named. Each device is taken as a switch (an NMOS
conducts when its gate is 1, a PMOS when it is 0), and for every vector that the legal
expression allows the check proves that:
- when the enable network conducts, exactly one of the two differential trees conducts to VSS,
  the trees do not join the two rails, and the tree that conducts is the one the cell's function
  asks for (the tree under an output conducts exactly when that output's function is 0, so the
  0-list tree is placed under Q and the 1-list tree under Q_N);
- when it does not conduct, the rails keep their precharged value 0 (presets on: disabled;
  presets off: waiting);
- every output, DONE_N included, equals its function in cell.toml on that vector.

The parts are recognised from the connections alone, so device and net names do not matter.
- latch: the one pair of nets (Q, Q_N) with an NMOS Q-VSS gated by Q_N, an NMOS Q_N-VSS gated
  by Q, and PMOS Q-vp gated by Q_N and Q_N-vp gated by Q on one common net vp; Q and Q_N must
  be ports;
- enable network: the PMOS channel-connected to vp (through PMOS channels, not through VDD),
  other than the latch PMOS, none of them reaching VSS; it conducts when vp reaches VDD through
  conducting PMOS;
- presets: NMOS between Q or Q_N and VSS gated by the cell.toml `precharge` port, one each;
- trees: every other NMOS channel-connected to Q or Q_N through nets other than VSS, none of
  them reaching VDD. Their gates, like the enable network's, must be input ports, and their
  internal nets must be no ports and touch no PMOS. The tree under an output is what conducts
  from that output to VSS, and the two trees may share devices;
- the rest (DONE_N's NOR) is evaluated as static CMOS once Q and Q_N are known.
Every NMOS bulk must be on VSS and every PMOS bulk on VDD. The legal expression takes port
names, `!`, `&`, `^`, `|` (binding in that order) and parentheses; cell.toml's output functions
take the same, and may name other outputs.

Exit status (with several netlists, the highest that any of them gives):
  0  every legal vector passes.
  1  the check ran and found a fault: a legal vector fails (one FAIL line each), or no legal
     vector enables the cell.
  2  an input cannot be read: a missing file, a netlist that is not one `.subckt` of
     `sg13_lv_nmos` and `sg13_lv_pmos` device lines with VDD and VSS among its ports, a
     cell.toml or legal.txt that does not parse or does not fit the netlist's ports, output
     functions that name each other in a cycle, or a wrong command line.
  3  the netlist reads, but its latch, presets, enable network or trees are not recognised as
     described above (or a bulk is off its supply); no vector of that cell was checked.
"""

import argparse
import itertools
import os
import re
import sys
import tomllib

NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
SUPPLY_HI, SUPPLY_LO = "VDD", "VSS"


class InputError(Exception):
    """An input cannot be read or parsed (exit 2)."""


class StructureError(Exception):
    """The netlist reads, but the cell's parts are not recognised in it (exit 3)."""


# expressions

_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")


def parse_expr(text, where="expression"):
    """Parse into a nested tuple: ('v', name) ('c', 0|1) ('!', x) (op, a, b)."""
    toks = []
    pos = 0
    text = text.strip()
    while pos < len(text):
        m = _TOKEN.match(text, pos)
        if m.group(1):
            toks.append(("v", m.group(1)))
        elif m.group(2):
            toks.append(("c", int(m.group(2))))
        elif m.group(3) in "!&|^()":
            toks.append((m.group(3), None))
        else:
            raise InputError(f"{where}: unexpected '{m.group(3)}' in '{text}'")
        pos = m.end()
        while pos < len(text) and text[pos].isspace():
            pos += 1
    toks.append(("end", None))
    i = 0

    def peek():
        return toks[i][0]

    def take(kind):
        nonlocal i
        if toks[i][0] != kind:
            raise InputError(f"{where}: expected '{kind}' in '{text}'")
        i += 1
        return toks[i - 1]

    def binary(level):
        ops = ("|", "^", "&")
        if level == len(ops):
            return unary()
        node = binary(level + 1)
        while peek() == ops[level]:
            take(ops[level])
            node = (ops[level], node, binary(level + 1))
        return node

    def unary():
        k = peek()
        if k == "!":
            take("!")
            return ("!", unary())
        if k == "(":
            take("(")
            node = binary(0)
            take(")")
            return node
        if k in ("v", "c"):
            return take(k)
        raise InputError(f"{where}: an operand is missing in '{text}'")

    if peek() == "end":
        raise InputError(f"{where}: empty")
    tree = binary(0)
    take("end")
    return tree


def names_of(expr):
    if expr[0] == "v":
        return {expr[1]}
    if expr[0] == "c":
        return set()
    return set().union(*(names_of(e) for e in expr[1:]))


def evaluate(expr, env):
    k = expr[0]
    if k == "v":
        return env[expr[1]]
    if k == "c":
        return expr[1]
    if k == "!":
        return 1 - evaluate(expr[1], env)
    a, b = evaluate(expr[1], env), evaluate(expr[2], env)
    return {"&": a & b, "|": a | b, "^": a ^ b}[k]


# netlist

def read_netlist(path):
    """One .subckt of sg13_lv_nmos / sg13_lv_pmos: (name, ports, devices)."""
    try:
        with open(path) as f:
            raw = f.read().splitlines()
    except OSError as e:
        raise InputError(f"{path}: {e.strerror}") from None
    lines = []
    for n, line in enumerate(raw, 1):
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        s = re.split(r"\s[;$]", s, maxsplit=1)[0].strip()
        if s.startswith("+"):
            if not lines:
                raise InputError(f"{path}:{n}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + s[1:])
        else:
            lines.append((n, s))
    heads = [k for k, (_, s) in enumerate(lines) if s.lower().startswith(".subckt")]
    ends = [k for k, (_, s) in enumerate(lines) if s.lower().startswith(".ends")]
    if len(heads) != 1 or len(ends) != 1 or ends[0] < heads[0]:
        raise InputError(f"{path}: one .subckt ... .ends expected "
                         f"({len(heads)} .subckt, {len(ends)} .ends)")
    head = lines[heads[0]][1].split()
    if len(head) < 3:
        raise InputError(f"{path}: .subckt with no ports")
    name, ports = head[1], head[2:]
    if len(set(ports)) != len(ports):
        raise InputError(f"{path}: a port is named twice")
    devices = {}
    for n, s in lines[heads[0] + 1:ends[0]]:
        f = s.split()
        if not f[0][0].upper() == "X":
            raise InputError(f"{path}:{n}: '{f[0]}' is no device this check knows "
                             f"(only X ... {NMOS} / {PMOS})")
        pos = [t for t in f[1:] if "=" not in t]
        params = [t for t in f[1:] if "=" in t]
        if len(pos) != 5 or f[1:6] != pos:
            raise InputError(f"{path}:{n}: '{s}' is not 'X d g s b model w=.. l=..'")
        model = pos[4]
        if model not in (NMOS, PMOS):
            raise InputError(f"{path}:{n}: unknown device '{model}' (only {NMOS}, {PMOS})")
        kv = {}
        for p in params:
            k, _, v = p.partition("=")
            if not k or not v or not re.fullmatch(r"[0-9.]+(?:[eE][-+]?\d+)?[a-zA-Z]*", v):
                raise InputError(f"{path}:{n}: parameter '{p}' is garbled")
            kv[k.lower()] = v
        for k in ("w", "l"):
            if k not in kv:
                raise InputError(f"{path}:{n}: {f[0]} has no {k}")
        if f[0] in devices:
            raise InputError(f"{path}:{n}: device {f[0]} named twice")
        d, g, s_, b = pos[:4]
        devices[f[0]] = {"name": f[0], "type": "n" if model == NMOS else "p",
                         "d": d, "g": g, "s": s_, "b": b}
    if not devices:
        raise InputError(f"{path}: no device")
    for sup in (SUPPLY_HI, SUPPLY_LO):
        if sup not in ports:
            raise InputError(f"{path}: {sup} is no port")
    return name, ports, devices


def read_cell(toml_path, ports):
    try:
        with open(toml_path, "rb") as f:
            cell = tomllib.load(f)
    except OSError as e:
        raise InputError(f"{toml_path}: {e.strerror}") from None
    except tomllib.TOMLDecodeError as e:
        raise InputError(f"{toml_path}: {e}") from None
    for key in ("kind", "ports", "inputs", "outputs", "precharge"):
        if key not in cell:
            raise InputError(f"{toml_path}: key '{key}' missing")
    if cell["kind"] != "ecdl":
        raise InputError(f"{toml_path}: kind '{cell['kind']}' is not 'ecdl'")
    if list(cell["ports"]) != list(ports):
        raise InputError(f"{toml_path}: ports {cell['ports']} are not the netlist's {ports}")
    if cell["precharge"] not in cell["inputs"]:
        raise InputError(f"{toml_path}: precharge '{cell['precharge']}' is no input")
    funcs = {o: parse_expr(t, f"{toml_path}: output {o}") for o, t in cell["outputs"].items()}
    known = set(cell["inputs"]) | set(funcs)
    for o, e in funcs.items():
        if not names_of(e) <= known:
            raise InputError(f"{toml_path}: output {o} names {sorted(names_of(e) - known)}")
    return cell, funcs


def output_values(funcs, env):
    """Evaluate the output functions, which may name other outputs (no cycles)."""
    vals, left = {}, dict(funcs)
    while left:
        ready = [o for o, e in left.items() if names_of(e) <= set(env) | set(vals)]
        if not ready:
            raise InputError(f"output functions form a cycle: {sorted(left)}")
        for o in ready:
            vals[o] = evaluate(left.pop(o), {**env, **vals})
    return vals


# structure

def channel(dev):
    return {dev["d"], dev["s"]}


def reach(devs, starts, skip, stop, bad, what):
    """Devices of devs reached from the nets starts through their channels, leaving out those in
    skip and not passing the supply stop; one that reaches the supply bad is an error.
    Returns the devices found and the nets seen."""
    found, seen, todo = set(), set(starts), list(starts)
    while todo:
        net = todo.pop()
        for d in devs:
            if d["name"] in skip or d["name"] in found or net not in channel(d):
                continue
            found.add(d["name"])
            for other in channel(d) - {net}:
                if other == bad:
                    raise StructureError(f"{what} {d['name']} reaches {bad}")
                if other != stop and other not in seen:
                    seen.add(other)
                    todo.append(other)
    return found, seen


def find_parts(devices, ports, inputs, precharge, where):
    for d in devices.values():
        bulk = SUPPLY_LO if d["type"] == "n" else SUPPLY_HI
        if d["b"] != bulk:
            raise StructureError(f"{where}: {d['name']} has its bulk on {d['b']}, not {bulk}")
    ns = [d for d in devices.values() if d["type"] == "n"]
    ps = [d for d in devices.values() if d["type"] == "p"]
    pairs = []
    for n1 in ns:
        if SUPPLY_LO not in channel(n1):
            continue
        q = (channel(n1) - {SUPPLY_LO} or {None}).pop()
        qn = n1["g"]
        n2 = [d for d in ns if channel(d) == {qn, SUPPLY_LO} and d["g"] == q]
        p1 = [d for d in ps if q in channel(d) and d["g"] == qn]
        for a in n2:
            for b in p1:
                vp = (channel(b) - {q}).pop()
                p2 = [d for d in ps if channel(d) == {qn, vp} and d["g"] == q]
                if p2 and q != qn and vp not in (SUPPLY_HI, SUPPLY_LO):
                    pairs.append((q, qn, vp, {n1["name"], a["name"], b["name"], p2[0]["name"]}))
    latches = {frozenset((q, qn)): (q, qn, vp, names) for q, qn, vp, names in pairs}
    if len(latches) != 1:
        raise StructureError(f"{where}: {len(latches)} cross-coupled latches found, "
                             "one expected")
    q, qn, vp, latch = next(iter(latches.values()))
    if q in ports and qn in ports and ports.index(q) > ports.index(qn):
        q, qn = qn, q                       # Q is the rail the port list names first
    for net in (q, qn):
        if net not in ports:
            raise StructureError(f"{where}: latch rail {net} is no port")
    presets = {}
    for net in (q, qn):
        found = [d["name"] for d in ns if channel(d) == {net, SUPPLY_LO} and d["g"] == precharge]
        if len(found) != 1:
            raise StructureError(f"{where}: {len(found)} presets on {net} gated by {precharge}, "
                                 "one expected")
        presets[net] = found[0]
    # enable network: PMOS reached from vp through PMOS channels, stopping at VDD
    enable, _ = reach(ps, [vp], latch, SUPPLY_HI, SUPPLY_LO, f"{where}: enable PMOS")
    if not enable:
        raise StructureError(f"{where}: no enable PMOS above {vp}")
    # trees: NMOS reached from Q or Q_N through NMOS channels, not through the supplies
    used = latch | set(presets.values())
    tree, seen = reach(ns, [q, qn], used, SUPPLY_LO, SUPPLY_HI, f"{where}: tree NMOS")
    internal = seen - {q, qn}
    for net in internal:
        if net in ports:
            raise StructureError(f"{where}: tree net {net} is a port")
        for d in ps:
            if net in channel(d) or d["g"] == net:
                raise StructureError(f"{where}: PMOS {d['name']} touches tree net {net}")
    for name in enable | tree:
        if devices[name]["g"] not in inputs:
            raise StructureError(f"{where}: {name} is gated by {devices[name]['g']}, no input")
    if not tree:
        raise StructureError(f"{where}: no tree under {q} or {qn}")
    static = set(devices) - latch - set(presets.values()) - enable - tree
    return {"q": q, "qn": qn, "vp": vp, "latch": latch, "presets": presets,
            "enable": enable, "tree": tree, "internal": internal, "static": static}


class Nets:
    """Union-find over nets."""

    def __init__(self):
        self.up = {}

    def find(self, a):
        self.up.setdefault(a, a)
        while self.up[a] != a:
            self.up[a] = self.up[self.up[a]]
            a = self.up[a]
        return a

    def join(self, a, b):
        self.up[self.find(a)] = self.find(b)


def conducts(dev, values):
    g = values[dev["g"]]
    return g == 1 if dev["type"] == "n" else g == 0


# the check

def check_vector(env, devices, parts, funcs):
    """Problems of one legal vector (empty when it passes), and the state's name."""
    q, qn = parts["q"], parts["qn"]
    values = dict(env, **{SUPPLY_HI: 1, SUPPLY_LO: 0})
    nets = Nets()
    for name in parts["enable"]:
        if conducts(devices[name], values):
            nets.join(devices[name]["d"], devices[name]["s"])
    enabled = nets.find(parts["vp"]) == nets.find(SUPPLY_HI)
    preset = [conducts(devices[parts["presets"][r]], values) for r in (q, qn)]
    want = output_values(funcs, env)
    problems = []
    if enabled and any(preset):
        return ["enable network and presets both on"], "contention"
    if enabled:
        t = Nets()
        for name in parts["tree"]:
            if conducts(devices[name], values):
                t.join(devices[name]["d"], devices[name]["s"])
        low = {r: t.find(r) == t.find(SUPPLY_LO) for r in (q, qn)}
        state = "enabled"
        if t.find(q) == t.find(qn):
            problems.append(f"the trees join {q} and {qn}")
        if low[q] == low[qn]:
            problems.append("both trees conduct" if low[q]
                            else "no tree conducts: the latch decides on its offset")
            return problems, state
        for r in (q, qn):
            if low[r] != (want[r] == 0):
                problems.append(f"tree under {r} {'conducts' if low[r] else 'is off'}, "
                                f"function {r} = {want[r]}")
        values[q], values[qn] = int(not low[q]), int(not low[qn])
    else:
        values[q] = values[qn] = 0
        state = "disabled" if all(preset) else "waiting" if not any(preset) else "half-preset"
        if state == "half-preset":
            problems.append("one preset on, one off")
    # the static rest (DONE_N), evaluated until nothing changes
    static = [devices[n] for n in sorted(parts["static"])]
    while True:
        s = Nets()
        for d in static:
            if d["g"] in values and conducts(d, values):
                s.join(d["d"], d["s"])
        new = {}
        for d in static:
            for net in channel(d):
                if net in values:
                    continue
                hi = s.find(net) == s.find(SUPPLY_HI)
                lo = s.find(net) == s.find(SUPPLY_LO)
                if hi and lo:
                    problems.append(f"{net} shorts VDD to VSS")
                    return problems, state
                if hi or lo:
                    new[net] = int(hi)
        if not new:
            break
        values.update(new)
    for o, v in want.items():
        got = values.get(o)
        if got is None:
            problems.append(f"{o} floats, function {o} = {v}")
        elif got != v:
            problems.append(f"{o} = {got}, function {o} = {v}")
    return problems, state


def check_cell(netlist, legal_path=None, toml_path=None, verbose=False, out=sys.stdout):
    """The failure lines of one cell. Raises InputError when an input cannot be read and
    StructureError when the cell's parts are not recognised."""
    folder = os.path.dirname(os.path.abspath(netlist))
    legal_path = legal_path or os.path.join(folder, "legal.txt")
    toml_path = toml_path or os.path.join(folder, "cell.toml")
    name, ports, devices = read_netlist(netlist)
    cell, funcs = read_cell(toml_path, ports)
    try:
        with open(legal_path) as f:
            legal_lines = [line for line in f.read().splitlines() if line.strip()]
    except OSError as e:
        raise InputError(f"{legal_path}: {e.strerror}") from None
    if len(legal_lines) != 1:
        raise InputError(f"{legal_path}: one line expected, {len(legal_lines)} found")
    legal = parse_expr(legal_lines[0], legal_path)
    inputs = list(cell["inputs"])
    if not names_of(legal) <= set(inputs):
        raise InputError(f"{legal_path}: names {sorted(names_of(legal) - set(inputs))}, "
                         "no inputs")
    parts = find_parts(devices, ports, set(inputs), cell["precharge"], netlist)
    if verbose:
        print(f"{name}: Q={parts['q']} Q_N={parts['qn']} vp={parts['vp']}; "
              f"enable {sorted(parts['enable'])}; presets {sorted(parts['presets'].values())}; "
              f"tree {sorted(parts['tree'])} over {sorted(parts['internal'])}; "
              f"static {sorted(parts['static'])}", file=out)
    failures, counts = [], {}
    for bits in itertools.product((0, 1), repeat=len(inputs)):
        env = dict(zip(inputs, bits))
        if not evaluate(legal, env):
            continue
        problems, state = check_vector(env, devices, parts, funcs)
        counts[state] = counts.get(state, 0) + 1
        if problems:
            vec = " ".join(f"{k}={v}" for k, v in env.items())
            failures.append(f"{name}: {vec} ({state}): " + "; ".join(problems))
    total = sum(counts.values())
    if not counts.get("enabled"):
        failures.append(f"{name}: no legal vector enables the cell")
    summary = ", ".join(f"{v} {k}" for k, v in sorted(counts.items()))
    print(f"{name}: {total} legal vectors of {2 ** len(inputs)} ({summary}); "
          f"{len(failures)} failing", file=out)
    return failures


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("netlists", nargs="+")
    ap.add_argument("--legal", help="legal expression file (default: legal.txt beside the netlist)")
    ap.add_argument("--cell-toml", help="cell.toml (default: beside the netlist)")
    ap.add_argument("-v", "--verbose", action="store_true", help="print the parts found")
    a = ap.parse_args(argv)
    status = 0
    for netlist in a.netlists:
        try:
            failures = check_cell(netlist, a.legal, a.cell_toml, a.verbose)
        except InputError as e:
            print(f"switch_level: cannot read: {e}", file=sys.stderr)
            status = max(status, 2)
            continue
        except StructureError as e:
            print(f"switch_level: cell not recognised: {e}", file=sys.stderr)
            status = max(status, 3)
            continue
        for line in failures:
            print(f"FAIL {line}")
        if failures:
            status = max(status, 1)
    return status


if __name__ == "__main__":
    sys.exit(main())
