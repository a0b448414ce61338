"""The Liberty files written here hold one cell with one arc, its table in either order of the
template's variables; interpolation is checked on the kit's own typ file."""
import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
TOOL = ROOT / "tools" / "datasheet.py"
sys.path.insert(0, str(TOOL.parent))
import datasheet  # noqa: E402

CORNERS = ["typ_1p20V_25C", "slow_1p08V_125C"]
HEAD = """library (t) {
  time_unit : "1ns"; voltage_unit : "1V"; leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
  lu_table_template (d2x2) {
    variable_1 : %s;
    variable_2 : %s;
    index_1 ("%s");
    index_2 ("%s");
  }
"""
SLEW, LOAD = "input_net_transition", "total_output_net_capacitance"


def small_lib(var1, var2, idx1, idx2, rows, leak=""):
    """One cell, one arc, its cell_rise table written with the given template order."""
    vals = ", ".join(f'"{r}"' for r in rows)
    return (HEAD % (var1, var2, idx1, idx2) + "  cell (bx_inv_x1) {\n    area : 4.8384;\n"
            + leak + '    pin (Y) {\n      direction : "output";\n      timing () {\n'
            '        related_pin : "A";\n        cell_rise (d2x2) {\n'
            f"          values ({vals});\n        }}\n      }}\n    }}\n  }}\n}}\n")


GOOD = small_lib(SLEW, LOAD, "0.1, 0.2", "0.01, 0.02", ["1, 2", "3, 4"])


def run_tool(tmp_path, ours, kit):
    """Run the tool with our and the kit's Liberty texts (None: file missing) per corner."""
    dirs = {}
    for side, text in (("ours", ours), ("kit", kit)):
        d = tmp_path / side
        d.mkdir()
        for c in CORNERS:
            name = f"bx336_{c}.lib" if side == "ours" else f"sg13g2_stdcell_{c}.lib"
            if text is not None:
                (d / name).write_text(text)
        dirs[side] = d
    out = tmp_path / "pages"
    r = subprocess.run([sys.executable, str(TOOL), "--lib-dir", str(dirs["ours"]),
                        "--kit-lib-dir", str(dirs["kit"]), "--build", str(tmp_path / "build"),
                        "--out-dir", str(out), "--no-picture", "bx_inv_x1"],
                       capture_output=True, text=True, cwd=ROOT)
    return r, out


@pytest.mark.parametrize("ours, kit, says", [
    (None, GOOD, "bx336_typ_1p20V_25C.lib: missing"),
    ("", GOOD, "bx336_typ_1p20V_25C.lib:1: empty"),
    (GOOD[:-3], GOOD, "bx336_typ_1p20V_25C.lib:21: the file ends early"),  # cut short
    (GOOD.replace('"3, 4"', '"3"'), GOOD, "values are not 2 x 2"),     # a short row
    (GOOD.replace("area : 4.8384;", "area 4.8384;"), GOOD,
     "bx336_typ_1p20V_25C.lib:11: expected '(' or ':', found '4.8384'"),
    (GOOD + GOOD, GOOD, "holds library, library at its top"),
    (GOOD, GOOD.replace('"1, 2"', '"1, x2"'), "sg13g2_stdcell_typ_1p20V_25C.lib"),  # kit's
    (GOOD, None, "sg13g2_stdcell_typ_1p20V_25C.lib: missing"),
])
def test_bad_liberty_fails_and_writes_nothing(tmp_path, ours, kit, says):
    r, out = run_tool(tmp_path, ours, kit)
    assert r.returncode == 1, r.stdout + r.stderr
    assert says in r.stderr, r.stderr
    assert "datasheet: error:" in r.stderr and "Traceback" not in r.stderr
    assert not out.exists() or not any(out.iterdir())


def test_units_read_quoted_or_bare(tmp_path):
    path = tmp_path / "bare.lib"
    path.write_text(GOOD.replace('"1ns"', "1ns").replace('"1V"', "1V"))
    lib = datasheet.read_liberty(str(path))
    assert (lib.simple["time_unit"], lib.simple["voltage_unit"]) == ("1ns", "1V")


KIT_TYP = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"


def test_kit_value_between_grid_entries_matches_hand_calculation():
    lib = datasheet.read_liberty(str(KIT_TYP))
    cell = datasheet.lib_cell(lib, "sg13g2_inv_1")
    timing = cell.sub("pin", "Y")[0].sub("timing")[0]
    table = datasheet.read_table(lib, timing.sub("cell_rise")[0])
    value, note = datasheet.lookup(table, 0.16, 0.012)
    # Worked out here (bilinear interpolation), from sg13g2_inv_1 cell_rise in the kit's typ file:
    #   slew 0.0966: load 0.001 -> 0.0398334, load 0.0234 -> 0.127379
    #   slew 0.174:  load 0.001 -> 0.0494593, load 0.0234 -> 0.16103
    #   tl = (0.012 - 0.001) / (0.0234 - 0.001) = 0.4910714
    #   ts = (0.16 - 0.0966) / (0.174 - 0.0966) = 0.8191214
    #   at 0.0966: 0.0398334 + 0.4910714 * 0.0875456 = 0.0828245
    #   at 0.174:  0.0494593 + 0.4910714 * 0.1115707 = 0.1042485
    #   at 0.16:   0.0828245 + 0.8191214 * 0.0214240 = 0.1003734
    assert value == pytest.approx(0.1003734, abs=2e-7)
    assert note == "interpolated between slew 0.0966/0.174 ns, load 0.001/0.0234 pF"


@pytest.mark.parametrize("text", [
    GOOD,                                                                      # slew x load
    small_lib(LOAD, SLEW, "0.01, 0.02", "0.1, 0.2", ["1, 3", "2, 4"]),   # load x slew
])
def test_pick_follows_the_template_order(text):
    lib = datasheet.parse_liberty(text)
    g = lib.sub("cell")[0].sub("pin")[0].sub("timing")[0].sub("cell_rise")[0]
    table = datasheet.read_table(lib, g)
    assert datasheet.lookup(table, 0.1, 0.02) == (2.0, "picked")
    assert datasheet.lookup(table, 0.2, 0.01) == (3.0, "picked")
    assert datasheet.lookup(table, 0.15, 0.01)[0] == pytest.approx(2.0)
    with pytest.raises(datasheet.DatasheetError, match="outside"):
        datasheet.lookup(table, 0.3, 0.01)


@pytest.mark.parametrize("first, second", [("!A", "A"), ("A&!Y", "!A&Y")])
def test_leakage_state_follows_its_when(first, second):
    leak = (f'    leakage_power () {{ value : 11; when : "{first}"; }}\n'
            f'    leakage_power () {{ value : 22; when : "{second}"; }}\n')
    lib = datasheet.parse_liberty(small_lib(SLEW, LOAD, "0.1, 0.2", "0.01, 0.02",
                                            ["1, 2", "3, 4"], leak))
    rows = dict((lb, v) for lb, _, v, _ in datasheet.static_figures(lib.sub("cell")[0], ["A"]))
    assert rows["leakage, A=0"] == (11 if first.startswith("!") else 22)
    assert rows["leakage, A=1"] == (22 if first.startswith("!") else 11)
