# Level shifters on the 3.78 µm row (issue 8)

Tools: KLayout 0.30.8 (the `klayout` the kit's `run_drc.py` / `run_lvs.py` call), klayout.db 0.30.12
(Python 3.11.7, `.venv`) for drawing. IHP SG13G2 open PDK at `$PDK_ROOT/ihp-sg13g2` (layout rules Rev 0.4).
DRC is always the full rule set (main + `sg13g2_maximal.drc`), `--no_density`, `--mp=1` (`zistack/verify/drc.py`).

## A. zs_lsdn_1: 3.3 V → 1.2 V down-shifter, Y = A (done)

`zistack/cells/shifter.py`, `schematics/zs_lsdn_1.cdl`, 13 sites = 6.24 µm × 3.78 µm, supplies VDD/VSS only.

| stage | devices (W/L µm) | oxide |
|---|---|---|
| tie circuits (`stacked._ties`, as in zs_rxstc_*) | MNH, MNL 0.42/0.13; MPH, MPL 0.62/0.13 | LV |
| STC input stage (thesis Fig. 2.6) | header MP2 (gate TL) and MP1 (gate A) 0.64/0.40; MN1 (gate A) and footer MN2 (gate TH) 0.36/0.45 | HV (`sg13_hv_*`, one ThickGateOx island) |
| output inverter (X → Y) | MN3 0.40/0.13, MP3 0.58/0.13 | LV |

- MP1/MN1 see A (up to 3.63 V), so they are HV. MP2/MN2 only see 1.2 V on their gates. They are HV all the same,
  because they share the Activ strips with MP1/MN1. A thin-oxide gate in the same strip would need a ThickGateOx edge
  across the diffusion, with TGO.c/TGO.d (0.34) kept on both sides of it.
- The HV island's vertical plan (from the rule table): ThickGateOx stays TGO.b 0.27 from the tap strips and
  TGO.e/2 = 0.43 from the rail lines, so a mirrored copy of the cell is TGO.e away. The gates stay TGO.c 0.34 inside
  the ThickGateOx. The N Activ keeps NW.d1 0.62 below the NWell and pSD.j1 0.40 from the pSD. The P Activ keeps
  NW.c1 0.62 inside the NWell and pSD.i1 0.40 inside the pSD. With these, the HV NMOS can be at most 0.36 µm wide
  (y 0.77–1.13) and the HV PMOS at most 0.64 µm (y 2.37–3.01). Both are used at these maxima.
- The footer gate and the A gate are Gat.b1 0.25 apart (HV gate regions). The LV Activ/gates are TGO.b/TGO.d
  from the island.
- Rule table additions: NW.b1, NW.c1, NW.d1, NW.e1, NW.f1, TGO.b, TGO.d, TGO.e, Gat.b1, pSD.i1, pSD.j1,
  NW.c1.dig, NW.e1.dig, M2.a, M2.b, M2.c1, M2.d, V1.a, V1.c1, plus the layer DigiBnd 16/0.
  `zistack/ruledeck.py` now also matches the Metal(n) loop of `beol/5_17_metaln.drc`
  (`M#{met_no}.a` + `drc_rules['Mn_a']`), and `tests/test_rule_table.py` has tests for it.
  There is **no NW.a1 rule**: `NW_a1 = 1.8` appears only as a key in the kit's JSON files. No deck checks it and the
  layout rules Rev 0.4 have no NW.a1, so it is not in the table.

Results (`.venv/bin/python -m zistack.build zs_lsdn_1`, then `.venv/bin/python -m zistack.verify.check drc|lvs|erc|xor zs_lsdn_1`):
DRC clean; LVS netlists match (4 sg13_hv_* + 6 sg13_lv_* extracted); ERC pass (10 devices); XOR pass.
`python -m zistack.verify.batch_drc`: all 18 cells and the abutment array clean.
`tests/test_shifter_cells.py`: DRC clean, LVS passes with the four HV devices, and LVS fails once ThickGateOx is removed
(the deck then extracts no sg13_hv_* device).

## B. 1.2 V → 3.3 V up-shifter in one row: not DRC-clean under the standard rules

Any up-shifter needs HV PMOS in an NWell at VDDH, which means an NWell island on a different net from the rows' VDD NWell.
Rule texts (layout rules Rev 0.4 §5.1/§5.7/§8.1, `sg13g2_maximal.drc`, `feol/5_1_nwell.drc`):

- **NW.b1** 1.80: min. PWell width between NWell regions of different nets (checked on `nwell_drw.nets`, `props_ne`).
- **NW.c1** 0.62: NWell enclosure of P+Activ inside ThickGateOx. **NW.e1** 0.62: the same for the NWell tie.
  **NW.d1** 0.62: NWell space to N+Activ inside ThickGateOx.
- **NW.f** 0.24: NWell space to a substrate tie outside ThickGateOx. **NW.b** 0.62: same-net NWell space.
- **TGO.e** 0.86: ThickGateOx space.
- Inside **DigiBnd** (§8.1, "must be used when using IHP's standard digital libraries"), NW.c1/d1/e1/f1 drop to
  0.31/0.31/0.24/0.24. NW.b1, NW.b and NW.f do not change.

The window for the island is set by the neighbouring rows. The row below (mirrored about VSS) has VDD NWell up to
y = −1.75, and the row above (mirrored about VDD) has it down to 2·3.78 − 4.17 = 3.39. NW.b1 therefore leaves
**y = 0.05…1.59 (1.54 µm)**. The row below's p+ tap strip reaches y = +0.15 under the shared VSS rail, even when our
cell cuts its own, so NW.f raises the bottom to **0.39**, which leaves **1.20 µm**.

An HV PMOS needs 2·NW.c1 + W = 1.24 + 0.30 = **1.54 µm**, where 0.30 is the smallest W the model accepts. Horizontally,
the island must also stay 0.24 + 1.80 = 2.04 µm clear of each cell edge.

The probe is `tests/upshift_island.py`. It draws the smallest island with klayout.db, using only rule-table/template
numbers: one HV PMOS W 0.30/L 0.40, its N+ VDDH tie, ThickGateOx, and VDDH on its own Metal2 track with a Via1. It
places the island in a 15-site cell between mirrored rows of zs_rxinv_1/zs_tap and runs one flat kit DRC
(GDS in `build/upshift/`). Command: `.venv/bin/python tests/upshift_island.py` (~48 s). Result:

| case | arrangement | kit DRC |
|---|---|---|
| A | island 0.05–1.59, own tap strip cut under it, normal rows around | NW.f 3, NW.c 2, pSD.b 4, pSD.c 1, TGO.b 1 |
| B | A mirrored below itself (sharing VSS) | NW.b1 1, TGO.e 1 |
| C | island NW.f above an uncut tap strip: 0.39–1.93 | NW.b1 1 (against the row above) |
| D | island 0.39–1.59, meeting NW.f and NW.b1 | NW.c1 2, NW.e1 2, pSD.b 3 |
| E | the project's abutment array (`zistack.verify.abut`) with A | NW.b1 5, NW.f 9, NW.c 8, NW.d 3, TGO.b 4, TGO.e 1, pSD.b 6, pSD.c 7, Act.b 1 |
| F | D's island in a cell covered by DigiBnd, PMOS y 0.89–1.28 (W 0.39) | **clean** |
| G | F mirrored below itself, VDDH tracks of the two rows not joined | NW.b1 1 |
| H | G with the two VDDH Metal2 tracks joined by a strap (one net; islands 0.78 apart ≥ NW.b) | **clean** |
| I | the project's abutment array with F (its rows' VDDH tracks not joined) | NW.b1 2 (rows 1/2, across VSS) |

