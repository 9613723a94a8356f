"""Which kit cell each of our cells is measured against, and that kit cell's index grid.

A cell `_N` (N >= 1) drives like sg13g2_inv_N, so its twin is sg13g2_inv_N and its Liberty
tables use sg13g2_inv_N's own index grid (the kit scales the load index with the drive:
inv_1 up to 0.3 pF, inv_4 up to 1.2 pF) and max_capacitance. `_0` (the thesis's minimum
receiver) uses sg13g2_inv_1's. Ties and the filler have the kit's tie and fill cells as twins;
zs_tap has none (the kit's cells carry their own taps), nor has the up-shifter zs_lsup_1 (its
output is in the 3.3 V domain; its tables use sg13g2_inv_1's grid).
"""
import re
from functools import lru_cache

from .. import kit
from ..cells import CELLS

KIT_LIB = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{}.lib"


def drive(cell: str) -> int | None:
    m = re.search(r"_(\d+)$", cell)
    return int(m.group(1)) if m else None


def twin(cell: str) -> str | None:
    """The kit cell of equal drive a cell is measured against."""
    cd = CELLS[cell]
    if cd.family == "tie":
        return cell.replace("zs_", "sg13g2_")
    if cd.family == "fill":
        return "sg13g2_fill_1"
    if not cd.has_devices:
        return None
    if cd.shift is not None and cd.shift.kind == "LH":
        return None            # an up-shifter drives in the 3.3 V domain: the kit has no twin
    n = drive(cell)
    return f"sg13g2_inv_{max(n, 1)}" if n is not None else None


def judged(cell: str) -> bool:
    """Its drive must match its twin's (every `_N`, N >= 1, with timing)."""
    return (CELLS[cell].family not in ("tie", "fill", "tap") and (drive(cell) or 0) >= 1
            and twin(cell) is not None)


@lru_cache(maxsize=None)
def _lib_text(corner_name: str) -> str:
    p = kit.kit_root() / KIT_LIB.format(corner_name)
    if not p.is_file():
        raise FileNotFoundError(f"the kit has no Liberty {p}")
    return p.read_text()


def kit_grid(kit_cell: str, corner_name: str) -> tuple[list, list]:
    """index_1 (input transition, ns) / index_2 (load, pF) of a kit cell's cell_rise table in
    the kit's Liberty of that corner (e.g. "typ_1p20V_25C")."""
    text = _lib_text(corner_name)
    m = re.search(rf"^  cell \({re.escape(kit_cell)}\) \{{.*?cell_rise \(\w+\) \{{\s*index_1 \(\"([^\"]+)\"\);"
                  rf"\s*index_2 \(\"([^\"]+)\"\);", text, re.S | re.M)
    if not m:
        raise ValueError(f"sg13g2_stdcell_{corner_name}.lib has no cell_rise table for {kit_cell}")
    return [float(x) for x in m.group(1).split(",")], [float(x) for x in m.group(2).split(",")]


def constraint_grid(ck: str) -> tuple[list, list]:
    """index_1 (constrained pin transition) and index_2 (related pin transition), ns, of the
    kit's CONSTRAINT_4x4 template at corner `ck` (a key or a Liberty corner name)."""
    from ..corners import corner
    text = _lib_text(corner(ck).name)
    m = re.search(r"lu_table_template \(CONSTRAINT_4x4\) \{.*?index_1 \(\"([^\"]+)\"\);"
                  r"\s*index_2 \(\"([^\"]+)\"\);", text, re.S)
    if not m:
        raise ValueError(f"sg13g2_stdcell_{corner(ck).name}.lib has no CONSTRAINT_4x4 template")
    return [float(x) for x in m.group(1).split(",")], [float(x) for x in m.group(2).split(",")]


def cell_grid(cell: str, corner_name: str) -> tuple[list, list]:
    """The index grid of our cell's tables: its twin's (sg13g2_inv_1's for cells without one)."""
    t = twin(cell)
    return kit_grid(t if t and t.startswith("sg13g2_inv_") else "sg13g2_inv_1", corner_name)


def kit_pin_cap(kit_cell: str, pin: str, corner_name: str) -> float:
    """A kit cell's input pin `capacitance` (pF) in the kit's Liberty of that corner."""
    text = _lib_text(corner_name)
    m = re.search(rf"^  cell \({re.escape(kit_cell)}\) \{{.*?^    pin \({re.escape(pin)}\) \{{"
                  rf"[^}}]*?^      capacitance : ([0-9.eE+-]+);", text, re.S | re.M)
    if not m:
        raise ValueError(f"sg13g2_stdcell_{corner_name}.lib has no capacitance of {kit_cell} pin {pin}")
    return float(m.group(1))
