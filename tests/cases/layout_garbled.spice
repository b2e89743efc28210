* ============================================================================
* layout_garbled.spice  --  a core with a size written among its nets
* ============================================================================

.subckt witsense_core inp out avdd avss
xm1        out       inp       avss      avss   sg13_lv_nmos  w=2u  l=0.5u  ng=2   as=0.5p ad=0.5p ps=3u pd=3u
xm2        out       w=4u      inp       avdd   avdd   sg13_lv_pmos  l=0.5u  ng=2
.ends witsense_core
