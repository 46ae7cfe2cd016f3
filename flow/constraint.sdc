# ============================================================================
# constraint.sdc  Timing of the control against a virtual clock
# ============================================================================
current_design sokvar_ctrl

# ----------------------------------------------------------------------------
# Virtual clock
# ----------------------------------------------------------------------------
# The block has no register. The clock stands for the SoC register clock that
# drives pd, tmux_en, tmux_sel and trim.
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
# 24 um PMOS of a transmission gate, each tg its 6 um NMOS. Bit k of tr and
# trb drives 2^(4-k) tree switches of about 5 fF each.
set_load 0.110 [get_ports {tgb[*]}]
set_load 0.035 [get_ports {tg[*]}]
set_load 0.050 [get_ports pd_b]
set_load 0.010 [get_ports idle]
set_load 0.085 [get_ports {tr[0] trb[0]}]
set_load 0.045 [get_ports {tr[1] trb[1]}]
set_load 0.025 [get_ports {tr[2] trb[2]}]
set_load 0.015 [get_ports {tr[3] trb[3]}]
set_load 0.010 [get_ports {tr[4] trb[4]}]

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
