"""Liberty views (zistack.char.liberty): the committed lib/zistack_*.lib equal a regeneration
byte for byte; OpenSTA reads each without a warning and times a small netlist of our cells;
every cell's arcs re-simulated at an off-grid (input transition, load) land within 10 % of the
tables' bilinear interpolation; and a copy with one delay table halved fails that same check.
ngspice, the kit and python3.12 (kpex) are required: a missing one fails, nothing is skipped.
"""
import re
import shutil
import subprocess

import pytest

from zistack import BUILD
from zistack.cells import CELLS
from zistack.char import liberty
from zistack.char.bench import LIB_CORNERS, timing_cells

WORKERS = 2
REGEN = BUILD / "char" / "lib_regen"
LIMIT = 0.10


@pytest.fixture(scope="module")
def regen():
    if REGEN.exists():
        shutil.rmtree(REGEN)
    return liberty.generate(list(LIB_CORNERS), REGEN, WORKERS, quiet=True)


@pytest.fixture(scope="module")
def offgrid():
    return {ck: liberty.offgrid_sim(ck, timing_cells(), workers=WORKERS) for ck in LIB_CORNERS}


@pytest.mark.parametrize("corner", LIB_CORNERS)
def test_committed_equals_regenerated(regen, corner):
    committed = liberty.lib_path(corner)
    assert committed.is_file(), f"{committed} is missing: run python -m zistack.char.liberty --corner all"
    new = liberty.lib_path(corner, REGEN)
    assert new.read_bytes() == committed.read_bytes(), (
        f"{committed} differs from a regeneration ({new}); rerun python -m zistack.char.liberty "
        f"--corner all and commit, or find what changed")


def _sta(script: str, tmp_path) -> subprocess.CompletedProcess:
    exe = shutil.which("sta")
    assert exe, "OpenSTA (sta) is not on PATH"
    tcl = tmp_path / "t.tcl"
    tcl.write_text(script)
    return subprocess.run([exe, "-no_init", "-no_splash", "-exit", str(tcl)], capture_output=True,
                          text=True, timeout=120)


@pytest.mark.parametrize("corner", LIB_CORNERS)
def test_opensta_reads_without_warnings(corner, tmp_path):
    lib = liberty.lib_path(corner)
    cells = timing_cells()
    # a chain through every timing cell, with a tie cell feeding nothing in particular
    v = ["module chain (in, out);", "  input in; output out;",
         "  wire " + ", ".join(f"n{i}" for i in range(len(cells) + 1)) + ";",
         "  wire hi, lo;", "  assign n0 = in;"]
    for i, c in enumerate(cells):
        v.append(f"  {c} u{i} (.A(n{i}), .Y(n{i + 1}));")
    v += ["  zs_tiehi t1 (.L_HI(hi));", "  zs_tielo t0 (.L_LO(lo));", "  zs_tap tp ();",
          "  zs_fill_1 f1 ();", f"  assign out = n{len(cells)};", "endmodule"]
    (tmp_path / "chain.v").write_text("\n".join(v) + "\n")
    r = _sta(f"read_liberty {lib}\nread_verilog {tmp_path / 'chain.v'}\nlink_design chain\n"
             "create_clock -name clk -period 10\nset_input_delay 0 -clock clk [get_ports in]\n"
             "set_output_delay 0 -clock clk [get_ports out]\nset_load 0.01 [get_ports out]\n"
             "report_checks -digits 4\n"
             + "".join(f"report_lib_cell [get_lib_cells */{c}]\n" for c in sorted(CELLS)), tmp_path)
    out = r.stdout + r.stderr
    assert r.returncode == 0, out
    assert not re.search(r"warning|error", out, re.I), out
    assert "slack" in out and "u0" in out, out
    for c in sorted(CELLS):
        assert f"Cell {c}" in out


@pytest.mark.parametrize("corner", LIB_CORNERS)
def test_header_and_cells(corner):
    text = liberty.lib_path(corner).read_text()
    cn = liberty.CORNERS[corner]
    assert f"nom_voltage : {cn.vdd:g};" in text and f"nom_temperature : {cn.temp:g};" in text
    assert f"voltage_map (VDD, {cn.vdd:g});" in text and "voltage_map (VSS, 0);" in text
    fps = re.findall(r'cell_footprint : "([^"]+)";', text)
    assert sorted(fps) == sorted(CELLS), "one unique footprint per cell"
    for c in CELLS:
        body = re.search(rf"^  cell \({c}\) \{{(.*?)^  \}}", text, re.S | re.M).group(1)
        assert "pg_type : primary_power" in body and "pg_type : primary_ground" in body
        if c in timing_cells():
            assert len(re.findall(r"leakage_power \(\)", body)) == 2
            assert 'when : "A&!Y"' in body and 'when : "!A&Y"' in body
            for t in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                      "rise_power", "fall_power"):
                assert f"{t} (" in body
    assert 'function : "1"' in text and 'function : "0"' in text
    assert "is_filler_cell : true" in text


@pytest.mark.parametrize("corner", LIB_CORNERS)
def test_offgrid_within_10_percent(offgrid, corner):
    rows = liberty.offgrid_compare(liberty.lib_path(corner).read_text(), offgrid[corner])
    assert len(rows) == 4 * len(timing_cells())
    bad = [r for r in rows if r[4] > LIMIT]
    assert not bad, "\n".join(f"{c} {t}: table {a:.4g} ns, simulated {b:.4g} ns ({e:.1%})"
                              for c, t, a, b, e in bad)


def test_damage_halved_table_is_caught(offgrid, tmp_path):
    """Halve zs_rxinv_1's cell_rise in a copy of the typ Liberty: the same check must fail."""
    text = liberty.lib_path("typ").read_text()
    cell = "zs_rxinv_1"
    m = re.search(rf"^  cell \({cell}\) \{{.*?cell_rise \(TIMING_DELAY_7x7ds1\) \{{.*?values \((.*?)\);",
                  text, re.S | re.M)
    assert m
    halved = re.sub(r"[-0-9.e+]+(?=[,\"])", lambda x: f"{float(x.group(0)) / 2:.6g}", m.group(1))
    bad_text = text[:m.start(1)] + halved + text[m.end(1):]
    assert bad_text != text
    damaged = tmp_path / "zistack_typ_damaged.lib"
    damaged.write_text(bad_text)
    rows = liberty.offgrid_compare(damaged.read_text(), offgrid["typ"])
    bad = [r for r in rows if r[4] > LIMIT]
    assert [(c, t) for c, t, *_ in bad] == [(cell, "cell_rise")]
