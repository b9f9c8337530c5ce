# ============================================================================
# config.mk  Conversion control through the stock sky130hd flow
# ============================================================================

export DESIGN_NAME     = sar_ctrl
export DESIGN_NICKNAME = sar_ctrl
export PLATFORM        = sky130hd

# ---------------------------------------------------------------- sources
export VERILOG_FILES      = $(EMBRANGER_HOME)/rtl/sar_ctrl.sv
export SDC_FILE           = $(EMBRANGER_HOME)/flow/sar_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# ---------------------------------------------------------------- corners
HD_LIB                  = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS          = slow fast
export SLOW_LIB_FILES   = $(HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES   = $(HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Repair hold to 100 ps beyond the derated check, so that the routed
# parasitics do not eat the last of it.
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.2

# ---------------------------------------------------------------- floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.6
