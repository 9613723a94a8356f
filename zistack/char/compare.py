"""reports/kit_compare.md: every cell beside its kit twin of equal drive, both extracted.

    python -m zistack.char.compare [CELL ...] [--workers N] [--out FILE]   (make compare)

A cell `_N` (N >= 1) must drive like sg13g2_inv_N: its data arc's (the first input's) cell_rise
and cell_fall at the middle of the kit's index grid (index_1[3], index_2[3] of sg13g2_inv_N's own
tables, which scale with the drive) within ±TOL of sg13g2_inv_N's, at typ and slow. `_0` is the
thesis's minimum receiver, weaker on purpose: listed beside sg13g2_inv_1, not judged. Both sides
are klayout-pex netlists (ours: build/pex/; the kit's: zistack.char.kitcells) on one bench
(zistack.char.measure.timing_deck, every load of the grid per input transition: for our
cells the very decks the Liberty runs, so its tables hold the same numbers and a regeneration
reads them from the store, zistack.char.spice). Three grid points are shown: (index_1[k],
index_2[k]) for k = 1, 3, 5. Output drive, shown beside the delay check and not judged: the delay's growth per
load at the grid's middle transition, (d(index_2[5]) - d(index_2[1])) / (index_2[5] - index_2[1])
in ns/pF (= kOhm), ours / twin. It tells the output stage's strength apart from the fixed delay
of the stages in front of it (zs_lsdn_1's thick-oxide input stage; the isolation cells' gates,
whose output stages are made stronger so that the whole delay matches). Leakage per input state at typ and hot (mos_tt 125 °C). Ties beside the kit's ties
and zs_fill_1 beside sg13g2_fill_1 (area, leakage); zs_tap has no kit twin (the kit's cells carry
their own taps). Each drive verdict is a figure (zistack.figures: reports/targets/kit_compare.json,
listed in reports/unmet.md when not met); exit 1 on a failed measurement, or with --strict when
a judged cell is off by more than TOL.
"""
import argparse
import json
import math
import re
import sys
import time
from pathlib import Path

from .. import BUILD, ROOT, figures
from ..cells import CELLS
from . import extract, kitcells, spice, twins
from .twins import judged, twin
from .area import gds_size, lef_sizes
from .bench import CORNERS, arcs
from .measure import leak_deck, leak_parse, timing_deck, timing_parse

REPORT = ROOT / "reports" / "kit_compare.md"
RUN = BUILD / "char" / "compare"
TOL = 0.10
POINTS = (1, 3, 5)            # grid indices shown; MID is judged
MID = 3
SLOPE = (1, 5)                # load indices of the output-drive figure (at index_1[MID])
DELAY_CORNERS = ("typ", "slow")
LEAK_CORNERS = ("typ", "hot")
TIMED = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def kit_grid(cell: str, ck: str) -> tuple[list, list]:
    return twins.kit_grid(cell, CORNERS[ck].name)


def _decks(cells: list) -> tuple[dict, list]:
    decks, plan = {}, []
    sides = sorted({c for c in cells} | {twin(c) for c in cells if twin(c)})
    for side in sides:
        timed = side.startswith("sg13g2_inv_") or (side in CELLS and CELLS[side].family not in
                                                   ("tie", "fill", "tap"))
        ref = side if side.startswith("sg13g2_") else twin(side)
        if timed:
            pin = arcs(side)[0].pin if side in CELLS else "A"
            for ck in DELAY_CORNERS:
                s_idx, l_idx = kit_grid(ref, ck)
                for k in POINTS:      # every load of the grid: for ours, the Liberty's deck
                    name = f"t_{side}_{ck}_{k}"
                    decks[name] = timing_deck(side, ck, s_idx[k], l_idx, pin)
                    plan.append((name, "t", side, ck, (k, s_idx[k], l_idx, pin)))
        if side.startswith("sg13g2_fill") or (side in CELLS and not CELLS[side].has_devices):
            continue
        for ck in LEAK_CORNERS:
            name = f"l_{side}_{ck}"
            decks[name] = leak_deck(side, ck)
            plan.append((name, "l", side, ck, None))
    return decks, plan


def measure(cells: list, workers: int | None = None) -> dict:
    extract.extract_all(cells, workers, quiet=True)
    for t in sorted({twin(c) for c in cells if twin(c)} - {"sg13g2_fill_1"}):
        kitcells.use(t)
    decks, plan = _decks(cells)
    res = spice.run_many(decks, RUN, workers, quiet=True)
    data = {}
    for name, what, side, ck, info in plan:
        d = data.setdefault(side, {"timing": {}, "leak": {}})
        if what == "t":
            k, s, loads, pin = info
            rows = timing_parse(side, ck, s, loads, res[name], pin)
            d["timing"].setdefault(ck, {})[str(k)] = {"slew": s, "load": loads[k], **rows[k]}
            if k == MID:
                i, j = SLOPE
                lo, hi = rows[i], rows[j]
                d.setdefault("drive", {})[ck] = {
                    "slew": s, "loads": [loads[i], loads[j]],
                    **{tab: (hi[tab] - lo[tab]) / (loads[j] - loads[i]) for tab in ("cell_rise", "cell_fall")}}
        else:
            d["leak"][ck] = [(st, p) for st, p, _ in leak_parse(side, res[name], ck)]
    return data


