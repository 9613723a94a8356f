"""Logic after extraction: ngspice on the extracted netlists (build/pex/<cell>.spice).

    python -m zistack.char.logic [CELL ...] [--corners typ,slow[,fast]] [--workers N]

Thresholds (stated, VDD of the corner): logic 1 is V > 0.9 VDD, logic 0 is V < 0.1 VDD.

Cells with an input (inverting rx/tx cells, their stacked STC/Latch variants), per corner:
  DC    one operating point per input state, stack gate nodes nodeset to the wanted state
        (VP/TH high, VN/TL low); Y must be full-swing and equal the catalogue function.
  power-up  VDD ramps 0 -> VDD in 1 us with A held, then A toggles twice (50 ps edges, 100 ns
        holds). Two copies start with A = 0 and A = 1; each drives one kit sg13g2_inv_1. Y is
        sampled at the end of every hold: nothing is preset, so this shows that the in-cell tie
        circuits / the latch come up right from a supply ramp.
Tie cells: DC output level unloaded and with 10 uA drawn (tiehi: from L_HI to VSS; tielo: from
  VDD into L_LO); both must stay within 10 % of the rail. Also the current the cell delivers with
  its output forced to 0.9 VDD (tiehi) / 0.1 VDD (tielo): must be >= 10 uA. And the unloaded level
  at the end of a 1 us VDD ramp (start-up through the diode-connected device).
Tap and fill: pins VDD and VSS present as distinct ports of the extracted netlist, and the DC
  current VDD -> VSS at the corner's VDD (tapless fill: substrate node tied to VSS) below
  1 pA. Justification: the extracted netlist of a cell without devices holds only
  capacitors; any DC path would be a short or a device that should not be there. 1 pA is 3 %
  of the kit sg13g2_inv_1 leakage at tt 25 C (34 pA); ngspice's node shunt (rshunt 1e15 Ohm,
  needed for the floating well net of the fill) adds 1.2 fA per node.

Results: build/char/logic.json (per cell and corner: values, limits, pass); decks and logs in
build/char/logic/.
"""
import argparse
import json
import sys
import time

from .. import BUILD
from ..cells import CELLS
from . import spice
from .bench import CORNERS, Dut, evaluate, fmt, header, input_pins, output_pin, states

OUT = BUILD / "char" / "logic.json"
RUN = BUILD / "char" / "logic"
HI, LO = 0.9, 0.1              # fractions of VDD
ILOAD = 10e-6                  # tie load current, A
IDC_MAX = 1e-12                # tap/fill VDD-VSS DC current bound, A
T_RAMP, T_HOLD, T_EDGE = 1e-6, 100e-9, 50e-12


def deck_inv(cell: str, ck: str) -> str:
    c = CORNERS[ck]
    d, load = Dut(cell), Dut("sg13g2_inv_1")
    a, y = input_pins(cell)[0], output_pin(cell)
    v = c.vdd
    lines = [header(c, [d, load], f"logic after extraction: {cell}"),
             f"Vdd vdd 0 PWL(0 0 {fmt(T_RAMP)} {fmt(v)})", "Vss vss 0 0",
             # DC copy: own supply at VDD
             f"Vdc vdc 0 {fmt(v)}", "Vadc adc 0 0",
             d.inst("Xdc", **{a: "adc", y: "ydc", "VDD": "vdc", "VSS": "vss"}),
             load.inst("Xldc", A="ydc", Y="nldc", VDD="vdc", VSS="vss"),
             d.nodesets("Xdc", v)]
    t0 = T_RAMP + T_HOLD
    for s0 in (0, 1):
        pts, t, lvl = [0, 0, T_RAMP, s0 * v], t0, s0    # a high input ramps with VDD
        for _ in range(2):
            pts += [t, lvl * v, t + T_EDGE, (1 - lvl) * v]
            t, lvl = t + T_HOLD, 1 - lvl
        pwl = " ".join(fmt(x) for x in pts)
        lines += [f"Va{s0} a{s0} 0 PWL({pwl})", d.inst(f"Xp{s0}", **{a: f"a{s0}", y: f"y{s0}", "VDD": "vdd", "VSS": "vss"}),
                  load.inst(f"Xl{s0}", A=f"y{s0}", Y=f"nl{s0}", VDD="vdd", VSS="vss")]
    tend = t0 + 2 * T_HOLD + T_HOLD
    ctl = [".control", "set noaskquit", "set num_threads=1"]
    for k, st in enumerate(states(cell)):
        ctl += [f"alter Vadc dc = {fmt(st[a] * v)}", "op", f"let dy{k} = v(ydc)",
                f"echo RESULT dc{k} $&dy{k}"]
    ctl += [f"tran 1n {fmt(tend)}"]
    for s0 in (0, 1):
        for j in range(3):
            tj = t0 + j * T_HOLD - 1e-9
            ctl += [f"meas tran p{s0}_{j} find v(y{s0}) at={fmt(tj)}"]
        ctl += [f"echo RESULT p{s0}_0 $&p{s0}_0 p{s0}_1 $&p{s0}_1 p{s0}_2 $&p{s0}_2"]
    ctl += [".endc", ".end"]
    return "\n".join(lines + ctl) + "\n"


