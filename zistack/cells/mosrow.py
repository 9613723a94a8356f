"""MOS rows: an NMOS row and a PMOS row of aligned gate columns, drawn from a stick list.

A row is written as alternating diffusion nodes and gates, left to right:
    n = ["VSS", "A", "Y"]          # source VSS, gate A, drain Y
    p = ["VDD", "A", "Y"]
Both rows have the same length so gate columns line up. A diffusion node whose name starts
with "_" is an internal series node (a stack): it gets no contact, and the gates beside it
sit at the poly pitch (Gat.a + Gat.b) instead of the contacted pitch.
Contacted nodes get a contact column (Cnt.*) and a Metal1 stripe (M1.c, M1.c1); nodes VSS in
the N row and VDD in the P row are strapped to their rail. Gate poly is drawn across both rows
where the N and P gate nets are the same, and as two stubs where they differ; gate contacts
and all other wiring are the cell's own (see add_gate_contact).
"""
import math
from dataclasses import dataclass, field

from ..draw import Canvas, snap_up, snap_down
from ..rules import R
from ..template import T


def is_internal(node: str) -> bool:
    return node.startswith("_")


@dataclass
class Rows:
    n: list
    p: list
    wn: float
    wp: float
    x: list = field(default_factory=list)      # centre x of every column (nodes and gates)
    ny: tuple = ()                             # N Activ y0, y1
    py: tuple = ()                             # P Activ y0, y1
    stripes: dict = field(default_factory=dict)  # (row, col) -> Metal1 stripe box
    width: float = 0.0                         # Activ span, first to last node

    @property
    def gate_cols(self):
        return list(range(1, len(self.n), 2))

    @property
    def gap(self):
        """y range between the N and P Activ (where gate contacts go)."""
        return (self.ny[1], self.py[0])


def contacted_pitch() -> float:
    """Gate centre to contact-column centre: half a gate, Cnt.f, half a contact."""
    return snap_up(R["Gat.a"] / 2 + R["Cnt.f"] + R["Cnt.a"] / 2)


def poly_pitch_half() -> float:
    """Gate centre to the middle of an uncontacted node between two gates."""
    return snap_up((R["Gat.a"] + R["Gat.b"]) / 2)


def end_extension() -> float:
    """Activ beyond the centre of an end contact column."""
    return snap_up(R["Cnt.a"] / 2 + R["Cnt.c"])


def plan(n: list, p: list, wn: float, wp: float) -> Rows:
    if len(n) != len(p) or len(n) % 2 == 0:
        raise ValueError("N and P rows need the same odd length: node, gate, node, ...")
    for row in (n, p):
        if is_internal(row[0]) or is_internal(row[-1]):
            raise ValueError("the end nodes of a row must be contacted (Act.c)")
    rows = Rows(n=n, p=p, wn=wn, wp=wp)
    x = [0]
    for i in range(1, len(n)):
        node = i - 1 if (i - 1) % 2 == 0 else i   # the diffusion node this step touches
        internal = is_internal(n[node]) and is_internal(p[node])
        x.append(round(x[-1] + (poly_pitch_half() if internal else contacted_pitch()), 4))
    rows.x = x
    rows.width = x[-1]
    # vertical placement against the template's wells and pSD boxes
    n_top = snap_down(min(T.nwell_y[0] - R["NW.d"], T.psd_pmos_y[0] - R["pSD.j"]))
    n_bot = round(n_top - wn, 4)
    n_min = max(T.psd_tap_y[1] + R["pSD.j"], T.ptap_activ_y[1] + R["Gat.d"] + R["Gat.c"])
    if n_bot < n_min - 1e-9:
        raise ValueError(f"NMOS width {wn} does not fit the row (max {n_top - n_min:.3f} µm)")
    p_bot = snap_up(max(T.nwell_y[0] + R["NW.c"], T.psd_pmos_y[0] + R["pSD.i"]))
    p_top = round(p_bot + wp, 4)
    p_max = min(T.ntap_activ_y[0] - R["Act.b"], T.psd_pmos_y[1] - R["pSD.c"],
                T.ntap_activ_y[0] - R["Gat.d"] - R["Gat.c"])
    if p_top > p_max + 1e-9:
        raise ValueError(f"PMOS width {wp} does not fit the row (max {p_max - p_bot:.3f} µm)")
    rows.ny = (n_bot, n_top)
    rows.py = (p_bot, p_top)
    return rows


