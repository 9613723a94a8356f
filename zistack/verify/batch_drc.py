"""Stage `make drc`: every reference cell alone and the abutment array in ONE kit DRC run
(full rule set, main + extra, --no_density; the deck has a fixed cost of ~15-20 s a run).

The array (zistack.verify.abut) puts every cell beside itself and beside EVERY cell of the
kit's sg13g2_stdcell, at its left and at its right, in all four orientations, in rows that
share rails. Each violation is attributed:
  - to a cell as its own when the kit's report puts it in that cell (the deck runs
    hierarchically and reports a violation inside a cell once, in the cell's coordinates)
    or when it falls on the cell placed alone;
  - in the array, to the instances it falls between (zistack.verify.pairs), e.g.
    "sg13g2_buf_8 | zs_fill_1 | sg13g2_inv_1 (row R0, zs_fill_1 mirrored)", and to each of
    our cells among them.
Writes build/verify/CELL.drc.json (cell, check, passed, detail, seconds, geometry: the digest
of the layout checked, and `pairs`: the array violations the cell stands in) and
zs_abut.drc.json (every array violation; geometry: the digest of all the cells' digests).

    python -m zistack.verify.batch_drc [--chunks N]

The cells are split into N groups of about equal array size (default: the usable CPUs, at most
8), each group's lone cells and array one kit run, the runs side by side: the kit's extra deck
is one single-threaded process per run, so this is what lets more CPUs shorten the stage.
"""
import argparse
import hashlib
import json
import os
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor

import klayout.db as db
import klayout.rdb as rdb

from .. import BUILD
from ..build import geometry_digest
from ..cells import CELLS
from .abut import ALL_KIT, build_abutment_gds
from .drc import run_drc
from .pairs import PairNamer, label, marker_geometry

TOP = "zs_drc_all"
ABUT = "zs_abut"
GAP = 10.0     # µm between lone cells, and between them and the array (no interaction)
SHOW = 12      # array violations printed per cell
# The kit's extra deck (sg13g2_maximal.drc) is one single-threaded KLayout process per run:
# on the whole array it alone took 814 s, so one run with --mp=N could not go faster than that
# however many CPUs (827 s with --mp=2 on 2 CPUs, 820 s with --mp=8 on 8). The array is
# therefore cut into groups run side by side, each with --mp=1 (main deck, then extra deck).
MP_MAX = 8
HEARTBEAT = 60.0   # s between "still running" lines


def default_mp() -> int:
    return max(1, min(MP_MAX, len(os.sched_getaffinity(0))))


def build(out, neighbours=ALL_KIT, progress=None, cells=None):
    """Write the DRC layout of `cells` (default: every cell): their array (cell ABUT, at the
    origin) and each cell alone below it, under TOP. Returns {owner: box in µm}."""
    cells = sorted(cells or CELLS)
    tapless = {n for n, c in CELLS.items() if c.tapless}
    with_tap = cells + (["zs_tap"] if tapless & set(cells) and "zs_tap" not in cells else [])
    gds = [BUILD / "gds" / f"{n}.gds" for n in with_tap]
    missing = [str(p) for p in gds if not p.is_file()]
    if missing:
        raise FileNotFoundError(f"missing {', '.join(missing)}; run `make layout` first")
    build_abutment_gds(gds, out, top=ABUT, tap_cell="zs_tap", tapless=tapless,
                       neighbours=neighbours, progress=progress)
    ly = db.Layout()
    ly.read(str(out))
    top = ly.create_cell(TOP)
    arr = ly.cell(ABUT)
    top.insert(db.DCellInstArray(arr.cell_index(), db.DTrans()))
    boxes = {ABUT: arr.dbbox()}
    x, y = 0.0, arr.dbbox().bottom - GAP - 5.0
    for name in cells:
        c = ly.cell(name)
        t = db.DTrans(x - c.dbbox().left, y - c.dbbox().top)
        top.insert(db.DCellInstArray(c.cell_index(), t))
        boxes[name] = c.dbbox().transformed(t)
        x += c.dbbox().width() + GAP
    ly.write(str(out))
    return boxes


def _owner(box: db.DBox, boxes: dict) -> str:
    """The lone cell (or the array) whose extent, 1 µm around, holds the marker's centre."""
    owner = "unplaced"
    for k, b in boxes.items():
        if b.enlarged(1.0, 1.0).contains(box.center()):
            owner = k
            if k != ABUT:
                return k
    return owner


