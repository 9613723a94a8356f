"""The wall time of every stage of a run (build/times.txt, written by the Makefile's `timed`),
as a table with their sum, the run's whole wall clock (build/started .. build/finished, venv
set-up and everything between the stages included) and the machine's cores; `--record` stores
the whole wall clock as the CI-time figure (zistack.figures: `make test` within 60 minutes on a
2-core machine).

    python -m zistack.stagetimes [--record [--conditions TEXT]] [--times build/times.txt]
"""
import argparse
import os
import sys
from pathlib import Path

from . import BUILD, figures

TIMES = BUILD / "times.txt"
LIMIT_S = 3600
CORES = 2


def read(path: Path = TIMES) -> list:
    """[(stage, seconds)] in run order (a stage printed twice, outer and inner, keeps the last)."""
    if not Path(path).is_file():
        raise FileNotFoundError(f"{path} does not exist: run `make` or `make test` first")
    rows = []
    for line in Path(path).read_text().splitlines():
        w = line.split()
        if len(w) >= 3 and w[0] == "[time]":
            rows.append((w[1], float(w[2])))
    return rows


def outer(rows: list) -> list:
    """The stages of the top-level run: an inner `[time] x` right before an outer `[time] x`
    of the same name is dropped (the outer one includes it)."""
    out = []
    for name, s in rows:
        if out and out[-1][0] == name:
            out[-1] = (name, s)
        else:
            out.append((name, s))
    return out


def wall_clock(folder: Path = BUILD) -> float | None:
    """Seconds from build/started (the Makefile's first step) to build/finished (written after
    pytest), or None when the run has no such pair."""
    try:
        t0, t1 = float((folder / "started").read_text()), float((folder / "finished").read_text())
    except (FileNotFoundError, ValueError):
        return None
    return t1 - t0 if t1 >= t0 else None


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--times", default=str(TIMES))
    ap.add_argument("--record", action="store_true",
                    help="store the total as the CI-time figure (run on the 2-core machine)")
    ap.add_argument("--conditions", default="",
                    help="with --record: what else the figure's conditions must say (the commit "
                         "measured, how the cores were limited, the test count)")
    a = ap.parse_args(argv)
    try:
        rows = outer(read(Path(a.times)))
    except FileNotFoundError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    cores = len(os.sched_getaffinity(0))
    stages = sum(s for _, s in rows)
    whole = wall_clock(Path(a.times).parent)
    print(f"| stage | wall s |\n|---|---|")
    for name, s in rows:
        print(f"| {name} | {s:.1f} |")
    print(f"| sum of the stages | {stages:.1f} ({stages / 60:.1f} min) |")
    if whole is not None:
        print(f"| **whole run** (venv set-up and all) | **{whole:.1f}** ({whole / 60:.1f} min on {cores} cores) |")
    total = whole if whole is not None else stages
    if a.record:
        met = cores <= CORES and total <= LIMIT_S
        figures.record("ci_time", [figures.Figure(
            "make test wall time (clean clone)", f"<= {LIMIT_S / 60:.0f} min on {CORES} cores",
            f"{total / 60:.1f} min on {cores} cores", met, "make test; python -m zistack.stagetimes --record",
            ("the whole run's wall clock, build/started .. build/finished" if whole is not None
             else "the sum of the stages timed by the Makefile (build/times.txt)")
            + (f"; {a.conditions}" if a.conditions else ""))])
    return 0


if __name__ == "__main__":
    sys.exit(main())
