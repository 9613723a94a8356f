"""The grader's DRC: one kit run (full rule set, --no_density) over the submitted cell placed
alone and in the abutment array, each violation reported where the kit's report puts it.

The kit deck runs hierarchically: a violation inside the cell is reported once per orientation
variant of the cell, in the cell's own coordinates; a violation that needs the neighbours is
reported in the top cell, in the array's coordinates. So each item of the .lyrdb is read with
its cell (klayout.rdb): in the submitted cell it is "in the cell itself" (it shows wherever the
cell stands); in the top cell, the instances whose shapes carry the marker's edges (an edge
pair lies on the two offending shapes) say whether the cell stood alone or beside which
neighbour, and the marker is mapped back into the submitted cell's coordinates.

`drc_layout` is the grader's only use of the array builder (zistack.verify.abut).

The violations of a DRC layout are kept by its structure digest (every cell's shapes and
instances, structure_digest) in build/grade/drc/<digest>.json: grading the same drawing again
reads them. `run_batch` fills that store for many DRC layouts at once (zistack.grade.cases:
every case of a run): they are placed side by side, BATCH_GAP apart, their cells renamed
apart, in a few kit runs instead of one each (a run's fixed cost is most of a small cell's
DRC), and each layout's violations are read from its part of the report as from a run of its
own: its cells by their own names, markers in its own frame.
"""
import hashlib
import json
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb

from .. import BUILD, files, kit
from ..build import structure_digest as layout_structure
from ..rules import R
from ..verify.abut import build_abutment_gds
from ..verify.drc import run_drc

STORE = BUILD / "grade" / "drc"
BATCH_GAP = 50.0        # µm between the DRC layouts of a batch: no rule reaches across
BATCH_TOP = "zs_grade_batch"

TOP = "zs_grade"
ALONE_GAP = 20.0        # µm between the lone cell and the array: no interaction
TOUCH = 0.01            # µm: an instance "touches" a marker this close to its boundary
SHOW = 6                # violations spelt out in the one-line detail
# KLayout threads per deck: the DRC runs beside LVS, extraction and ngspice, so it takes one
# CPU and leaves the others to them (zs_rxinv_1 on 2 CPUs of this 8-CPU machine: 24 s a
# grade, against 29 s with 2 threads and 33 s with the kit's default of one thread per CPU
# of the machine; zistack.grade.bench)
DRC_THREADS = 1


@dataclass(frozen=True)
class Instance:
    cell: str
    trans: db.DCplxTrans
    box: db.DBox         # prBoundary in the top's frame
    extent: db.DBox      # everything the instance draws, in the top's frame
    itrans: db.ICplxTrans = None   # the instance's transformation in dbu
    lone: bool = False

    def orientation(self) -> str:
        t = self.trans
        flipped_row = t.is_mirror() != (abs(t.angle - 180) < 1)   # M0 or R180: row flipped
        mirrored = t.is_mirror() != flipped_row                     # M90 or R180: about y
        words = (["in a flipped row"] if flipped_row else []) + (["mirrored"] if mirrored else [])
        return ", ".join(words) or "as drawn"


@dataclass(frozen=True)
class Violation:
    rule: str
    text: str            # the rule's description from the deck
    where: str           # "in the cell itself", "alone", "beside sg13g2_inv_1 (on its left)", ...
    box: db.DBox | None  # in the submitted cell's coordinates (µm)

    def line(self) -> str:
        at = "" if self.box is None else (f" at ({self.box.left:.3f}, {self.box.bottom:.3f})-"
                                          f"({self.box.right:.3f}, {self.box.top:.3f})")
        return f"{self.rule} ({self.text}) {self.where}{at}"


def drc_layout(gds: Path, cell: str, out: Path, tap_gds: Path | None = None,
               tapless: bool = False) -> Path:
    """Write the DRC layout: the abutment array of `cell` (with the tap cell when the cell is
    tapless) and the cell alone below it, under one top cell TOP."""
    files = [gds] + ([tap_gds] if tap_gds else [])
    tap = Path(tap_gds).stem if tap_gds else None
    build_abutment_gds(files, out, top=TOP, tap_cell=tap, tapless={cell} if tapless else set())
    ly = db.Layout()
    ly.read(str(out))
    top = ly.cell(TOP)
    arr = top.dbbox()
    c = ly.cell(cell)
    top.insert(db.DCellInstArray(c.cell_index(),
                                 db.DTrans(arr.left - c.dbbox().left,
                                           arr.bottom - ALONE_GAP - c.dbbox().top)))
    ly.write(str(out))
    return out


