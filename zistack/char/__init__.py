"""Characterisation helpers (schematic level, ngspice with the kit models).

    netlist.py   CDL (M devices, kit model names) -> ngspice subckts of X instances
    spice.py     run ngspice decks in parallel, read RESULT lines
    sizing.py    the sizing benches and reports/sizing.md   (python -m zistack.char.sizing)
    area.py      reports/area.md from build/gds prBoundary and the kit LEF (python -m zistack.char.area)
"""
