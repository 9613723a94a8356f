"""Latch setup / hold on the kit's CONSTRAINT_4x4 grid: the decks, the bisection search, and
the tables the Liberty writes (cached by their inputs).

    constraints("zs_isolatch_1", "typ") -> {"setup"|"hold": {"rise"|"fall": 4x4 values, ns}}

The data pin against the closing edge of the enable, 50 % to 50 %, for a rising and a falling
data edge, on the kit's CONSTRAINT_4x4 grid (data transition x enable transition). Pass
criteria (per copy; all copies of a deck share one closing instant, each its own sources):
  setup: the data changes `offset` before the closing edge (it was at the old value since the
         start, latch transparent); the output must show the new value (past 90 % / under 10 %
         of VDD) T_CHECK = 5 ns after the closing edge and at the end (T_AFTER = 8 ns after),
         and its data 50 % -> output 50 % delay must be at most SETUP_PUSHOUT = 1.1 x that of a
         reference copy whose data changes CONSTRAINT_SPAN (or more) early (the usual 10 %
         push-out).
  hold:  the latch closes holding the old value; the data changes `offset` after the closing
         edge; the output must stay within 10 % of VDD of the old value over the whole time
         from the start of the closing edge to the end (a glitch over 10 % fails).
The reference delay of a setup point is simulated once (reference_deck), before the search.
The constraint is the smallest passing offset, searched by bisection (constraint_search):
CONSTRAINT_COPIES = 1 offset inside the bracket per ngspice run (and its two ends on the first
run, which must fail / pass, else the bracket is widened), the bracket narrowed to the last
failing / first passing pair until it is under CONSTRAINT_RES = 10 ps; the passing end is
reported (pessimistic by at most 10 ps, and by the first pass after the last failure if the
pattern is not monotone). Many points are searched at once: a round's copies of all points
share decks of CONSTRAINT_BATCH copies, so ngspice starts once per deck (its start-up is 0.2 s,
a copy of the latch 0.2 s: zs_isolatch_1, typ; one copy per deck costs 15 % more CPU time).

The tables (constraints): the larger of the values at the smallest and at the largest load of
the cell's delay grid. The output stage has a driver of its own, so the load does not reach
the storage node, but the setup criterion's push-out is relative to a data -> output delay
that grows with the load, so the two loads give different values (at typ: within 16 ps at the
fastest enable transition, 102 against 273 ps at the slowest), not always in the same
direction. At the smallest load the four grid corners are searched from [-4, +4] ns and the
inner points from +-WARM about the corners' bilinear interpolation (widened when that bracket
does not hold the answer). At the largest load every point is first simulated once, at the
smallest load's value: where it passes there, the larger value is the smallest load's (to the
search's resolution: the largest load's own search would end within CONSTRAINT_RES above a
threshold that lies below it); where it fails, the larger value is the largest load's, searched
upwards from there (bracket [value, value + ABOVE], widened if needed). This gives the
larger of the two loads' values with half the CPU time of searching both (zs_isolatch_1 at
typ: 201 against 412 CPU-seconds). Against the full search of both loads, at the six kit
corners: 103 of 384 values moved, by at most 15.6 ps (one search step and the ps-level noise
of a copy's verdict near its threshold, which changes with the other copies of its deck), as
many up as down.

On the kit's sg13g2_dlhq_1 (its schematic netlist) the method gives setup 0.195 / 0.031 ns and
hold -0.170 / -0.025 ns (data rise / fall, 2nd/2nd index), the kit's Liberty 0.191 / 0.033 and
-0.173 / -0.025 ns (tests/test_char_arcs.py).
"""
import hashlib
import json
import math
from pathlib import Path

from .. import BUILD
from . import bench, measure, spice
from .bench import CORNERS, Dut, fmt, header, output_pin
from .measure import OPTIONS, MeasureError, _nonempty, _pwl, latch_pins, ramp
from .twins import cell_grid, constraint_grid

RUN = BUILD / "char" / "liberty" / "constraint"

