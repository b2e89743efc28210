Witsense throttle_startup: throttle enabled from power-up, and the reference missing

* ============================================================================
* throttle_startup.sp  --  throttle and ready from a supply ramp
* ============================================================================

.include harness.spice
.include ../circuit/witsense.spice

.param vdd=1.2 vdig=1.2 kcoup=0.67 gain_code=15 offset_code=31
.param ramp=1u iref_on=1 swing=29.5 thr_code=8 zero_code=128

* ---------------------------------------------------------------- supplies and reference
* The reference is a local source here, so that a run can leave it out.
vavdd      avdd      0          pwl(0 0 {ramp} {vdd})
vvdig      vdig      0          {vdig}
isrc       avdd      iref       pwl(0 0 1n 0 0.1u {10u*iref_on})
rsrc       iref      0          1meg
csrc       iref      0          1p

* ---------------------------------------------------------------- trim pins
xcodes     g0 g1 g2 g3 g4 o0 o1 o2 o3 o4 o5 0 witsense_codes gain_code={gain_code} offset_code={offset_code} level={vdd}
xthrottle  t0 t1 t2 t3 z0 z1 z2 z3 z4 z5 z6 z7 ten 0 witsense_throttle_codes
+          thr_code={thr_code} zero_code={zero_code} level={vdd}

* ---------------------------------------------------------------- strap and spiral
* A sine di/dt of swing mA/ns peak from the start, twice code 8's assert level of
* 10.43 mA/ns rms. Its smooth edges let the run take 1 ns steps.
vdidt      didt      0          sin(0 {swing} 20meg)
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
save v(throttle) v(ready) v(avdd)
tran 1n 7u uic
meas tran ready_at when v(ready)=0.5 rise=1
meas tran assert_at when v(throttle)=0.5 rise=1
let startup_assert_ns = (assert_at - ready_at) * 1e9
print startup_assert_ns
alterparam iref_on=0
alterparam swing=0
reset
tran 5n 4u uic
meas tran missing_throttle_v max v(throttle) from=1.5u to=4u
meas tran missing_ready_v max v(ready) from=1.5u to=4u
print missing_throttle_v missing_ready_v
.endc

.end
