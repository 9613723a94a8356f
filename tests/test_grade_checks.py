"""The grader's layout checks on damaged copies of the references (klayout.db only, no kit run,
but for the last test: batched DRC against runs of their own):
the pin check, the outline check with the allowance measured from the kit, and the DRC
attribution of a synthetic kit report (cell-local markers, markers between neighbours)."""
import shutil

import klayout.db as db
import klayout.rdb as rdb
import pytest

from zistack import ROOT
from zistack.cells import CELLS
from zistack.grade import drc_run, outline, pins
from zistack.rules import R


def _open(path):
    ly = db.Layout()
    ly.read(str(path))
    return ly, ly.top_cell()


def _li(ly, name):
    return ly.layer(*R.layer(name))


def _cdl(cell):
    return ROOT / "schematics" / f"{cell}.cdl"


@pytest.mark.parametrize("cell", sorted(CELLS))
def test_every_reference_passes_pins_and_outline(built, cell):
    assert pins.problems(built[cell], cell, _cdl(cell)) == []
    ly, _ = _open(built[cell])
    assert outline.check(ly, cell) == []


def _copy(built, cell, tmp_path):
    p = tmp_path / f"{cell}.gds"
    shutil.copyfile(built[cell], p)
    return p


def _label_point(ly, top, name):
    for s in top.shapes(_li(ly, "Metal1_text")).each():
        if s.is_text() and s.text_string == name:
            return s
    raise LookupError(name)


def test_pin_shape_missing_under_one_label(built, tmp_path):
    p = _copy(built, "zs_rxinv_1", tmp_path)
    ly, top = _open(p)
    t = _label_point(ly, top, "A").text.trans.disp
    for s in list(top.shapes(_li(ly, "Metal1_pin")).each()):
        if s.bbox().contains(db.Point(t.x, t.y)):
            top.shapes(_li(ly, "Metal1_pin")).erase(s)
    ly.write(str(p))
    bad = pins.problems(p, "zs_rxinv_1", _cdl("zs_rxinv_1"))
    assert len(bad) == 1 and bad[0].startswith("pin A: no Metal1 pin shape (8/2) under the label A")


def test_label_on_the_drawing_layer_is_named(built, tmp_path):
    p = _copy(built, "zs_rxinv_1", tmp_path)
    ly, top = _open(p)
    s = _label_point(ly, top, "Y")
    top.shapes(_li(ly, "Metal1")).insert(s.text)
    top.shapes(_li(ly, "Metal1_text")).erase(s)
    ly.write(str(p))
    bad = pins.problems(p, "zs_rxinv_1", _cdl("zs_rxinv_1"))
    assert bad[0] == ("pin Y: no label Y on Metal1_text (8/25) (a text Y is on layer 8/0; "
                      "labels belong on 8/25)")
    assert bad[1].endswith("is on Metal1 with no port label")     # Y's pin shape, unlabelled now


def test_pin_shape_off_its_metal(built, tmp_path):
    """A pin shape that reaches past the Metal1 it belongs to."""
    p = _copy(built, "zs_tiehi", tmp_path)
    ly, top = _open(p)
    t = _label_point(ly, top, "L_HI").text.trans.disp
    li = _li(ly, "Metal1_pin")
    for s in list(top.shapes(li).each()):
        if s.bbox().contains(db.Point(t.x, t.y)):
            b = s.bbox()
            s.box = db.Box(b.left - 100, b.bottom, b.right, b.top)
    ly.write(str(p))
    bad = pins.problems(p, "zs_tiehi", _cdl("zs_tiehi"))
    assert len(bad) == 1 and "is not on the Metal1 drawing of its label" in bad[0]


def test_pin_shape_without_a_label(built, tmp_path):
    p = _copy(built, "zs_rxinv_1", tmp_path)
    ly, top = _open(p)
    top.shapes(_li(ly, "Metal1_pin")).insert(db.Box(0, 1600, 200, 1900))
    top.shapes(_li(ly, "Metal1")).insert(db.Box(0, 1600, 200, 1900))
    ly.write(str(p))
    bad = pins.problems(p, "zs_rxinv_1", _cdl("zs_rxinv_1"))
    assert bad == ["a Metal1 pin shape (8/2) at (0.000, 1.600)-(0.200, 1.900) is on Metal1 with "
                   "no port label"]


