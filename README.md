# Hisens

Hisens builds white-box current source models (CSMs) of sky130 standard cells from their transistor netlists, for sky130_fd_sc_hd and its sky130_fd_sc_hdll twins. The models are played back in ngspice with XSPICE table models, extended with sensitivities to threshold shift and supply droop, and turned into NLDM Liberty that OpenSTA and Yosys read. Every number in a model or a Liberty file comes from our own ngspice runs on the kit's netlists and device models.

## Getting started

On a fresh machine, one command sets everything up and runs the main job on the six cells (inv_8, nand3_1, a21oi_2, xor2_1, mux2_1 and buf_8 of both libraries, at tt):

```
make install build
```

The other one sets up, runs the unit tests, builds the models afresh and runs both sign-off configurations whole, as CI does:

```
make install test
```

Other cells and corners are chosen on the command line, for example `make build CELLS="inv_8 buf_8" CORNER=tt`. The build refines the Liberty grids of a fixed sample (inv_8 and nand3_1) and replays the committed grid of every other cell it builds (`hisens build --replay CELL`). `make release` refines every cell at every corner and applies the release bars, and is meant for runs outside CI.

`python3 benches/playback_cost.py` prints, after a build, what playback costs per Liberty table and per point against the transistor netlist at the same points. `python3 benches/table_sizes.py --lib hd --cell xor2_1 --pin A` prints the table sizes, refinement planes, core-seconds and peak memory of every element of a pin's arc-states, for the 3D line of the budget. Both are run by hand and never as a test, and `make release` runs the first.

`python3 benches/model_forms.py --report reports/model_forms.md` builds every cell in each model form (full, without stack nodes, without internal nodes) and plays a tuning set of transients through each form and the transistor netlist, then picks a form per cell class. It runs by hand, in about five minutes on four cores.

## Tools

| Tool | Used for |
|---|---|
| Python 3.11 with numpy, scipy, pandas, matplotlib, pytest and liberty-parser | the `hisens` package and its tests (`make install` installs the package and its dependencies) |
| ngspice 45 | every characterisation, playback and transistor run, one thread per run |
| OpenSTA (`sta`) | reading the written Liberty, timing paths |
| Yosys | reading the written Liberty, mapping a small design |
| `signoff` | the project's sign-off, run on `signoff/hd.toml` and `signoff/hdll.toml`; only a last line of `SIGNOFF PASS` is signed off |
| GNU time (`/usr/bin/time`) | the core-seconds of each step |

The kit is found under `$PDK_ROOT` (default `/opt/pdk`). `make install` fails when one of these tools is missing from `PATH`.

Only a run of `signoff run` whose last line reads `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that fails is listed in `signoff/pending`, each row with its reason. `make test` accepts that, and CI prints the list. A verdict of FAIL or ERROR fails `make test` and CI.

## Layout

| Path | Contents |
|---|---|
| `hisens/` | the package: netlists, characterisation, model store, playback, Liberty, benches |
| `decks/` | ngspice deck templates, filled by `hisens/decks.py` |
| `benches/` | the playback cost benchmark and probe scripts whose figures the design notes quote |
| `tests/` | unit tests, with test inputs we write in `tests/cases/`, files taken from elsewhere in `tests/fixtures/` and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations, their locked limits and the pending list |
| `liberty/` | samples of the written Liberty, made by `make build`; sign-off checks that a fresh build equals them |
| `doc/` | design notes (`doc/design.rst`) and the design review table (`doc/design_review.rst`) |
| `reports/` | short reports of builds and sign-off runs, made by `python3 -m hisens.report` |
| `.ci/run` | the CI script |

## Results

Everything a run writes goes under `build/`, which is never committed.

| Path | Contents |
|---|---|
| `build/models/LIB/CORNER/` | the CSM of each cell, tables and metadata |
| `build/lib/LIB/CORNER/sky130_fd_sc_LIB__CELL.lib` | one Liberty file per cell and corner |
| `build/run/` | one folder per ngspice run, with its deck and log |
| `build/forms/FORM/` | the models of the model-forms study, one root per form, and its raw figures |
| `build/signoff/NAME/` | the sign-off report (`report.json`) and each tool's deck and log |
| `build/verdicts/` | the printed output of the last sign-off runs of `make test` |
| `build/steps/` | the CPU and wall time of each step of `make test` |
