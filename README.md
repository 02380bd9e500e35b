# arc-effort

arc-effort measures the logical-effort parameters (g, p, tau) of ASAP7 combinational cells with ngspice, fits the delay model d = tau (g h + p) to every arc and edge, and writes the same measurements as NLDM Liberty whose tables follow a fitted model: delay and slew, internal power of every arc and input pin, and leakage of every input vector. The flop DFFHQNx1 adds clock to QN through the same table form, setup, hold and minimum pulse width, found by searches on its own benches, and the leakage of each stored state. Every number comes from the project's own ngspice runs on the kit's extracted cell netlists. The written Liberty is judged by `signoff`, which simulates it again.

The cells are INVx1, NAND3xp33, NOR2xp33, AOI22xp5, XOR2xp5, MAJIxp5, INVxp33, NAND2xp33, NAND2xp5, AOI21xp33, OAI21xp33, OAI22xp33 and XNOR2xp5 in the R, L and SL flavours, 39 variants with 59 arcs per flavour, and the rising-edge flop DFFHQNx1 in the same flavours, characterised at the kit's three corners: TT (0.7 V, 25 C), FF (0.77 V, 0 C) and SS (0.63 V, 100 C), as the kit's NLDM headers state them. NOR3xp33 is in the catalogue but not built, because ngspice's transient of its gate-load benches stalls (`doc/method.rst`, Cells, arcs and side states). A chain calculator times paths of these cells from the fitted model, and is checked against direct ngspice runs of the same chains and against OpenSTA on the kit's shipped Liberty. A path may start at a flop's CLK and end at a flop's D, and with a clock period the calculator prints its margin. DFFHQNx1 is written in R and L at TT and SS and in R at FF. In the other four flavour-corners its setup table of D falling misses between grid points at slow CLK edges, so it is left out there and stands in `signoff/pending` with the measured error (`doc/method.rst`, Sequential cells). Every figure not met and every part not built yet stands in `signoff/pending`.

## Set-up and use

Two commands do all the set-up on a fresh machine. Each creates the virtual environment `.venv` with Python 3.11 and installs the package into it, every Python package at the version pinned in `constraints.txt`.

| command | what it does |
|---|---|
| `make` | at every corner, runs the range pass of every flavour at the frozen axes, characterises every cell, fits the calculator's pin loads and edge-shape correction on two-stage benches and chooses its pin model on the tuning chains, chooses the written pin capacitance on the tuning chains, writes the Liberty under `build/liberty/CORNER/` and the reports under `build/reports/`; then fills in the slowest and fastest flavour and corner pairs, writes the size study, runs the supply and sizing sweeps at TT and the chain check on the fresh models, maps the adder and a 4-bit counter onto every written library with Yosys, and simulates the mapped counter against its RTL with Icarus Verilog |
| `make check` | characterises the CI sample afresh after the range pass of its cells and of the arcs that set the frozen axis ends, writes every library from the fresh sample and the shipped models, runs the chain check on the shipped models, the tests (`pytest`) and `signoff run signoff/arc-effort.toml`, which also plants the faults under `tests/faults/` in copies of the project |
| `make library` | writes the Liberty of every corner from the models already built or shipped, without simulating |
| `make re-axis CORNER=C` | sets new frozen axis ends of every flavour at the corner from every arc of the built kinds and writes them into the committed ranges; every cell of the corner must then be built again and published |
| `make publish` | copies the shipped set of every corner into the repository: per-cell Liberty to `liberty/CORNER/`, the models without raw measurements, the ranges, the pin loads and the correction to `models/CORNER/`, and the reports to `reports/` (the sweeps and `size_study.csv` with those of TT) |
| `make pins` | writes `constraints.txt` from the packages installed in `.venv`; it is run in the environment that builds the shipped set, so that a fresh clone fits exactly as that set was fitted, and `tests/test_pins.py` fails when the installed versions differ from the pins |

