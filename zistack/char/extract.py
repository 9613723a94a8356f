"""Parasitic extraction with klayout-pex (kpex), 2.5D engine, coupling-capacitance (CC) mode.

    python -m zistack.char.extract [CELL ...] [--workers N] [--force] [--setup]

kpex needs Python >= 3.12, so it lives in its own venv, `.venv312` at the repository root,
pinned by requirements312.txt (created on first use from `python3.12`: $PYTHON312, PATH, or
pyenv). Per cell, kpex runs its bundled SG13G2 LVS deck against the hand-written CDL
(`--schematic schematics/<cell>.cdl`); the extraction is accepted only if that LVS says
"Netlists match". The 2.5D engine then writes a netlist of kit device subckt calls
(`sg13_lv_nmos d g s b w= l= as= ad= ps= pd=`, the kit's LVS and ngspice model names) plus
coupling capacitors.

Output, per cell (build output, never committed):
    build/pex/<cell>.spice   the netlist, cleaned for ngspice: layout nets `$N` renamed to
                             their schematic names through the LVS cross-reference (VP, VN,
                             TH, ...), device instances `Xd<k>`, the substrate node (VSUBS,
                             sub!) renamed SUB, no date line (so it is reproducible)
    build/pex/<cell>.json    LVS verdict, devices, capacitance per net, kpex version, time
    build/pex/run/<cell>/    kpex's own run directory and log

Cells without devices (zs_tap, zs_fill_1) are extracted too: their netlists hold only the
rail capacitances, which the logic DC test (zistack.char.logic) uses.
"""
import argparse
import glob
import json
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import BUILD, ROOT, files
from ..build import geometry_digest
from ..cells import CELLS
from .netlist import SCHEMATICS, read_cdl

VENV312 = ROOT / ".venv312"
REQ312 = ROOT / "requirements312.txt"
PEX = BUILD / "pex"
GDS = BUILD / "gds"
KIT_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}


class ExtractError(RuntimeError):
    pass


# ------------------------------------------------------------------------ the 3.12 venv
def python312() -> str:
    cands = [os.environ.get("PYTHON312"), shutil.which("python3.12")]
    cands += sorted(glob.glob(os.path.expanduser("~/.pyenv/versions/3.12*/bin/python3.12")))
    for c in cands:
        if c and Path(c).exists():
            r = subprocess.run([c, "--version"], capture_output=True, text=True)
            if r.returncode == 0 and "3.12" in r.stdout + r.stderr:
                return c
    raise ExtractError("no python3.12 found (tried $PYTHON312, PATH, ~/.pyenv/versions/3.12*); "
                       "klayout-pex needs Python >= 3.12")


def kpex_exe() -> Path:
    return VENV312 / "bin" / "kpex"


def setup(force: bool = False) -> Path:
    """Create .venv312 from requirements312.txt unless it exists (stamp newer than the file)."""
    stamp = VENV312 / ".stamp"
    if not force and stamp.exists() and stamp.stat().st_mtime >= REQ312.stat().st_mtime \
            and kpex_exe().exists():
        return kpex_exe()
    py = python312()
    print(f"setting up {VENV312.relative_to(ROOT)} with {py} from {REQ312.name}", flush=True)
    t0 = time.monotonic()
    subprocess.run([py, "-m", "venv", str(VENV312)], check=True)
    subprocess.run([str(VENV312 / "bin/pip"), "install", "--quiet", "--disable-pip-version-check",
                    "-r", str(REQ312)], check=True)
    stamp.touch()
    print(f"[time] venv312: {time.monotonic() - t0:.1f} s", flush=True)
    return kpex_exe()


def kpex_version() -> str:
    m = re.search(r"^klayout-pex==(\S+)", REQ312.read_text(), re.M)
    return m.group(1) if m else "?"


# ------------------------------------------------------------------------ cleaning
def xref_names(lvsdb: Path, cell: str) -> dict:
    """Layout net name -> schematic net name, from kpex's LVS database."""
    import klayout.db as kdb
    lvs = kdb.LayoutVsSchematic()
    lvs.read(str(lvsdb))
    xr = lvs.xref()
    out = {}
    for cp in xr.each_circuit_pair():
        a = cp.first()
        if a is None or a.name != cell:
            continue
        for np_ in xr.each_net_pair(cp):
            la, sb = np_.first(), np_.second()
            if la is not None and sb is not None:
                out[la.expanded_name()] = sb.expanded_name()
    return out


def _join(text: str) -> list[str]:
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


