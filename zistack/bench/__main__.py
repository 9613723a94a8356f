"""python -m zistack.bench [powerup] [fmax] [cdm] [--quick] [--workers N] [--no-report]"""
import argparse
import sys
import time

from . import cdm, common, fmax, powerup, report


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m zistack.bench", description=__doc__)
    ap.add_argument("benches", nargs="*", help="powerup, fmax, cdm (default: all three)")
    ap.add_argument("--quick", action="store_true", help="the reduced set of tests/test_benches.py, no report")
    ap.add_argument("--workers", type=int, default=2, help="parallel ngspice runs (default 2)")
    ap.add_argument("--no-report", action="store_true", help="do not rewrite reports/*.md")
    a = ap.parse_args(argv)
    a.benches = a.benches or ["powerup", "fmax", "cdm"]
    bad = [b for b in a.benches if b not in ("powerup", "fmax", "cdm")]
    if bad:
        ap.error(f"unknown bench(es) {bad}; choose from powerup, fmax, cdm")
    cmd = "python -m zistack.bench " + " ".join(a.benches) + f" --workers {a.workers}"
    t0 = time.monotonic()
    res, ok = {}, True
    for b in a.benches:
        with common.Timer(f"bench {b}") as tm:
            res[b] = {"powerup": powerup.run, "fmax": fmax.run, "cdm": cdm.run}[b](quick=a.quick, workers=a.workers)
        res[b]["elapsed_s"], res[b]["workers"] = round(tm.dt, 1), a.workers
        common.save(b + ("_quick" if a.quick else ""), res[b])
    if "powerup" in res:
        bad = [r for r in res["powerup"]["rows"] if not r["ok"]]
        print(f"powerup: {len(res['powerup']['rows']) - len(bad)}/{len(res['powerup']['rows'])} presets correct")
        for r in bad:
            print(f"  WRONG PRESET {r['cell']} {r['corner']} ramp {r['ramp']} A={r['a']}: "
                  f"{r['hi_node']}={r['v_hi']:.3f} {r['lo_node']}={r['v_lo']:.3f} Y={r['y']:.3f}")
        ok &= not bad
    if "fmax" in res:
        for r in res["fmax"]["rows"]:
            print(f"fmax {r['cell']:14s} {r['corner']}: {common.eng(r['fmax'], 'Hz')} ({r['limit']}); "
                  f"full swing {common.eng(r['f_swing'], 'Hz')}")
        ok &= all(r["found"] for r in res["fmax"]["rows"])
    if "cdm" in res:
        from .cdm import worst
        for r in res["cdm"]["rows"]:
            if r["td"] == res["cdm"]["td_main"]:
                d, v = worst(r)
                print(f"cdm {r['rx']:13s} {r['tx']:13s} {r['pin']} {'+' if r['pol'] > 0 else '-'}: "
                      f"worst Rx |Vg| {v:.2f} V ({d})")
    if not a.quick and not a.no_report:
        for p in report.write(res, cmd):
            print(f"wrote {p}")
    print(f"[time] benches total: {time.monotonic() - t0:.1f} s")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
