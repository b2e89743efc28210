* ============================================================================
* layout_unknown_device.spice  --  a core with a device the layout cannot draw
* ============================================================================

.subckt witsense_core inp out avdd avss
xm1        out       inp       avss      avss   sg13_lv_nmos  w=2u  l=0.5u  ng=2   as=0.5p ad=0.5p ps=3u pd=3u
xq1        out       inp       avss             npn13G2       Nx=1
.ends witsense_core
