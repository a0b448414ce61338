# KLayout Python: read GDS files back and describe each as JSON, for tests/gen/test_gen_gds.py.
#   klayout -b -r tests/gen/gds_readback.py -rd jobs=JOBS.json
# JOBS.json: [{"gds": CELL.gds, "out": OUT.json, "expect": EXPECT.json or null}, ...], all in one
# KLayout start (it takes some seconds). EXPECT.json: {"8/0": [[x0, y0, x1, y1], ...], ...} in
# database units; for each layer named there, OUT.json's "xor" lists the polygons of
# (GDS layer XOR the expected rectangles), merged.
import json

import klayout.db as db


def key(info):
    return f"{info.layer}/{info.datatype}"


def box(b):
    return [b.left, b.bottom, b.right, b.top]


def readback(gds, expect_path):
    ly = db.Layout()
    ly.read(gds)
    tops = ly.top_cells()
    top = tops[0] if len(tops) == 1 else None
    res = {"dbu": ly.dbu, "cells": sorted(c.name for c in ly.each_cell()),
           "top_cells": [c.name for c in tops], "layers": {}, "texts": [], "gates": [], "xor": {}}
    if top is None:
        return res

    def region(spec):
        li = ly.find_layer(*spec)
        return db.Region(top.begin_shapes_rec(li)) if li is not None else db.Region()

    for li in ly.layer_indexes():
        info = ly.get_info(li)
        shapes = list(top.shapes(li).each())
        if not shapes:
            continue
        merged = region((info.layer, info.datatype)).merged()
        res["layers"][key(info)] = {
            "shapes": sum(1 for s in shapes if s.is_box() or s.is_polygon() or s.is_path()),
            "texts": sum(1 for s in shapes if s.is_text()),
            "boxes": [box(p.bbox()) for p in merged.each() if p.is_box()],
            "non_box_polygons": [str(p) for p in merged.each() if not p.is_box()],
            "area": merged.area(),
        }
        for s in shapes:
            if s.is_text():
                res["texts"].append({"layer": key(info), "string": s.text.string, "x": s.text.x, "y": s.text.y})
    # Gates: Activ 1/0 AND GatPoly 5/0, each merged region by its bounding box.
    res["gates"] = [box(p.bbox()) for p in (region((1, 0)) & region((5, 0))).merged().each()]
    if expect_path:
        with open(expect_path) as f:
            want = json.load(f)
        for k, rects in want.items():
            exp = db.Region()
            for x0, y0, x1, y1 in rects:
                exp.insert(db.Box(x0, y0, x1, y1))
            got = region(tuple(int(v) for v in k.split("/")))
            res["xor"][k] = [str(p) for p in (got ^ exp).merged().each()]
    return res


with open(jobs) as f:  # noqa: F821 (set by klayout -rd jobs=...)
    for job in json.load(f):
        with open(job["out"], "w") as o:
            json.dump(readback(job["gds"], job.get("expect")), o, indent=1)
