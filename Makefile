# ============================================================================
# Makefile    Benches, sign-off and tests of sitka-baseband
# ============================================================================

CONFIG  ?= signoff/sitka.toml
FULL    ?= signoff/full/sitka_full.toml
CROSS   ?= signoff/full/sitka_crossings.toml
BENCH   ?= func
CORNER  ?= typical
PYTHON  ?= python3
BUILD   := build

.PHONY: setup response bench signoff check test rtl pending trim-corners retrim-corners startup-corners testmode-corners signoff-full crossings crossings-filter crossings-array plots results gds halves layout-plot clean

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

# benches that do not fit in CI, one folder a corner
CORNERS = typical slow_cold slow_hot fast_hot
space := $(subst ,, )
comma := ,
outside_ci = for corner in $(2); do \
	signoff sim $(FULL) $(1) --corner $$corner --out build/$(1)/$$corner || exit 1; done

trim-corners: gds
	$(call outside_ci,trim,$(CORNERS))

retrim-corners: gds
	$(call outside_ci,retrim,$(CORNERS))

startup-corners: gds
	$(call outside_ci,startup,slow_cold fast_hot)

testmode-corners: gds
	$(call outside_ci,biquad_damping,$(CORNERS))

# the whole sign-off, CI's benches and those above
signoff-full: gds
	signoff run $(FULL)

# every block bench at the crossings of the ranges, outside CI
crossings: gds
	$(PYTHON) tools/crossings.py

# the whole filter's wake-up at the crossings, biquad extracted
CROSSINGS = fast_hot_low_supply fast_mos_slow_passives_cold fast_mos_slow_passives_hot \
	slow_mos_fast_passives_cold slow_mos_fast_passives_hot
crossings-filter: $(addprefix crossing-wake-,slow_cold $(CROSSINGS))

crossing-wake-%: gds
	signoff sim $(CROSS) wake --corner $* --out build/crossings/wake/$*

# XC2's drawn array alone at the crossings and slow_cold, extracted
crossings-array: gds
	signoff sim signoff/full/cap_array_crossings.toml cap_array_law \
		--corner slow_cold,$(subst $(space),$(comma),$(CROSSINGS)) --out build/crossings/cap_array

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------
PDK_ROOT     ?= /opt/pdk
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

gds:
	klayout -zz -t -r layout/biquad.py

# P nets against their N partners, from the netlist that signoff run
# signoff/biquad.toml extracts
halves:
	$(PYTHON) tools/halves.py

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
