"""The zs_block flow: ORFS stage by stage, then kit DRC, kit LVS, Icarus gate-level
simulation and OpenSTA, each with its wall time; writes build/block/results.json and
reports/block.md. Exit status 0 only if every verdict passes.

    python -m zistack.block [--cores N] [--views DIR] [--work DIR] [--report FILE]
                            [--checks-only]

--views   folder with zistack.lef, zistack.v, zistack.cdl and the three Liberty corners
          (default lib/); --checks-only reuses the ORFS results already in --work.
"""
import argparse
import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from .. import BUILD, ROOT, kit
from ..cells import CELLS
from ..verify.drc import count_lyrdb
from ..verify.lvs import DECK_FAIL, DECK_PASS, OUTCOME, mismatch_reason

DESIGN = "zs_block"
BLOCK = ROOT / "block"
STAGES = ("synth", "floorplan", "place", "cts", "route", "finish")
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C")
KIT_FILL = re.compile(r"^sg13g2_(fill|decap)_\d+$")
ZS_FILL = {n for n, c in CELLS.items() if c.family == "fill"}
SORRY = "sorry: ifnone"


class FlowError(RuntimeError):
    pass


def flow_home() -> Path:
    fh = os.environ.get("FLOW_HOME")
    if not fh or not (Path(fh) / "Makefile").is_file():
        raise FlowError("FLOW_HOME must point at OpenROAD-flow-scripts' flow/ folder")
    return Path(fh)


def kit_ref() -> Path:
    return kit.kit_root() / "libs.ref/sg13g2_stdcell"


def view_files(views: Path) -> dict:
    files = {"lef": views / "zistack.lef", "v": views / "zistack.v", "cdl": views / "zistack.cdl"}
    files.update({c: views / f"zistack_{c}.lib" for c in CORNERS})
    return files


def gds_files() -> list:
    return [BUILD / "gds" / f"{n}.gds" for n in sorted(CELLS)]


def env() -> dict:
    e = dict(os.environ, TMPDIR="/tmp", NO_COLOR="1", PDK="ihp-sg13g2")
    # OpenMP threads that spin while waiting make global placement crawl (40-70 s instead
    # of well under 1 s for this block) whenever the machine has fewer free cores than
    # threads, e.g. on a busy or small CI runner.
    e.setdefault("OMP_WAIT_POLICY", "PASSIVE")
    return e


def run(cmd, log: Path, cwd: Path = ROOT, extra_env=None) -> tuple:
    """Run cmd with stdout+stderr into log; returns (rc, seconds)."""
    e = env()
    e.update(extra_env or {})
    t0 = time.monotonic()
    with open(log, "w") as f:
        rc = subprocess.run([str(c) for c in cmd], cwd=cwd, stdout=f, stderr=subprocess.STDOUT,
                            env=e).returncode
    return rc, round(time.monotonic() - t0, 1)


def say(msg: str) -> None:
    print(msg, flush=True)


def tail(log: Path, n: int = 25) -> str:
    return "\n".join(log.read_text(errors="replace").splitlines()[-n:])


def _gds_digest(h, data: bytes) -> None:
    """Hash a GDS stream without its BGNLIB/BGNSTR timestamps (rewritten on every build)."""
    i = 0
    while i + 4 <= len(data):
        n = int.from_bytes(data[i:i + 2], "big")
        if n < 4:
            break
        if data[i + 2:i + 4] in (b"\x01\x02", b"\x05\x02"):
            h.update(data[i:i + 4])
        else:
            h.update(data[i:i + n])
        i += n
    h.update(data[i:])


def input_files(views: Path) -> list:
    """Everything the block results depend on (the tests compare this digest)."""
    files = sorted(p for p in BLOCK.iterdir() if p.is_file())
    files += sorted((ROOT / "zistack/block").glob("*.py"))
    return files + sorted(view_files(views).values()) + gds_files()


def input_digest(views: Path) -> str:
    h = hashlib.sha256()
    for p in input_files(views):
        h.update(str(p.relative_to(ROOT) if p.is_relative_to(ROOT) else p).encode() + b"\0")
        if not p.is_file():
            h.update(b"<missing>")
        elif p.suffix == ".gds":
            _gds_digest(h, p.read_bytes())
        else:
            h.update(p.read_bytes())
    return h.hexdigest()


# ------------------------------------------------------------------------ ORFS

