# estrim

```sh
make          # all set-up, then the whole sign-off and the datasheet (docs/datasheet.md)
make test     # all set-up, then what CI runs: every block's short table, unit tests, planted faults, the open list
```

`make` runs the whole sign-off: the op-amp over the full PVT grid (5 MOS corners × -40/27/125 °C ×
2.7/3.3/3.6 V) with a 200-run Monte Carlo, the trim DAC, the bandgap and bias generator, the fuse read
path, the subsystem's power-up → fuse read → trim → offset bench (200 samples of the kit's mismatch),
every block's layout with full DRC and LVS, the layout checks, extraction and the post-layout tables, the
views (symbols, LEFs, Verilog-A) and the datasheet.
`make test` is the CI form: every block's short table as a stage of its own, run once (op-amp,
op-amp post-layout, trim DAC, bandgap, fuse read path, and the subsystem's short bench `estrim spec top
--short`: 20 samples at typical and the two extreme corners, untrimmed and trimmed, and the total
current), then the unit and block tests (which read those tables instead of simulating them again:
DRC/LVS of every layout, planted faults of each block, a case just past and just inside every limit,
the brief compared with the spec files), the fault campaign, and the open list held against every
table. A failing stage does not stop the others; the stage times and the open list print last, and
the command fails if any stage failed.

### Figures not yet met: `specs/open.toml`

One list holds every figure not yet met: block, row, value, limit, corner, why, and the issue that will
close it. `make test` and `make` print it first and last (`open figures: N`; `estrim open`). A listed row
is still measured and printed as `FAIL (open)` in its block's table; nothing is skipped. `estrim open
--check` (the last stage of both) fails when a sign-off table (`build/<block>/spec.json`,
`spec_postlayout.json`) has a failing row that is not listed, when a listed row was measured in no
table, and when a listed row now passes (take it off). **No release is cut while the list holds a
row**: `make` runs every step to the datasheet and then exits non-zero (`estrim open --check --release`).
A row not measured by a run FAILS as "not measured"; a run that measures only part of a table on
purpose (`make sim`, `--mc 0`, `--corners ...`) is labelled partial, written to `spec_partial.json`,
never a sign-off, and exits 1 unless asked for with `--partial`.

Both commands create a virtual environment in `.venv` and install the package with its imports
(numpy, scipy, jinja2, klayout, matplotlib for the datasheet plots, pytest) from PyPI; they need `python3` 3.11 or
later, ngspice 45 or later and the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), Magic (extraction, LEF),
Netgen, KLayout, xschem (symbol check), OpenVAF (Verilog-A) and `$PYTHON_EXE`, a Python with the `klayout` module
that the kit's DRC/LVS scripts run under (no fallback). `.ci/check-tools` names on one line everything missing;
`.ci/run` (CI) runs it before `make setup` and `make test`. No tool run has a time limit: wall times are recorded,
never judged. `PDK` is forced to `ihp-sg13g2` for every run whatever the shell says. No package substitutes were used.

### Runs bounded by counts, never by seconds

Every ngspice run is bounded by counts: the runner (`estrim/spice/run.py`) puts `stop after N` (200,000
accepted points in any one analysis unless a bench states fewer) at the start of each control script and
after every `reset`; Newton iterations per point are ngspice's `itl1`/`itl2`/`itl4` (or the deck's own),
a collapsed transient step ends the analysis, and the benches that retry do so over a fixed list (the top's
supply ramps, the fuse's numerics). A run that reaches a count fails with the job's name and the count
(`tests/test_run_limits.py` plants a runaway deck). No simulator aid moves a figure: the op-amp, trim DAC,
fuse and bandgap benches carry none (`tests/test_sim_aids.py` scans every deck they ran); the top's power-up
keeps `rshunt`/`cshunt` (it stalls during the ramp at ff_m40C_3v6 without them) and its figures are held
with and without them within stated tolerances.

estrim designs, verifies and hands over a fuse-trimmed two-stage Miller op-amp subsystem on IHP SG13G2
for sensor chips (-40 to 125 °C, 2.7 to 3.6 V). The request is "Fuse-trimmed op-amp subsystem on IHP
SG13G2: request and specification" (`../shared/reference/subsystem-request.md`); its Specification table
is held in `specs/*.toml`, one file per block: the specification's figure (`brief`), the limit in force
and its reason. A limit never changes: it is the specification's figure, or a block's stricter share of a
subsystem total (`allocation`); `tests/test_brief.py` holds every row against the request's table.

## Layout of the package

| where | what |
|---|---|
| `estrim/pdk.py` | the kit, corner names (`ss_125C_2v7`, `ff_m40C_3v6`, ...), how RES/CAP/HBT corners pair with MOS, `.spiceinit` set-up |
| `estrim/spice/` | ngspice runner (parallel decks, `@@ key value` results), gm/ID tables, mismatch wrappers and Pelgrom fit, Monte Carlo |
| `estrim/blocks/opamp/` | `size.py` (gm/ID hand analysis → `params.json`), `opamp.spice.j2`, `benches/`, `check.py` |
| `estrim/blocks/spec.py` | the specification checker: table to stdout, JSON to `build/<block>/spec.json` |
| `estrim/layout/` | shared layout machinery: kit PCells, unit rows, router, guard rings |
| `estrim/signoff/` | DRC, LVS, layout check (centroids, dummies, rings), Magic extraction, fault campaign |
| `estrim/views/` | xschem symbol, LEF (Magic), Verilog-A model (OpenVAF), datasheet, layout PNG |
| `specs/` | specification tables |
| `views/`, `docs/` | committed hand-over views and the generated datasheet |

Every block has its folder in `estrim/blocks/` (`opamp`, `trimdac`, `bandgap`, `fuse`, `top`) with the
same shape: `size.py` → `params.json`, the netlist template, `benches/`, `check.py` (its `cli` is what
`estrim spec <block>` runs), `layout.py` and `cdl.py` (what `estrim layout|drc|lvs <block>` run).

## Designer's steps

| command | step |
|---|---|
| `make size` / `estrim size opamp` | gm/ID hand analysis, writes `estrim/blocks/opamp/params.json` |
| `make pelgrom` / `estrim pelgrom` | fit A_VT, A_β to the kit's `mos_tt_mismatch` Monte Carlo |
| `make sim` | typical corner, all benches (partial: no Monte Carlo) |
| `make corners` | all 45 PVT corners, no Monte Carlo (partial) |
| `estrim open [--check] [--release]` | the list of figures not yet met; held against the tables in `build/`; fails while it holds a row |
| `make mc` | short corners with a 200-run offset Monte Carlo |
| `estrim spec opamp [--short] [--corners a,b] [--mc N] [--partial]` | the checker |
| `make layout drc lvs layoutcheck` / `estrim layout|drc|lvs|layoutcheck opamp` | GDS under `build/opamp/`, kit DRC (no density), kit LVS (deep: the kit's whole verdict — exit 0, its log's match line and no error or port mismatch, every pair matched — and every `.subckt estrim_<block>` header in the pin order `specs/<block>.toml` declares), centroid/ring check |
| `make pex postlayout` / `estrim spec opamp --postlayout` | Magic R+C extraction, the table on the extracted netlist |
| `estrim pex <block>` | Magic R+C extraction of one block into `build/<block>/pex/` (that folder only is cleared), held against the block's CDL; a failed Magic step is an error naming it; bandgap and top (npn13G2) are refused: Magic's kit tech leaves the emitters unconnected |
| `estrim spec trimdac\|bandgap\|fuse [--short]` | each block's table (`build/<block>/spec.json`) |
| `make spec-top` / `estrim spec top [--short] [--postlayout]` | the subsystem: power-up → fuse read → trim → offset per Monte Carlo sample (kit mismatch libraries, one seed per sample), total current, area; `--postlayout` puts the op-amp's extracted netlist inside |
| `estrim layout\|drc\|lvs trimdac\|bandgap\|fuse\|top`, `estrim layoutcheck bandgap\|fuse` | every block's layout and the assembled `estrim_top` |
| `make faults` / `estrim faults` | the planted-fault campaign: one fixed list, each fault a file of `tests/faults/` (a deliberate test bug) applied to a copy — a GDS or CDL copy, or a diff on a copy of the source tree under `build/faults/tree/` — must fail its named check while the unplanted design passes it; a fault nothing catches, a check that cannot run, or an unplanted design failing is a failed campaign |
| `make views datasheet` | symbol, LEF, Verilog-A model, `docs/datasheet.md` |

`estrim spec <block>` exits 0 when every row passes or when the only failing rows are on the open list,
1 otherwise; a row that fails and is not listed stops `make` at that step (`make -k` carries on to the
datasheet).

Results: `build/opamp/spec.json` (rows with figure, unit, brief_limit, limit, corner, value, margin, pass).
