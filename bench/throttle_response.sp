Witsense throttle_response: square di/dt from quiet to twice the code 8 threshold, whole circuit

* ============================================================================
* throttle_response.sp  --  assert delay of the throttle, whole circuit
* ============================================================================

.include harness.spice
.include ../circuit/witsense.spice

.param vdd=1.2 vdig=1.2 kcoup=0.67 gain_code=15 offset_code=31 thr_code=8 zero_code=128
.param swing=20.9

* ---------------------------------------------------------------- supplies and reference
vavdd      avdd      0          {vdd}
vvdig      vdig      0          {vdig}
xiref      iref      avdd       0          witsense_iref

* ---------------------------------------------------------------- trim pins
xcodes     g0 g1 g2 g3 g4 o0 o1 o2 o3 o4 o5 0 witsense_codes gain_code={gain_code} offset_code={offset_code} level={vdd}
xthrottle  t0 t1 t2 t3 z0 z1 z2 z3 z4 z5 z6 z7 ten 0 witsense_throttle_codes
+          thr_code={thr_code} zero_code={zero_code} level={vdd}

* ---------------------------------------------------------------- strap and spiral
* Quiet until 40 ns, then a square di/dt of +-swing mA/ns (twice code 8's assert
* level of 10.43 mA/ns rms) in 25 ns half periods, with 0.3 ns edges.
vdidt      didt      0          pwl(0 0 40n 0 40.3n {swing} 65.0n {swing} 65.3n {-swing} 
+                                   90.0n {-swing} 90.3n {swing} 115.0n {swing} 115.3n {-swing} 
+                                   140.0n {-swing} 140.3n {swing} 165.0n {swing} 
+                                   165.3n {-swing} 190.0n {-swing} 190.3n {swing} 
+                                   215.0n {swing} 215.3n {-swing} 240.0n {-swing} 
+                                   240.3n {swing})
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
save v(throttle) v(ready)
tran 0.1n 240n
meas tran assert_at when v(throttle)=0.5 rise=1
let assert_ns = (assert_at - 40n) * 1e9
meas tran ready_low min v(ready) from=0 to=240n
print assert_ns
.endc

.end
