# springmass-readout

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
PYTHON_EXE ?= python3
BLOCKS := amplifier cmfb rnsf_network clock_generator bias_tree

.PHONY: typical test unit signoff layout picture crossings spectra curves deps clean

# whole converter at the typical corner, figures printed; it simulates the drawn blocks
typical: deps layout
	signoff sim signoff/springmass.toml convert --corner tt

# measurement tests and sign-off of every configuration
test: unit signoff

unit: deps
	$(PYTHON) -m pytest -q tests

signoff: deps layout
	@status=0; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; exit $$status

# drawn blocks and the macro into build/gds, one script each, with the klayout module of $(PYTHON_EXE)
layout:
	@command -v magic >/dev/null || { echo "missing tool: magic" >&2; exit 1; }
	@$(PYTHON_EXE) -c "import klayout.db" 2>/dev/null || $(PYTHON_EXE) -m pip install --quiet klayout
	@for block in $(BLOCKS); do $(PYTHON_EXE) layout/$$block.py || exit 1; done
	$(PYTHON_EXE) layout/springmass.py

# doc/layout.png from the drawn macro
picture: layout
	$(PYTHON_EXE) layout/picture.py

# once-only sweep at the crossings of the supply, temperature and process ranges, outside CI
crossings: deps layout
	signoff run sweeps/crossings.toml -j 4

# long spectra of the frame model with RNSF on and off at tt, slow and fast, outside CI
spectra: deps layout
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) model/spectra.py

# datasheet curves from typical runs on the extracted core, outside CI
CURVE_BENCHES := gain settling stability

curves: deps layout
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	@for bench in $(CURVE_BENCHES); do \
		signoff sim signoff/springmass.toml $$bench --corner tt --samples 0 || exit 1; \
	done
	$(PYTHON) doc/curves.py $(foreach bench,$(CURVE_BENCHES),--$(bench) build/signoff/springmass.sim.$(bench)/spec/$(bench)/tt)

deps:
	@for tool in ngspice signoff verilator; do \
		command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; \
	done
	@$(PYTHON) -c "import numpy, scipy, pytest" 2>/dev/null || \
		$(PYTHON) -m pip install --quiet numpy scipy pytest

clean:
	rm -rf build
