"""Connectivity check for cells without devices (tap, fill).

The kit's LVS deck writes an empty netlist for a cell that holds no device, so run_lvs.py
cannot compare it (the kit's own fill cells FAIL there too). For such cells this check stands
in for LVS: the reference schematic must hold no device, and the layout, extracted with
klayout.db over Activ - Cont - Metal1, must give every schematic port exactly one net carrying
its label, distinct ports distinct nets, and no Metal1 net without a label.
"""
import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from ..rules import R


@dataclass
class ConnectResult:
    passed: bool
    reasons: list = field(default_factory=list)
    nets: dict = field(default_factory=dict)   # label -> net id


def schematic_ports(cdl: Path, cell: str):
    """Ports and device lines of .SUBCKT `cell` in a CDL file."""
    text = cdl.read_text().splitlines()
    ports, devices, inside = None, [], False
    for line in text:
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        words = s.split()
        if words[0].upper() == ".SUBCKT" and len(words) > 1 and words[1] == cell:
            ports, inside = words[2:], True
        elif inside and words[0].upper() == ".ENDS":
            inside = False
        elif inside:
            devices.append(s)
    if ports is None:
        raise ValueError(f"{cdl} has no .SUBCKT {cell}")
    return ports, devices


def check_connectivity(gds: Path, cell: str, cdl: Path) -> ConnectResult:
    ports, devices = schematic_ports(cdl, cell)
    res = ConnectResult(passed=True)
    if devices:
        res.reasons.append(f"schematic of {cell} holds devices; use the kit LVS instead")
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    if top is None:
        raise ValueError(f"{gds} has no cell {cell}")
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
    regs = {}
    for name in ("Activ", "Cont", "Metal1"):
        regs[name] = l2n.make_layer(ly.layer(*R.layer(name)), name)
    lbl = l2n.make_text_layer(ly.layer(*R.layer("Metal1_text")), "Metal1_text")
    l2n.connect(regs["Activ"])
    l2n.connect(regs["Cont"])
    l2n.connect(regs["Metal1"])
    l2n.connect(regs["Activ"], regs["Cont"])
    l2n.connect(regs["Cont"], regs["Metal1"])
    l2n.connect(regs["Metal1"], lbl)
    l2n.extract_netlist()
    circ = l2n.netlist().circuit_by_name(cell)
    named = {}
    for net in circ.each_net():
        shapes = l2n.shapes_of_net(net, regs["Metal1"], True)
        labels = set()
        tr = l2n.shapes_of_net(net, lbl, True)
        for t in tr.each():
            labels.add(t.string)
        if shapes.is_empty():
            continue
        if not labels:
            res.reasons.append(f"a Metal1 net without a pin label at {shapes.bbox()}")
        if len(labels) > 1:
            res.reasons.append(f"labels {sorted(labels)} are shorted on one net")
        for name in labels:
            if name in named:
                res.reasons.append(f"pin {name} is split over two nets")
            named[name] = net.cluster_id
    for p in ports:
        if p not in named:
            res.reasons.append(f"port {p} of the schematic has no labelled net in the layout")
    for p in named:
        if p not in ports:
            res.reasons.append(f"layout label {p} is not a port of the schematic")
    res.nets = named
    res.passed = not res.reasons
    return res


def main(argv=None):
    import sys
    gds, cell, cdl = (argv or sys.argv[1:])[:3]
    r = check_connectivity(Path(gds), cell, Path(cdl))
    print(f"{cell}: connectivity {'PASS' if r.passed else 'FAIL'} {'; '.join(r.reasons)}")
    return 0 if r.passed else 1


if __name__ == "__main__":
    raise SystemExit(main())
