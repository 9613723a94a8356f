"""Liberty views of the zistack cells from ngspice runs on the extracted netlists.

    python -m zistack.char.liberty --corner typ|slow|fast|all [--out lib] [--workers N]
    python -m zistack.char.liberty --corner all --out build/char/lib     (regenerate elsewhere)

Corners: typ_1p20V_25C (mos_tt 1.20 V 25 °C), slow_1p08V_125C (mos_ss 1.08 V 125 °C),
fast_1p32V_m40C (mos_ff 1.32 V -40 °C). Writes <out>/zistack_<corner>.lib.

Per cell with an input: one timing arc per input pin (zistack.char.bench.arcs: the other inputs
at non-controlling values, timing_sense from the function), NLDM 7x7 cell_rise / cell_fall /
rise_transition / fall_transition and internal_power (rise_power / fall_power) per arc on the
kit's TIMING_DELAY_7x7ds1 / POWER_7x7ds1 templates, each table with the cell's own index grid
(index_1 input transition, index_2 output load, see below); input pin capacitance measured as the input
source's charge over its swing (rise/fall, mean and range over the grid); leakage_power per
state with its `when` and cell_leakage_power (their mean, as the kit does). Ties: function
"1"/"0" and leakage. Tap: area, pg pins, dont_touch / dont_use. Fill: is_filler_cell,
dont_touch, dont_use. Synthesis and the resizer may use only general logic: the plain inverters
(one shared footprint "inv", as the kit's, so a resizer sizes among them) and the ties (kit
footprints "tiehi" / "tielo", not dont_use, as the kit's); every stacked, latch, isolation and
level-shifter cell is `dont_use : true` with a footprint of its own (its name).
Each cell's tables use its kit twin's index grid (zistack.char.twins: sg13g2_inv_N's for `_N`,
whose load index and max_capacitance scale with the drive).

Latch (CellDef.latch; zs_isolatch_1, transparent while !ISO), written as the kit writes
sg13g2_dlhq_1: `latch ("IQ","IQN") { enable : "!ISO"; data_in : "A"; }`, Y function "IQ", arcs
A -> Y (combinational, positive_unate, measured transparent) and ISO -> Y (timing_type
falling_edge: ISO falling opens the latch; non_unate), and on pin A setup_rising / hold_rising
against ISO (rise_constraint / fall_constraint, CONSTRAINT_4x4 of the kit) from the bisection
of zistack.char.constraint (its criteria are written there). Leakage: every transparent state and
each holding state with either stored value (6 states).

Isolation cells (CellDef.iso): `is_isolation_cell : true;` on the cell,
`isolation_cell_enable_pin : true;` / `isolation_cell_data_pin : true;` on the pins (Liberty
Reference Manual pin attributes; OpenSTA reads these three) and the enable's polarity and clamp
on the output pin as `clamp_0_function` / `clamp_1_function` / `clamp_latch_function : "ISO";`
(the condition under which the output is clamped to 0 / 1 / held). `isolation_enable_condition`
is not used: the Reference Manual gives it to internally isolated pins of macro cells (with
always_on). OpenSTA 3.1 ignores the clamp attributes without a warning; the function carries the
polarity for timing anyway.

Level shifters (CellDef.shift), as the Liberty Reference Manual writes them:
`is_level_shifter : true; level_shifter_type : HL | LH;`, `input_voltage_range` /
`output_voltage_range` as supply ranges (nominal -10 % .. +10 %: VDD around the corner's core
supply, VDDH 2.97 .. 3.63 V), the data input with `level_shifter_data_pin : true;` and
`input_signal_level` naming the supply of the signal's domain, the output with
`power_down_function` and its related_power_pin the rail it runs from, and `voltage_map (VDDH,
V)` in the library at the corner (3.30 / 2.97 / 3.63 V). zs_lsup_1 (LH) has pg_pins VDD, VDDH
(std_cell_main_rail: its output runs from it) and VSS; A's level is VDD. zs_lsdn_1 (HL) has no
VDDH pin (its thick-oxide input stage runs from VDD): pg_pins VDD (std_cell_main_rail) and VSS,
A's input_signal_level VDDH (the driver's supply, a voltage_map of the library), see the
comment written into the cell. A down-shifter's input is simulated at its VDDH swing (its 50 %
and 20-80 % points are of it, so a rising 3.3 V input crossing the HV threshold early gives a
negative cell_rise at slow input transitions).

Internal energy (pJ, per output transition), the kit's convention: the supply energy of one
rise + fall cycle minus the leakage energy over it and minus C_load * VDD^2 (the energy OpenSTA
counts as switching power, 1/2 C V^2 per transition), split equally between rise_power and
fall_power (the kit's sg13g2_inv_1 tables agree between the two within a few % in every entry;
on our copy of its circuit the cycle sum is within 15 % of the kit's). Never negative. Numbers are written with 6 significant
digits, no dates, so a regeneration on the same machine is byte-identical.
One ngspice process per cell x corner x input transition runs all 7 loads (7 copies of the
cell, both edges); the processes run in parallel.
"""
import argparse
import json
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import BUILD, ROOT, kit
from ..cells import CELLS
from . import extract, spice
from .bench import (CORNERS, LIB_CORNERS, OTHER_SCALE, arcs, fmt, input_pins, is_latch,
                    output_pin, when)