The CI sample holds every corner in one flavour: INVx1, NAND3xp33 and NOR2xp33 in R at TT, INVx1 and XOR2xp5 in L at FF, and INVx1 in SL at SS. Of DFFHQNx1_R at TT it runs the clock-to-QN tables, the setup table of D rising on the committed axes, and one point of the hold, pulse-width and stored-state leakage benches (`arc-effort flop --sample`), which `tests/test_flop_sample.py` holds to the committed model. The kinds of the second step share the benches of the first six and are judged in CI by `signoff`'s runs of their shipped tables. AOI22xp5_SL at SS left the sample because `.ci/run` took 51 min 50 s on two cores with it, and MAJIxp5_L at FF because it took 1 h 16 min 8 s on two cores with the flop's sample added; the run is still over its budget without it (`doc/budget.rst`). Tests hold the sample's fresh ranges and models to the shipped ones, and `signoff` holds every written cell file to the committed one and simulates every table of every cell again, the cells outside the sample included.

The fit gives the same forms, grids and tables on every host: no choice in it hangs on the last bits of a float, and every table fit runs on one BLAS thread (`threadpoolctl`). `tests/test_same_fit.py` refits a fixed few arcs chosen for their forms (`tests/cases/refit`: XOR2xp5_R A at SS with the staged form, INVx1_R A at TT with the split form and energies at their knees, written from a full build by `make refit-cases`) with every measured value moved in its last bits, and again in a process whose numpy runs only its baseline loops and whose OpenBLAS runs another kernel, and holds both to the cases as built (`doc/method.rst`, Same result on every host). `make refit` runs the same two refits over every fresh model of a full build; it is not part of `make`, because the whole set still misses the bound on a few tables (`doc/release.rst`).

The test command is `make check`. CI runs it through `.ci/run`, which prints `signoff/pending` and fails unless the sign-off verdict is SIGNOFF PASS or SIGNOFF OPEN.

The command line is `.venv/bin/arc-effort`. The subcommands take `--corner tt`, `ff` or `ss` (default `tt`), and a corner the kit lacks is an error. `sizes` reads every corner and takes no `--corner`, and `accuracy` without it prints the worst over every corner.

