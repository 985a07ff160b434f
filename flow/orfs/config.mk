# ------------------------------------------------------------------------------------------
# config.mk: ORFS configuration of the umafold encoder on ihp-sg13g2
# ------------------------------------------------------------------------------------------
# Read by the stock OpenROAD-flow-scripts Makefile (DESIGN_CONFIG), which flow/encoder_route.sh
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
# area mapping: about 40 % fewer transistors than the speed mapping and 0.2 mW less at tt,
# with the slow corner's setup slack still positive
export ABC_AREA            = 1
export SDC_FILE            = $(ENC_ORFS)/constraint.sdc

# ---- Liberty: the kit's own views, repaired at slow and fast -------------------------------
# slow 1.08 V 125 C and fast 1.32 V -40 C bracket the macro's 1.08-1.32 V, 0-100 C.
export CORNERS             = slow fast
export SLOW_LIB_FILES      = $(ENC_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES      = $(ENC_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES       = $(ENC_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES           = $(TYP_LIB_FILES)

# ---- Floorplan and placement ---------------------------------------------------------------
# The block sits under the row of 19 comparators, so its die is as wide as that row and low:
# 6 rows of 3.78 um, 43 % filled, with one row height of margin above and below for the pins'
# wires. The placer packs the cells to 85 %, which keeps the logic's wires short. The die and
# core edges lie on the tracks (0.48 um in x, 0.42 um in y) and the rows on the site's grid.
# The pins are fixed by pins.tcl, and the supplies are TopMetal1 straps with no ring (pdn.tcl).
export DIE_AREA            = 0 0 350.4 30.24
export CORE_AREA           = 4.8 3.78 345.6 26.46
export PLACE_DENSITY       = 0.85
# wire-length-driven placement: the timing-driven mode added buffers for slack that the block
# does not need and drew 0.02 mW more at tt
export GPL_TIMING_DRIVEN   = 0
export IO_CONSTRAINTS      = $(ENC_ORFS)/pins.tcl
export PDN_TCL             = $(ENC_ORFS)/pdn.tcl
# Routing tracks on the cells' grid (0.48 um in x, 0.42 um in y on Metal1 to Metal5).
export MAKE_TRACKS         = $(ENC_ORFS)/make_tracks.tcl
export FASTROUTE_TCL       = $(ENC_ORFS)/fastroute.tcl

# No buffers on the ports: the comparators drive the inputs, and the macro's DOUT pins are
# the outputs' only load.
export DONT_BUFFER_PORTS   = 1

# ---- Clock tree ----------------------------------------------------------------------------
# Liberty's fanout limit of 8 binds the tree: at most 8 sinks a leaf buffer, and a root
# buffered every 100 um. Left to itself the tree builder took buf_16 for every buffer; the list
# keeps them at buf_4, and no load cells are added for balance, because the clock tree sets
# much of the block's power. CTS_ARGS replaces the flow's own arguments whole.
export CTS_ARGS            = -sink_clustering_enable -repair_clock_nets -sink_clustering_size 8 \
                             -distance_between_buffers 100 -buf_list {sg13g2_buf_2 sg13g2_buf_4} \
                             -dont_use_dummy_load

# ---- Timing repair -------------------------------------------------------------------------
# Over-repair by 100 ps at both corners, so that the derated sign-off timing keeps margin.
export SETUP_SLACK_MARGIN  = 0.1
export HOLD_SLACK_MARGIN   = 0.1
export TNS_END_PERCENT     = 100

# ---- Filler: plain fill only, no decap cells -----------------------------------------------
export FILL_CELLS          = sg13g2_fill_1 sg13g2_fill_2
