# ============================================================================
# config.mk  --  stock flow settings of the trim logic
# ============================================================================

export DESIGN_NAME        = witsense_trim
export DESIGN_NICKNAME    = witsense_trim
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(WITSENSE_ROOT)/rtl/witsense_trim.sv
export SDC_FILE           = $(WITSENSE_ROOT)/flow/witsense_trim.sdc
export SYNTH_HDL_FRONTEND = slang

# ---------------------------------------------------------------- floorplan
# The stock grid puts a pair of TopMetal1 straps 13.6 um into the core, so
# the core must be about 55 um wide however few cells it holds.
export DIE_AREA           = 0 0 100 100
export CORE_AREA          = 17.5 17.5 82.5 82.5
export PLACE_DENSITY      = 0.30

# ---------------------------------------------------------------- corners
# The kit's Liberty is a later revision than the platform's copy, so the flow
# repairs against the same tables that the timing report reads.
KIT_LIB                   = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export TYP_LIB_FILES      = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export SLOW_LIB_FILES     = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.05

# ---------------------------------------------------------------- route and fill
export DETAILED_ROUTE_END_ITERATION = 20
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
