"""bxgen refuses bad inputs (kit and rule files, template, netlist) with a message naming the
fault, and writes no file (architecture section 5: nothing is written unless every stage
succeeded)."""
import json
import os
import re
import subprocess

import pytest

from gentest import (BXGEN, CASES, KIT, PDK_ROOT, ROOT, TEMPLATE, assert_fails_cleanly, cell_netlist,
                      run_bxgen)

INV = cell_netlist("bx_inv_x1")
TECH = f"{KIT}/libs.tech/klayout/tech"
RULE_JSON = f"{TECH}/drc/rule_decks/sg13g2_tech_default.json"
LAYERS_DRC = f"{TECH}/drc/rule_decks/layers_def.drc"


def kit_copy(tmp_path, replace):
    """A PDK_ROOT holding the kit as symlinks to the real one, except the files in `replace`
    (path below PDK_ROOT -> text, or None to leave the file out)."""
    root = tmp_path / "pdk"

    def mirror(src, dst, rel):
        dst.mkdir(parents=True)
        for entry in sorted(src.iterdir()):
            r = f"{rel}/{entry.name}" if rel else entry.name
            if r in replace:
                if replace[r] is not None:
                    (dst / entry.name).write_text(replace[r])
            elif any(k.startswith(r + "/") for k in replace):
                mirror(entry, dst / entry.name, r)
            else:
                os.symlink(entry, dst / entry.name)

    mirror(PDK_ROOT / KIT, root / KIT, KIT)
    return root


def rules():
    return json.loads((PDK_ROOT / RULE_JSON).read_text())


# --- kit and rule files -------------------------------------------------------------------------
def test_real_kit_through_a_symlinked_copy_passes(tmp_path):
    # The copy itself is sound: only the replaced file makes a run fail.
    text = (PDK_ROOT / RULE_JSON).read_text()
    r = run_bxgen(tmp_path / "out", INV, pdk_root=kit_copy(tmp_path, {RULE_JSON: text}))
    assert r.rc == 0, r


def test_unknown_kit(tmp_path):
    r = run_bxgen(tmp_path, INV, "--kit", "nokit")
    assert_fails_cleanly(r, "nokit", "rules")


def test_no_kit(tmp_path):
    out = tmp_path / "out"
    out.mkdir()
    p = subprocess.run([str(BXGEN), "--template", str(TEMPLATE), "--cell", str(INV), "--gds", str(out / "cell.gds"),
                        "--lef", str(out / "cell.lef"), "--report", str(out / "cell.json")],
                       capture_output=True, text=True, cwd=ROOT, env=dict(os.environ, PDK_ROOT=str(PDK_ROOT)))
    assert p.returncode == 1 and "no kit given" in p.stderr, p.stderr
    assert list(out.iterdir()) == []


def test_deck_without_m2_c1(tmp_path):
    deck = PDK_ROOT / TECH / "drc/rule_decks/sg13g2_maximal.drc"
    text = "\n".join(l for l in deck.read_text().splitlines() if 'output("M2.c1"' not in l)
    r = run_bxgen(tmp_path / "out", INV, pdk_root=kit_copy(tmp_path, {f"{TECH}/drc/rule_decks/sg13g2_maximal.drc": text}))
    assert_fails_cleanly(r, "M2.c1")


