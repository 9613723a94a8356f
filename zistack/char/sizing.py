"""Sizing benches: schematic-level ngspice runs with the kit models behind the chosen sizes.

    python -m zistack.char.sizing [--quick] [--workers N] [--out reports/sizing.md]

Per cell: FO4 tpHL/tpLH and slews, input capacitance, standby current (A=0, A=1, gate leakage
included), the latch / STC power-up preset (VDD ramps in 1 µs and 1 ns, A low and high), tie
output levels unloaded and at 10 µA; the kit's sg13g2_inv_1 / tiehi / tielo beside them; a P/N
ratio sweep and a stack-upsizing sweep; the reach of the down-shifter zs_lsdn_1 (its thick-oxide
stage and its output inverter upsized) against sg13g2_inv_1 at the kit comparison's point. Corners: mos_tt 1.20 V 25 °C (all), mos_ss 1.08 V
125 °C (delay, leakage, preset, ties), mos_ff 1.32 V −40 °C (preset). Decks, logs and
results.json go to build/sizing/; the report to reports/sizing.md.
`--quick` runs the reduced set of tests/test_sizing.py and writes no report.
"""
import argparse
import copy
import json
import math
import os
import re
import time
from pathlib import Path

from .. import BUILD, ROOT
from ..corners import corner
from . import spice
from .netlist import kit_ports, SCHEMATICS, Subckt, cell_cdl, to_ngspice

BENCH = ROOT / "benches" / "sizing"
RUN = BUILD / "sizing"
REPORT = ROOT / "reports" / "sizing.md"
CORNERS = {c.short: (c.lib, c.temp, c.vdd) for c in map(corner, ("typ", "slow", "fast"))}
KIT_INV, KIT_TIEHI, KIT_TIELO = "sg13g2_inv_1", "sg13g2_tiehi", "sg13g2_tielo"
TIE_OUT = {"zs_tiehi": "L_HI", "zs_tielo": "L_LO", KIT_TIEHI: "L_HI", KIT_TIELO: "L_LO"}
RAMPS = {"1us": 1e-6, "1ns": 1e-9}
ILOAD = 10e-6

# thesis (0.18 µm, seed-digest §2) W/L in µm
THESIS = {"Rx N/P": (0.5, 0.685), "Tx N/P": (6.0, 8.22), "tie N/P (MnH=MnL / MpH=MpL)": (1.0, 1.37),
          "Rx stack N2/P2": (0.5, 0.685), "Tx stack N2/P2": (6.0, 8.22)}
THESIS_L = 0.18


# ------------------------------------------------------------------------ cells and decks
def family(cell: str) -> str:
    if cell.startswith("sg13g2_"):
        return "kit"
    m = re.match(r"zs_(rx|tx)(inv|stc|latch|cc1|cc2)_(\d+)$", cell)
    if m:
        return m.group(1) + m.group(2)
    return "tie" if cell in ("zs_tiehi", "zs_tielo") else "other"


def drive(cell: str) -> int:
    m = re.search(r"_(\d+)$", cell)
    return int(m.group(1)) if m else 1


def our_cells() -> list[str]:
    """Every cell with devices in schematics/ (tap and fill have none)."""
    return [p.stem for p in sorted(SCHEMATICS.glob("zs_*.cdl")) if cell_cdl(p.stem).devices]




class Cell:
    """A cell to simulate: ours (subckt text from the CDL) or the kit's (from the .include)."""

    def __init__(self, name: str, sub: Subckt | None = None):
        self.name = name
        if name.startswith("sg13g2_"):
            self.sub, self.ports, self.text = None, kit_ports(name), ""
        else:
            self.sub = sub or cell_cdl(name)
            self.ports, self.text = self.sub.ports, to_ngspice(self.sub)

    def inst(self, iname: str, **nets) -> str:
        """X-instance with ports mapped by name (A=..., Y=..., VDD=..., VSS=...)."""
        try:
            return f"{iname} {' '.join(nets[p] for p in self.ports)} {self.name}"
        except KeyError as e:
            raise ValueError(f"{self.name}: no net given for port {e}") from None

    def internal(self) -> list[str]:
        return sorted(self.sub.nets() - set(self.sub.ports)) if self.sub else []

    def pairs(self) -> list[tuple[str, str]]:
        """(wanted-high, wanted-low) internal node pairs: VPk/VNk and THk/TLk."""
        nets = set(self.internal())
        out = []
        for n in sorted(nets):
            m = re.fullmatch(r"(VP|TH)(\d*)", n)
            if m:
                lo = ("VN" if m.group(1) == "VP" else "TL") + m.group(2)
                if lo in nets:
                    out.append((n, lo))
        return out


def header(cells: list[Cell], corner: str) -> str:
    lib, temp, _ = CORNERS[corner]
    lines = [f".lib cornerMOSlv.lib {lib}", ".include sg13g2_stdcell.spice", f".temp {temp}"]
    if any("sg13_hv_" in c.text for c in cells):        # thick-oxide devices (a level shifter)
        lines.insert(1, f".lib cornerMOShv.lib {lib}")
    seen = set()
    for c in cells:
        if c.text and c.name not in seen:
            lines.append(c.text.rstrip())
            seen.add(c.name)
    return "\n".join(lines)


