# ============================================================================
# Makefile    Benches, sign-off and tests of sitka-baseband
# ============================================================================

CONFIG  ?= signoff/sitka.toml
BENCH   ?= func
CORNER  ?= typical
PYTHON  ?= python3
BUILD   := build

.PHONY: setup response bench signoff check test rtl pending retrim-corners crossings plots results gds layout-plot clean

# ----------------------------------------------------------------------------
# Set-up
# ----------------------------------------------------------------------------
setup:
	bash .ci/install

# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------
response:
	signoff sim $(CONFIG) func --corner typical
	signoff sim $(CONFIG) trimrange --corner typical

bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff:
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

# datasheet curves and the table of results, from the last whole sign-off run
plots:
	$(PYTHON) tools/plots.py

results:
	$(PYTHON) tools/results_table.py

# the retrim bench at the corners that CI leaves out, one folder each
RETRIM_CORNERS = slow_cold slow_hot fast_hot
retrim-corners: gds
	for corner in $(RETRIM_CORNERS); do \
		signoff sim $(CONFIG) retrim --corner $$corner --out build/retrim/$$corner || exit 1; \
	done

# every block bench at the crossings of the ranges, outside CI
crossings:
	$(PYTHON) tools/crossings.py

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------
PDK_ROOT     ?= /opt/pdk
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

gds:
	klayout -zz -t -r layout/biquad.py

layout-plot: gds
	klayout -zz -t -r layout/plot.py

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------
rtl: $(BUILD)/rtl/osc_counter.vvp

$(BUILD)/rtl/osc_counter.vvp: rtl/osc_counter.sv rtl/osc_counter_cosim.sv
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -Wall -o $@ $^

test: rtl
	$(PYTHON) -m pytest -q tests

check: test
	signoff validate $(CONFIG)

clean:
	rm -rf $(BUILD)