def classify(report, boxes: dict, namer: PairNamer | None = None, top: str = TOP,
             array: str = ABUT) -> tuple[dict, list]:
    """(counts, pairs) of a kit .lyrdb. counts: owner -> rule -> items, owner being a lone
    cell, the array, a cell the report places the item in, or "unplaced". pairs: one record
    per array item: rule, pair (its label), cells (the involved cells that are ours: known
    names in `boxes`), at (µm, the marker's centre in the array)."""
    counts, pairs = {k: {} for k in boxes}, []
    rep = rdb.ReportDatabase("")
    rep.load(str(report))
    dbu = namer.ly.dbu if namer else 0.001
    for item in rep.each_item():
        rule = rep.category_by_id(item.category_id()).name()
        c = rep.cell_by_id(item.cell_id())
        cname = c.name() if c is not None else top
        edges, box = [], db.DBox()
        for v in item.each_value():
            e, b = marker_geometry(v, dbu)
            if e is not None:
                edges += e
                box += b
        is_top = cname == top or c is None or not list(c.each_reference())
        if cname != array and not is_top:
            # reported inside a cell: a violation of that cell's own drawing
            owner = cname if cname in boxes else f"in kit cell {cname}"
        elif box.empty():
            owner = "unplaced"
        else:
            owner = array if cname == array else _owner(box, boxes)
        counts.setdefault(owner, {})
        counts[owner][rule] = counts[owner].get(rule, 0) + 1
        if owner == array and namer is not None:
            who = namer.involved(edges, box)
            ours = sorted({p.cell for p in who if p.cell in boxes})
            pairs.append({"rule": rule, "pair": label(who), "cells": ours,
                          "at": [round(box.center().x, 3), round(box.center().y, 3)]})
    return counts, pairs


def attribute(report, boxes) -> dict:
    """Items per owner and rule (see classify), without naming the array's pairs."""
    return classify(report, boxes)[0]


def _fmt(c: dict) -> str:
    return ", ".join(f"{k}: {v}" for k, v in sorted(c.items()))


def digests() -> dict:
    """cell -> geometry digest of build/gds/<cell>.gds (zistack.build.geometry_digest)."""
    return {n: geometry_digest(BUILD / "gds" / f"{n}.gds", n) for n in sorted(CELLS)}


def array_digest(geometry: dict) -> str:
    """The array's digest: of every cell's, in name order."""
    return hashlib.sha256("".join(f"{n} {d}\n" for n, d in sorted(geometry.items())).encode()).hexdigest()


def _grouped(pairs: list) -> list:
    """[{rule, pair, count}] with equal (rule, pair) merged, most frequent first."""
    g = {}
    for p in pairs:
        g[(p["rule"], p["pair"])] = g.get((p["rule"], p["pair"]), 0) + 1
    return [{"rule": r, "pair": n, "count": k}
            for (r, n), k in sorted(g.items(), key=lambda kv: (-kv[1], kv[0]))]


def write_records(counts: dict, pairs: list, secs: float, geometry: dict) -> int:
    """build/verify/*.drc.json for every cell and the array; prints one line each.
    Returns the number of failing records."""
    (BUILD / "verify").mkdir(parents=True, exist_ok=True)
    bad = 0
    for name in sorted(CELLS):
        own = counts.get(name, {})
        mine = _grouped([p for p in pairs if name in p["cells"]])
        ok = not own and not mine
        detail = _fmt(own) if own else "clean"
        if mine:
            detail += (f"; abutted: {sum(p['count'] for p in mine)} in the array "
                       f"({_fmt({r: sum(p['count'] for p in mine if p['rule'] == r) for r in {p['rule'] for p in mine}})})")
        rec = {"cell": name, "check": "drc", "passed": ok, "detail": detail, "seconds": secs,
               "geometry": geometry[name], "pairs": mine}
        (BUILD / "verify" / f"{name}.drc.json").write_text(json.dumps(rec, indent=1) + "\n")
        bad += not ok
        print(f"DRC  {name:14s} {'PASS' if ok else 'FAIL'}  {detail}")
        for p in mine[:SHOW]:
            print(f"       {p['rule']:8s} x{p['count']:<3d} {p['pair']}")
        if len(mine) > SHOW:
            print(f"       ... {len(mine) - SHOW} more in build/verify/{name}.drc.json")
    arr = counts.get(ABUT, {})
    rec = {"cell": ABUT, "check": "drc", "passed": not arr, "seconds": secs,
           "detail": _fmt(arr) if arr else "clean", "geometry": array_digest(geometry),
           "pairs": _grouped(pairs)}
    (BUILD / "verify" / f"{ABUT}.drc.json").write_text(json.dumps(rec, indent=1) + "\n")
    bad += bool(arr)
    print(f"DRC  abutment array (every cell beside itself and beside every kit cell, four "
          f"orientations) {'PASS' if not arr else 'FAIL'}  {rec['detail']}")
    for owner, c in sorted(counts.items()):
        if owner not in CELLS and owner != ABUT and c:
            bad += 1
            print(f"DRC  violations {owner}: {_fmt(c)}")
    return bad