from .constraint import constraints
from .twins import cell_grid, constraint_grid, kit_grid
from .measure import latch_pins, leak_deck, leak_parse, timing_deck, timing_parse

LIB = ROOT / "lib"
RUN = BUILD / "char" / "liberty"
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
POWER = ("rise_power", "fall_power")


def lib_path(ck: str, out: Path = LIB) -> Path:
    return Path(out) / f"zistack_{CORNERS[ck].name}.lib"


def kit_lib(ck: str) -> Path:
    return kit.kit_root() / f"libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{CORNERS[ck].name}.lib"


def cgrid(cell: str, ck: str) -> tuple[list, list]:
    """A cell's own index grid: its kit twin's (zistack.char.twins.cell_grid)."""
    return cell_grid(cell, CORNERS[ck].name)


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
    if not input_pins(cell):
        return "tie"
    return "latch" if is_latch(cell) else "comb"


def _tname(c: str, ck: str, pin: str, i) -> str:
    """Deck name of one arc's timing run (the first arc keeps the old single-arc name)."""
    return f"t_{c}_{ck}_{i}" if pin == arcs(c)[0].pin else f"t_{c}_{ck}_{pin}_{i}"


# ------------------------------------------------------------------------ characterisation
def characterize(corners: list, cells: list | None = None, workers: int | None = None,
                 quiet: bool = False) -> dict:
    cells = cells or sorted(CELLS)
    extract.extract_all([c for c in cells], workers, quiet=True)
    decks, plan = {}, []
    for ck in corners:
        for c in cells:
            s_idx, l_idx = cgrid(c, ck)
            k = kind(c)
            if k in ("comb", "latch"):
                for a in arcs(c):
                    for i, s in enumerate(s_idx):
                        name = _tname(c, ck, a.pin, i)
                        decks[name] = timing_deck(c, ck, s, l_idx, a.pin)
                        plan.append((name, "t", c, ck, (a.pin, i)))
            if k in ("comb", "latch", "tie"):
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
            s_idx, l_idx = cgrid(c, ck)
            pin, j = i
            d.setdefault("arcs", {}).setdefault(pin, {})[j] = timing_parse(
                c, ck, s_idx[j], l_idx, res[name], pin)
        else:
            d["leak"] = [(st, p) for st, p, _ in leak_parse(c, res[name], ck)]
    # the setup/hold searches of every (latch, corner) side by side: each is a chain of small
    # rounds (a few decks each) that alone would leave most CPUs idle
    jobs = [(c, ck) for ck in corners for c in cells if kind(c) == "latch"]

    def search(c, ck):
        t0 = time.monotonic()
        out = constraints(c, ck, workers)
        if not quiet:
            print(f"[time] liberty setup/hold {c} {ck}: {time.monotonic() - t0:.1f} s", flush=True)
        return out
    if jobs:
        with ThreadPoolExecutor(max_workers=len(jobs)) as ex:
            futs = {job: ex.submit(search, *job) for job in jobs}
            for (c, ck), f in futs.items():
                data[ck][c]["constraints"] = f.result()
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
        f"  voltage_map (VDD, {c.vdd:g});"] + [
        f"  voltage_map ({o}, {fmt(round(v * OTHER_SCALE[ck], 6))});" for o, v in others()] + [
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
    ] + (constraint_template(ck) if any(kind(x) == "latch" for x in CELLS) else [])


