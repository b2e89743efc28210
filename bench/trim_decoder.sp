Witsense trim logic: gain tap decoder and offset DAC drivers at every gain code

* ============================================================================
* trim_decoder.sp  --  synthesised trim logic, decode check
* ============================================================================

.param vdd=1.2
.param step=2n edge=100p steps=32
.csparam vdd={vdd}
.csparam step={step}
.csparam edge={edge}
.csparam steps={steps}
.options noinit

* The kit's MOS models come from the run's header.
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../build/witsense_trim.spice

* ---------------------------------------------------------------- supplies
vdd        avdd  0     {vdd}
vss        avss  0     0

* ---------------------------------------------------------------- device under test
xdut
+ gain_code_0 gain_code_1 gain_code_2 gain_code_3 gain_code_4
+ offset_code_0 offset_code_1 offset_code_2 offset_code_3 offset_code_4 offset_code_5
+ sel_0 sel_1 sel_2 sel_3 sel_4 sel_5 sel_6 sel_7
+ sel_8 sel_9 sel_10 sel_11 sel_12 sel_13 sel_14 sel_15
+ sel_16 sel_17 sel_18 sel_19 sel_20 sel_21 sel_22 sel_23
+ sel_24 sel_25 sel_26 sel_27 sel_28 sel_29 sel_30 sel_31
+ dac_0 dac_1 dac_2 dac_3 dac_4 dac_5
+ dac_b_0 dac_b_1 dac_b_2 dac_b_3 dac_b_4 dac_b_5
+ avdd avss
+ witsense_trim

* ---------------------------------------------------------------- gain code, counting 0 to 31
vgain0    gain_src_0     avss  pwl(0 0  {edge} 0  {1*step} 0  {1*step+edge} {vdd}
+                                  {2*step} {vdd}  {2*step+edge} 0) r={edge}
vgain1    gain_src_1     avss  pwl(0 0  {edge} 0  {2*step} 0  {2*step+edge} {vdd}
+                                  {4*step} {vdd}  {4*step+edge} 0) r={edge}
vgain2    gain_src_2     avss  pwl(0 0  {edge} 0  {4*step} 0  {4*step+edge} {vdd}
+                                  {8*step} {vdd}  {8*step+edge} 0) r={edge}
vgain3    gain_src_3     avss  pwl(0 0  {edge} 0  {8*step} 0  {8*step+edge} {vdd}
+                                  {16*step} {vdd}  {16*step+edge} 0) r={edge}
vgain4    gain_src_4     avss  pwl(0 0  {edge} 0  {16*step} 0  {16*step+edge} {vdd}
+                                  {32*step} {vdd}  {32*step+edge} 0) r={edge}

* ---------------------------------------------------------------- offset code, 0 31 32 63 5 10 20 40 repeated
voffset0  offset_src_0   avss  pwl(0 0  {edge} 0  {1*step} 0  {1*step+edge} {vdd}
+                                  {2*step} {vdd}  {2*step+edge} 0  {3*step} 0  {3*step+edge} {vdd}
+                                  {5*step} {vdd}  {5*step+edge} 0  {8*step+edge} 0) r={edge}
voffset1  offset_src_1   avss  pwl(0 0  {edge} 0  {1*step} 0  {1*step+edge} {vdd}
+                                  {2*step} {vdd}  {2*step+edge} 0  {3*step} 0  {3*step+edge} {vdd}
+                                  {4*step} {vdd}  {4*step+edge} 0  {5*step} 0  {5*step+edge} {vdd}
+                                  {6*step} {vdd}  {6*step+edge} 0  {8*step+edge} 0) r={edge}
voffset2  offset_src_2   avss  pwl(0 0  {edge} 0  {1*step} 0  {1*step+edge} {vdd}
+                                  {2*step} {vdd}  {2*step+edge} 0  {3*step} 0  {3*step+edge} {vdd}
+                                  {5*step} {vdd}  {5*step+edge} 0  {6*step} 0  {6*step+edge} {vdd}
+                                  {7*step} {vdd}  {7*step+edge} 0  {8*step+edge} 0) r={edge}
voffset3  offset_src_3   avss  pwl(0 0  {edge} 0  {1*step} 0  {1*step+edge} {vdd}
+                                  {2*step} {vdd}  {2*step+edge} 0  {3*step} 0  {3*step+edge} {vdd}
+                                  {4*step} {vdd}  {4*step+edge} 0  {5*step} 0  {5*step+edge} {vdd}
+                                  {6*step} {vdd}  {6*step+edge} 0  {7*step} 0  {7*step+edge} {vdd}
+                                  {8*step} {vdd}  {8*step+edge} 0) r={edge}
voffset4  offset_src_4   avss  pwl(0 0  {edge} 0  {1*step} 0  {1*step+edge} {vdd}
+                                  {2*step} {vdd}  {2*step+edge} 0  {3*step} 0  {3*step+edge} {vdd}
+                                  {4*step} {vdd}  {4*step+edge} 0  {6*step} 0  {6*step+edge} {vdd}
+                                  {7*step} {vdd}  {7*step+edge} 0  {8*step+edge} 0) r={edge}
voffset5  offset_src_5   avss  pwl(0 0  {edge} 0  {2*step} 0  {2*step+edge} {vdd}
+                                  {4*step} {vdd}  {4*step+edge} 0  {7*step} 0  {7*step+edge} {vdd}
+                                  {8*step} {vdd}  {8*step+edge} 0) r={edge}