def area(cell: str) -> float | None:
    if cell.startswith("sg13g2_"):
        w, h = lef_sizes([cell])[cell]
    else:
        sz = gds_size(cell)
        if sz is None:
            return None
        w, h = sz
    return round(w * h, 4)


def _beside(data: dict, cells: list, pick) -> list:
    """[(cell, corner, table, ours, kit, ratio)] of judged cells beside their twins, the values
    taken from each side's data by `pick(side data, corner)`."""
    out = []
    for c in cells:
        if not judged(c):
            continue
        t = twin(c)
        for ck in DELAY_CORNERS:
            a, b = pick(data[c], ck), pick(data[t], ck)
            for tab in ("cell_rise", "cell_fall"):
                out.append((c, ck, tab, a[tab], b[tab], a[tab] / b[tab]))
    return out


def verdicts(data: dict, cells: list) -> list:
    """[(cell, corner, table, ours, kit, ratio, ok)] at the mid-grid point of judged cells."""
    return [row + (abs(row[5] - 1) <= TOL,)
            for row in _beside(data, cells, lambda d, ck: d["timing"][ck][str(MID)])]


def drive_ratios(data: dict, cells: list) -> list:
    """[(cell, corner, table, ours, kit, ratio)]: the delay's growth per load (ns/pF) at the
    grid's middle transition, of judged cells beside their twins (shown, not judged)."""
    return _beside(data, cells, lambda d, ck: d["drive"][ck])


def _st(st: dict) -> str:
    return ",".join(f"{k}={v}" for k, v in st.items()) or "-"


def _r(a, b) -> str:
    return f"{a / b:.2f}" if a is not None and b else "-"


