"""Correct submissions that are worse than the reference: they pass with a lower score."""
from zistack.cells import stacked
from zistack.grade.cases import Case


def oversized(out):
    """Rx-Latch x1 drawn one site wider than it needs (6 sites, 1.2x the area)."""
    stacked.build("zs_rxlatch_1", kind="latch", wn=0.35, wp=0.52, sites=6).write(out)


CASES = [
    Case("near_oversized", "zs_rxlatch_1", oversized, {"passed": True, "score_below": 100},
         "1.2x the reference area, within the 1.25x limit"),
]
