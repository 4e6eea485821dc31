# Toric

Toric (Temperature-Ordered RC Interconnect Calculator) computes the delay of one logic stage, a sky130 hd or hdll driver and the RC net that it drives, at any temperature from -40 to 125 °C. Its models come from its own ngspice runs on the SKY130A kit, and every number that it reports is held against transistor-level ngspice.

This release computes stage delay (use case 1) and film tables over temperature (use case 2) for the fourteen drivers of the specification, seven hd/hdll pairs (inv_2, buf_8, clkbuf_4, nand3_1, mux2_1, a21oi_1 and nand2_1), at the five corners of the specification and the five corners of its tt ladder. The nand2_1 pair is there because Yosys's ABC maps no design onto a library without a two-input NAND or AND gate. `toric characterize` runs the kit's own cell netlists (the hd SPICE netlist, and the hdll CDL netlist turned into model instances) through ngspice with the continuous device models of `libs.tech/combined`, and writes one whole one-cell library per cell and corner, such as `libs/tt_025C_1v80/sky130_fd_sc_hd__inv_2.lib`, with the cell's DC output current surface beside it. For a cell whose output stage is driven by an inner node (buf_8, clkbuf_4 and mux2_1) it also writes that stage's own current surface and capacitances and the inner node's waveform at every grid point (`CELL.stage.csv` and `CELL.inner.csv`). Arcs come from each cell's function: every side-input state in which an input controls the output gets a timing group with `when` and `sdf_cond`, and an unconditional group holds the slowest state at each point. `toric films` tabulates the sheet resistance, end resistance and stray capacitance of the kit's resistor films, the resistance and capacitance of li and metal 1 wires, and the MIM capacitance, over -40 to 125 °C. `toric stage` computes the delay and slew at every sink of a driver and its RC net, at a corner or at any temperature of the tt ladder. The use cases and parts not built yet are listed in `signoff/pending`.

## Getting started

