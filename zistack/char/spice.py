"""Run ngspice decks with the kit models, in parallel, and read their `RESULT key value ...` lines.

    res = run_many({"name": deck_text, ...}, BUILD / "sizing")   # -> {name: {key: float}}

Every deck is written to <dir>/<name>.cir and run as `ngspice -b <name>.cir` in <dir>, beside a
copy of the kit's .spiceinit (it loads the PSP OSDI and sets the model search path), with
PDK=ihp-sg13g2. A failed measurement reads as NaN; a deck that prints no RESULT raises.

Results are kept by content: a deck whose text (with the files it includes from its own
folder) was run before with the same ngspice and the same kit set-up (the files of
libs.tech/ngspice -- .spiceinit, models, OSDI -- and of the stdcell and IO spice folders on the
.spiceinit's search path) is not run again; its log is taken from build/spice/<digest>.log (the store every run writes to) and read
as a fresh one. So `make logic` and the tests, or the grader and the benches, never simulate
the same deck twice in one build.
"""
import hashlib
import math
import os
import re
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from functools import lru_cache
from pathlib import Path

from .. import BUILD, files, kit

STORE = BUILD / "spice"


class SpiceError(RuntimeError):
    pass


def ngspice() -> str:
    exe = shutil.which("ngspice")
    if not exe:
        raise SpiceError("ngspice is not on PATH")
    return exe


def version() -> str:
    out = subprocess.run([ngspice(), "-v"], capture_output=True, text=True).stdout
    m = re.search(r"ngspice-(\S+)", out)
    return m.group(1) if m else out.strip().splitlines()[0]


def prepare(run_dir: Path) -> Path:
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    src = kit.kit_root() / "libs.tech/ngspice/.spiceinit"
    if not src.is_file():
        raise SpiceError(f"the kit has no {src}")
    # the kit's init, plus one OpenMP thread per ngspice: ngspice ignores OMP_NUM_THREADS, and
    # several ngspice processes with spinning threads each run 10-25x slower
    (run_dir / ".spiceinit").write_text(src.read_text().rstrip("\n") + "\nset num_threads=1\n")
    return run_dir


def _num(v: str) -> float:
    try:
        return float(v)
    except ValueError:
        return math.nan


def parse(log: str) -> dict:
    out = {}
    for line in log.splitlines():
        if line.startswith("RESULT "):
            w = line.split()[1:]
            i = 0
            while i < len(w):          # a failed measurement leaves its key without a value
                k = w[i]
                if i + 1 < len(w) and not math.isnan(_num(w[i + 1])):
                    out[k], i = _num(w[i + 1]), i + 2
                else:
                    out[k], i = math.nan, i + 1
    return out


# a transient or operating point that ngspice gave up on (its later measurements are missing or
# made on a truncated run)
ABORTED = re.compile(r"^.*(?:Timestep too small|simulation\(s\) aborted).*$", re.M)


KIT_SPICE = ("libs.tech/ngspice", "libs.ref/sg13g2_stdcell/spice", "libs.ref/sg13g2_io/spice")
INCLUDE = re.compile(r"^\s*\.(?:include|inc|lib)\s+['\"]?([^\s'\"]+)", re.M | re.I)


@lru_cache(maxsize=1)
def setup_stamp() -> str:
    """The ngspice build and the kit's ngspice set-up (the files under KIT_SPICE): what a
    deck's result depends on besides its text."""
    return hashlib.sha256((version() + kit.files_stamp(*(kit.kit_root() / sub for sub in KIT_SPICE))
                           ).encode()).hexdigest()


def deck_key(text: str, run_dir: Path) -> str:
    """The digest a deck's result is kept under: its text, the files it includes from its own
    folder (by content), and setup_stamp()."""
    h = hashlib.sha256(setup_stamp().encode() + b"\0" + text.encode())
    for name in INCLUDE.findall(text):
        f = Path(run_dir) / name
        if f.is_file():
            h.update(b"\0" + name.encode() + b"\0" + f.read_bytes())
    return h.hexdigest()


def run_one(name: str, text: str, run_dir: Path) -> dict:
    deck = run_dir / f"{name}.cir"
    deck.write_text(text)
    stored = STORE / f"{deck_key(text, run_dir)}.log"
    t0 = time.monotonic()
    log = stored.read_text() if stored.is_file() else None
    res = parse(log) if log else {}
    if res:                                  # run before: the same deck, ngspice and kit set-up
        files.write_text(run_dir / f"{name}.log", log)
        res["_reused"] = True
    else:
        env = dict(os.environ, PDK="ihp-sg13g2", TMPDIR="/tmp", OMP_NUM_THREADS="1")
        p = subprocess.run([ngspice(), "-b", deck.name], cwd=run_dir, env=env,
                           capture_output=True, text=True, timeout=600)
        log = p.stdout + p.stderr
        files.write_text(run_dir / f"{name}.log", log)
        res = parse(log)
        if not res:
            raise SpiceError(f"{deck} printed no RESULT (rc {p.returncode}); see {run_dir / (name + '.log')}")
        STORE.mkdir(parents=True, exist_ok=True)
        files.write_text(stored, log)
    res["_seconds"] = round(time.monotonic() - t0, 2)
    m = ABORTED.search(log)
    if m:
        res["_aborted"] = m.group(0).strip()     # the readers that must not take it raise
    return res


def run_many(decks: dict, run_dir: Path, workers: int | None = None, quiet: bool = False) -> dict:
    run_dir = prepare(run_dir)
    workers = workers or os.cpu_count() or 4
    t0 = time.monotonic()
    with ThreadPoolExecutor(max_workers=workers) as ex:
        futs = {n: ex.submit(run_one, n, t, run_dir) for n, t in decks.items()}
        out = {n: f.result() for n, f in futs.items()}
    if not quiet:
        print(f"[time] ngspice: {len(decks)} decks on {workers} workers in {time.monotonic() - t0:.1f} s")
    return out
