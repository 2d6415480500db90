# erdwin_logic on the kit's stock ORFS flow, asap7 (flow/flow.sh passes DESIGN_CONFIG and WORK_HOME)
FLOW_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export PLATFORM          = asap7
export DESIGN_NAME       = erdwin_logic
export DESIGN_NICKNAME   = erdwin_logic

# the files and order of rtl/rtl.mk, read by Yosys's read_slang
export SYNTH_HDL_FRONTEND   = slang
export VERILOG_INCLUDE_DIRS = $(FLOW_ROOT)/rtl
export VERILOG_FILES = $(addprefix $(FLOW_ROOT)/rtl/, \
    erdwin_pkg.sv sync_2ff.sv rst_sync.sv gray_fifo.sv pack_cdc.sv dly_therm.sv \
    tx_path.sv prbs_check.sv rx_path.sv monitor.sv offcal.sv \
    eyescan.sv centre.sv dcc.sv seq.sv regs.sv erdwin_logic.sv)
export SDC_FILE   = $(FLOW_ROOT)/flow/erdwin_logic.sdc
export ERDWIN_SDC = $(FLOW_ROOT)/flow/erdwin_logic.sdc

# LVT cells: with RVT the 2 GHz FIFO and word paths missed the slow corner by 40 to 60 ps
export ASAP7_USE_VT = LVT

# synthesis at the slow corner; placement, tree and routing repaired at slow and fast
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# floorplan
export CORE_UTILIZATION  = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.45

# clock tree: each root a BUFx2, the load tb_tx hangs on c2 for the logic's clock input;
# BUFx12f at the sinks; repair after the tree in flow/post_cts.tcl, with the SDC read again
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -root_buf BUFx2_ASAP7_75t_L -buf_list BUFx12f_ASAP7_75t_L
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_ROOT)/flow/post_cts.tcl

# repair margins, ps
export SETUP_SLACK_MARGIN = 10
export HOLD_SLACK_MARGIN  = 10
