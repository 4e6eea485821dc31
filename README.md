# Toric

Toric (Temperature-Ordered RC Interconnect Calculator) computes the delay of one logic stage, a sky130 hd or hdll driver and the RC net that it drives, at any temperature from -40 to 125 °C. Its models come from its own ngspice runs on the SKY130A kit, and every number that it reports is held against transistor-level ngspice.

This release characterises drivers into Liberty. `toric characterize` runs the kit's own cell netlists (the hd SPICE netlist, and the hdll CDL netlist turned into model instances) through ngspice with the continuous device models of `libs.tech/combined`, and writes one whole one-cell library per cell and corner, such as `libs/tt_025C_1v80/sky130_fd_sc_hd__inv_2.lib`. Each table starts on an 8 by 8 geometric grid and grows until Toric's own check between points (the centres of the diagonal and of the last interval of both axes) is within 1.5 %. The inv_2 pair at tt_025C_1v80 is built. The other cells, corners and use cases are listed in `signoff/pending`.

## Getting started

You need the tools of this machine kind on `PATH` (ngspice 45, OpenSTA's `sta`, Yosys and `signoff`), Python 3.11 or newer, and the kit under `$PDK_ROOT`. Two commands cover a fresh machine:

| Command | What it does |
|---|---|
| `make run` | sets up `.venv` and characterises the inv_2 pair at tt_025C_1v80 into `libs/`, printing the arcs, grid, worst error between points, transient count and run time of each cell |
| `make test` | sets up `.venv` and runs the tests, ngspice tests included |

`make sample` rebuilds the inv_2 pair into `build/libs/`, which is what CI compares with the committed files. Simulation results are cached in `build/cache/` by the rendered deck, the SHA-256 of every file it includes and the ngspice version, so a second run of the same decks takes seconds.

## Characterising other cells

```
.venv/bin/toric characterize --corner tt_025C_1v80 --cells sky130_fd_sc_hd__inv_2 --out libs --jobs 4
```

Cell names are the kit's full names. Corners are those of `signoff/toric.limits.toml`. `--jobs` sets the number of ngspice runs at once, each with one thread and its own run folder under `build/runs/`. Any ngspice error, failed measurement, non-zero exit or analysis at a temperature other than the one asked for stops the run with the deck's path.

## Sign-off

The project needs the machine's `signoff` command, which judges what Toric builds: OpenSTA and Yosys read the Liberty, the function matches the transistors, every delay and slew table agrees with fresh ngspice runs, and the median error against the kit's own tables is within bounds.

```
signoff run signoff/toric.toml
```

The last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, the one list of unmet figures and of parts not built yet. CI (`.ci/run`) runs `make test`, rebuilds the sample, runs `signoff run` whole, prints the pending list and fails if that list holds a row of the checks arcs, reference or spec.