**Verdict.** Under the standard (analog) rules there is no legal single-row arrangement:

- The island fits in 1.20 µm at most, but NW.c1 needs 1.54 µm (cases C and D).
- Cutting the cell's own substrate tap does not help, because the row below's tap strip shares the VSS line (case A).
- The self-mirrored placement fails NW.b1/TGO.e (case B).

The issue's up-shifter therefore needs a taller or double-height cell, or a dedicated VDDH row.

One single-row arrangement is clean: a cell covered by **DigiBnd** (cases F and H). It has a VDDH island at
y 0.39–1.59 with HV PMOS of W ≤ 0.39 µm. That limit becomes 0.51 µm if the PMOS pSD merges with the tap pSD, which
removes the pSD.b limit. It has these conditions:

- The island stays 2.04 µm from each cell edge.
- The cell's VDD NWell is cut back to the n+ tap strip (y ≥ 3.39) over the island, so LV PMOS must sit ≥ 1.8 µm
  beside the island.
- HV NMOS stay NW.d1.dig 0.31 from both wells.
- VDDH must be one connected net between rows. Unjoined copies fail NW.b1 (cases G and I). The project's
  abutment array would have to join the rows' VDDH Metal2 tracks.

Whether a cell may rely on DigiBnd is a project decision. The kit's own stdcells do not draw it, and §8.1 says it
must enclose the whole digital layout. That makes it a block-level layer, not a waiver. zs_lsdn_1 does not use it.

