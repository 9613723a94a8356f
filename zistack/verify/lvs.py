"""Kit KLayout LVS of one cell against a CDL holding its .SUBCKT.

    res = run_lvs(Path("x.gds"), "zs_inv", Path("zs_inv.cdl"), Path("build/lvs/zs_inv"))
    res.passed, res.reason

run_lvs.py exits 0 even on a mismatch, so the verdict is read from text, twice:
  1. the wrapper's summary in <run_dir>/lvs_run_<timestamp>.log, row
     "| Outcome | Comparison mode: PASS (netlists match)." (or "FAIL (netlists do not match).")
  2. the deck's own log <run_dir>/<gds stem>.log, line "INFO : Congratulations! Netlists match."
     or "ERROR : Netlists don't match" (written by sg13g2.lvs).
Both must say PASS for a pass; a missing or contradictory verdict raises VerifyError.
On FAIL, `reason` lists the unmatched circuits/devices/nets/pins from the .lvsdb.
Results are kept by content in build/lvs_store/<digest>/ (the layout's structure,
zistack.build.structure_digest; the top cell; the CDL; the kit's LVS deck files and this code):
the same layout against the same schematic is not run again (make lvs, the grader on a
reference, the tests), its verdict, reason, extracted netlist and .lvsdb are copied into the
run folder as a run would leave them.

CLI: python -m zistack.verify.lvs GDS TOPCELL CDL RUN_DIR   (exit 1 on mismatch, 2 on error)
"""
import hashlib
import json
import re
import sys
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import klayout.db as db

from .. import BUILD, files, kit
from ..build import structure_digest
from . import VerifyError
from ._proc import check_cell, clear, run_logged

STORE = BUILD / "lvs_store"

OUTCOME = re.compile(r"\|\s*Outcome\s*\|\s*Comparison mode: (PASS|FAIL)\b")
DECK_PASS = "Congratulations! Netlists match."
DECK_FAIL = "ERROR : Netlists don't match"


@dataclass
class LvsResult:
    passed: bool
    log: Path            # the wrapper's lvs_run_*.log that carries the verdict
    extracted: Path      # layout netlist extracted by the deck
    lvsdb: Path
    seconds: float
    reason: str = ""     # empty on pass

    def summary(self) -> str:
        v = "PASS" if self.passed else f"FAIL ({self.reason})"
        return f"LVS {v} in {self.seconds:.1f} s, log {self.log}"


def mismatch_reason(lvsdb: Path, limit: int = 8) -> str:
    """Short text naming what did not match, read from the cross-reference in the .lvsdb."""
    lvs = db.LayoutVsSchematic()
    lvs.read(str(lvsdb))
    xref = lvs.xref()
    if xref is None:
        return "no cross-reference in lvsdb"
    ok = db.NetlistCrossReference.Match
    out = []

    def nm(o, attr):
        if o is None:
            return "-"
        v = getattr(o, attr)
        return v() if callable(v) else v

    for cp in xref.each_circuit_pair():
        if cp.status() == ok:
            continue
        out.append(f"circuit {nm(cp.first(), 'name')}/{nm(cp.second(), 'name')}: {cp.status()}")
        for kind, it, attr in (("device", xref.each_device_pair, "expanded_name"),
                               ("pin", xref.each_pin_pair, "name"),
                               ("net", xref.each_net_pair, "name")):
            for p in it(cp):
                if p.status() != ok:
                    out.append(f"{kind} {nm(p.first(), attr)}/{nm(p.second(), attr)}: {p.status()}")
    if len(out) > limit:
        out = out[:limit] + [f"... {len(out) - limit} more"]
    return "; ".join(out) or "netlists differ (no detail in lvsdb)"


@lru_cache(maxsize=1)
def _checker_stamp() -> str:
    return kit.files_stamp(kit.lvs_dir(), Path(__file__))


def _key(gds: Path, topcell: str, cdl: Path) -> str:
    h = hashlib.sha256(_checker_stamp().encode())
    h.update(f"{structure_digest(gds)} {topcell}\n".encode() + cdl.read_bytes())
    return h.hexdigest()


