# ============================================================================
# constraint.sdc : clocks, derate and port budgets of the trim logic
# ============================================================================

set clock_period_ns 20000
set port_budget_ns  [expr {0.2 * $clock_period_ns}]
set port_load_pf    0.010

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------

create_clock -name CLK       -period $clock_period_ns [get_ports clk]
create_clock -name CODE_LOAD -period $clock_period_ns [get_ports code_load]

# The tester pulses CODE_LOAD with CLK static, and the fused code register
# shares no path with the search state except through the code mux.
set_clock_groups -asynchronous -group {CLK} -group {CODE_LOAD}

# ----------------------------------------------------------------------------
# Derate
# ----------------------------------------------------------------------------

# OpenSTA takes only one of -early and -late in a command (Error 110).
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load $port_load_pf [all_outputs]

set_input_delay  -clock CLK       -max $port_budget_ns [get_ports {rst_n start cmp}]
set_input_delay  -clock CLK       -min 0               [get_ports {rst_n start cmp}]
set_input_delay  -clock CODE_LOAD -max $port_budget_ns [get_ports {code_in[*]}]
set_input_delay  -clock CODE_LOAD -min 0               [get_ports {code_in[*]}]

set_output_delay -clock CLK       -max $port_budget_ns [get_ports {code[*] cmp_en busy done}]
set_output_delay -clock CLK       -min 0               [get_ports {code[*] cmp_en busy done}]

# CODE also follows the fused register, so it carries a budget against
# CODE_LOAD as well.
set_output_delay -clock CODE_LOAD -max $port_budget_ns [get_ports {code[*]}] -add_delay
set_output_delay -clock CODE_LOAD -min 0               [get_ports {code[*]}] -add_delay

# RST_N is the chip's power-on reset, released with START and CODE_LOAD low.
# Whichever CLK edge first sees the release, no search starts and no code is
# loaded, so its recovery and removal are not timed. Its input delay above
# only keeps check_setup clean.
set_false_path -from [get_ports rst_n]
