"""What the checks share: the submission, its run folder, and results computed once
(DRC of the cell alone and abutted in one kit run, LVS with its extracted netlist, the
parasitic extraction, and the reference cell's own figures)."""
import hashlib
import shutil
from functools import cached_property
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb

from .. import BUILD, ROOT
from ..build import build_cell
from ..rules import R
from ..verify.abut import build_abutment_gds
from ..verify.drc import run_drc
from .limits import Limits
from .submission import Submission

ALONE_GAP = 20.0   # µm between the lone cell and the abutment array in the DRC layout


class Context:
    def __init__(self, sub: Submission, limits: Limits, run_root: Path | None = None):
        self.sub, self.limits = sub, limits
        digest = hashlib.sha1(sub.gds.read_bytes()).hexdigest()[:10]
        self.dir = Path(run_root or BUILD / "grade") / f"{sub.cell}-{digest}"
        self.dir.mkdir(parents=True, exist_ok=True)
        self.gds = self.dir / f"{sub.cell}.gds"
        shutil.copyfile(sub.gds, self.gds)   # a private copy: nothing of the student's is touched

    @property
    def schematic(self) -> Path:
        return ROOT / "schematics" / f"{self.sub.cell}.cdl"

    def reference_gds(self, cell: str | None = None) -> Path:
        cell = cell or self.sub.cell
        p = BUILD / "gds" / f"{cell}.gds"
        return p if p.is_file() else build_cell(cell)

    # -- DRC: the cell alone and in the abutment array, one kit run
    @cached_property
    def drc(self) -> dict:
        files = [self.gds]
        tap = None
        if self.sub.ref.tapless:
            tap = "zs_tap"
            files.append(self.reference_gds(tap))
        top = "zs_grade"
        out = build_abutment_gds(files, self.dir / "drc_array.gds", top=top, tap_cell=tap,
                                 tapless={self.sub.cell} if self.sub.ref.tapless else set())
        ly = db.Layout()
        ly.read(str(out))
        t = ly.cell(top)
        arr = t.dbbox()
        cell = ly.cell(self.sub.cell)
        alone = db.DTrans(arr.left, arr.bottom - ALONE_GAP - cell.dbbox().height())
        t.insert(db.DCellInstArray(cell.cell_index(), alone))
        ly.write(str(out))
        res = run_drc(out, top, self.dir / "drc")
        lone_box = cell.dbbox().transformed(alone).enlarged(1.0, 1.0)
        split = {"alone": {}, "abutted": {}}
        rep = rdb.ReportDatabase("")
        rep.load(str(res.report))
        for item in rep.each_item():
            rule = rep.category_by_id(item.category_id()).name()
            where = "abutted"
            for v in item.each_value():
                g = v.box() if v.is_box() else (v.edge_pair().bbox() if v.is_edge_pair()
                                                else (v.polygon().bbox() if v.is_polygon() else None))
                if g is not None and lone_box.contains(g.center()):
                    where = "alone"
            split[where][rule] = split[where].get(rule, 0) + 1
        return split

    # -- LVS against the reference schematic (connectivity for cells without devices)
    @cached_property
    def lvs(self):
        from ..verify.lvs import run_lvs
        return run_lvs(self.gds, self.sub.cell, self.schematic, self.dir / "lvs")

    @cached_property
    def connectivity(self):
        from ..verify.connect import check_connectivity
        return check_connectivity(self.gds, self.sub.cell, self.schematic)

    # -- boundary
    def boundary(self, gds: Path, cell: str):
        ly = db.Layout()
        ly.read(str(gds))
        return ly.cell(cell).dbbox_per_layer(ly.layer(*R.layer("prBoundary")))
