Witsense model_ota: open-loop OTA response, feedback factor and DAC step for the model

* ============================================================================
* model_ota.sp  --  OTA block runs that feed the model
* ============================================================================

.include harness.spice

.param vdd=1.2 vdig=1.2 kcoup=0.67 gain_code=15 offset_code=31 vac=1

* ---------------------------------------------------------------- supplies and reference
vavdd      avdd      0          {vdd}
vvdig      vdig      0          {vdig}
xiref      iref      avdd       0          witsense_iref
xcodes     g0 g1 g2 g3 g4 o0 o1 o2 o3 o4 o5 0 witsense_codes gain_code={gain_code} offset_code={offset_code} level={vdd}

* ---------------------------------------------------------------- quiet strap and spiral
vdidt      didt      0          0
xload      load      0          didt       witsense_load
xcoupler   vdig      load       inp        inn        0          witsense_coupler kcoup={kcoup}

* ---------------------------------------------------------------- blocks, loop open above 1 Hz
* The feedback network drives y and the OTA gates are x. The 1 GH chokes close the
* loop at DC, so the operating point is the closed-loop one, and the 1 F capacitors
* drive x from the AC source. The sources are fixtures of the measurement only.
xbias      iref vbp vbpo vbpcas vbncas vbn vdac avdd 0 witsense_bias
xcore      x_p x_n outp outn outp outn fold_p fold_n vbp vbpo vbpcas vbn vbncas avdd 0 witsense_core
xfbnet     inp inn outp outn y_p y_n
+          sel_0 sel_1 sel_2 sel_3 sel_4 sel_5 sel_6 sel_7 sel_8 sel_9 sel_10 sel_11 sel_12 sel_13 sel_14 sel_15 sel_16 sel_17 sel_18 sel_19 sel_20 sel_21 sel_22 sel_23 sel_24 sel_25 sel_26 sel_27 sel_28 sel_29 sel_30 sel_31  0 witsense_fbnet
xdac       fold_p fold_n vdac dac_0 dac_1 dac_2 dac_3 dac_4 dac_5
+          dac_b_0 dac_b_1 dac_b_2 dac_b_3 dac_b_4 dac_b_5 avdd 0 witsense_offset_dac
xtrim      g0 g1 g2 g3 g4 o0 o1 o2 o3 o4 o5
+          sel_0 sel_1 sel_2 sel_3 sel_4 sel_5 sel_6 sel_7 sel_8 sel_9 sel_10 sel_11 sel_12 sel_13 sel_14 sel_15 sel_16 sel_17 sel_18 sel_19 sel_20 sel_21 sel_22 sel_23 sel_24 sel_25 sel_26 sel_27 sel_28 sel_29 sel_30 sel_31
+          dac_0 dac_1 dac_2 dac_3 dac_4 dac_5
+          dac_b_0 dac_b_1 dac_b_2 dac_b_3 dac_b_4 dac_b_5 avdd 0 witsense_trim

lchoke_p   y_p       x_p        1g
lchoke_n   y_n       x_n        1g
vdrive     drive     0          dc 0 ac {vac}
edrive_p   drive_p   0          drive      0      0.5
edrive_n   drive_n   0          drive      0     -0.5
vmeter_p   drive_p   couple_p   0
vmeter_n   drive_n   couple_n   0
cdrive_p   couple_p  x_p        1
cdrive_n   couple_n  x_n        1

cload_p    outp      0          300f
cload_n    outn      0          300f

.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(x_p)=0.25 v(x_n)=0.25
.options method=gear reltol=1e-4

.control
set num_threads=1
set filetype=binary

* DAC step, two offset codes at gain code 15
* Each op makes a plot of its own, so the offsets are kept in one vector made first.
set numdgt=10
let offsets = vector(3)
alterparam offset_code=16
reset
op
let offsets[0] = v(outp) - v(outn)
alterparam offset_code=47
reset
op
let offsets[1] = v(outp) - v(outn)
alterparam offset_code=31
reset
op
let offsets[2] = v(outp) - v(outn)
let offset_low = offsets[0]
let offset_high = offsets[1]
let offset_mid = offsets[2]
print offset_low offset_high offset_mid

* open loop, feedback factor and input current
ac dec 20 1e4 1e10
let vx = v(x_p) - v(x_n)
let vo = v(outp) - v(outn)
let vy = v(y_p) - v(y_n)
let ix = i(vmeter_p)
wrdata ota_ac.txt vx vo vy ix

* noise of the open loop, referred to the differential input
noise v(outp,outn) vdrive dec 20 1e6 1e8 1
setplot previous
write ota_noise.raw
.endc

.end
