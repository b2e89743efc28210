* ============================================================================
* layout_wire_load.spice  --  a core that still holds an ideal wire load
* ============================================================================

.subckt witsense_core inp out avdd avss
xm1        out       inp       avss      avss   sg13_lv_nmos  w=2u  l=0.5u  ng=2   as=0.5p ad=0.5p ps=3u pd=3u
cw_out     out       avss      5f
.ends witsense_core