## C. zs_lsdn_1 measured

Extracted netlist `build/pex/zs_lsdn_1.spice` (klayout-pex 0.6.12, 2.5D, CC mode, LVS-matched), ngspice-45, kit `.spiceinit` with `set num_threads=1`. Each corner uses `cornerMOSlv.lib` and `cornerMOShv.lib` at the same section. The input A is driven by an ideal source. **hv** means A swings 0 to the 3.3 V domain's supply (3.30 V typ, 2.97 V slow, −10 % like VDD). **lv** means A swings 0 to the corner's VDD, as from a 1.2 V-domain driver.

Command: `.venv/bin/python -m zistack.char.shifter` (4.0 s wall time, decks run in parallel through `spice.run_many`). Machine-readable results: `build/char/shifter.json`; decks and logs: `build/char/shifter/`.

| corner | models | T | VDD | A high (hv / lv) |
|---|---|---|---|---|
| typ | cornerMOSlv.lib mos_tt + cornerMOShv.lib mos_tt | 25 °C | 1.20 V | 3.30 / 1.20 V |
| slow | cornerMOSlv.lib mos_ss + cornerMOShv.lib mos_ss | 125 °C | 1.08 V | 2.97 / 1.08 V |

**1. Delay A → Y.** The load is 4× the input of the kit's `sg13g2_inv_1`. A is a linear ramp, 0–100 % in 100 ps (20–80 % in 60 ps), for either swing. Delays run from A at 50 % of its own swing to Y at VDD/2. Y's transitions are 20–80 % of VDD. X is the input stage's output (the gate of the LV output inverter), at 20–80 % of VDD.

| corner | A swing | tpLH (A↑ Y↑) ps | tpHL (A↓ Y↓) ps | Y rise 20–80 ps | Y fall 80–20 ps | X rise / fall 20–80 ps | X max at A↑ / min at A↓ V | Y low / high / low V |
|---|---|---|---|---|---|---|---|---|
| typ | 0–3.30 V (hv) | 369.5 | 821.8 | 188.6 | 240.8 | 451.9 / 174.8 | 1.48 / -0.53 | 0.000 / 1.200 / 0.000 |
| typ | 0–1.20 V (lv) | 463.3 | 667.0 | 213.7 | 240.8 | 451.9 / 254.0 | 1.42 / -0.21 | 0.000 / 1.200 / 0.000 |
| slow | 0–2.97 V (hv) | 735.2 | 1400.8 | 314.4 | 393.3 | 736.5 / 371.8 | 1.41 / -0.55 | 0.000 / 1.080 / 0.000 |
| slow | 0–1.08 V (lv) | 930.2 | 1083.5 | 375.4 | 393.3 | 736.5 / 574.6 | 1.29 / -0.19 | 0.000 / 1.080 / 0.000 |

