"""Abutment test array: our cells placed as a real placer would, for one DRC run.

    build_abutment_gds([Path("zs_inv.gds"), ...], Path("build/abut.gds"),
                       tap_cell="zs_tap", tapless={"zs_nand_tl"})

One group of four rows per cell C (rows share rails: row pitch = cell height 3.78 µm,
odd rows mirrored about x so VSS/VDD rails are shared, exactly as in a placed row):
    row 0 (R0):  C C                        C beside itself
    row 1 (MX):  C C                        the same, flipped, sharing VDD with row 0
    row 2 (R0):  N0 C N1 C N2 C N3          a kit cell on either side of C
    row 3 (MX):  N0 C N1 C N2 C N3          the same, flipped, sharing VDD with row 2
If C's name contains "fill" or C is in `tapless`, every row of its group starts and
ends with `tap_cell` (which must be one of our GDS files). Groups stand side by side,
GROUP_GAP apart. Every x is on the 0.48 µm site grid; cell size comes from prBoundary 189/4.

The kit neighbour cells are read into THIS TEST LAYOUT ONLY, as instances; nothing from
the kit ends up in a cell we ship (our cells are copied in unchanged).
"""
from pathlib import Path

import klayout.db as db

from .. import kit
from ..rules import R
from ..template import T
from . import VerifyError
from .xor import boundary

SITE_W = T.site_width
ROW_H = T.cell_height
GROUP_GAP = 10 * SITE_W          # 4.8 µm between groups: no interaction (NW.b 0.62)
NEIGHBOURS = ("sg13g2_inv_1", "sg13g2_tiehi", "sg13g2_fill_2", "sg13g2_buf_2")
DBU = T.dbu


def _on_grid(v: float, step: float) -> bool:
    return abs(v / step - round(v / step)) < 1e-6


def _copy_in(ly: db.Layout, src_ly: db.Layout, src: db.Cell) -> db.Cell:
    """Copy cell `src` (with its hierarchy) into `ly`; returns the new cell."""
    if abs(src_ly.dbu - DBU) > 1e-12:
        raise VerifyError(f"{src.name}: dbu {src_ly.dbu} (expected {DBU})")
    dst = ly.create_cell(src.name)
    dst.copy_tree(src)
    return dst


def _read_ours(ly: db.Layout, gds: Path) -> db.Cell:
    src_ly = db.Layout()
    src_ly.read(str(gds))
    tops = src_ly.top_cells()
    if len(tops) != 1:
        raise VerifyError(f"{gds} must hold one top cell, has {[c.name for c in tops]}")
    return _copy_in(ly, src_ly, tops[0])


class _Placer:
    def __init__(self, ly: db.Layout, top: db.Cell):
        self.ly, self.top = ly, top
        self.size = {}                       # cell index -> prBoundary DBox

    def box(self, cell: db.Cell) -> db.DBox:
        if cell.cell_index() not in self.size:
            b = boundary(self.ly, cell)
            if abs(b.height() - ROW_H) > 1e-6 or not _on_grid(b.width(), SITE_W):
                raise VerifyError(f"{cell.name}: prBoundary {b.width():.3f} x {b.height():.3f} "
                                  f"is not k*{SITE_W} x {ROW_H}")
            self.size[cell.cell_index()] = b
        return self.size[cell.cell_index()]

    def row(self, cells: list, x0: float, row: int) -> float:
        """Abut `cells` from x0 in row number `row` (odd rows mirrored). Returns the row width."""
        x = x0
        for c in cells:
            b = self.box(c)
            assert _on_grid(x, SITE_W), x
            if row % 2 == 0:
                t = db.DTrans(db.DTrans.R0, x - b.left, row * ROW_H - b.bottom)
            else:   # mirror about x: boundary top lands on row*H, bottom on (row+1)*H
                t = db.DTrans(db.DTrans.M0, x - b.left, row * ROW_H + b.top)
            self.top.insert(db.DCellInstArray(c.cell_index(), t))
            x += b.width()
        return x - x0


def build_abutment_gds(our_gds_files: list[Path], out: Path, top: str = "zs_abut",
                       tap_cell: str | None = None, tapless: set[str] = frozenset(),
                       neighbours: tuple[str, ...] = NEIGHBOURS) -> Path:
    ly = db.Layout()
    ly.dbu = DBU
    ours = [_read_ours(ly, Path(g)) for g in our_gds_files]
    by_name = {c.name: c for c in ours}
    if len(by_name) != len(ours):
        raise VerifyError("two of our GDS files hold cells of the same name")

    kit_ly = db.Layout()
    kit_ly.read(str(kit.stdcell_gds()))
    kit_cells = []
    for n in neighbours:
        if not kit_ly.has_cell(n):
            raise VerifyError(f"kit has no cell {n}")
        kit_cells.append(_copy_in(ly, kit_ly, kit_ly.cell(n)))

    needs_tap = [c.name for c in ours if "fill" in c.name or c.name in tapless]
    if needs_tap and tap_cell not in by_name:
        raise VerifyError(f"{needs_tap} need a tap cell, but tap_cell {tap_cell!r} "
                          f"is not among our cells {sorted(by_name)}")

    top_cell = ly.create_cell(top)
    if top_cell.name != top:
        raise VerifyError(f"top name {top!r} clashes with a cell name")
    placer = _Placer(ly, top_cell)
    x0 = 0.0
    for c in ours:
        self_row = [c, c]
        nb_row = [kit_cells[0]]
        for k in kit_cells[1:]:
            nb_row += [c, k]
        if c.name in needs_tap:
            t = by_name[tap_cell]
            self_row, nb_row = [t, *self_row, t], [t, *nb_row, t]
        width = max(placer.row(r, x0, i)
                    for i, r in enumerate((self_row, self_row, nb_row, nb_row)))
        x0 += width + GROUP_GAP
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return out
