"""zs_fill_1: one-site filler (LEF CLASS CORE SPACER) — rails and NWell only.

It has no taps (a one-site tap strip cannot meet pSD.k) and no devices: it is tapless and
stands between cells that carry taps."""
from ..draw import Canvas
from .row import frame, site_width


def build(name="zs_fill_1", sites=1) -> Canvas:
    cv = Canvas(name)
    frame(cv, site_width(sites), taps=False, pmos=False)
    return cv
