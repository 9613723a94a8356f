"""What the checks share: the submission, its run folder, and results computed once
(DRC of the cell alone and abutted in one kit run, started in the background; LVS with its
extracted netlist; the parasitic extraction; the reference cell's own figures)."""
import hashlib
import threading
import time
from functools import cached_property
from pathlib import Path

import klayout.db as db

from .. import BUILD, ROOT
from ..build import build_cell
from ..rules import R
from .limits import Limits
from .submission import Submission


class Context:
    def __init__(self, sub: Submission, limits: Limits, run_root: Path | None = None):
        self.sub, self.limits = sub, limits
        digest = hashlib.sha1(sub.gds.read_bytes() + sub.cell.encode()).hexdigest()[:10]
        self.dir = Path(run_root or BUILD / "grade") / f"{sub.cell}-{digest}"
        self.dir.mkdir(parents=True, exist_ok=True)
        # a private copy holding only the graded cell: nothing of the student's is touched
        self.gds = self.dir / f"{sub.cell}.gds"
        sub.layout.write(str(self.gds))
        self._drc_thread = None
        self._drc = None
        self.times = {}                       # background stage -> wall seconds

    @property
    def schematic(self) -> Path:
        return ROOT / "schematics" / f"{self.sub.cell}.cdl"

    def reference_gds(self, cell: str | None = None) -> Path:
        cell = cell or self.sub.cell
        p = BUILD / "gds" / f"{cell}.gds"
        return p if p.is_file() else build_cell(cell)

    # -- DRC: the cell alone and in the abutment array, one kit run, in the background
    def drc_layout(self) -> Path:
        """Write the DRC layout (the cell alone and in the abutment array) into the run folder;
        zistack.grade.cases checks many at once (drc_run.run_batch) before grading them."""
        from . import drc_run
        tap = self.reference_gds("zs_tap") if self.sub.ref.tapless else None
        return drc_run.drc_layout(self.gds, self.sub.cell, self.dir / "drc_array.gds", tap,
                                  self.sub.ref.tapless)

    def _run_drc(self):
        from . import drc_run
        t0 = time.monotonic()
        try:
            tap = self.reference_gds("zs_tap") if self.sub.ref.tapless else None
            self._drc = drc_run.run(self.gds, self.sub.cell, self.dir, tap, self.sub.ref.tapless)
        except Exception as e:        # handed to the drc check, which says it could not run
            self._drc = e
        self.times["drc (background)"] = time.monotonic() - t0

    def start_drc(self):
        if self._drc_thread is None:
            self._drc_thread = threading.Thread(target=self._run_drc, daemon=True)
            self._drc_thread.start()

    @property
    def drc(self) -> list:
        """The placed violations (zistack.grade.drc_run.Violation), [] when clean."""
        self.start_drc()
        self._drc_thread.join()
        if isinstance(self._drc, Exception):
            raise self._drc
        return self._drc

    # -- LVS against the reference schematic (connectivity for cells without devices)
    @cached_property
    def lvs(self):
        from ..verify.lvs import run_lvs
        return run_lvs(self.gds, self.sub.cell, self.schematic, self.dir / "lvs")

    @cached_property
    def connectivity(self):
        from ..verify.connect import check_connectivity
        return check_connectivity(self.gds, self.sub.cell, self.schematic)

    @cached_property
    def labels(self) -> set:
        """Text labels on Metal1_text (8/25) anywhere in the cell."""
        ly = self.sub.layout
        li = ly.find_layer(*R.layer("Metal1_text"))
        out = set()
        if li is not None:
            it = ly.cell(self.sub.cell).begin_shapes_rec(li)
            while not it.at_end():
                if it.shape().is_text():
                    out.add(it.shape().text_string)
                it.next()
        return out

    # -- boundary
    def boundary(self, gds: Path, cell: str):
        ly = db.Layout()
        ly.read(str(gds))
        return ly.cell(cell).dbbox_per_layer(ly.layer(*R.layer("prBoundary")))
