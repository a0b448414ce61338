"""Shared by the characteriser's tests: run char/characterise.py on a netlist (with the real
ngspice or a stand-in), and run a second-simulation deck from tests/cases/ beside it."""

import json
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "char"))
import bxchar as bc  # noqa: E402

# Stand-ins for ngspice: each must make the measurement fail.
FAKES = {
    # prints every measure it is asked for, but with a garbled number
    "garbled": "sed -n 's/^\\.meas tran \\([a-z0-9_]*\\) .*/\\1 = 1.2.3e-9/p' \"$2\"\n",
    # prints nothing and succeeds
    "silent": "true\n",
    # crashes
    "crash": "echo 'Segmentation fault' >&2; exit 139\n",
}


def characterise(cell, netlist, corner, out, *extra):
    """characterise.py on one cell and corner into out; returns the finished process."""
    return subprocess.run([sys.executable, str(ROOT / "char/characterise.py"), cell, "--corner", corner,
                           "--netlist", str(netlist), "--out", str(out), *extra],
                          capture_output=True, text=True)


def characterise_json(cell, netlist, corner, tmp):
    """characterise.py, which must succeed; returns its JSON."""
    out = tmp / "char" / cell / f"{corner}.json"
    p = characterise(cell, netlist, corner, out)
    if p.returncode != 0:
        raise RuntimeError(f"characterise failed: {p.stderr}")
    return json.loads(out.read_text())


def with_fake_ngspice(script, cell, netlist, corner):
    """characterise.py with a stand-in ngspice: (exit code, stderr, whether a JSON was written)."""
    with tempfile.TemporaryDirectory() as tmp:
        fake = Path(tmp) / "ngspice"
        fake.write_text("#!/bin/sh\n" + script)
        fake.chmod(0o755)
        out = Path(tmp) / "char" / cell / f"{corner}.json"
        p = characterise(cell, netlist, corner, out, "--jobs", "2", "--ngspice", str(fake))
        return p.returncode, p.stderr, out.exists()


def check_bench(run, deck, cell, netlist, corner, params, names):
    """The second-simulation deck tests/cases/DECK in folder run, with the cell's netlist, the
    corner's models and params (the .param line's body); returns its measures."""
    run.mkdir()
    shutil.copy(ROOT / "tests" / "cases" / deck, run)
    shutil.copy(netlist, run / f"{cell}.spice")
    (run / "corner.sp").write_text("\n".join(bc.model_lines(corner)) + "\n")
    (run / "params.sp").write_text(f".param {params}\n")
    shutil.copy(bc.kit_root() / "libs.tech/ngspice/.spiceinit", run)
    p = subprocess.run(["ngspice", "-b", deck], cwd=run, text=True,
                       capture_output=True, env=dict(os.environ, PDK="ihp-sg13g2"))
    if p.returncode != 0:
        raise RuntimeError(f"check bench: ngspice exited {p.returncode}: {p.stderr}")
    return bc.parse_measures(p.stdout, names)
