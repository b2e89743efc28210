* ============================================================================
* standin_cells.sp  --  stand-in cell netlist for the trim tests
* ============================================================================

.subckt standin_divider in out gnd
r1         in    out   1k
r2         out   gnd   1k    tc1={tc_lower}
.ends