def others() -> list:
    """(supply name, nominal V) of the other domains of the level shifters, once each."""
    seen = {}
    for c in sorted(CELLS):
        sh = CELLS[c].shift
        if sh is not None:
            seen.setdefault(sh.other, sh.other_volts)
    return sorted(seen.items())


def constraint_template(ck: str) -> list:
    ci, ri = constraint_grid(ck)
    return ["  lu_table_template (CONSTRAINT_4x4) {", "    variable_1 : constrained_pin_transition;",
            "    variable_2 : related_pin_transition;", f"    index_1 ({_row(ci)});",
            f"    index_2 ({_row(ri)});", "  }"]


PG = ['    pg_pin (VDD) {', '      pg_type : primary_power;', '      voltage_name : "VDD";', '    }',
      '    pg_pin (VSS) {', '      pg_type : primary_ground;', '      voltage_name : "VSS";', '    }']
REL = ['      related_power_pin : "VDD";', '      related_ground_pin : "VSS";']


def _ctable(name: str, ci, ri, vals, ind: str) -> list:
    out = [f"{ind}{name} (CONSTRAINT_4x4) {{", f"{ind}  index_1 ({_row(ci)});",
           f"{ind}  index_2 ({_row(ri)});", f"{ind}  values ( \\"]
    for i in range(len(ci)):
        sep = ", \\" if i < len(ci) - 1 else " \\"
        out.append(f"{ind}    {_row(vals[i])}{sep}")
    return out + [f"{ind}  );", f"{ind}}}"]


def _cap(name: str, rows) -> list:
    cr = [r["cin_rise"] for row in rows for r in row]
    cf = [r["cin_fall"] for row in rows for r in row]
    mr, mf = sum(cr) / len(cr), sum(cf) / len(cf)
    return [f"      capacitance : {fmt((mr + mf) / 2)};",
            f"      rise_capacitance : {fmt(mr)};",
            f"      rise_capacitance_range ({fmt(min(cr))}, {fmt(max(cr))});",
            f"      fall_capacitance : {fmt(mf)};",
            f"      fall_capacitance_range ({fmt(min(cf))}, {fmt(max(cf))});"]


def _volts(x: float) -> str:
    return fmt(round(x, 6))


def general_logic(cell: str) -> bool:
    """Cells synthesis and the resizer may pick freely: the plain inverters (every drive) and
    the ties (the kit does not mark its ties dont_use either). Stacked, latch, isolation and
    level-shifter cells are placed on purpose only (dont_use), as are tap and fill."""
    return CELLS[cell].family in ("baseline", "tie")


def footprint(cell: str) -> str:
    """The plain inverters share the kit's footprint "inv" (a resizer sizes among them); ties
    use the kit's "tiehi" / "tielo"; every other cell keeps a footprint of its own, which no
    plain cell shares."""
    fam = CELLS[cell].family
    if fam == "baseline":
        return "inv"
    if fam == "tie":
        return cell.replace("zs_", "")
    return cell


def supply_range(nominal: float) -> tuple:
    """A supply's range: its nominal -10 % .. +10 %, as the kit's slow and fast corners set VDD
    around its typical (1.08 / 1.32 V around 1.20 V)."""
    return (round(nominal * CORNERS["slow"].other_scale, 6),
            round(nominal * CORNERS["fast"].other_scale, 6))


def shifter_ranges(cell: str, ck: str) -> tuple:
    """((input supply lo, hi), (output supply lo, hi)) of a level shifter at a corner: VDD's range
    around this corner's nominal core supply, the other domain's around its nominal."""
    sh = CELLS[cell].shift
    c = CORNERS[ck]
    vdd = supply_range(round(c.vdd / c.other_scale, 6))
    other = supply_range(sh.other_volts)
    return (other, vdd) if sh.kind == "HL" else (vdd, other)


