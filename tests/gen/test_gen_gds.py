"""The GDS bxgen writes, read back by KLayout (tests/gen/gds_readback.py), against what the
generator says it drew: the LEF (Metal1 PIN and OBS, SIZE) and the report (placement)."""
import json
import re
import struct

import pytest

from gentest import CELL_ARGS, HERE, KIT, PDK_ROOT, klayout_script

# The kit's layers, by the names of its layers_def.drc (prBoundary from sg13g2.lyp).
LAYERS = {
    "Activ": "1/0", "GatPoly": "5/0", "Cont": "6/0", "Metal1": "8/0", "Metal1.pin": "8/2",
    "Metal1.text": "8/25", "NWell": "31/0", "pSD": "14/0", "prBoundary": "189/4",
}
KIT_NAMES = {"Activ": "activ_drw", "GatPoly": "gatpoly_drw", "Cont": "cont_drw", "Metal1": "metal1_drw",
             "Metal1.pin": "metal1_pin", "Metal1.text": "metal1_text", "NWell": "nwell_drw", "pSD": "psd_drw"}
# The tap is drawn from a template primitive: no gate.
CELL_LAYERS = {c: set(LAYERS.values()) for c in CELL_ARGS}
CELL_LAYERS["bx_tap"] = set(LAYERS.values()) - {LAYERS["GatPoly"]}
DBU_PER_UM = 1000


def nm(um):
    return round(float(um) * DBU_PER_UM)


def read_lef(path):
    """SIZE, and per PIN and for OBS the Metal1 rectangles, in nm."""
    text = path.read_text()
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", text, re.M)
    pins, obs, cur, layer = {}, [], None, None
    for line in text.splitlines():
        w = line.split()
        if not w:
            continue
        if w[0] == "PIN":
            cur = pins.setdefault(w[1], [])
        elif w[0] == "OBS":
            cur = obs
        elif w[0] == "END" and len(w) == 2 and w[1] in pins:
            cur = None
        elif w[0] == "LAYER":
            layer = w[1]
        elif w[0] == "RECT":
            assert cur is not None and layer == "Metal1", line
            cur.append([nm(v) for v in w[1:5]])
    return (nm(size[1]), nm(size[2])), pins, obs


@pytest.fixture(scope="module")
def readback(built_cells, tmp_path_factory):
    d = tmp_path_factory.mktemp("readback")
    jobs, out = [], {}
    for cell, run in built_cells.items():
        size, pins, obs = read_lef(run.lef)
        expect = {LAYERS["Metal1"]: [r for rs in pins.values() for r in rs] + obs,
                  LAYERS["Metal1.pin"]: [r for rs in pins.values() for r in rs]}
        (d / f"{cell}.expect.json").write_text(json.dumps(expect))
        jobs.append({"gds": str(run.gds), "out": str(d / f"{cell}.rb.json"), "expect": str(d / f"{cell}.expect.json")})
        out[cell] = {"size": size, "pins": pins, "obs": obs, "report": run.report_json(), "gds": run.gds}
    (d / "jobs.json").write_text(json.dumps(jobs))
    p = klayout_script(HERE / "gds_readback.py", jobs=d / "jobs.json")
    assert p.returncode == 0, p.stdout + p.stderr
    for cell in out:
        out[cell]["rb"] = json.loads((d / f"{cell}.rb.json").read_text())
    return out


CELLS = list(CELL_ARGS)


def test_kit_layer_numbers():
    # The numbers this test expects are the kit's, not ours.
    tech = PDK_ROOT / KIT / "libs.tech/klayout/tech"
    drc = (tech / "drc/rule_decks/layers_def.drc").read_text()
    for name, kit_name in KIT_NAMES.items():
        m = re.search(rf"^{kit_name}\s*=\s*(?:get_polygons|labels)\((\d+),\s*(\d+)\)", drc, re.M)
        assert m and f"{m[1]}/{m[2]}" == LAYERS[name], name
    lyp = (tech / "sg13g2.lyp").read_text()
    m = re.search(r"<name>prBoundary\.boundary</name>\s*<source>(\d+)/(\d+)</source>", lyp)
    assert m and f"{m[1]}/{m[2]}" == LAYERS["prBoundary"]


