"""Every reference cell, drawn by its own generator, must earn full marks."""
from zistack.cells import CELLS
from zistack.grade.cases import Case

from _edit import reference  # noqa: E402  (tests/cases is on the path when cases load)

CASES = [Case(f"ref_{n}", n, (lambda out, n=n: reference(n, out)),
              {"passed": True, "score": 100}, "the reference itself")
         for n in sorted(CELLS)]