def pg_pins(cell: str) -> list:
    """VDD and VSS; an up-shifter also its other-domain supply pin, the rail its output runs from
    (std_cell_main_rail). A down-shifter's output runs from VDD, its main rail."""
    sh = CELLS[cell].shift
    if sh is None:
        return PG
    vdd_main = ["      std_cell_main_rail : true;"] if sh.kind == "HL" else []
    out = ['    pg_pin (VDD) {', '      pg_type : primary_power;', '      voltage_name : "VDD";'] \
        + vdd_main + ['    }']
    if sh.kind == "LH":
        out += [f'    pg_pin ({sh.other}) {{', '      pg_type : primary_power;',
                f'      voltage_name : "{sh.other}";', '      std_cell_main_rail : true;', '    }']
    return out + ['    pg_pin (VSS) {', '      pg_type : primary_ground;', '      voltage_name : "VSS";',
                  '    }']


def shift_cells() -> list:
    return [c for c in sorted(CELLS) if CELLS[c].shift is not None]


def cell_text(ck: str, cell: str, d: dict, s_idx, l_idx) -> list:
    k = kind(cell)
    cd = CELLS[cell]
    out = [f"  cell ({cell}) {{", f"    area : {fmt(area(cell))};",
           f'    cell_footprint : "{footprint(cell)}";']
    if k in ("tap", "fill"):
        out += ["    cell_leakage_power : 0;", "    dont_touch : true;", "    dont_use : true;"]
        if k == "fill":
            out.append("    is_filler_cell : true;")
        return out + PG + ["  }"]
    if not general_logic(cell):
        out.append("    dont_use : true;")
    iso, sh = cd.iso, cd.shift
    if iso is not None:
        out += [f"    /* isolation cell: {iso.enable} = {iso.enable_level} clamps {output_pin(cell)} "
                f"{'to ' + iso.clamp if iso.clamp in ('0', '1') else 'at its last value'} (see "
                f"clamp_*_function on the output) */", "    is_isolation_cell : true;"]
    if sh is not None:
        (ilo, ihi), (olo, ohi) = shifter_ranges(cell, ck)
        if sh.kind == "HL":
            out.append(f"    /* HL level shifter: its input A comes from the {sh.other} domain "
                       f"({sh.other_volts:g} V nominal), its output Y is in the VDD domain. The cell "
                       f"has no {sh.other} pin: its thick-oxide (sg13_hv) input stage runs from VDD "
                       f"and only its gates see the {sh.other} swing. So its pg_pins are VDD "
                       f"(std_cell_main_rail) and VSS, and A's input_signal_level names the "
                       f"driver's supply, {sh.other}, a voltage_map of this library (not a pin of "
                       "the cell): a tool reads it as the level of the signal arriving at A, and "
                       "input_voltage_range as the supply range that driver may have. */")
        else:
            out.append(f"    /* LH level shifter: A in the VDD domain, Y in the {sh.other} domain; "
                       f"the output stage runs from the cell's own {sh.other} pin (Metal2), which "
                       "is its std_cell_main_rail. */")
        out += ["    is_level_shifter : true;", f"    level_shifter_type : {sh.kind};",
                f"    input_voltage_range ({_volts(ilo)}, {_volts(ihi)});",
                f"    output_voltage_range ({_volts(olo)}, {_volts(ohi)});"]
    leak = d["leak"]
    out.append(f"    cell_leakage_power : {fmt(sum(p for _, p in leak) / len(leak) * 1e12)};")
    if k in ("comb", "latch"):
        for st, p in leak:
            out += ["    leakage_power () {", f"      value : {fmt(p * 1e12)};",
                    f'      when : "{when(cell, st)}";', "    }"]
    out += pg_pins(cell)
    o = output_pin(cell)
    func = cd.function.split("=", 1)[1].strip()
    if k == "tie":
        return out + [f"    pin ({o}) {{", '      direction : "output";', f'      function : "{func}";']\
            + REL + ["    }", "  }"]
    tabs = {pin: [d["arcs"][pin][i] for i in range(len(s_idx))] for pin in d["arcs"]}
    out += [f"    pin ({o}) {{", '      direction : "output";',
            f'      function : "{"IQ" if k == "latch" else func}";']
    if iso is not None:
        lvl = iso.enable if iso.enable_level else f"!{iso.enable}"
        attr = {"0": "clamp_0_function", "1": "clamp_1_function"}.get(iso.clamp, "clamp_latch_function")
        out.append(f'      {attr} : "{lvl}";')
    if sh is None:
        out += REL
    else:
        rail = "VDD" if sh.kind == "HL" else sh.other
        down = "!VDD + VSS" if sh.kind == "HL" else f"!VDD + !{sh.other} + VSS"
        out += [f'      related_power_pin : "{rail}";', '      related_ground_pin : "VSS";',
                f'      power_down_function : "{down}";',
                "      output_voltage_range ({}, {});".format(*map(_volts, shifter_ranges(cell, ck)[1]))]
    out += [f"      min_capacitance : {fmt(l_idx[0])};", f"      max_capacitance : {fmt(l_idx[-1])};"]
    for ar in arcs(cell):
        rows = tabs[ar.pin]
        out += ["      timing () {", f'        related_pin : "{ar.pin}";',
                f"        timing_sense : {ar.sense};", f"        timing_type : {ar.timing_type};"]
        for t in TABLES:
            out += _table(t, "TIMING_DELAY_7x7ds1", s_idx, l_idx, rows, t, "        ")
        out.append("      }")
    for ar in arcs(cell):
        out += ["      internal_power () {", f'        related_pin : "{ar.pin}";']
        for t in POWER:
            out += _table(t, "POWER_7x7ds1", s_idx, l_idx, tabs[ar.pin], t, "        ")
        out.append("      }")
    out.append("    }")
    for ar in arcs(cell):
        a = ar.pin
        out += [f"    pin ({a}) {{", '      direction : "input";']
        if iso is not None:
            out.append(f"      isolation_cell_{'enable' if a == iso.enable else 'data'}_pin : true;")
        if sh is not None:
            lo, hi = shifter_ranges(cell, ck)[0]
            out += ["      level_shifter_data_pin : true;",
                    f"      input_signal_level : {sh.other if sh.kind == 'HL' else 'VDD'};",
                    f"      input_voltage_range ({_volts(lo)}, {_volts(hi)});"]
        out += REL + [f"      max_transition : {fmt(s_idx[-1])};"] + _cap(a, tabs[a])
        if k == "latch" and a == latch_pins(cell)[0]:
            e = latch_pins(cell)[1]
            closing = "rising" if latch_pins(cell)[2] == 0 else "falling"
            for chk in ("hold", "setup"):
                out += ["      timing () {", f'        related_pin : "{e}";',
                        f"        timing_type : {chk}_{closing};"]
                ci, ri = constraint_grid(ck)
                for edge in ("rise", "fall"):
                    out += _ctable(f"{edge}_constraint", ci, ri, d["constraints"][chk][edge],
                                   "        ")
                out.append("      }")
        out.append("    }")
    if k == "latch":
        dp, e, on = latch_pins(cell)
        out += ['    latch ("IQ","IQN") {', f'      enable : "{cd.latch}";', f'      data_in : "{dp}";',
                "    }"]
    return out + ["  }"]


