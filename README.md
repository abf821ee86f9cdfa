# Hisens

Hisens builds white-box current source models (CSMs) of sky130 standard cells from their transistor netlists, for sky130_fd_sc_hd and its sky130_fd_sc_hdll twins. The models are played back in ngspice with XSPICE table models, extended with sensitivities to threshold shift and supply droop, and turned into NLDM Liberty of the cells before layout, which OpenSTA and Yosys read. Every number in a model or a Liberty file comes from our own ngspice runs on the kit's netlists and device models.

## Getting started

On a fresh machine, one command sets everything up and runs the main job on the six cells (inv_8, nand3_1, a21oi_2, xor2_1, mux2_1 and buf_8 of both libraries, at tt):

```
make install build
```

The other one sets up, runs the unit tests, builds the models afresh and runs both sign-off configurations whole, as CI does:

```
make install test
```

A subset of the cells is chosen on the command line, for example `make build CELLS="inv_8 buf_8" CORNER=tt`. The corners of a library are the ones its locked limits list (`signoff/hd.limits.toml` and `signoff/hdll.limits.toml`), which today is tt alone. The build refines the Liberty grids of a fixed sample (inv_8 and nand3_1) and replays the committed grid of every other cell it builds (`hisens build --replay CELL`). `make release` refines every cell at every corner and applies the release bars, and is meant for runs outside CI.

Every `hisens` command reports an error as one line on stderr that names the library, corner and cell, the step and the cause (for example `hisens build: hd tt foo_1: models: kit netlist: ... has no .subckt sky130_fd_sc_hd__foo_1`) and exits non-zero, and `hisens --debug` adds the traceback.

`python3 benches/playback_cost.py` prints, after a build, what playback costs per Liberty table and per point against the transistor netlist at the same points. `python3 benches/table_sizes.py --lib hd --cell xor2_1 --pin A` prints the table sizes, refinement planes, core-seconds and peak memory of every element of a pin's arc-states, for the 3D line of the budget. Both are run by hand and never as a test, and `make release` runs the first.

`python3 benches/model_forms.py --report reports/model_forms.md` builds every cell in each model form (full, without stack nodes, without internal nodes) and plays a tuning set of transients through each form and the transistor netlist, then picks a form per cell class. It runs by hand, in about five minutes on four cores.

The sign-off bench (`python3 -m hisens.bench`, run by `signoff run` for every cell) plays each arc-state and edge at the smallest grid point, at twelve drawn cases (the kit's ramp, an exponential, a two-slope edge and a ramp with a noise bump, each into a capacitor, an RC pi and the input of a next cell) and at the slowest transition of the kit's range (each edge kind drawn, and four fixed shapes into the smallest load), against the transistor netlist. `python3 -m hisens.report` draws its shares as histograms under `build/reports/histograms/`.

## Threshold shift and supply droop

Every model also stores how its tables move with an n or p threshold shift (the BSIM4 `delvto` of every device of that polarity, added to the kit's own value; a positive shift is a larger threshold magnitude) and with a supply droop, within plus and minus 100 mV of shift and 0 to 15% droop. `hisens.parametric.at(csm, Vector(n_shift, p_shift, droop))` forms a cell's model at a vector (volts and a fraction of the supply), and refuses one outside that range. Two more benches run under `signoff run` for every cell: `python3 -m hisens.bench --parametric` plays 50 vectors drawn with a fixed seed against the transistors at the same shift and supply, one unseen case each, and `python3 -m hisens.bench --sensitivity` compares the model's delay change at plus and minus 20 mV of shift and at 15% droop with a transistor pair. `--parametric --every-arc` plays every arc-state and edge at each vector, twelve times the cases of the CI bench on mux2_1, and is run by hand. The design notes (Parametric model) explain the knots and the figures.

## Playing back your own edge and load

`hisens playback` plays a built CSM on an input edge and a load of your own, and prints the delay and slew measured with the kit's thresholds and derate. The edge is a PWL file with one corner a line, time in seconds and then volts, where lines starting with `*` or `#` are comments. It must start within 10% of VDD of one rail and end within 10% of the other, in the direction that `--edge` gives for the input. The load is a subcircuit body between nodes `out` and `0`, which may hold resistor, capacitor and inductor lines, `.param` and `.model` only. The cell must be built first, for which `hisens build --lib hd --cells CELL --models-only` is enough. The two files in `tests/cases/` make an example:

```
hisens playback --lib hd --cell nand3_1 --pin A --edge rise \
    --wave tests/cases/user_edge.pwl --load tests/cases/user_rc_load.sp --reference
```

```
hd tt nand3_1 A rise at B=1 C=1, Y fall: delay 69.27 ps (transistors 69.46 ps, share 0.05), slew 66.35 ps (transistors 66.31 ps, share 0.01)
runs in build/run/playback/hd_tt_nand3_1_A_rise_14911_ccq_auk7
```

Without `--side`, the command plays every side state of the pin's Liberty timing groups and prints one line per group. Where a group holds several side states, the Liberty takes the slowest at every entry, so the line gives the slowest delay and slew and the side state each came from. A pin with two senses (xor2_1 A, mux2_1 S) has two groups, each printed with its `when` condition. `--side B=1,C=1` plays only the side states that match. `--reference` also runs the cell's transistor netlist on the same edge and load, and prints the error as a share of the sign-off allowance (5% of the reference or 2 ps, whichever is larger), where 1 is the limit. Each invocation runs in a folder of its own under `build/run/playback/`.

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
