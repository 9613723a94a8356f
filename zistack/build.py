"""Build reference cell layouts: build/gds/<cell>.gds, each with the cell's name as top cell.

    python -m zistack.build [CELL ...]      (default: every cell)
"""
import argparse
import hashlib
import sys
import time

import klayout.db as kdb

from . import BUILD
from .cells import CELLS, get

GDS_DIR = BUILD / "gds"


def build_cell(name: str):
    cd = get(name)
    cv = cd.draw()
    if cv.cell.name != name:
        raise RuntimeError(f"generator of {name} drew top cell {cv.cell.name}")
    return cv.write(GDS_DIR / f"{name}.gds")


def geometry_digest(path, cell: str) -> str:
    """Digest of the geometry and labels `cell` draws in the GDS at `path` (the GDS bytes carry
    write times): equal digests, equal layouts for every check that reads them."""
    ly = kdb.Layout()
    ly.read(str(path))
    top = ly.cell(cell)
    h = hashlib.sha256()
    for li in sorted(ly.layer_indexes(), key=lambda i: (ly.get_info(i).layer, ly.get_info(i).datatype)):
        info = ly.get_info(li)
        items = sorted(str(it.shape().polygon.transformed(it.trans())) if not it.shape().is_text()
                       else str(it.shape().text.transformed(it.trans()))
                       for it in top.begin_shapes_rec(li).each())
        h.update(f"{info.layer}/{info.datatype}:{len(items)}\n".encode())
        for s in items:
            h.update(s.encode() + b"\n")
    return h.hexdigest()


def structure_digest(path) -> str:
    """Digest of a layout's whole structure: every cell by name, its shapes per layer and its
    instances (the GDS bytes carry write times). Equal digests, equal input for any check."""
    ly = kdb.Layout()
    ly.read(str(path))
    h = hashlib.sha256()
    for c in sorted(ly.each_cell(), key=lambda c: c.name):
        h.update(f"cell {c.name}\n".encode())
        for li in sorted(ly.layer_indexes(), key=lambda i: (ly.get_info(i).layer, ly.get_info(i).datatype)):
            items = sorted(str(sh.polygon) if not sh.is_text() else str(sh.text)
                           for sh in c.shapes(li).each())
            if items:
                h.update(f"{ly.get_info(li)}:{len(items)}\n".encode() + "\n".join(items).encode())
        insts = sorted(f"{ly.cell(i.cell_index).name} {i.cplx_trans} {i.na} {i.nb} {i.a} {i.b}"
                       for i in c.each_inst())
        h.update("\n".join(insts).encode() + b"\n")
    return h.hexdigest()


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="*", help="cell names (default: all)")
    args = ap.parse_args(argv)
    names = args.cells or sorted(CELLS)
    t0 = time.time()
    for n in names:
        try:
            path = build_cell(n)
        except KeyError as e:
            print(f"error: {e.args[0]}", file=sys.stderr)
            return 2
        print(f"built {path.relative_to(BUILD.parent)}")
    print(f"[time] layout: {len(names)} cells in {time.time() - t0:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