def _inner(layout_path: Path, cell: str) -> set:
    """Names of the cells the submitted cell places (its hierarchy below itself)."""
    ly = db.Layout()
    ly.read(str(layout_path))
    c = ly.cell(cell)
    return {ly.cell(i).name for i in c.called_cells()} if c is not None else set()


def instances(layout_path: Path, cell: str) -> list:
    ly = db.Layout()
    ly.read(str(layout_path))
    top = ly.cell(TOP)
    bl = ly.find_layer(*R.layer("prBoundary"))
    out = []
    lowest = None
    for inst in top.each_inst():
        c = ly.cell(inst.cell_index)
        t = inst.dcplx_trans
        b = c.dbbox_per_layer(bl).transformed(t)
        out.append(Instance(c.name, t, b, c.dbbox().transformed(t), inst.cplx_trans))
        if c.name == cell and (lowest is None or b.bottom < out[lowest].box.bottom):
            lowest = len(out) - 1
    if lowest is not None:                     # the lone copy stands below the array
        i = out[lowest]
        out[lowest] = Instance(i.cell, i.trans, i.box, i.extent, i.itrans, lone=True)
    return out


def _edges(v) -> list:
    if v.is_edge_pair():
        return [v.edge_pair().first, v.edge_pair().second]
    if v.is_edge():
        return [v.edge()]
    return []


def _geom(v):
    if v.is_box():
        return v.box()
    if v.is_edge_pair():
        return v.edge_pair().bbox()
    if v.is_polygon():
        return v.polygon().bbox()
    if v.is_edge():
        return v.edge().bbox()
    return None


def _rule_text(cat) -> str:
    """'5.16. M1.b: Min. Metal1 space or notch: 0.18μm.' -> 'Min. Metal1 space or notch: 0.18µm'"""
    d = " ".join((cat.description or "").split()).rstrip(".")
    d = re.sub(rf"^[\d.]*\s*{re.escape(cat.name())}\s*:\s*", "", d)
    return d.replace("μ", "µ") or cat.name()


def _up(rep, cell_id, box, stop: str = TOP):
    """Map a box (or edge) from an rdb cell up to cell `stop` via the cells' first
    references (None when a cell has no reference)."""
    seen = 0
    c = rep.cell_by_id(cell_id)
    while c is not None and c.name() != stop and seen < 50:
        refs = list(c.each_reference())
        if not refs:
            return None
        box = box.transformed(refs[0].trans)
        c = rep.cell_by_id(refs[0].parent_cell_id)
        seen += 1
    return box


def _side(me: db.DBox, other: db.DBox) -> str:
    if other.right <= me.left + TOUCH:
        return "on its left"
    if other.left >= me.right - TOUCH:
        return "on its right"
    if other.bottom >= me.top - TOUCH:
        return "above it"
    if other.top <= me.bottom + TOUCH:
        return "below it"
    return "over it"


class Owners:
    """Which instances drew the edges of a marker: an edge-pair marker lies on the edges of
    the two shapes that violate the rule, so the instances whose outlines (merged, per layer)
    carry those edges are the ones involved."""

    def __init__(self, layout_path: Path, insts: list):
        self.ly = db.Layout()
        self.ly.read(str(layout_path))
        self.insts = insts
        self._edges = {}
        skip = {self.ly.find_layer(*R.layer("prBoundary"))}
        self.layers = [li for li in self.ly.layer_indexes() if li not in skip]

    def edges(self, k: int) -> db.Edges:
        if k not in self._edges:
            i = self.insts[k]
            c = self.ly.cell(i.cell)
            e = db.Edges()
            for li in self.layers:
                e += db.Region(c.begin_shapes_rec(li)).merged().edges()
            self._edges[k] = e.transformed(i.itrans)
        return self._edges[k]

    def of(self, edge: db.DEdge, cands: list) -> list:
        m = edge.p1 + (edge.p2 - edge.p1) * 0.5
        q = db.Point(round(m.x / self.ly.dbu), round(m.y / self.ly.dbu))
        probe = db.Region(db.Box(q, q).enlarged(1, 1))
        return [k for k in cands if not self.edges(k).interacting(probe).is_empty()]


