# zistack

Stacking-MOS cross-domain interface cells for the IHP SG13G2 open process kit, drawn by
klayout.db scripts from one rule table, verified by the kit's own DRC and LVS decks, and
taught as graded labs.

On a fresh machine (with the kit at `$PDK_ROOT/ihp-sg13g2` and `$PYTHON_EXE` as set up there):

```sh
make          # sets up the venvs, builds every reference cell with its views, verifies and grades it, prints a summary
make test     # the same, then the graded cases in tests/cases and the test suite (pytest)
```

`make help` lists the single stages. Every stage prints its wall time (`[time] ...`); build
products go to `build/` (git-ignored). CI (`.ci/run`) runs `make test`.

| command | what it does |
|---|---|
| `make layout` | draws every cell: `build/gds/<cell>.gds` |
| `make drc` | one kit DRC run (full rule set) over every cell alone plus the abutment array |
| `make lvs`, `make erc`, `make xor` | kit LVS against `schematics/`, the cell ERC, the no-kit-twin XOR |
| `make views` / `make views-check` | LEF, Verilog, CDL, datasheets in `lib/` (regenerate / compare) |
| `make extract`, `make logic`, `make liberty` | klayout-pex extraction (its own Python 3.12 venv), logic after extraction at tt/ss/ff, Liberty at the kit's six corners (`lib/zistack_<corner>.lib`) |
| `make compare` | every cell beside its kit twin of equal drive, both extracted: `reports/kit_compare.md` |
| `make realblock` | ORFS's own `gcd` with the zistack inverters, ties, filler and tap in their roles, and with kit cells only; kit DRC/LVS, Icarus, OpenSTA at the six corners: `reports/realblock.md` |
| `python -m zistack.verify.pin_access` | OpenROAD's pin access on every cell in every row orientation and Metal2 track offset |
| `make unmet` | `reports/unmet.md`: every figure not yet met (from `reports/targets/*.json`), printed at the end of `make test` |
| `make release` | `build/release/zistack-<VERSION>.tar.gz` (lib/, GDS rebuilt from source, reports, manifest with checksums and tool versions); refused while `reports/unmet.md` holds a row |
| `make grade` | the grader on every reference cell, with the per-lab score table (their DRC layouts checked together first, one kit run per CPU) |
| `make grade-cases` | the grader on every submission in `tests/cases/` (likewise) |
| `make sizing`, `make area`, `make benches`, `make block` | `reports/sizing.md`, `area.md`, `powerup.md` + `cdm.md`, `block.md` |
| `make shifter` | both level shifters' delay, leakage per state (`zs_lsup_1`: its static VDDH current too), input thresholds at typ and slow (`zs_lsup_1` also at its contention corner ss −40 °C, VDDH 3.63 V): `reports/levelshift.md` |
| `make mc` | Monte Carlo of standby leakage (the kit's statistical and mismatch sections): `reports/mc.md`; exits 1 when a state misses its stated target |

### Using the library (or a release) in an ORFS design

Unpack a release (or use `lib/` and `build/gds/` of a checkout) and add to the design's
`config.mk`, as `block/realblock/config.mk` does for ORFS's gcd:

```make
export ADDITIONAL_LEFS      = $(ZS)/lib/zistack.lef
export ADDITIONAL_TYP_LIBS  = $(ZS)/lib/zistack_typ_1p20V_25C.lib   # 1.5 V: zistack_typ_1p50V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(ZS)/lib/zistack_slow_1p08V_125C.lib
export ADDITIONAL_FAST_LIBS = $(ZS)/lib/zistack_fast_1p32V_m40C.lib
export ADDITIONAL_GDS       = $(wildcard $(ZS)/gds/zs_*.gds)
export DONT_USE_CELLS      += <kit inverters, if zistack's are to be the only ones>
override export TIEHI_CELL_AND_PORT = zs_tiehi L_HI
override export TIELO_CELL_AND_PORT = zs_tielo L_LO
export FILL_CELLS           = sg13g2_fill_2 zs_fill_1
```
Every cell that is not general logic is `dont_use` in the Liberty (stacked, latch, isolation,
level shifter, tap, fill), so synthesis and the resizer use only the plain inverters, which
share footprint `inv`; instantiate the interface cells by hand. `zs_tap` is placed by a
tapcell script (`block/tapcell.tcl`); `zs_lsup_1` stands on the double-height site
`DoubleCoreSite` of `lib/zistack.lef` (`export ADDITIONAL_SITES = DoubleCoreSite`, as in
`block/config.mk`).
The kit's LVS reads `lib/zistack.cdl` beside the kit's CDL.

### Grading a submission

```sh
bin/zistack grade my_cell.gds [--cell NAME] [--json OUT.json]     # or: .venv/bin/python -m zistack.grade
```
It finds the lab from the top cell's name, runs the lab's checks in order (DRC alone and
abutted, the outline against the prBoundary, LVS, the pins, ERC, logic after extraction at
tt and ss, delay, area, leakage, latch preset), prints each with its reason and the score,
and exits 0 (all pass), 1 (a check failed) or 2 (bad input: a plain GDS only; nothing is
written then, and `--json` never replaces a file the grader did not write). Metric checks earn
full points within the lab's tolerance band. Handouts and limits: `labs/lab1` … `labs/lab8`;
`python -m zistack.grade.bench CELL` times one grade and prints where the time goes.
A grade's kit DRC result is kept by its DRC layout's structure (`build/grade/drc/`): grading
the same drawing again reads it.

## Layout of the repository

| path | what it holds |
|---|---|
| `rules/sg13g2_rules.toml` | the rule table: every layout rule value a generator uses, with the kit rule name, kind, deck file and section of the layout rules; plus the kit layer numbers |
| `rules/measure_kit.py`, `rules/sg13g2_template.json` | the row template measured from the kit's sg13g2_stdcell GDS and LEF (`make template` re-measures; it refuses to overwrite a different file without `--force`) |
| `zistack/draw.py` | drawing primitives (boxes on the grid, contacts, poly contacts, pins, boundary) |
| `zistack/cells/` | one generator per family (`row.py` frame, `mosrow.py` MOS rows, `tap.py`, `fill.py`, `inverter.py`); `__init__.py` is the catalogue: one definition per cell |
| `zistack/verify/` | `drc.py`, `lvs.py` (kit decks), `connect.py` (cells without devices), `xor.py` (no kit twin), `abut.py` (abutment array), `batch_drc.py` (one DRC run: every cell alone + the array), `check.py`, `summary.py` |
| `schematics/` | hand-written reference CDL, one `.SUBCKT` per cell, same name as the GDS top cell |
| `zistack/views/`, `zistack/char/` | LEF/Verilog/CDL/datasheet generators; extraction, logic, Liberty (`liberty.py`: NLDM decks and the writer; `constraint.py`: a latch's setup/hold), sizing, leakage; `spice.py` runs ngspice and keeps each deck's result by content (`build/spice/`), so no deck is simulated twice in a build |
| `zistack/grade/`, `labs/` | the grader and the lab handouts with their limits |
| `zistack/bench/`, `benches/` | power-up, fmax and CDM-like benches |
| `block/`, `zistack/block/` | the OpenROAD block that uses every cell, its testbench and runner |
| `lib/` | committed views: `zistack.lef`, `zistack.v`, `zistack.cdl`, `zistack_*.lib`, `datasheets/` |
| `reports/` | sizing, area, leakage, power-up/fmax, CDM-like, block |
| `tests/`, `tests/cases/` | pytest; graded submissions (scripts that draw them) |

## Cells

All on the kit's 3.78 µm row and 0.48 µm site, Metal1 rails and pins, sg13_lv_* devices at
L = 0.13 µm (the level shifters' 3.3 V parts: sg13_hv_* under ThickGateOx), except the up-shifter
`zs_lsup_1`: two rows high (7.56 µm, rails VSS | VDD | VSS, LEF site `DoubleCoreSite`), with a
third supply pin VDDH on a vertical Metal2 stripe. Sizes and their reasons: `reports/sizing.md`; areas: `reports/area.md`.

| lab | cells | what (thesis figure) |
|---|---|---|
| 1 | `zs_tiehi`, `zs_tielo` | tie cells with the diode-connected start-up device (Fig. 2.6) |
| 2 | `zs_rxinv_0/2`, `zs_rxinv_1/2/4`, `zs_rxinv_8` | baseline receiver and transmitter inverters (Fig. 2.2); the large receiver Rx-LD (Fig. 2.3) |
| 3 | `zs_rxstc_0/2`, `zs_txstc_2/4` | header PMOS / footer NMOS stack gated by in-cell tie circuits (Figs. 2.6, 2.10) |
| 4 | `zs_rxlatch_0/2`, `zs_txlatch_2/4` | stack gated by Vn (header) and Vp (footer), the symmetrical latch (Figs. 2.7, 2.11) |
| 5 | `zs_tap`, `zs_fill_1` | well/substrate tap (CORE WELLTAP) and a tapless one-site filler |
| 6 | `zs_isolo_1`, `zs_isohi_1`, `zs_isolatch_1` | isolation cells (enable ISO, active high): clamp-low AND, clamp-high OR, latch that holds |
| 7 | `zs_lsdn_1`, `zs_lsup_1` | 3.3 V → 1.2 V level shifter: HV Rx-STC input stage (thesis Fig. 2.6) + LV inverter; 1.2 V → 3.3 V level shifter (double height): LV inverter, two HV pull-down stacks with tie-gated footers (Fig. 2.6), HV PMOS latch, HV output inverter |
| 8 | `zs_rxcc1_1`, `zs_rxcc2_1`, `zs_txcc1_2`, `zs_txcc2_2` | the prior art: stack gates cross-coupled straight to the rails, header/footer at the rails (CC1, Figs. 2.4, 2.8) or at the output (CC2, Figs. 2.5, 2.9); their rail-gated devices are the ERC's only stated exception (`rail_gates` in the catalogue) |

The 1.2 V → 3.3 V level shifter `zs_lsup_1` is two rows high: its 3.3 V NWell cannot keep NW.b1
(1.8 µm) from the VDD NWell of the rows above and below inside one 3.78 µm row, while with VSS
lines at the top and bottom of a double-height cell it fits in the upper row; VDDH runs on a
Metal2 stripe across the full height, so shifters stacked in one column join their VDDH by
abutment. `reports/levelshift.md` has the rule arithmetic (sections B, B2) and the measurements
of both shifters (C, D); `zistack/cells/lsup.py` the plan.

In the stacked cells the header and footer gates sit in different columns and the gap between
the rows holds two Metal1 tracks, so the cross-connections (Vn to the header gate and Vp to the
footer gate, or TL and TH from the ties) need only Metal1 and poly: see `zistack/cells/stacked.py`.
A stacked cell `_N` (N >= 1) is built of units mirrored in pairs about a shared Y column, each
unit with its own latch or tie circuits (`_1` one pair, `_2` three, `_4` six); with more than one
pair two more Metal1 tracks in the gap carry Y and A from pair to pair.

## What the checks mean

- **DRC**: one run of the kit's `run_drc.py` over every cell placed alone plus the abutment
  array, full rule set (main + extra), `--no_density` (a single cell cannot meet density);
  violations counted per rule from its `.lyrdb` (cross-checked with its exit code) and
  attributed to the cell, or the array, they fall in.
- **LVS**: the kit's `run_lvs.py` against the hand-written CDL; its exit code is 0 even on a
  mismatch, so the verdict is read from its logs (both must agree). The kit deck writes an empty
  netlist for a cell with no device (the kit's own fill cells fail its LVS), so for `zs_tap` and
  `zs_fill_1` a klayout.db connectivity extraction stands in: no devices in the schematic, each
  port one labelled net, no shorts, no unlabelled Metal1 net.
- **XOR**: Activ, GatPoly and Metal1 against every kit cell of the same width; a cell equal to a
  kit cell fails.
- **Abutment**: every cell beside itself (drawn and mirrored) and beside EVERY cell of the kit's
  sg13g2_stdcell (84 cells, read into the test array only), at its left and at its right, in all
  four orientations (as drawn and mirrored about y, in a row and in the mirrored row above it,
  rows sharing rails); the kit order turns from row to row so the rows above vary. Tapless cells
  stand between `zs_tap` cells in their own rows; beside kit cells the kit cells' taps serve.
  A double-height cell gets a group of its own: every kit cell at its left and right, drawn and
  mirrored, beside its lower and its upper row; a kit row under it and one over it; itself in
  every ordered pair of its four orientations side by side (neighbouring columns, VDDH not
  joined) and stacked on itself as drawn and flipped (one column, VDDH joined).
  Each violation in the array is named by the cells it falls between, e.g. `sg13g2_buf_8 |
  zs_fill_1 | sg13g2_inv_1 (row R0, zs_fill_1 mirrored)`, and listed under each of our cells
  (`pairs` in `build/verify/<cell>.drc.json`); violations inside a cell are the cell's own.
  Same kit DRC run as the cells alone (`zistack/verify/abut.py`, `pairs.py`, `batch_drc.py`).
- **Pin access**: every signal pin's Metal1 pin shapes hold a Via1 landing (V1.a + 2 V1.c1 by
  V1.a + 2 V1.c, as the kit's pins do); where a generator leaves a pin as a bare M1.a track,
  `zistack/cells/access.py` widens it into the free room around it (M1.b from every other
  shape, M1.b/2 from the cell's side edges) before the GDS is written. OpenROAD's `pin_access`
  then places every cell in all four row orientations at each of the seven x offsets against
  the Metal2 tracks and must find an access point for every pin (`python -m
  zistack.verify.pin_access`, `tests/test_pin_access.py`); without the landings the block's
  router stops with DRT-0073 on the stacked cells' A.
- **Damage tests** (`tests/test_damage.py`, `tests/test_rule_table.py`): a Metal1 space one grid
  step under M1.b fails DRC with M1.b; the input's only contact removed fails LVS; a rail short in
  the tap fails the connectivity check; a wrong value, rule name, deck or layer in the rule table
  fails its test.

## Time

Measured from fresh clones, 26 cells, six corners, restricted to 2 cores (`taskset -c 6,7`, the
machine's other cores idle); the stage table and pytest's 40 slowest tests are printed at the
end of every `make test`; the whole run's wall clock runs from `build/started`, written before
the venvs are set up, to `build/finished`; `python -m zistack.stagetimes --record` stores it as
a figure in `reports/unmet.md`. Two runs on 2026-12-17, on the machines of two sessions:

| stage | ec55546 (session 4) | 448ecb3 (session 5) |
|---|---|---|
| drc (every cell alone + the every-kit-neighbour array) | 427 s | 551 s |
| lvs, erc, xor, views | 53 s | 79 s |
| extract + logic | 155 s | 211 s |
| compare (kit twins) | 54 s | 172 s (on the Liberty's decks) |
| grade (26 references) | 257 s | 132 s |
| cases (26 other graded submissions) | 268 s | 195 s |
| pytest | 2541 s | 2800 s |
| **whole run** (venv set-up included) | **63.0 min** | **69.4 min** |

The second machine was slower: the stages whose work session 5 left alone (drc, lvs,
extract + logic) took 30-50 % longer. What session 5 took out of the work: half of the
setup/hold searches (`zistack/char/constraint.py`), part of pin access (one access point asked
per pin, `zistack/verify/pin_access.py` says why the verdict is the same), every kit DRC and LVS and ngspice deck that `make`, the grader and the tests ran
twice (results kept by content: `build/spice`, `build/grade/drc`, `build/lvs_store`; verification
records tied to the layout they checked), and the grader's per-case DRC fixed cost (the cases'
DRC layouts checked together). The run is still over the 60-minute target (`reports/unmet.md`).
On 2 cores pytest is the Liberty regeneration's wall time: its 1194 NLDM decks took 2236 s and
then the six setup/hold searches 546 s, while the tests, pin access and the zs_block and gcd
flows ran beside them (`build/char/lib_regen.log` has both times). An NLDM deck costs in
proportion to its devices (seven copies of the cell): the stacked x4 cells' decks cost the most.
`make mc` (not part of `make test`; 200 samples x 26 cells) prints its own time ([time] mc).