def _from_store(key: str, run_dir: Path, stem: str) -> LvsResult | None:
    d = STORE / key
    if not (d / "result.json").is_file():
        return None
    r = json.loads((d / "result.json").read_text())
    log, lvsdb, extracted = (run_dir / "lvs_run_stored.log", run_dir / f"{stem}.lvsdb",
                             run_dir / f"{stem}_extracted.cir")
    for src, dst in ((d / "run.log", log), (d / "deck.lvsdb", lvsdb), (d / "extracted.cir", extracted)):
        files.write_bytes(dst, src.read_bytes())
    return LvsResult(r["passed"], log, extracted, lvsdb, 0.0, r["reason"])


def _to_store(key: str, res: LvsResult) -> None:
    d = STORE / key
    d.mkdir(parents=True, exist_ok=True)
    for src, name in ((res.log, "run.log"), (res.lvsdb, "deck.lvsdb"), (res.extracted, "extracted.cir")):
        files.write_bytes(d / name, Path(src).read_bytes())
    files.write_text(d / "result.json", json.dumps({"passed": res.passed, "reason": res.reason}) + "\n")


def run_lvs(gds: Path, topcell: str, cdl: Path, run_dir: Path) -> LvsResult:
    gds, cdl, run_dir = Path(gds).resolve(), Path(cdl).resolve(), Path(run_dir).resolve()
    check_cell(gds, topcell)
    if not cdl.is_file():
        raise VerifyError(f"CDL file not found: {cdl}")
    if not re.search(rf"^\s*\.SUBCKT\s+{re.escape(topcell)}\s", cdl.read_text(), re.I | re.M):
        raise VerifyError(f"CDL {cdl} has no .SUBCKT {topcell}")
    run_dir.mkdir(parents=True, exist_ok=True)
    stem = gds.stem
    clear(run_dir, ["lvs_run_*.log", f"{stem}.log", f"{stem}.lvsdb", f"{stem}_extracted.cir"])
    key = _key(gds, topcell, cdl)
    known = _from_store(key, run_dir, stem)
    if known is not None:
        return known
    console = run_dir / "run_lvs.console.log"
    cmd = [kit.kit_python(), str(kit.lvs_dir() / "run_lvs.py"), f"--layout={gds}",
           f"--netlist={cdl}", f"--topcell={topcell}", f"--run_dir={run_dir}"]
    rc, secs = run_logged(cmd, console, run_dir)

    logs = sorted(run_dir.glob("lvs_run_*.log"))
    if len(logs) != 1:
        raise VerifyError(f"LVS (rc {rc}) left {len(logs)} lvs_run_*.log files; see {console}")
    m = OUTCOME.search(logs[0].read_text())
    if not m:
        raise VerifyError(f"LVS (rc {rc}) gave no PASS/FAIL outcome in {logs[0]}")
    deck_log = run_dir / f"{stem}.log"
    deck = deck_log.read_text() if deck_log.is_file() else ""
    deck_verdict = "PASS" if DECK_PASS in deck else "FAIL" if DECK_FAIL in deck else None
    if deck_verdict != m.group(1):
        raise VerifyError(f"LVS verdicts disagree: {logs[0]} says {m.group(1)}, "
                          f"{deck_log} says {deck_verdict}")
    passed = m.group(1) == "PASS"
    lvsdb, extracted = run_dir / f"{stem}.lvsdb", run_dir / f"{stem}_extracted.cir"
    if not extracted.is_file() or not lvsdb.is_file():
        raise VerifyError(f"LVS wrote no {extracted.name} / {lvsdb.name}; see {console}")
    reason = "" if passed else mismatch_reason(lvsdb)
    res = LvsResult(passed, logs[0], extracted, lvsdb, secs, reason)
    _to_store(key, res)
    return res


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 4:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    try:
        res = run_lvs(Path(argv[0]), argv[1], Path(argv[2]), Path(argv[3]))
    except VerifyError as e:
        print(f"{argv[1]}: LVS ERROR: {e}", file=sys.stderr)
        return 2
    print(f"{argv[1]}: {res.summary()}")
    return 0 if res.passed else 1


if __name__ == "__main__":
    sys.exit(main())
