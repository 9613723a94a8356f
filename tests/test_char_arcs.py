"""Timing arcs, unateness, states and input levels of the characterisation (zistack.char.bench,
.measure), and the method checked against the kit's own Liberty: the kit's 2-input cells and
its latch sg13g2_dlhq_1, simulated from the kit's schematic netlists by the same decks, land
near the kit's tables (delays, setup and hold), so an arc paired with the wrong edge, a wrong
side input or a wrong constraint criterion fails here.
ngspice and the kit are required: a missing one fails, nothing is skipped.
"""
import pytest

from zistack.cells import CELLS
from zistack.char import liberty, spice
from zistack.char import measure as M
from zistack.char.bench import (CORNERS, Dut, arcs, full_states, header, in_high, states, when)
from zistack.char.constraint import constraint_search
from zistack.char.logic import latch_sequence
from zistack.char.twins import constraint_grid
from zistack.views import liberty as libreader
from zistack import BUILD

RUN = BUILD / "char" / "test_arcs"


def _arcs(cell):
    return [(a.pin, dict(a.side), a.sense, a.timing_type) for a in arcs(cell)]


def test_arcs_of_the_isolation_and_shifter_cells():
    assert _arcs("zs_isolo_1") == [("A", {"ISO": 0}, "positive_unate", "combinational"),
                                   ("ISO", {"A": 1}, "negative_unate", "combinational")]
    assert _arcs("zs_isohi_1") == [("A", {"ISO": 0}, "positive_unate", "combinational"),
                                   ("ISO", {"A": 0}, "positive_unate", "combinational")]
    # the latch: A while transparent (ISO = 0); ISO's falling edge opens it
    assert _arcs("zs_isolatch_1") == [("A", {"ISO": 0}, "positive_unate", "combinational"),
                                      ("ISO", {"A": 0}, "non_unate", "falling_edge")]
    assert _arcs("zs_lsdn_1") == [("A", {}, "positive_unate", "combinational")]
    for c in ("zs_rxinv_0", "zs_txlatch_4", "zs_txstc_2"):
        assert _arcs(c) == [("A", {}, "negative_unate", "combinational")]


def test_arcs_of_kit_cells():
    assert _arcs("sg13g2_nand2_1") == [("A", {"B": 1}, "negative_unate", "combinational"),
                                       ("B", {"A": 1}, "negative_unate", "combinational")]
    assert _arcs("sg13g2_or2_1")[1] == ("B", {"A": 0}, "positive_unate", "combinational")
    assert _arcs("sg13g2_dlhq_1")[1] == ("GATE", {"D": 0}, "non_unate", "rising_edge")


def test_states_and_when():
    assert [when("zs_isolo_1", s) for s in full_states("zs_isolo_1")] == \
        ["!A&!ISO&!Y", "A&!ISO&Y", "!A&ISO&!Y", "A&ISO&!Y"]
    assert [when("zs_isohi_1", s) for s in full_states("zs_isohi_1")] == \
        ["!A&!ISO&!Y", "A&!ISO&Y", "!A&ISO&Y", "A&ISO&Y"]
    # the latch: both transparent states, each holding state with either stored value
    assert [when("zs_isolatch_1", s) for s in full_states("zs_isolatch_1")] == \
        ["!A&!ISO&!Y", "A&!ISO&Y", "!A&ISO&!Y", "!A&ISO&Y", "A&ISO&!Y", "A&ISO&Y"]
    assert len(states("zs_isolatch_1")) == 4
    seq = latch_sequence("zs_isolatch_1")
    # transparent 0, 1; closed holding 1 while A falls; open (0); closed holding 0 while A rises
    assert [(s["A"], s["ISO"], y) for s, y in seq] == [
        (0, 0, 0), (1, 0, 1), (1, 1, 1), (0, 1, 1), (0, 0, 0), (0, 1, 0), (1, 1, 0), (1, 0, 1)]