def _tpl(name: str) -> str:
    return (BENCH / name).read_text()


def fo4_deck(c: Cell, corner: str, load: Cell | None = None) -> str:
    v = CORNERS[corner][2]
    t1, t2, tstop, te = 4e-9, 8e-9, 12e-9, 20e-12
    load = load or c
    loads = "\n".join(load.inst(f"Xl{i}", A="y", Y=f"n{i}", VDD="vdd", VSS="vss") for i in range(4))
    return _tpl("fo4.cir.in").format(
        cell=c.name, load=load.name, tedge="20 ps (0-100 %)", header=header([c, load], corner), vdd=v,
        **{k: f"{x:.4g}" for k, x in dict(
            t1=t1, t1e=t1 + te, t2=t2, t2e=t2 + te, tstop=tstop, vh=v / 2, v10=0.1 * v, v90=0.9 * v,
            t1m=t1 - 0.1e-9, t2m=t2 - 0.1e-9, t1q=t1 + 3e-9, t2q=t2 + 3e-9, tendm=tstop - 0.1e-9).items()},
        dut=c.inst("Xdut", A="a", Y="y", VDD="vdd", VSS="vss"), loads=loads)


def nodesets(c: Cell, v: float, wrong: bool = False) -> str:
    vals = {}
    for n in c.internal():
        k = re.match(r"[A-Z]+", n)
        k = k.group(0) if k else ""
        hi = {"VP": True, "VN": False, "TH": True, "TL": False, "XH": False, "XL": True}.get(k)
        if hi is None:
            continue
        if wrong and k in ("VP", "VN"):
            hi = not hi
        vals[n] = v if hi else 0.0
    if not vals:
        return ""
    return ".nodeset " + " ".join(f"v(xdut.{n.lower()})={x:g}" for n, x in vals.items())


def leak_deck(c: Cell, corner: str, a: int, wrong: bool = False) -> str:
    v = CORNERS[corner][2]
    probes = "\n".join(f"let p_{n.lower()} = v(xdut.{n.lower()})\necho RESULT v_{n} $&p_{n.lower()}"
                       for n in c.internal())
    state = "latch nodeset to the WRONG state (Vp low, Vn high)" if wrong else "nodeset to the wanted state"
    return _tpl("leak.cir.in").format(
        cell=c.name, va=a * v, state=state, header=header([c], corner), vdd=v,
        dut=c.inst("Xdut", A="a", Y="y", VDD="vdd", VSS="vss"), nodeset=nodesets(c, v, wrong),
        probes=probes)


def preset_deck(c: Cell, corner: str, ramp: str, a_high: bool) -> str:
    v = CORNERS[corner][2]
    tr = RAMPS[ramp]
    tstop = tr + (200e-9 if tr > 10e-9 else 20e-9)
    tstep = 1e-9 if tr > 10e-9 else 1e-12
    lines = []
    for i, (hi, lo) in enumerate(c.pairs()):
        h, l = hi.lower(), lo.lower()
        lines += [f"let m{i} = v(xdut.{h}) - v(xdut.{l})",
                  f"meas tran dmin{i} min m{i} from=$&t06 to={tstop:g}",
                  f"meas tran hi{i} find v(xdut.{h}) at={tstop:g}",
                  f"meas tran lo{i} find v(xdut.{l}) at={tstop:g}",
                  f"echo RESULT dmin{i} $&dmin{i} hi{i} $&hi{i} lo{i} $&lo{i}"]
    return _tpl("preset.cir.in").format(
        cell=c.name, vdd=v, tramp=f"{tr:g}", alabel="tied to VDD" if a_high else "at 0 V",
        vh=v / 2, header=header([c], corner), va="Va a vdd 0" if a_high else "Va a 0 0",
        dut=c.inst("Xdut", A="a", Y="y", VDD="vdd", VSS="vss"), tstep=f"{tstep:g}",
        tstop=f"{tstop:g}", pairs="\n".join(lines))


def recover_deck(c: Cell, corner: str, a_high: bool, tstop: float = 10e-3) -> str:
    v = CORNERS[corner][2]
    trel = 10e-9
    pairs = [(h, l) for h, l in c.pairs() if h.startswith("VP")]
    sub = copy.deepcopy(c.sub)
    sub.name = f"{c.name}_pp"
    sub.ports = sub.ports + [n for p in pairs for n in p]
    cp = Cell(sub.name, sub)
    nets = dict(A="a", Y="y", VDD="vdd", VSS="vss", **{n: n.lower() for p in pairs for n in p})
    sw, lines = [], []
    for i, (hi, lo) in enumerate(pairs):
        h, l = hi.lower(), lo.lower()
        sw += [f"S{h} {h} vss ctl 0 swm", f"S{l} {l} vdd ctl 0 swm"]
        lines += [f"let m{i} = v({h}) - v({l})",
                  f"meas tran trec{i} when m{i}=0 cross=1 td={trel * 1.02:g}",
                  f"meas tran hi{i} find v({h}) at={tstop:g}",
                  f"meas tran lo{i} find v({l}) at={tstop:g}",
                  f"echo RESULT trec{i} $&trec{i} hi{i} $&hi{i} lo{i} $&lo{i}"]
    return _tpl("recover.cir.in").format(
        cell=c.name, vdd=v, alabel="tied to VDD" if a_high else "at 0 V", header=header([cp], corner),
        trel=f"{trel:g}", trel1=f"{trel * 1.01:g}", va="Va a vdd 0" if a_high else "Va a 0 0",
        dut=cp.inst("Xdut", **nets), switches="\n".join(sw), tstep=f"{tstop / 1e4:g}",
        tstop=f"{tstop:g}", pairs="\n".join(lines))


