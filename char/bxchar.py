"""What every bx336 characterisation deck shares.

A figure that ngspice did not give is never replaced by a number. Every reader here raises
CharError instead, and the caller writes no view.
"""

import itertools
import math
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Architecture section 2. Names match the kit's own Liberty files.
CORNERS = {
    "typ_1p20V_25C": {"models": "mos_tt", "process": "tt", "vdd": 1.20, "temp": 25.0},
    "slow_1p08V_125C": {"models": "mos_ss", "process": "ss", "vdd": 1.08, "temp": 125.0},
}

# Index of every table, 5 x 5, for x1 cells. The kit's sg13g2_inv_1 spans 0.0186..2.5 ns and
# 0.001..0.3 pF; a bx336 x1 output drives at most a few gates and a short wire, so the loads
# stop at 0.1 pF and the slews at 1.1 ns (about what an x1 output makes at 0.1 pF, slow corner).
SLEWS_NS = [0.02, 0.06, 0.16, 0.42, 1.1]
LOADS_PF = [0.001, 0.004, 0.012, 0.035, 0.1]
MID = 2  # the grid point for the side-state search, pin capacitance and the Verilog delays

# Thresholds (the kit's): delay at 50 %, slew 20-80 %; a straight ramp lasts slew / 0.6.
SLEW_LO, SLEW_HI = 0.2, 0.8
RAMP_PER_SLEW = 1.0 / (SLEW_HI - SLEW_LO)
TMAX_PS = 1  # maximum time step

SUPPLIES = ("VDD", "VSS")


class CharError(Exception):
    """A measurement that could not be made; never replaced by a number."""


def fmt(x):
    """Fixed formatting of every number written to a view: 6 significant digits."""
    if not math.isfinite(x):
        raise CharError(f"non-finite value {x!r} reached a view")
    s = f"{x:.6g}"
    return "0" if s in ("-0", "0") else s


# cell.toml

def load_cell(name, cells_dir=None):
    path = Path(cells_dir or ROOT / "cells") / name / "cell.toml"
    if not path.is_file():
        raise CharError(f"{path}: no such file")
    with open(path, "rb") as f:
        cell = tomllib.load(f)
    for key in ("name", "kind", "ports", "inputs", "outputs"):
        if key not in cell:
            raise CharError(f"{path}: key '{key}' missing")
    if cell["name"] != name:
        raise CharError(f"{path}: name '{cell['name']}' is not the folder's '{name}'")
    if cell["kind"] not in KINDS:
        raise CharError(f"{path}: kind '{cell['kind']}' is not one of {', '.join(KINDS)}")
    signals = list(cell["inputs"]) + list(cell["outputs"])
    if sorted(signals + list(SUPPLIES)) != sorted(cell["ports"]):
        raise CharError(f"{path}: ports {cell['ports']} are not inputs + outputs + VDD VSS")
    if cell["kind"] == "sequential":
        cell["statetable"] = read_statetable(cell.get("statetable"), cell["inputs"], path)
    elif "statetable" in cell:
        raise CharError(f"{path}: a statetable belongs to kind 'sequential' only")
    return cell


# statetable (kind "sequential")
# cell.toml:
#   [statetable]
#   inputs = ["A", "B"]          # the Liberty statetable's input list, in its order
#   node = "IQ"                  # the internal node; outputs' functions name it
#   table = ["L L : - : L", "H H : - : H", "L H : - : N", "H L : - : N"]
# A row is 'inputs : current : next'; inputs L H -, current L H -, next L H N (N: hold).
# Every input vector and current state must match exactly one row.

KINDS = ("comb", "tie", "physical", "sequential")
_LEVEL = {"L": 0, "H": 1}


