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
# the core must be about 55 um wide however few cells it holds. Its corners
# sit on the 0.48 x 3.78 um site grid, where the floorplan would snap them.
export DIE_AREA           = 0 0 100 100
export CORE_AREA          = 17.76 18.90 82.08 79.38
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

# ---------------------------------------------------------------- expected warnings
# DRT-0349 appears 20 times in the log, once for each of the 10 ENCLOSURE rules
# on the tech LEF's cut layers, at pin access and again at detailed route. The
# LEF defines no cut class, so the router leaves those rules out of its own
# check. Its vias come from the LEF's via definitions and rules, which carry the
# enclosures. EST-0027 comes from the floorplan's timing repair, which has only
# wire-load models before placement. The SDC explains the clock and port-delay
# warnings.

# ---------------------------------------------------------------- route and fill
export DETAILED_ROUTE_END_ITERATION = 20
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
