# ------------------------------------------------------------------------------------------
# config.mk: ORFS configuration of the umafold encoder on ihp-sg13g2
# ------------------------------------------------------------------------------------------
# Read by the stock OpenROAD-flow-scripts Makefile (DESIGN_CONFIG), which flow/encoder_flow.sh
# calls with WORK_HOME under build/, so that nothing is written into the flow's own tree.

# ---- Paths ---------------------------------------------------------------------------------
ENC_ORFS := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
ENC_ROOT := $(abspath $(ENC_ORFS)/../..)
ENC_LIB  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# ---- Design --------------------------------------------------------------------------------
export PLATFORM            = ihp-sg13g2
export DESIGN_NAME         = umafold_encoder
export DESIGN_NICKNAME     = encoder
export VERILOG_FILES       = $(ENC_ROOT)/rtl/encoder.sv
export SYNTH_HDL_FRONTEND  = slang
export SDC_FILE            = $(ENC_ORFS)/constraint.sdc

# ---- Liberty: the kit's own views, repaired at slow and fast -------------------------------
# slow 1.08 V 125 C and fast 1.32 V -40 C bracket the macro's 1.08-1.32 V, 0-100 C.
export CORNERS             = slow fast
export SLOW_LIB_FILES      = $(ENC_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES      = $(ENC_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES       = $(ENC_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES           = $(TYP_LIB_FILES)

# ---- Floorplan and placement ---------------------------------------------------------------
# About 310 cells and 4600 um2 after repair: a small core, filled to 40 % so that the detailed
# router clears its violations in a few passes.
export CORE_UTILIZATION    = 35
export PLACE_DENSITY       = 0.60
# Routing tracks on the cells' grid (0.48 um in x, 0.42 um in y on Metal1 to Metal5).
export MAKE_TRACKS         = $(ENC_ORFS)/make_tracks.tcl
export FASTROUTE_TCL       = $(ENC_ORFS)/fastroute.tcl

# ---- Clock tree ----------------------------------------------------------------------------
# Liberty's fanout limit of 8 binds the tree: at most 8 sinks a leaf buffer, and a root
# buffered every 100 um.
export CTS_CLUSTER_SIZE    = 8
export CTS_BUF_DISTANCE    = 100

# ---- Timing repair -------------------------------------------------------------------------
# Over-repair by 100 ps at both corners, so that the derated sign-off timing keeps margin.
export SETUP_SLACK_MARGIN  = 0.1
export HOLD_SLACK_MARGIN   = 0.1
export TNS_END_PERCENT     = 100

# ---- Filler: plain fill only, no decap cells -----------------------------------------------
export FILL_CELLS          = sg13g2_fill_1 sg13g2_fill_2
