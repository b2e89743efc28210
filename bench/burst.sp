Witsense burst: raised-cosine strap current bursts, whole circuit

* ============================================================================
* burst.sp  --  whole-circuit transient of strap current bursts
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

* ---------------------------------------------------------------- strap and spiral
* Three raised-cosine bursts of load current: 63.7 mA over 20 ns, 47.7 mA over
* 10 ns and 38.2 mA over 6 ns, so di/dt peaks at 10, 15 and 20 mA/ns and has no
* step anywhere. The last one reaches past the 100 MHz band.
bdidt      didt      0          v = 10 * sin(2 * pi * (time - 10n) / 20n) * (time > 10n) * (time < 30n)
+                                  + 15 * sin(2 * pi * (time - 40n) / 10n) * (time > 40n) * (time < 50n)
+                                  + 20 * sin(2 * pi * (time - 60n) / 6n) * (time > 60n) * (time < 66n)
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
tran 20p 76n
let vd = v(outp) - v(outn)
wrdata wave.txt vd
.endc

.end
