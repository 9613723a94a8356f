"""Shared helpers: run a kit script with its output captured to a log, check inputs."""
import os
import subprocess
import time
from pathlib import Path

import klayout.db as db

from . import VerifyError


def check_cell(gds: Path, topcell: str) -> None:
    """Raise VerifyError unless `gds` exists and holds a cell named `topcell`."""
    gds = Path(gds)
    if not gds.is_file():
        raise VerifyError(f"GDS file not found: {gds}")
    ly = db.Layout()
    try:
        ly.read(str(gds))
    except Exception as e:  # klayout raises RuntimeError on a bad stream
        raise VerifyError(f"cannot read GDS {gds}: {e}") from e
    if not ly.has_cell(topcell):
        tops = [c.name for c in ly.top_cells()]
        raise VerifyError(f"cell {topcell!r} is not in {gds} (top cells: {tops})")


def run_logged(cmd: list[str], log: Path, cwd: Path) -> tuple[int, float]:
    """Run `cmd` in `cwd`, stdout+stderr into `log`. Returns (exit code, wall seconds)."""
    env = dict(os.environ, TMPDIR="/tmp", NO_COLOR="1")
    t0 = time.monotonic()
    with open(log, "w") as f:
        rc = subprocess.run(cmd, cwd=cwd, stdout=f, stderr=subprocess.STDOUT, env=env).returncode
    return rc, time.monotonic() - t0


def clear(run_dir: Path, patterns: list[str]) -> None:
    """Delete stale outputs of an earlier run so they can never be mistaken for new ones."""
    for pat in patterns:
        for p in run_dir.glob(pat):
            if p.is_file():
                p.unlink()
