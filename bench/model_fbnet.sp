Witsense model_fbnet: section resistances of the feedback network at every gain code

* ============================================================================
* model_fbnet.sp  --  feedback network resistances for the model
* ============================================================================

.param vdd=1.2 code=0

* ---------------------------------------------------------------- sources
* Both ends of each side are held, as in the fbnet bench, and the input sources
* also feed the common-mode resistors.
vss        avss     0        0
vinp       inp      0        0.2
vinn       inn      0        0.2
voutn      outn     0        0.6
voutp      outp     0        0.6

* ---------------------------------------------------------------- gain code
vsel_0   drive_0   0        {(code == 0) ? vdd : 0}
rsel_0   drive_0   sel_0    1k
vsel_1   drive_1   0        {(code == 1) ? vdd : 0}
rsel_1   drive_1   sel_1    1k
vsel_2   drive_2   0        {(code == 2) ? vdd : 0}
rsel_2   drive_2   sel_2    1k
vsel_3   drive_3   0        {(code == 3) ? vdd : 0}
rsel_3   drive_3   sel_3    1k
vsel_4   drive_4   0        {(code == 4) ? vdd : 0}
rsel_4   drive_4   sel_4    1k
vsel_5   drive_5   0        {(code == 5) ? vdd : 0}
rsel_5   drive_5   sel_5    1k
vsel_6   drive_6   0        {(code == 6) ? vdd : 0}
rsel_6   drive_6   sel_6    1k
vsel_7   drive_7   0        {(code == 7) ? vdd : 0}
rsel_7   drive_7   sel_7    1k
vsel_8   drive_8   0        {(code == 8) ? vdd : 0}
rsel_8   drive_8   sel_8    1k
vsel_9   drive_9   0        {(code == 9) ? vdd : 0}
rsel_9   drive_9   sel_9    1k
vsel_10  drive_10  0        {(code == 10) ? vdd : 0}
rsel_10  drive_10  sel_10   1k
vsel_11  drive_11  0        {(code == 11) ? vdd : 0}
rsel_11  drive_11  sel_11   1k
vsel_12  drive_12  0        {(code == 12) ? vdd : 0}
rsel_12  drive_12  sel_12   1k
vsel_13  drive_13  0        {(code == 13) ? vdd : 0}
rsel_13  drive_13  sel_13   1k
vsel_14  drive_14  0        {(code == 14) ? vdd : 0}
rsel_14  drive_14  sel_14   1k
vsel_15  drive_15  0        {(code == 15) ? vdd : 0}
rsel_15  drive_15  sel_15   1k
vsel_16  drive_16  0        {(code == 16) ? vdd : 0}
rsel_16  drive_16  sel_16   1k
vsel_17  drive_17  0        {(code == 17) ? vdd : 0}
rsel_17  drive_17  sel_17   1k
vsel_18  drive_18  0        {(code == 18) ? vdd : 0}
rsel_18  drive_18  sel_18   1k
vsel_19  drive_19  0        {(code == 19) ? vdd : 0}
rsel_19  drive_19  sel_19   1k
vsel_20  drive_20  0        {(code == 20) ? vdd : 0}
rsel_20  drive_20  sel_20   1k
vsel_21  drive_21  0        {(code == 21) ? vdd : 0}
rsel_21  drive_21  sel_21   1k
vsel_22  drive_22  0        {(code == 22) ? vdd : 0}
rsel_22  drive_22  sel_22   1k
vsel_23  drive_23  0        {(code == 23) ? vdd : 0}
rsel_23  drive_23  sel_23   1k
vsel_24  drive_24  0        {(code == 24) ? vdd : 0}
rsel_24  drive_24  sel_24   1k
vsel_25  drive_25  0        {(code == 25) ? vdd : 0}
rsel_25  drive_25  sel_25   1k
vsel_26  drive_26  0        {(code == 26) ? vdd : 0}
rsel_26  drive_26  sel_26   1k
vsel_27  drive_27  0        {(code == 27) ? vdd : 0}
rsel_27  drive_27  sel_27   1k
vsel_28  drive_28  0        {(code == 28) ? vdd : 0}
rsel_28  drive_28  sel_28   1k
vsel_29  drive_29  0        {(code == 29) ? vdd : 0}
rsel_29  drive_29  sel_29   1k
vsel_30  drive_30  0        {(code == 30) ? vdd : 0}
rsel_30  drive_30  sel_30   1k
vsel_31  drive_31  0        {(code == 31) ? vdd : 0}
rsel_31  drive_31  sel_31   1k

* ---------------------------------------------------------------- cell
xdut inp inn outp outn sum_p sum_n sel_0 sel_1 sel_2 sel_3 sel_4 sel_5 sel_6 sel_7 sel_8 sel_9 sel_10 sel_11 sel_12 sel_13 sel_14 sel_15 sel_16 sel_17 sel_18 sel_19 sel_20 sel_21 sel_22 sel_23 sel_24 sel_25 sel_26 sel_27 sel_28 sel_29 sel_30 sel_31 avss witsense_fbnet

* ---------------------------------------------------------------- measures
* Each code prints its sections in order, and the model reads them in that order.
.control
set num_threads=1
set numdgt=10
let k = 0
while k < 32
  alterparam code = $&k
  reset
  save v(inp) v(inn) v(outp) v(outn) v(sum_p) v(sum_n) vinp#branch vinn#branch voutn#branch voutp#branch
  op
  let string_p = -i(voutn)
  let string_n = -i(voutp)
  let above_p = (v(outn) - v(sum_p)) / string_p
  let above_n = (v(outp) - v(sum_n)) / string_n
  let below_p = (v(sum_p) - v(inp)) / string_p
  let below_n = (v(sum_n) - v(inn)) / string_n
  let common_p = v(inp) / (string_p - i(vinp))
  let common_n = v(inn) / (string_n - i(vinn))
  print k above_p above_n below_p below_n common_p common_n
  let k = k + 1
end
.endc

.end