CONSTRAINT_COPIES = 1       # offsets inside the bracket per point and round (+ its ends on the first)
CONSTRAINT_BATCH = 8        # latch copies per ngspice deck (points of one round share decks)
CONSTRAINT_SPAN = 4e-9      # initial bracket [-SPAN, +SPAN] s
CONSTRAINT_RES = 10e-12     # stop when the bracket is narrower, s
CONSTRAINT_MAX = 32e-9      # the bracket may grow to [-MAX, +MAX] when its ends do not fail/pass
T_CHECK = 5e-9              # setup: output checked this long after the closing edge ...
T_AFTER = 8e-9              # ... and at the end, this long after it
SETUP_PUSHOUT = 1.1         # setup: data -> output delay at most this x the early-data delay
WARM = 0.25e-9              # half-width of the starting bracket of an inner grid point, s
ABOVE = 4 * CONSTRAINT_RES  # the largest load's first bracket above the smallest load's value, s


def constraint_deck(cell: str, ck: str, copies: list, qref: dict | None = None) -> str:
    """One copy of the latch per entry of `copies`, each (check, data_edge, s_data, s_en,
    load_pf, offset): `check` setup|hold of the data pin's `data_edge` rise|fall against the
    enable's closing edge, `offset` s, the enable's and the data's transitions (ns) and the load
    (pF) of its own. All copies close at one instant tc, each through an enable source of its
    own. A setup copy passes when its output shows the new value T_CHECK after tc and at the end
    and its data -> output delay is at most SETUP_PUSHOUT x qref[(data_edge, s_data, s_en,
    load_pf)] (reference_deck: the same copy with its data CONSTRAINT_SPAN early). RESULT ok<k>
    1/0 per copy, in order."""
    c = CORNERS[ck]
    d = Dut(cell)
    dp, e, on = latch_pins(cell)
    y = output_pin(cell)
    v = c.vdd
    # enable 50 % (closing): every edge starts at least 0.5 ns after t = 0
    tc = 0.5e-9 + max(max(ramp(x[3] * 1e-9) / 2, (1 if x[0] == "setup" else -1) * x[5]
                          + ramp(x[2] * 1e-9) / 2) for x in copies)
    tend = tc + T_AFTER
    von, voff = on * v, (1 - on) * v
    lines = [header(c, [d], f"setup / hold of {cell} (extracted): {dp} against {e} closing, "
                            f"{len(copies)} copies, each with its own transitions, load and offset"),
             OPTIONS, f"Vdd vdd 0 {fmt(v)}"]
    ctl = [".control", "set noaskquit", "set num_threads=1", f"tran 50p {fmt(tend)}"]
    vh, lets = fmt(v / 2), []
    for k, (check, data_edge, s_data, s_en, load_pf, off) in enumerate(copies):
        trd, tre = ramp(s_data * 1e-9), ramp(s_en * 1e-9)
        old, new = (0, 1) if data_edge == "rise" else (1, 0)
        t50 = tc - off if check == "setup" else tc + off
        en = [0, von, tc - tre / 2, von, tc + tre / 2, voff]
        dd = [0, old * v, t50 - trd / 2, old * v, t50 + trd / 2, new * v]
        lines += [f"Ve{k} e{k} 0 {_pwl(en)}", f"Vd{k} d{k} 0 {_pwl(dd)}",
                  d.inst(f"X{k}", **{e: f"e{k}", dp: f"d{k}", y: f"y{k}", "VDD": "vdd", "VSS": "0"}),
                  f"Cl{k} y{k} 0 {fmt(load_pf * 1e-12)}"] + _nonempty(d.nodesets(f"X{k}", v))
        if check == "setup":
            q = qref[(data_edge, s_data, s_en, load_pf)]
            ctl += [f"meas tran a{k} find v(y{k}) at={fmt(tc + T_CHECK)}",
                    f"meas tran b{k} find v(y{k}) at={fmt(tend - 1e-12)}",
                    f"meas tran q{k} trig v(d{k}) val={vh} {data_edge}=1 targ v(y{k}) val={vh} "
                    f"{data_edge}=1"]
            ok = (f"(a{k} gt {fmt(0.9 * v)}) and (b{k} gt {fmt(0.9 * v)})" if new else
                  f"(a{k} lt {fmt(0.1 * v)}) and (b{k} lt {fmt(0.1 * v)})")
            ok += f" and (q{k} le {fmt(SETUP_PUSHOUT * q)})"
        else:
            fn = "max" if old == 0 else "min"
            ctl += [f"meas tran a{k} {fn} v(y{k}) from={fmt(tc - tre / 2)} to={fmt(tend)}"]
            ok = f"(a{k} lt {fmt(0.1 * v)})" if old == 0 else f"(a{k} gt {fmt(0.9 * v)})"
        lets += [f"let ok{k} = {ok}", f"echo RESULT ok{k} $&ok{k}"]
    ctl += lets + [".endc", ".end"]
    return "\n".join(lines + ctl) + "\n"


