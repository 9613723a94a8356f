# Sizing benches (ngspice, kit models, schematic level)

Templates filled by `zistack.char.sizing` (`make sizing`); the filled decks, logs and
`results.json` go to `build/sizing/`, the report to `reports/sizing.md`.

| file | what it measures |
|---|---|
| `fo4.cir.in` | FO4 tpHL/tpLH (50 %), output 10–90 % slews, input charge per edge (→ C_in), output levels |
| `leak.cir.in` | operating point: I_VDD, input (gate) current, internal nodes, for A = 0 and A = 1 |
| `preset.cir.in` | VDD ramp 0 → VDD in 1 µs and 1 ns, A low / high: final Vp/Vn (TH/TL), minimum margin |
| `tie.cir.in` | tie output unloaded and at 10 µA load, I_VDD |

The cells come from `schematics/*.cdl`, converted by `zistack.char.netlist` into subcircuits of
the kit's `sg13_lv_nmos`/`sg13_lv_pmos` model subckts (never copied by hand). The kit cells for
comparison (`sg13g2_inv_1`, `sg13g2_tiehi`, `sg13g2_tielo`) are `.include`d from the kit's
`sg13g2_stdcell.spice`. Each deck runs in `build/sizing/` beside a copy of the kit's `.spiceinit`
with `PDK=ihp-sg13g2`.
