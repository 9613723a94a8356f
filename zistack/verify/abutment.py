"""Stage `make abut`: every reference cell in the abutment array, one kit DRC run.

Writes build/abut/zs_abut.gds and records build/verify/zs_abut.drc.json.
"""
import json
import sys
import time

from .. import BUILD
from ..cells import CELLS
from .abut import build_abutment_gds
from .drc import run_drc

TOP = "zs_abut"
TAP = "zs_tap"


def main():
    t0 = time.time()
    gds_dir = BUILD / "gds"
    files = []
    for name in sorted(CELLS):
        p = gds_dir / f"{name}.gds"
        if not p.is_file():
            print(f"error: {p} is missing; run `make layout` first", file=sys.stderr)
            return 2
        files.append(p)
    tapless = {n for n, c in CELLS.items() if c.tapless}
    out = build_abutment_gds(files, BUILD / "abut" / f"{TOP}.gds", top=TOP,
                             tap_cell=TAP, tapless=tapless)
    res = run_drc(out, TOP, BUILD / "abut" / "drc")
    detail = "clean" if res.clean else ", ".join(f"{k}: {v}" for k, v in sorted(res.counts.items()))
    rec = {"cell": TOP, "check": "drc", "passed": res.clean, "detail": detail,
           "seconds": round(time.time() - t0, 1)}
    (BUILD / "verify").mkdir(parents=True, exist_ok=True)
    (BUILD / "verify" / f"{TOP}.drc.json").write_text(json.dumps(rec, indent=1) + "\n")
    print(f"ABUT {len(files)} cells beside themselves, mirrored and beside kit cells: "
          f"DRC {'PASS' if res.clean else 'FAIL'}  {detail}  ({rec['seconds']} s)")
    return 0 if res.clean else 1


if __name__ == "__main__":
    sys.exit(main())
