"""Can a router reach every signal pin of every cell? OpenROAD's pin access (the step that
global and detailed routing start with) on a tiny design that holds every cell.

    python -m zistack.verify.pin_access [CELL ...] [--work DIR]

The cells' LEF is generated from build/gds (zistack.views.lef, nothing written to lib/) and
read after the ORFS platform's sg13g2_tech.lef and sg13g2_stdcell.lef, as the block flow
reads it. Each cell is placed in every orientation a row gives it (R0 and MY in a row, MX and
R180 in the mirrored row above; double-height cells R0, MY, MX, R180 on a row pair), each at
every x position modulo the Metal2 track pitch (the site is 0.48 µm, the Metal2 pitch
0.42 µm, so seven positions), with every signal pin on a net of its own. The platform's
make_tracks.tcl lays the tracks, and `pin_access` runs with the block flow's routing layers
(Metal2 .. Metal5), asked for MIN_ACCESS_POINTS per pin (see there). A pin fails when
OpenROAD reports no access point for it (DRT-0073) or when, after the step, an instance
terminal holds no preferred access point. Exit 0: every
pin reachable; 1: a pin without access (each named as CELL/PIN, with the placements
that lack it); 2: bad input or a tool missing.
"""
import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

from ..cells import CELLS
from ..template import T
from ..views import POWER, catalogue, signal_pins
from ..views.lef import generate

ORIENTS_ONE = (("R0", 0), ("MY", 0), ("MX", 1), ("R180", 1))   # (orientation, row parity)
SHIFTS = 7            # site x positions modulo the Metal2 pitch: lcm(0.48, 0.42) = 7 sites
# pin_access stops looking for more kinds of access point once a pin has this many; the flow's
# default (3) looks further. One asks the check's question with less work (zs_txstc_4: 217
# against 301 CPU-seconds): a pin with no access point has none either way (DRT-0073 is raised
# only for none), and the points found here are the first of those the default finds, so the
# access patterns are chosen from fewer points: a placement can only be harder to pass here.
MIN_ACCESS_POINTS = 1
NO_ACCESS = re.compile(r"DRT-0073\] No access point for (\S+)/(\S+) \((\S+)\)")
REPORT = re.compile(r"^ZSPA (\S+) (\S+) (\S+) (\d+)$", re.M)


class PinAccessError(RuntimeError):
    """Bad input or a missing tool (exit 2)."""


def platform() -> Path:
    fh = os.environ.get("FLOW_HOME")
    p = Path(fh) / "platforms/ihp-sg13g2" if fh else None
    if not p or not (p / "lef/sg13g2_tech.lef").is_file():
        raise PinAccessError("FLOW_HOME must point at OpenROAD-flow-scripts' flow/ folder "
                             "(with platforms/ihp-sg13g2)")
    return p


def openroad() -> str:
    exe = shutil.which("openroad")
    if not exe:
        raise PinAccessError("openroad is not on PATH")
    return exe


def _um(v: float) -> int:
    """µm -> DEF units (1000 per µm, as the platform's LEF)."""
    return int(round(v * 1000))


def placements(cells):
    """Instance plan: [(inst, cell, orient, x µm, y µm)], cells side by side in row bands.
    One row pair per (orientation, shift): R0/MY cells in its lower (even) row, MX/R180 in
    its upper one, double-height cells across both; four sites between instances."""
    site, h = T.site_width, T.cell_height
    out = []
    widths = {cd.name: _width(cd) for cd in cells}
    gap = 4 * site
    band = 0
    for orient, parity in ORIENTS_ONE:
        for shift in range(SHIFTS):
            x = round((20 + shift) * site, 4)
            row0 = 2 * band + 2                       # even row: R0/MY; odd row: MX/R180
            for cd in cells:
                rows = cd.rows
                if rows == 1:
                    y = (row0 + parity) * h
                else:                                 # a row pair from an even row
                    y = row0 * h
                out.append((f"u_{cd.name}_{orient}_{shift}", cd.name, orient, x, round(y, 4)))
                x = round(x + widths[cd.name] + gap, 4)
            band += 1
    return out


def _width(cd) -> float:
    from ..views.abstract import extract
    ab = extract(cd.name)
    return round(ab.boundary.width() * ab.dbu, 4)


def verilog(plan, cells) -> str:
    pins = {cd.name: signal_pins(cd) for cd in cells}
    ports, body = [], []
    for inst, cell, *_ in plan:
        conns = []
        for p in pins[cell]:
            n = f"{inst}_{p}"
            ports.append(n)
            conns.append(f".{p}({n})")
        body.append(f"  {cell} {inst} ({', '.join(conns)});")
    decl = [f"  wire {p};" for p in ports]     # no ports: nets inside the block only
    return ("module zs_pa ();\n" + "\n".join(decl) + "\n"
            + "\n".join(body) + "\nendmodule\n")