def write_lib(ck: str, data: dict, out_dir: Path = LIB) -> Path:
    s_idx, l_idx = grid(ck)
    lines = header(ck, s_idx, l_idx)
    for cell in sorted(CELLS):
        lines += cell_text(ck, cell, data.get(cell, {}), *cgrid(cell, ck))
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
    """{(related pin, table name): (index_1, index_2, values[i][j])} of a cell's timing and
    internal_power groups (7x7 tables)."""
    m = re.search(rf"^  cell \({re.escape(cell)}\) \{{(.*?)^  \}}", text, re.S | re.M)
    if not m:
        raise KeyError(f"no cell {cell} in the Liberty text")
    out = {}
    for grp in re.split(r"\n\s*(?=timing \(\) \{|internal_power \(\) \{)", m.group(1))[1:]:
        rel = re.search(r'related_pin : "([^"]+)";', grp)
        for t in re.finditer(r"(\w+) \((?:TIMING_DELAY|POWER)_7x7ds1\) \{\s*index_1 \(\"([^\"]+)\"\);"
                             r"\s*index_2 \(\"([^\"]+)\"\);\s*values \((.*?)\);", grp, re.S):
            i1 = [float(x) for x in t.group(2).split(",")]
            i2 = [float(x) for x in t.group(3).split(",")]
            vals = [[float(x) for x in row.split(",")] for row in re.findall(r"\"([^\"]+)\"", t.group(4))]
            out[(rel.group(1) if rel else "", t.group(1))] = (i1, i2, vals)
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


