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
#
# The delay cells are left out as well, because with area mapping the
# placer's repair took them as buffers (five dlygate4sd1 and a clkdlybuf4s18).
export DONT_USE_CELLS += sky130_fd_sc_hd__buf_6 sky130_fd_sc_hd__buf_8 \
                         sky130_fd_sc_hd__buf_12 sky130_fd_sc_hd__buf_16 \
                         sky130_fd_sc_hd__clkbuf_8 sky130_fd_sc_hd__clkbuf_16 \
                         sky130_fd_sc_hd__dlygate4sd1_1 sky130_fd_sc_hd__dlygate4sd2_1 \
                         sky130_fd_sc_hd__dlygate4sd3_1 sky130_fd_sc_hd__clkdlybuf4s15_1 \
                         sky130_fd_sc_hd__clkdlybuf4s15_2 sky130_fd_sc_hd__clkdlybuf4s18_1 \
                         sky130_fd_sc_hd__clkdlybuf4s18_2 sky130_fd_sc_hd__clkdlybuf4s25_1 \
                         sky130_fd_sc_hd__clkdlybuf4s25_2 sky130_fd_sc_hd__clkdlybuf4s50_1 \
                         sky130_fd_sc_hd__clkdlybuf4s50_2

# Area mapping gives each trim bit a nand2 on pd_b and an inverter. The
# default mapping gave each output its own nand2b, nor2b or and2b, 242
# devices in the block against 162, and the wake bench pays for every one.
export ABC_AREA          = 1

export HOLD_SLACK_MARGIN = 0.02
export OR_SEED           = 1
