Witsense startup: supply ramp, late reference and released output presets

* ============================================================================
* startup.sp  --  start-up from a ramp and from both latched presets
* ============================================================================

.include harness.spice
.include ../circuit/witsense.spice

.param vdd=1.2 vdig=1.2 kcoup=0.67 gain_code=15 offset_code=31
.param ramp=2u iref_delay=0 release=0.5u hold_high=0 hold_low=0

* ---------------------------------------------------------------- supplies and reference
* The reference is a local source here, so that it can arrive after the supply. Its
* rise starts 1 ns after iref_delay, which keeps the PWL time points increasing when
* iref_delay is 0.
vavdd      avdd      0          pwl(0 0 {ramp} {vdd})
vvdig      vdig      0          {vdig}
isrc       avdd      iref       pwl(0 0 {iref_delay + 1n} 0 {iref_delay + 0.1u} 10u)
rsrc       iref      0          1meg
csrc       iref      0          1p

* ---------------------------------------------------------------- trim pins
xcodes     g0 g1 g2 g3 g4 o0 o1 o2 o3 o4 o5 0 witsense_codes gain_code={gain_code} offset_code={offset_code} level={vdd}
xthrottle  t0 t1 t2 t3 z0 z1 z2 z3 z4 z5 z6 z7 ten 0 witsense_throttle_codes level={vdd}

* ---------------------------------------------------------------- quiet strap and spiral
vdidt      didt      0          0
xload      load      0          didt       witsense_load
xcoupler   vdig      load       inp        inn        0          witsense_coupler kcoup={kcoup}

* ---------------------------------------------------------------- macro and loads
xdut       avdd 0 iref inp inn outp outn g0 g1 g2 g3 g4 o0 o1 o2 o3 o4 o5
+          t0 t1 t2 t3 z0 z1 z2 z3 z4 z5 z6 z7 ten throttle ready witsense
cload_p    outp      0          300f
cload_n    outn      0          300f
cthrottle  throttle  0          20f

* ---------------------------------------------------------------- output presets
* The switches hold both outputs at avdd or at avss until the release time. They stay
* open in the ramp runs.
vhigh      hold_h    0          pwl(0 {hold_high} {release} {hold_high} {release + 1n} 0)
vlow       hold_l    0          pwl(0 {hold_low} {release} {hold_low} {release + 1n} 0)
shigh_p    outp      avdd       hold_h     0          sw_hold
shigh_n    outn      avdd       hold_h     0          sw_hold
slow_p     outp      0          hold_l     0          sw_hold
slow_n     outn      0          hold_l     0          sw_hold
.model sw_hold sw vt=0.5 vh=0.1 ron=100 roff=1e12

* rshunt (1 TOhm from each node, 1 pA at most) lets the operating point settle where
* the throttle's comparator sits near its trip point, as on some mismatch samples.
.options method=gear reltol=1e-4 rshunt=1e12

.control
set num_threads=1
save v(outp) v(outn) v(avdd)
tran 2n 12u uic
let cm = (v(outp) + v(outn))/2
wrdata startup_ramp.txt cm v(avdd)
alterparam iref_delay=4u
reset
tran 2n 12u uic
let cm = (v(outp) + v(outn))/2
wrdata startup_late_iref.txt cm v(avdd)
alterparam iref_delay=0
alterparam ramp=1n
alterparam hold_high=1
reset
tran 2n 4u uic
let cm = (v(outp) + v(outn))/2
wrdata startup_high.txt cm v(avdd)
alterparam hold_high=0
alterparam hold_low=1
reset
tran 2n 4u uic
let cm = (v(outp) + v(outn))/2
wrdata startup_low.txt cm v(avdd)
.endc

.end
