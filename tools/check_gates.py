# KLayout Python: rectangular gates (specification S-14), an own layout check.
#   klayout -b -r tools/check_gates.py -rd gds="a.gds b.gds ..."
# In every top cell of every file: each region of GatPoly AND Activ (a gate) is a rectangle,
# and the GatPoly crossing it reaches past the Activ on both sides along the gate width: along
# one pair of opposite edges of the gate lies GatPoly off Activ (the poly crosses fully), along
# the other pair Activ off GatPoly (source and drain). Prints each violation with its place and
# exits 1; exits 0 when every gate holds.
# Layers are the kit's (layers_def.drc): activ_drw 1/0, gatpoly_drw 5/0.
import sys

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)


def um(ly, b):
    d = ly.dbu
    return f"({b.left * d:.3f}, {b.bottom * d:.3f}; {b.right * d:.3f}, {b.top * d:.3f}) um"


def strips(b):
    """One-unit strips just outside each edge: (left, right) and (bottom, top)."""
    return ((db.Box(b.left - 1, b.bottom, b.left, b.top), db.Box(b.right, b.bottom, b.right + 1, b.top)),
            (db.Box(b.left, b.bottom - 1, b.right, b.bottom), db.Box(b.left, b.top, b.right, b.top + 1)))


def covered(box, reg):
    return (db.Region(box) - reg).is_empty()


def check_cell(ly, cell):
    """Returns (number of gates, violations) of one top cell, flattened."""
    def region(spec):
        li = ly.find_layer(*spec)
        return db.Region(cell.begin_shapes_rec(li)).merged() if li is not None else db.Region()

    act, gat = region(ACTIV), region(GATPOLY)
    poly_off = gat - act   # GatPoly beyond the Activ
    diff_off = act - gat   # source and drain
    bad, n = [], 0
    for g in (act & gat).merged().each():
        n += 1
        b = g.bbox()
        if not g.is_box():
            bad.append(f"{cell.name}: gate at {um(ly, b)} is not a rectangle: {g.num_points()} corners")
            continue
        ok = False
        for ends, sides in (strips(b), strips(b)[::-1]):
            if all(covered(s, poly_off) for s in ends) and all(covered(s, diff_off) for s in sides):
                ok = True
        if not ok:
            bad.append(f"{cell.name}: gate at {um(ly, b)}: GatPoly does not cross the Activ fully "
                       "(it stops inside or at the Activ, or Activ does not lie on both other sides)")
    return n, bad


def check_file(path):
    ly = db.Layout()
    ly.read(path)
    gates, bad = 0, []
    for top in ly.top_cells():
        n, b = check_cell(ly, top)
        gates += n
        bad += b
    return gates, bad


def main(paths):
    if not paths:
        print("check_gates: no GDS given (-rd gds=\"a.gds b.gds\")")
        return 2
    failed = 0
    for p in paths:
        gates, bad = check_file(p)
        if bad:
            failed += 1
            print(f"check_gates: {p}: FAIL, {len(bad)} of {gates} gates")
            for b in bad:
                print(f"  {b}")
        else:
            print(f"check_gates: {p}: {gates} gates, each a rectangle crossed fully by its GatPoly")
    return 1 if failed else 0


try:
    paths = gds.split()  # noqa: F821 (set by klayout -rd gds=...)
except NameError:
    paths = sys.argv[1:]
sys.exit(main(paths))