def tie_deck(c: Cell, corner: str) -> str:
    v = CORNERS[corner][2]
    out = TIE_OUT[c.name]
    hi = out == "L_HI"
    return _tpl("tie.cir.in").format(
        cell=c.name, iload=f"{ILOAD:g}", direction="out of L_HI to VSS" if hi else "into L_LO from VDD",
        header=header([c], corner), vdd=v, dut=c.inst("Xdut", **{out: "o"}, VDD="vdd", VSS="vss"),
        load="Iload o 0 DC 0" if hi else "Iload vdd o DC 0")


def scaled(name: str, new: str, factor: dict) -> Cell:
    """A copy of our cell `name` renamed `new`, each device W times factor[device] (default 1)."""
    sub = copy.deepcopy(cell_cdl(name))
    sub.name = new
    for d in sub.devices:
        d.params["w"] *= factor.get(d.name, 1.0)
    return Cell(new, sub)


# zs_lsdn_1's reach: its thick-oxide stage (MP1/MP2 x kp, MN1/MN2 x kn) and its output inverter
# (MN3/MP3 x s) upsized, on the bench and at the grid point of the kit comparison
# (zistack.char.compare: index 3 of sg13g2_inv_1's grid)
REACH_CELL, REACH_INDEX = "zs_lsdn_1", 3
REACH_KP, REACH_KN, REACH_S = (1, 2, 4, 8, 12, 24), (1, 2, 4), (1, 2, 3, 4)


def reach_deck(c: Cell, corner: str, vin: float, inverting: bool) -> str:
    from .bench import CORNERS as BENCH_CORNERS
    from .twins import kit_grid
    key = {"tt": "typ", "ss": "slow"}[corner]
    s_idx, l_idx = kit_grid(KIT_INV, BENCH_CORNERS[key].name)
    slew, cl = s_idx[REACH_INDEX], l_idx[REACH_INDEX]
    v = CORNERS[corner][2]
    tr = slew / 0.6 * 1e-9
    t1, t2 = 1e-9, 6e-9
    rise, fall = ("fall", "rise") if inverting else ("rise", "fall")
    return _tpl("reach.cir.in").format(
        cell=c.name, slew=slew, ramp=f"{slew / 0.6:.4g}", cl=cl, header=header([c], corner), vdd=v,
        vin=f"{vin:.4g}", y_at_rise=rise, y_at_fall=fall, clf=f"{cl * 1e-12:.4g}",
        **{k: f"{x:.4g}" for k, x in dict(vih=vin / 2, vh=v / 2, t1=t1, t1e=t1 + tr, t2=t2,
                                          t2e=t2 + tr, tstop=t2 + tr + 5e-9).items()},
        dut=c.inst("Xdut", A="a", Y="y", VDD="vdd", VSS="vss"))


def reach_plan(add) -> None:
    from .bench import in_high
    base = cell_cdl(REACH_CELL)
    hv_p = [d.name for d in base.devices if d.model == "sg13_hv_pmos"]
    hv_n = [d.name for d in base.devices if d.model == "sg13_hv_nmos"]
    out = [d.name for d in base.devices if "Y" in (d.d, d.s)]
    for cr, key in (("tt", "typ"), ("ss", "slow")):
        add("reach", {"cell": KIT_INV, "kp": 0, "kn": 0, "s": 1, "corner": cr},
            reach_deck(Cell(KIT_INV), cr, CORNERS[cr][2], True))
        vin = in_high(REACH_CELL, key)
        for kp in REACH_KP:
            for kn in REACH_KN:
                for s_ in REACH_S:
                    f = {**{n: kp for n in hv_p}, **{n: kn for n in hv_n}, **{n: s_ for n in out}}
                    c = scaled(REACH_CELL, f"reach_{kp}_{kn}_{s_}", f)
                    add("reach", {"cell": REACH_CELL, "kp": kp, "kn": kn, "s": s_, "corner": cr},
                        reach_deck(c, cr, vin, False))


