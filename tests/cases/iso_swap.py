"""Isolation cells with data and enable swapped: the A and ISO labels trade places, so the
data pin drives the enable's gates and the other way round. The drawing is otherwise the
reference, DRC clean; the grader must fail it (issue 8)."""
from zistack.grade.cases import Case

from _edit import open_gds, reference


def _swap_labels(cell, a="A", b="ISO"):
    def make(out):
        reference(cell, out)
        ly, top = open_gds(out)
        swapped = 0
        for li in ly.layer_indexes():
            for s in top.shapes(li).each():
                if s.is_text() and s.text.string in (a, b):
                    t = s.text.dup()
                    t.string = b if t.string == a else a
                    s.text = t
                    swapped += 1
        assert swapped >= 2, f"{cell}: found {swapped} {a}/{b} labels to swap"
        ly.write(str(out))
    make.__doc__ = f"{cell} with its {a} and {b} labels swapped"
    return make


CASES = [
    Case(f"fail_{cell}_data_enable_swapped", cell, _swap_labels(cell),
         {"passed": False, "fails": ["lvs"]},
         "A and ISO swapped: LVS finds the data and enable pins on each other's nets")
    for cell in ("zs_isolo_1", "zs_isohi_1", "zs_isolatch_1")
]
