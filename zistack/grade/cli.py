"""zistack grade SUBMISSION.gds [--cell NAME] [--json OUT.json]"""
import argparse
import json
import sys
import time
from pathlib import Path

from .. import kit
from .checks import run_all
from .limits import load as load_limits
from .submission import GradeInputError, load


def grade(path, cell=None, run_root=None) -> dict:
    from .context import Context
    sub = load(path, cell)
    limits = load_limits(sub.lab)
    ctx = Context(sub, limits, run_root)
    rows = []
    for check, r in run_all(ctx):
        pts = limits.points[check.name]
        got = round(pts * r.share, 1) if r.passed else 0.0
        rows.append({"name": check.name, "passed": r.passed, "detail": r.detail,
                     "points": got, "max": pts})
    score = round(sum(r["points"] for r in rows), 1)
    return {"lab": sub.lab, "cell": sub.cell, "submission": str(sub.gds), "score": score,
            "maximum": 100, "passed": all(r["passed"] for r in rows), "checks": rows,
            "run_dir": str(ctx.dir)}


def print_report(res: dict, out=sys.stdout):
    w = max(len(r["name"]) for r in res["checks"])
    for r in res["checks"]:
        mark = {True: "pass", False: "FAIL", None: "----"}[r["passed"]]
        print(f"  {r['name']:<{w}}  {mark}  {r['points']:5.1f}/{r['max']:<3}  {r['detail']}", file=out)
    print(f"lab {res['lab']} {res['cell']}: {res['score']:g}/{res['maximum']}"
          f"{'' if res['passed'] else '  (a required check failed)'}", file=out)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="zistack grade",
                                 description="Score a submitted cell against its lab's reference.")
    ap.add_argument("submission", help="your GDS file")
    ap.add_argument("--cell", help="top cell to grade (default: the file's only top cell)")
    ap.add_argument("--json", type=Path, help="also write the result as JSON here")
    a = ap.parse_args(argv)
    t0 = time.time()
    try:
        kit.kit_root()
        res = grade(a.submission, a.cell)
    except (GradeInputError, kit.KitError, FileNotFoundError) as e:
        print(f"zistack grade: error: {e}", file=sys.stderr)
        return 2
    print(f"grading {res['cell']} (lab {res['lab']}) from {a.submission}")
    print_report(res)
    print(f"[time] grade {res['cell']}: {time.time() - t0:.1f} s")
    if a.json:
        if a.json.exists() and a.json.is_dir():
            print(f"zistack grade: error: {a.json} is a folder", file=sys.stderr)
            return 2
        a.json.parent.mkdir(parents=True, exist_ok=True)
        a.json.write_text(json.dumps(res, indent=1) + "\n")
    return 0 if res["passed"] else 1
