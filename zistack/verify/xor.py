"""Is our cell a copy of a kit standard cell? (It must not be.)

    kit_twins(Path("zs_inv.gds"), "zs_inv") -> []            # good
                                             -> ["sg13g2_inv_1"]  # defect: a kit copy

Compares Activ, GatPoly and Metal1 (merged, whole hierarchy) of our cell with every
cell of the kit's sg13g2_stdcell GDS whose prBoundary (189/4) has the same width,
both aligned at the lower-left corner of their prBoundary. A kit cell is a twin when
all three XORs are empty. The kit GDS is only read here, never written anywhere.
"""
import sys
from pathlib import Path

import klayout.db as db

from .. import kit
from ..rules import R
from . import VerifyError
from ._proc import check_cell

LAYERS = ("Activ", "GatPoly", "Metal1")


def boundary(layout: db.Layout, cell: db.Cell) -> db.Box:
    """Bounding box (dbu) of the cell's prBoundary shapes; VerifyError if none."""
    li = layout.find_layer(*R.layer("prBoundary"))
    box = cell.dbbox_per_layer(li) if li is not None else db.DBox()
    if box.empty():
        raise VerifyError(f"cell {cell.name} has no prBoundary {R.layer('prBoundary')}")
    return box


def layer_region(layout: db.Layout, cell: db.Cell, name: str, origin: db.DBox) -> db.Region:
    """Merged shapes of layer `name`, in 1 nm units, shifted so origin's lower-left is (0, 0)."""
    li = layout.find_layer(*R.layer(name))
    if li is None:
        return db.Region()
    reg = db.Region(cell.begin_shapes_rec(li))
    reg.merge()
    to_nm = db.ICplxTrans(layout.dbu / 0.001, 0, False,
                          round(-origin.left / 0.001), round(-origin.bottom / 0.001))
    return reg.transformed(to_nm)


def kit_twins(gds: Path, topcell: str) -> list[str]:
    check_cell(gds, topcell)
    ours_ly = db.Layout()
    ours_ly.read(str(gds))
    ours = ours_ly.cell(topcell)
    ob = boundary(ours_ly, ours)
    mine = [layer_region(ours_ly, ours, n, ob) for n in LAYERS]

    kit_ly = db.Layout()
    kit_ly.read(str(kit.stdcell_gds()))
    twins = []
    for cell in kit_ly.each_cell():
        try:
            kb = boundary(kit_ly, cell)
        except VerifyError:
            continue
        if abs(kb.width() - ob.width()) > 1e-6:
            continue
        if all((layer_region(kit_ly, cell, n, kb) ^ mine[i]).is_empty()
               for i, n in enumerate(LAYERS)):
            twins.append(cell.name)
    return sorted(twins)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python -m zistack.verify.xor GDS TOPCELL")
    t = kit_twins(Path(sys.argv[1]), sys.argv[2])
    print(f"{sys.argv[2]}: kit twins {t}" if t else f"{sys.argv[2]}: no kit twin")
    sys.exit(1 if t else 0)
