"""Level shifters: the kit LVS passes with the thick-oxide devices extracted as HV (their DRC:
the records of `make verify`, tests/test_cells.py), and those devices are truly HV -- without
the ThickGateOx layer the kit LVS extracts thin-oxide devices and fails."""
import re

import klayout.db as db
import pytest

from zistack import ROOT
from zistack.cells import CELLS
from zistack.rules import R
from zistack.verify.lvs import run_lvs

SHIFTERS = sorted(n for n, c in CELLS.items() if c.shift is not None)
HV = re.compile(r"sg13_hv_(n|p)mos", re.I)


def _cdl(name):
    return ROOT / "schematics" / f"{name}.cdl"


def _hv_devices(netlist_text: str) -> int:
    return sum(1 for line in netlist_text.splitlines()
               if line.lstrip().upper().startswith("M") and HV.search(line))


def test_there_are_shifters():
    assert "zs_lsdn_1" in SHIFTERS


@pytest.mark.parametrize("name", SHIFTERS)
def test_lvs_passes_with_hv_devices(built, name, tmp_path):
    res = run_lvs(built[name], name, _cdl(name), tmp_path / "lvs")
    assert res.passed, res.reason
    want = _hv_devices(_cdl(name).read_text())
    assert want > 0, f"schematics/{name}.cdl has no sg13_hv_* device"
    assert _hv_devices(res.extracted.read_text()) == want


@pytest.mark.parametrize("name", SHIFTERS)
def test_lvs_fails_without_thickgateox(built, name, tmp_path):
    ly = db.Layout()
    ly.read(str(built[name]))
    top = ly.top_cell()
    tgo = ly.layer(*R.layer("ThickGateOx"))
    assert not top.shapes(tgo).is_empty(), f"{name} draws no ThickGateOx"
    top.shapes(tgo).clear()
    gds = tmp_path / f"{name}.gds"
    ly.write(str(gds))
    res = run_lvs(gds, name, _cdl(name), tmp_path / "lvs")
    assert not res.passed, "LVS passed with the ThickGateOx layer removed"
    assert _hv_devices(res.extracted.read_text()) == 0
