"""tools/check_specify.py: each Verilog specify delay is the Liberty entry it claims to be.
A delay just past the tolerance fails, one just inside passes; a wrong claimed entry, a missing
path and a garbled number fail."""

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
TOOL = ROOT / "tools" / "check_specify.py"
sys.path.insert(0, str(TOOL.parent))
import check_specify as cs  # noqa: E402
import datasheet as ds  # noqa: E402

ROWS = ["0.1, 0.2, 0.3", "0.4, 0.5, 0.6", "0.7, 0.8, 0.9"]
FALLS = ["1.1, 1.2, 1.3", "1.4, 1.5, 1.6", "1.7, 1.8, 1.9"]


def table(kind, rows):
    vals = ", ".join(f'"{r}"' for r in rows)
    return f"{kind} (d3) {{ values ({vals}); }}"


LIB = f"""library (t) {{
  time_unit : "1ns"; voltage_unit : "1V"; leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
  lu_table_template (d3) {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.16, 1.1");
    index_2 ("0.001, 0.012, 0.1");
  }}
  cell (c2) {{
    pin (Q) {{
      timing () {{ related_pin : "A"; when : "B"; {table("cell_rise", ROWS)} }}
      timing () {{ related_pin : "A"; when : "!B"; {table("cell_fall", FALLS)} }}
    }}
  }}
}}
"""

MODEL = """// index_1[1] = 0.16 ns input slew and index_2[1] = 0.012 pF load.
module c2 (A, B, Q);
  specify
    (A => Q) = ({rise}, {fall});  // rise: cell_rise when "B"; fall: cell_fall when "!B"
  endspecify
endmodule
"""


@pytest.fixture(scope="module")
def lib():
    return ds.parse_liberty(LIB, "t.lib")


def model(rise=0.5, fall=1.5):
    return MODEL.format(rise=rise, fall=fall)


def test_exact(lib):
    assert cs.check(model(), lib) == []


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_tolerance_edges(lib, edge):
    tol = cs.TOLERANCE_NS
    base = {"rise": 0.5, "fall": 1.5}
    inside = cs.check(model(**{**base, edge: base[edge] + 0.9 * tol}), lib)
    past = cs.check(model(**{**base, edge: base[edge] + 1.1 * tol}), lib)
    assert inside == []
    assert len(past) == 1 and f"cell_{edge}" in past[0]


def test_swapped_edges(lib):
    assert len(cs.check(model(rise=1.5, fall=0.5), lib)) == 2


def test_other_entry(lib):
    """0.4 is entry [1][0]: a delay from the wrong load column fails."""
    assert cs.check(model(rise=0.4), lib)


def test_claimed_entry_not_the_tables(lib):
    text = model().replace("index_2[1] = 0.012", "index_2[1] = 0.035")
    problems = cs.check(text, lib)
    assert len(problems) == 2 and all("claims" in p for p in problems)


def test_wrong_when(lib):
    text = model().replace('cell_rise when "B"', 'cell_rise when "!B"')
    (p,) = cs.check(text, lib)
    assert "0 timing groups" in p


def test_missing_path(lib):
    text = model().replace("(A => Q)", "(B => Q)")
    problems = cs.check(text, lib)
    assert any("no specify path" in p for p in problems)


def test_garbled(lib):
    with pytest.raises(cs.CheckError, match="no number"):
        cs.check(model(rise="0.5.1"), lib)
    with pytest.raises(cs.CheckError, match="names no table entry"):
        cs.check(model().split("\n", 1)[1], lib)


def test_cli(tmp_path):
    (tmp_path / "t.lib").write_text(LIB)
    (tmp_path / "good.v").write_text(model())
    (tmp_path / "bad.v").write_text(model(rise=0.5 + 1.1 * cs.TOLERANCE_NS))

    def run(v):
        return subprocess.run([sys.executable, str(TOOL), "--lib", str(tmp_path / "t.lib"),
                               str(tmp_path / v)], capture_output=True, text=True)

    assert run("good.v").returncode == 0
    bad = run("bad.v")
    assert bad.returncode == 1 and "allowed 0.1 ps" in bad.stdout
    assert run("missing.v").returncode == 1
