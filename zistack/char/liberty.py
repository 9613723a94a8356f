"""Liberty views of the zistack cells from ngspice runs on the extracted netlists.

    python -m zistack.char.liberty --corner typ|slow|fast|all [--out lib] [--workers N]
    python -m zistack.char.liberty --corner all --out build/char/lib     (regenerate elsewhere)

Corners: typ_1p20V_25C (mos_tt 1.20 V 25 °C), slow_1p08V_125C (mos_ss 1.08 V 125 °C),
fast_1p32V_m40C (mos_ff 1.32 V -40 °C). Writes <out>/zistack_<corner>.lib.

Per cell with an input: NLDM 7x7 cell_rise / cell_fall / rise_transition / fall_transition and
internal_power (rise_power / fall_power) on the kit's TIMING_DELAY_7x7ds1 / POWER_7x7ds1 grid
(index_1 input transition, index_2 output load, read from the kit's Liberty of the same corner);
input pin capacitance measured as the input source's charge over VDD (rise/fall, mean and range
over the grid); leakage_power per input state with its `when` and cell_leakage_power (their
mean, as the kit does). Ties: function "1"/"0" and leakage. Tap: area, pg pins, dont_touch /
dont_use. Fill: is_filler_cell, dont_touch, dont_use. Every cell has its own cell_footprint (its
name), so a resizer matching footprints never swaps it for a kit cell.

Internal energy (pJ, per output transition): supply energy over the edge's window minus the
leakage energy over that window, minus C_load * VDD^2 for a rising output (the energy OpenSTA
counts as switching power, 1/2 C V^2 per transition). Numbers are written with 6 significant
digits, no dates, so a regeneration on the same machine is byte-identical.
One ngspice process per cell x corner x input transition runs all 7 loads (7 copies of the
cell, both edges); the processes run in parallel.
"""
import argparse
import json
import re
import sys
import time
from pathlib import Path

from .. import BUILD, ROOT, kit
from ..cells import CELLS
from . import extract, spice
from .bench import CORNERS, LIB_CORNERS, evaluate, fmt, input_pins, output_pin, when
from .measure import leak_deck, leak_parse, timing_deck, timing_parse

LIB = ROOT / "lib"
RUN = BUILD / "char" / "liberty"
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
POWER = ("rise_power", "fall_power")


def lib_path(ck: str, out: Path = LIB) -> Path:
    return Path(out) / f"zistack_{CORNERS[ck].name}.lib"


def kit_lib(ck: str) -> Path:
    return kit.kit_root() / f"libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{CORNERS[ck].name}.lib"


def grid(ck: str) -> tuple[list, list]:
    """index_1 (input transition, ns) and index_2 (load, pF) of the kit's TIMING_DELAY_7x7ds1."""
    text = kit_lib(ck).read_text()
    m = re.search(r"lu_table_template \(TIMING_DELAY_7x7ds1\) \{.*?index_1 \(\"([^\"]+)\"\);"
                  r"\s*index_2 \(\"([^\"]+)\"\);", text, re.S)
    if not m:
        raise ValueError(f"{kit_lib(ck)} has no TIMING_DELAY_7x7ds1 template")
    return ([float(x) for x in m.group(1).split(",")], [float(x) for x in m.group(2).split(",")])


def area(cell: str) -> float:
    from ..build import build_cell
    from .area import GDS, gds_size
    if not (GDS / f"{cell}.gds").exists():
        build_cell(cell)
    w, h = gds_size(cell)
    return round(w * h, 6)


def kind(cell: str) -> str:
    cd = CELLS[cell]
    if not cd.has_devices:
        return "fill" if "SPACER" in cd.lef_class else "tap"
    return "comb" if input_pins(cell) else "tie"


