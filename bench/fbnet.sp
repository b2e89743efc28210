Witsense fbnet: gain law and code steps over the 32 gain codes

.param vdd=1.2
.param code=0
.include ../circuit/witsense_fbnet.spice

* ---------------------------------------------------------------- sources
* Both ends of each side are held, so the common-mode resistors draw from
* the input sources and stay out of the string current.
vss        avss     0        0
vinp       inp      0        0.2
vinn       inn      0        0.2
voutn      outn     0        0.6
voutp      outp     0        0.6

* ---------------------------------------------------------------- gain code
vsel_0   drive_0   0        {(code == 0) ? vdd : 0}
rsel_0   drive_0   sel_0     1k
vsel_1   drive_1   0        {(code == 1) ? vdd : 0}
rsel_1   drive_1   sel_1     1k
vsel_2   drive_2   0        {(code == 2) ? vdd : 0}
rsel_2   drive_2   sel_2     1k
vsel_3   drive_3   0        {(code == 3) ? vdd : 0}
rsel_3   drive_3   sel_3     1k
vsel_4   drive_4   0        {(code == 4) ? vdd : 0}
rsel_4   drive_4   sel_4     1k
vsel_5   drive_5   0        {(code == 5) ? vdd : 0}
rsel_5   drive_5   sel_5     1k
vsel_6   drive_6   0        {(code == 6) ? vdd : 0}
rsel_6   drive_6   sel_6     1k
vsel_7   drive_7   0        {(code == 7) ? vdd : 0}
rsel_7   drive_7   sel_7     1k
vsel_8   drive_8   0        {(code == 8) ? vdd : 0}
rsel_8   drive_8   sel_8     1k
vsel_9   drive_9   0        {(code == 9) ? vdd : 0}
rsel_9   drive_9   sel_9     1k
vsel_10  drive_10  0        {(code == 10) ? vdd : 0}
rsel_10  drive_10  sel_10    1k
vsel_11  drive_11  0        {(code == 11) ? vdd : 0}
rsel_11  drive_11  sel_11    1k
vsel_12  drive_12  0        {(code == 12) ? vdd : 0}
rsel_12  drive_12  sel_12    1k
vsel_13  drive_13  0        {(code == 13) ? vdd : 0}
rsel_13  drive_13  sel_13    1k
vsel_14  drive_14  0        {(code == 14) ? vdd : 0}
rsel_14  drive_14  sel_14    1k
vsel_15  drive_15  0        {(code == 15) ? vdd : 0}
rsel_15  drive_15  sel_15    1k
vsel_16  drive_16  0        {(code == 16) ? vdd : 0}
rsel_16  drive_16  sel_16    1k
vsel_17  drive_17  0        {(code == 17) ? vdd : 0}
rsel_17  drive_17  sel_17    1k
vsel_18  drive_18  0        {(code == 18) ? vdd : 0}
rsel_18  drive_18  sel_18    1k
vsel_19  drive_19  0        {(code == 19) ? vdd : 0}
rsel_19  drive_19  sel_19    1k
vsel_20  drive_20  0        {(code == 20) ? vdd : 0}
rsel_20  drive_20  sel_20    1k
vsel_21  drive_21  0        {(code == 21) ? vdd : 0}
rsel_21  drive_21  sel_21    1k
vsel_22  drive_22  0        {(code == 22) ? vdd : 0}
rsel_22  drive_22  sel_22    1k
vsel_23  drive_23  0        {(code == 23) ? vdd : 0}
rsel_23  drive_23  sel_23    1k
vsel_24  drive_24  0        {(code == 24) ? vdd : 0}
rsel_24  drive_24  sel_24    1k
vsel_25  drive_25  0        {(code == 25) ? vdd : 0}
rsel_25  drive_25  sel_25    1k
vsel_26  drive_26  0        {(code == 26) ? vdd : 0}
rsel_26  drive_26  sel_26    1k
vsel_27  drive_27  0        {(code == 27) ? vdd : 0}
rsel_27  drive_27  sel_27    1k
vsel_28  drive_28  0        {(code == 28) ? vdd : 0}
rsel_28  drive_28  sel_28    1k
vsel_29  drive_29  0        {(code == 29) ? vdd : 0}
rsel_29  drive_29  sel_29    1k
vsel_30  drive_30  0        {(code == 30) ? vdd : 0}
rsel_30  drive_30  sel_30    1k
vsel_31  drive_31  0        {(code == 31) ? vdd : 0}
rsel_31  drive_31  sel_31    1k

* ---------------------------------------------------------------- cell
xdut inp inn outp outn sum_p sum_n sel_0 sel_1 sel_2 sel_3 sel_4 sel_5 sel_6 sel_7 sel_8 sel_9 sel_10 sel_11 sel_12 sel_13 sel_14 sel_15 sel_16 sel_17 sel_18 sel_19 sel_20 sel_21 sel_22 sel_23 sel_24 sel_25 sel_26 sel_27 sel_28 sel_29 sel_30 sel_31 avss witsense_fbnet

* ---------------------------------------------------------------- spiral half
* R2/2 of the spiral at the run temperature, read by the gain formula.
br2half    r2half   0        v=10*(1+3.9e-3*(temper-27))

* ---------------------------------------------------------------- measures
.control
let gain_p = vector(32)
let gain_n = vector(32)
let failures = 0
let k = 0
while k < 32
  alterparam code = $&k
  reset
  save v(inp) v(inn) v(outp) v(outn) v(sum_p) v(sum_n) v(r2half) voutn#branch voutp#branch
  op
  let current_p = -i(voutn)
  let current_n = -i(voutp)
  if current_p < 20u
    let failures = failures + 1
  end
  if current_n < 20u
    let failures = failures + 1
  end
  if v(sum_p) <= v(inp)
    let failures = failures + 1
  end
  if v(sum_n) <= v(inn)
    let failures = failures + 1
  end
  let gain_p[k] = (v(outn) - v(sum_p)) / (v(sum_p) - v(inp) + current_p * v(r2half))
  let gain_n[k] = (v(outp) - v(sum_n)) / (v(sum_n) - v(inn) + current_n * v(r2half))
  let k = k + 1
end

* A failed operating point leaves the previous plot in place, so a gain that
* does not rise from one code to the next is counted as a failure.
let law_error_pct = 0
let step_max_pct = 0
let k = 0
while k < 32
  let law = 3.5 * exp(k / 31 * ln(5.8 / 3.5))
  let error = 100 * abs(gain_p[k] / law - 1)
  if error > law_error_pct
    let law_error_pct = error
  end
  let error = 100 * abs(gain_n[k] / law - 1)
  if error > law_error_pct
    let law_error_pct = error
  end
  if k > 0
    let step = 100 * (gain_p[k] / gain_p[k - 1] - 1)
    if step <= 0
      let failures = failures + 1
    end
    if step > step_max_pct
      let step_max_pct = step
    end
    let step = 100 * (gain_n[k] / gain_n[k - 1] - 1)
    if step <= 0
      let failures = failures + 1
    end
    if step > step_max_pct
      let step_max_pct = step
    end
  end
  let k = k + 1
end

* Any failed check voids both figures.
if failures > 0
  let law_error_pct = 100
  let step_max_pct = 100
end
let gain_code15 = (gain_p[15] + gain_n[15]) / 2
let gain_code0 = (gain_p[0] + gain_n[0]) / 2
let gain_code31 = (gain_p[31] + gain_n[31]) / 2
let measure_failures = failures
print gain_p gain_n
print law_error_pct
print step_max_pct
print gain_code0
print gain_code15
print gain_code31
print measure_failures
.endc

.end