* ---------------------------------------------------------------- pin source impedance
rgain0     gain_src_0     gain_code_0    1k
rgain1     gain_src_1     gain_code_1    1k
rgain2     gain_src_2     gain_code_2    1k
rgain3     gain_src_3     gain_code_3    1k
rgain4     gain_src_4     gain_code_4    1k
roffset0   offset_src_0   offset_code_0  1k
roffset1   offset_src_1   offset_code_1  1k
roffset2   offset_src_2   offset_code_2  1k
roffset3   offset_src_3   offset_code_3  1k
roffset4   offset_src_4   offset_code_4  1k
roffset5   offset_src_5   offset_code_5  1k

* ---------------------------------------------------------------- steering gate loads
csel0      sel_0          avss  10f
csel1      sel_1          avss  10f
csel2      sel_2          avss  10f
csel3      sel_3          avss  10f
csel4      sel_4          avss  10f
csel5      sel_5          avss  10f
csel6      sel_6          avss  10f
csel7      sel_7          avss  10f
csel8      sel_8          avss  10f
csel9      sel_9          avss  10f
csel10     sel_10         avss  10f
csel11     sel_11         avss  10f
csel12     sel_12         avss  10f
csel13     sel_13         avss  10f
csel14     sel_14         avss  10f
csel15     sel_15         avss  10f
csel16     sel_16         avss  10f
csel17     sel_17         avss  10f
csel18     sel_18         avss  10f
csel19     sel_19         avss  10f
csel20     sel_20         avss  10f
csel21     sel_21         avss  10f
csel22     sel_22         avss  10f
csel23     sel_23         avss  10f
csel24     sel_24         avss  10f
csel25     sel_25         avss  10f
csel26     sel_26         avss  10f
csel27     sel_27         avss  10f
csel28     sel_28         avss  10f
csel29     sel_29         avss  10f
csel30     sel_30         avss  10f
csel31     sel_31         avss  10f
cdac0      dac_0          avss  10f
cdac1      dac_1          avss  10f
cdac2      dac_2          avss  10f
cdac3      dac_3          avss  10f
cdac4      dac_4          avss  10f
cdac5      dac_5          avss  10f
cdacb0     dac_b_0        avss  10f
cdacb1     dac_b_1        avss  10f
cdacb2     dac_b_2        avss  10f
cdacb3     dac_b_3        avss  10f
cdacb4     dac_b_4        avss  10f
cdacb5     dac_b_5        avss  10f

* ---------------------------------------------------------------- decode check
* Each output is sampled one edge before the next code arrives. An output
* more than 10% of vdd away from its rail counts as one decode error.
.control
save gain_code_0 gain_code_1 gain_code_2 gain_code_3 gain_code_4
save offset_code_0 offset_code_1 offset_code_2 offset_code_3 offset_code_4 offset_code_5
save sel_0 sel_1 sel_2 sel_3 sel_4 sel_5 sel_6 sel_7 sel_8 sel_9 sel_10 sel_11 sel_12 sel_13 sel_14 sel_15
save sel_16 sel_17 sel_18 sel_19 sel_20 sel_21 sel_22 sel_23 sel_24 sel_25 sel_26 sel_27 sel_28 sel_29 sel_30 sel_31
save dac_0 dac_1 dac_2 dac_3 dac_4 dac_5 dac_b_0 dac_b_1 dac_b_2 dac_b_3 dac_b_4 dac_b_5
let stop = steps*step
tran 50p $&stop
linearize

let errors = 0
let k = 0
while k lt steps
  let index = floor(((k + 1)*step - edge - time[0])/(time[1] - time[0]) + 0.5)
  let wrong = 0

  * applied codes
  let gain = 0
  let weight = 1
  let j = 0
  while j lt 5
    let gain = gain + weight*(v(gain_code_$&j)[index] gt vdd/2)
    let weight = 2*weight
    let j = j + 1
  end
  let offset = 0
  let weight = 1
  let j = 0
  while j lt 6
    let offset = offset + weight*(v(offset_code_$&j)[index] gt vdd/2)
    let weight = 2*weight
    let j = j + 1
  end

  * tap selects
  * An if condition loses its spaces, so 'j eq gain' would read as one vector
  * name. Every test is therefore made with let first.
  let j = 0
  while j lt 32
    let miss = abs(v(sel_$&j)[index] - vdd*(j eq gain)) gt 0.1*vdd
    if miss
      echo wrong: sel_$&j at step $&k
      let wrong = wrong + 1
    end
    let j = j + 1
  end

  * DAC bits
  let j = 0
  while j lt 6
    let bit = v(offset_code_$&j)[index] gt vdd/2
    let miss = abs(v(dac_$&j)[index] - vdd*bit) gt 0.1*vdd
    if miss
      echo wrong: dac_$&j at step $&k
      let wrong = wrong + 1
    end
    let miss = abs(v(dac_b_$&j)[index] - vdd*(1 - bit)) gt 0.1*vdd
    if miss
      echo wrong: dac_b_$&j at step $&k
      let wrong = wrong + 1
    end
    let j = j + 1
  end

  echo step $&k gain $&gain offset $&offset wrong $&wrong
  let errors = errors + wrong
  let k = k + 1
end

let decode_errors = errors
print decode_errors
.endc

.end