def test_kit_allowance_is_measured_not_typed():
    a = outline.kit_allowance()
    m1 = a[R.layer("Metal1")]
    assert m1.bottom == m1.top == pytest.approx(0.22)      # the rails, to the row's centre line
    nw = a[R.layer("NWell")]
    assert nw.side > 0 and nw.top > 0 and nw.bottom == 0
    assert R.layer("Metal2") not in a or a[R.layer("Metal2")] == outline.Allowance(0, 0, 0)


@pytest.mark.parametrize("layer_name,box,words", [
    ("Metal1", db.DBox(0.2, 4.3, 0.5, 4.6), "Metal1 (8/0): shapes at (0.200, 4.300)-(0.500, "
                                             "4.600) reach 0.820 µm past the prBoundary"),
    ("pSD", db.DBox(-0.5, 1.8, 0.2, 3.5), "pSD (14/0): shapes at (-0.500, 1.800)-(0.200, 3.500) "
                                         "reach 0.500 µm past the prBoundary; the kit's cells reach at most 0.3"),
    ("Metal2", db.DBox(1.44, 1.0, 1.64, 1.4), "Metal2 (10/0)"),
])
def test_shapes_past_the_boundary(built, layer_name, box, words):
    ly, top = _open(built["zs_rxinv_1"])
    top.shapes(_li(ly, layer_name)).insert(box)
    bad = outline.check(ly, "zs_rxinv_1")
    assert len(bad) == 1 and bad[0].startswith(words), bad


def test_a_label_past_the_boundary(built):
    ly, top = _open(built["zs_rxinv_1"])
    top.shapes(_li(ly, "Metal1_text")).insert(db.Text("note", db.Trans(5000, 1000)))
    bad = outline.check(ly, "zs_rxinv_1")
    assert len(bad) == 1 and "a label at (5.000, 1.000)" in bad[0]


def test_shapes_in_a_subcell_count(built):
    ly, top = _open(built["zs_rxinv_1"])
    sub = ly.create_cell("stray")
    sub.shapes(_li(ly, "Metal1")).insert(db.Box(0, 0, 300, 300))
    top.insert(db.CellInstArray(sub.cell_index(), db.Trans(3000, 0)))
    assert "Metal1 (8/0)" in outline.check(ly, "zs_rxinv_1")[0]


@pytest.mark.parametrize("edit,words", [
    (lambda ly, top: top.shapes(_li(ly, "prBoundary")).clear(), "no prBoundary"),
    (lambda ly, top: top.transform(db.Trans(480, 0)), "starts at (0.480, 0.000)"),
    (lambda ly, top: top.shapes(_li(ly, "prBoundary")).insert(db.Box(0, 0, 480, 3780)),
     "2 prBoundary (189/4) shapes"),
])
def test_the_boundary_itself(built, edit, words):
    ly, top = _open(built["zs_rxinv_1"])
    edit(ly, top)
    assert any(words in b for b in outline.check(ly, "zs_rxinv_1"))


def _report(path, cells_items):
    """A kit-style report: items in named cells (with variants), category with a description."""
    rep = rdb.ReportDatabase("t")
    rep.top_cell_name = drc_run.TOP
    cat = rep.create_category("M1.b")
    cat.description = "5.16. M1.b: Min. Metal1 space or notch: 0.18μm."
    top = rep.create_cell(drc_run.TOP)
    for name, variant, trans, geom in cells_items:
        c = top if name == drc_run.TOP else rep.create_cell(name, variant)
        if c is not top:
            ref = rdb.RdbReference(trans, top.rdb_id())
            c.add_reference(ref)
        item = rep.create_item(c.rdb_id(), cat.rdb_id())
        item.add_value(geom)
    rep.save(str(path))
    return path


