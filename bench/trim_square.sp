Witsense trim square: gain run of the production trim, whole circuit

* ============================================================================
* trim_square.sp  --  square di/dt for the trim's gain runs
* ============================================================================

.include harness.spice
.include ../circuit/witsense.spice

.param vdd=1.2 vdig=1.2 kcoup=0.67 gain_code=15 offset_code=31 didt_on=1

* ---------------------------------------------------------------- supplies and reference
vavdd      avdd      0          {vdd}
vvdig      vdig      0          {vdig}
xiref      iref      avdd       0          witsense_iref

* ---------------------------------------------------------------- trim pins
xcodes     g0 g1 g2 g3 g4 o0 o1 o2 o3 o4 o5 0 witsense_codes gain_code={gain_code} offset_code={offset_code} level={vdd}
xthrottle  t0 t1 t2 t3 z0 z1 z2 z3 z4 z5 z6 z7 ten 0 witsense_throttle_codes level={vdd}

* ---------------------------------------------------------------- strap and spiral
* di/dt of +-10 mA/ns in 20 ns half periods, with 0.3 ns edges.
vdidt      didt      0          pwl(0 0 10n 0 10.3n {10*didt_on} 30n {10*didt_on} 30.3n {-10*didt_on}
+                                   50n {-10*didt_on} 50.3n {10*didt_on} 70n {10*didt_on} 70.3n {-10*didt_on} 90n {-10*didt_on})
xload      load      0          didt       witsense_load
xcoupler   vdig      load       inp        inn        0          witsense_coupler kcoup={kcoup}

* ---------------------------------------------------------------- macro and loads
xdut       avdd 0 iref inp inn outp outn g0 g1 g2 g3 g4 o0 o1 o2 o3 o4 o5
+          t0 t1 t2 t3 z0 z1 z2 z3 z4 z5 z6 z7 ten throttle ready witsense
cload_p    outp      0          300f
cload_n    outn      0          300f
cthrottle  throttle  0          20f

* rshunt (1 TOhm from each node, 1 pA at most) lets the operating point settle where
* the throttle's comparator sits near its trip point, as on some mismatch samples.
.options method=gear reltol=1e-4 rshunt=1e12

.control
set num_threads=1
save v(outp) v(outn)
* The plateaus are read 10 ns after each edge, against a loop lag near 1.5 ns, so the
* step is capped at 0.2 ns and the source's breakpoints resolve the 0.3 ns edges.
* At tt, code 15, it read within 3e-6 of the 20 ps step in a quarter of its time.
tran 0.2n 90n
let vd = v(outp) - v(outn)
wrdata wave.txt vd
.endc

.end