def reference_deck(cell: str, ck: str, groups: list) -> str:
    """The setup reference of every (data_edge, s_data, s_en, load_pf) in `groups`: the copy
    with its data CONSTRAINT_SPAN before the closing edge (the latch transparent long enough);
    RESULT q<k>, its data 50 % -> output 50 % delay (s)."""
    c = CORNERS[ck]
    d = Dut(cell)
    dp, e, on = latch_pins(cell)
    y = output_pin(cell)
    v = c.vdd
    tc = 0.5e-9 + max(max(ramp(g[2] * 1e-9) / 2, CONSTRAINT_SPAN + ramp(g[1] * 1e-9) / 2)
                      for g in groups)
    von, voff = on * v, (1 - on) * v
    lines = [header(c, [d], f"setup references of {cell} (extracted): {dp} {CONSTRAINT_SPAN * 1e9:g} ns "
                            f"before {e} closes, {len(groups)} copies"),
             OPTIONS, f"Vdd vdd 0 {fmt(v)}"]
    ctl = [".control", "set noaskquit", "set num_threads=1", f"tran 50p {fmt(tc + T_AFTER)}"]
    vh = fmt(v / 2)
    for k, (data_edge, s_data, s_en, load_pf) in enumerate(groups):
        trd, tre = ramp(s_data * 1e-9), ramp(s_en * 1e-9)
        old, new = (0, 1) if data_edge == "rise" else (1, 0)
        t50 = tc - CONSTRAINT_SPAN
        en = [0, von, tc - tre / 2, von, tc + tre / 2, voff]
        dd = [0, old * v, t50 - trd / 2, old * v, t50 + trd / 2, new * v]
        lines += [f"Ve{k} e{k} 0 {_pwl(en)}", f"Vd{k} d{k} 0 {_pwl(dd)}",
                  d.inst(f"X{k}", **{e: f"e{k}", dp: f"d{k}", y: f"y{k}", "VDD": "vdd", "VSS": "0"}),
                  f"Cl{k} y{k} 0 {fmt(load_pf * 1e-12)}"] + _nonempty(d.nodesets(f"X{k}", v))
        ctl += [f"meas tran q{k} trig v(d{k}) val={vh} {data_edge}=1 targ v(y{k}) val={vh} "
                f"{data_edge}=1", f"echo RESULT q{k} $&q{k}"]
    ctl += [".endc", ".end"]
    return "\n".join(lines + ctl) + "\n"


def constraint_parse(r: dict, n: int) -> list:
    """[True/False per copy]; a failed measurement counts as a failing copy."""
    return [r.get(f"ok{k}", math.nan) == 1 for k in range(n)]


def _grid(lo: float, hi: float, ends: bool) -> list:
    """CONSTRAINT_COPIES offsets evenly inside (lo, hi), plus the two ends if `ends`."""
    n = CONSTRAINT_COPIES + 1
    inner = [lo + (hi - lo) * k / n for k in range(1, n)]
    return [lo] + inner + [hi] if ends else inner


def _batches(items: list, size: int) -> list:
    return [items[i:i + size] for i in range(0, len(items), size)]