def _array(tmp_path, built):
    """The cell alone, and beside itself mirrored (as the abutment array would place it)."""
    ly = db.Layout()
    ly.read(str(built["zs_rxinv_1"]))
    c = ly.cell("zs_rxinv_1")
    top = ly.create_cell(drc_run.TOP)
    top.insert(db.DCellInstArray(c.cell_index(), db.DTrans(0, 0)))
    top.insert(db.DCellInstArray(c.cell_index(), db.DTrans(db.DTrans.M90, 2.88, 0)))
    top.insert(db.DCellInstArray(c.cell_index(), db.DTrans(0, -25.0)))
    p = tmp_path / "arr.gds"
    ly.write(str(p))
    return p


def test_drc_marker_in_the_cell_is_reported_in_the_cell(built, tmp_path):
    arr = _array(tmp_path, built)
    ep = db.DEdgePair(db.DEdge(0.895, 1.558, 0.895, 1.942), db.DEdge(0.72, 1.9, 0.72, 1.6))
    rep = _report(tmp_path / "r.lyrdb", [("zs_rxinv_1", "r0", db.DCplxTrans(), ep),
                                         ("zs_rxinv_1", "m90", db.DCplxTrans(db.DTrans(db.DTrans.M90, 2.88, 0)), ep)])
    v = drc_run.attribute(rep, arr, "zs_rxinv_1")
    assert len(v) == 1, [x.line() for x in v]
    assert v[0].line() == ("M1.b (Min. Metal1 space or notch: 0.18µm) in the cell itself "
                           "(wherever it stands) at (0.720, 1.558)-(0.895, 1.942)")


def test_drc_marker_between_neighbours_names_the_pair_and_the_local_place(built, tmp_path):
    arr = _array(tmp_path, built)
    # the two A pads' right edges... here: the Y stripes facing each other across x = 1.44
    ep = db.DEdgePair(db.DEdge(1.055, 0.77, 1.055, 3.09), db.DEdge(1.825, 3.09, 1.825, 0.77))
    rep = _report(tmp_path / "r.lyrdb", [(drc_run.TOP, "", None, ep)])
    v = drc_run.attribute(rep, arr, "zs_rxinv_1")
    assert len(v) == 1
    assert "with the cell placed as drawn, beside itself (mirrored) on its right" in v[0].where
    assert v[0].box.left == pytest.approx(1.055) and v[0].box.right == pytest.approx(1.825)


def test_drc_marker_on_the_lone_cell(built, tmp_path):
    arr = _array(tmp_path, built)
    box = db.DBox(0.1, -24.9, 0.2, -24.8)
    rep = _report(tmp_path / "r.lyrdb", [(drc_run.TOP, "", None, box)])
    v = drc_run.attribute(rep, arr, "zs_rxinv_1")
    assert v[0].where == "with the cell placed alone"
    assert v[0].box.bottom == pytest.approx(0.1)


def test_signal_metal2_pin_needs_its_label(built, tmp_path):
    """zs_isolatch_1's ISO carries Metal2 pin metal, labelled ISO on Metal2_text: without the
    label the Metal2 pin shape is named as unlabelled."""
    p = _copy(built, "zs_isolatch_1", tmp_path)
    ly, top = _open(p)
    li = _li(ly, "Metal2_text")
    texts = [s for s in top.shapes(li).each() if s.is_text() and s.text_string == "ISO"]
    assert texts, "zs_isolatch_1 has no Metal2 label ISO"
    for s in texts:
        top.shapes(li).erase(s)
    ly.write(str(p))
    bad = pins.problems(p, "zs_isolatch_1", _cdl("zs_isolatch_1"))
    assert len(bad) == 1 and bad[0].startswith("a Metal2 pin shape (10/2) at") \
        and bad[0].endswith("carries no port label")


