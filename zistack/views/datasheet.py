"""One datasheet per cell: lib/datasheets/<cell>.md (committed) and build/datasheets/<cell>.pdf.

    python -m zistack.views.datasheet [--out lib/datasheets] [--check] [--force] [--no-pdf] [CELL ...]

Content, all from the cell itself: description (schematic header), function, LEF class, size
and area (prBoundary), pin table (direction from the catalogue, antenna areas measured as in the
LEF), the schematic (schematics/<cell>.cdl), and, when lib/zistack_typ_1p20V_25C.lib exists,
leakage per state and delay/transition of every arc at the 2nd slew / 2nd load index.  The
layout picture is rendered with klayout.lay.LayoutView and the kit's sg13g2.lyp to
build/datasheets/<cell>.png (not committed); the PDF page (matplotlib) places it beside the text.
The Markdown is deterministic, so --check compares it with a regeneration (no PNG/PDF written).
"""
import argparse
import os
import sys
from pathlib import Path

from .. import BUILD
from . import (LIB, POWER, catalogue, description, direction, gds_path, schematic_header,
               schematic_text, write_or_check)
from . import liberty
from .abstract import extract
from ..template import T
from .lef import area as fmt_area, um

OUT_MD = LIB / "datasheets"
OUT_BUILD = BUILD / "datasheets"
LIBERTY = LIB / "zistack_typ_1p20V_25C.lib"
CORNER = "typical corner, 1.20 V, 25 °C (lib/zistack_typ_1p20V_25C.lib)"
SLEW_I, LOAD_I = 1, 1       # 0-based: the 2nd slew and the 2nd load index
ARC_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def lyp_path():
    return Path(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))


def g4(v: float) -> str:
    return f"{v:.4g}"


def _unit(lib, name, default):
    v = lib.attr(name)
    if isinstance(v, list):         # capacitive_load_unit (1,pf)
        return "".join(v[0])
    return v or default


def timing_section(cell: str, lib) -> list:
    """Markdown lines of leakage and timing from the Liberty library group (or a note)."""
    if lib is None:
        return ["timing: not characterized yet (make liberty)", ""]
    c = lib.find("cell", cell)
    if c is None:
        return [f"timing: not characterized yet ({cell} is not in {LIBERTY.name}; make liberty)",
                ""]
    tu = _unit(lib, "time_unit", "1ns")
    cu = _unit(lib, "capacitive_load_unit", "1pf")
    lu = _unit(lib, "leakage_power_unit", "1pW")
    L = [f"Characterized at the {CORNER}.", ""]
    L.append(f"Leakage (unit {lu}): cell_leakage_power {c.attr('cell_leakage_power', 'n/a')}")
    states = c.children("leakage_power")
    if states:
        L += ["", "| state (when) | leakage |", "|---|---|"]
        for g in states:
            L.append(f"| `{g.attr('when', '(any)')}` | {g.attr('value')} |")
    L.append("")
    caps = [(p.args[0], p.attr("capacitance")) for p in c.children("pin")
            if p.attr("direction") == "input" and p.attr("capacitance")]
    if caps:
        L.append("Input capacitance (unit " + cu + "): "
                 + ", ".join(f"{n} {v}" for n, v in caps))
        L.append("")
    rows, cons = [], []
    note = None
    for p in c.children("pin"):
        for t in p.children("timing"):
            vals = {}
            for kind in ARC_TABLES:
                g = t.find(kind)
                if g is None:
                    continue
                i1, i2, tab, var = liberty.table(g, lib)
                if var[0] == "total_output_net_capacitance":   # template with load first
                    r, k = LOAD_I, SLEW_I
                    slew, load = (i2[k] if len(i2) > k else None), (i1[r] if len(i1) > r else None)
                else:
                    r, k = SLEW_I, LOAD_I
                    slew, load = (i1[r] if len(i1) > r else None), (i2[k] if len(i2) > k else None)
                try:
                    vals[kind] = g4(tab[r][k] if len(tab) > 1 else tab[0][k])
                except IndexError:
                    vals[kind] = "n/a"
                note = note or (slew, load)
            ttype = t.attr("timing_type", "combinational")
            if vals:
                sense = t.attr("timing_sense", "")
                if ttype != "combinational":
                    sense = f"{sense}, {ttype}" if sense else ttype
                rows.append((t.attr("related_pin", "?"), p.args[0], sense, vals))
            elif ttype.startswith(("setup_", "hold_")):
                cons.append((t.attr("related_pin", "?"), p.args[0], ttype, t, lib))
    if rows:
        slew, load = note
        L.append(f"Delay and transition (unit {tu}) at the 2nd slew index (input transition "
                 f"{slew} {tu[1:] if tu.startswith('1') else tu}) and the 2nd load index "
                 f"(output load {load} {cu[1:] if cu.startswith('1') else cu}):")
        L += ["", "| arc | sense | cell_rise | cell_fall | rise_transition | fall_transition |",
              "|---|---|---|---|---|---|"]
        for rel, pin, sense, v in rows:
            L.append(f"| {rel} → {pin} | {sense} | " +
                     " | ".join(v.get(k, "–") for k in ARC_TABLES) + " |")
        L.append("")
    else:
        L += ["No timing arcs (no signal input).", ""]
    if cons:
        L += constraint_lines(cons, tu)
    return L


