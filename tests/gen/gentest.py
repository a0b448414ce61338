"""Running bxgen and the KLayout checks for the generator's tests. Every run writes into the
test's tmp_path, never into build/; KLayout scripts run in the `klayout` executable (-b -r)."""
import json
import os
import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[2]
HERE = pathlib.Path(__file__).resolve().parent
CASES = ROOT / "tests" / "cases" / "gen"
BXGEN = pathlib.Path(os.environ.get("BXGEN", ROOT / "build" / "gen-build" / "bxgen"))
TEMPLATE = ROOT / "template" / "bx336.toml"
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = "ihp-sg13g2"
KLAYOUT = os.environ.get("KLAYOUT", "klayout")

# The cells of the library and their extra bxgen arguments (as the Makefile's BXGEN_ARGS_<cell>).
CELL_ARGS = {"bx_inv_x1": [], "bx_tie_x1": [], "bx_tap": ["--primitive", "tap"]}


def cell_netlist(cell):
    return ROOT / "cells" / cell / f"{cell}.spice"


class Run:
    """One bxgen run: the process and the three files it was asked to write."""

    def __init__(self, proc, out):
        self.proc = proc
        self.rc = proc.returncode
        self.stdout = proc.stdout
        self.stderr = proc.stderr
        self.gds = out / "cell.gds"
        self.lef = out / "cell.lef"
        self.report = out / "cell.json"

    def outputs(self):
        return [p for p in (self.gds, self.lef, self.report) if p.exists()]

    def report_json(self):
        return json.loads(self.report.read_text())

    def __repr__(self):
        return f"bxgen exit {self.rc}\nstdout: {self.stdout}\nstderr: {self.stderr}"


def run_bxgen(out, netlist, *args, template=TEMPLATE, pdk_root=PDK_ROOT):
    """Runs bxgen on one netlist, writing cell.gds, cell.lef and cell.json into `out`."""
    assert BXGEN.is_file(), f"{BXGEN} not built: run `make gen`"
    out = pathlib.Path(out)
    out.mkdir(parents=True, exist_ok=True)
    cmd = [str(BXGEN), "--kit", KIT, "--template", str(template), "--cell", str(netlist),
           "--gds", str(out / "cell.gds"), "--lef", str(out / "cell.lef"),
           "--report", str(out / "cell.json"), "--pdk-root", str(pdk_root), *map(str, args)]
    env = dict(os.environ, PDK_ROOT=str(pdk_root))
    proc = subprocess.run(cmd, capture_output=True, text=True, env=env, cwd=ROOT)
    return Run(proc, out)


def assert_fails_cleanly(run, *words):
    """A failed run: exit 1, one `bxgen: ...` message naming each of `words`, no file written."""
    assert run.rc == 1, run
    msg = run.stderr.strip()
    assert msg.startswith("bxgen: "), run
    for w in words:
        assert w in msg, f"{w!r} not in the message: {msg}"
    assert run.outputs() == [], f"files written by a failed run: {run.outputs()}"
    return msg


def klayout_script(script, **variables):
    """Runs a KLayout Python script in batch mode; -rd passes each variable."""
    cmd = [KLAYOUT, "-b", "-r", str(script)]
    for k, v in variables.items():
        cmd += ["-rd", f"{k}={v}"]
    return subprocess.run(cmd, capture_output=True, text=True, cwd=ROOT)
