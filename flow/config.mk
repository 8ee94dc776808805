# ----------------------------------------------------------------------------
# config.mk  ORFS design configuration of adc_ctrl
# ----------------------------------------------------------------------------

# Design
export DESIGN_NAME        = adc_ctrl
export DESIGN_NICKNAME    = adc_ctrl
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(ADC_ROOT)/rtl/adc_ctrl.sv
export SDC_FILE           = $(ADC_ROOT)/flow/adc_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# Without -noabc the stock script maps adders to slow ripple chains on sky130hd.
export SYNTH_ARGS         = -noabc

# Corners
# The flow repairs at both corners. The typical Liberty only guides synthesis.
LIBERTY_DIR               = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan and placement
export CORE_UTILIZATION   = 30
export CORE_ASPECT_RATIO  = 1
export CORE_MARGIN        = 4
export PLACE_DENSITY      = 0.55

# Port buffers
# Left to itself, buffer_ports picks the delay cell clkdlybuf4s15_1, which
# takes 0.8 ns of the output budget at the slow corner.
export BUFFER_PORTS_ARGS  = -buffer_cell sky130_fd_sc_hd__buf_2

# Repair
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.1
export TNS_END_PERCENT    = 100

# Seed
export OR_SEED            = 1
