"""fmax (thesis definition, seed digest §4): the input frequency at which the output's
logic-high level falls below VDD/2. Square wave into A, FO4 load (four copies of the cell
itself on Y), geometric bisection inside one ngspice run per cell (the models load once).
"""
import math

from . import common
from .dut import load

CELLS = ["zs_rxinv_1", "zs_rxinv_2", "zs_txinv_1", "zs_txinv_2", "zs_txinv_4",
         "zs_rxstc_1", "zs_rxstc_2", "zs_txstc_2", "zs_txstc_4",
         "zs_rxlatch_1", "zs_rxlatch_2", "zs_txlatch_2", "zs_txlatch_4"]
FLO, FHI = 10e6, 100e9          # sweep bounds, Hz
ITERS = 11                      # log10(FHI/FLO)/2**11 -> 0.45 % bracket
TEDGE_MAX = 20e-12
SETTLE = 1e-9
LOAD = "FO4: four copies of the cell itself on Y (the cell's own input capacitance x4)"
QUICK = dict(cells=["zs_rxinv_1", "zs_rxlatch_1"], iters=7)


def deck(d, corner: str, iters: int) -> str:
    lib, temp = common.CORNERS[corner]
    loads = "\n".join(d.inst(f"xl{i}", A="y", Y=f"nl{i}", VDD="vdd", VSS="vss") for i in range(4))
    return common.template("fmax", "fmax.cir.in").format(
        cell=d.name, corner=corner, lib=lib, temp=temp, vdd=common.VDD, vhalf=common.VDD / 2,
        tedge_max=TEDGE_MAX, load=LOAD, settle=SETTLE, flo=FLO, fhi=FHI, iters=iters,
        header=common.header(corner, [d]),
        dut=d.inst("x0", A="a", Y="y", VDD="vdd", VSS="vss"), loads=loads)


def run(quick: bool = False, workers: int = 2, corners=("tt",)) -> dict:
    cells = QUICK["cells"] if quick else CELLS
    iters = QUICK["iters"] if quick else ITERS
    duts = [load(c) for c in cells]
    decks = {f"fmax_{d.name}_{cr}": deck(d, cr, iters) for d in duts for cr in corners}
    res = common.run(decks, "fmax", workers)
    rows = []
    for d in duts:
        for cr in corners:
            r = res[f"fmax_{d.name}_{cr}"]
            lo, hi = r["lo"], r["hi"]
            found = lo > FLO and hi < FHI
            rows.append(dict(cell=d.name, corner=cr, fmax=lo if found else math.nan, bracket=[lo, hi],
                             found=bool(found), vh_pass=r["vh_pass"], vl_pass=r["vl_pass"],
                             vh_fail=r["vh_fail"], vl_fail=r["vl_fail"],
                             limit="high level" if r["vh_fail"] < common.VDD / 2 else "low level"))
    data = dict(rows=rows, sources={d.name: d.source for d in duts}, bounds=[FLO, FHI], iters=iters,
                load=LOAD, quick=quick)
    common.save("fmax_quick" if quick else "fmax", data)
    return data