UNIT = re.compile(r"([A-Za-z_]+?)(\d+)")


def _devices(raw: str) -> list:
    """(layout node tokens, model, params) of each device line of a kpex netlist."""
    out = []
    for line in _join(raw):
        w = line.split()
        if w and w[0].upper().startswith("X"):
            out.append(([t.replace("\\$", "$") for t in w[1:5]], w[5], tuple(w[6:])))
    return out


def _caps(raw: str) -> list:
    """(layout node a, layout node b, value token) of each capacitor line of a kpex netlist."""
    out = []
    for line in _join(raw):
        w = line.split()
        if w and w[0].upper().startswith("C"):
            out.append((w[1].replace("\\$", "$"), w[2].replace("\\$", "$"), w[3]))
    return out


def canonical_units(raw: str, names: dict) -> dict:
    """Identical units (the stacks VP0/VN0 ... VP10/VN10 of zs_txlatch_4, the fingers N0/N1 of
    zs_isolatch_1) match either way round in LVS, and kpex's layout net numbers and device order
    change from run to run. Name them by what they are in the layout, not by the matcher's choice:
    - a unit is a set of numbered nets (schematic names such as VN3) joined through devices;
    - units whose devices are the same in the schematic (model, W, L, how they connect: the
      unit's own nets as `<name>#`, other units' as `<name>?`, drain and source as a pair) form
      a group, and only inside a group are numbers exchanged (a net of another role keeps its
      schematic name);
    - the layout's units are told apart by colour refinement: a unit's colour is its devices'
      layout parameters and its capacitors, other units' nets written by their colour, repeated
      until no colour class splits further;
    - units still alike after that (a mirror-symmetric row) are tried each way round, and the
      numbering whose netlist sorts first is taken.
    Inside a group the units in ascending colour take the group's numbers in ascending order."""
    num = {}
    for lay, sch in names.items():
        m = UNIT.fullmatch(sch)
        if lay.startswith("$") and m:
            num[lay] = (m.group(1), int(m.group(2)))
    if len({n for _, n in num.values()}) < 2:
        return names
    devs, caps = _devices(raw), _caps(raw)
    # units: numbered nets joined by a device
    parent = {t: t for t in num}

    def root(t):
        while parent[t] != t:
            parent[t] = parent[parent[t]]
            t = parent[t]
        return t
    for nodes, _, _ in devs:
        ns = [t for t in nodes if t in num]
        for t in ns[1:]:
            parent[root(t)] = root(ns[0])
    unit_of = {t: root(t) for t in num}
    units = sorted(set(unit_of.values()), key=lambda u: sorted(num[t] for t in num if unit_of[t] == u))
    label = {u: tuple(sorted(num[t] for t in num if unit_of[t] == u)) for u in units}

    def touches(nodes, u):
        return any(unit_of.get(t) == u for t in nodes)

    def tok(t, u, tag):
        if t in num:
            return num[t][0] + ("#" if unit_of[t] == u else tag(unit_of[t]))
        return names.get(t, "$")

    def wl(params):
        return tuple(x for x in params if x.split("=")[0] in ("w", "l"))

    def sd(nodes):             # drain and source as a pair: a mirrored unit has them swapped
        d, g, s_, b = nodes
        return (tuple(sorted((d, s_))), g, b)

    group = {u: repr((sorted(b for b, _ in label[u]),
                      sorted((sd([tok(t, u, lambda v: "?") for t in nodes]), model, wl(params))
                             for nodes, model, params in devs if touches(nodes, u)))) for u in units}

    def refine(col: dict) -> dict:
        while True:
            sig = {}
            for u in units:
                tag = lambda v: f"@{col[v]}"      # noqa: E731
                d = sorted((tuple(tok(t, u, tag) for t in nodes), model, params)
                           for nodes, model, params in devs if touches(nodes, u))
                c = sorted(tuple(sorted((tok(x, u, tag), tok(y, u, tag)))) + (v,)
                           for x, y, v in caps if touches((x, y), u))
                sig[u] = (col[u], repr(d), repr(c))
            ranks = sorted(set(sig.values()))
            new = {u: ranks.index(sig[u]) for u in units}
            if len(set(new.values())) == len(set(col.values())):
                return new
            col = new

    def mapping(col: dict) -> dict:
        """layout net -> new schematic name."""
        out = {}
        for g in sorted(set(group.values())):
            members = [u for u in units if group[u] == g]
            for u, lab in zip(sorted(members, key=lambda u: col[u]), sorted(label[u] for u in members)):
                by_base = dict(lab)
                for t in num:
                    if unit_of[t] == u:
                        base = num[t][0]
                        out[t] = f"{base}{by_base[base]}" if len(lab) == len(by_base) else names[t]
        return out

    def text(m: dict) -> str:
        def nm(t):
            return m.get(t, names.get(t, "$"))
        return repr((sorted(([nm(t) for t in nodes], model, params) for nodes, model, params in devs),
                     sorted(tuple(sorted((nm(x), nm(y)))) + (v,) for x, y, v in caps)))

    gr = sorted(set(group.values()))
    leaves, stack = [], [refine({u: gr.index(group[u]) for u in units})]
    while stack and len(leaves) < 256:
        col = stack.pop()
        vals = list(col.values())
        tied = sorted({c for c in vals if vals.count(c) > 1})
        if not tied:
            leaves.append(col)
            continue
        for m in [u for u in units if col[u] == tied[0]]:     # individualise one, refine again
            stack.append(refine({u: 2 * col[u] + (0 if u == m or col[u] != tied[0] else 1)
                                 for u in units}))
    if stack:
        raise ExtractError(f"{len(units)} units too alike to number canonically")
    return {**names, **min((mapping(c) for c in leaves), key=text)}


