"""Isolation cells (zistack/cells/iso.py): each passes the kit DRC and LVS (the records of
`make verify`, tests/test_cells.py); with its A and ISO labels swapped LVS fails; they abut themselves, each other and the kit's cells DRC clean;
every signal pin has a Metal1 pin pad on the routing grid. The latch keeps its storage loop
off Y (its schematic, which LVS ties the layout to); after extraction each cell drives like
sg13g2_inv_1 on every arc, and the latch's setup time does not follow the load on Y."""
import os
import math
import shutil
import sys

import klayout.db as db
import pytest

from zistack import kit
from zistack.build import build_cell
from zistack.cells import CELLS
from zistack.rules import R
from zistack.template import T
from zistack.verify.abut import GROUP_GAP, SITE_W, _Placer, build_abutment_gds
from zistack.verify.check import schematic
from zistack.verify.drc import run_drc
from zistack.verify.lvs import run_lvs

ISO = ["zs_isolo_1", "zs_isohi_1", "zs_isolatch_1"]

WORKERS = len(os.sched_getaffinity(0))   # every usable CPU


@pytest.fixture(scope="module")
def gds():
    return {c: build_cell(c) for c in ISO}


def test_catalogue():
    for c in ISO:
        cd = CELLS[c]
        assert cd.pins == ("Y", "A", "ISO", "VDD", "VSS") and cd.family == "iso" and cd.lab == 6
        assert cd.iso.enable == "ISO" and cd.iso.data == "A"
    assert CELLS["zs_isolatch_1"].latch == "!ISO"


def test_latch_storage_loop_is_internal():
    """zs_isolatch_1: Y drives no gate; Y's drivers share one gate net X (the storage node);
    X is held by a feedback device gated by XB = !X, in series with an enable that is on
    only while the latch holds (ISO on the N side, ISON on the P side); the A path into X is
    enabled the other way round (ISON on N, ISO on P)."""
    from zistack.char.netlist import cell_cdl
    sch = cell_cdl("zs_isolatch_1")
    devs = sch.devices
    assert not [d.name for d in devs if d.g == "Y"], "a gate on Y: the load reaches the storage"
    drivers = [d for d in devs if "Y" in (d.d, d.s)]
    assert {d.g for d in drivers} == {"X"} and {d.polarity for d in drivers} == {"n", "p"}
    xb = {d.d if d.s in ("VDD", "VSS") else d.s for d in devs if d.g == "X" and
          "Y" not in (d.d, d.s)}
    assert xb == {"XB"}, xb
    def partner(d):                      # the enable in series with device d (mid node)
        mid = d.s if d.d == "X" else d.d
        (e,) = [o for o in devs if o is not d and mid in (o.d, o.s)]
        return e
    on_x = [d for d in devs if "X" in (d.d, d.s)]
    fb = [d for d in on_x if d.g == "XB"]
    a_path = [d for d in on_x if d.g in ("ISO", "ISON")]
    assert {(d.polarity, partner(d).g) for d in fb} == {("n", "ISO"), ("p", "ISON")}
    assert {(d.polarity, d.g, partner(d).g) for d in a_path} == {("n", "ISON", "A"),
                                                                 ("p", "ISO", "A")}


def _swap(src, dst, a="A", b="ISO"):
    from zistack.grade.cases import CASE_DIR
    if str(CASE_DIR) not in sys.path:
        sys.path.insert(0, str(CASE_DIR))
    from _edit import count_labels, swap_labels
    shutil.copy(src, dst)
    na, nb = count_labels(dst, a), count_labels(dst, b)
    assert na >= 1 and nb >= 1, f"{na} {a} and {nb} {b} labels"
    n = swap_labels(dst, a, b)
    assert n == na + nb, f"swapped {n} of {na + nb} {a}/{b} labels"
    return dst


@pytest.mark.parametrize("cell", ISO)
def test_swapped_a_iso_fails_lvs(gds, cell, tmp_path):
    bad = _swap(gds[cell], tmp_path / f"{cell}.gds")
    r = run_lvs(bad, cell, schematic(cell), tmp_path / "lvs")
    assert not r.passed, "LVS passed with A and ISO swapped"


def test_abutment_drc(gds, tmp_path):
    """Each cell beside itself and the kit cells (zistack.verify.abut), plus the three cells
    in one row and its mirror, beside each other."""
    out = tmp_path / "iso_abut.gds"
    build_abutment_gds([gds[c] for c in ISO], out, top="zs_iso_abut")
    ly = db.Layout()
    ly.read(str(out))
    top = ly.cell("zs_iso_abut")
    placer = _Placer(ly, top)
    x0 = math.ceil((top.dbbox().right + GROUP_GAP) / SITE_W) * SITE_W
    row = [ly.cell(c) for c in ISO + ISO[:1]]
    for i, r in enumerate((row, row[::-1], row)):
        placer.row(r, x0, i)
    ly.write(str(out))
    d = run_drc(out, "zs_iso_abut", tmp_path / "drc")
    assert d.clean, d.summary()


def _tracks():
    """Metal1 routing pitch and offset (x, y) from the kit's tracks.info."""
    f = kit.kit_root() / "libs.tech/librelane/sg13g2_stdcell/tracks.info"
    t = {}
    for line in f.read_text().splitlines():
        p = line.split()
        if len(p) == 4 and p[0] == "Metal1":
            t[p[1]] = (float(p[2]), float(p[3]))
    return t["X"], t["Y"]