| subcommand | use |
|---|---|
| `characterise CELL...` | measures, fits and judges every arc of the cells and writes `build/model/CORNER/FLAVOUR/CELL.json` |
| `flop FLAVOUR...` | measures, fits and judges DFFHQNx1 of the flavours: clock to QN over CLK slew and load, setup and hold of each D edge and the minimum pulse width of each CLK phase by secant searches, CLK and D pin capacitance and power, and the leakage of every (CLK, D, QN) state; writes `build/model/CORNER/FLAVOUR/DFFHQNx1_ASAP7_75t_FLAVOUR.json`; `--sample` runs the CI sample instead |
| `correction` | runs the two-stage benches (every pin of the built kinds as receiver in every side state, leaving out every pairing that a judged chain's stage uses), fits the delay and slew load of every pin and side state and each form of the edge-shape correction, judges them at two-stage points that the fit never saw, benches every tuning chain once, chooses the pin model and the form together on those runs, prints the split of the stage errors and the bracket's coverage of the unseen two-stage points, and writes `build/model/CORNER/loads.json` and `build/model/CORNER/correction.json` |
| `capacitance` | writes a library for every candidate definition of the pin capacitance (the blends of the midpoint with the two-stage delay load among them), times the chains under `tests/cases/tuning` with OpenSTA on each and in ngspice, prints each family's timed count and every chain refused under its pending row, and writes the choice to `build/reports/capacitance_CORNER.json`; a tuning chain that is not timed and that no pending row names, or a family with fewer than 16 timed chains, fails the command |
| `ranges NAME...` | measures the ends of the named cells, or of every cell of named flavours, and of the arcs that set the frozen ends, at the frozen axes of the corner, finds each cell's `max_capacitance` or refuses it with its figure, and writes `build/model/CORNER/ranges_FLAVOUR.json`, which the table pass reads; `--re-axis` sets new frozen ends instead |
| `sweep CELL...` | runs the DC transfer bench of every arc at TT at supplies from 0.10 to 0.80 V, finds the lowest supply with a gain of 1, and writes `supply_sweep.csv`, `supply_lowest.csv` and one picture per flavour under `build/reports/` |
| `sizing FLAVOUR...` | runs the FO4 gate-load bench of INVx1 over nMOS and pMOS gate lengths of 20 to 30 nm and fin counts of 1 to 6 at TT, and writes `sizing_sweep.csv` and contour pictures under `build/reports/` |
| `liberty` | writes one Liberty file per cell under `build/liberty/CORNER/cells/` with the chosen pin capacitance and merges them per flavour into `build/liberty/CORNER/arc_effort_FLAVOUR_CORNER.lib`; a cell's fresh model is taken where it was built, else the shipped one |
| `publish` | copies the shipped set of the corner into the repository |
| `report` | writes `build/reports/accuracy_CORNER.json`, `parameters_CORNER.csv`, `histograms_CORNER.txt`, `spreads_CORNER.json` and `arcs_CORNER.md` from the fresh models of the corner, and prints the arc table |
| `sizes` | compares g, p, the charge-measured and the written pin capacitance (each the mean of the rising and falling figure) and the FO4 energy of the kinds built at two sizes, NAND2xp33 against NAND2xp5 and INVxp33 against INVx1, for every pin, side state and edge in every flavour at every corner; reads the parameter file of every corner from the build folder, else the committed one, writes `build/reports/size_study.csv` with the large cell's figure over the small one's, and prints the largest g and p spread and the ranges of the capacitance and energy ratios of each pair and corner; a parameter file, cell, pin or value that is missing or not a number fails the command |
| `chain FILE...` | times chains (TOML files or folders of them, see `doc/method.rst`) for a rising and a falling input in one process: the estimate with its low and high ends, stage by stage, or one row per path and input edge with `--csv`; `--input-slew`, `--extrapolate`; a chain that starts at a flop's CLK is timed for QN rising and falling, and one that names a `capture` flop adds its setup for the D edge that arrives; `--period PS` prints each path's margin, `--clock-slew PS` sets the capture flop's CLK slew; the shipped models by default, the fresh ones of the build folder with `--build` |
| `chains` | times every judged case under `tests/cases/chains` four ways (the calculator, ngspice, OpenSTA on the kit's Liberty and OpenSTA on the written Liberty), writes `chains_CORNER.csv` and `chain_stages_CORNER.csv` (every stage with the three parts of its error), prints the split per load band and every path outside the bracket, and adds the chain figures to `accuracy_CORNER.json`; a chain with a stage that has no model is printed as refused under its pending row, and one that no row names fails the command; the shipped models by default, the fresh ones with `--build` |
| `map` | maps the ripple adder (`tests/cases/ripple_adder.v`, proved equal to its RTL by a SAT proof) and the 4-bit counter (`tests/cases/counter4.v`, with `dfflibmap` onto the flop, simulated for 40 cycles against its RTL with Icarus Verilog) onto every written library of the corner, and writes `build/reports/mapping.json`; a library without the flop fails the counter; the libraries hold no buffer, so Yosys's default `abc` script stops on them, and both designs are mapped with `abc -script FILE -liberty LIB`, where FILE ends in ABC's classic `map` (`doc/method.rst`, Accuracy, gives the script) |
| `flavours` | prints the slowest and fastest flavour of every arc and edge at FO4 |
| `accuracy` | prints the nine accuracy figures for `signoff` (the energy tables' and the flop constraint tables' worst ratio at unseen points among them), each the worst over the corners and over the fresh and the committed reports, and fails when a committed report is missing or any report is garbled |
| `deck CELL PIN` | prints one rendered deck with one run's values, which runs with `ngspice -b` from a folder that holds a `.spiceinit` loading the OSDI model (`--h N` for a gate-load bench, else `--slew` and `--load` for a table bench) |

The worker count is the number of usable cores, or `ARC_EFFORT_WORKERS`.

The drawn chain cases are written by `.venv/bin/python -m arc_effort.draw`, with seed 1101 for the eight judged chains `tests/cases/chains/drawn_*.toml` and seed 2202 for the eight tuning chains `tests/cases/tuning/tuning_*.toml`. The light families, with fanout 1 and no wire on every stage, are drawn with `--light --kinds` over the kinds built and kept at every corner: seed 7707 for the eight tuning chains `tests/cases/tuning/light_tuning_*.toml`, seed 8808 for the eight judged chains `tests/cases/chains/light_*.toml` and seed 9909 for the eight judged chains `tests/cases/chains/bare_*.toml`. The tuning families that choose the written pin capacitance are drawn over the same kinds with one chain in three of mixed flavours (`--mixed 7`): seed 1212 for the 20 light chains `tests/cases/tuning/light_family_*.toml`, and seed 1313 with `--heavy` (fanout 3 or 4 and 0 to 2.5 fF of wire on every stage) for the 20 heavy chains `tests/cases/tuning/heavy_family_*.toml`. Each family must keep 16 chains timed at every corner. A test draws every set again and fails on any difference. The plain draw takes the six first kinds by default, so a grown catalogue redraws none of these. The second step added, over its built kinds, four light chains with seed 1414 (`--first 9`, `tests/cases/chains/light_09.toml` to `light_12.toml`) and eight judged chains with seed 1515 that run through every side state of those kinds (`--every-state --plain`, fanouts of 1 to 4 and wire as the plain draw, `tests/cases/chains/newkinds_*.toml`).

## Tools that the project needs

| tool | use |
|---|---|
| ngspice 45 with libngspice and OSDI | every simulation |
| Icarus Verilog (`iverilog`, `vvp`) | simulates the mapped counter against its RTL |
| InSpice 1.5 (PyPI) | the driver of libngspice |
| `signoff` | the project's sign-off; its last line is the verdict, and only SIGNOFF PASS is signed off |
| OpenSTA (`sta`) and Yosys | called by `signoff` to read the written Liberty |
| the ASAP7 kit under `$PDK_ROOT` and OpenROAD-flow-scripts under `$FLOW_HOME` | device models, netlists, the NLDM header and the LEF |

InSpice 1.5 is pinned because InSpice 1.6.x does not parse on Python 3.11. It loads here and drove every run of the current build (the `runs` line of `make` names the driver). A small ctypes binding to the same libngspice calls stands in when InSpice will not load. InSpice's own error flag is not used, because it counts the kit model's "unrecognized parameter" notices as errors. The engine reads the simulator output itself.

## Repository

| path | content |
|---|---|
| `arc_effort/` | the package, its deck templates under `templates/` |
| `signoff/` | `arc-effort.toml`, the locked `arc-effort.limits.toml`, and `pending` |
| `liberty/CORNER/` | the committed Liberty, one file per cell, held to the cell files just written by `[[rebuilt]]` entries |
| `models/CORNER/` | the shipped models (parameters, grids and judged errors, without raw measurements), the ranges per flavour, the pin loads and the correction with the chosen pin model, read by the calculator |
| `tests/` | unit and simulation tests; `cases/` for inputs the project writes (`cases/chains` judged chains, `cases/tuning` tuning chains), `fixtures/` for files from elsewhere, `faults/` for planted patches |
| `doc/` | `method.rst`, `budget.rst`, `design_review.rst` and `release.rst` |
| `constraints.txt` | the version of every Python package of the build environment, written by `make pins` |

The method, its ranges and the measured accuracy are described in `doc/method.rst`, and what releases 1.0.0, 1.0.1 and 1.1.0 hold and the runs that signed them off in `doc/release.rst`.
