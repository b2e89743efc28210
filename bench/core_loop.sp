Witsense core_loop: differential loop gain of the drawn core alone by double injection

* ============================================================================
* core_loop.sp  --  differential loop of the core at gain code 0
* ============================================================================

.include harness.spice
.include ../circuit/witsense_bias.spice

.param vdd=1.2 vac=1 iac=0

* ---------------------------------------------------------------- supplies and bias
vavdd      avdd      0          {vdd}
xiref      iref      avdd       0          witsense_iref
xbias      iref vbp vbpo vbpcas vbncas vbn vdac avdd 0 witsense_bias

* ---------------------------------------------------------------- core, broken at its inputs
xcore      x_p x_n outp outn outp outn fold_p fold_n vbp vbpo vbpcas vbn vbncas avdd 0 witsense_core

* ---------------------------------------------------------------- feedback at gain code 0
* The feedback network at code 0, from its generator: Rin 1252.5 ohm, R2/2 10.6 ohm and
* R_below 645.8 ohm on the input side (1908.9 ohm), R_above 6681.1 ohm, and the 65 fF
* lead capacitor. Each rppd is w 1 um with l from the generator's unit law. mid is the
* differential ground of the spiral, held at the input common mode by the two
* common-mode resistors in parallel.
*          a         b          bulk   model  size
xr_in_p    mid       y_p        0      rppd   w=1u  l=7.157u   b=0
xr_in_n    mid       y_n        0      rppd   w=1u  l=7.157u   b=0
xr_fb_p    y_p       outn       0      rppd   w=1u  l=25.732u  b=0
xr_fb_n    y_n       outp       0      rppd   w=1u  l=25.732u  b=0
xr_cm      mid       0          0      rppd   w=1u  l=5.92u    b=0
xc_lead_p  outn      y_p        cap_cmim  w=6.6u   l=6.6u
xc_lead_n  outp      y_n        cap_cmim  w=6.6u   l=6.6u

* ---------------------------------------------------------------- injection
* The network drives y, the core's gates are x. vinj is the voltage injection,
* iinj the current injection, each run with the other at zero.
vinj_p     m_p       y_p        dc 0 ac {vac}
vinj_n     m_n       y_n        dc 0 ac {-vac}
vmeter_p   m_p       x_p        0
vmeter_n   m_n       x_n        0
iinj_p     0         m_p        dc 0 ac {iac}
iinj_n     0         m_n        dc 0 ac {-iac}

cload_p    outp      0          300f
cload_n    outn      0          300f

.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(x_p)=0.28 v(x_n)=0.28

.save v(outp) v(outn) v(x_p) v(x_n) v(y_p) v(y_n)
.save i(vmeter_p) i(vmeter_n) i(vinj_p) i(vinj_n)

.control
set num_threads=1
op
print v(outp) v(outn) v(x_p) v(x_n)
ac dec 20 1e4 1e10
let vx = v(x_p) - v(x_n)
let vy = v(y_p) - v(y_n)
wrdata loop_v0.txt vx vy
alterparam vac=0
alterparam iac=1
reset
ac dec 20 1e4 1e10
let ix = i(vmeter_p) - i(vmeter_n)
let iy = i(vinj_p) - i(vinj_n)
wrdata loop_i0.txt ix iy
.endc

.end
