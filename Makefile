# ============================================================================
# Makefile : build and test targets of the Maavr project
# ============================================================================

# ----------------------------------------------------------------------------
# Trim logic
# ----------------------------------------------------------------------------

LOGIC_RTL      := rtl/maavr_trim.sv rtl/maavr_trim_cosim.sv
LOGIC_BUILD    := build/logic
LOGIC_LIB      := $(LOGIC_BUILD)/maavr_trim_cosim.so
LOGIC_TESTS    := $(LOGIC_BUILD)/tests
RANDOM_BUILD   := build/logic_random
RANDOM_LIB     := $(RANDOM_BUILD)/maavr_trim_cosim.so
START_SEED     := 7
PYTHON_EXE     ?= python3
CORE_GDS       := build/gds/maavr_core.gds

# RST_N is low at the first evaluation after power-up, and only an initial
# edge lets the Verilator model see that as a reset.
VERILATOR_ARGS := --top-module maavr_trim_cosim --x-initial-edge -Wall

.PHONY: build layout test-logic logic-reset test test-python sim signoff level-sweep crossings plots clean

build: $(LOGIC_LIB) $(RANDOM_LIB) $(CORE_GDS)

# vlnggen names its library after the first source ending in .v and writes a
# bare .so for .sv sources, so the wrapper is passed through a .v link. It
# exits 0 on a failed compile, so the library itself is checked.
define vlnggen
	rm -rf $(1)/maavr_trim_cosim*
	mkdir -p $(1)
	ln -s ../../rtl/maavr_trim_cosim.sv $(1)/maavr_trim_cosim.v
	cd $(1) && ngspice vlnggen -- $(VERILATOR_ARGS) $(2) \
	  ../../rtl/maavr_trim.sv maavr_trim_cosim.v > vlnggen.log 2>&1
	test -f $(1)/maavr_trim_cosim.so || { cat $(1)/vlnggen.log; exit 1; }
endef

$(LOGIC_LIB): $(LOGIC_RTL)
	$(call vlnggen,$(LOGIC_BUILD))

# the same logic started from a fixed-seed random flop state
$(RANDOM_LIB): $(LOGIC_RTL)
	$(call vlnggen,$(RANDOM_BUILD),-DSTART_SEED=$(START_SEED))

# The smoke deck runs outside signoff, which fills in $ROOT in the
# d_cosim path, so the include is copied with the path written out.
test-logic: $(LOGIC_LIB)
	mkdir -p $(LOGIC_TESTS)
	iverilog -g2012 -Wall -o $(LOGIC_TESTS)/maavr_trim_tb.vvp \
	  rtl/maavr_trim.sv tests/logic/maavr_trim_tb.sv
	vvp -n $(LOGIC_TESTS)/maavr_trim_tb.vvp
	sed 's|\$$ROOT|$(CURDIR)|g' benches/maavr_logic.inc > $(LOGIC_TESTS)/maavr_logic.inc
	ROOT=$(CURDIR) ngspice -b tests/logic/smoke.sp > $(LOGIC_TESTS)/smoke.log 2>&1 \
	  || { cat $(LOGIC_TESTS)/smoke.log; exit 1; }
	grep -E '^(code_reset|code_end|expected_code|smoke) = ' $(LOGIC_TESTS)/smoke.log
	grep -q '^smoke = pass' $(LOGIC_TESTS)/smoke.log

# ----------------------------------------------------------------------------
# Drawn core
# ----------------------------------------------------------------------------

$(CORE_GDS): layout/maavr_core.py
	$(PYTHON_EXE) layout/maavr_core.py --gds $@

layout:
	$(PYTHON_EXE) layout/maavr_core.py --gds $(CORE_GDS) --png doc/maavr_core.png

# ----------------------------------------------------------------------------
# Benches and sign-off
# ----------------------------------------------------------------------------

test: build test-python test-logic signoff

test-python:
	python3 -m pytest -q tests

signoff: build
	signoff run signoff/maavr.toml
	signoff run signoff/maavr_core.toml

sim: build
	signoff sim signoff/maavr.toml system --corner tt --samples 0

level-sweep:
	python3 benches/level_sweep.py

# benches/crossings.py runs four simulations at a time.
crossings: build
	python3 benches/crossings.py

plots: build
	signoff extract signoff/maavr_core.toml maavr_core
	python3 scripts/plot_curves.py

clean:
	rm -rf build

# reset test printed for the logic bench
logic-reset:
	mkdir -p $(LOGIC_TESTS)
	iverilog -g2012 -Wall -o $(LOGIC_TESTS)/maavr_trim_reset_tb.vvp \
	  rtl/maavr_trim.sv tests/logic/maavr_trim_reset_tb.sv
	vvp -n $(LOGIC_TESTS)/maavr_trim_reset_tb.vvp