# ------------------------------------------------------------------------ characterisation
def characterize(corners: list, cells: list | None = None, workers: int | None = None,
                 quiet: bool = False) -> dict:
    cells = cells or sorted(CELLS)
    extract.extract_all([c for c in cells], workers, quiet=True)
    decks, plan = {}, []
    for ck in corners:
        s_idx, l_idx = grid(ck)
        for c in cells:
            k = kind(c)
            if k == "comb":
                for i, s in enumerate(s_idx):
                    name = f"t_{c}_{ck}_{i}"
                    decks[name] = timing_deck(c, ck, s, l_idx)
                    plan.append((name, "t", c, ck, i))
            if k in ("comb", "tie"):
                name = f"l_{c}_{ck}"
                decks[name] = leak_deck(c, ck)
                plan.append((name, "l", c, ck, None))
    t0 = time.monotonic()
    res = spice.run_many(decks, RUN, workers, quiet=True)
    if not quiet:
        print(f"[time] liberty ngspice: {len(decks)} decks ({', '.join(corners)}) in "
              f"{time.monotonic() - t0:.1f} s", flush=True)
    data = {ck: {} for ck in corners}
    for name, what, c, ck, i in plan:
        d = data[ck].setdefault(c, {})
        if what == "t":
            s_idx, l_idx = grid(ck)
            d.setdefault("rows", {})[i] = timing_parse(c, ck, s_idx[i], l_idx, res[name])
        else:
            d["leak"] = [(st, p) for st, p, _ in leak_parse(c, res[name])]
    return data


# ------------------------------------------------------------------------ writing
def _row(vals) -> str:
    return '"' + ", ".join(fmt(v) for v in vals) + '"'


def _table(name: str, tmpl: str, s_idx, l_idx, rows, key, ind: str) -> list:
    out = [f"{ind}{name} ({tmpl}) {{",
           f"{ind}  index_1 ({_row(s_idx)});",
           f"{ind}  index_2 ({_row(l_idx)});",
           f"{ind}  values ( \\"]
    for i in range(len(s_idx)):
        sep = ", \\" if i < len(s_idx) - 1 else " \\"
        out.append(f"{ind}    {_row(r[key] for r in rows[i])}{sep}")
    out += [f"{ind}  );", f"{ind}}}"]
    return out


def header(ck: str, s_idx, l_idx) -> list:
    c = CORNERS[ck]
    lib = f"zistack_{c.name}"
    return [
        "/*",
        f" zistack {c.name}: stacking-MOS cross-domain interface cells for IHP SG13G2.",
        f" Characterised by zistack.char.liberty with ngspice {spice.version()} on netlists",
        f" extracted by klayout-pex {extract.kpex_version()} (2.5D, CC mode); corner {c.label}.",
        " Generated file: `python -m zistack.char.liberty --corner all` rewrites it.",
        "*/",
        f"library ({lib}) {{",
        '  comment : "zistack cells; NLDM from ngspice on the extracted netlists";',
        "  delay_model : table_lookup;",
        "  capacitive_load_unit (1,pf);",
        '  current_unit : "1uA";',
        '  leakage_power_unit : "1pW";',
        '  pulling_resistance_unit : "1kohm";',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        "  default_cell_leakage_power : 0;",
        "  default_fanout_load : 1;",
        "  default_inout_pin_cap : 0.006;",
        "  default_input_pin_cap : 0.006;",
        "  default_leakage_power_density : 0;",
        f"  default_max_capacitance : {fmt(l_idx[-1])};",
        "  default_max_fanout : 8;",
        f"  default_max_transition : {fmt(s_idx[-1])};",
        "  default_output_pin_cap : 0;",
        "  in_place_swap_mode : match_footprint;",
        "  input_threshold_pct_fall : 50;",
        "  input_threshold_pct_rise : 50;",
        "  nom_process : 1;",
        f"  nom_temperature : {c.temp:g};",
        f"  nom_voltage : {c.vdd:g};",
        "  output_threshold_pct_fall : 50;",
        "  output_threshold_pct_rise : 50;",
        "  slew_derate_from_library : 1;",
        "  slew_lower_threshold_pct_fall : 20;",
        "  slew_lower_threshold_pct_rise : 20;",
        "  slew_upper_threshold_pct_fall : 80;",
        "  slew_upper_threshold_pct_rise : 80;",
        f"  voltage_map (VDD, {c.vdd:g});",
        "  voltage_map (VSS, 0);",
        f"  operating_conditions ({lib}) {{",
        "    process : 1;",
        f"    temperature : {c.temp:g};",
        f"    voltage : {c.vdd:g};",
        "  }",
        f"  default_operating_conditions : {lib};",
        "  lu_table_template (TIMING_DELAY_7x7ds1) {",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 ({_row(s_idx)});",
        f"    index_2 ({_row(l_idx)});",
        "  }",
        "  power_lut_template (POWER_7x7ds1) {",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 ({_row(s_idx)});",
        f"    index_2 ({_row(l_idx)});",
        "  }",
    ]


