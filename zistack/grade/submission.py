"""Read and validate a submitted GDS: bad input is a GradeInputError (exit 2) whose message
says what to fix."""
import re
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .. import kit
from ..cells import CELLS, CellDef
from ..template import T


class GradeInputError(Exception):
    pass


@dataclass
class Submission:
    gds: Path
    cell: str
    ref: CellDef
    lab: int


def kit_layers() -> set:
    """Every (layer, datatype) the kit's layer table knows (sg13g2.lyp)."""
    lyp = kit.kit_root() / "libs.tech/klayout/tech/sg13g2.lyp"
    return {(int(a), int(b)) for a, b in re.findall(r"<source>(\d+)/(\d+)", lyp.read_text())}


def load(path, cell: str | None = None) -> Submission:
    gds = Path(path)
    if not gds.is_file():
        raise GradeInputError(f"{gds}: no such file; give the path of your GDS")
    ly = db.Layout()
    try:
        ly.read(str(gds))
    except RuntimeError as e:
        raise GradeInputError(f"{gds}: not a readable GDS/OASIS file ({str(e).splitlines()[0]})")
    tops = [c.name for c in ly.top_cells()]
    if cell is None:
        if not tops:
            raise GradeInputError(f"{gds}: holds no cell; draw your cell and write it again")
        if len(tops) > 1:
            raise GradeInputError(f"{gds}: several top cells ({', '.join(sorted(tops))}); "
                                  "keep one, named as the lab's cell, or pick one with --cell")
        cell = tops[0]
    elif ly.cell(cell) is None:
        raise GradeInputError(f"{gds}: has no cell {cell!r} (cells: {', '.join(sorted(tops))})")
    elif cell not in tops:
        raise GradeInputError(f"{gds}: {cell!r} is placed inside another cell; make it the top cell")
    if cell not in CELLS:
        raise GradeInputError(f"unknown cell {cell!r}: name your top cell as the lab asks "
                              f"({', '.join(sorted(CELLS))})")
    known = kit_layers()
    used = {(ly.get_info(li).layer, ly.get_info(li).datatype) for li in ly.layer_indexes()
            if not ly.cell(cell).bbox_per_layer(li).empty()}
    alien = sorted(used - known)
    if alien:
        raise GradeInputError(f"{gds}: layers outside the SG13G2 kit: "
                              f"{', '.join(f'{a}/{b}' for a, b in alien)}; use the kit's layers only")
    if abs(ly.dbu - T.dbu) > 1e-12:
        raise GradeInputError(f"{gds}: database unit {ly.dbu} µm; the kit uses {T.dbu} µm")
    ref = CELLS[cell]
    return Submission(gds=gds.resolve(), cell=cell, ref=ref, lab=ref.lab)
