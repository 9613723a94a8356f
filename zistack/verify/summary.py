"""Print the verification table of every reference cell from build/verify/*.json,
and the stage times from build/times.txt. Exit 1 if any check failed or is missing."""
import json
import sys

from .. import BUILD
from ..cells import CELLS
from ..rules import R

CHECKS = ("drc", "lvs", "erc", "xor")


def load():
    recs = {}
    for p in (BUILD / "verify").glob("*.json"):
        r = json.loads(p.read_text())
        recs[(r["cell"], r["check"])] = r
    return recs


def main():
    recs = load()
    bad = 0
    print(f"{'cell':14s} " + " ".join(f"{c.upper():5s}" for c in CHECKS) + "  width x height")
    import klayout.db as db
    for name in sorted(CELLS):
        row = []
        for c in CHECKS:
            r = recs.get((name, c))
            row.append("-" if r is None else ("pass" if r["passed"] else "FAIL"))
            bad += r is None or not r["passed"]
        ly = db.Layout()
        gds = BUILD / "gds" / f"{name}.gds"
        size = ""
        if gds.exists():
            ly.read(str(gds))
            bb = ly.top_cell().dbbox_per_layer(ly.layer(*R.layer("prBoundary")))
            size = f"{bb.width():.2f} x {bb.height():.2f} µm"
        print(f"{name:14s} " + " ".join(f"{v:5s}" for v in row) + f"  {size}")
    ab = recs.get(("zs_abut", "drc"))
    print(f"abutment array DRC: {'-' if ab is None else ('pass' if ab['passed'] else 'FAIL: ' + ab['detail'])}")
    bad += ab is None or not ab["passed"]
    times = BUILD / "times.txt"
    if times.exists():
        print(times.read_text().rstrip())
    if bad:
        print(f"{bad} check(s) failed or missing", file=sys.stderr)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