def report(data: dict, cells: list, command: str) -> str:
    L = ["# Our cells beside the kit's cells of equal drive", "",
         f"Generated by `{command}` — do not edit by hand. Both sides extracted by klayout-pex "
         f"{extract.kpex_version()} (2.5D, CC mode; the kit's cells from a measuring copy of "
         "sg13g2_stdcell.gds, LVS-matched against the kit CDL), simulated on one bench "
         f"(zistack.char.measure.timing_deck: linear input ramp of the grid's transition, 20-80 %; "
         f"delays 50 %-50 %; a load capacitor), ngspice {spice.version()}, the kit's models "
         "(cornerMOSlv.lib).",
         "Corners: " + "; ".join(f"{k} = {CORNERS[k].label}" for k in DELAY_CORNERS + ("hot",)) + ".",
         f"A cell `_N` (N ≥ 1) passes when cell_rise and cell_fall of its data arc at the kit "
         f"grid's middle point (index {MID}, the twin's own grid) are within ±{TOL:.0%} of "
         "sg13g2_inv_N at typ and slow; `_0` is the thesis's minimum receiver, weaker on purpose "
         "(shown beside sg13g2_inv_1, not judged).", ""]
    vs = verdicts(data, cells)
    bad = [v for v in vs if not v[6]]
    L += ["## Drive at the middle of the grid", "",
          "| cell | twin | corner | table | ours ns | kit ns | ratio | verdict |",
          "|---|---|---|---|---|---|---|---|"]
    for c, ck, tab, a, b, r, ok in vs:
        L.append(f"| {c} | {twin(c)} | {ck} | {tab} | {a:.4f} | {b:.4f} | {r:.3f} | "
                 f"{'PASS' if ok else 'FAIL'} |")
    L += ["", f"{len(vs) - len(bad)} of {len(vs)} PASS." if vs else "No judged cell.", ""]
    L += ["## Output drive: delay per load at the middle transition (shown, not judged)", "",
          f"(delay at index_2[{SLOPE[1]}] - delay at index_2[{SLOPE[0]}]) / (index_2[{SLOPE[1]}] - "
          f"index_2[{SLOPE[0]}]) at index_1[{MID}] of the twin's grid, in ns/pF (= kOhm): how strongly "
          "the output stage drives a load, without the fixed delay of the stages in front of it. "
          "A ratio under 1 is a stronger output stage than the twin's (the isolation cells': made "
          "stronger so that the whole delay at the middle matches), over 1 a weaker one or a slow "
          "edge into it (zs_lsdn_1's thick-oxide input stage on a 3.3 V swing).", "",
          "| cell | twin | corner | table | ours ns/pF | kit ns/pF | ratio |",
          "|---|---|---|---|---|---|---|"]
    for c, ck, tab, a, b, r in drive_ratios(data, cells):
        L.append(f"| {c} | {twin(c)} | {ck} | {tab} | {a:.3f} | {b:.3f} | {r:.3f} |")
    L += ["",
          "## Area, input capacitance, delay and transition at three grid points", "",
          "Grid point k = (input transition index_1[k] ns, load index_2[k] pF) of the twin's "
          "kit tables; Cin is the data input's mean of rise and fall at the middle point (typ).", "",
          "| cell | twin | area µm² | kit | ratio | Cin fF | kit | ratio |", "|---|---|---|---|---|---|---|---|"]
    for c in cells:
        t = twin(c)
        if t is None:
            continue
        a, b = area(c), area(t)
        cin = lambda x: (x["cin_rise"] + x["cin_fall"]) / 2 * 1e3  # noqa: E731
        if "typ" in data.get(c, {}).get("timing", {}):
            ca, cb = cin(data[c]["timing"]["typ"][str(MID)]), cin(data[t]["timing"]["typ"][str(MID)])
            cs = f"{ca:.2f} | {cb:.2f} | {_r(ca, cb)}"
        else:
            cs = "- | - | -"
        L.append(f"| {c} | {t} | {a:.3f} | {b:.3f} | {_r(a, b)} | {cs} |")
    L += ["", "| cell | corner | k | slew ns | load pF | " + " | ".join(
        f"{x} ours / kit (ratio)" for x in TIMED) + " |", "|---|---|---|---|---|" + "---|" * len(TIMED)]
    for c in cells:
        t = twin(c)
        if t is None or not data.get(c, {}).get("timing"):
            continue
        for ck in DELAY_CORNERS:
            for k in POINTS:
                a, b = data[c]["timing"][ck][str(k)], data[t]["timing"][ck][str(k)]
                L.append(f"| {c} | {ck} | {k} | {a['slew']:g} | {a['load']:g} | " + " | ".join(
                    f"{a[x]:.4f} / {b[x]:.4f} ({a[x] / b[x]:.2f})" for x in TIMED) + " |")
    L += ["", "## Leakage per input state (pW)", "",
          "States of the kit twin are matched by the output value (an inverter: A=0 -> Y=1); "
          "a cell with more inputs lists its states and the twin's mean.", "",
          "| cell | corner | state | ours | kit twin | ratio |", "|---|---|---|---|---|---|"]
    for c in cells:
        t = twin(c)
        if t is None or not data.get(c, {}).get("leak"):
            continue
        for ck in LEAK_CORNERS:
            ours, kits = data[c]["leak"][ck], data[t]["leak"][ck]
            kmean = sum(p for _, p in kits) / len(kits)
            for st, p in ours:
                same = [q for s2, q in kits if s2 == st]
                k = same[0] if same else kmean
                L.append(f"| {c} | {ck} | {_st(st)} | {p * 1e12:.2f} | {k * 1e12:.2f}"
                         f"{'' if same else ' (mean)'} | {p / k:.2f} |")
    return "\n".join(L) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="*", help="cells (default: every cell with a twin)")
    ap.add_argument("--workers", type=int, default=None)
    ap.add_argument("--out", default=str(REPORT))
    ap.add_argument("--strict", action="store_true", help="exit 1 when a drive check fails")
    a = ap.parse_args(argv)
    unknown = [c for c in a.cells if c not in CELLS]
    if unknown:
        print(f"error: unknown cell(s) {', '.join(unknown)}", file=sys.stderr)
        return 2
    cells = a.cells or [c for c in sorted(CELLS) if twin(c)]
    t0 = time.monotonic()
    try:
        data = measure(cells, a.workers)
    except Exception as e:  # noqa: BLE001
        print(f"error: {e}", file=sys.stderr)
        return 1
    RUN.mkdir(parents=True, exist_ok=True)
    (RUN / "data.json").write_text(json.dumps(data, indent=1, sort_keys=True, default=str) + "\n")
    cmd = "python -m zistack.char.compare" + (" " + " ".join(a.cells) if a.cells else "")
    Path(a.out).write_text(report(data, cells, cmd))
    vs = verdicts(data, cells)
    if Path(a.out).resolve() == REPORT.resolve() and not a.cells:
        figures.record("kit_compare", [
            figures.Figure(f"{c} {tab} / {twin(c)} {tab} at the grid's middle", f"{1 - TOL:.2f} .. {1 + TOL:.2f}",
                           f"{r:.3f}", bool(ok), cmd, f"{CORNERS[ck].label}, both extracted (kpex 2.5D)")
            for c, ck, tab, x, y, r, ok in vs])
    for c, ck, tab, x, y, r, ok in vs:
        if not ok:
            print(f"FAIL {c} {ck} {tab}: {x:.4f} ns vs {twin(c)} {y:.4f} ns (ratio {r:.3f}, "
                  f"allowed {1 - TOL:.2f}..{1 + TOL:.2f})")
    print(f"wrote {a.out}; {sum(v[6] for v in vs)} of {len(vs)} drive checks pass "
          f"[time] compare {time.monotonic() - t0:.1f} s")
    if not all(v[6] for v in vs):
        print("the failing drive checks are unmet figures (reports/unmet.md, make unmet)"
              + ("; --strict: exit 1" if a.strict else ""))
    return 1 if a.strict and not all(v[6] for v in vs) else 0


if __name__ == "__main__":
    sys.exit(main())
