"""The row frame every cell sits in: boundary, Metal1 rails with pins, NWell, the
substrate/well tap strips and the pSD boxes, all placed as the kit's cells place them
(values from the measured template T), sized by the rule table R."""
from ..draw import Canvas
from ..rules import R
from ..template import T


def site_width(n_sites: int) -> float:
    return round(n_sites * T.site_width, 4)


def sites_for(width: float) -> int:
    """The fewest sites that hold `width` µm."""
    n = int(-(-round(width / T.site_width, 6) // 1))
    return max(n, 1)


def frame(cv: Canvas, width: float, *, taps: bool = True, pmos: bool = True):
    """Draw the frame of a `width` µm cell on canvas cv."""
    H = T.cell_height
    cv.boundary(width, H)
    vss = T.vss_rail_y
    vdd = T.vdd_rail_y
    cv.pin("VSS", 0, vss[0], width, vss[1])
    cv.pin("VDD", 0, vdd[0], width, vdd[1])
    ovh = T.nwell_x_overhang
    cv.box("NWell", -ovh, T.nwell_y[0], width + ovh, T.nwell_y[1])
    p = T.psd_x_overhang
    if pmos:
        cv.box("pSD", -p, T.psd_pmos_y[0], width + p, T.psd_pmos_y[1])
    if taps:
        y0, y1 = T.psd_tap_y
        area = (width + 2 * p) * (y1 - y0)
        if area < R["pSD.k"] - 1e-9:
            raise ValueError(f"{cv.name}: a {width} µm tap strip gives a pSD of {area:.3f} µm², "
                             f"below pSD.k {R['pSD.k']} µm²; use a wider cell or no taps")
        cv.box("pSD", -p, y0, width + p, y1)
        cv.box("Activ", 0, T.ptap_activ_y[0], width, T.ptap_activ_y[1])
        cv.box("Activ", 0, T.ntap_activ_y[0], width, T.ntap_activ_y[1])
        for ys in (T.tap_cont_y_vss, T.tap_cont_y_vdd):
            cv.cont_row(round((ys[0] + ys[1]) / 2, 4), T.tap_cont_x0, width, T.tap_cont_pitch)