PG = ['    pg_pin (VDD) {', '      pg_type : primary_power;', '      voltage_name : "VDD";', '    }',
      '    pg_pin (VSS) {', '      pg_type : primary_ground;', '      voltage_name : "VSS";', '    }']
REL = ['      related_power_pin : "VDD";', '      related_ground_pin : "VSS";']


def cell_text(ck: str, cell: str, d: dict, s_idx, l_idx) -> list:
    k = kind(cell)
    out = [f"  cell ({cell}) {{", f"    area : {fmt(area(cell))};", f'    cell_footprint : "{cell}";']
    if k in ("tap", "fill"):
        out += ["    cell_leakage_power : 0;", "    dont_touch : true;", "    dont_use : true;"]
        if k == "fill":
            out.append("    is_filler_cell : true;")
        return out + PG + ["  }"]
    leak = d["leak"]
    out.append(f"    cell_leakage_power : {fmt(sum(p for _, p in leak) / len(leak) * 1e12)};")
    if k == "comb":
        for st, p in leak:
            out += ["    leakage_power () {", f"      value : {fmt(p * 1e12)};",
                    f'      when : "{when(cell, st)}";', "    }"]
    out += PG
    o = output_pin(cell)
    func = CELLS[cell].function.split("=", 1)[1].strip()
    if k == "tie":
        return out + [f"    pin ({o}) {{", '      direction : "output";', f'      function : "{func}";']\
            + REL + ["    }", "  }"]
    a = input_pins(cell)[0]
    rows = [d["rows"][i] for i in range(len(s_idx))]
    sense = "negative_unate" if evaluate(cell, {a: 1}) < evaluate(cell, {a: 0}) else "positive_unate"
    out += [f"    pin ({o}) {{", '      direction : "output";', f'      function : "{func}";'] + REL + [
        f"      min_capacitance : {fmt(l_idx[0])};", f"      max_capacitance : {fmt(l_idx[-1])};",
        "      timing () {", f'        related_pin : "{a}";', f"        timing_sense : {sense};",
        "        timing_type : combinational;"]
    for t in TABLES:
        out += _table(t, "TIMING_DELAY_7x7ds1", s_idx, l_idx, rows, t, "        ")
    out += ["      }", "      internal_power () {", f'        related_pin : "{a}";']
    for t in POWER:
        out += _table(t, "POWER_7x7ds1", s_idx, l_idx, rows, t, "        ")
    out += ["      }", "    }"]
    cr = [r["cin_rise"] for row in rows for r in row]
    cf = [r["cin_fall"] for row in rows for r in row]
    mr, mf = sum(cr) / len(cr), sum(cf) / len(cf)
    out += [f"    pin ({a}) {{", '      direction : "input";'] + REL + [
        f"      max_transition : {fmt(s_idx[-1])};",
        f"      capacitance : {fmt((mr + mf) / 2)};",
        f"      rise_capacitance : {fmt(mr)};",
        f"      rise_capacitance_range ({fmt(min(cr))}, {fmt(max(cr))});",
        f"      fall_capacitance : {fmt(mf)};",
        f"      fall_capacitance_range ({fmt(min(cf))}, {fmt(max(cf))});",
        "    }", "  }"]
    return out


def write_lib(ck: str, data: dict, out_dir: Path = LIB) -> Path:
    s_idx, l_idx = grid(ck)
    lines = header(ck, s_idx, l_idx)
    for cell in sorted(CELLS):
        lines += cell_text(ck, cell, data.get(cell, {}), s_idx, l_idx)
    lines.append("}")
    p = lib_path(ck, out_dir)
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text("\n".join(lines) + "\n")
    return p


def generate(corners: list, out_dir: Path = LIB, workers: int | None = None, quiet=False) -> list:
    data = characterize(corners, None, workers, quiet)
    RUN.mkdir(parents=True, exist_ok=True)
    paths = []
    for ck in corners:
        (RUN / f"data_{ck}.json").write_text(json.dumps(data[ck], indent=1, sort_keys=True) + "\n")
        paths.append(write_lib(ck, data[ck], out_dir))
    return paths