You need the tools of this machine kind on `PATH` (ngspice 45, OpenSTA's `sta`, Yosys and `signoff`), Python 3.11 or newer, and the kit under `$PDK_ROOT`. Two commands cover a fresh machine:

| Command | What it does |
|---|---|
| `make run` | sets up `.venv`, characterises the inv_2 pair at all ten corners into `libs/`, printing the arcs, grid, worst error between points, transient count and run time of each cell and corner, and then runs the example stage `examples/poly_fanout.toml` with `--check` |
| `make test` | sets up `.venv` and runs the tests, ngspice tests included |

`make venv` installs exactly the versions of `constraints.txt`, the packages that Toric imports and those that they pull in, and fails if anything else gets installed, so that a new release of a package cannot change a table unseen. `make libs` rebuilds all 140 Liberty files (fourteen cells at ten corners), with the model data and source fit beside each, and merges the files of each kit library and corner into `build/merged/CORNER/sky130_fd_sc_hd.lib` and `sky130_fd_sc_hdll.lib` for Yosys. `make fits` fits every driver model's source to its committed Liberty again, without ngspice. `make films` remeasures every film table and writes `reports/films.md`. `make sample` rebuilds the inv_2 pair at all ten corners into `build/libs/` and the n-well tables at tt into `build/films/`, which is what CI compares with the committed files. Every ngspice run reads the kit's own settings from `libs.tech/ngspice/spinit` (`set ngbehavior=hsa`, as sign-off's runs do), because without them the hdll cells' transistors differ by up to 1.5 % in delay. Simulation results are cached in `build/cache/` by the rendered deck, those settings, the SHA-256 of every file it includes and the ngspice version, so a second run of the same decks takes seconds.

## Characterising drivers

```
.venv/bin/toric characterize --corner all --cells all --out libs
.venv/bin/toric characterize --corner all --cells sky130_fd_sc_hd__inv_2 --out libs --jobs 4
```

Cell names are the kit's full names, and `all` takes the fourteen cells or the ten corners of `signoff/toric.toml`: the five of the specification's `signoff/toric.limits.toml` and the five ladder corners that it also holds. Cells run side by side on one pool of `--jobs` ngspice runs, each with one thread and its own run folder under `build/runs/`. Any ngspice error, failed measurement, non-zero exit or analysis at a temperature other than the one asked for stops the run with the deck's path.

A cell has one grid at all ten corners, so that its `max_capacitance` is the same everywhere and its tables can be interpolated in temperature point by point. The grid starts at 8 by 8. Its load axis begins at zero load and ends where the output slew at tt_025C_1v80 reaches 1.5 ns, and its input slew axis runs from 0.01 to 1.5 ns. Toric checks every table between points, at the centres of the diagonal and of the last interval of both axes. Where a centre misses 1.5 % at any corner, the middle of each of the cell's two edges is simulated as well, and the axis whose own edge misses by more than half as much gets a point in that interval (both axes where neither does). The grid of every corner then grows together. A run without tt_025C_1v80 takes its grid from that corner's file in `--out`. The summary gives each cell's grid, worst error between points, transient count and time at every corner, and the totals.

The run ends by fitting each driver model's source to the tables it has just written, as `toric fit` does from committed files (`toric fit --corner all --cells all --libs libs`, on `--jobs` processes of one thread each). The fit goes into `CELL.fit.csv` beside the Liberty, with the SHA-256 of every model file beside it and the version of the fit code, and before it is written the model must reproduce its Liberty within 0.5 % at every point of the fit's grid and at the centre of every cell of it. A cell that misses at a corner is left out there and named with its error. The summary gives each cell's split of the grid, worst error and fit time. `doc/nets.rst` describes the fit.

## Film tables

```
.venv/bin/toric films                      # every table of tt, ss and ff into data/films/
.venv/bin/toric films --temp -55 61.5 --process tt --only rnwell
.venv/bin/toric films --report             # reports/films.md and build/reports/film_drift.png
```

Each film is measured in one ngspice session per process. Two strips of 10 and 20 drawn squares at each width carry 1 V and are read with `op` at every temperature of a 5 °C grid from -40 to 125 °C, plus 27 °C as the reference for drift. Their difference gives the sheet resistance, so the ends cancel, and the rest of the short strip is the two ends together. Both ends of each strip also carry the same 1 MHz AC voltage, so the imaginary part of the AC current is the stray capacitance alone, which splits into a part per µm of drawn length and a part for both ends. Wires are segments of 10 and 20 µm of `res_generic_l1` or `res_generic_m1` and of `mcl1f` or `mcm1f`, whose parameters come from the kit's `libs.tech/ngspice/parameters/typical.spice`. The MIM capacitor is read at three plate sizes, which separate its area, edge and constant terms.

| Film | Device | Widths (µm) |
|---|---|---|
| p+ poly | sky130_fd_pr__res_high_po | 0.35, 0.69, 1.0, 1.41, 2.85 |
| gate poly | sky130_fd_pr__res_generic_po | 0.33, 1.0 |
| 2 kΩ poly | sky130_fd_pr__res_xhigh_po | 0.35, 1.0 |
| n-well | rnwell | 1.0, 2.0 |
| local interconnect | sky130_fd_pr__res_generic_l1 | 0.17, 0.5 |
| metal 1 | sky130_fd_pr__res_generic_m1 | 0.14, 0.5 |

The tables are CSV files, one per process, film and width, such as `data/films/tt/res_high_po_w1.00.csv`, and their header names the command that wrote them. Each process has its own tables, because the poly and active CD of the process corner change the effective width of the resistors. Values between grid temperatures are interpolated linearly. A temperature outside -40 to 125 °C is never clamped. `toric films --temp` computes it with a direct ngspice run and marks it as an extrapolation of the models. res_xhigh_po has a table but is kept out of nets, because its resistance moves by about 10 % with its voltage.

Sign-off holds the tables to `film_table_error_pct`, at most 0.5 %. Its bench, `toric/verify/films.py`, simulates every strip, wire segment and MIM plate with sign-off's own model header at the corner's temperature and at -37.5, 26, 28.5, 61.5 and 122.5 °C, and prints the worst difference from the interpolated table. A resistance is judged as the whole strip and a capacitance as the whole strip's capacitance, so a film whose model has no end resistance or stray capacitance never gives 0/0.

## Stage delay

```
.venv/bin/toric stage examples/poly_fanout.toml --corner tt_025C_1v80
.venv/bin/toric stage tests/cases/tune/t0*.toml --corner tt_025C_1v80 --check --jobs 4
```

A stage is a driver cell, its switching input and input slew, and the RC net that it drives, written as a SPICE subcircuit of kit devices and a short TOML file. `doc/nets.rst` describes both files, the method and the output. Toric builds the net at the corner's temperature from the film tables, fits a ramp on the driver's input that drives the cell's own DC output current surface (or, for a driver with an inner stage, the inner node's waveform driving the output stage) so that it reproduces the Liberty delay and slew at Ceff, taking the ramp from the fit made at characterisation, finds Ceff as the root of the charge balance on the whole net by a bracketing search, and integrates the whole net in time with local error control, tightening the tolerance until every sink's delay and slew settle. Each sink's row shows Toric's delay and slew beside the two-pole, D2M and Elmore figures. With `--check` it also runs two ngspice references: the driver's transistor netlist driving the net with each sink as its Liberty pin capacitance (the gate's reference), and the same with the real sink cells (reported, not gated).

| Command | What it does |
|---|---|
| `make cases` | rewrites `tests/cases/tune/` and `tests/cases/heldout/` from `tests/cases/generate.py`, whose seeds are fixed |
| `make stage-report` | writes `reports/stage.md`: the worst and median error per driver, output edge and corner for each method, set and reference, with the worst sinks named; the listing of every sink goes to `build/reports/stage_sinks.md`, which is not committed |
| `make playback` | plays every driver's model data back in ngspice against its transistor netlist, one point per cell and input edge at tt_025C_1v80 (also run by `make test`) |
| `make stage-speed` | prints Toric's mean and median time per held-out stage on one core, the reference's, and their ratio; `make stage-speed SPEED=--toric-only` times Toric alone (`python -m toric.verify.stage_speed --stages FILE...` times given stage files) |
| `make temperature-check` | writes `reports/temperature.md`: every grid point of every table of the fourteen cells, interpolated between ladder corners at the middle of each interval of the ladder (-30, -10, 12.5, 37.5, 62.5, 87.5 and 112.5 °C), against direct ngspice runs, with the worst error per table and temperature; a point misses when it is off by more than 5 % and 2 ps (not run by CI) |

A stage runs at the corner's temperature unless `--temp` gives another. Driver tables are chosen by process and supply. At tt and 1.80 V the limits file holds a ladder of corners at -40, -20, 0, 25, 50, 75, 100 and 125 °C, so that no table is interpolated over more than 25 °C. A temperature on a ladder corner takes that corner's files alone. Between two ladder corners the driver's tables, its drive data and the sinks' pin capacitances are interpolated linearly between the two that bracket it, among the corners whose files exist for that cell, the film tables are taken at that temperature, and the stage's heading names both corners and their weights. If a corner is left out for a cell and its bracket would then span more than 25 °C, the stage stops with an error that names the pending row of that corner (`toric:liberty:CELL/CORNER/present`). The stage bench leaves such a stage out of its figures as a listed miss while that row stands in `signoff/pending`, and fails otherwise. Outside -40 to 125 °C the nearest pair is extended, the film, wire and MIM values come from direct ngspice runs at that temperature (one session per table, in `--build`), and the heading marks both as an extrapolation of the models. At ss_n40C_1v44 and ff_100C_1v95 a stage runs at the corner's own temperature only.

```
.venv/bin/toric stage examples/poly_fanout.toml --corner tt_025C_1v80 --temp 62.5 --check
```

Sign-off holds the held-out stages to `stage_delay_error_pct` and `stage_slew_error_pct`, each at most 5 %, at all ten corners, at -30, -10 and 62.5 °C at tt_025C_1v80 (`stage_delay_error_between_pct` and `stage_slew_error_between_pct`, of the limits file), and at 12.5 °C (`stage_delay_error_ladder_pct` and `stage_slew_error_ladder_pct`, of `signoff/toric.toml`). -30 and -10 °C are the middles of the two intervals between -40 and 0 °C, where the delay bends most in temperature, and 12.5 °C the middle of the interval where `make temperature-check` finds the largest error of the tables. Every tt corner gives the same figures at a temperature it is given, so the rows between ladder corners run at one. The held-out set y01 to y28 gives every driver two stages at input slews of 0.8 to 1.5 ns, where a straight line between 25 and 125 °C missed. Its bench, `toric/verify/stage.py`, computes every stage of `tests/cases/heldout/` at the corner and temperature that sign-off gives it, on worker processes of the same pool that runs ngspice, and runs the gate's reference with sign-off's own model header, grouping stages whose stop times lie within a factor of four into one ngspice session each, which halts once every sink is past its last crossing. A figure is the worst relative error among the sinks whose error is above 2 ps. The tune stages never enter these figures. Stages written outside the project at a review stand in `tests/fixtures/review/`, and `tests/test_review_cases.py` runs each of them with `--check` at every corner. A case that misses 5 % or 2 ps stands in `signoff/pending` as `misses:stage:review-CASE` with its measured error, and its test is an expected failure.

`reports/pairs.md` (`make pairs`) compares the hd and hdll cell of each pair at equal input slew and load and gives the largest difference in delay and in slew at every corner.

## Sign-off

The project needs the machine's `signoff` command, which judges what Toric builds: OpenSTA and Yosys read the Liberty, the function matches the transistors, every delay and slew table agrees with fresh ngspice runs, the median error against the kit's own tables is within bounds, and the film and stage benches hold their figures.

```
signoff run signoff/toric.toml
```

The last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, the one list of unmet figures and of parts not built yet. CI (`.ci/run`) runs `make test`, rebuilds the sample, runs `signoff run` whole, prints the pending list and fails if that list holds a row of the checks arcs, reference or spec. It also fails unless every corner of the limits file has either Liberty or a row of its own in the list. It prints the time of every step at the end.