def test_garbled_rule_file(tmp_path):
    text = (PDK_ROOT / RULE_JSON).read_text()
    garbled = text[: len(text) // 2]
    r = run_bxgen(tmp_path / "out", INV, pdk_root=kit_copy(tmp_path, {RULE_JSON: garbled}))
    assert_fails_cleanly(r, "garbled rule file")


def test_rule_file_without_drc_rules(tmp_path):
    r = run_bxgen(tmp_path / "out", INV, pdk_root=kit_copy(tmp_path, {RULE_JSON: '{"rules": {}}'}))
    assert_fails_cleanly(r, "drc_rules")


@pytest.mark.parametrize("rule", ["M1_b", "Cnt_a", "grid"])
def test_rule_missing(tmp_path, rule):
    d = rules()
    del d["drc_rules"][rule]
    r = run_bxgen(tmp_path / "out", INV, pdk_root=kit_copy(tmp_path, {RULE_JSON: json.dumps(d)}))
    assert_fails_cleanly(r, f"rule {rule} is missing")


@pytest.mark.parametrize("rule", ["M1_b", "V1_a"])
def test_rule_is_a_string(tmp_path, rule):
    d = rules()
    d["drc_rules"][rule] = str(d["drc_rules"][rule])
    r = run_bxgen(tmp_path / "out", INV, pdk_root=kit_copy(tmp_path, {RULE_JSON: json.dumps(d)}))
    assert_fails_cleanly(r, f"rule {rule} is not a number")


def test_layer_file_missing(tmp_path):
    r = run_bxgen(tmp_path / "out", INV, pdk_root=kit_copy(tmp_path, {LAYERS_DRC: None}))
    assert_fails_cleanly(r, "cannot read", "layers_def.drc")


def test_layer_missing_from_layer_file(tmp_path):
    text = (PDK_ROOT / LAYERS_DRC).read_text()
    cut, n = re.subn(r"^\s*gatpoly_drw\s*=.*$", "", text, flags=re.M)
    assert n == 1
    r = run_bxgen(tmp_path / "out", INV, pdk_root=kit_copy(tmp_path, {LAYERS_DRC: cut}))
    assert_fails_cleanly(r, "GatPoly", "gatpoly_drw")


def test_layer_properties_missing(tmp_path):
    r = run_bxgen(tmp_path / "out", INV, pdk_root=kit_copy(tmp_path, {f"{TECH}/sg13g2.lyp": None}))
    assert_fails_cleanly(r, "cannot read", "sg13g2.lyp")


# --- template (design review DR-3: the rail limit) ------------------------------------------------
def template_with(tmp_path, old, new):
    text = TEMPLATE.read_text()
    assert text.count(old) == 1, old
    p = tmp_path / "bx336.toml"
    p.write_text(text.replace(old, new))
    return p


RAIL = "width_um = 0.26 }"


def test_rail_at_the_limit_passes(tmp_path):
    # 0.27 um: the Via1 pad on track 1 (V1_a + 2 V1_c) is M1_b from the rail's edge.
    t = template_with(tmp_path, RAIL, "width_um = 0.27 }")
    r = run_bxgen(tmp_path / "out", INV, template=t)
    assert r.rc == 0, r


def test_rail_past_the_limit_fails(tmp_path):
    t = template_with(tmp_path, RAIL, "width_um = 0.275 }")
    r = run_bxgen(tmp_path / "out", INV, template=t)
    assert_fails_cleanly(r, "template check", "rail width 275 nm", "M1_b", "at most 270 nm")


def test_rail_limit_site_lef_writes_nothing(tmp_path):
    # --site-lef alone stops at the template check too.
    t = template_with(tmp_path, RAIL, "width_um = 0.275 }")
    site = tmp_path / "site.lef"
    p = subprocess.run([str(BXGEN), "--kit", KIT, "--template", str(t), "--site-lef", str(site)],
                       capture_output=True, text=True, cwd=ROOT, env=dict(os.environ, PDK_ROOT=str(PDK_ROOT)))
    assert p.returncode == 1 and "rail width" in p.stderr, p.stderr
    assert not site.exists()


@pytest.mark.parametrize("line,key", [
    ("psd_top_y_um = 3.39", "psd_top_y_um"),
    ("nwell_edge_y_um = 1.68", "nwell_edge_y_um"),
])
def test_template_missing_key(tmp_path, line, key):
    t = template_with(tmp_path, line, "")
    r = run_bxgen(tmp_path / "out", INV, template=t)
    assert_fails_cleanly(r, f"missing key {key}")


def test_template_missing_inline_key(tmp_path):
    t = template_with(tmp_path, "rails = { layer = \"Metal1\", width_um = 0.26 }", "rails = { layer = \"Metal1\" }")
    r = run_bxgen(tmp_path / "out", INV, template=t)
    assert_fails_cleanly(r, "missing key rails.width_um")


# --- netlist ---------------------------------------------------------------------------------------
INV_TEXT = """.subckt bx_case A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XMP Y A VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1
.ends bx_case
"""


def netlist(tmp_path, text):
    p = tmp_path / "case.spice"
    p.write_text(text)
    return p


def test_netlist_inverter_text_passes(tmp_path):
    # The base the faulty netlists below are made from.
    r = run_bxgen(tmp_path / "out", netlist(tmp_path, INV_TEXT))
    assert r.rc == 0, r


def test_unknown_device_model(tmp_path):
    n = netlist(tmp_path, INV_TEXT.replace("sg13_lv_pmos", "sg13_hv_pmos"))
    assert_fails_cleanly(run_bxgen(tmp_path / "out", n), "unknown device sg13_hv_pmos", "XMP", "line 3")


def test_floating_gate(tmp_path):
    # The PMOS gate net `g` is no port and no drain or source.
    n = netlist(tmp_path, INV_TEXT.replace("XMP Y A VDD", "XMP Y g VDD"))
    assert_fails_cleanly(run_bxgen(tmp_path / "out", n), "floating gate", "net g", "XMP")


def test_duplicate_device_name(tmp_path):
    n = netlist(tmp_path, INV_TEXT.replace("XMP ", "XMN "))
    assert_fails_cleanly(run_bxgen(tmp_path / "out", n), "duplicate device name XMN", "line 3")


def test_duplicate_device_name_differs_in_case_only(tmp_path):
    # SPICE names are case-blind: xmn and XMN are one name.
    n = netlist(tmp_path, INV_TEXT.replace("XMP ", "xmn "))
    assert_fails_cleanly(run_bxgen(tmp_path / "out", n), "duplicate device name xmn")


def test_the_carry_case_reads(tmp_path):
    # The DR-6 cases are valid netlists: a run with no solver time fails in placement, not earlier.
    r = run_bxgen(tmp_path / "out", CASES / "ecdl_carry.spice", "--place-dtime", "0")
    assert_fails_cleanly(r, "place:")


# --- a failure after the first file is written ------------------------------------------------------
# bxgen stages the GDS, the LEF and the report; a failure in a later writer must leave none of
# the earlier files behind.
def test_lef_failure_writes_nothing(tmp_path):
    r = run_bxgen(tmp_path / "out", CASES / "tap_extra_port.spice", "--primitive", "tap")
    assert_fails_cleanly(r, "lef: port A has no Metal1")


def test_report_failure_writes_nothing(tmp_path):
    out = tmp_path / "out"
    out.mkdir()
    (out / "cell.json").mkdir()  # the report path is a folder: it cannot be written
    r = run_bxgen(out, INV)
    assert r.rc == 1 and "report: cannot write" in r.stderr, r
    assert not r.gds.exists() and not r.lef.exists(), "GDS or LEF written by a failed run"