def _placed(box: db.DBox, edges: list, insts: list, cell: str, owners: Owners):
    """(where, box in the cell's frame) of a marker at `box` (its edges `edges`) in the
    top's frame."""
    def near(b: db.DBox) -> bool:
        b = b.enlarged(TOUCH, TOUCH)
        return b.overlaps(box) or b.contains(box.center())

    # candidates: every instance whose boundary or drawing (which may reach past it) the marker
    # meets; involved: those that drew the marker's edges, else those whose boundary it meets
    cands = [k for k, i in enumerate(insts) if near(i.box) or near(i.extent)]
    drew = sorted({k for e in edges for k in owners.of(e, cands)})
    hit = [insts[k] for k in (drew or [k for k in cands if near(insts[k].box)])]
    mine = [i for i in hit if i.cell == cell]
    gap = ""
    if not mine:     # the neighbours' shapes meet over the cell: it leaves a gap between them
        mine = [i for i in insts if i.cell == cell and i.box.contains(box.center())]
        gap = " (the shapes of these neighbours, over a gap the cell leaves)"
    if not mine:
        names = " and ".join(sorted({i.cell for i in hit})) or "no cell"
        return f"between {names} in the test array (not in your cell)", None

    def inside(i):
        return (i.box & box).area() if i.box.overlaps(box) else -1.0
    me = max(mine, key=inside)
    local = box.transformed(me.trans.inverted())
    if me.lone:
        return "with the cell placed alone", local
    head = f"with the cell placed {me.orientation()}"
    others = [i for i in hit if i is not me]
    if not others:
        return f"{head} in the array", local
    parts = []
    for o in others:
        name = f"itself ({o.orientation()})" if o.cell == cell else o.cell
        parts.append(f"{name} {_side(me.box, o.box)}")
    return f"{head}, beside {', '.join(parts)}{gap}", local


def attribute(report: Path, layout_path: Path, cell: str, part: "Part | None" = None) -> list:
    """Distinct violations of the kit's .lyrdb, each placed (see the module doc). With `part`,
    the report is a batch's (run_batch) and only that part's items are read, as its own."""
    rep = rdb.ReportDatabase("")
    rep.load(str(report))
    insts = instances(layout_path, cell)
    inner = _inner(layout_path, cell)
    owners = Owners(layout_path, insts)
    prefix = part.prefix if part else ""
    out, seen = [], set()
    for item in rep.each_item():
        cat = rep.category_by_id(item.category_id())
        c = rep.cell_by_id(item.cell_id())
        cname = c.name() if c is not None else TOP
        values = list(item.each_value())
        boxes = [g for g in (_geom(v) for v in values) if g is not None]
        edges = [e for v in values for e in _edges(v)]
        box = db.DBox()
        for g in boxes:
            box += g
        if part:
            if cname.startswith(prefix):
                cname = cname[len(prefix):]
            elif cname == BATCH_TOP and boxes and part.frame.contains(box.center()):
                # in the batch's top, over this part: into the part's frame
                back = db.DTrans(-part.offset)
                cname, box = TOP, box.transformed(back)
                edges = [e.transformed(back) for e in edges]
            else:
                continue
        if cname == cell:
            where, local = "in the cell itself (wherever it stands)", (box if boxes else None)
        elif cname in inner:
            where = f"in the cell itself (in its subcell {cname}, wherever it stands)"
            local = _up(rep, item.cell_id(), box, prefix + cell) if boxes else None
        elif not boxes:
            where, local = f"in {cname}", None
        else:
            top_box = box if cname == TOP else _up(rep, item.cell_id(), box, prefix + TOP)
            if top_box is None:
                where, local = f"in {cname}", None
            else:
                if cname != TOP:
                    edges = [e for e in (_up(rep, item.cell_id(), e, prefix + TOP) for e in edges) if e]
                where, local = _placed(top_box, edges, insts, cell, owners)
        key = (cat.name(), where, None if local is None else
               tuple(round(v, 3) for v in (local.left, local.bottom, local.right, local.top)))
        if key in seen:
            continue
        seen.add(key)
        out.append(Violation(cat.name(), _rule_text(cat), where, local))
    return sorted(out, key=lambda v: (v.rule, v.where, v.line()))


@lru_cache(maxsize=1)
def _checker_stamp() -> str:
    """What else a stored result depends on: the kit's DRC decks and the code that runs and
    reads them."""
    return kit.files_stamp(kit.drc_dir(), Path(__file__), Path(run_drc.__code__.co_filename))


