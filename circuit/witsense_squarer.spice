* ============================================================================
* witsense_squarer.spice  --  square-law squarer with its own common mode
* ============================================================================

.subckt witsense_squarer in_p in_n in_cm sq cmo vbt avdd avss

* ---------------------------------------------------------------- tail
* vbt is at avdd while the path is off, which turns the tail off.
* A fixed tail makes the four currents sum to 4 I0, so the difference of the two
* drain pairs is k (Vd/2)^2 whatever the common mode, and Vov stays near 0.14 V
* however far the common mode sits from its nominal level.
xp_tail  src       vbt       avdd      avdd   sg13_lv_pmos  w=6u     l=0.5u  ng=2   as=2.04p ad=1.14p ps=13.36u pd=6.76u   ; one iref copy, 10 uA

* ---------------------------------------------------------------- square-law quad
* The quad sits in its own n-well tied to the common source, so the body effect is
* the same for all four devices and does not follow the common mode.
xp_sq_p  sq        in_p      src       src    sg13_lv_pmos  w=3u     l=1u    ng=1   as=1.02p ad=1.02p ps=6.68u pd=6.68u   ; 2.5 uA at gm/ID 12, Vov 0.14 V, so the law holds to 115 mV at each gate
xp_sq_n  sq        in_n      src       src    sg13_lv_pmos  w=3u     l=1u    ng=1   as=1.02p ad=1.02p ps=6.68u pd=6.68u
xp_cm_a  cmo       in_cm     src       src    sg13_lv_pmos  w=3u     l=1u    ng=1   as=1.02p ad=1.02p ps=6.68u pd=6.68u   ; the two common-mode devices subtract 2 I(Vcm)
xp_cm_b  cmo       in_cm     src       src    sg13_lv_pmos  w=3u     l=1u    ng=1   as=1.02p ad=1.02p ps=6.68u pd=6.68u

* ---------------------------------------------------------------- wire load estimate
cw_src     src       avss   5f
cw_sq      sq        avss   5f
cw_cmo     cmo       avss   5f

.ends witsense_squarer