def references(cell: str, ck: str, points: list, run) -> dict:
    """The setup reference delay (reference_deck) of every group (data_edge, s_data, s_en,
    load_pf) among the setup points of `points`: {group: seconds}."""
    groups = sorted({p[1:] for p in points if p[0] == "setup"})
    qref = {}
    if groups:
        decks = {f"r{i}": reference_deck(cell, ck, g)
                 for i, g in enumerate(_batches(groups, CONSTRAINT_BATCH))}
        res = run(decks)
        for i, g in enumerate(_batches(groups, CONSTRAINT_BATCH)):
            for k, grp in enumerate(g):
                q = res[f"r{i}"].get(f"q{k}", math.nan)
                if not q > 0:
                    raise MeasureError(f"{cell} {ck} setup reference {grp}: no data -> output delay "
                                       f"with the data {CONSTRAINT_SPAN * 1e9:g} ns early")
                qref[grp] = q
    return qref


def verdicts(cell: str, ck: str, copies: list, qref: dict, run) -> list:
    """Pass (True) / fail of every (point, offset) in `copies`, in order: one round of decks
    of CONSTRAINT_BATCH copies."""
    batches = _batches(copies, CONSTRAINT_BATCH)
    res = run({f"c{i}": constraint_deck(cell, ck, [p + (o,) for p, o in b], qref)
               for i, b in enumerate(batches)})
    out = []
    for i, b in enumerate(batches):
        out += constraint_parse(res[f"c{i}"], len(b))
    return out


def constraint_search(cell: str, ck: str, points: list, run, start: dict | None = None,
                      qref: dict | None = None) -> dict:
    """Smallest passing offset for every point (check, data_edge, s_data, s_en, load_pf) by
    bisection; `run(decks) -> results` runs ngspice decks. The setup references
    (reference_deck) are simulated first, once per point group, unless `qref` holds them. A
    point starts from the bracket `start[point]` (default [-CONSTRAINT_SPAN,
    +CONSTRAINT_SPAN]); its first round includes the two ends, which must fail (lower) and
    pass (upper), else the bracket is widened about its middle (x 4, up to +-CONSTRAINT_MAX).
    Later rounds simulate only CONSTRAINT_COPIES offsets inside the bracket: the ends keep the
    verdicts of the round that set them (a re-run of the same offset in a deck whose times are
    shifted may differ by noise at the ps level). The bracket becomes the last failing / first
    passing pair (pessimistic if the pass/fail pattern is not monotone) until it is narrower
    than CONSTRAINT_RES. Returns point -> seconds (the passing end)."""
    start = start or {}
    br = {p: start.get(p, (-CONSTRAINT_SPAN, CONSTRAINT_SPAN)) for p in points}
    if qref is None:
        qref = references(cell, ck, points, run)
    checked = set()
    while True:
        todo = [p for p in points if p not in checked or br[p][1] - br[p][0] > CONSTRAINT_RES]
        if not todo:
            break
        offs = {p: _grid(*br[p], p not in checked) for p in todo}
        copies = [(p, o) for p in todo for o in offs[p]]
        verdict = {}
        for (p, _), ok in zip(copies, verdicts(cell, ck, copies, qref, run)):
            verdict.setdefault(p, []).append(ok)
        for p in todo:
            ok = verdict[p]
            lo, hi = br[p]
            if p not in checked:
                if ok[0] or not ok[-1]:
                    mid, half = (lo + hi) / 2, (hi - lo) / 2
                    if half >= CONSTRAINT_MAX:
                        raise MeasureError(
                            f"{cell} {ck} {p}: {'passes' if ok[0] else 'fails'} at the bracket end "
                            f"{offs[p][0 if ok[0] else -1] * 1e9:g} ns (CONSTRAINT_MAX)")
                    br[p] = (mid - 4 * half, mid + 4 * half)
                    continue
                checked.add(p)
                grid_ = offs[p]
            else:
                grid_, ok = [lo] + offs[p] + [hi], [False] + ok + [True]
            last_fail = max(k for k, x in enumerate(ok) if not x)
            br[p] = (grid_[last_fail], grid_[last_fail + 1])
    return {p: br[p][1] for p in points}