**2. Leakage per input state.** DC operating point of one unloaded copy. I_VDD and I_A are the currents the sources deliver. P = VDD·I_VDD + V_A·I_A is the power from all sources, gate current through A included.

| corner | A | I_VDD pA | I_A pA | P pW | Y V |
|---|---|---|---|---|---|
| typ | 0 | 51.32 | < 0.001 | 61.59 | 0.0000 |
| typ | 3.30 V (hv high) | 31.56 | < 0.001 | 37.88 | 1.2000 |
| typ | 1.20 V (lv high) | 31.58 | < 0.001 | 37.90 | 1.2000 |
| slow | 0 | 231.20 | < 0.001 | 249.70 | 0.0000 |
| slow | 2.97 V (hv high) | 59.71 | < 0.001 | 64.49 | 1.0800 |
| slow | 1.08 V (lv high) | 68.15 | < 0.001 | 73.60 | 1.0800 |

**3. Input levels (DC transfer).** A is swept from 0 up to the hv high and back down in 1 mV steps, with Y loaded as in 1. VM is where Y crosses VDD/2. VIL is the highest A for which Y < 0.1·VDD, and VIH the lowest A for which Y > 0.9·VDD, both on the upward sweep. VIH is the minimum input high level that still switches Y to a valid high. The peak I_VDD is the largest supply current seen during the sweep (crowbar current in the input stage and the output inverter).

| corner | VIL V | VM up / down V | VIH V | Y at A=0 / A=high V | peak I_VDD µA |
|---|---|---|---|---|---|
| typ | 0.609 | 0.610 / 0.610 | 0.611 | 0.0000 / 1.2000 | 6.51 |
| slow | 0.571 | 0.571 / 0.571 | 0.572 | 0.0000 / 1.0800 | 2.84 |

Observations (computed from the numbers above):

- typ: with the 3.30 V input, tpHL/tpLH = 2.22. X rises in 452 ps and falls in 175 ps. The rising edge of X goes through the HV PMOS stack, which has only VDD of gate drive; the falling edge goes through the HV NMOS stack, whose footer gate TH sits at VDD. The 1.20 V input changes tpLH by +94 ps and tpHL by -155 ps. A's edge couples into X through the HV gate-drain capacitances: at A↓, X dips to -0.53 V (hv) or -0.21 V (lv), and X must first recover from that dip, so the full input swing has the longer tpHL. Leakage is 61.6 pW at A=0, 37.9 pW at A high (hv) and 37.9 pW at A high (lv), so the lv driver costs 1.00× the hv-high leakage. The lowest input high that switches Y to > 0.9 VDD is VIH = 0.611 V, 19 % of the hv high and 51 % of the lv high. The transition band VIH − VIL is 2.1 mV wide, and the up and down VM differ by 0.00 mV (no hysteresis).
- slow: with the 2.97 V input, tpHL/tpLH = 1.91. X rises in 737 ps and falls in 372 ps. The rising edge of X goes through the HV PMOS stack, which has only VDD of gate drive; the falling edge goes through the HV NMOS stack, whose footer gate TH sits at VDD. The 1.08 V input changes tpLH by +195 ps and tpHL by -317 ps. A's edge couples into X through the HV gate-drain capacitances: at A↓, X dips to -0.55 V (hv) or -0.19 V (lv), and X must first recover from that dip, so the full input swing has the longer tpHL. Leakage is 249.7 pW at A=0, 64.5 pW at A high (hv) and 73.6 pW at A high (lv), so the lv driver costs 1.14× the hv-high leakage. The lowest input high that switches Y to > 0.9 VDD is VIH = 0.572 V, 19 % of the hv high and 53 % of the lv high. The transition band VIH − VIL is 1.9 mV wide, and the up and down VM differ by 0.00 mV (no hysteresis).
