"""The grader's checks, in order. Each takes the Context and returns a Result: passed, a
one-line detail that says why, and the share (0..1) of its points it earns.

Metric checks (delay, area, leakage) earn full points at or under the reference and fall
linearly to the lab's `floor` share at the lab's limit; over the limit they fail.
"""
from dataclasses import dataclass
from typing import Callable

from ..verify import VerifyError


@dataclass
class Result:
    passed: bool | None   # None: not run, because a check it needs failed
    detail: str
    share: float = 1.0


def _fmt(counts: dict) -> str:
    return ", ".join(f"{k}: {v}" for k, v in sorted(counts.items()))


def drc(ctx) -> Result:
    d = ctx.drc
    if not d["alone"] and not d["abutted"]:
        return Result(True, "clean alone and abutted (kit deck, full rule set, --no_density)")
    parts = []
    if d["alone"]:
        parts.append(f"alone: {_fmt(d['alone'])}")
    if d["abutted"]:
        parts.append(f"abutted (beside itself, mirrored, beside kit cells): {_fmt(d['abutted'])}")
    return Result(False, "; ".join(parts), 0.0)


def lvs(ctx) -> Result:
    if not ctx.sub.ref.has_devices:
        r = ctx.connectivity
        return Result(r.passed, "pins and nets match the schematic (no devices)" if r.passed
                      else "; ".join(r.reasons), 1.0 if r.passed else 0.0)
    r = ctx.lvs
    if r.passed:
        return Result(True, f"matches schematics/{ctx.sub.cell}.cdl")
    return Result(False, f"does not match schematics/{ctx.sub.cell}.cdl: {r.reason}", 0.0)


def erc(ctx) -> Result:
    from ..verify.erc import run_erc
    ref = ctx.sub.ref
    extracted = None
    if ref.has_devices:
        extracted = ctx.lvs.extracted
    r = run_erc(ctx.gds, ctx.sub.cell, tapless=ref.tapless, has_devices=ref.has_devices,
                extracted=extracted, run_dir=ctx.dir / "erc")
    return Result(r.passed, r.detail(), 1.0 if r.passed else 0.0)


def metric(ratio: float, limit: float, floor: float) -> float:
    """Share of points for a submission/reference ratio."""
    if ratio <= 1.0 + 1e-9:
        return 1.0
    if ratio > limit:
        return 0.0
    return round(1.0 - (1.0 - floor) * (ratio - 1.0) / (limit - 1.0), 3)


def area(ctx) -> Result:
    lim = ctx.limits
    b = ctx.boundary(ctx.gds, ctx.sub.cell)
    if b.empty():
        return Result(False, "no prBoundary (189/4): draw the cell boundary", 0.0)
    rb = ctx.boundary(ctx.reference_gds(), ctx.sub.cell)
    a, ar = b.width() * b.height(), rb.width() * rb.height()
    ratio = a / ar
    share = metric(ratio, lim.area_ratio, lim.floor)
    ok = ratio <= lim.area_ratio + 1e-9
    return Result(ok, f"{a:.3f} µm² = {ratio:.2f}x reference {ar:.3f} µm² (limit {lim.area_ratio}x)",
                  share if ok else 0.0)


def _measured(ctx, what: str) -> Result:
    from . import measure
    return getattr(measure, what)(ctx)


def logic(ctx) -> Result:
    return _measured(ctx, "logic")


def delay(ctx) -> Result:
    return _measured(ctx, "delay")


def leakage(ctx) -> Result:
    return _measured(ctx, "leakage")


def preset(ctx) -> Result:
    return _measured(ctx, "preset")


@dataclass(frozen=True)
class Check:
    name: str
    run: Callable
    why: str
    needs: tuple = ()   # checks whose failure makes this one meaningless


ORDER = [
    Check("drc", drc, "kit DRC, full rule set, alone and abutted"),
    Check("lvs", lvs, "layout against the reference schematic"),
    Check("erc", erc, "no gate on a rail; bodies tied through taps"),
    Check("logic", logic, "extracted netlist matches the function at tt and ss", ("lvs",)),
    Check("delay", delay, "worst arc after extraction against the reference", ("lvs",)),
    Check("area", area, "boundary area against the reference"),
    Check("leakage", leakage, "standby leakage after extraction, every state, tt 25 and 125 °C",
          ("lvs",)),
    Check("preset", preset, "the Vp/Vn latch presets on a VDD ramp", ("lvs",)),
]


def run_all(ctx) -> list:
    """[(check, Result or None if not graded in this lab)] in order."""
    out, failed = [], set()
    for c in ORDER:
        if c.name not in ctx.limits.points:
            continue
        blocked = [n for n in c.needs if n in failed]
        if blocked:
            r = Result(None, f"not run: fix {', '.join(blocked)} first", 0.0)
        else:
            try:
                r = c.run(ctx)
            except VerifyError as e:
                r = Result(False, f"could not run: {e}", 0.0)
        if r.passed is not True:
            failed.add(c.name)
        out.append((c, r))
    return out