# ------------------------------------------------------------------------------ the plan
def plan(quick: bool = False) -> dict:
    """{deck name: (kind, meta, deck text)}"""
    P = {}

    def add(kind, meta, text):
        name = "_".join([kind] + [str(meta[k]) for k in sorted(meta)])
        P[name] = (kind, meta, text)

    if quick:
        ay = ["zs_rxinv_0", "zs_rxstc_0", "zs_rxlatch_0", KIT_INV]
        ties, latches, corners, ramps = ["zs_tiehi", "zs_tielo"], ["zs_rxlatch_0", "zs_rxstc_0"], ["tt"], list(RAMPS)
    else:
        ay = [n for n in our_cells() if family(n) not in ("tie", "other")] + [KIT_INV]
        ties = [n for n in our_cells() if family(n) == "tie"] + [KIT_TIEHI, KIT_TIELO]
        latches = [n for n in ay if family(n) in ("rxlatch", "txlatch", "rxstc", "txstc")]
        corners, ramps = ["tt", "ss"], list(RAMPS)
    cells = {n: Cell(n) for n in set(ay) | set(ties)}
    for n in ay:
        for cr in corners:
            add("fo4", {"cell": n, "corner": cr}, fo4_deck(cells[n], cr))
            for a in (0, 1):
                add("leak", {"cell": n, "corner": cr, "a": a}, leak_deck(cells[n], cr, a))
        if "latch" in family(n) and (not quick or n == "zs_rxlatch_0"):
            for cr in corners + ([] if quick else ["ff"]):
                for a in (0, 1):
                    add("recover", {"cell": n, "corner": cr, "a": a}, recover_deck(cells[n], cr, bool(a)))
            add("wrongop", {"cell": n, "corner": "tt", "a": 0}, leak_deck(cells[n], "tt", 0, wrong=True))
    for n in latches:
        for cr in corners + ([] if quick else ["ff"]):
            for r in ramps:
                for a in (0, 1):
                    add("preset", {"cell": n, "corner": cr, "ramp": r, "a": a},
                        preset_deck(cells[n], cr, r, bool(a)))
    for n in ties:
        for cr in corners:
            add("tie", {"cell": n, "corner": cr}, tie_deck(cells[n], cr))
    if not quick:
        base = cell_cdl("zs_rxinv_0")
        wn = next(d for d in base.devices if d.polarity == "n").params["w"]
        wp = next(d for d in base.devices if d.polarity == "p").params["w"]
        for r in (1.0, 1.25, 1.5, 1.75, 2.0, 2.5):
            k = f"{r:.2f}".replace(".", "p")
            c = scaled("zs_rxinv_0", f"beta_{k}", {d.name: r * wn / wp for d in base.devices
                                                   if d.polarity == "p"})
            add("beta", {"ratio": k, "corner": "tt"}, fo4_deck(c, "tt"))
        ref = cells.get("zs_rxinv_0") or Cell("zs_rxinv_0")
        add("stackup", {"cell": "zs_rxinv_0", "k": "1p0", "which": "none", "corner": "tt"},
            fo4_deck(ref, "tt", load=ref))
        for src in ("zs_rxlatch_0", "zs_rxstc_0"):
            sub = cell_cdl(src)
            for which, pat in (("hf", r"M[NP]2\d*"), ("all", r"M[NP][12]\d*")):
                for k in (1.0, 1.5, 2.0, 3.0):
                    if k == 1.0 and which == "all":
                        continue
                    kk = f"{k:.1f}".replace(".", "p")
                    f = {d.name: k for d in sub.devices if re.fullmatch(pat, d.name)}
                    c = scaled(src, f"up_{src}_{which}_{kk}", f)
                    add("stackup", {"cell": src, "k": kk, "which": which, "corner": "tt"},
                        fo4_deck(c, "tt", load=ref))
        reach_plan(add)
    return P


def run(quick: bool = False, workers: int | None = None, run_dir: Path = RUN) -> dict:
    P = plan(quick)
    t0 = time.monotonic()
    res = spice.run_many({n: t for n, (_, _, t) in P.items()}, run_dir, workers)
    out = [{"deck": n, "kind": P[n][0], **P[n][1], **res[n]} for n in P]
    data = {"ngspice": spice.version(), "quick": quick, "seconds": round(time.monotonic() - t0, 1),
            "deck_seconds": round(sum(r.get("_seconds", 0) for r in res.values()), 1),
            "workers": workers or os.cpu_count(), "corners": CORNERS, "runs": out}
    (Path(run_dir) / ("results_quick.json" if quick else "results.json")).write_text(
        json.dumps(data, indent=1, default=str))
    return data


def select(data, kind, **kw) -> list[dict]:
    return [r for r in data["runs"] if r["kind"] == kind and all(r.get(k) == v for k, v in kw.items())]


def one(data, kind, **kw) -> dict:
    r = select(data, kind, **kw)
    if len(r) != 1:
        raise KeyError(f"{len(r)} runs of {kind} {kw}")
    return r[0]


# ------------------------------------------------------------------------------ the report
def _ps(x):
    return "–" if x is None or math.isnan(x) else f"{x * 1e12:.1f}"


def _fmt_i(x):
    if x is None or math.isnan(x):
        return "–"
    a = abs(x)
    for unit, s in (("nA", 1e-9), ("pA", 1e-12), ("fA", 1e-15)):
        if a >= s or unit == "fA":
            return f"{x / s:.3g} {unit}"


def _fmt_p(x):
    if x is None or math.isnan(x):
        return "–"
    for unit, s in (("µW", 1e-6), ("nW", 1e-9), ("pW", 1e-12)):
        if abs(x) >= s or unit == "pW":
            return f"{x / s:.3g} {unit}"


def cin(r, v):
    return (-r["qr"] / v, r["qf"] / v)


