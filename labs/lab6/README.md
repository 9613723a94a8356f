# Lab 6: Isolation cells

Cells: `zs_isolo_1`, `zs_isohi_1`, `zs_isolatch_1`. Pins `A` (data), `ISO` (isolation enable,
active high), `Y`, `VDD`, `VSS`; all 1.2 V `sg13_lv_*` devices in the 3.78 µm row.

When a power domain is switched off, the signals leaving it float. An isolation cell on the
boundary forces them to a known value while `ISO` is high:

| cell | type | while ISO = 1 | while ISO = 0 |
|---|---|---|---|
| `zs_isolo_1` | clamp-low, AND type | Y = 0 | Y = A |
| `zs_isohi_1` | clamp-high, OR type | Y = 1 | Y = A |
| `zs_isolatch_1` | latch | Y keeps the value it had when ISO rose | Y = A |

`A` and `ISO` are not interchangeable: the data pin sees a different gate than the enable,
so a cell with the two swapped fails LVS and the logic check (the grader has such a case).
The Liberty view marks the cells `is_isolation_cell` with `isolation_cell_enable_pin` on ISO
and `isolation_cell_data_pin` on A, which is what OpenROAD/OpenSTA and UPF flows read.

## What to hand in

A klayout.db script that draws the cell (no PCells, no kit cell read in) and writes a GDS
whose only top cell has the cell's name. The reference schematic is `schematics/<cell>.cdl`;
pins as above, on Metal1 (drawing 8/0, pin 8/2, label 8/25); the cell 3.78 µm high on the
0.48 µm site, with the prBoundary (189/4) at the origin.

## Rules that matter here

- the lab 2 rules (row, rails, taps, Gat.*, Cnt.*, M1.*)
- Gat.b / Cnt.f: series stacks share diffusion between gates with no contact; keep Gat.b
  between neighbouring gates
- M1.b between the internal nets (the inverted data, the latch node) and the pin pads

All values are in `rules/sg13g2_rules.toml` with the kit rule names; the row (rails, wells,
taps) is in `rules/sg13g2_template.json`, measured from the kit's own cells.

## How you are graded (`labs/lab6/limits.toml`)

| check | points | passes when |
|---|---|---|
| drc | 20 | kit DRC, full rule set, alone and abutted |
| lvs | 20 | layout against `schematics/CELL.cdl` |
| erc | 10 | no gate on a rail; NMOS bodies on VSS and PMOS bodies on VDD through taps in the cell |
| logic | 20 | extracted netlist gives the full truth table (the latch: transparent, then hold) at tt 1.20 V 25 °C and ss 1.08 V 125 °C |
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
