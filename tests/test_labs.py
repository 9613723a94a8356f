"""Each lab's handout names its cells and shows the limits and points its grader uses."""
import pytest

from zistack.cells import CELLS
from zistack.grade.limits import LABS, load

LAB_NUMBERS = sorted({c.lab for c in CELLS.values()})


@pytest.mark.parametrize("lab", LAB_NUMBERS)
def test_handout_shows_cells_points_and_limits(lab):
    text = (LABS / f"lab{lab}" / "README.md").read_text()
    lim = load(lab)
    for name, c in CELLS.items():
        if c.lab == lab:
            assert f"`{name}`" in text, f"lab {lab} handout does not name {name}"
    for check, pts in lim.points.items():
        assert f"| {check} | {pts} |" in text, f"lab {lab}: {check} {pts} points not in the handout"
    for check, v in (("delay", lim.delay_ratio), ("area", lim.area_ratio),
                     ("leakage", lim.leakage_ratio)):
        if check in lim.points:
            assert f"at most {v}x the reference" in text, f"lab {lab}: {check} limit {v} not shown"


def test_points_add_to_100_for_every_lab():
    for lab in LAB_NUMBERS:
        assert sum(load(lab).points.values()) == 100