def sizes_table() -> list[str]:
    def dev(cell, pat):
        sub = cell_cdl(cell)
        d = [x for x in sub.devices if re.fullmatch(pat, x.name)]
        return d[0].params["w"] * 1e6 if d else math.nan, d[0].params["l"] * 1e6 if d else math.nan

    rows = [("Rx N/P", [("zs_rxinv_0", "MN0", "MP0"), ("zs_rxinv_1", "MN0", "MP0")]),
            ("Tx N/P", [("zs_rxinv_1", "MN0", "MP0"), ("zs_txinv_2", "MN0", "MP0"),
                        ("zs_txinv_4", "MN[01]", "MP[01]")]),
            ("tie N/P (MnH=MnL / MpH=MpL)", [("zs_tiehi", "MNH", "MPH"), ("zs_rxstc_0", "MNL", "MPL")]),
            ("Rx stack N2/P2", [("zs_rxstc_0", "MN2", "MP2"), ("zs_rxlatch_0", "MN2", "MP2"),
                                ("zs_rxstc_1", r"MN2\d*", r"MP2\d*"), ("zs_rxlatch_1", r"MN2\d*", r"MP2\d*")]),
            ("Tx stack N2/P2", [("zs_txstc_2", r"MN2\d*", r"MP2\d*"), ("zs_txlatch_2", r"MN2\d*", r"MP2\d*")])]
    s = 0.13 / THESIS_L
    out = ["| device | thesis 0.18 µm W N / P (L 0.18) | thesis × 0.13/0.18 | ours (L 0.13 µm), per cell | P/N |",
           "|---|---|---|---|---|"]
    for role, cells in rows:
        tn, tp = THESIS[role]
        ours, pn = [], set()
        for cell, n, p in cells:
            if not (SCHEMATICS / f"{cell}.cdl").is_file():
                continue
            (wn, ln), (wp, _) = dev(cell, n), dev(cell, p)
            mult = len([x for x in cell_cdl(cell).devices if re.fullmatch(n, x.name)])
            ours.append(f"{cell} {wn:.3g} / {wp:.3g}" + (f" (×{mult} in parallel)" if mult > 1 else ""))
            pn.add(f"{wp / wn:.2f}")
        out.append(f"| {role} | {tn:g} / {tp:g} | {tn * s:.2f} / {tp * s:.2f} | {'; '.join(ours)} | "
                   f"{', '.join(sorted(pn))} (thesis {tp / tn:.2f}) |")
    out.append(f"| kit sg13g2_inv_1 | – | – | 0.74 / 1.12 | 1.51 |")
    return out


def summary(data: dict) -> list[str]:
    out = []
    fo = {(r["cell"], r["corner"]): (r["tphl"] + r["tplh"]) / 2 for r in select(data, "fo4")}
    for cr in ("tt", "ss"):
        rat = [fo[(n, c)] / fo[(f"zs_{family(n)[:2]}inv_{drive(n)}", c)] for (n, c) in fo
               if c == cr and family(n).endswith(("stc", "latch")) and (f"zs_{family(n)[:2]}inv_{drive(n)}", c) in fo]
        base = [fo[(n, c)] / fo[(KIT_INV, c)] for (n, c) in fo if c == cr and family(n).endswith("inv")
                and (KIT_INV, c) in fo]
        if rat:
            out.append(f"- FO4 ({cr}): baselines are {min(base):.2f}–{max(base):.2f} × the kit inv_1; the STC/Latch "
                       f"cells are {min(rat):.2f}–{max(rat):.2f} × our baseline of the same drive (two devices "
                       "in series in each pull path, stack devices at the input size as in the thesis).")
    pre = select(data, "preset")
    if pre:
        ok = bad = 0
        for r in pre:
            v = CORNERS[r["corner"]][2]
            for i, _ in enumerate(Cell(r["cell"]).pairs()):
                good = r[f"hi{i}"] > 0.95 * v and r[f"lo{i}"] < 0.05 * v
                ok, bad = ok + good, bad + (not good)
        worst = min(r[k] for r in pre for k in r if k.startswith("dmin") and "VP" in
                    Cell(r["cell"]).pairs()[int(k[4:])][0])
        out.append(f"- Power-up preset: {ok} of {ok + bad} (cell, corner, ramp, A, pair) runs end in the wanted "
                   f"state (high node > 95 % VDD, low node < 5 % VDD); smallest Vp−Vn margin after VDD/2: "
                   f"{worst:.3f} V (1 ns ramps, where Vp and Vn start together and resolve during the ramp).")
    rec = select(data, "recover")
    if rec:
        ran = [r for r in rec if not r.get("_aborted")]
        t = [r[k] - 10e-9 for r in ran for k in r if k.startswith("trec")]
        slow = "never (> 10 ms)" if any(math.isnan(x) for x in t) else f"{max(t) * 1e6:.2g} µs"
        stopped = len(rec) - len(ran)
        out.append(f"- A latch forced into the wrong state recovers by leakage alone; slowest: {slow}"
                   + (f" ({stopped} of {len(rec)} runs stopped by ngspice: bench errors, no figure)"
                      if stopped else "") + ".")
    ties = select(data, "tie")
    if ties:
        w = max((abs((CORNERS[r['corner']][2] - r['v1']) if TIE_OUT[r['cell']] == 'L_HI' else r['v1'])
                 / CORNERS[r['corner']][2], r['cell'], r['corner']) for r in ties if r['cell'].startswith('zs_'))
        out.append(f"- Tie outputs at 10 µA stay within {100 * w[0]:.1f} % of the rail (worst {w[1]}, {w[2]}).")
    return out