def orfs(work: Path, views: Path, cores: int, times: dict) -> None:
    make = ["make", "-f", flow_home() / "Makefile", f"DESIGN_CONFIG={BLOCK / 'config.mk'}",
            f"WORK_HOME={work}", f"NUM_CORES={cores}", f"ZS_ROOT={ROOT}", f"ZS_VIEWS={views}",
            f"ZS_GDS={BUILD / 'gds'}"]
    for d in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / d, ignore_errors=True)
    for stage in STAGES:
        log = work / f"orfs_{stage}.log"
        rc, secs = run(make + [stage], log)
        times[stage] = secs
        say(f"[time] {stage:<10} {secs:6.1f} s")
        if rc:
            raise FlowError(f"ORFS stage {stage} failed (rc {rc}); {log}:\n{tail(log)}")


# ------------------------------------------------------------------------ checks

def check_drc(res: Path, work: Path, cores: int) -> dict:
    run_dir = work / "drc"
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    log = run_dir / "run_drc.console.log"
    rc, secs = run([kit.kit_python(), kit.drc_dir() / "run_drc.py", f"--path={res / '6_final.gds'}",
                    f"--topcell={DESIGN}", f"--run_dir={run_dir}", f"--mp={cores}",
                    "--no_density"], log, cwd=run_dir)
    reports = sorted(run_dir.glob("*.lyrdb"))
    counts = {}
    for r in reports:
        for k, v in count_lyrdb(r).items():
            counts[k] = counts.get(k, 0) + v
    text = log.read_text(errors="replace")
    said_clean = "No DRC violations detected" in text
    total = sum(counts.values())
    ok = bool(reports) and total == 0 and said_clean and rc == 0
    note = "" if reports else "no .lyrdb written"
    if bool(reports) and (total == 0) != said_clean:
        ok, note = False, "report and log disagree"
    return dict(ok=ok, seconds=secs, violations=total, by_rule=counts, rc=rc, note=note,
                reports=[str(r) for r in reports], log=str(log))


def check_lvs(res: Path, work: Path, views: Path) -> dict:
    run_dir = work / "lvs"
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    t0 = time.monotonic()
    masters = f"{kit_ref() / 'cdl/sg13g2_stdcell.cdl'} {views / 'zistack.cdl'}"
    top = run_dir / f"{DESIGN}_top.cdl"
    log = run_dir / "write_cdl.log"
    rc, _ = run(["openroad", "-exit", "-no_init", "-no_splash", BLOCK / "write_cdl.tcl"], log,
                extra_env=dict(ZS_RESULTS=str(res), ZS_CDL=str(top), ZS_MASTERS_CDL=masters))
    if rc or not top.is_file():
        return dict(ok=False, seconds=0, note=f"write_cdl failed, see {log}")
    cdl = run_dir / f"{DESIGN}_lvs.cdl"
    cdl.write_text("".join(Path(p).read_text() + "\n" for p in
                           [top, kit_ref() / "cdl/sg13g2_stdcell.cdl", views / "zistack.cdl"]))
    unconnected = len(re.findall(r"_unconnected_\d+", top.read_text()))
    console = run_dir / "run_lvs.console.log"
    rc, _ = run([kit.kit_python(), kit.lvs_dir() / "run_lvs.py", f"--layout={res / '6_final.gds'}",
                 f"--netlist={cdl}", f"--topcell={DESIGN}", f"--run_dir={run_dir}",
                 "--run_mode=deep"], console, cwd=run_dir)
    secs = round(time.monotonic() - t0, 1)
    logs = sorted(run_dir.glob("lvs_run_*.log"))
    m = OUTCOME.search(logs[0].read_text()) if logs else None
    deck_log = run_dir / "6_final.log"
    deck = deck_log.read_text(errors="replace") if deck_log.is_file() else ""
    deck_v = "PASS" if DECK_PASS in deck else "FAIL" if DECK_FAIL in deck else None
    outcome = m.group(1) if m else None
    ok = outcome == "PASS" and deck_v == "PASS"
    note = ""
    if outcome != deck_v:
        note = f"verdicts disagree or missing: run log {outcome}, deck log {deck_v}"
    elif not ok and (run_dir / "6_final.lvsdb").is_file():
        note = mismatch_reason(run_dir / "6_final.lvsdb")
    return dict(ok=ok, seconds=secs, outcome=outcome, deck=deck_v, rc=rc, note=note,
                unconnected_in_cdl=unconnected, cdl=str(cdl), log=str(logs[0]) if logs else str(console))


