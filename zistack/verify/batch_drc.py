"""Stage `make drc`: every reference cell alone and the abutment array in ONE kit DRC run
(the deck has a fixed cost of ~15-20 s a run), with each violation attributed to the cell
it falls in, or to the array. Writes build/verify/CELL.drc.json and zs_abut.drc.json."""
import json
import sys
import time

import klayout.db as db
import klayout.rdb as rdb

from .. import BUILD
from ..cells import CELLS
from .abut import build_abutment_gds
from .drc import run_drc

TOP = "zs_drc_all"
ABUT = "zs_abut"
GAP = 10.0     # µm between lone cells, and between them and the array (no interaction)


def build(out):
    gds = [BUILD / "gds" / f"{n}.gds" for n in sorted(CELLS)]
    missing = [str(p) for p in gds if not p.is_file()]
    if missing:
        raise FileNotFoundError(f"missing {', '.join(missing)}; run `make layout` first")
    tapless = {n for n, c in CELLS.items() if c.tapless}
    build_abutment_gds(gds, out, top=ABUT, tap_cell="zs_tap", tapless=tapless)
    ly = db.Layout()
    ly.read(str(out))
    top = ly.create_cell(TOP)
    arr = ly.cell(ABUT)
    top.insert(db.DCellInstArray(arr.cell_index(), db.DTrans()))
    boxes = {ABUT: arr.dbbox()}
    x, y = 0.0, arr.dbbox().bottom - GAP - 5.0
    for name in sorted(CELLS):
        c = ly.cell(name)
        t = db.DTrans(x - c.dbbox().left, y - c.dbbox().top)
        top.insert(db.DCellInstArray(c.cell_index(), t))
        boxes[name] = c.dbbox().transformed(t)
        x += c.dbbox().width() + GAP
    ly.write(str(out))
    return boxes


def attribute(report, boxes) -> dict:
    counts = {k: {} for k in boxes}
    rep = rdb.ReportDatabase("")
    rep.load(str(report))
    for item in rep.each_item():
        rule = rep.category_by_id(item.category_id()).name()
        owner = "unplaced"
        for v in item.each_value():
            g = (v.box() if v.is_box() else v.edge_pair().bbox() if v.is_edge_pair()
                 else v.polygon().bbox() if v.is_polygon() else v.edge().bbox() if v.is_edge() else None)
            if g is None:
                continue
            for k, b in boxes.items():
                if b.enlarged(1.0, 1.0).contains(g.center()):
                    owner = k
        counts.setdefault(owner, {})
        counts[owner][rule] = counts[owner].get(rule, 0) + 1
    return counts


def main():
    t0 = time.time()
    out = BUILD / "drc_all" / f"{TOP}.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    try:
        boxes = build(out)
    except FileNotFoundError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    res = run_drc(out, TOP, BUILD / "drc_all" / "drc")
    counts = attribute(res.report, boxes)
    secs = round(time.time() - t0, 1)
    (BUILD / "verify").mkdir(parents=True, exist_ok=True)
    bad = 0
    for owner, c in sorted(counts.items()):
        clean = not c
        bad += not clean
        detail = "clean" if clean else ", ".join(f"{k}: {v}" for k, v in sorted(c.items()))
        if owner == "unplaced":
            if c:
                print(f"DRC  violations outside every cell: {detail}")
            continue
        rec = {"cell": owner, "check": "drc", "passed": clean, "detail": detail, "seconds": secs}
        (BUILD / "verify" / f"{owner}.drc.json").write_text(json.dumps(rec, indent=1) + "\n")
        what = "abutment array (each cell beside itself, mirrored, beside kit cells)" \
            if owner == ABUT else owner
        print(f"DRC  {what:14s} {'PASS' if clean else 'FAIL'}  {detail}")
    print(f"DRC  one kit run over {len(CELLS)} cells and the array: {secs} s")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