def clean(raw: str, cell: str, names: dict, source: tuple | None = None,
          order: list | None = None) -> tuple[str, dict]:
    """ngspice-safe netlist text and a summary (devices, caps per net), the same text for the same
    layout whatever order kpex wrote it in: ports in the schematic's order `order` (others, such
    as SUB, after them by name), devices and capacitors sorted by their nets and values. (kpex
    lists ports and devices in an order that changes between runs; a different node order gives
    ngspice a differently ordered matrix, and its results differ in the sixth digit.)"""
    names = canonical_units(raw, names)
    def net(tok: str) -> str:
        t = tok.replace("\\$", "$")
        if t in ("VSUBS", "sub!"):
            return "SUB"
        if t in names:
            return names[t]
        if t.startswith("$"):
            return "n" + t[1:]
        return t

    body, ports, devices, caps, dev_lines, cap_lines = [], None, [], {}, [], []
    for line in _join(raw):
        w = line.split()
        if not w or w[0].startswith("*"):
            continue
        key = w[0].upper()
        if key == ".SUBCKT":
            if w[1] != cell:
                raise ExtractError(f"{cell}: kpex wrote .SUBCKT {w[1]}")
            ports = [net(t) for t in w[2:]]
            rank = {p: i for i, p in enumerate(order or [])}
            ports.sort(key=lambda p: (rank.get(p, len(rank)), p))
            body.append(f".subckt {cell} {' '.join(ports)}")
        elif key.startswith(".ENDS"):
            ends = f".ends {cell}"
        elif key.startswith("X"):
            nodes, model, params = [net(t) for t in w[1:5]], w[5], w[6:]
            if model not in KIT_DEVICES:
                raise ExtractError(f"{cell}: extracted device model {model} is not a kit LV MOS")
            dev_lines.append((nodes, model, params))
        elif key.startswith("C"):
            a, b, v = net(w[1]), net(w[2]), w[3]
            a, b = sorted((a, b))
            cap_lines.append((a, b, float(v.rstrip("f")) if v.endswith("f") else float(v) * 1e15, v))
            f = float(v.rstrip("f")) if v.endswith("f") else float(v) * 1e15
            for n in (a, b):
                caps[n] = caps.get(n, 0.0) + f
        else:
            raise ExtractError(f"{cell}: unexpected line in the kpex netlist: {line!r}")
    if ports is None:
        raise ExtractError(f"{cell}: no .SUBCKT in the kpex netlist")
    for k, (nodes, model, params) in enumerate(sorted(dev_lines), 1):
        devices.append({"model": model, "d": nodes[0], "g": nodes[1], "s": nodes[2],
                        "b": nodes[3], **dict(p.split("=") for p in params)})
        body.append(f"Xd{k} {' '.join(nodes)} {model} {' '.join(params)}")
    for k, (a, b, _, v) in enumerate(sorted(cap_lines), 1):
        body.append(f"C{k} {a} {b} {v}")
    body.append(ends)
    gds_label, cdl_label = source or (f"build/gds/{cell}.gds", f"schematics/{cell}.cdl")
    head = [f"* {cell}: extracted by klayout-pex {kpex_version()} (2.5D, CC mode) from "
            f"{gds_label},", f"* LVS-matched against {cdl_label}; nets named by the LVS "
            "cross-reference (zistack.char.extract)"]
    info = {"ports": ports, "devices": devices,
            "cap_fF": {k: round(v, 4) for k, v in sorted(caps.items())}}
    return "\n".join(head + body) + "\n", info


