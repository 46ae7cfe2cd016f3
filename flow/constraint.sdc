# ============================================================================
# constraint.sdc  Timing of the control against a virtual clock
# ============================================================================
current_design sokvar_ctrl

# ----------------------------------------------------------------------------
# Virtual clock
# ----------------------------------------------------------------------------
# The block has no register. The clock stands for the SoC register clock that
# drives pd, tmux_en and tmux_sel.
set clock_period 10.0
create_clock -name vclk -period $clock_period

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
set inputs  [all_inputs]
set outputs [all_outputs]

set_input_delay  -clock vclk -max [expr 0.2 * $clock_period] $inputs
set_input_delay  -clock vclk -min 0.0                        $inputs
set_output_delay -clock vclk -max [expr 0.2 * $clock_period] $outputs
set_output_delay -clock vclk -min 0.0                        $outputs

set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y $inputs

# Gate loads outside the block, with the wires to them. Each tgb drives the
# 24 um PMOS of a transmission gate, each tg its 6 um NMOS.
set_load 0.110 [get_ports {tgb[*]}]
set_load 0.035 [get_ports {tg[*]}]
set_load 0.050 [get_ports pd_b]
set_load 0.010 [get_ports idle]

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
