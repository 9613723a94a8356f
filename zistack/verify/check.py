"""Run one named check on one reference cell and record it in build/verify/CELL.CHECK.json.

    python -m zistack.verify.check drc|lvs|xor CELL

Exit 0 when the check passes, 1 when it fails, 2 on bad input. The JSON holds
cell, check, passed, detail, seconds and the digest of the layout checked (geometry:
zistack.build.geometry_digest, so a reader can tell that a record is of the layout it has); the
summary (zistack.verify.summary) and the tests read them.
"""
import json
import sys
import time
from pathlib import Path

from .. import BUILD, ROOT
from ..build import geometry_digest
from ..cells import get
from . import VerifyError

GDS_DIR = BUILD / "gds"
OUT = BUILD / "verify"


def _gds(cell: str) -> Path:
    p = GDS_DIR / f"{cell}.gds"
    if not p.is_file():
        raise VerifyError(f"{p} is missing; run `make layout` first")
    return p


def schematic(cell: str) -> Path:
    p = ROOT / "schematics" / f"{cell}.cdl"
    if not p.is_file():
        raise VerifyError(f"no reference schematic {p.relative_to(ROOT)}")
    return p


def check_drc(cell):
    from .drc import run_drc
    r = run_drc(_gds(cell), cell, BUILD / "drc" / cell)
    detail = "clean" if r.clean else ", ".join(f"{k}: {v}" for k, v in sorted(r.counts.items()))
    return r.clean, detail


def check_lvs(cell):
    cd = get(cell)
    if not cd.has_devices:
        from .connect import check_connectivity
        r = check_connectivity(_gds(cell), cell, schematic(cell))
        return r.passed, ("no devices: connectivity matches the schematic ports"
                          if r.passed else "; ".join(r.reasons))
    from .lvs import run_lvs
    r = run_lvs(_gds(cell), cell, schematic(cell), BUILD / "lvs" / cell)
    return r.passed, "netlists match" if r.passed else r.reason


def check_xor(cell):
    from .xor import kit_twins
    twins = kit_twins(_gds(cell), cell)
    return not twins, ("differs from every kit cell of its width" if not twins
                       else f"equal to kit cell(s) {', '.join(twins)} on Activ, GatPoly, Metal1")


def check_erc(cell):
    from .erc import check_erc as erc
    return erc(cell)


CHECKS = {"drc": check_drc, "lvs": check_lvs, "xor": check_xor, "erc": check_erc}


def run(check: str, cell: str) -> dict:
    t0 = time.time()
    geometry = geometry_digest(_gds(cell), cell)
    passed, detail = CHECKS[check](cell)
    if geometry_digest(_gds(cell), cell) != geometry:
        raise VerifyError(f"{_gds(cell)} changed while its {check} ran; run it again")
    rec = {"cell": cell, "check": check, "passed": bool(passed), "detail": detail,
           "seconds": round(time.time() - t0, 1), "geometry": geometry}
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / f"{cell}.{check}.json").write_text(json.dumps(rec, indent=1) + "\n")
    return rec


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2 or argv[0] not in CHECKS:
        print(f"usage: python -m zistack.verify.check {{{'|'.join(CHECKS)}}} CELL", file=sys.stderr)
        return 2
    try:
        get(argv[1])
        rec = run(*argv)
    except (KeyError, VerifyError, ValueError) as e:
        print(f"error: {e.args[0] if e.args else e}", file=sys.stderr)
        return 2
    print(f"{rec['check'].upper():4s} {rec['cell']:14s} {'PASS' if rec['passed'] else 'FAIL'}"
          f"  {rec['detail']}  ({rec['seconds']} s)")
    return 0 if rec["passed"] else 1


if __name__ == "__main__":
    sys.exit(main())
