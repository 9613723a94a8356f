"""Where the process kit lives. Only $PDK_ROOT/ihp-sg13g2 is used."""
import hashlib
import os
from pathlib import Path


class KitError(RuntimeError):
    pass


def kit_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set; it must point at the folder holding ihp-sg13g2")
    kit = Path(root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise KitError(f"no IHP SG13G2 kit at {kit}")
    return kit


def drc_dir() -> Path:
    return kit_root() / "libs.tech/klayout/tech/drc"


def lvs_dir() -> Path:
    return kit_root() / "libs.tech/klayout/tech/lvs"


def stdcell_gds() -> Path:
    return kit_root() / "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"


def stdcell_lef() -> Path:
    return kit_root() / "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"


def stdcell_cdl() -> Path:
    return kit_root() / "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"


def kit_python() -> str:
    """The interpreter that runs the kit's run_drc.py / run_lvs.py (needs klayout.db)."""
    return os.environ.get("PYTHON_EXE") or "python3"


def files_stamp(*paths) -> str:
    """Digest of the files under `paths` (folders or files) by name, size and modification
    time: what a result kept by content depends on besides its own inputs (the kit's decks and
    models, the code that runs them)."""
    h = hashlib.sha256()
    for root in map(Path, paths):
        for f in sorted(root.rglob("*")) if root.is_dir() else [root]:
            if f.is_file():
                st = f.stat()
                h.update(f"{f} {st.st_size} {st.st_mtime_ns}\n".encode())
    return h.hexdigest()