def check_sim(res: Path, work: Path, views: Path) -> dict:
    run_dir = work / "sim"
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    v = kit_ref() / "verilog"
    t0 = time.monotonic()
    log = run_dir / "iverilog.log"
    vvp = run_dir / "tb.vvp"
    rc, _ = run(["iverilog", "-g2012", "-o", vvp, BLOCK / "tb_zs_block.v", res / "6_final.v",
                 v / "sg13g2_stdcell.v", v / "sg13g2_udp.v", views / "zistack.v"], log, cwd=run_dir)
    comp = [ln for ln in log.read_text(errors="replace").splitlines() if SORRY not in ln]
    if rc or not vvp.is_file():
        return dict(ok=False, seconds=round(time.monotonic() - t0, 1),
                    note="iverilog failed: " + " | ".join(comp[-5:]))
    slog = run_dir / "vvp.log"
    rc, _ = run(["vvp", "-n", vvp], slog, cwd=run_dir)
    out = slog.read_text(errors="replace")
    line = next((ln for ln in out.splitlines() if ln.startswith(("PASS", "FAIL"))), "")
    ok = rc == 0 and line.startswith("PASS") and "FAIL" not in out and "MISMATCH" not in out
    return dict(ok=ok, seconds=round(time.monotonic() - t0, 1), rc=rc, line=line,
                compile_messages=comp, log=str(slog))


def check_sta(res: Path, work: Path, views: Path) -> dict:
    run_dir = work / "sta"
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    log = run_dir / "sta.log"
    rc, secs = run(["sta", "-no_init", "-no_splash", "-exit", BLOCK / "sta.tcl"], log, cwd=run_dir,
                   extra_env=dict(ZS_RESULTS=str(res), ZS_LIB=str(views / "zistack_typ_1p20V_25C.lib"),
                                  ZS_KIT_LIB=str(flow_home() / "platforms/ihp-sg13g2/lib/"
                                                 "sg13g2_stdcell_typ_1p20V_25C.lib")))
    text = log.read_text(errors="replace")
    lines = text.splitlines()
    try:
        a, b = lines.index("ZS-LIB-BEGIN"), lines.index("ZS-LIB-END")
        lib_msgs = [ln for ln in lines[a + 1:b] if re.search(r"\b(warning|error)\b", ln, re.I)]
        lib_ok = True
    except ValueError:
        lib_msgs, lib_ok = ["Liberty read markers missing (sta stopped early?)"], False
    messages = [ln for ln in lines if re.match(r"\s*(Error|Warning)\b", ln)]
    errors = [ln for ln in messages if re.match(r"\s*Error\b", ln)]
    val = lambda key: (re.search(rf"^{key} (\S+)", text, re.M) or [None, None])[1]
    through = []
    for m in re.finditer(r"^ZS-THROUGH (\S+)\s+(\S+)\s+setup_slack (.+)$", text, re.M):
        through.append(dict(inst=m.group(1), cell=m.group(2), setup_slack=m.group(3).strip()))
    violators = text.split("ZS-CHECK-TYPES-END")[0].split("ZS-HOLD-WNS")[-1]
    viol = re.findall(r"^\S+.*\(VIOLATED\)", violators, re.M)
    lib_clean = lib_ok and not lib_msgs
    ok = rc == 0 and lib_clean and not errors and "ZS-CHECK-TYPES-END" in text
    wns, hold = val("ZS-WNS"), val("ZS-HOLD-WNS")
    met = wns is not None and float(wns) >= 0 and hold is not None and float(hold) >= 0
    return dict(ok=ok, liberty_read_clean=lib_clean, liberty_messages=lib_msgs, messages=messages,
                seconds=secs, rc=rc, wns=wns, tns=val("ZS-TNS"), hold_wns=hold,
                timing_met=met, slew_cap_fanout_violations=len(viol), through=through,
                log=str(log))


def odb_report(res: Path, work: Path) -> dict:
    log = work / "odb_report.log"
    rc, _ = run(["openroad", "-exit", "-no_init", "-no_splash", BLOCK / "odb_report.tcl"], log,
                extra_env=dict(ZS_RESULTS=str(res)))
    text = log.read_text(errors="replace")
    if rc:
        raise FlowError(f"odb report failed; {log}:\n{tail(log)}")
    m = re.search(r"^ZS-AREA die (\S+) (\S+) core (\S+) (\S+)", text, re.M)
    die, core = (float(m.group(1)), float(m.group(2))), (float(m.group(3)), float(m.group(4)))
    cells = {}
    for name, n, area in re.findall(r"^ZS-CELL (\S+) (\d+) (\S+)", text, re.M):
        cells[name] = dict(count=int(n), area=float(area))
    fill = lambda n: KIT_FILL.match(n) or n in ZS_FILL
    placed = sum(c["count"] * c["area"] for n, c in cells.items() if not fill(n))
    core_area = core[0] * core[1]
    return dict(die_um=die, core_um=core, core_area=core_area, cell_area=round(placed, 2),
                utilisation=round(100 * placed / core_area, 2), cells=cells)


