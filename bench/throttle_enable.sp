Witsense throttle_enable: throttle_en raised and lowered while the sensor runs, whole circuit

* ============================================================================
* throttle_enable.sp  --  throttle_en steps with di/dt running
* ============================================================================

.include harness.spice
.include ../circuit/witsense.spice

.param vdd=1.2 vdig=1.2 kcoup=0.67 gain_code=15 offset_code=31 thr_code=8 zero_code=128

* ---------------------------------------------------------------- supplies and reference
vavdd      avdd      0          {vdd}
vvdig      vdig      0          {vdig}
xiref      iref      avdd       0          witsense_iref

* ---------------------------------------------------------------- trim pins
* The harness drives the codes. throttle_en comes from the run's own source vten,
* through 1 kOhm with 0.1 ns edges like the other pins.
xcodes     g0 g1 g2 g3 g4 o0 o1 o2 o3 o4 o5 0 witsense_codes gain_code={gain_code} offset_code={offset_code} level={vdd}
xthrottle  t0 t1 t2 t3 z0 z1 z2 z3 z4 z5 z6 z7 ten_unused 0 witsense_throttle_codes
+          thr_code={thr_code} zero_code={zero_code} level={vdd}
rten_unused ten_unused 0        1meg
rten       sten      ten        1k

* ---------------------------------------------------------------- strap and spiral
* The run adds vdidt and vten.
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

.end