def tcl(plat: Path, lef: Path, v: Path, plan, die, threads: int = 1) -> str:
    place = "\n".join(f"zs_place {i} {_um(x)} {_um(y)} {o}" for i, c, o, x, y in plan)
    return f"""
read_lef {plat}/lef/sg13g2_tech.lef
read_lef {plat}/lef/sg13g2_stdcell.lef
read_lef {lef}
read_verilog {v}
link_design zs_pa
initialize_floorplan -die_area {{0 0 {die[0]} {die[1]}}} -core_area {{0 0 {die[0]} {die[1]}}} \\
    -site CoreSite -additional_sites DoubleCoreSite
source {plat}/make_tracks.tcl
set block [ord::get_db_block]
proc zs_place {{name x y orient}} {{
    set inst [$::block findInst $name]
    $inst setOrient $orient
    $inst setLocation $x $y
    $inst setPlacementStatus FIRM
}}
{place}
set_routing_layers -signal Metal2-Metal5
set_thread_count {threads}
set rc [catch {{pin_access -min_access_points {MIN_ACCESS_POINTS}}} msg]
puts "ZSPA_RC $rc $msg"
foreach inst [$block getInsts] {{
    foreach it [$inst getITerms] {{
        if {{[$it getNet] eq "NULL"}} {{ continue }}
        if {{[[$it getNet] getSigType] ne "SIGNAL"}} {{ continue }}
        set n [llength [$it getPrefAccessPoints]]
        puts "ZSPA [$inst getName] [[$inst getMaster] getName] [[$it getMTerm] getName] $n"
    }}
}}
exit
"""


def run(names=None, work: Path | None = None, log=print) -> dict:
    """Run the check. Returns {"ok", "missing": {(cell, pin): [inst, ...]}, "checked",
    "seconds", "log"}."""
    cells = [cd for cd in catalogue() if names is None or cd.name in names]
    if names:
        unknown = sorted(set(names) - set(CELLS))
        if unknown:
            raise PinAccessError(f"unknown cell(s) {', '.join(unknown)}; "
                                 f"zistack cells are: {', '.join(CELLS)}")
    plat, exe = platform(), openroad()
    t0 = time.monotonic()
    tmp = None
    if work is None:
        tmp = tempfile.TemporaryDirectory(prefix="zs_pa_")
        work = Path(tmp.name)
    work.mkdir(parents=True, exist_ok=True)
    try:
        lef = work / "zistack.lef"
        try:
            lef.write_text(generate())
        except FileNotFoundError as e:
            raise PinAccessError(str(e)) from e
        plan = placements(cells)
        (work / "zs_pa.v").write_text(verilog(plan, cells))
        h = T.cell_height
        rows = 2 * len(ORIENTS_ONE) * SHIFTS + 6
        width = max(x for *_, x, _ in plan) + 40
        die = (round(width, 2), round(rows * h, 2))
        threads = len(os.sched_getaffinity(0))
        (work / "zs_pa.tcl").write_text(tcl(plat, lef, work / "zs_pa.v", plan, die, threads))
        logf = work / "zs_pa.log"
        with open(logf, "w") as f:
            rc = subprocess.run([exe, "-no_init", "-no_splash", "-exit", str(work / "zs_pa.tcl")],
                                cwd=work, stdout=f, stderr=subprocess.STDOUT,
                                env=dict(os.environ, TMPDIR="/tmp")).returncode
        text = logf.read_text()
        missing = {}
        cell_of = {i: c for i, c, *_ in plan}
        for inst, pin, cell in NO_ACCESS.findall(text):
            missing.setdefault((cell, pin), set()).add(inst)
        seen = set()
        for inst, cell, pin, n in REPORT.findall(text):
            seen.add((inst, pin))
            if int(n) == 0 and "ZSPA_RC 0" in text:
                missing.setdefault((cell, pin), set()).add(inst)
        want = {(i, p) for i, c, *_ in plan for p in signal_pins(CELLS[c])}
        m = re.search(r"^ZSPA_RC (\d+)", text, re.M)
        if not m or (m.group(1) != "0" and not missing):
            raise PinAccessError(f"openroad failed (exit {rc}); see {logf}:\n"
                                 + "\n".join(text.splitlines()[-15:]))
        if "ZSPA_RC 0" in text and seen != want:
            raise PinAccessError(f"openroad reported {len(seen)} of {len(want)} signal pins; "
                                 f"see {logf}")
        assert all(cell_of[i] == c for (c, _p), s in missing.items() for i in s)
        return dict(ok=not missing, missing={k: sorted(v) for k, v in sorted(missing.items())},
                    checked=len(want), seconds=round(time.monotonic() - t0, 1), log=str(logf))
    finally:
        if tmp is not None and not os.environ.get("ZS_KEEP"):
            tmp.cleanup()


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m zistack.verify.pin_access",
                                 description=__doc__.split("\n")[0])
    ap.add_argument("cells", nargs="*", help="cell names (default: every cell)")
    ap.add_argument("--work", type=Path, help="keep the design, script and log here")
    a = ap.parse_args(argv)
    try:
        r = run(a.cells or None, a.work)
    except PinAccessError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    for (cell, pin), insts in r["missing"].items():
        print(f"FAIL {cell}/{pin}: no access point in {len(insts)} placement(s), "
              f"e.g. {', '.join(insts[:4])}")
    print(f"pin access: {r['checked']} signal pins in "
          f"{len(ORIENTS_ONE) * SHIFTS} placements per cell, "
          f"{'PASS' if r['ok'] else 'FAIL'} ({r['seconds']} s)")
    return 0 if r["ok"] else 1


if __name__ == "__main__":
    sys.exit(main())