def test_batch_part_reads_only_its_own_items(built, tmp_path):
    """A batch report (drc_run.run_batch): part 0 takes the items of its own cells (prefix j0__)
    and, from the batch's top, those over its frame, shifted into its own frame; an item of
    part 1, whose cell-local box lies where part 0 stands, is not part 0's."""
    arr = _array(tmp_path, built)
    rep = rdb.ReportDatabase("t")
    rep.top_cell_name = drc_run.BATCH_TOP
    cat = rep.create_category("M1.b")
    cat.description = "5.16. M1.b: Min. Metal1 space or notch: 0.18μm."
    top = rep.create_cell(drc_run.BATCH_TOP)
    off = db.DVector(1.0, 0.0)       # part 0 stands near the origin, where part 1's local box falls
    own_top = rep.create_cell("j0__" + drc_run.TOP)
    own_top.add_reference(rdb.RdbReference(db.DCplxTrans(off), top.rdb_id()))
    other = rep.create_cell("j1__zs_rxinv_1")
    other.add_reference(rdb.RdbReference(db.DCplxTrans(db.DVector(500.0, 0)), top.rdb_id()))
    lone = db.DBox(0.1, -24.9, 0.2, -24.8)                # on the lone copy, in part 0's frame
    for cell, geom in ((own_top, lone), (other, db.DBox(0.72, 1.6, 0.895, 1.9)),
                       (top, lone.moved(off))):
        rep.create_item(cell.rdb_id(), cat.rdb_id()).add_value(geom)
    path = tmp_path / "batch.lyrdb"
    rep.save(str(path))
    frame = db.DBox(-5, -35, 10, 10).moved(off)
    v = drc_run.attribute(path, arr, "zs_rxinv_1", drc_run.Part("j0__", off, frame))
    assert [x.where for x in v] == ["with the cell placed alone"], [x.line() for x in v]
    assert v[0].box.bottom == pytest.approx(0.1)


def test_batch_gives_each_layout_its_own_runs_violations(built, tmp_path, monkeypatch):
    """Two grading DRC layouts (the reference zs_rxinv_1 and a copy whose A pad is one grid
    step under M1.b from Y) checked in one kit run give each the violations of a run of its
    own; grading either again reads them from the store, with no kit run."""
    from zistack.verify.drc import run_drc
    monkeypatch.setattr(drc_run, "STORE", tmp_path / "store")
    ly, top = _open(built["zs_rxinv_1"])
    m1 = _li(ly, "Metal1")
    t = {s.text.string: s.text for s in top.shapes(_li(ly, "Metal1_text")).each() if s.is_text()}
    a, y = ([s for s in top.shapes(m1).each() if s.bbox().contains(db.Point(t[n].x, t[n].y))][0]
            for n in ("A", "Y"))
    b = a.bbox()
    a.box = db.Box(b.left, b.bottom, y.bbox().left - round((R["M1.b"] - R["grid"]) / ly.dbu), b.top)
    bad = tmp_path / "bad.gds"
    ly.write(str(bad))
    layouts = [drc_run.drc_layout(g, "zs_rxinv_1", tmp_path / f"{n}_array.gds")
               for n, g in (("ref", built["zs_rxinv_1"]), ("bad", bad))]
    own = []
    for lay in layouts:
        res = run_drc(lay, drc_run.TOP, tmp_path / f"own_{lay.stem}", threads=1)
        own.append([] if res.clean else drc_run.attribute(res.report, lay, "zs_rxinv_1"))
    assert own[0] == [] and own[1] and {v.rule for v in own[1]} == {"M1.b"}
    assert drc_run.run_batch([(lay, "zs_rxinv_1") for lay in layouts], 1, tmp_path / "batch") == 2
    for lay, want in zip(layouts, own):
        got = drc_run._stored(drc_run.structure_digest(lay))
        assert [v.line() for v in got] == [v.line() for v in want]

    def no_kit_run(*_a, **_k):
        raise AssertionError("the kit DRC ran for a layout in the store")
    monkeypatch.setattr(drc_run, "run_drc", no_kit_run)
    again = drc_run.run(bad, "zs_rxinv_1", tmp_path / "again")
    assert [v.line() for v in again] == [v.line() for v in own[1]]
