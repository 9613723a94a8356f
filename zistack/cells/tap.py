"""zs_tap: well and substrate tap cell (LEF CLASS CORE WELLTAP).

Beyond the row's tap strips it carries a p+ substrate tie column up from VSS and an n+ well
tie column down from VDD, each under a contact column strapped to its rail, so that tapless
cells (fill) may stand between zs_tap cells within the latch-up distance (LU.a, LU.b).
"""
from ..draw import Canvas, snap_up, snap_down
from ..rules import R
from ..template import T
from .row import frame, site_width, sites_for


def build(name="zs_tap") -> Canvas:
    cv = Canvas(name)
    col = snap_up(R["Cnt.a"] + 2 * R["Cnt.c"])            # tie column Activ width
    psd_w = max(R["pSD.a"], snap_up(col + 2 * R["pSD.c1"]))
    # the tap strip's pSD must reach pSD.k: size the cell by it
    min_w = R["pSD.k"] / (T.psd_tap_y[1] - T.psd_tap_y[0]) - 2 * T.psd_x_overhang
    W = site_width(sites_for(max(min_w, col + R["Act.b"])))
    frame(cv, W, taps=True, pmos=False)
    xc = snap_down(W / 2)
    h = col / 2
    # p+ substrate tie column in PWell: NW.f from the NWell, and its pSD pSD.b from the PMOS
    # pSD box a neighbour cell carries (which overhangs into this cell)
    p_top = snap_down(min(T.nwell_y[0] - R["NW.f"], T.psd_pmos_y[0] - R["pSD.b"] - R["pSD.c1"]))
    cv.box("Activ", xc - h, T.ptap_activ_y[0], xc + h, p_top)
    ph = psd_w / 2
    cv.box("pSD", xc - ph, T.psd_tap_y[0], xc + ph, p_top + R["pSD.c1"])
    c0, c1 = cv.cont_column(xc, T.ptap_activ_y[1] + R["Cnt.b"] / 2, p_top - R["Cnt.c"])
    ch = R["Cnt.a"] / 2
    cv.box("Metal1", xc - ch, T.vss_rail_y[1], xc + ch, c1 + R["M1.c1"])
    # n+ well tie column inside NWell: NW.e from the NWell edge
    n_bot = snap_up(T.nwell_y[0] + R["NW.e"])
    cv.box("Activ", xc - h, n_bot, xc + h, T.ntap_activ_y[1])
    c0, c1 = cv.cont_column(xc, n_bot + R["Cnt.c"], T.ntap_activ_y[0] - R["Cnt.b"] / 2)
    cv.box("Metal1", xc - ch, c0 - R["M1.c1"], xc + ch, T.vdd_rail_y[0])
    return cv
