# korbal: sizing, benches and sign-off
PYTHON ?= python3
CONFIG = signoff/korbal.toml

.PHONY: all test pytest signoff sim sizing results plots clean stage crossings

all: test

# the README's test command: unit tests, the layout rules that the sign-off's DRC leaves
# out, the whole sign-off, then the open items
test: pytest rules signoff

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/: the drawn blocks' own runs are short and mostly single-threaded,
# so they run beside the whole PA's, each into its own log, which is printed when all have ended
BLOCKS = switch_pair cap_bank drv_final
signoff: extracted
	@mkdir -p build/logs; for block in $(BLOCKS); do \
	  (signoff run signoff/$$block.toml > build/logs/$$block.log 2>&1; echo $$? > build/logs/$$block.rc) & \
	done; \
	status=0; signoff run $(CONFIG) || status=1; wait; \
	for block in $(BLOCKS); do \
	  echo "== signoff/$$block.toml"; cat build/logs/$$block.log; \
	  [ "$$(cat build/logs/$$block.rc 2>/dev/null)" = 0 ] || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# pa at the typical corner, printing its figures
sim: extracted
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
stage: extracted
	signoff sim design/stage.toml stage --corner ss_hot,ss_cold,tt,ff_hot --at wout=33u,36u,39u --out build/stage -j 4

# each block's shortest bench at the crossings of the specification's ranges, outside CI, then the
# wake from power-down at every crossing of temperature and both supplies on each process corner
CROSSINGS = ss_cold_max,ff_hot_min,tt_hot_min,ff_hot_cross,ff_hot_wcs,ss_hot_bcs,ss_cold_bcs
crossings: extracted
	status=0; \
	signoff sim design/crossings.toml stack inbias strongarm sleep stress wake_stress pa --corner $(CROSSINGS) --samples 0 --out build/crossings || status=1; \
	signoff sim design/crossings.toml wake_stress --corner tt,ss_cold,ff_hot --at temp=-40,85 --at vdd=1.08,1.32 --at vdd_pa=0.95,1.1 --samples 0 --out build/crossings-wake || status=1; \
	exit $$status

# drawn core: switch_pair, cap_bank and drv_final into build/layout, and its picture
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
.PHONY: layout layout-plot extracted rules
DRAWN = switch_pair cap_bank drv_final

layout:
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -rd out=build/layout -r layout/core.py

# Magic's netlists with the fingers folded back into the schematic's units
extracted: layout
	@for cell in $(DRAWN); do \
	  signoff extract -D folded= signoff/$$cell.toml $$cell --to build/extracted --out build/extract/$$cell || exit 1; \
	  $(PYTHON) tools/fold_extracted.py $$cell spice/$$cell.spice build/extracted/$$cell.spice \
	    build/folded/$$cell.spice || exit 1; \
	done

# the kit's wide-line spaces (M1.e, M1.f, M2.e to M5.f) and latch-up tie distances
# (LU.a, LU.b) on every part of the drawn core; any miss fails
rules: layout
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -rd gds="$(DRAWN:%=build/layout/%.gds)" -r tools/layout_rules.py

layout-plot: layout
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -rd gds=build/layout -rd out=doc/layout.png -r layout/plot.py

# comparator offset over its ten fixed-seed samples at the slow and fast corners, outside CI
.PHONY: mismatch
mismatch: extracted
	@status=0; \
	signoff sim $(CONFIG) strongarm --corner ss_cold --samples 10 --out build/mismatch/ss_cold || status=1; \
	signoff sim $(CONFIG) strongarm --corner ff_hot --samples 10 --out build/mismatch/ff_hot || status=1; \
	exit $$status