def read_statetable(st, inputs, where):
    if not isinstance(st, dict):
        raise CharError(f"{where}: kind 'sequential' needs a [statetable]")
    for key in ("inputs", "node", "table"):
        if key not in st:
            raise CharError(f"{where}: statetable key '{key}' missing")
    if sorted(st["inputs"]) != sorted(inputs):
        raise CharError(f"{where}: statetable inputs {st['inputs']} are not the cell's {inputs}")
    node = st["node"]
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", node) or node in inputs:
        raise CharError(f"{where}: statetable node '{node}' is no fresh name")
    rows = []
    for text in st["table"]:
        parts = [p.split() for p in text.split(":")]
        if (len(parts) != 3 or len(parts[0]) != len(st["inputs"]) or len(parts[1]) != 1
                or len(parts[2]) != 1 or any(v not in "LH-" for v in parts[0] + parts[1])
                or parts[2][0] not in "LHN"):
            raise CharError(f"{where}: statetable row '{text}' is not 'in.. : L|H|- : L|H|N'")
        rows.append((parts[0], parts[1][0], parts[2][0]))
    table = {"inputs": list(st["inputs"]), "node": node, "rows": rows,
             "text": [" ".join(r[0]) + f" : {r[1]} : {r[2]}" for r in rows]}
    for bits in itertools.product((0, 1), repeat=len(inputs)):
        env = dict(zip(st["inputs"], bits))
        for cur in (0, 1):
            next_state(table, env, cur)  # every vector and state matched exactly once
    return table


def next_state(table, env, cur):
    """The state that the statetable gives for input levels env (pin -> 0/1) and state cur."""
    hits = []
    for ins, now, nxt in table["rows"]:
        if all(v == "-" or _LEVEL[v] == env[p] for p, v in zip(table["inputs"], ins)) \
                and (now == "-" or _LEVEL[now] == cur):
            hits.append(cur if nxt == "N" else _LEVEL[nxt])
    if len(hits) != 1:
        raise CharError(f"statetable: {len(hits)} rows match "
                        f"{when_string(env) or 'no inputs'} with {table['node']}={cur}")
    return hits[0]


def stable_states(table, env):
    """States that input levels env hold."""
    return [s for s in (0, 1) if next_state(table, env, s) == s]


def signal_ports(cell):
    return [p for p in cell["ports"] if p not in SUPPLIES]


# Liberty function strings
# Grammar as OpenSTA reads it: '|' '+' lowest, then '&' '*' and juxtaposition, then '^',
# then prefix '!' and postfix "'"; constants 0 and 1.