OFFGRID_REF = "sg13g2_inv_1"  # OFFGRID is given on this kit cell's grid (offgrid_point)
OFFGRID = (0.25, 0.05)        # ns, pF: between 0.174/0.3294 ns and 0.039/0.0648 pF


def _same_place(v: float, ref: list, idx: list) -> float:
    """The value at the place of `idx` where `v` is in `ref`: the same segment (k .. k+1),
    the same fraction of it. `v` must lie strictly inside a segment of `ref`."""
    for k in range(len(ref) - 1):
        if ref[k] < v < ref[k + 1]:
            f = (v - ref[k]) / (ref[k + 1] - ref[k])
            return round(idx[k] + f * (idx[k + 1] - idx[k]), 9)
    raise ValueError(f"{v} is not strictly inside a segment of {ref}")


def offgrid_point(cell: str, ck: str, point=OFFGRID) -> tuple:
    """(input transition ns, load pF) at the place of the cell's own grid (cgrid: its kit
    twin's) where `point` is in sg13g2_inv_1's: (0.25 ns, 0.05 pF) on inv_1's grid, (0.25 ns,
    0.2 pF) on inv_4's, 0.4 pF on inv_8's. A fixed point in pF would sit at different places of
    the scaled grids: 0.05 pF is in the first load segment of inv_4's (0.001 .. 0.0936 pF) and
    inv_8's (0.001 .. 0.1872 pF), where the delay of a slow input is far from linear in the
    load and no table on that grid (the kit's own sg13g2_inv_8 either) interpolates it within
    10 %: the check would judge the kit's grid there, not our table."""
    ref, own = kit_grid(OFFGRID_REF, CORNERS[ck].name), cgrid(cell, ck)
    return tuple(_same_place(v, r, o) for v, r, o in zip(point, ref, own))


def offgrid_sim(ck: str, cells: list, point=OFFGRID, workers=None) -> dict:
    """Simulate every cell's arcs at the off-grid point of its own grid (offgrid_point):
    cell -> {related pin: values, with "at": (input transition ns, load pF) simulated}."""
    at = {c: offgrid_point(c, ck, point) for c in cells}
    decks = {f"og_{c}_{ck}" + ("" if i == 0 else f"_{a.pin}"): (c, a.pin,
             timing_deck(c, ck, at[c][0], [at[c][1]], a.pin))
             for c in cells for i, a in enumerate(arcs(c))}
    res = spice.run_many({n: x[2] for n, x in decks.items()}, RUN / "offgrid", workers, quiet=True)
    out = {}
    for n, (c, pin, _) in decks.items():
        vals = timing_parse(c, ck, at[c][0], [at[c][1]], res[n], pin)[0]
        out.setdefault(c, {})[pin] = {**vals, "at": at[c]}
    return out


def offgrid_compare(text: str, sims: dict) -> list:
    """[(cell, related pin, table, bilinear value from the Liberty text, simulated,
    relative error)] for every arc of every cell, each at the point it was simulated at (its
    "at"), which must lie inside the table's index on both axes (interpolation, never
    extrapolation)."""
    out = []
    for c, per_pin in sims.items():
        tabs = read_tables(text, c)
        for pin, sim in per_pin.items():
            for t in TABLES:
                i1, i2, vals = tabs[(pin, t)]
                x, y = sim["at"]
                if not (i1[0] < x < i1[-1] and i2[0] < y < i2[-1]):
                    raise ValueError(f"{c} {pin} {t}: off-grid point {sim['at']} outside the "
                                     f"table's index {i1[0]}..{i1[-1]} ns, {i2[0]}..{i2[-1]} pF")
                lib = bilinear(i1, i2, vals, x, y)
                out.append((c, pin, t, lib, sim[t], abs(lib - sim[t]) / sim[t]))
    return out


def offgrid_check(lib_file: Path, ck: str, cells: list, point=OFFGRID, workers=None,
                  limit: float = 0.10) -> list:
    """The failing rows (relative error above `limit`) of offgrid_compare on a Liberty file."""
    rows = offgrid_compare(Path(lib_file).read_text(), offgrid_sim(ck, cells, point, workers))
    return [r for r in rows if r[5] > limit]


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
