"""Inverters: the baseline receiver (zs_rxinv_*) and transmitter (zs_txinv_*) of the thesis
(Fig. 2.4), one gate column per finger, drains shared on the output Y.

Layout: VSS/VDD | A | Y | A | VSS/VDD ... ; the input A has one poly contact in the gap
between the rows, beside the first gate, away from the Y column.
"""
from ..draw import Canvas, snap_down, snap_up
from ..rules import R
from . import mosrow
from .row import frame, site_width, sites_for


def build(name: str, wn: float, wp: float, fingers: int = 1) -> Canvas:
    n, p = ["VSS"], ["VDD"]
    for f in range(fingers):
        out = "Y" if f % 2 == 0 else ("VSS", "VDD")
        n += ["A", out if isinstance(out, str) else out[0]]
        p += ["A", out if isinstance(out, str) else out[1]]
    rows = mosrow.plan(n, p, wn, wp)
    span = rows.width + 2 * mosrow.end_extension()
    W = site_width(sites_for(span + R["Act.b"]))
    cv = Canvas(name)
    frame(cv, W, taps=True, pmos=True)
    x0 = snap_down((W - rows.width) / 2)
    mosrow.draw(cv, rows, x0)
    # input contact: left of the first Y column, centred in the gap
    y_col = 2
    ys = rows.stripes[("np", y_col)]
    pad_half = snap_up((mosrow.min_metal_pad(0, 0)[2] - mosrow.min_metal_pad(0, 0)[0]) / 2)
    xc = snap_down(ys[0] - R["M1.b"] - pad_half)
    yc = snap_down((rows.gap[0] + rows.gap[1]) / 2)
    mosrow.add_gate_contact(cv, rows, 1, xc, yc)
    if fingers > 1:   # the other gates reach the first through a poly bar in the gap
        gl = R["Gat.a"] / 2
        ph = R["Cnt.a"] / 2 + R["Cnt.d"]
        cv.box("GatPoly", rows.x[1] - gl, yc - ph, rows.x[-2] + gl, yc + ph)
    cv.pin("A", *mosrow.min_metal_pad(xc, yc))
    # output: every Y column is a pin stripe; several are joined below by the cell's own strap
    for i in range(2, len(n), 4):
        cv.pin("Y", *rows.stripes[("np", i)])
    return cv