_TOKEN = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_\[\]]*|[01]|[!'&*|+^()])")


def _tokens(text):
    pos, out = 0, []
    text = text.strip()
    while pos < len(text):
        m = _TOKEN.match(text, pos)
        if not m:
            raise CharError(f"function '{text}': cannot read at '{text[pos:]}'")
        out.append(m.group(1))
        pos = m.end()
        while pos < len(text) and text[pos].isspace():
            pos += 1
    return out


def parse_function(text):
    """Returns a tree: ('const', b) | ('pin', name) | ('not', t) | (op, a, b), op in and/or/xor."""
    toks = _tokens(text)
    i = 0

    def peek():
        return toks[i] if i < len(toks) else None

    def take():
        nonlocal i
        if i >= len(toks):
            raise CharError(f"function '{text}': ends too early")
        i += 1
        return toks[i - 1]

    def primary():
        t = take()
        if t == "!":
            node = ("not", primary())
        elif t == "(":
            node = expr_or()
            if take() != ")":
                raise CharError(f"function '{text}': ')' missing")
        elif t in ("0", "1"):
            node = ("const", t == "1")
        elif t is not None and (t[0].isalpha() or t[0] == "_"):
            node = ("pin", t)
        else:
            raise CharError(f"function '{text}': unexpected '{t}'")
        while peek() == "'":
            take()
            node = ("not", node)
        return node

    def expr_xor():
        node = primary()
        while peek() == "^":
            take()
            node = ("xor", node, primary())
        return node

    def expr_and():
        node = expr_xor()
        while peek() in ("&", "*") or (peek() is not None and peek() not in ("|", "+", ")")):
            if peek() in ("&", "*"):
                take()
            node = ("and", node, expr_xor())
        return node

    def expr_or():
        node = expr_and()
        while peek() in ("|", "+"):
            take()
            node = ("or", node, expr_and())
        return node

    tree = expr_or()
    if i != len(toks):
        raise CharError(f"function '{text}': trailing '{' '.join(toks[i:])}'")
    return tree


def evaluate(tree, env):
    op = tree[0]
    if op == "const":
        return tree[1]
    if op == "pin":
        if tree[1] not in env:
            raise CharError(f"function names pin '{tree[1]}', which is no input")
        return bool(env[tree[1]])
    if op == "not":
        return not evaluate(tree[1], env)
    a, b = evaluate(tree[1], env), evaluate(tree[2], env)
    return {"and": a and b, "or": a or b, "xor": a != b}[op]


def verilog_expr(tree):
    op = tree[0]
    if op == "const":
        return "1'b1" if tree[1] else "1'b0"
    if op == "pin":
        return tree[1]
    if op == "not":
        return f"~{verilog_expr(tree[1])}"
    sym = {"and": "&", "or": "|", "xor": "^"}[op]
    return f"({verilog_expr(tree[1])} {sym} {verilog_expr(tree[2])})"


def when_string(state):
    """Liberty 'when' of an input state, pins in the given order: {'A': 1, 'B': 0} -> 'A&!B'."""
    return "&".join(p if v else f"!{p}" for p, v in state.items())


# the netlist

def subckt_ports(netlist, name):
    """Port order of .subckt NAME in a SPICE file (continuation lines joined)."""
    text = Path(netlist).read_text()
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        f = line.split()
        if len(f) >= 2 and f[0].lower() == ".subckt" and f[1] == name:
            return [p for p in f[2:] if "=" not in p]
    raise CharError(f"{netlist}: no .subckt {name}")


# ngspice

def kit_root():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CharError("PDK_ROOT is not set")
    kit = Path(pdk_root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise CharError(f"{kit}: no such folder")
    return kit


def model_lines(corner):
    c = CORNERS[corner]
    lib = kit_root() / "libs.tech/ngspice/models/cornerMOSlv.lib"
    if not lib.is_file():
        raise CharError(f"{lib}: no such file")
    return [f".lib {lib} {c['models']}", f".temp {c['temp']:g}"]


# In batch mode (-b) the .control block runs first and the dot analyses after it, once; a
# 'run' here would simulate twice.
CONTROL = [".control", "set num_threads=1", ".endc", ".end"]

_MEAS = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)", re.I)


def parse_measures(log_text, names):
    """Reads 'name = value' lines that ngspice printed. Every name must be there exactly once
    with a finite number; anything else is a CharError that names what is missing."""
    found = {}
    for line in log_text.splitlines():
        m = _MEAS.match(line)
        if not m:
            continue
        key = m.group(1).lower()
        if key not in names:
            continue
        try:
            value = float(m.group(2))
        except ValueError:
            raise CharError(f"measure '{key}': '{m.group(2)}' is no number") from None
        if not math.isfinite(value):
            raise CharError(f"measure '{key}': {value}")
        if key in found:
            raise CharError(f"measure '{key}' printed twice")
        found[key] = value
    missing = [n for n in names if n not in found]
    if missing:
        failed = [l.strip() for l in log_text.splitlines() if "failed" in l or "Error" in l]
        detail = ("; ngspice said: " + " | ".join(failed[:4])) if failed else ""
        raise CharError(f"{len(missing)} of {len(names)} measures missing, first "
                        f"'{missing[0]}'{detail}")
    return found


def source_power(measures, sources):
    """Power (W) that each source delivers, port -> W. sources: (port, measure, volts), the
    measure being the source's mean current. ngspice gives a voltage source's current as the
    current into its positive terminal, so a source that delivers power reads negative."""
    power = {}
    for port, name, volts in sources:
        if name not in measures:
            raise CharError(f"measure '{name}' of the {port} source missing")
        power[port] = -volts * measures[name]
    return power


def run_deck(run_dir, deck_lines, names, ngspice="ngspice"):
    """Writes deck.sp and the kit's .spiceinit into run_dir, runs one single-threaded ngspice
    and returns the named measures (lower-case keys)."""
    run_dir = Path(run_dir)
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    shutil.copy(kit_root() / "libs.tech/ngspice/.spiceinit", run_dir / ".spiceinit")
    (run_dir / "deck.sp").write_text("\n".join(deck_lines) + "\n")
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    with open(run_dir / "deck.log", "w") as log:
        rc = subprocess.run([ngspice, "-b", "deck.sp"], cwd=run_dir, stdout=log,
                            stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=env).returncode
    text = (run_dir / "deck.log").read_text(errors="replace")
    if rc != 0:
        raise CharError(f"{run_dir}/deck.sp: ngspice exited {rc}")
    try:
        return parse_measures(text, [n.lower() for n in names])
    except CharError as e:
        raise CharError(f"{run_dir}/deck.sp: {e}") from None
