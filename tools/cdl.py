#!/usr/bin/env python3
"""Write the library's CDL from the hand-written cell netlists (architecture section 1, S-12).

Each cells/<cell>/<cell>.spice holds one .subckt in ngspice form, where the kit's devices are
subcircuit calls (XMN ... sg13_lv_nmos w=.. l=.. ng=..). CDL names them as the kit's own CDL
does: MOS devices with M, diodes with D, and a *.PININFO line with pin directions taken from
cells/<cell>/cell.toml (inputs I, outputs O, the rest B). Port order is the netlist's.
The output holds no date, so the same netlists give the same file (DR-13).
"""
import argparse
import pathlib
import sys
import tomllib

DEVICE_PREFIX = {
    "sg13_lv_nmos": "M",
    "sg13_lv_pmos": "M",
    "sg13_hv_nmos": "M",
    "sg13_hv_pmos": "M",
    "dantenna": "D",
    "dpantenna": "D",
}


class CdlError(Exception):
    pass


def logical_lines(text):
    """Lines with '+' continuations joined, comments and blanks dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise CdlError("continuation line before any statement")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def convert_element(line, where):
    words = line.split()
    if words[0][0].upper() != "X":
        return line                       # R, C and the like are the same in CDL
    plain = [w for w in words[1:] if "=" not in w]
    params = [w for w in words[1:] if "=" in w]
    if len(plain) < 2:
        raise CdlError(f"{where}: instance {words[0]} has no model")
    nodes, model = plain[:-1], plain[-1]
    prefix = DEVICE_PREFIX.get(model)
    if prefix is None:                    # a call of another subcircuit
        return " ".join([words[0], *nodes, "/", model, *params])
    name = words[0][1:]
    if not name.upper().startswith(prefix):
        name = prefix + name
    return " ".join([name, *nodes, model, *params])


def cell_cdl(netlist_path):
    netlist_path = pathlib.Path(netlist_path)
    cell = netlist_path.stem
    toml_path = netlist_path.with_name("cell.toml")
    if not toml_path.is_file():
        raise CdlError(f"{toml_path}: missing (pin directions come from it)")
    with open(toml_path, "rb") as f:
        info = tomllib.load(f)
    inputs = list(info.get("inputs", []))
    outputs = list(info.get("outputs", {}))

    lines = logical_lines(netlist_path.read_text())
    heads = [i for i, l in enumerate(lines) if l.lower().startswith(".subckt")]
    if len(heads) != 1:
        raise CdlError(f"{netlist_path}: {len(heads)} .subckt statements, one expected")
    head = lines[heads[0]].split()
    if len(head) < 2 or head[1] != cell:
        raise CdlError(f"{netlist_path}: .subckt name is not {cell}")
    ports = head[2:]
    for pin in inputs + outputs:
        if pin not in ports:
            raise CdlError(f"{toml_path}: pin {pin} is no port of {cell}")
    ends = [i for i, l in enumerate(lines) if l.lower().startswith(".ends")]
    if not ends or ends[0] < heads[0]:
        raise CdlError(f"{netlist_path}: no .ends")

    def direction(p):
        return "I" if p in inputs else "O" if p in outputs else "B"

    ordered = ([p for p in ports if p in inputs] + [p for p in ports if p in outputs]
               + [p for p in ports if p not in inputs and p not in outputs])
    out = [
        "*" * 72,
        "* Library Name: bx336",
        f"* Cell Name:    {cell}",
        f"* From:         {netlist_path.as_posix()}",
        "*" * 72,
        "",
        " ".join([".SUBCKT", cell, *ports]),
        "*.PININFO " + " ".join(f"{p}:{direction(p)}" for p in ordered),
    ]
    for line in lines[heads[0] + 1:ends[0]]:
        if line.startswith("."):
            raise CdlError(f"{netlist_path}: '{line.split()[0]}' inside the cell")
        out.append(convert_element(line, netlist_path))
    out += [".ENDS", ""]
    return "\n".join(out)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", required=True)
    ap.add_argument("netlists", nargs="+")
    args = ap.parse_args(argv)
    try:
        text = "\n".join(cell_cdl(n) for n in args.netlists)
    except (CdlError, OSError, tomllib.TOMLDecodeError) as e:
        print(f"cdl: {e}", file=sys.stderr)
        return 1
    header = "* bx336 cell library, CDL. Written by tools/cdl.py from cells/*/*.spice; do not edit.\n\n"
    pathlib.Path(args.out).write_text(header + text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
