# Lab 7: A 3.3 V → 1.2 V level shifter on thick-oxide devices

Cell: `zs_lsdn_1`. Pins `A` (input from a 3.3 V domain), `Y` (1.2 V output, Y = A), `VDD`,
`VSS`. It sits in the 3.78 µm row like every other cell and needs no 3.3 V supply: the input
stage runs from VDD, only its gates see 3.3 V.

Every gate that `A` reaches sees up to 3.63 V, so it must be a thick-oxide `sg13_hv_*` device
(ThickGateOx 44/0 over the gate, L at least 0.45 µm N / 0.40 µm P). The input stage is the
thesis' Rx-STC in HV devices: header PMOS and footer NMOS stacked around the input pair, their
gates driven by the tie circuits (LV, as in lab 3), so no gate hangs on a rail. An LV inverter
follows and makes Y = A at 1.2 V.

The island of thick oxide costs height: its devices keep NW.c1 / NW.d1 (0.62 µm) from the
NWell edge, TGO.b / TGO.c from the taps and the gates, and half of TGO.e from the rail lines so a
mirrored row is TGO.e away. `reports/levelshift.md` shows the arithmetic and why the opposite
direction (1.2 V → 3.3 V) does not fit one row: its 3.3 V NWell cannot keep NW.b1 (1.8 µm) from
the rows above and below.

## What to hand in

A klayout.db script that draws the cell (no PCells, no kit cell read in) and writes a GDS
whose only top cell has the cell's name. The reference schematic is `schematics/zs_lsdn_1.cdl`;
pins on Metal1 (drawing 8/0, pin 8/2, label 8/25); the cell 3.78 µm high on the 0.48 µm site,
with the prBoundary (189/4) at the origin.

## Rules that matter here

- the lab 3 rules
- Gat.a3 / Gat.a4 (HV gate lengths), Gat.b1 (HV gate space)
- TGO.a, TGO.b, TGO.c, TGO.d, TGO.e, TGO.f (ThickGateOx extension, spaces, width)
- NW.c1, NW.d1 (NWell to Activ inside ThickGateOx), pSD.i1, pSD.j1

All values are in `rules/sg13g2_rules.toml` with the kit rule names; the row (rails, wells,
taps) is in `rules/sg13g2_template.json`, measured from the kit's own cells.

## How you are graded (`labs/lab7/limits.toml`)

| check | points | passes when |
|---|---|---|
| drc | 20 | kit DRC, full rule set, alone and abutted |
| lvs | 20 | layout against `schematics/CELL.cdl` (the HV devices must be extracted as `sg13_hv_*`) |
| erc | 10 | no gate on a rail; NMOS bodies on VSS and PMOS bodies on VDD through taps in the cell |
| logic | 20 | extracted netlist gives Y = A with the input at 0 and at the 3.3 V domain's level, tt 1.20 V 25 °C and ss 1.08 V 125 °C |
| delay | 10 | worst arc after extraction, typical corner, at most 1.15x the reference |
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