def draw(cv: Canvas, rows: Rows, x0: float) -> Rows:
    """Draw both rows with the first node column centred at x0; returns rows with absolute x."""
    rows.x = [round(x0 + v, 4) for v in rows.x]
    ext = end_extension()
    gl = R["Gat.a"] / 2
    for name, row, (y0, y1) in (("n", rows.n, rows.ny), ("p", rows.p, rows.py)):
        cv.box("Activ", rows.x[0] - ext, y0, rows.x[-1] + ext, y1)
        for i, node in enumerate(row):
            xc = rows.x[i]
            if i % 2 == 1 or is_internal(node):
                continue
            c0, c1 = cv.cont_column(xc, y0 + R["Cnt.c"], y1 - R["Cnt.c"])
            h = R["Cnt.a"] / 2
            s0, s1 = round(c0 - R["M1.c1"], 4), round(c1 + R["M1.c1"], 4)
            if name == "n" and node == "VSS":
                s0 = T.vss_rail_y[1]
            if name == "p" and node == "VDD":
                s1 = T.vdd_rail_y[0]
            rows.stripes[(name, i)] = cv.box("Metal1", xc - h, s0, xc + h, s1)
    for i in rows.gate_cols:
        xc = rows.x[i]
        nb, pt = rows.ny[0] - R["Gat.c"], rows.py[1] + R["Gat.c"]
        if rows.n[i] == rows.p[i]:
            cv.box("GatPoly", xc - gl, nb, xc + gl, pt)
        else:
            cv.box("GatPoly", xc - gl, nb, xc + gl, rows.ny[1] + R["Gat.c"])
            cv.box("GatPoly", xc - gl, rows.py[0] - R["Gat.c"], xc + gl, pt)
    # join Metal1 stripes of the same net in the same column across the gap
    for i in range(0, len(rows.n), 2):
        if rows.n[i] == rows.p[i] and not is_internal(rows.n[i]) and rows.n[i] not in ("VSS", "VDD"):
            a, b = rows.stripes[("n", i)], rows.stripes[("p", i)]
            rows.stripes[("np", i)] = cv.box("Metal1", a[0], a[3], a[2], b[1])
    return rows


def add_gate_contact(cv: Canvas, rows: Rows, col: int, xc: float, yc: float):
    """Poly contact at (xc, yc) joined to gate column `col` by a GatPoly bridge.
    The contact must stay Cnt.e from Activ; returns the contact's Metal1 footprint."""
    e = R["Cnt.e"]
    h = R["Cnt.a"] / 2
    if not (rows.ny[1] + e + h - 1e-9 <= yc <= rows.py[0] - e - h + 1e-9):
        raise ValueError(f"gate contact at y={yc} is closer than Cnt.e to Activ in {cv.name}")
    pad = cv.poly_contact(xc, yc)
    gx = rows.x[col]
    ph = h + R["Cnt.d"]
    gl = R["Gat.a"] / 2
    cv.box("GatPoly", min(xc - ph, gx - gl), yc - ph, max(xc + ph, gx + gl), yc + ph)
    return pad


def min_metal_pad(xc: float, yc: float):
    """A square Metal1 pad around (xc, yc) large enough for M1.d (area) and M1.a."""
    side = max(R["M1.a"], snap_up(math.sqrt(R["M1.d"])))
    h = snap_up(side / 2)
    return (xc - h, yc - h, xc + h, yc + h)
