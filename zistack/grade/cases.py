"""Draw and grade the graded submissions of tests/cases/ in parallel.

    python -m zistack.grade.cases [--jobs N] [NAME ...]

Writes build/grade/cases/NAME.gds and NAME.json (the grade plus the expectation and whether
it was met). The cases' DRC layouts are checked first, together, in one kit run per job
(zistack.grade.drc_run.run_batch); each grade then reads its DRC from that store. Exit 1 if any case's outcome differs from its expectation: its pass/fail, the
checks that fail, its score, and the reason line each named check must print
(expect["reasons"] = {check: text its detail must contain}).
"""
import argparse
import importlib.util
import json
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass, field
from typing import Callable

from .. import BUILD, ROOT

CASE_DIR = ROOT / "tests" / "cases"
OUT = BUILD / "grade" / "cases"


@dataclass
class Case:
    name: str
    cell: str
    make: Callable
    expect: dict = field(default_factory=dict)
    why: str = ""


def load_cases() -> dict:
    cases = {}
    if str(CASE_DIR) not in sys.path:
        sys.path.insert(0, str(CASE_DIR))     # for the cases' shared helpers (_edit.py)
    for path in sorted(CASE_DIR.glob("[!_]*.py")):
        spec = importlib.util.spec_from_file_location(f"zistack_case_{path.stem}", path)
        mod = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(mod)
        for c in mod.CASES:
            if c.name in cases:
                raise ValueError(f"case {c.name} is defined twice")
            cases[c.name] = c
    return cases


def verdict(case: Case, res: dict) -> list:
    """Reasons the grade differs from the expectation ([] if it meets it)."""
    e, bad = case.expect, []
    status = {c["name"]: c["passed"] for c in res["checks"]}
    if "passed" in e and res["passed"] != e["passed"]:
        bad.append(f"expected {'pass' if e['passed'] else 'fail'}, got "
                   f"{'pass' if res['passed'] else 'fail'}")
    if "fails" in e:
        want = set(e["fails"])
        failed = {n for n, p in status.items() if p is False}
        if failed != want:
            bad.append(f"expected exactly {sorted(want)} to fail, failed: {sorted(failed)}")
    if "score" in e and abs(res["score"] - e["score"]) > 1e-6:
        bad.append(f"expected score {e['score']}, got {res['score']}")
    if "score_below" in e and not res["score"] < e["score_below"]:
        bad.append(f"expected a score below {e['score_below']}, got {res['score']}")
    detail = {c["name"]: c["detail"] for c in res["checks"]}
    for check, text in e.get("reasons", {}).items():
        if text not in detail.get(check, ""):
            bad.append(f"{check}: expected the reason to say {text!r}, it says "
                       f"{detail.get(check, '(check not graded)')!r}")
    return bad


def drc_job(name: str) -> tuple | None:
    """Draw case `name` and write its grade's DRC layout: (layout path, cell); None when the
    lab grades no DRC or the drawing is no valid submission (its grade says why)."""
    from .context import Context
    from .limits import load as load_limits
    from .submission import GradeInputError, load
    case = load_cases()[name]
    OUT.mkdir(parents=True, exist_ok=True)
    gds = OUT / f"{name}.gds"
    case.make(gds)
    try:
        sub = load(gds, case.cell)
    except GradeInputError:
        return None
    limits = load_limits(sub.lab)
    if "drc" not in limits.points:
        return None
    return Context(sub, limits, OUT / "runs").drc_layout(), sub.cell


def run_case(name: str) -> dict:
    from .cli import grade
    case = load_cases()[name]
    OUT.mkdir(parents=True, exist_ok=True)
    gds = OUT / f"{name}.gds"
    case.make(gds)
    t0 = time.time()
    res = grade(gds, case.cell, run_root=OUT / "runs")
    res.update(case=name, expect=case.expect, why=case.why, wall=round(time.time() - t0, 1))
    res["unmet"] = verdict(case, res)
    (OUT / f"{name}.json").write_text(json.dumps(res, indent=1) + "\n")
    return res


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("names", nargs="*")
    ap.add_argument("--jobs", type=int, default=os.cpu_count())
    ap.add_argument("--references", action="store_true",
                    help="grade only the reference cells and print the per-lab score table")
    ap.add_argument("--others", action="store_true",
                    help="grade only the cases that are not reference cells (after --references)")
    a = ap.parse_args(argv)
    cases = load_cases()
    names = a.names or sorted(n for n in cases
                              if (not a.references or n.startswith("ref_"))
                              and (not a.others or not n.startswith("ref_")))
    unknown = [n for n in names if n not in cases]
    if unknown:
        print(f"error: unknown case(s) {unknown}; known: {sorted(cases)}", file=sys.stderr)
        return 2
    t0, bad = time.time(), 0
    with ProcessPoolExecutor(max_workers=a.jobs) as ex:
        jobs = [j for j in ex.map(drc_job, names) if j is not None]
    from .drc_run import run_batch
    n = run_batch(jobs, a.jobs, OUT / "drc_batch")
    print(f"[time] grade cases: DRC of {n} new layouts of {len(jobs)} in {a.jobs} kit runs, "
          f"{time.time() - t0:.1f} s", flush=True)
    with ProcessPoolExecutor(max_workers=a.jobs) as ex:
        futs = {ex.submit(run_case, n): n for n in names}
        for i, f in enumerate(as_completed(futs), 1):
            n = futs[f]
            try:
                r = f.result()
            except Exception as e:  # a crash is a finding, not a pass
                bad += 1
                print(f"[{i}/{len(names)}] {n}: ERROR {e}")
                continue
            ok = not r["unmet"]
            bad += not ok
            fails = [c["name"] for c in r["checks"] if c["passed"] is False]
            print(f"[{i}/{len(names)}] {n:28s} {r['cell']:13s} {r['score']:5.1f}/100 "
                  f"fails={fails or '-'}  {'as expected' if ok else 'UNEXPECTED: ' + '; '.join(r['unmet'])}"
                  f"  ({r['wall']} s)")
    print(f"[time] grade cases: {len(names)} in {time.time() - t0:.1f} s")
    if a.references:
        table(names)
    return 1 if bad else 0


def table(names):
    """Per-lab score table of graded cases."""
    rows = [json.loads((OUT / f"{n}.json").read_text()) for n in names if (OUT / f"{n}.json").exists()]
    for lab in sorted({r["lab"] for r in rows}):
        print(f"lab {lab}: " + ", ".join(f"{r['cell']} {r['score']:g}/100"
                                         for r in sorted(rows, key=lambda r: r["cell"]) if r["lab"] == lab))


if __name__ == "__main__":
    sys.exit(main())
