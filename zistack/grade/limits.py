"""Per-lab limits and points: labs/labN/limits.toml."""
import tomllib
from dataclasses import dataclass

from .. import ROOT

LABS = ROOT / "labs"


@dataclass(frozen=True)
class Limits:
    lab: int
    points: dict          # check name -> points (only the checks this lab grades)
    delay_ratio: float    # worst arc, submission / reference, at most
    area_ratio: float
    leakage_ratio: float
    floor: float          # share of a metric check's points kept at the limit (1.0 at ratio <= 1)


def load(lab: int) -> Limits:
    path = LABS / f"lab{lab}" / "limits.toml"
    if not path.is_file():
        raise FileNotFoundError(f"no limits for lab {lab}: {path} is missing")
    with open(path, "rb") as f:
        d = tomllib.load(f)
    pts = d["points"]
    total = sum(pts.values())
    if total != 100:
        raise ValueError(f"{path}: points add up to {total}, not 100")
    lim = d["limits"]
    return Limits(lab, dict(pts), float(lim["delay_ratio"]), float(lim["area_ratio"]),
                  float(lim["leakage_ratio"]), float(lim["floor"]))
