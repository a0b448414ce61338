"""tools/cdl.py: the CDL view written from the hand-written netlists."""
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
CDL = ROOT / "tools" / "cdl.py"


def run(tmp_path, *netlists):
    out = tmp_path / "out.cdl"
    r = subprocess.run([sys.executable, str(CDL), "--out", str(out), *map(str, netlists)],
                       capture_output=True, text=True)
    return r, out


def write_cell(tmp_path, name, spice, toml):
    d = tmp_path / name
    d.mkdir()
    (d / f"{name}.spice").write_text(spice)
    if toml is not None:
        (d / "cell.toml").write_text(toml)
    return d / f"{name}.spice"


def test_inverter_in_kit_form(tmp_path):
    r, out = run(tmp_path, ROOT / "cells/bx_inv_x1/bx_inv_x1.spice")
    assert r.returncode == 0, r.stderr
    text = out.read_text()
    assert ".SUBCKT bx_inv_x1 A Y VDD VSS" in text
    assert "*.PININFO A:I Y:O VDD:B VSS:B" in text
    assert "MN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1" in text
    assert "MP Y A VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1" in text
    assert "XMN" not in text


def test_same_input_same_file(tmp_path):
    cells = [ROOT / f"cells/{c}/{c}.spice" for c in ("bx_inv_x1", "bx_tie_x1", "bx_tap")]
    r1, out = run(tmp_path, *cells)
    first = out.read_bytes()
    r2, out = run(tmp_path, *cells)
    assert r1.returncode == r2.returncode == 0
    assert out.read_bytes() == first


def test_continuation_diode_and_subcircuit_call(tmp_path):
    spice = (".subckt c1 A VDD VSS\nXD1 VSS A dantenna\n+ w=0.78u l=0.78u\n"
             "X2 A VDD VSS bx_tap_core\n.ends c1\n")
    n = write_cell(tmp_path, "c1", spice, 'inputs = ["A"]\noutputs = {}\n')
    r, out = run(tmp_path, n)
    assert r.returncode == 0, r.stderr
    text = out.read_text()
    assert "D1 VSS A dantenna w=0.78u l=0.78u" in text
    assert "X2 A VDD VSS / bx_tap_core" in text


def test_missing_cell_toml_fails_and_writes_nothing(tmp_path):
    n = write_cell(tmp_path, "c2", ".subckt c2 A\n.ends c2\n", None)
    r, out = run(tmp_path, n)
    assert r.returncode == 1
    assert "cell.toml" in r.stderr
    assert not out.exists()


def test_pin_that_is_no_port_fails(tmp_path):
    n = write_cell(tmp_path, "c3", ".subckt c3 A VDD VSS\n.ends c3\n",
                   'inputs = ["B"]\noutputs = {}\n')
    r, _ = run(tmp_path, n)
    assert r.returncode == 1
    assert "pin B is no port" in r.stderr