# ------------------------------------------------------------------------ one cell
def outputs(cell: str) -> tuple[Path, Path]:
    return PEX / f"{cell}.spice", PEX / f"{cell}.json"


def inputs_digest(cell: str) -> str:
    import hashlib
    h = hashlib.sha256(geometry_digest(GDS / f"{cell}.gds", cell).encode())
    h.update((SCHEMATICS / f"{cell}.cdl").read_bytes())
    h.update(REQ312.read_bytes())
    h.update(Path(__file__).read_bytes())
    return h.hexdigest()


def _same_inputs(cell: str, gds: Path) -> bool:
    """`gds` draws exactly the geometry and labels of build/gds/<cell>.gds (its extraction
    would read the same inputs as the one in build/pex/)."""
    try:
        return geometry_digest(gds, cell) == geometry_digest(GDS / f"{cell}.gds", cell)
    except Exception:        # an unreadable layout or a missing cell: extract it and say why
        return False


def up_to_date(cell: str) -> bool:
    """The outputs exist and were made from the same geometry, schematic, kpex pin and code."""
    sp, js = outputs(cell)
    if not (sp.exists() and js.exists() and (GDS / f"{cell}.gds").exists()):
        return False
    try:
        return json.loads(js.read_text()).get("inputs") == inputs_digest(cell)
    except (ValueError, OSError):
        return False


def run_kpex(cell: str, gds: Path, cdl: Path, run: Path, gds_label: str) -> tuple[str, dict, float, list]:
    """kpex on layout `gds` (top cell `cell`) against the schematic `cdl` in run folder `run`:
    (cleaned netlist text, summary, seconds, command). Raises unless kpex's LVS matches and the
    device count equals the schematic's."""
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)
    cmd = [str(kpex_exe()), "extract", "--pdk", "ihp-sg13g2", "--gds", str(gds), "--cell", cell,
           "--schematic", str(cdl), "--2.5D", "--mode", "CC",
           "--threads", "1", "--cache-lvs", "False", "--out-dir", str(run),
           "-o", str(run / f"{cell}.kpex.spice")]
    env = dict(os.environ, TMPDIR="/tmp", COLUMNS="200")
    t0 = time.monotonic()
    p = subprocess.run(cmd, cwd=run, env=env, capture_output=True, text=True, timeout=900)
    dt = time.monotonic() - t0
    (run / "kpex_console.log").write_text(p.stdout + p.stderr)
    if p.returncode != 0:
        raise ExtractError(f"{cell}: kpex exited {p.returncode}; see {run / 'kpex_console.log'}")
    lvs_logs = list(run.glob(f"{cell}__{cell}/{cell}_lvs.log"))
    lvs_text = lvs_logs[0].read_text() if lvs_logs else ""
    if "Congratulations! Netlists match" not in lvs_text:
        raise ExtractError(f"{cell}: kpex's LVS against {cdl.name} does not match; see {run}")
    lvsdb = run / f"{cell}__{cell}" / f"{cell}.lvsdb.gz"
    names = xref_names(lvsdb, cell)
    sch = read_cdl(cdl, cell)
    text, info = clean((run / f"{cell}.kpex.spice").read_text(), cell, names,
                       source=(gds_label, str(cdl.relative_to(ROOT)) if cdl.is_relative_to(ROOT)
                               else str(cdl)), order=list(sch.ports))
    if len(info["devices"]) != len(sch.devices):
        raise ExtractError(f"{cell}: {len(info['devices'])} extracted devices, "
                           f"{len(sch.devices)} in {cdl.name}")
    for pnet in sch.ports:
        if pnet not in info["ports"]:
            raise ExtractError(f"{cell}: port {pnet} missing from the extracted netlist")
    return text, info, dt, cmd