def _on_grid(b, off, pitch, margin):
    k = math.ceil((b[0] + margin - off) / pitch - 1e-9)
    return off + k * pitch <= b[1] - margin + 1e-9


@pytest.mark.parametrize("cell", ISO)
def test_pins_on_routing_grid(gds, cell):
    (xo, xp), (yo, yp) = _tracks()
    ly = db.Layout()
    ly.read(str(gds[cell]))
    top = ly.top_cell()
    pins = db.Region(top.begin_shapes_rec(ly.layer(*R.layer("Metal1_pin"))))
    m1 = db.Region(top.begin_shapes_rec(ly.layer(*R.layer("Metal1")))).merged()
    texts = {s.text.string: s.text.trans.disp for s in
             top.shapes(ly.layer(*R.layer("Metal1_text"))).each() if s.is_text()}
    rails = (T.vss_rail_y[1], T.vdd_rail_y[0])
    margin = R["grid"] * 4
    for name in ("A", "ISO", "Y"):
        net = m1.interacting(db.Region(db.Box(texts[name], texts[name]).enlarged(1)))
        assert net.count() == 1, f"{name}: label not on one Metal1 net"
        mine = pins & net
        assert mine.area() * ly.dbu ** 2 >= R["M1.d"], f"{name}: pin under M1.d"
        ok = False
        for p in mine.each():
            b = p.bbox().to_dtype(ly.dbu)
            assert b.bottom >= rails[0] and b.top <= rails[1], f"{name}: pin under a rail"
            ok |= _on_grid((b.left, b.right), xo, xp, margin) and \
                _on_grid((b.bottom, b.top), yo, yp, margin)
        assert ok, f"{name}: no pin box holds a routing grid point ({xp} x {yp} µm)"


# ------------------------------------------------------------------------ after extraction
KIT_INV = "sg13g2_inv_1"
DRIVE_TOL = 0.10
MID = 3                     # the middle of the kit's 7-point index grid


@pytest.fixture(scope="module")
def extracted():
    from zistack.char import extract, kitcells
    extract.extract_all(ISO, WORKERS, quiet=True)
    kitcells.use(KIT_INV)
    return True


def test_drive_like_inv_1(extracted, tmp_path_factory):
    """Every arc to Y (from A and from ISO), cell_rise and cell_fall, within 10 % of the
    extracted sg13g2_inv_1 at index_1[3] / index_2[3] of inv_1's own tables, typical and slow
    corner (one bench: zistack.char.measure.timing_deck)."""
    from zistack.char import measure, spice, twins
    from zistack.char.bench import CORNERS, arcs
    decks, plan = {}, []
    for ck in ("typ", "slow"):
        s_idx, l_idx = twins.kit_grid(KIT_INV, CORNERS[ck].name)
        point = (s_idx[MID], [l_idx[MID]])
        decks[f"{KIT_INV}_{ck}"] = measure.timing_deck(KIT_INV, ck, *point)
        plan.append((KIT_INV, ck, None, point))
        for c in ISO:
            for a in arcs(c):
                decks[f"{c}_{ck}_{a.pin}"] = measure.timing_deck(c, ck, *point, a.pin)
                plan.append((c, ck, a.pin, point))
    res = spice.run_many(decks, tmp_path_factory.mktemp("drive"), WORKERS, quiet=True)
    got = {}
    for c, ck, pin, (s, loads) in plan:
        name = f"{c}_{ck}" + (f"_{pin}" if pin else "")
        got[(c, ck, pin)] = measure.timing_parse(c, ck, s, loads, res[name], pin)[0]
    bad = []
    for (c, ck, pin), r in got.items():
        if c == KIT_INV:
            continue
        ref = got[(KIT_INV, ck, None)]
        for k in ("cell_rise", "cell_fall"):
            ratio = r[k] / ref[k]
            if abs(ratio - 1) > DRIVE_TOL:
                bad.append(f"{c} {pin}->Y {k} {ck}: {ratio:.3f} x inv_1")
    assert not bad, bad


def test_latch_setup_does_not_follow_the_load(extracted, tmp_path_factory):
    """The setup time of zs_isolatch_1 (zistack.char.constraint.constraint_search, the Liberty's
    method) at the smallest (1 fF) and the largest (0.3 pF) load of the delay grid, data
    rising and falling, fastest transitions, typical corner: within 10 % of each other, plus
    one search step (each value is the passing end of a CONSTRAINT_RES bracket). A latch whose
    hold feedback comes from Y gives 0.1 ns against 1.6 ns here."""
    from zistack.char import constraint, liberty, spice
    from zistack.char.twins import constraint_grid
    cell, ck = "zs_isolatch_1", "typ"
    ci, ri = constraint_grid(ck)
    _, li = liberty.grid(ck)
    run_dir = tmp_path_factory.mktemp("setup")
    pts = [("setup", e, ci[0], ri[0], ld) for e in ("rise", "fall") for ld in (li[0], li[-1])]
    found = constraint.constraint_search(cell, ck, pts,
                                         lambda d: spice.run_many(d, run_dir, WORKERS, quiet=True))
    for e in ("rise", "fall"):
        small, large = (found[("setup", e, ci[0], ri[0], ld)] for ld in (li[0], li[-1]))
        tol = DRIVE_TOL * max(abs(small), abs(large)) + constraint.CONSTRAINT_RES
        assert abs(large - small) <= tol, (e, small, large)
