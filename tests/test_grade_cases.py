"""Every graded submission in tests/cases/ gets the outcome it states (results written by
`make grade-cases`, which draws and grades them all in parallel)."""
import json

import pytest

from zistack.grade.cases import OUT, load_cases, verdict

CASES = load_cases()


@pytest.mark.parametrize("name", sorted(CASES))
def test_case_outcome(name):
    p = OUT / f"{name}.json"
    assert p.is_file(), f"no grade for case {name}: run `make grade-cases` first"
    res = json.loads(p.read_text())
    case = CASES[name]
    assert res["cell"] == case.cell
    assert verdict(case, res) == [], f"{name} ({case.why}): {verdict(case, res)}"
    for c in res["checks"]:
        assert c["detail"], f"{name}: check {c['name']} gives no reason"


def test_there_are_cases_of_every_kind():
    kinds = {n.split("_")[0] for n in CASES}
    assert {"ref", "fail", "near", "single"} <= kinds, kinds
    refs = {c.cell for n, c in CASES.items() if n.startswith("ref_")}
    from zistack.cells import CELLS
    assert refs == set(CELLS), "every reference cell must be a graded case"