def versions() -> dict:
    def first(cmd):
        try:
            out = subprocess.run(cmd, capture_output=True, text=True, env=env(), timeout=60)
            return ((out.stdout or out.stderr).strip().splitlines() or ["?"])[-1].strip()
        except (OSError, subprocess.TimeoutExpired):
            return "?"
    return {"OpenROAD": first(["openroad", "-version"]), "Yosys": first(["yosys", "-V"]),
            "KLayout": first(["klayout", "-v"]),
            "Icarus Verilog": first(["sh", "-c", "iverilog -V 2>&1 | head -1"]),
            "OpenSTA": first(["sta", "-version"])}


# ------------------------------------------------------------------------ main

def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m zistack.block", description=__doc__.split("\n")[0])
    ap.add_argument("--cores", type=int, default=len(os.sched_getaffinity(0)))
    ap.add_argument("--views", type=Path, default=ROOT / "lib")
    ap.add_argument("--work", type=Path, default=BUILD / "block")
    ap.add_argument("--report", type=Path, default=ROOT / "reports/block.md")
    ap.add_argument("--checks-only", action="store_true")
    a = ap.parse_args(argv)
    views, work = a.views.resolve(), a.work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    res = work / "results/ihp-sg13g2" / DESIGN / "base"
    out = dict(design=DESIGN, cores=a.cores, views=str(views), times={}, checks={},
               command="make block", argv=sys.argv[1:] if argv is None else argv)
    t_all = time.monotonic()
    out["inputs_sha256"] = input_digest(views)
    (work / "results.json").unlink(missing_ok=True)
    try:
        missing = [str(p) for p in list(view_files(views).values()) + gds_files() if not p.is_file()]
        if missing:
            raise FlowError("missing inputs (run `make layout` and build the lib/ views):\n  "
                            + "\n  ".join(missing))
        if not a.checks_only:
            orfs(work, views, a.cores, out["times"])
        if not (res / "6_final.gds").is_file():
            raise FlowError(f"no {res / '6_final.gds'}")
        out["layout"] = odb_report(res, work)
        present = set(out["layout"]["cells"])
        absent = sorted(set(CELLS) - present)
        out["checks"]["coverage"] = dict(ok=not absent, absent=absent)
        say(f"[check] coverage   {'PASS' if not absent else 'FAIL, absent: ' + ' '.join(absent)}")
        for name, fn in (("drc", lambda: check_drc(res, work, a.cores)),
                         ("lvs", lambda: check_lvs(res, work, views)),
                         ("sim", lambda: check_sim(res, work, views)),
                         ("sta", lambda: check_sta(res, work, views))):
            r = fn()
            out["checks"][name] = r
            out["times"][name] = r.get("seconds", 0)
            say(f"[time] {name:<10} {r.get('seconds', 0):6.1f} s   {'PASS' if r['ok'] else 'FAIL'}"
                + (f"  ({r['note']})" if r.get("note") else ""))
    except (FlowError, kit.KitError) as e:
        out["error"] = str(e)
        say(f"ERROR: {e}")
    out["times"]["total"] = round(time.monotonic() - t_all, 1)
    out["versions"] = versions()
    out["flow_home"] = os.environ.get("FLOW_HOME", "?")
    out["kit"] = str(Path(os.environ.get("PDK_ROOT", "?")) / "ihp-sg13g2")
    out["ok"] = "error" not in out and all(c["ok"] for c in out["checks"].values()) \
        and set(out["checks"]) == {"coverage", "drc", "lvs", "sim", "sta"}
    (work / "results.json").write_text(json.dumps(out, indent=1, default=str) + "\n")
    from .report import write_report
    a.report.parent.mkdir(parents=True, exist_ok=True)
    a.report.write_text(write_report(out))
    say(f"[time] {'total':<10} {out['times']['total']:6.1f} s")
    say(f"zs_block: {'PASS' if out['ok'] else 'FAIL'}; {work / 'results.json'}, {a.report}")
    return 0 if out["ok"] else 1
