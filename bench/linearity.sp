Witsense linearity: DC sweep of a series source in the spiral

* ============================================================================
* linearity.sp  --  transfer curve over +-300 mV output
* ============================================================================

.include harness.spice
.include ../circuit/witsense.spice

.param vdd=1.2 vdig=1.2 kcoup=0.67 gain_code=15 offset_code=31

* ---------------------------------------------------------------- supplies and reference
vavdd      avdd      0          {vdd}
vvdig      vdig      0          {vdig}
xiref      iref      avdd       0          witsense_iref

* ---------------------------------------------------------------- trim pins
xcodes     g0 g1 g2 g3 g4 o0 o1 o2 o3 o4 o5 0 witsense_codes gain_code={gain_code} offset_code={offset_code} level={vdd}
xthrottle  t0 t1 t2 t3 z0 z1 z2 z3 z4 z5 z6 z7 ten 0 witsense_throttle_codes level={vdd}

* ---------------------------------------------------------------- strap and spiral at DC
* The sweep is DC, where both inductors are shorts and their coupling is idle, so the
* coupler is written without them. A point that fails to converge falls back to a
* transient operating point, which otherwise leaves a DC voltage on the coupled
* spiral for the rest of the sweep.
.subckt dc_coupler vdig load inp inn avss series=0
rpkg       vdig      strap_mid  0.1
r1         strap_mid load       0.08
vseries    inp       spiral_r   {series}
r2         spiral_r  inn        20 tc1=3.9e-3
css_top    inp       strap_mid  50f
css_bottom inn       load       50f
csub_p     inp       avss       15f
csub_n     inn       avss       15f
.ends dc_coupler

* ---------------------------------------------------------------- quiet strap and spiral
vdidt      didt      0          0
xload      load      0          didt       witsense_load
xcoupler   vdig      load       inp        inn        0          dc_coupler

* ---------------------------------------------------------------- macro and loads
xdut       avdd 0 iref inp inn outp outn g0 g1 g2 g3 g4 o0 o1 o2 o3 o4 o5
+          t0 t1 t2 t3 z0 z1 z2 z3 z4 z5 z6 z7 ten throttle ready witsense
cload_p    outp      0          300f
cload_n    outn      0          300f
cthrottle  throttle  0          20f

.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(xdut.sum_p)=0.25 v(xdut.sum_n)=0.25
* itl2 gives the sweep's points enough iterations to cross the throttle comparator's
* trip.
.options method=gear reltol=1e-4 itl2=200

.control
set num_threads=1
save v(outp) v(outn)
dc v.xcoupler.vseries -0.075 0.075 0.0025
let vd = v(outp) - v(outn)
wrdata linearity.txt vd
.endc

.end