def chunks(n: int) -> list:
    """Our cells in n groups of about equal array size (the array grows with a cell's width:
    each cell stands 336 times), widest first into the lightest group."""
    from ..char.area import gds_size
    sizes = {c: (gds_size(c) or (1.0, 1.0))[0] for c in CELLS}
    groups = [[] for _ in range(max(1, min(n, len(CELLS))))]
    load = [0.0] * len(groups)
    for c in sorted(CELLS, key=lambda c: (-sizes[c], c)):
        k = load.index(min(load))
        groups[k].append(c)
        load[k] += sizes[c] + 3.0          # + the kit cells around it
    return [sorted(g) for g in groups if g]


def run_chunk(k: int, cells: list, threads: int | None = None) -> tuple:
    """Build and DRC one chunk (--mp=1: one process runs the main deck, then the extra deck,
    each with `threads` KLayout threads); returns (counts, pairs, kit DRC seconds)."""
    out = BUILD / "drc_all" / f"chunk{k}" / f"{TOP}.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    boxes = build(out, cells=cells)
    ly = db.Layout()
    ly.read(str(out))
    t1 = time.time()
    res = run_drc(out, TOP, out.parent / "drc", mp=1, threads=threads)
    namer = PairNamer(ly, ly.cell(ABUT)) if not res.clean else None
    counts, pairs = classify(res.report, boxes, namer)
    return counts, pairs, time.time() - t1


def merge(results: list) -> tuple:
    counts, pairs = {}, []
    for c, p, _ in results:
        for owner, rules in c.items():
            tgt = counts.setdefault(owner, {})
            for r, n in rules.items():
                tgt[r] = tgt.get(r, 0) + n
        pairs += p
    return counts, pairs


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--chunks", type=int, default=None,
                    help=f"kit runs side by side (default: the usable CPUs, at most {MP_MAX})")
    a = ap.parse_args(argv)
    if a.chunks is not None and a.chunks < 1:
        print("error: --chunks must be at least 1", file=sys.stderr)
        return 2
    t0 = time.time()
    missing = [c for c in sorted(CELLS) if not (BUILD / "gds" / f"{c}.gds").is_file()]
    if missing:
        print(f"error: no GDS for {', '.join(missing)}; run `make layout` first", file=sys.stderr)
        return 2
    geometry = digests()
    groups = chunks(a.chunks or default_mp())
    print(f"DRC  {len(CELLS)} cells alone + the every-kit-neighbour array, in {len(groups)} "
          f"kit runs side by side (full rule set, --mp=1 each): "
          + "; ".join(f"[{', '.join(g)}]" for g in groups), flush=True)
    done = threading.Event()

    def beat():
        while not done.wait(HEARTBEAT):
            print(f"DRC  ... kit DRC still running, {time.time() - t0:.0f} s", flush=True)
    threading.Thread(target=beat, daemon=True).start()
    try:
        with ThreadPoolExecutor(max_workers=len(groups)) as ex:
            # the chunks share the CPUs: each KLayout gets its share of threads, not one per CPU
            # (eight decks of eight threads each also crashed KLayout on its way out, twice)
            share = max(1, len(os.sched_getaffinity(0)) // len(groups))
            results = list(ex.map(lambda kg: run_chunk(*kg, threads=share), enumerate(groups)))
    except FileNotFoundError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    finally:
        done.set()
    if digests() != geometry:
        print("error: a cell's GDS changed while the DRC ran; run it again", file=sys.stderr)
        return 2
    counts, pairs = merge(results)
    secs = round(time.time() - t0, 1)
    bad = write_records(counts, pairs, secs, geometry)
    print(f"DRC  {len(groups)} kit runs over {len(CELLS)} cells and the array: {secs} s "
          f"(slowest kit run {max(r[2] for r in results):.1f} s, {len(os.sched_getaffinity(0))} CPUs)")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
