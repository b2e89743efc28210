Witsense throttle_loop: square di/dt into a load that halves its activity on throttle

* ============================================================================
* throttle_loop.sp  --  whole circuit with the throttle closing the loop
* ============================================================================

.include harness.spice
.include ../circuit/witsense.spice

.param vdd=1.2 vdig=1.2 kcoup=0.67 gain_code=15 offset_code=31 thr_code=8 zero_code=128
.param slew=12 ratio=2 start=5n half_period=50n edge=0.3n logic_res=1k logic_cap=1p
.param stop=1.1u max_step=0.25n

* ---------------------------------------------------------------- supplies and reference
vavdd      avdd      0          {vdd}
vvdig      vdig      0          {vdig}
xiref      iref      avdd       0          witsense_iref

* ---------------------------------------------------------------- trim and throttle pins
xcodes     g0 g1 g2 g3 g4 o0 o1 o2 o3 o4 o5 0 witsense_codes gain_code={gain_code} offset_code={offset_code} level={vdd}
xthrottle  t0 t1 t2 t3 z0 z1 z2 z3 z4 z5 z6 z7 ten 0 witsense_throttle_codes
+          thr_code={thr_code} zero_code={zero_code} level={vdd}

* ---------------------------------------------------------------- logic activity
* Full activity is a square di/dt of +-slew mA/ns. The switch chip's logic divides
* it by ratio while throttle is high: a behavioural source reads throttle without
* loading it, and an RC of logic_res x logic_cap gives the logic's own response.
vfull      full      0          pwl(0 0 {start} 0 {start + edge} {slew} {start + half_period} {slew}
+                                   {start + half_period + edge} {-slew} {start + 2*half_period} {-slew}
+                                   {start + 2*half_period + edge} {slew}) r={start + edge}
bsense     sense     0          v = v(throttle) / {vdd}
rlogic     sense     activity   {logic_res}
clogic     activity  0          {logic_cap}
bdidt      didt      0          v = v(full) * (1 - (1 - 1/{ratio}) * v(activity))

* ---------------------------------------------------------------- strap and spiral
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

* The output settles within a few ns of each 0.3 ns reversal of di/dt and the loop
* moves with the 200 ns filter, so a 0.25 ns ceiling is enough: 0.1 ns moved the
* period by 0.01 % and the duty by 0.1 % (schematic, tt).
.tran {max_step/2} {stop} 0 {max_step}

.control
set num_threads=1
save v(xdut.sq_sig) v(xdut.cm_sig) v(throttle) v(ready)
run
let ysig = v(xdut.sq_sig) - v(xdut.cm_sig)
wrdata loop.txt ysig v(throttle) v(ready)
.endc

.end
