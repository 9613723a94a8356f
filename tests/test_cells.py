"""Every reference cell: its frame, its schematic, and its kit checks (run by `make verify`; each
record names the layout it checked by its geometry digest, and must name the one built here)."""
import ast
import re

import klayout.db as db
import pytest

from zistack import ROOT
from zistack.cells import CELLS
from zistack.rules import R
from zistack.template import T

NAMES = sorted(CELLS)


def _read(path):
    ly = db.Layout()
    ly.read(str(path))
    return ly


@pytest.mark.parametrize("name", NAMES)
def test_frame(built, name):
    ly = _read(built[name])
    tops = [c.name for c in ly.top_cells()]
    assert tops == [name], f"top cells {tops}"
    bb = ly.top_cell().dbbox_per_layer(ly.layer(*R.layer("prBoundary")))
    assert bb.bottom == 0 and bb.left == 0
    assert bb.height() == pytest.approx(CELLS[name].rows * T.cell_height)
    sites = bb.width() / T.site_width
    assert sites == pytest.approx(round(sites)), f"width {bb.width()} is not on the {T.site_width} site"


@pytest.mark.parametrize("name", NAMES)
def test_pins_match_schematic(built, name):
    ly = _read(built[name])
    texts = {s.text.string for lt in ("Metal1_text", "Metal2_text")      # VDDH: Metal2 (zs_lsup_1)
             for s in ly.top_cell().shapes(ly.layer(*R.layer(lt))).each() if s.is_text()}
    cdl = (ROOT / "schematics" / f"{name}.cdl").read_text()
    m = re.search(rf"^\.SUBCKT\s+{name}\s+(.*)$", cdl, re.M | re.I)
    assert m, f"schematics/{name}.cdl has no .SUBCKT {name}"
    ports = set(m.group(1).split())
    assert ports == set(CELLS[name].pins)
    assert texts == ports


@pytest.mark.parametrize("check", ["drc", "lvs", "erc", "xor"])
@pytest.mark.parametrize("name", NAMES)
def test_verified(results, geometry, name, check):
    r = results.get((name, check))
    assert r is not None, f"no {check} result for {name}: run `make verify` first"
    assert r.get("geometry") == geometry[name], \
        f"the {check} record of {name} is of another layout: run `make verify` again"
    assert r["passed"], f"{check} {name}: {r['detail']}"


def test_abutment_array_is_clean(results, geometry):
    from zistack.verify.batch_drc import array_digest
    r = results.get(("zs_abut", "drc"))
    assert r is not None, "no abutment DRC result: run `make abut` first"
    assert r.get("geometry") == array_digest(geometry), \
        "the abutment DRC record is of other layouts: run `make drc` again"
    assert r["passed"], r["detail"]


GENERATORS = [ROOT / "zistack" / "draw.py", *sorted((ROOT / "zistack" / "cells").glob("*.py"))]
# keyword arguments that carry device sizes (widths wn/wp, lengths ln/lp, alone or as a part of
# the name: out_wn, inv_wp, lp_latch): the cells' design, not layout rules
DEVICE_SIZE_ARG = re.compile(r"(^|_)(wn|wp|ln|lp)(_|$)")
ELECTRICAL_CALLS = {"Shift"}      # supply voltages and input ranges of a level shifter, not geometry
TOLERANCE_BELOW = 1e-5            # smaller floats are float-comparison tolerances, far under the grid


@pytest.mark.parametrize("path", GENERATORS, ids=lambda p: p.name)
def test_no_layout_number_outside_the_rule_table(path):
    """A float typed into a generator is a layout number that bypasses the rule table."""
    tree = ast.parse(path.read_text())
    allowed = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.keyword) and node.arg and DEVICE_SIZE_ARG.search(node.arg):
            allowed.add(id(node.value))
        if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name)
                and node.func.id in ELECTRICAL_CALLS):
            allowed.update(id(n) for n in ast.walk(node) if isinstance(n, ast.Constant))
    bad = [f"line {n.lineno}: {n.value}" for n in ast.walk(tree)
           if isinstance(n, ast.Constant) and isinstance(n.value, float) and id(n) not in allowed
           and abs(n.value) >= TOLERANCE_BELOW]
    assert not bad, f"{path.name} types layout numbers: {bad}"
