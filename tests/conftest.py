"""Shared fixtures: built reference layouts and the recorded verification results."""
import json

import pytest

from zistack import BUILD
from zistack.build import build_cell
from zistack.cells import CELLS


@pytest.fixture(scope="session")
def built():
    """Every reference cell's GDS, rebuilt for the test session: name -> path."""
    return {name: build_cell(name) for name in sorted(CELLS)}


@pytest.fixture(scope="session")
def results():
    """Verification records written by `make verify` (build/verify/*.json)."""
    recs = {}
    for p in (BUILD / "verify").glob("*.json"):
        r = json.loads(p.read_text())
        recs[(r["cell"], r["check"])] = r
    return recs
