# ============================================================================
# config.mk  Stock OpenROAD flow settings of the control
# ============================================================================
export SOKVAR_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
export SOKVAR_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------
export DESIGN_NAME        = sokvar_ctrl
export DESIGN_NICKNAME    = sokvar_ctrl
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(SOKVAR_ROOT)/rtl/sokvar_ctrl.sv
export SDC_FILE           = $(SOKVAR_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
# slow_cold of the macro, and the fastest library of the kit for hold
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SOKVAR_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SOKVAR_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# The platform's grid puts the first met4 and met5 straps 13.6 um into the
# core and the other net's 13.6 um further, so the core must be about 28 um
# on each side. A 30 um die stops pdngen with PDN-0185.
export DIE_AREA  = 0 0 34.5 34.5
export CORE_AREA = 2.3 2.72 32.2 32.64

# The ports drive the mux gates and the analog blocks through the block's own
# cells, so no port buffers are added.
export DONT_BUFFER_PORTS = 1

# ----------------------------------------------------------------------------
# Repair and routing
# ----------------------------------------------------------------------------
# The resizer buffers the heavy tgb loads rather than upsizing their drivers.
# The larger buffers are left out because their leakage counts in the macro's
# power-down current: clkbuf_16 on three tgb nets raised it from 61 to 74 nA
# at fast_hot.
export DONT_USE_CELLS += sky130_fd_sc_hd__buf_6 sky130_fd_sc_hd__buf_8 \
                         sky130_fd_sc_hd__buf_12 sky130_fd_sc_hd__buf_16 \
                         sky130_fd_sc_hd__clkbuf_8 sky130_fd_sc_hd__clkbuf_16

export HOLD_SLACK_MARGIN = 0.02
export OR_SEED           = 1