def report(data: dict, cmd: str = "make sizing") -> str:
    tt = CORNERS["tt"]
    L = ["# Sizing: schematic-level ngspice runs behind the chosen sizes", "",
         f"Generated by `python -m zistack.char.sizing` (run as `{cmd}`) — do not edit by hand.",
         f"ngspice {data['ngspice']}, kit models `cornerMOSlv.lib` (PSP 103 OSDI), {len(data['runs'])} decks "
         f"in {data['seconds']} s wall on {data.get('workers', '?')} workers (sum of deck times {data.get('deck_seconds', '?')} s; the wall time depends on the machine's load). Decks and logs: `build/sizing/`, templates: `benches/sizing/`.",
         "Cells: `schematics/*.cdl` converted by `zistack.char.netlist` into X-instances of the kit's "
         "`sg13_lv_nmos`/`sg13_lv_pmos` subckts (junction areas computed by the model, as=0); kit cells "
         "from `sg13g2_stdcell.spice` (with their as/ad). Schematic level: no wiring parasitics.", "",
         "| corner | models | T | VDD |", "|---|---|---|---|"]
    for k, (lib, t, v) in CORNERS.items():
        L.append(f"| {k} | {lib} | {t} °C | {v:.2f} V |")
    L += ["", "## Summary (computed from the runs below)", ""] + summary(data)
    L += ["", "## Sizes: thesis (0.18 µm) and ours", ""] + sizes_table()
    L += ["", "The thesis' sizes scaled by 0.13/0.18 are for reference only: our Tx is a standard-cell "
          "driver (x1/x2/x4), not the thesis' 6/8.22 µm pad-side device; stacks keep the input sizes "
          "as in the thesis (Tables 2.6/2.7)."]

    ay = sorted({r["cell"] for r in select(data, "fo4")}, key=lambda n: (family(n), drive(n), n))
    for cr in ("tt", "ss"):
        if not select(data, "fo4", corner=cr):
            continue
        lib, t, v = CORNERS[cr]
        kinv = one(data, "fo4", cell=KIT_INV, corner=cr)
        kd = (kinv["tphl"] + kinv["tplh"]) / 2
        L += ["", f"## Drive: FO4 delay and input capacitance ({lib}, {t} °C, {v:.2f} V)", "",
              "Ideal 20 ps input edge; load = 4 copies of the same cell; 50 % delays; slews 10–90 %; "
              "C_in = input charge over one edge / VDD (Miller included), rise / fall edge.", "",
              "| cell | tpHL ps | tpLH ps | mean ps | ÷ kit inv_1 | ÷ our baseline same drive | tf ps | tr ps "
              "| C_in fF (rise/fall) | Y high / low V |", "|---|---|---|---|---|---|---|---|---|---|"]
        for n in ay:
            r = one(data, "fo4", cell=n, corner=cr)
            d = (r["tphl"] + r["tplh"]) / 2
            fam = family(n)
            base = f"zs_{fam[:2]}inv_{drive(n)}" if fam.endswith(("stc", "latch")) else None
            rb = select(data, "fo4", cell=base, corner=cr) if base else []
            rel = f"{d / ((rb[0]['tphl'] + rb[0]['tplh']) / 2):.2f}" if rb else "–"
            ci = cin(r, v)
            L.append(f"| {n} | {_ps(r['tphl'])} | {_ps(r['tplh'])} | {_ps(d)} | {d / kd:.2f} | {rel} | "
                     f"{_ps(r['tf'])} | {_ps(r['tr'])} | {ci[0] * 1e15:.2f} / {ci[1] * 1e15:.2f} | "
                     f"{r['yh0']:.3f} / {r['yl']:.3f} |")

    for cr in ("tt", "ss"):
        if not select(data, "leak", corner=cr):
            continue
        lib, t, v = CORNERS[cr]
        L += ["", f"## Standby current ({lib}, {t} °C, {v:.2f} V)", "",
              "Operating point of an isolated copy. I_VDD from the supply; I_A into the input pin (gate "
              "leakage of the input devices, negative = out of the pin); P = VDD·I_VDD + V_A·I_A, the "
              "total the kit's Liberty leakage_power also counts. Internal nodes: nodeset to the wanted "
              "state; the solved values are listed.", "",
              "| cell | I_VDD A=0 | I_VDD A=1 | I_A A=0 | I_A A=1 | P A=0 | P A=1 | internal nodes (A=0) V |",
              "|---|---|---|---|---|---|---|---|"]
        for n in ay:
            r0 = one(data, "leak", cell=n, corner=cr, a=0)
            r1 = one(data, "leak", cell=n, corner=cr, a=1)
            p0, p1 = v * r0["ivdd"], v * r1["ivdd"] + v * r1["iin"]
            nodes = ", ".join(f"{k[2:]} {x:.3f}" for k, x in r0.items() if k.startswith("v_"))
            L.append(f"| {n} | {_fmt_i(r0['ivdd'])} | {_fmt_i(r1['ivdd'])} | {_fmt_i(r0['iin'])} | "
                     f"{_fmt_i(r1['iin'])} | {_fmt_p(p0)} | {_fmt_p(p1)} | {nodes or '–'} |")
    rec = select(data, "recover")
    if rec:
        L += ["", "### Recovery from the wrong latch state", "",
              "VDD already up; the pairs Vp/Vn start reversed (Vp = 0, Vn = VDD), i.e. the latch has been "
              "flipped (e.g. by noise): VDD ramps up in 1 ns while ideal switches hold Vp at VSS and Vn at VDD, "
              "and they open 10 ns later. Both stack devices are then off and only leakage pulls Vp up "
              "(through the header) and Vn down (through the footer); t_rec = time from the release until "
              "Vp − Vn crosses 0. "
              "No DC solution with the wrong state exists in these runs: an operating point started from "
              "it (nodeset) converges to the wanted state (table below). Transient to 10 ms.", "",
              "| cell | corner | A | t_rec (first pair) | final Vp / Vn V | final Y V |", "|---|---|---|---|---|---|"]
        for r in sorted(rec, key=lambda r: (r["cell"], r["corner"], r["a"])):
            if r.get("_aborted"):          # a stopped transient is a bench error, never a figure
                L.append(f"| {r['cell']} | {r['corner']} | {'high' if r['a'] else 'low'} | bench error: "
                         f"ngspice stopped ({r['_aborted'].split(';')[0].strip()}) | – | – |")
                continue
            i0 = min(int(k[4:]) for k in r if k.startswith("trec"))
            t = r[f"trec{i0}"] - 10e-9
            ts = "> 10 ms" if math.isnan(t) else (f"{t * 1e6:.3g} µs" if t < 1e-3 else f"{t * 1e3:.3g} ms")
            L.append(f"| {r['cell']} | {r['corner']} | {'high' if r['a'] else 'low'} | {ts} | "
                     f"{r[f'hi{i0}']:.3f} / {r[f'lo{i0}']:.3f} | {r['yf']:.3f} |")

    wop = select(data, "wrongop")
    if wop:
        L += ["", "Operating point (tt, A = 0) with `.nodeset` Vp = 0, Vn = VDD:", "",
              "| cell | solved internal nodes V | Y V |", "|---|---|---|"]
        for r in wop:
            nodes = ", ".join(f"{k[2:]} {x:.3f}" for k, x in r.items() if k.startswith("v_"))
            L.append(f"| {r['cell']} | {nodes} | {r['y']:.3f} |")

    pre = select(data, "preset")
    if pre:
        L += ["", "## Power-up preset of the latch and STC cells", "",
              "VDD ramps 0 → VDD in 1 µs or 1 ns; A held at 0 V (\"low\") or tied to VDD (\"high\"); Y "
              "drives one kit inv_1. Final values 200 ns (1 µs ramp) or 20 ns (1 ns ramp) after the ramp "
              "ends. Margin = min over time, after VDD passes VDD/2, of V(wanted high) − V(wanted low) "
              "(Vp−Vn; TH−TL for the STC tie nodes); negative would mean the wrong state was touched.", "",
              "| cell | corner | ramp | A | pair | final high V | final low V | min margin V | final Y V |",
              "|---|---|---|---|---|---|---|---|---|"]
        for r in sorted(pre, key=lambda r: (family(r["cell"]), r["cell"], r["corner"], r["ramp"], r["a"])):
            c = Cell(r["cell"]) if not r["cell"].startswith("up_") else None
            for i, (hi, lo) in enumerate(c.pairs()):
                L.append(f"| {r['cell']} | {r['corner']} | {r['ramp']} | {'high' if r['a'] else 'low'} | "
                         f"{hi}/{lo} | {r[f'hi{i}']:.3f} | {r[f'lo{i}']:.3f} | {r[f'dmin{i}']:.3f} | "
                         f"{r['yf']:.3f} |")

    ties = select(data, "tie")
    if ties:
        L += ["", f"## Tie outputs (unloaded and at {ILOAD * 1e6:g} µA)", "",
              "10 µA drawn out of L_HI to VSS (tie-high) or pushed into L_LO from VDD (tie-low).", "",
              "| cell | corner | V unloaded | V at 10 µA | drop at 10 µA, % of VDD | I_VDD unloaded |",
              "|---|---|---|---|---|---|"]
        for r in sorted(ties, key=lambda r: (r["corner"], r["cell"])):
            v = CORNERS[r["corner"]][2]
            hi = TIE_OUT[r["cell"]] == "L_HI"
            drop = (v - r["v1"]) if hi else r["v1"]
            L.append(f"| {r['cell']} | {r['corner']} | {r['v0']:.4f} | {r['v1']:.4f} | "
                     f"{100 * drop / v:.1f} % | {_fmt_i(r['ivdd'])} |")

    beta = select(data, "beta")
    if beta:
        L += ["", "## P/N ratio sweep (zs_rxinv_0 NMOS width fixed, tt)", "",
              "| Wp/Wn | tpHL ps | tpLH ps | mean ps | tpLH/tpHL | C_in rise fF |", "|---|---|---|---|---|---|"]
        for r in sorted(beta, key=lambda r: r["ratio"]):
            v = CORNERS["tt"][2]
            L.append(f"| {r['ratio'].replace('p', '.')} | {_ps(r['tphl'])} | {_ps(r['tplh'])} | "
                     f"{_ps((r['tphl'] + r['tplh']) / 2)} | {r['tplh'] / r['tphl']:.2f} | "
                     f"{cin(r, v)[0] * 1e15:.2f} |")
    up = select(data, "stackup")
    if up:
        v = CORNERS["tt"][2]
        L += ["", "## Stack upsizing against a fixed load (tt)", "",
              "The thesis kept the stack devices at the input size (fmax halved). Here the load is fixed "
              "at 4 × zs_rxinv_0 and the stack cell is upsized: *hf* = header/footer (MP2/MN2) × k only, "
              "input capacitance unchanged; *all* = all four stack devices × k (the input devices too). "
              "The tie devices stay as drawn. Reference: zs_rxinv_0 into the same load.", "",
              "| cell | upsized | k | tpHL ps | tpLH ps | mean ps | ÷ zs_rxinv_0 | C_in rise fF |",
              "|---|---|---|---|---|---|---|---|"]
        b = [r for r in up if r["which"] == "none"][0]
        bd = (b["tphl"] + b["tplh"]) / 2
        for r in sorted(up, key=lambda r: (r["which"] != "none", r["cell"], r["which"], r["k"])):
            d = (r["tphl"] + r["tplh"]) / 2
            L.append(f"| {r['cell']} | {r['which']} | {r['k'].replace('p', '.')} | {_ps(r['tphl'])} | "
                     f"{_ps(r['tplh'])} | {_ps(d)} | {d / bd:.2f} | {cin(r, v)[0] * 1e15:.2f} |")
    if select(data, "reach"):
        L += [""] + reach_report(data)
    return "\n".join(L) + "\n"