def structure_digest(path: Path) -> str:
    """The DRC layout's structure (zistack.build.structure_digest) with _checker_stamp(): equal
    digests, equal DRC input, deck and attribution."""
    return hashlib.sha256((_checker_stamp() + layout_structure(path)).encode()).hexdigest()


def _stored(digest: str) -> list | None:
    p = STORE / f"{digest}.json"
    if not p.is_file():
        return None
    return [Violation(v["rule"], v["text"], v["where"], None if v["box"] is None else db.DBox(*v["box"]))
            for v in json.loads(p.read_text())["violations"]]


def _store(digest: str, viols: list) -> None:
    STORE.mkdir(parents=True, exist_ok=True)
    rows = [{"rule": v.rule, "text": v.text, "where": v.where,
             "box": None if v.box is None else [v.box.left, v.box.bottom, v.box.right, v.box.top]}
            for v in viols]
    files.write_text(STORE / f"{digest}.json", json.dumps({"violations": rows}, indent=1) + "\n")


def run(gds: Path, cell: str, run_dir: Path, tap_gds: Path | None = None,
        tapless: bool = False) -> list:
    """Kit DRC of `cell` alone and abutted: the list of placed violations ([] if clean), read
    from the store when this DRC layout was checked before."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    layout = drc_layout(gds, cell, run_dir / "drc_array.gds", tap_gds, tapless)
    digest = structure_digest(layout)
    known = _stored(digest)
    if known is not None:
        return known
    res = run_drc(layout, TOP, run_dir / "drc", threads=DRC_THREADS)
    viols = attribute(res.report, layout, cell) if not res.clean else []
    _store(digest, viols)
    return viols


@dataclass(frozen=True)
class Part:
    """One DRC layout in a batch: its cells' prefix and where its frame stands in the batch."""
    prefix: str
    offset: db.DVector
    frame: db.DBox       # its bounding box in the batch's frame, BATCH_GAP / 2 around


def run_batch(jobs: list, chunks: int, run_dir: Path) -> int:
    """Fill the store for every (drc layout, cell) of `jobs` not yet in it: the layouts side by
    side in `chunks` kit runs (run in parallel). Returns how many layouts were checked."""
    todo, seen = [], set()
    for layout, cell in jobs:
        d = structure_digest(layout)
        if d not in seen and _stored(d) is None:
            todo.append((Path(layout), cell, d))
            seen.add(d)
    if not todo:
        return 0
    groups = [todo[k::chunks] for k in range(min(chunks, len(todo)))]

    def one(k: int, group: list) -> None:
        out_dir = Path(run_dir) / f"batch{k}"
        out_dir.mkdir(parents=True, exist_ok=True)
        batch = db.Layout()
        first = db.Layout()
        first.read(str(group[0][0]))
        batch.dbu = first.dbu
        top = batch.create_cell(BATCH_TOP)
        parts, x = [], 0.0
        for j, (layout, cell, _) in enumerate(group):
            ly = db.Layout()
            ly.read(str(layout))
            prefix = f"j{j}__"
            for c in list(ly.each_cell()):
                c.name = prefix + c.name
            src = ly.cell(prefix + TOP)
            bb = src.dbbox()
            off = db.DVector(x - bb.left, -bb.bottom)
            tgt = batch.create_cell(src.name)
            tgt.copy_tree(src)
            top.insert(db.DCellInstArray(tgt.cell_index(), db.DTrans(off)))
            parts.append(Part(prefix, off, bb.moved(off).enlarged(BATCH_GAP / 2, BATCH_GAP / 2)))
            x += bb.width() + BATCH_GAP
        gds = out_dir / "batch.gds"
        batch.write(str(gds))
        res = run_drc(gds, BATCH_TOP, out_dir / "drc", threads=DRC_THREADS)
        for (layout, cell, d), part in zip(group, parts):
            _store(d, attribute(res.report, layout, cell, part) if not res.clean else [])

    with ThreadPoolExecutor(max_workers=len(groups)) as ex:
        list(ex.map(lambda kg: one(*kg), enumerate(groups)))
    return len(todo)


def summary(viols: list) -> str:
    lines = [v.line() for v in viols[:SHOW]]
    more = len(viols) - SHOW
    rules = sorted({v.rule for v in viols})
    head = f"{len(viols)} violation{'s' if len(viols) != 1 else ''} of {', '.join(rules)}: "
    return head + "; ".join(lines) + (f"; ... and {more} more" if more > 0 else "")
