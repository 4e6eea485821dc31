# Toric

PYTHON ?= $(shell command -v python3.11 || command -v python3)
VENV = .venv
CORNER = tt_025C_1v80
PAIR = sky130_fd_sc_hd__inv_2 sky130_fd_sc_hdll__inv_2

.PHONY: venv run test libs sample clean

$(VENV)/ready: pyproject.toml
	rm -rf $(VENV)
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --upgrade pip
	$(VENV)/bin/python -m pip install --quiet -e .
	touch $@

venv: $(VENV)/ready

# Characterise the inv_2 pair into libs/ and print the summary
run: venv
	$(VENV)/bin/toric characterize --corner $(CORNER) --cells $(PAIR) --out libs

test: venv
	$(VENV)/bin/python -m pytest -v

# Every cell and corner built so far
libs: run

# The sample that CI rebuilds for [[rebuilt]]
sample: venv
	rm -rf build/libs
	$(VENV)/bin/toric characterize --corner $(CORNER) --cells $(PAIR) --out build/libs

clean:
	rm -rf build $(VENV)