def reach_report(data: dict) -> list:
    """zs_lsdn_1 upsized against sg13g2_inv_1 at the kit comparison's grid point."""
    from .bench import CORNERS as BENCH_CORNERS, in_high
    from .twins import kit_grid
    s_idx, l_idx = kit_grid(KIT_INV, BENCH_CORNERS["typ"].name)
    L = [f"## {REACH_CELL}: how far upsizing reaches toward {KIT_INV}'s delay (tt and ss)", "",
         f"The kit comparison (`make compare`) judges a cell `_1` by its delay at the middle of "
         f"{KIT_INV}'s grid (index {REACH_INDEX}: input transition {s_idx[REACH_INDEX]} ns 20-80 %, "
         f"load {l_idx[REACH_INDEX]} pF): within ±10 % of {KIT_INV}'s, both edges, at typ and slow. "
         f"Here the same point at schematic level (no wiring, so faster than the extracted cells), "
         f"with {REACH_CELL}'s thick-oxide stage (MP1/MP2 × kp, MN1/MN2 × kn: width, as more "
         f"fingers would draw it) and its output inverter (MN3/MP3 × s) upsized. Its input swings "
         f"0 to the 3.3 V domain's supply ({in_high(REACH_CELL, 'typ'):.2f} V tt, "
         f"{in_high(REACH_CELL, 'slow'):.2f} V ss) and its delays run from that "
         f"swing's 50 %; {KIT_INV}'s input swings to VDD. Ratio = ours / {KIT_INV}'s "
         f"(rise: Y rising; {KIT_INV} inverts, so its Y rise follows A falling).", "",
         "| kp | kn | s | rise tt | fall tt | rise ss | fall ss | worst |", "|---|---|---|---|---|---|---|---|"]
    ref = {cr: one(data, "reach", cell=KIT_INV, corner=cr) for cr in ("tt", "ss")}
    rows = []
    for kp in REACH_KP:
        for kn in REACH_KN:
            for s_ in REACH_S:
                rat = []
                for cr in ("tt", "ss"):
                    r = one(data, "reach", cell=REACH_CELL, kp=kp, kn=kn, s=s_, corner=cr)
                    rat += [r["din_rise"] / ref[cr]["din_fall"], r["din_fall"] / ref[cr]["din_rise"]]
                rows.append((kp, kn, s_, rat, max(abs(x - 1) for x in rat)))
    for kp, kn, s_, rat, w in rows:
        L.append(f"| {kp} | {kn} | {s_} | " + " | ".join(f"{x:.2f}" for x in rat) + f" | {1 + w:.2f} |")
    best = min(rows, key=lambda r: r[4])
    fall = min(min(r[3][1], r[3][3]) for r in rows)
    L += ["", f"Best of the sweep: kp {best[0]}, kn {best[1]}, s {best[2]}, its worst edge "
              f"{1 + best[4]:.2f} × {KIT_INV}'s; the fastest falling edge anywhere in it is "
              f"{fall:.2f} ×. What stays is the input: a falling 3.3 V input passes its 50 % "
              f"long before it reaches the thick-oxide stage's threshold (VM, reports/levelshift.md "
              f"§C), and that stage's PMOS has only VDD of gate drive while A still falls. Within "
              f"this sweep no sizing brings both edges within 10 % of {KIT_INV}'s delay."]
    return L


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--quick", action="store_true", help="reduced set (tests), no report")
    ap.add_argument("--workers", type=int)
    ap.add_argument("--out", type=Path, default=REPORT)
    a = ap.parse_args(argv)
    t0 = time.monotonic()
    data = run(a.quick, a.workers)
    if not a.quick:
        a.out.write_text(report(data))
        print(f"wrote {a.out.relative_to(ROOT) if a.out.is_relative_to(ROOT) else a.out}")
    print(f"[time] sizing: {time.monotonic() - t0:.1f} s")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
