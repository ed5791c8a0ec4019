# korbal: sizing, benches and sign-off
PYTHON ?= python3
CONFIG = signoff/korbal.toml

.PHONY: all test pytest signoff sim sizing results plots clean stage

all: test

# the README's test command: unit tests, the whole sign-off, then the open items
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; signoff run $(CONFIG) || status=$$?; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# pa at the typical corner, printing its figures
sim:
	signoff sim $(CONFIG) pa --corner tt

sizing:
	$(PYTHON) design/sizing.py

# README table and datasheet plots from the last whole run (plots need matplotlib)
RUN ?= $(shell git rev-parse --short HEAD)
results:
	$(PYTHON) tools/results_table.py build/signoff/korbal/spec/values.csv --run "$(RUN)"

plots:
	$(PYTHON) doc/plots.py build/signoff/korbal/spec --label "$(RUN)" --out doc

clean:
	rm -rf build .pytest_cache

# output stage alone against the output cmim, outside CI
stage:
	signoff sim design/stage.toml stage --corner ss_hot,ss_cold,tt,ff_hot --at wout=33u,36u,39u --out build/stage
