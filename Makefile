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
CORES          := $(shell nproc)
CORE_GDS       := build/gds/maavr_core.gds
# every analog block that has a layout script is drawn, and the macro that
# layout/maavr_top.py places them in; each gets a LEF view
BLOCKS         := $(filter-out maavr_top,$(patsubst layout/%.py,%,$(wildcard layout/maavr_*.py)))
BLOCK_GDS      := $(BLOCKS:%=build/gds/%.gds)
MACRO_GDS      := build/gds/maavr_macro.gds
DRAWN          := $(BLOCKS) maavr_macro
DRAWN_GDS      := $(DRAWN:%=build/gds/%.gds)
DRAWN_LEF      := $(DRAWN:%=build/lef/%.lef)
MODEL_RUNS     := build/model_params
MODEL_PARAMS   := model/maavr_corners.svh
YIELD_RUNS     := build/yield

# RST_N is low at the first evaluation after power-up, and only an initial
# edge lets the Verilator model see that as a reset.
VERILATOR_ARGS := --top-module maavr_trim_cosim --x-initial-edge -Wall

.PHONY: build layout lef npc-enclosure wire-caps $(DRAWN:%=extract-%) $(DRAWN:%=signoff-%) test-logic logic-reset logic-bench model-params trim-yield test test-python sim flow signoff level-sweep crossings plots clean

build: $(LOGIC_LIB) $(RANDOM_LIB) $(DRAWN_GDS) $(DRAWN_LEF)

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
# Drawn analog blocks
# ----------------------------------------------------------------------------

# each block's script shares the kit's layers and device drawing in
# layout/sky130_draw.py
build/gds/%.gds: layout/%.py layout/sky130_draw.py
	$(PYTHON_EXE) layout/$*.py --gds $@

# The macro holds copies of the blocks' GDS, so every block script and GDS
# is a prerequisite: a planted fault in a block reaches the macro.
$(MACRO_GDS): layout/maavr_top.py layout/sky130_draw.py $(BLOCKS:%=layout/%.py) $(BLOCK_GDS)
	$(PYTHON_EXE) layout/maavr_top.py --gds $@

# Magic writes the LEF from the GDS, one pin per port of the schematic
build/lef/%.lef: build/gds/%.gds spice/%.spice scripts/write_lef.sh
	bash scripts/write_lef.sh $* $@

lef: $(DRAWN_LEF)

# the GDS again, with the pictures for the datasheet
layout:
	for cell in $(BLOCKS); do \
	  $(PYTHON_EXE) layout/$$cell.py --gds build/gds/$$cell.gds --png doc/$$cell.png || exit 1; \
	done
	$(PYTHON_EXE) layout/maavr_top.py --gds $(MACRO_GDS) --png doc/maavr_macro.png

# The kit's licon.15, NPC 0.1 um round every poly contact, which
# signoff's KLayout deck does not hold, on every drawn cell
npc-enclosure: $(DRAWN_GDS)
	$(PYTHON_EXE) scripts/npc_enclosure.py $(DRAWN_GDS)

# Capacitance of the macro's wires between the blocks and their coupling to
# the code lines and cmp_en: the macro's extraction less each block's own,
# held to the plan's budgets.
wire-caps: build
	$(MAKE) --no-print-directory -j $(words $(DRAWN)) --output-sync=target $(DRAWN:%=extract-%)
	python3 scripts/wire_caps.py --budget

$(DRAWN:%=extract-%): extract-%:
	signoff extract signoff/$*.toml $*

# ----------------------------------------------------------------------------
# Benches and sign-off
# ----------------------------------------------------------------------------

# The build runs on every core first, so the steps after it find it done.
test:
	$(MAKE) --no-print-directory -j $(CORES) build
	$(MAKE) --no-print-directory test-python test-logic npc-enclosure wire-caps signoff

test-python:
	python3 -m pytest -q tests

# The faults check divides the cores given among the five faults of
# signoff/maavr.toml, so at one job a core the model fault runs its five
# corners one after another. Twice the machine's cores gives each fault
# three on eight cores, and the rows before the faults then run two
# simulations a core.
SIGNOFF_CORES    := $(shell expr 2 \* $(CORES))

# Every drawn block is signed off alone too, all at once after the whole
# circuit, because each alone leaves most cores idle. Each run's report is
# printed whole when it ends.
signoff: build
	signoff run signoff/maavr.toml -j $(SIGNOFF_CORES)
	$(MAKE) --no-print-directory -j $(words $(DRAWN)) --output-sync=target $(DRAWN:%=signoff-%)

$(DRAWN:%=signoff-%): signoff-%:
	signoff run signoff/$*.toml

sim: build
	signoff sim signoff/maavr.toml system --corner tt --samples 0

flow:
	bash flow/run.sh

level-sweep:
	python3 benches/level_sweep.py

# benches/crossings.py runs four simulations at a time.
crossings: build
	python3 benches/crossings.py

# signoff sim exits 1 when a row is unmet, which leaves the curves good, so
# only a worse exit stops here. The script reads every run to its last
# figure and stops on anything missing.
plots: build
	signoff sim signoff/maavr.toml mission startup --corner tt,ss_cold,ff_hot,sf,fs --out build/plots/corners -j 5 \
	  || test $$? -eq 1
	signoff sim signoff/maavr.toml model --corner tt,ss_cold,ff_hot,sf,fs --at vdd=1.6 --at temp=27 --out build/plots/codes -j 5 \
	  || test $$? -eq 1
	signoff sim signoff/maavr.toml buf_loop --corner tt --at cload=2p,50p --at iload=0 --out build/plots/buf_loop -j 2 \
	  || test $$? -eq 1
	signoff sim signoff/maavr.toml buf_step --corner tt --at cload=2p,50p --out build/plots/buf_step -j 2 \
	  || test $$? -eq 1
	python3 scripts/plot_curves.py build/plots

clean:
	rm -rf build

# ----------------------------------------------------------------------------
# Model and the logic bench around it
# ----------------------------------------------------------------------------

# $(MODEL_PARAMS) is committed; this target writes it again from the model
# bench's fit at each corner.
model-params: build
	signoff sim signoff/maavr.toml model --corner tt,ss_cold,ff_hot,sf,fs --out $(MODEL_RUNS) -j 5
	$(PYTHON_EXE) scripts/model_params.py $(MODEL_RUNS) $(MODEL_PARAMS)

# Long record on the model: 10,000 seeded draws at each corner, with the
# spreads of 20 system samples at each of the five corners.
trim-yield: build
	signoff sim signoff/maavr.toml system --corner tt,ss_cold,ff_hot,sf,fs --samples 20 --out $(YIELD_RUNS)/system -j 6
	python3 benches/trim_yield.py $(YIELD_RUNS)/system $(YIELD_RUNS)

# reset test printed for the logic bench
logic-reset:
	mkdir -p $(LOGIC_TESTS)
	iverilog -g2012 -Wall -o $(LOGIC_TESTS)/maavr_trim_reset_tb.vvp \
	  rtl/maavr_trim.sv tests/logic/maavr_trim_reset_tb.sv
	vvp -n $(LOGIC_TESTS)/maavr_trim_reset_tb.vvp

logic-bench: logic-reset
	iverilog -g2012 -Wall -I model -o $(LOGIC_TESTS)/maavr_logic_tb.vvp \
	  rtl/maavr_trim.sv model/maavr_model.sv benches/maavr_corner_models.sv benches/maavr_logic_tb.sv
	vvp -n $(LOGIC_TESTS)/maavr_logic_tb.vvp
