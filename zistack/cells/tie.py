"""Tie cells with the thesis's diode-connected start-up device (Fig. 2.6):

zs_tiehi: MNH (gate = drain = XH, source VSS) holds XH low, so MPH (gate XH) drives L_HI high.
zs_tielo: MPL (gate = drain = XL, source VDD) holds XL high, so MNL (gate XL) drives L_LO low.
No device gate is on a rail.

Columns:  VDD/VSS | X gate | output / diode drain.  The diode drain rises (tie-high) or
descends (tie-low) into the gap to a poly contact on the gate; the output stripe runs from its
contacts toward the far rail (M1.b short of it) so the pin meets M1.d.
"""
from ..draw import Canvas, snap_down
from ..rules import R
from ..template import T
from .parts import CP, EXT, HC, MX, Parts, vgeom
from .row import frame, site_width, sites_for


def build(name: str, high: bool, wn: float, wp: float) -> Canvas:
    g = vgeom(wn, wp)
    W = site_width(sites_for(2 * CP + 2 * EXT + R["Act.b"]))
    cv = Canvas(name)
    frame(cv, W)
    pt = Parts(cv, g)
    c0 = snap_down((W - 2 * CP) / 2)
    g1, c2 = round(c0 + CP, 4), round(c0 + 2 * CP, 4)
    for row in ("n", "p"):
        pt.activ(row, c0 - EXT, c2 + EXT)
        pt.sd(row, c0, rail=True)
    pt.gate_through(g1)
    pt.poly_contact(g1, g.y_mid)
    n, p = pt.sd("n", c2), pt.sd("p", c2)
    y = g.y_mid
    if high:   # diode drain (N) up to the gate contact; output L_HI on the P stripe
        pt.wire(c2 - HC, n[3], c2 + HC, y + HC)
        pt.track(y, g1 - MX, c2 + HC)
        cv.pin("L_HI", c2 - HC, p[1], c2 + HC, T.vdd_rail_y[0] - R["M1.b"])
    else:      # diode drain (P) down to the gate contact; output L_LO on the N stripe
        pt.wire(c2 - HC, y - HC, c2 + HC, p[1])
        pt.track(y, g1 - MX, c2 + HC)
        cv.pin("L_LO", c2 - HC, T.vss_rail_y[1] + R["M1.b"], c2 + HC, n[3])
    return cv
