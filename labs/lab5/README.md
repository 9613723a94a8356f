# Lab 5: Tap and fill cells, and abutment

Cells: `zs_tap`, `zs_fill_1`. Thesis: ../shared/seeds/000_c3cf1579c5efb23d.txt, (library cells; the thesis's cells sit in such rows).

Draw a well/substrate tap cell and a one-site filler. The filler carries no taps (a one-site
p+ tap strip cannot meet pSD.k), so it must stand between tap cells. The grader places your
cell beside itself, in a mirrored row that shares its rails, and between kit cells
(sg13g2_inv_1, tiehi, fill_2, buf_2), and runs the kit DRC on that array. Exercise: before
you submit, build such an array yourself with `zistack.verify.abut.build_abutment_gds`
and look at where the pSD and NWell of neighbours meet yours.

## What to hand in

A klayout.db script that draws the cell (no PCells, no kit cell read in) and writes a GDS
whose only top cell has the cell's name. The reference schematic is
`schematics/<cell>.cdl`; pins as the kit names them, on Metal1 (drawing 8/0, pin 8/2, label 8/25);
the cell 3.78 µm high on the 0.48 µm site, with the prBoundary (189/4) at the origin.

## Rules that matter here

- pSD.k (0.25 µm² pSD area)
- pSD.b (0.31 µm pSD space, also to a neighbour's pSD that overhangs by 0.07 µm)
- NW.e, NW.f (well tie in the NWell, substrate tie away from it)
- LU.a, LU.b (no point more than 20 µm from a tap)

All values are in `rules/sg13g2_rules.toml` with the kit rule names; the row (rails, wells,
taps) is in `rules/sg13g2_template.json`, measured from the kit's own cells.

## How you are graded (`labs/lab5/limits.toml`)

| check | points | passes when |
|---|---|---|
| drc | 40 | kit DRC, full rule set, alone and abutted |
| lvs | 30 | layout against `schematics/CELL.cdl` (connectivity for cells without devices) |
| erc | 10 | no gate on a rail; NMOS bodies on VSS and PMOS bodies on VDD through taps in the cell |
| area | 20 | boundary area at most 1.25x the reference |

Metric checks (delay, area, leakage) give full points at or under the reference and fall
linearly to 0.5 of their points at the limit; over the limit they fail. A check that
needs LVS is not run until LVS passes.

```sh
bin/zistack grade my_cell.gds               # or: .venv/bin/python -m zistack.grade my_cell.gds
bin/zistack grade my_cell.gds --json me.json
```

Exit 0 when every check passes, 1 when one fails, 2 when the file cannot be graded (the
message says what to fix). The reference earns 100: `make grade` shows the table.