def constraint_lines(cons, tu) -> list:
    """Setup/hold of a latch's data pin: the table corners (fastest and slowest transitions)."""
    L = [f"Constraints (unit {tu}; rows: data transition, columns: enable transition; "
         "full 4x4 tables in the Liberty):", "",
         "| check | data edge | at fastest / fastest | at fastest / slowest | at slowest / fastest "
         "| at slowest / slowest |", "|---|---|---|---|---|---|"]
    for rel, pin, ttype, t, lib in cons:
        for kind in ("rise_constraint", "fall_constraint"):
            g = t.find(kind)
            if g is None:
                continue
            i1, i2, tab, _ = liberty.table(g, lib)
            vals = [tab[0][0], tab[0][-1], tab[-1][0], tab[-1][-1]]
            L.append(f"| {ttype} {pin} vs {rel} | {kind.split('_')[0]} | "
                     + " | ".join(g4(v) for v in vals) + " |")
    return L + [""]


def function_text(cd) -> str:
    if not cd.function:
        return "(none)"
    if cd.latch:
        return f"`{cd.function}` while `{cd.latch}` (latch: holds its value otherwise)"
    return f"`{cd.function}`"


def special_rows(cd) -> list:
    """Summary rows of isolation cells and level shifters (none for the other cells)."""
    out = []
    if cd.iso is not None:
        i = cd.iso
        clamp = f"clamps the output to {i.clamp}" if i.clamp in ("0", "1") else \
            "holds the output at its last value"
        out.append(f"| isolation | enable {i.enable} (active {'high' if i.enable_level else 'low'}: "
                   f"{i.enable} = {i.enable_level} {clamp}), data {i.data} |")
    if cd.shift is not None:
        sh = cd.shift
        out.append(f"| level shifter | {sh.kind}: input from the {sh.other} domain "
                   f"({sh.other_volts:g} V nominal; input range {sh.input_volts[0]:g}–"
                   f"{sh.input_volts[1]:g} V), output in VDD |")
    return out


def markdown(cd, ab, lib) -> str:
    d = ab.dbu
    w, h = ab.boundary.width(), ab.boundary.height()
    sites = round(w * d / T.site_width, 3)
    L = [f"# {cd.name}", "",
         description(cd.name), "",
         "<!-- Generated by `python -m zistack.views.datasheet` (make datasheets); do not edit. -->",
         "",
         "| | |", "|---|---|",
         f"| function | {function_text(cd)} |",
         f"| LEF class | {cd.lef_class} |",
         f"| family / lab | {cd.family} / lab {cd.lab} |",
         f"| size | {um(w, d)} × {um(h, d)} µm ({sites:g} sites of {T.site_width:g} µm) |",
         f"| area | {fmt_area(round(w * h * d * d, 6))} µm² |"] + special_rows(cd) + [
         "",
         "## Layout", "",
         f"![{cd.name} layout](../../build/datasheets/{cd.name}.png)", "",
         f"The picture and the PDF page (`build/datasheets/{cd.name}.pdf`) are build products, "
         "not committed: `make layout datasheets` (or `python -m zistack.views.datasheet`) "
         "renders them with KLayout and the kit's sg13g2.lyp.", "",
         "## Pins", "",
         "| pin | direction | use | ANTENNAGATEAREA µm² | ANTENNADIFFAREA µm² |",
         "|---|---|---|---|---|"]
    for p in cd.pins:
        use = POWER.get(p, "SIGNAL")
        ga = fmt_area(ab.gate_area.get(p, 0)) if p not in POWER else "–"
        da = fmt_area(ab.diff_area.get(p, 0)) if p not in POWER else "–"
        L.append(f"| {p} | {direction(cd, p)} | {use} | {ga} | {da} |")
    L += ["", "## Schematic", "", "```spice", schematic_text(cd.name).rstrip("\n"), "```", "",
          "## Characterization", ""]
    L += timing_section(cd.name, lib)
    return "\n".join(L).rstrip("\n") + "\n"