def key(cell: str, ck: str) -> str:
    """What the tables depend on: the extracted netlist, the bench code, the grids."""
    h = hashlib.sha256()
    for part in (Dut(cell).text, Path(__file__).read_text(), Path(measure.__file__).read_text(),
                 Path(bench.__file__).read_text(), repr(constraint_grid(ck)),
                 repr(cell_grid(cell, CORNERS[ck].name)), ck):
        h.update(part.encode() + b"\0")
    return h.hexdigest()


def _grid_search(cell: str, ck: str, load: float, run, qref: dict) -> dict:
    """Every grid point of the four series at one load: the grid corners from [-SPAN, +SPAN],
    then the inner points from +-WARM about the corners' bilinear interpolation."""
    ci, ri = constraint_grid(ck)
    series = [(chk, e) for chk in ("setup", "hold") for e in ("rise", "fall")]
    corner_ij = [(0, 0), (0, len(ri) - 1), (len(ci) - 1, 0), (len(ci) - 1, len(ri) - 1)]

    def pt(sr, i, j):
        return (sr[0], sr[1], ci[i], ri[j], load)
    found = constraint_search(cell, ck, [pt(sr, i, j) for sr in series for i, j in corner_ij],
                              run, qref=qref)
    start, inner = {}, []
    for sr in series:
        v00, v03, v30, v33 = (found[pt(sr, i, j)] for i, j in corner_ij)
        for i in range(len(ci)):
            for j in range(len(ri)):
                if (i, j) in corner_ij:
                    continue
                x = (ci[i] - ci[0]) / (ci[-1] - ci[0])
                y = (ri[j] - ri[0]) / (ri[-1] - ri[0])
                guess = (1 - x) * (1 - y) * v00 + (1 - x) * y * v03 + x * (1 - y) * v30 + x * y * v33
                start[pt(sr, i, j)] = (guess - WARM, guess + WARM)
                inner.append(pt(sr, i, j))
    found.update(constraint_search(cell, ck, inner, run, start=start, qref=qref))
    return found


def constraints(cell: str, ck: str, workers=None) -> dict:
    """{"setup"|"hold": {"rise"|"fall": 4x4 values (ns)}} of a latch's data pin against the
    enable's closing edge: the larger of the smallest and the largest load's values (see the
    module doc). Kept in build/char/liberty/constraint/<cell>_<ck>.json under key() (netlist,
    bench code and grids): the same inputs give the same numbers without re-running."""
    cache = RUN / f"{cell}_{ck}.json"
    k = key(cell, ck)
    if cache.exists():
        d = json.loads(cache.read_text())
        if d.get("key") == k:
            return d["values"]
    ci, ri = constraint_grid(ck)
    _, l_idx = cell_grid(cell, CORNERS[ck].name)
    small, large = l_idx[0], l_idx[-1]
    run_dir = RUN / f"{cell}_{ck}"

    def run(decks):
        return spice.run_many(decks, run_dir, workers, quiet=True)
    series = [(chk, e) for chk in ("setup", "hold") for e in ("rise", "fall")]
    pts = [(chk, e, sd, se) for chk, e in series for sd in ci for se in ri]
    qref = references(cell, ck, [p + (ld,) for p in pts for ld in (small, large)], run)
    at_small = _grid_search(cell, ck, small, run, qref)
    first = [(p + (large,), at_small[p + (small,)]) for p in pts]
    ok = verdicts(cell, ck, first, qref, run)
    above = {p: (v, v + ABOVE) for (p, v), passed in zip(first, ok) if not passed}
    at_large = constraint_search(cell, ck, list(above), run, start=above, qref=qref) if above else {}
    out = {}
    for chk, e in series:
        out.setdefault(chk, {})[e] = [[at_large.get((chk, e, sd, se, large),
                                                    at_small[(chk, e, sd, se, small)]) * 1e9
                                       for se in ri] for sd in ci]
    cache.parent.mkdir(parents=True, exist_ok=True)
    cache.write_text(json.dumps({"key": k, "values": out}, indent=1) + "\n")
    return out
