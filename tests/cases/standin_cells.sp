* ============================================================================
* standin_cells.sp  --  stand-in cell netlist for the trim tests
* ============================================================================

.subckt standin_divider in out gnd
r1         in    out   1k
r2         out   gnd   1k    tc1={tc_lower}
.ends

* ---------------------------------------------------------------- quiet decks
* The CMFB's sense node sits shift (V) from its reference, under xdut.xcore as in the macro.
.subckt witsense_cmfb avdd shift=0
vreference reference 0     dc 0.6
bsense     sense     0     v = v(reference) + {shift}
.ends
.subckt standin_core avdd shift=0
xcmfb      avdd      witsense_cmfb shift={shift}
.ends
.subckt standin_macro avdd shift=0
xcore      avdd      standin_core shift={shift}
.ends
