Witsense psrr: analog supply ripple against differential voltage at the spiral terminals

* ============================================================================
* psrr.sp  --  analog-supply rejection at 10 MHz
* ============================================================================

.include harness.spice
.include ../circuit/witsense.spice

.param vdd=1.2 vdig=1.2 gain_code=15 offset_code=31 dm_ac=1 supply_ac=0

* ---------------------------------------------------------------- supplies and reference
vavdd      avdd      0          {vdd} ac {supply_ac}
vvdig      vdig      0          {vdig}
xiref      iref      avdd       0          witsense_iref

* ---------------------------------------------------------------- trim pins
xcodes     g0 g1 g2 g3 g4 o0 o1 o2 o3 o4 o5 0 witsense_codes gain_code={gain_code} offset_code={offset_code} level={vdd}
xthrottle  t0 t1 t2 t3 z0 z1 z2 z3 z4 z5 z6 z7 ten 0 witsense_throttle_codes level={vdd}

* ---------------------------------------------------------------- spiral terminals
* Each terminal is driven through half the spiral resistance. The 1 F capacitor holds
* the drive's centre at AC ground and lets the macro set its own input common mode.
ccm        centre    0          1
vdm_p      drive_p   centre     dc 0 ac {dm_ac/2}
vdm_n      drive_n   centre     dc 0 ac {-dm_ac/2}
rspiral_p  drive_p   inp        10
rspiral_n  drive_n   inn        10

* ---------------------------------------------------------------- macro and loads
xdut       avdd 0 iref inp inn outp outn g0 g1 g2 g3 g4 o0 o1 o2 o3 o4 o5
+          t0 t1 t2 t3 z0 z1 z2 z3 z4 z5 z6 z7 ten throttle ready witsense
cload_p    outp      0          300f
cload_n    outn      0          300f
cthrottle  throttle  0          20f

.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(xdut.sum_p)=0.25 v(xdut.sum_n)=0.25
* rshunt (1 TOhm from each node, 1 pA at most) lets the operating point settle where
* the throttle's comparator sits near its trip point, as on some mismatch samples.
.options method=gear reltol=1e-4 rshunt=1e12

.control
set num_threads=1
save v(outp) v(outn)
op
ac dec 20 1e6 1e8
let vd = v(outp) - v(outn)
wrdata differential.txt vd
alterparam dm_ac=0
alterparam supply_ac=1
reset
ac dec 20 1e6 1e8
let vd = v(outp) - v(outn)
wrdata supply.txt vd
.endc

.end