# ------------------------------------------------------------------------ reading back
def read_tables(text: str, cell: str) -> dict:
    """{table name: (index_1, index_2, values[i][j])} of a cell's timing/power groups."""
    m = re.search(rf"^  cell \({re.escape(cell)}\) \{{(.*?)^  \}}", text, re.S | re.M)
    if not m:
        raise KeyError(f"no cell {cell} in the Liberty text")
    out = {}
    for t in re.finditer(r"(\w+) \((?:TIMING_DELAY|POWER)_7x7ds1\) \{\s*index_1 \(\"([^\"]+)\"\);"
                         r"\s*index_2 \(\"([^\"]+)\"\);\s*values \((.*?)\);", m.group(1), re.S):
        i1 = [float(x) for x in t.group(2).split(",")]
        i2 = [float(x) for x in t.group(3).split(",")]
        vals = [[float(x) for x in row.split(",")] for row in re.findall(r"\"([^\"]+)\"", t.group(4))]
        out[t.group(1)] = (i1, i2, vals)
    return out


def bilinear(i1, i2, vals, x, y) -> float:
    """Bilinear interpolation in a 2-D table (as OpenSTA does inside the grid)."""
    def seg(idx, v):
        for k in range(len(idx) - 1):
            if v <= idx[k + 1]:
                return k
        return len(idx) - 2
    a, b = seg(i1, x), seg(i2, y)
    tx = (x - i1[a]) / (i1[a + 1] - i1[a])
    ty = (y - i2[b]) / (i2[b + 1] - i2[b])
    v00, v01, v10, v11 = vals[a][b], vals[a][b + 1], vals[a + 1][b], vals[a + 1][b + 1]
    return (1 - tx) * (1 - ty) * v00 + (1 - tx) * ty * v01 + tx * (1 - ty) * v10 + tx * ty * v11


OFFGRID = (0.25, 0.05)        # ns, pF: between 0.174/0.3294 ns and 0.039/0.0648 pF


def offgrid_sim(ck: str, cells: list, point=OFFGRID, workers=None) -> dict:
    """Simulate every cell's arcs at an off-grid (input transition ns, load pF): cell -> values."""
    decks = {f"og_{c}_{ck}": timing_deck(c, ck, point[0], [point[1]]) for c in cells}
    res = spice.run_many(decks, RUN / "offgrid", workers, quiet=True)
    return {c: timing_parse(c, ck, point[0], [point[1]], res[f"og_{c}_{ck}"])[0] for c in cells}


def offgrid_compare(text: str, sims: dict, point=OFFGRID) -> list:
    """[(cell, table, bilinear value from the Liberty text, simulated, relative error)]"""
    out = []
    for c, sim in sims.items():
        tabs = read_tables(text, c)
        for t in TABLES:
            lib = bilinear(*tabs[t], *point)
            out.append((c, t, lib, sim[t], abs(lib - sim[t]) / sim[t]))
    return out


def offgrid_check(lib_file: Path, ck: str, cells: list, point=OFFGRID, workers=None,
                  limit: float = 0.10) -> list:
    """The failing rows (relative error above `limit`) of offgrid_compare on a Liberty file."""
    rows = offgrid_compare(Path(lib_file).read_text(), offgrid_sim(ck, cells, point, workers), point)
    return [r for r in rows if r[4] > limit]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="all", choices=list(LIB_CORNERS) + ["all"])
    ap.add_argument("--out", default=str(LIB), help="output folder (default lib/)")
    ap.add_argument("--workers", type=int, default=None)
    a = ap.parse_args(argv)
    corners = list(LIB_CORNERS) if a.corner == "all" else [a.corner]
    t0 = time.monotonic()
    try:
        paths = generate(corners, Path(a.out), a.workers)
    except Exception as e:  # noqa: BLE001
        print(f"error: {e}", file=sys.stderr)
        return 1
    for p in paths:
        print(f"wrote {p}")
    print(f"[time] liberty: {', '.join(corners)} in {time.monotonic() - t0:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
