# ==============================================================================
# constraint.sdc  kf_encoder at 400 MHz
# ==============================================================================

current_design kf_encoder

set clk_period 2.5

# ------------------------------------------------------------------------------
# Clock and derates
# ------------------------------------------------------------------------------

create_clock -name clk -period $clk_period [get_ports clk]

set_timing_derate -late  1.05 -cell_delay
set_timing_derate -late  1.05 -net_delay
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay

# ------------------------------------------------------------------------------
# THERM
# ------------------------------------------------------------------------------
# Both delays count from the CLKD edge at clk. The latest is the slowest
# latch decision with its SR stage at slow_cold, and the earliest is the
# first THERM change after CLKD at fast_hot (make therm-timing).

# The flow reads a copy of this file from its results folder, so config.mk
# names the generated file by its full path. Elsewhere the path counts from
# the project root.
if {[info exists ::env(KEAFLASH_THERM_TIMING)]} {
    source $::env(KEAFLASH_THERM_TIMING)
} else {
    source flow/therm_timing.tcl
}

set therm [get_ports {therm[*]}]
set_input_delay -clock clk -max $therm_latest_ns   $therm
set_input_delay -clock clk -min $therm_earliest_ns $therm

# ------------------------------------------------------------------------------
# Processor side
# ------------------------------------------------------------------------------
# rst_n comes from, and the outputs go to, registers in the processor's clock
# domain. Each is given 20 % of the period outside the encoder, so the reset
# release keeps its recovery and removal checks.

set outside [expr {0.2 * $clk_period}]

set_input_delay  -clock clk -max $outside [get_ports rst_n]
set_input_delay  -clock clk -min 0        [get_ports rst_n]
set_output_delay -clock clk -max $outside [all_outputs]
set_output_delay -clock clk -min 0        [all_outputs]
