# Toric

PYTHON ?= $(shell command -v python3.11 || command -v python3)
VENV = .venv
CORNER = tt_025C_1v80
PAIR = sky130_fd_sc_hd__inv_2 sky130_fd_sc_hdll__inv_2

.PHONY: venv run test libs fits pairs films cases stage-report stage-speed playback temperature-check sample clean

# Install the pinned versions alone; PIP_CONSTRAINT reaches the isolated build of Toric itself as well
$(VENV)/ready: pyproject.toml constraints.txt
	rm -rf $(VENV)
	$(PYTHON) -m venv $(VENV)
	PIP_CONSTRAINT=$(CURDIR)/constraints.txt $(VENV)/bin/python -m pip install --quiet --upgrade pip
	PIP_CONSTRAINT=$(CURDIR)/constraints.txt $(VENV)/bin/python -m pip install --quiet -e .
	$(VENV)/bin/python -m pip freeze --exclude-editable | sort -f > $(VENV)/installed.txt
	grep -v -E '^(#|pip==|setuptools==)' constraints.txt | sort -f | diff - $(VENV)/installed.txt \
		|| { echo "make venv: the installed packages differ from constraints.txt"; exit 1; }
	touch $@

venv: $(VENV)/ready

# Characterise the inv_2 pair at every corner into libs/, then compute the example stage and check it against ngspice
run: venv
	$(VENV)/bin/toric characterize --corner all --cells $(PAIR) --out libs
	$(VENV)/bin/toric stage examples/poly_fanout.toml --corner $(CORNER) --check

test: venv
	$(VENV)/bin/python -m pytest -v

# All fourteen drivers at every corner of signoff/toric.toml, then one library per kit library and corner for Yosys
libs: venv
	$(VENV)/bin/toric characterize --corner all --cells all --out libs
	$(VENV)/bin/python -m toric.liberty.merge --libs libs --out build/merged

# The source of every driver model fitted to its Liberty again, from the committed files and without ngspice
fits: venv
	$(VENV)/bin/toric fit --corner all --cells all --libs libs

# Stage cases, and the stage report with every held-out and tune sink against ngspice
cases: venv
	$(VENV)/bin/python tests/cases/generate.py

stage-report: venv
	$(VENV)/bin/python -m toric.report.stage --corner $(CORNER)

# Every driver's model data played back in ngspice against its transistor netlist
playback: venv
	$(VENV)/bin/python -m toric.verify.playback --corner $(CORNER)

# Driver tables interpolated in temperature against direct ngspice runs at every grid point
temperature-check: venv
	$(VENV)/bin/python -m toric.verify.temperature --report reports/temperature.md

# Largest hd/hdll differences of each pair at every corner
pairs: venv
	$(VENV)/bin/python -m toric.report.pairs --libs libs --out reports/pairs.md

# Time per stage of Toric and of the reference on one core; make stage-speed SPEED=--toric-only times Toric alone
stage-speed: venv
	OMP_NUM_THREADS=1 $(VENV)/bin/python -m toric.verify.stage_speed --corner $(CORNER) $(SPEED)

# Film, wire and MIM tables of every process into data/films/, and their report
films: venv
	$(VENV)/bin/toric films --out data/films
	$(VENV)/bin/toric films --report --out data/films

# The sample that CI rebuilds for [[rebuilt]]: the inv_2 pair at every corner, on the grid that they share
sample: venv
	rm -rf build/libs build/films
	$(VENV)/bin/toric characterize --corner all --cells $(PAIR) --out build/libs
	$(VENV)/bin/toric films --process tt --only rnwell --out build/films

clean:
	rm -rf build $(VENV)