def check_inv(cell: str, ck: str, r: dict) -> dict:
    v = CORNERS[ck].vdd
    a = input_pins(cell)[0]
    checks = []
    for k, st in enumerate(states(cell)):
        checks.append(_level(f"DC {a}={st[a]}", r.get(f"dc{k}"), evaluate(cell, st), v))
    for s0 in (0, 1):
        for j in range(3):
            av = s0 if j % 2 == 0 else 1 - s0
            checks.append(_level(f"power-up A0={s0} hold {j + 1} {a}={av}", r.get(f"p{s0}_{j}"),
                                 evaluate(cell, {a: av}), v))
    return _verdict(checks)


def _level(name, val, want, v):
    ok = val is not None and val == val and ((val > HI * v) if want else (val < LO * v))
    lim = f"> {fmt(HI * v)} V" if want else f"< {fmt(LO * v)} V"
    return {"check": name, "want": want, "value_V": val, "limit": lim, "pass": bool(ok)}


def _verdict(checks):
    return {"checks": checks, "pass": all(c["pass"] for c in checks)}


def deck_tie(cell: str, ck: str) -> str:
    c = CORNERS[ck]
    d = Dut(cell)
    o = output_pin(cell)
    hi = evaluate(cell, {}) == 1
    v = c.vdd
    vforce = (HI if hi else LO) * v
    # current source: tiehi sinks ILOAD from L_HI to VSS; tielo sources ILOAD from VDD into L_LO
    iload = f"Il lo 0 {fmt(ILOAD)}" if hi else f"Il vdd2 lo {fmt(ILOAD)}"
    lines = [header(c, [d], f"tie cell after extraction: {cell}"),
             f"Vdd vdd 0 {fmt(v)}", f"Vdd2 vdd2 0 {fmt(v)}", f"Vdd3 vdd3 0 {fmt(v)}",
             f"Vdd4 vdd4 0 PWL(0 0 {fmt(T_RAMP)} {fmt(v)})", "Vss vss 0 0",
             d.inst("Xu", **{o: "un", "VDD": "vdd", "VSS": "vss"}),
             d.inst("Xl", **{o: "lo", "VDD": "vdd2", "VSS": "vss"}), iload,
             d.inst("Xf", **{o: "fo", "VDD": "vdd3", "VSS": "vss"}), f"Vf fo 0 {fmt(vforce)}",
             d.inst("Xr", **{o: "ru", "VDD": "vdd4", "VSS": "vss"}),
             ".control", "set noaskquit", "set num_threads=1", "op",
             "let vun = v(un)", "let vlo = v(lo)", "let idrv = abs(i(vf))", "let iq = -i(vdd)",
             "echo RESULT unloaded $&vun loaded $&vlo idrive $&idrv iq $&iq",
             f"tran 1n {fmt(T_RAMP + 200e-9)}",
             f"meas tran ramp find v(ru) at={fmt(T_RAMP + 199e-9)}",
             "echo RESULT ramp $&ramp", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def check_tie(cell: str, ck: str, r: dict) -> dict:
    v = CORNERS[ck].vdd
    want = evaluate(cell, {})
    checks = [_level("unloaded", r.get("unloaded"), want, v),
              _level(f"{ILOAD * 1e6:g} uA load", r.get("loaded"), want, v),
              _level("after 1 us VDD ramp", r.get("ramp"), want, v)]
    idrv = r.get("idrive")
    checks.append({"check": f"current at V = {'0.9' if want else '0.1'} VDD", "value_A": idrv,
                   "limit": f">= {ILOAD:g} A", "pass": bool(idrv == idrv and idrv >= ILOAD)})
    checks.append({"check": "quiescent I_VDD unloaded (info)", "value_A": r.get("iq"),
                   "limit": "-", "pass": True})
    return _verdict(checks)


def deck_rail(cell: str, ck: str) -> str:
    c = CORNERS[ck]
    d = Dut(cell)
    lines = [header(c, [d], f"tap/fill DC test after extraction: {cell}"),
             ".options rshunt=1e15", f"Vdd vdd 0 {fmt(c.vdd)}", "Vss vss 0 0",
             d.inst("Xd", VDD="vdd", VSS="vss"),
             ".control", "set noaskquit", "set num_threads=1", "op", "let idd = -i(vdd)", "echo RESULT idd $&idd",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def check_rail(cell: str, ck: str, r: dict) -> dict:
    ports = Dut(cell).ports
    ok_pins = "VDD" in ports and "VSS" in ports and ports.count("VDD") == 1
    idd = r.get("idd")
    return _verdict([
        {"check": "pins VDD, VSS present and distinct", "value": ports, "pass": bool(ok_pins)},
        {"check": "DC current VDD -> VSS", "value_A": idd, "limit": f"< {IDC_MAX:g} A",
         "pass": bool(idd == idd and abs(idd) < IDC_MAX)}])


def kind(cell: str) -> str:
    if not CELLS[cell].has_devices:
        return "rail"
    return "inv" if input_pins(cell) else "tie"


DECK = {"inv": deck_inv, "tie": deck_tie, "rail": deck_rail}
CHECK = {"inv": check_inv, "tie": check_tie, "rail": check_rail}


def run(cells: list, corners: list, workers: int | None = None, quiet: bool = False) -> dict:
    decks = {f"{c}__{k}": DECK[kind(c)](c, k) for c in cells for k in corners}
    res = spice.run_many(decks, RUN, workers, quiet=quiet)
    out = {}
    for c in cells:
        out[c] = {"kind": kind(c), "function": CELLS[c].function}
        for k in corners:
            v = CHECK[kind(c)](c, k, res[f"{c}__{k}"])
            v["corner"] = CORNERS[k].label
            out[c][k] = v
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--corners", default="typ,slow,fast")
    ap.add_argument("--workers", type=int, default=None)
    a = ap.parse_args(argv)
    cells = a.cells or sorted(CELLS)
    corners = a.corners.split(",")
    t0 = time.monotonic()
    out = run(cells, corners, a.workers)
    merged = json.loads(OUT.read_text()) if OUT.exists() and a.cells else {}
    merged.update(out)
    OUT.parent.mkdir(parents=True, exist_ok=True)
    OUT.write_text(json.dumps(merged, indent=1, sort_keys=True) + "\n")
    bad = []
    for c in cells:
        for k in corners:
            r = out[c][k]
            fails = [x["check"] for x in r["checks"] if not x["pass"]]
            print(f"{c:14s} {k:5s} {'PASS' if r['pass'] else 'FAIL'}"
                  + (f"  ({'; '.join(fails)})" if fails else ""))
            if not r["pass"]:
                bad.append(f"{c}/{k}")
    print(f"[time] logic: {len(cells)} cells x {len(corners)} corners in {time.monotonic() - t0:.1f} s"
          f" -> {OUT.relative_to(BUILD.parent)}")
    if bad:
        print("FAILED: " + ", ".join(bad), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