@pytest.mark.parametrize("cell", CELLS)
def test_one_flat_cell(readback, cell):
    rb = readback[cell]["rb"]
    assert rb["cells"] == [cell] and rb["top_cells"] == [cell]


@pytest.mark.parametrize("cell", CELLS)
def test_dbu_reads_back(readback, cell):
    assert readback[cell]["rb"]["dbu"] == pytest.approx(0.001, rel=1e-12)


def real8(b):
    """GDSII eight-byte real: sign, excess-64 base-16 exponent, 56-bit mantissa."""
    sign = -1 if b[0] & 0x80 else 1
    exp = (b[0] & 0x7F) - 64
    mant = int.from_bytes(b[1:], "big")
    return sign * mant / 2 ** 56 * 16.0 ** exp


@pytest.mark.parametrize("cell", CELLS)
def test_units_record(readback, cell):
    # Decoded here, independently of KLayout: 1e-3 user units and 1e-9 m per database unit.
    data = readback[cell]["gds"].read_bytes()
    i = 0
    while i < len(data):
        n, rtype = struct.unpack(">HB", data[i:i + 3])
        if rtype == 0x03:
            user, metres = real8(data[i + 4:i + 12]), real8(data[i + 12:i + 20])
            assert user == pytest.approx(1e-3, rel=1e-14)
            assert metres == pytest.approx(1e-9, rel=1e-14)
            return
        assert n >= 4
        i += n
    pytest.fail("no UNITS record")


@pytest.mark.parametrize("cell", CELLS)
def test_layer_set_is_the_kits(readback, cell):
    assert set(readback[cell]["rb"]["layers"]) == CELL_LAYERS[cell]


@pytest.mark.parametrize("cell", CELLS)
def test_size_is_the_prboundary(readback, cell):
    w, h = readback[cell]["size"]
    pr = readback[cell]["rb"]["layers"][LAYERS["prBoundary"]]
    assert pr["shapes"] == 1 and pr["boxes"] == [[0, 0, w, h]]
    assert nm(readback[cell]["report"]["width_um"]) == w and nm(readback[cell]["report"]["height_um"]) == h


@pytest.mark.parametrize("cell", CELLS)
def test_metal1_is_the_lef_pins_and_obs(readback, cell):
    assert readback[cell]["rb"]["xor"][LAYERS["Metal1"]] == []


@pytest.mark.parametrize("cell", CELLS)
def test_metal1_pin_is_the_lef_pins(readback, cell):
    assert readback[cell]["rb"]["xor"][LAYERS["Metal1.pin"]] == []


def inside(x, y, rects):
    return any(x0 <= x <= x1 and y0 <= y <= y1 for x0, y0, x1, y1 in rects)


@pytest.mark.parametrize("cell", CELLS)
def test_one_label_per_port_on_its_pin(readback, cell):
    texts = readback[cell]["rb"]["texts"]
    pins = readback[cell]["pins"]
    assert {t["layer"] for t in texts} == {LAYERS["Metal1.text"]}
    assert sorted(t["string"] for t in texts) == sorted(pins)
    for t in texts:
        assert inside(t["x"], t["y"], pins[t["string"]]), t


@pytest.mark.parametrize("cell", CELLS)
def test_gates_are_the_placement(readback, cell):
    # One GatPoly-on-Activ box per finger of the report's placement, centred on its x.
    gates = readback[cell]["rb"]["gates"]
    placed = readback[cell]["report"]["placement"]
    assert sorted((x0 + x1) / 2 for x0, _, x1, _ in gates) == sorted(nm(f["x_um"]) for f in placed)
