"""Shared pieces of the post-extraction benches (logic, Liberty, leakage report).

Corners, the devices under test (our cells from build/pex/<cell>.spice, kit cells from the kit's
sg13g2_stdcell.spice), deck headers, nodesets and the input-state / function helpers.
Decks run through zistack.char.spice (one ngspice process per deck, kit .spiceinit beside it).
"""
import re
from dataclasses import dataclass
from pathlib import Path


from ..cells import CELLS
from .extract import read_pex
from .netlist import kit_ports


@dataclass(frozen=True)
class Corner:
    key: str
    lib: str          # cornerMOSlv.lib section
    temp: float       # °C
    vdd: float        # V
    name: str         # Liberty corner name

    @property
    def label(self) -> str:
        return f"{self.lib} {self.vdd:.2f} V {self.temp:g} °C"


CORNERS = {
    "typ": Corner("typ", "mos_tt", 25, 1.20, "typ_1p20V_25C"),
    "slow": Corner("slow", "mos_ss", 125, 1.08, "slow_1p08V_125C"),
    "fast": Corner("fast", "mos_ff", -40, 1.32, "fast_1p32V_m40C"),
    "hot": Corner("hot", "mos_tt", 125, 1.20, "tt_1p20V_125C"),    # leakage report only
}
LIB_CORNERS = ("typ", "slow", "fast")


def corner(key: str) -> Corner:
    try:
        return CORNERS[key]
    except KeyError:
        raise KeyError(f"unknown corner {key!r}; corners: {', '.join(CORNERS)}") from None


# ------------------------------------------------------------------------ devices under test


class Dut:
    """A cell to simulate: ours from its extracted netlist, or a kit cell (schematic spice)."""

    def __init__(self, name: str):
        self.name = name
        self.kit = name.startswith("sg13g2_")
        if self.kit:
            self.ports, self.text = kit_ports(name), ""
            self.internal = []
        else:
            self.ports, self.text = read_pex(name)
            nets = {n for line in re.findall(r"^Xd\d+ (\S+ \S+ \S+ \S+)", self.text, re.M)
                    for n in line.split()}
            self.internal = sorted(nets - set(self.ports))

    @property
    def signal_pins(self) -> list:
        return [p for p in self.ports if p not in ("VDD", "VSS", "SUB")]

    def inst(self, iname: str, **nets) -> str:
        """X instance with ports mapped by name; SUB (substrate port of tapless cells) -> VSS."""
        out = []
        for p in self.ports:
            key = "VSS" if p == "SUB" else p
            if key not in nets:
                raise ValueError(f"{self.name}: no net given for port {p}")
            out.append(nets[key])
        return f"{iname} {' '.join(out)} {self.name}"

    def nodesets(self, iname: str, vdd: float) -> str:
        """The wanted state of the stack gate nodes: VP*/TH* high, VN*/TL* low (after preset)."""
        vals = []
        for n in self.internal:
            if re.fullmatch(r"(VP|TH)\d*", n):
                vals.append(f"v({iname.lower()}.{n.lower()})={vdd:g}")
            elif re.fullmatch(r"(VN|TL)\d*", n):
                vals.append(f"v({iname.lower()}.{n.lower()})=0")
        return (".nodeset " + " ".join(vals)) if vals else ""


def header(c: Corner, duts: list, title: str) -> str:
    lines = [f"* {title}", f"* corner {c.label}", f".lib cornerMOSlv.lib {c.lib}", f".temp {c.temp:g}"]
    if any(d.kit for d in duts):
        lines.append(".include sg13g2_stdcell.spice")
    seen = set()
    for d in duts:
        if not d.kit and d.name not in seen:
            lines.append(d.text.rstrip())
            seen.add(d.name)
    return "\n".join(lines)


# ------------------------------------------------------------------------ function helpers
def output_pin(cell: str) -> str:
    f = CELLS[cell].function
    return f.split("=")[0].strip() if f else ""


def input_pins(cell: str) -> list:
    cd = CELLS[cell]
    return [p for p in cd.pins if p not in ("VDD", "VSS") and p != output_pin(cell)]


def evaluate(cell: str, state: dict) -> int:
    """Output value of the cell's function ('Y = !A', 'L_HI = 1') for an input state."""
    rhs = CELLS[cell].function.split("=", 1)[1].strip()
    expr = rhs.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    return int(bool(eval(expr, {"__builtins__": {}}, dict(state))))  # noqa: S307 - catalogue text


def states(cell: str) -> list:
    """Every input state as a dict pin -> 0/1 (one empty state for cells without inputs)."""
    pins = input_pins(cell)
    out = []
    for k in range(2 ** len(pins)):
        out.append({p: (k >> i) & 1 for i, p in enumerate(pins)})
    return out


def when(cell: str, state: dict) -> str:
    """Liberty `when` of a state, output included as the kit writes it: 'A&!Y'."""
    terms = [(p if v else f"!{p}") for p, v in state.items()]
    o = output_pin(cell)
    terms.append(o if evaluate(cell, state) else f"!{o}")
    return "&".join(terms)


def fmt(x: float) -> str:
    """Fixed number format for decks and Liberty (6 significant digits)."""
    return f"{x:.6g}"


def pex_cells(with_devices: bool = True) -> list:
    return [c for c in sorted(CELLS) if CELLS[c].has_devices == with_devices]


def timing_cells() -> list:
    return [c for c in pex_cells() if input_pins(c)]


def deck_dir(sub: str) -> Path:
    from .. import BUILD
    return BUILD / "char" / sub