def extract_cell(cell: str, force: bool = False, gds: Path | None = None,
                 out_dir: Path | None = None) -> dict:
    """Extract build/gds/<cell>.gds into build/pex/, or (grader) another layout `gds` of the
    same cell into `out_dir`."""
    if cell not in CELLS:
        raise ExtractError(f"unknown cell {cell!r}")
    pex = Path(out_dir) if out_dir else PEX
    sp, js = pex / f"{cell}.spice", pex / f"{cell}.json"
    if gds is None and not force and up_to_date(cell):
        r = json.loads(js.read_text())
        r["cached"] = True
        return r
    if gds is None:
        gds = GDS / f"{cell}.gds"
        if not gds.exists():
            from ..build import build_cell
            build_cell(cell)
    gds = Path(gds)
    if out_dir is not None and up_to_date(cell) and _same_inputs(cell, gds):
        # content-addressed reuse: the same geometry, schematic, kpex and code as build/pex/
        pex.mkdir(parents=True, exist_ok=True)
        ref_sp, ref_js = outputs(cell)
        files.write_bytes(sp, ref_sp.read_bytes())
        r = json.loads(ref_js.read_text())
        r["reused_from"] = str(ref_sp.relative_to(ROOT)) if ref_sp.is_relative_to(ROOT) else str(ref_sp)
        files.write_text(js, json.dumps(r, indent=1) + "\n")
        return r
    # the digest of the inputs as they are before kpex reads them: a GDS rewritten while kpex
    # runs must not be recorded as the one this netlist was extracted from
    inputs = inputs_digest(cell)
    text, info, dt, cmd = run_kpex(cell, gds, SCHEMATICS / f"{cell}.cdl", pex / "run" / cell,
                                   f"build/gds/{cell}.gds")
    pex.mkdir(parents=True, exist_ok=True)
    files.write_text(sp, text)
    rec = {"cell": cell, "inputs": inputs, "lvs": "match", "kpex": kpex_version(), "engine": "2.5D", "mode": "CC",
           "seconds": round(dt, 1), "command": " ".join(cmd), **info}
    files.write_text(js, json.dumps(rec, indent=1) + "\n")
    return rec


# cell -> extracted netlist to use instead of build/pex/<cell>.spice (the grader sets it,
# through zistack.grade.measure.extracted_as, for a submission's netlist)
OVERRIDE: dict = {}
# kit cell -> its extracted netlist (zistack.char.kitcells.use): benches simulate it instead of
# the kit's schematic
KIT_PEX: dict = {}


def read_pex(cell: str) -> tuple[list, str]:
    """(ports, subckt text) of the extracted netlist; raises if it was not extracted."""
    sp = OVERRIDE.get(cell) or KIT_PEX.get(cell) or PEX / f"{cell}.spice"
    if not sp.exists():
        raise ExtractError(f"no extracted netlist {sp}; run `python -m zistack.char.extract {cell}`")
    text = sp.read_text()
    m = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", text, re.M)
    if not m:
        raise ExtractError(f"{sp} has no .subckt {cell}")
    return m.group(1).split(), text


def extract_all(cells: list, workers: int | None = None, force: bool = False,
                quiet: bool = False) -> dict:
    setup()
    workers = workers or os.cpu_count() or 2
    t0 = time.monotonic()
    out, errors = {}, {}
    with ThreadPoolExecutor(max_workers=workers) as ex:
        futs = {c: ex.submit(extract_cell, c, force) for c in cells}
        for i, c in enumerate(cells, 1):
            try:
                r = futs[c].result()
                out[c] = r
                if not quiet:
                    how = "up to date" if r.get("cached") else f"{r['seconds']:5.1f} s"
                    print(f"[{i:2d}/{len(cells)}] {c:14s} LVS match, {len(r['devices']):2d} devices,"
                          f" {len(r['cap_fF']):2d} nets  ({how})", flush=True)
            except Exception as e:  # noqa: BLE001 - reported per cell
                errors[c] = str(e)
                print(f"[{i:2d}/{len(cells)}] {c:14s} FAILED: {e}", flush=True)
    if not quiet:
        print(f"[time] extract: {len(cells)} cells on {workers} workers in "
              f"{time.monotonic() - t0:.1f} s", flush=True)
    if errors:
        raise ExtractError("extraction failed for " + ", ".join(sorted(errors)))
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="*", help="cell names (default: all)")
    ap.add_argument("--workers", type=int, default=None)
    ap.add_argument("--force", action="store_true", help="re-extract even if up to date")
    ap.add_argument("--setup", action="store_true", help="(re)create .venv312 and stop")
    a = ap.parse_args(argv)
    os.environ["TMPDIR"] = "/tmp"
    if a.setup:
        setup(force=True)
        return 0
    cells = a.cells or sorted(CELLS)
    try:
        extract_all(cells, a.workers, a.force)
    except Exception as e:  # noqa: BLE001
        print(f"error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
