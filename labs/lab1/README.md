# Lab 1: Tie cells with a start-up device

Cells: `zs_tiehi`, `zs_tielo`. Thesis: ../shared/seeds/000_c3cf1579c5efb23d.txt, Fig. 2.6 (the tie circuits of Rx-STC).

Draw a tie-high and a tie-low cell whose output device is never driven by a gate tied straight
to a rail. In the tie-high, the diode-connected NMOS `MNH` (gate = drain = `XH`, source VSS) holds
`XH` low, so the PMOS `MPH` drives `L_HI` to VDD. The tie-low mirrors it: diode-connected PMOS
`MPL` holds `XL` high, NMOS `MNL` pulls `L_LO` to VSS. A gate on a rail is exactly what a CDM
event punches through; the start-up device puts an impedance between the rail and the gate.

## What to hand in

A klayout.db script that draws the cell (no PCells, no kit cell read in) and writes a GDS
whose only top cell has the cell's name. The reference schematic is
`schematics/<cell>.cdl`; pins as the kit names them, on Metal1 (drawing 8/0, pin 8/2, label 8/25);
the cell 3.78 µm high on the 0.48 µm site, with the prBoundary (189/4) at the origin.

## Rules that matter here

- Gat.a, Gat.c (0.13 µm gates, 0.18 µm end caps)
- Cnt.a, Cnt.c, Cnt.d, Cnt.e, Cnt.f (contacts on Activ and on poly)
- M1.a, M1.b, M1.c1, M1.d (Metal1 width, space, end cap, area: the output pin needs 0.09 µm²)
- NW.c, NW.d, pSD.c, pSD.i, pSD.j (where the N and P rows may sit)

All values are in `rules/sg13g2_rules.toml` with the kit rule names; the row (rails, wells,
taps) is in `rules/sg13g2_template.json`, measured from the kit's own cells.

## How you are graded (`labs/lab1/limits.toml`)

| check | points | passes when |
|---|---|---|
| drc | 25 | kit DRC, full rule set, alone and abutted |
| lvs | 25 | layout against `schematics/CELL.cdl` (connectivity for cells without devices) |
| erc | 15 | no gate on a rail; NMOS bodies on VSS and PMOS bodies on VDD through taps in the cell |
| logic | 15 | extracted netlist gives the cell's function at tt 1.20 V 25 °C and ss 1.08 V 125 °C |
| area | 10 | boundary area at most 1.25x the reference |
| leakage | 10 | standby leakage after extraction, every input state, tt 25 °C and 125 °C, at most 1.5x the reference |

Metric checks (delay, area, leakage) give full points at or under the reference and fall
linearly to 0.5 of their points at the limit; over the limit they fail. A check that
needs LVS is not run until LVS passes.

```sh
bin/zistack grade my_cell.gds               # or: .venv/bin/python -m zistack.grade my_cell.gds
bin/zistack grade my_cell.gds --json me.json
```

Exit 0 when every check passes, 1 when one fails, 2 when the file cannot be graded (the
message says what to fix). The reference earns 100: `make grade` shows the table.
