"""Shared fixtures: built reference layouts, the recorded verification results, and the long
flows whose results the tests read, each run as a process of its own beside the tests.

Flows (tests/conftest.py JOBS): the Liberty regeneration that test_liberty compares with lib/
(every timing cell at six corners, about 40 CPU-minutes), the zs_block flow (test_block) and
the ORFS gcd runs (test_realblock). When a collected test needs one and its results are not
already those of the current inputs, the flow starts as soon as the tests are collected; the
tests that need a flow are moved to the end of the session and wait for it there. The other
tests run meanwhile: they leave a CPU idle whenever a single-threaded tool runs (a kit DRC, an
OpenROAD or Yosys step), and the flows fill it. A separate process shares no module state
with the tests (the grader's netlist overrides among them); the extracted netlists are brought
up to date before anything starts, and GDS and netlists are written whole (zistack.files), so
a test that rebuilds a cell meanwhile never hands a flow half a file. Each flow writes its log
into build/; a flow that fails fails the tests that need it, with the end of its log.
"""
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from zistack import BUILD, ROOT
from zistack.build import build_cell
from zistack.cells import CELLS

REGEN = BUILD / "char" / "lib_regen"


@pytest.fixture(scope="session")
def built():
    """Every reference cell's GDS, rebuilt for the test session: name -> path."""
    return {name: build_cell(name) for name in sorted(CELLS)}


@pytest.fixture(scope="session")
def geometry(built):
    """name -> geometry digest of each layout built for the session (zistack.build)."""
    from zistack.build import geometry_digest
    return {name: geometry_digest(path, name) for name, path in built.items()}


@pytest.fixture(scope="session")
def results():
    """Verification records written by `make verify` (build/verify/*.json)."""
    recs = {}
    for p in (BUILD / "verify").glob("*.json"):
        r = json.loads(p.read_text())
        recs[(r["cell"], r["check"])] = r
    return recs


def _cpus() -> str:
    return str(len(os.sched_getaffinity(0)))


def _block_stale() -> bool:
    from zistack.block.flow import input_digest
    res = BUILD / "block/results.json"
    return not res.is_file() or \
        json.loads(res.read_text()).get("inputs_sha256") != input_digest(ROOT / "lib")


def _realblock_stale() -> bool:
    from zistack.realblock.flow import input_digest
    res = BUILD / "realblock/results.json"
    if not res.is_file():
        return True
    r = json.loads(res.read_text())
    return r.get("inputs_sha256") != input_digest(ROOT / "lib") or set(r.get("runs", {})) != {"zistack", "kit"}


class Job:
    """A flow run as a process of its own: `fixture` is the name of the session fixture that
    waits for it; `stale()` says whether its results must be made anew."""

    def __init__(self, fixture: str, command: list, log: Path, stale, before=None):
        self.fixture, self.command, self.log, self.stale, self.before = fixture, command, log, stale, before
        self.proc = None

    def start(self) -> None:
        if self.before:
            self.before()
        self.log.parent.mkdir(parents=True, exist_ok=True)
        with self.log.open("w") as f:
            self.proc = subprocess.Popen(self.command, cwd=ROOT, stdout=f, stderr=subprocess.STDOUT)

    def wait(self) -> None:
        """Wait for the flow (if it was started) and fail with the end of its log if it failed."""
        if self.proc is None:
            return
        rc = self.proc.wait()
        tail = self.log.read_text().splitlines()[-25:] if self.log.is_file() else []
        assert rc == 0, f"{' '.join(self.command)} exited {rc}; {self.log}:\n" + "\n".join(tail)

    def stop(self) -> None:
        if self.proc is not None and self.proc.poll() is None:
            self.proc.kill()
            self.proc.wait()


def _fresh_regen_folder():
    import shutil
    if REGEN.exists():
        shutil.rmtree(REGEN)
    REGEN.mkdir(parents=True)


JOBS = {
    "liberty_regen": Job("liberty_regen",
                         [sys.executable, "-m", "zistack.char.liberty", "--corner", "all",
                          "--out", str(REGEN), "--workers", _cpus()],
                         BUILD / "char" / "lib_regen.log", lambda: True, _fresh_regen_folder),
    "block_flow": Job("block_flow",
                      [sys.executable, "-m", "zistack.block", "--cores", _cpus(),
                       "--report", str(BUILD / "block" / "report.md")],
                      BUILD / "block_flow.log", _block_stale),
    "realblock_flow": Job("realblock_flow",
                          [sys.executable, "-m", "zistack.realblock", "--cores", _cpus(),
                           "--report", str(BUILD / "realblock" / "report.md")],
                          BUILD / "realblock_flow.log", _realblock_stale),
}


def pytest_collection_modifyitems(session, config, items):
    if config.option.collectonly:
        return
    needed = {n for n in JOBS if any(n in getattr(i, "fixturenames", ()) for i in items)}
    if not needed:
        return
    waiting = [i for i in items if needed & set(getattr(i, "fixturenames", ()))]
    items[:] = [i for i in items if i not in waiting] + waiting
    from zistack.char import extract
    extract.extract_all(sorted(CELLS), len(os.sched_getaffinity(0)), quiet=True)
    for n in sorted(needed):
        if JOBS[n].stale():
            JOBS[n].start()


def pytest_sessionfinish(session, exitstatus):
    for j in JOBS.values():
        j.stop()


@pytest.fixture(scope="session")
def liberty_regen():
    """The six regenerated Liberty files (build/char/lib_regen), python -m zistack.char.liberty
    --corner all run beside the other tests."""
    from zistack.char import liberty
    from zistack.char.bench import LIB_CORNERS
    job = JOBS["liberty_regen"]
    assert job.proc is not None, "the Liberty regeneration was not started at collection"
    job.wait()
    paths = [liberty.lib_path(ck, REGEN) for ck in LIB_CORNERS]
    missing = [str(x) for x in paths if not x.is_file()]
    assert not missing, f"the Liberty regeneration wrote no {missing}"
    return paths


@pytest.fixture(scope="session")
def block_flow():
    """build/block/results.json of the current inputs: the zs_block flow, run beside the other
    tests when the results were missing or made from other inputs."""
    JOBS["block_flow"].wait()
    return BUILD / "block/results.json"


@pytest.fixture(scope="session")
def realblock_flow():
    """build/realblock/results.json of the current inputs (both gcd runs), made beside the other
    tests when missing or stale."""
    JOBS["realblock_flow"].wait()
    return BUILD / "realblock/results.json"