def test_level_shifter_input_levels_and_hv_models():
    assert [in_high("zs_lsdn_1", ck) for ck in ("typ", "slow", "fast")] == [3.3, 2.97, 3.63]
    assert in_high("zs_isolo_1", "slow") == CORNERS["slow"].vdd
    assert CELLS["zs_lsdn_1"].shift.other_volts == 3.3
    ls, inv = header(CORNERS["slow"], [Dut("zs_lsdn_1")], "t"), header(CORNERS["slow"], [Dut("zs_rxinv_0")], "t")
    assert ".lib cornerMOShv.lib mos_ss" in ls and ".lib cornerMOSlv.lib mos_ss" in ls
    assert "cornerMOShv" not in inv
    deck = M.timing_deck("zs_lsdn_1", "fast", 0.1, [0.01])
    assert "3.63" in deck.split("Va0", 1)[1].splitlines()[0]


# ------------------------------------------------------------------ against the kit's Liberty
KIT_ARCS = [("sg13g2_and2_1", "A"), ("sg13g2_and2_1", "B"), ("sg13g2_or2_1", "B"),
            ("sg13g2_nand2_1", "A"), ("sg13g2_dlhq_1", "D"), ("sg13g2_dlhq_1", "GATE")]
TOL_DELAY = 0.12      # schematic netlists (no parasitics) against the kit's extracted tables


@pytest.fixture(scope="module")
def kit_lib():
    return libreader.read(liberty.kit_lib("typ"))


def _kit_value(lib, cell, pin, kind, rel=None, ttype=None):
    c = lib.find("cell", cell)
    for p in c.children("pin"):
        for t in p.children("timing"):
            if t.attr("related_pin") == (rel or pin) and (ttype is None or t.attr("timing_type") == ttype) \
                    and (rel is not None or p.attr("direction") == "output"):
                g = t.find(kind)
                if g is not None:
                    return libreader.table(g, lib)[2][1][1]
    raise KeyError((cell, pin, kind))


def test_kit_arcs_match_the_kit_liberty(kit_lib):
    s_idx, l_idx = liberty.grid("typ")
    decks = {f"{c}_{p}": M.timing_deck(c, "typ", s_idx[1], l_idx[:2], p) for c, p in KIT_ARCS}
    res = spice.run_many(decks, RUN, workers=4, quiet=True)
    bad = []
    for c, p in KIT_ARCS:
        got = M.timing_parse(c, "typ", s_idx[1], l_idx[:2], res[f"{c}_{p}"], p)[1]
        for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            want = _kit_value(kit_lib, c, p, kind)
            if abs(got[kind] - want) > TOL_DELAY * want:
                bad.append(f"{c} {p} {kind}: {got[kind]:.4g} ns, kit {want:.4g} ns")
    assert not bad, "\n".join(bad)


def test_kit_latch_setup_hold_match_the_kit_liberty(kit_lib):
    """dlhq_1 (GATE active high, closes on its falling edge) at the 2nd/2nd constraint index:
    our bisection lands within 25 ps of the kit's setup_falling / hold_falling."""
    ci, ri = constraint_grid("typ")
    pts = [(chk, e, ci[1], ri[1], 0.0012) for chk in ("setup", "hold") for e in ("rise", "fall")]
    found = constraint_search("sg13g2_dlhq_1", "typ", pts,
                              lambda d: spice.run_many(d, RUN / "cons", workers=4, quiet=True))
    bad = []
    for chk, e, *_ in pts:
        want = _kit_value(kit_lib, "sg13g2_dlhq_1", "D", f"{e}_constraint", rel="GATE",
                          ttype=f"{chk}_falling")
        got = found[(chk, e, ci[1], ri[1], 0.0012)] * 1e9
        if abs(got - want) > 0.025:
            bad.append(f"{chk} {e}: {got:.4g} ns, kit {want:.4g} ns")
    assert not bad, "\n".join(bad)