def render_png(name: str, png: Path, width=1000, height=900):
    import klayout.lay as lay
    v = lay.LayoutView()
    v.load_layout(str(gds_path(name)), True)
    lyp = lyp_path()
    if lyp.exists():
        v.load_layer_props(str(lyp))
    v.set_config("background-color", "#ffffff")
    v.set_config("grid-visible", "false")
    v.set_config("text-visible", "true")
    v.max_hier()
    v.zoom_fit()
    png.parent.mkdir(parents=True, exist_ok=True)
    v.save_image_with_options(str(png), width, height, 2, 2, 0, v.box(), False)
    return png


def render_pdf(cd, md: str, png: Path, pdf: Path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.image as mpimg
    import matplotlib.pyplot as plt

    fig = plt.figure(figsize=(8.27, 11.69))               # A4 portrait
    fig.text(0.06, 0.965, cd.name, fontsize=18, weight="bold", va="top")
    fig.text(0.06, 0.935, description(cd.name), fontsize=9, va="top", wrap=True)
    ax = fig.add_axes([0.48, 0.58, 0.48, 0.34])
    ax.imshow(mpimg.imread(str(png)))
    ax.set_axis_off()
    # left column: the summary and pin table, right/below: schematic and characterization
    body = md.split("## Schematic")[0]
    body = "\n".join(l for l in body.splitlines()
                     if not l.startswith(("#", "![", "<!--", "|---", "The picture"))
                     and l not in ("| | |", description(cd.name)))
    fig.text(0.06, 0.91, body.replace("|", " ").strip(), fontsize=6.5, family="monospace",
             va="top")
    rest = "## Schematic" + md.split("## Schematic", 1)[1]
    rest = "\n".join(l for l in rest.splitlines() if not l.startswith(("```", "|---")))
    fig.text(0.06, 0.57, rest.replace("|", " ").strip(), fontsize=6, family="monospace",
             va="top")
    pdf.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(str(pdf), metadata={"CreationDate": None})
    plt.close(fig)
    return pdf


def load_liberty():
    return liberty.read(LIBERTY) if LIBERTY.exists() else None


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="*", help="cells (default: every catalogue cell)")
    ap.add_argument("--out", type=Path, default=OUT_MD, help="Markdown directory")
    ap.add_argument("--check", action="store_true",
                    help="regenerate the Markdown in memory; exit 1 with a diff if any differs")
    ap.add_argument("--force", action="store_true", help="overwrite different existing files")
    ap.add_argument("--no-pdf", action="store_true", help="write only the Markdown")
    args = ap.parse_args(argv)
    cells = [cd for cd in catalogue() if not args.cells or cd.name in args.cells]
    unknown = set(args.cells) - {cd.name for cd in cells}
    if unknown:
        print(f"datasheet: unknown cells {sorted(unknown)}", file=sys.stderr)
        return 2
    try:
        lib = load_liberty()
        rc = 0
        for cd in cells:
            ab = extract(cd.name)
            md = markdown(cd, ab, lib)
            rc |= write_or_check(md, args.out / f"{cd.name}.md", "zistack.views.datasheet",
                                 args.check, args.force)
            if not args.check and not args.no_pdf:
                png = render_png(cd.name, OUT_BUILD / f"{cd.name}.png")
                render_pdf(cd, md, png, OUT_BUILD / f"{cd.name}.pdf")
        if not args.check and not args.no_pdf:
            print(f"zistack.views.datasheet: {len(cells)} PNG/PDF in {OUT_BUILD}")
    except FileNotFoundError as e:
        print(f"datasheet: {e}", file=sys.stderr)
        return 2
    if args.check:
        names = {f"{cd.name}.md" for cd in catalogue()}
        stray = sorted(p.name for p in args.out.glob("*.md") if p.name not in names)
        if stray:
            print(f"datasheet: stray datasheets {stray} in {args.out}", file=sys.stderr)
            rc = 1
    return rc


if __name__ == "__main__":
    sys.exit(main())
