"""Every zistack cell, defined once: this catalogue feeds the layout, the schematics check,
LVS, the abutment arrays and (later) every view."""
from dataclasses import dataclass
from typing import Callable

from . import fill, inverter, tap


@dataclass(frozen=True)
class CellDef:
    name: str
    build: Callable            # () -> Canvas
    pins: tuple                # signal pins, then VDD, VSS
    function: str              # Verilog-style expression of the output, "" if none
    lef_class: str             # CORE, CORE WELLTAP, CORE SPACER, CORE TIEHIGH, CORE TIELOW
    lab: int
    tapless: bool = False      # stands between tap cells
    has_devices: bool = True


CELLS = {c.name: c for c in [
    CellDef("zs_tap", lambda: tap.build("zs_tap"), ("VDD", "VSS"), "", "CORE WELLTAP", 5,
            has_devices=False),
    CellDef("zs_fill_1", lambda: fill.build("zs_fill_1", 1), ("VDD", "VSS"), "", "CORE SPACER", 5,
            tapless=True, has_devices=False),
    CellDef("zs_rxinv_1", lambda: inverter.build("zs_rxinv_1", wn=0.74, wp=1.12),
            ("A", "Y", "VDD", "VSS"), "Y = !A", "CORE", 2),
]}


def get(name: str) -> CellDef:
    try:
        return CELLS[name]
    except KeyError:
        raise KeyError(f"unknown cell {name!r}; zistack cells are: {', '.join(sorted(CELLS))}") from None

