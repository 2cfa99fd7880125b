# ORFS set-up of diecal_ctrl with two channels, on the single channel's set-up

include $(dir $(lastword $(MAKEFILE_LIST)))config.mk

export DESIGN_NICKNAME    = diecal_ctrl_dual
export VERILOG_TOP_PARAMS = CHANNELS 2
