# KLayout Python: hand-written GDS cases for tools/check_gates.py (tests/gen/test_check_gates.py).
#   klayout -b -r tests/gen/gate_cases.py -rd out=DIR
# Each case is one cell on the kit's Activ 1/0 and GatPoly 5/0, dbu 1 nm. Activ is a
# 1.0 x 0.5 um box; the gate length is 0.13 um.
import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)


def write(name, activ, polys):
    ly = db.Layout()
    ly.dbu = 0.001
    c = ly.create_cell(name)
    la = ly.layer(*ACTIV)
    lg = ly.layer(*GATPOLY)
    for a in activ:
        c.shapes(la).insert(a)
    for p in polys:
        c.shapes(lg).insert(p)
    ly.write(f"{out}/{name}.gds")  # noqa: F821 (set by klayout -rd out=...)


A = db.Box(0, 0, 1000, 500)
# Passes: a vertical gate crossing the Activ with 0.18 um endcaps.
write("cross", [A], [db.Box(435, -180, 565, 680)])
# Passes: a horizontal gate (width along x) over a tall Activ.
write("cross_horizontal", [db.Box(0, 0, 500, 1000)], [db.Box(-180, 435, 680, 565)])
# Passes: two fingers on one Activ, and an L bent outside the Activ (the gate is still a box).
write("two_fingers_bend_outside", [A], [db.Box(235, -180, 365, 680),
                                        db.Polygon([db.Point(635, -180), db.Point(765, -180), db.Point(765, 680),
                                                    db.Point(1200, 680), db.Point(1200, 810), db.Point(635, 810)])])
# Fails: an L-shaped gate, bent inside the Activ.
write("l_shaped", [A], [db.Polygon([db.Point(435, -180), db.Point(565, -180), db.Point(565, 200),
                                    db.Point(800, 200), db.Point(800, 330), db.Point(435, 330)])])
# Fails: a gate that stops inside the Activ.
write("stops_inside", [A], [db.Box(435, -180, 565, 300)])
# Fails: a gate that ends flush with the Activ edge (no endcap).
write("flush_end", [A], [db.Box(435, -180, 565, 500)])
# Fails: a GatPoly that covers the Activ's end (no drain side).
write("no_drain", [A], [db.Box(870, -180, 1100, 680)])
