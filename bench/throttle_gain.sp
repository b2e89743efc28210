Witsense throttle_gain: throttle amplifier's gain law, bandwidth, headroom and load

* ============================================================================
* throttle_gain.sp  --  throttle amplifier alone with its squarer loads
* ============================================================================

.include harness.spice

.param vdd=1.2 thr_code=0 dm_ac=1 cm_ac=0 swing=0

* ---------------------------------------------------------------- supplies and reference
vavdd      avdd      0          {vdd}
xiref      iref      avdd       0          witsense_iref
xbias      iref vbp vbpo vbpcas vbncas vbn vdac avdd 0 witsense_bias

* ---------------------------------------------------------------- code pins
* Driven from the top level, so alterparam and reset reach them.
vthr0      thr0      0          {vdd*codebit(thr_code, 0)}
vthr1      thr1      0          {vdd*codebit(thr_code, 1)}
vthr2      thr2      0          {vdd*codebit(thr_code, 2)}
vthr3      thr3      0          {vdd*codebit(thr_code, 3)}
ven        en        0          {vdd}

* ---------------------------------------------------------------- outputs at avdd/2 through 20 Ohm
* vdiff is half the difference (swing for the DC runs, dm_ac/2 for AC) and edn
* mirrors it onto the other side, so one source sweeps the difference.
vcm        cm_src    0          dc {vdd/2} ac {cm_ac}
vdiff      src_p     cm_src     dc {swing/2} ac {dm_ac/2}
edn        src_n     cm_src     cm_src     src_p      1
rout_p     src_p     outp       20
rout_n     src_n     outn       20

* ---------------------------------------------------------------- amplifier and its loads
xdut       outp outn amp_p amp_n amp_cm thr0 thr1 thr2 thr3 vbp en avdd 0 witsense_thr_pga
xsq_sig    amp_p     amp_n      amp_cm     vbp        avdd       0          squarer_gates
xsq_rep    amp_cm    amp_cm     amp_cm     vbp        avdd       0          squarer_gates
eamp       amp_d     0          amp_p      amp_n      1

* Stands for the gates of the resized witsense_squarer (6/2 um quad devices) until
* that block is resized. The replica quad's inputs sit at amp_cm, about which its
* fixed level is split.
.subckt squarer_gates in_p in_n in_cm vbp avdd avss
xp_tail    src       vbp        avdd       avdd   sg13_lv_pmos  w=6u l=0.5u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xp_sq_p    avss      in_p       src        src    sg13_lv_pmos  w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xp_sq_n    avss      in_n       src        src    sg13_lv_pmos  w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xp_cm_a    avss      in_cm      src        src    sg13_lv_pmos  w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xp_cm_b    avss      in_cm      src        src    sg13_lv_pmos  w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
.ends squarer_gates

.options method=gear reltol=1e-4

* ---------------------------------------------------------------- measurements
* The gain is read at 1 MHz against 100 mV / (32.0 mV x 1.127^k) from the outputs
* to amp_p - amp_n. Each measure has its own name, so a failed one leaves no old
* value behind and the next line that uses it stops the run.
.control
set num_threads=1
save amp_d src_p outp cm_src

* gain at 1 MHz and -3 dB bandwidth
alterparam thr_code=0
reset
ac dec 40 1meg 3g
meas ac gain_c0 find vm(amp_d) at=1meg
let edge_c0 = gain_c0 / sqrt(2)
meas ac bw_c0 when vm(amp_d)=edge_c0 fall=1
let gain_error_pct_c0 = 100 * abs(gain_c0 * 32.0 * 1.127^0 / 100 - 1)
let bandwidth_mhz_c0 = abs(bw_c0) / 1e6
let gain_error_pct = gain_error_pct_c0
let bandwidth_mhz = bandwidth_mhz_c0
print gain_c0 gain_error_pct_c0 bandwidth_mhz_c0 gain_error_pct bandwidth_mhz

alterparam thr_code=8
reset
ac dec 40 1meg 3g
meas ac gain_c8 find vm(amp_d) at=1meg
let edge_c8 = gain_c8 / sqrt(2)
meas ac bw_c8 when vm(amp_d)=edge_c8 fall=1
let gain_error_pct_c8 = 100 * abs(gain_c8 * 32.0 * 1.127^8 / 100 - 1)
let bandwidth_mhz_c8 = abs(bw_c8) / 1e6
let gain_error_pct = gain_error_pct_c8
let bandwidth_mhz = bandwidth_mhz_c8
print gain_c8 gain_error_pct_c8 bandwidth_mhz_c8 gain_error_pct bandwidth_mhz

alterparam thr_code=15
reset
ac dec 40 1meg 3g
meas ac gain_c15 find vm(amp_d) at=1meg
let edge_c15 = gain_c15 / sqrt(2)
meas ac bw_c15 when vm(amp_d)=edge_c15 fall=1
let gain_error_pct_c15 = 100 * abs(gain_c15 * 32.0 * 1.127^15 / 100 - 1)
let bandwidth_mhz_c15 = abs(bw_c15) / 1e6
let gain_error_pct = gain_error_pct_c15
let bandwidth_mhz = bandwidth_mhz_c15
print gain_c15 gain_error_pct_c15 bandwidth_mhz_c15 gain_error_pct bandwidth_mhz

* load on each output at 100 MHz, C = Im(I / V) / (2 pi f)
alterparam thr_code=0
alterparam dm_ac=1
alterparam cm_ac=0
reset
ac lin 1 100meg 100meg
let load_dm_ff_c0 = abs(1e15 * imag((v(src_p) - v(outp)) / 20 / v(outp)) / (2 * pi * 100e6))
let load_dm_ff = load_dm_ff_c0
print load_dm_ff_c0 load_dm_ff

alterparam thr_code=0
alterparam dm_ac=0
alterparam cm_ac=1
reset
ac lin 1 100meg 100meg
let load_cm_ff_c0 = abs(1e15 * imag((v(src_p) - v(outp)) / 20 / v(outp)) / (2 * pi * 100e6))
let load_cm_ff = load_cm_ff_c0
print load_cm_ff_c0 load_cm_ff

alterparam thr_code=15
alterparam dm_ac=1
alterparam cm_ac=0
reset
ac lin 1 100meg 100meg
let load_dm_ff_c15 = abs(1e15 * imag((v(src_p) - v(outp)) / 20 / v(outp)) / (2 * pi * 100e6))
let load_dm_ff = load_dm_ff_c15
print load_dm_ff_c15 load_dm_ff

alterparam thr_code=15
alterparam dm_ac=0
alterparam cm_ac=1
reset
ac lin 1 100meg 100meg
let load_cm_ff_c15 = abs(1e15 * imag((v(src_p) - v(outp)) / 20 / v(outp)) / (2 * pi * 100e6))
let load_cm_ff = load_cm_ff_c15
print load_cm_ff_c15 load_cm_ff

* law up to code 0's peak at crest 2 and code 15's at crest 1.5
* The line is a least-squares fit over each sweep, and the deviation is read
* against the sweep's largest output.
alterparam dm_ac=1
alterparam cm_ac=0
alterparam thr_code=0
reset
dc vdiff -0.032 0.032 0.002
let x = 2 * v(src_p, cm_src)
let y = v(amp_d)
let slope = (mean(x * y) - mean(x) * mean(y)) / (mean(x * x) - mean(x)^2)
let offset = mean(y) - slope * mean(x)
let law_pct_c0 = 100 * vecmax(abs(y - offset - slope * x)) / vecmax(abs(y))
let law_pct = law_pct_c0
print law_pct_c0 law_pct

alterparam thr_code=15
reset
dc vdiff -0.144 0.144 0.008
let x = 2 * v(src_p, cm_src)
let y = v(amp_d)
let slope = (mean(x * y) - mean(x) * mean(y)) / (mean(x * x) - mean(x)^2)
let offset = mean(y) - slope * mean(x)
let law_pct_c15 = 100 * vecmax(abs(y - offset - slope * x)) / vecmax(abs(y))
let law_pct = law_pct_c15
print law_pct_c15 law_pct

* saturation margin at code 15's peak, both polarities
* Left out: the switches and decoders, which carry no bias current, the limiters
* xn_tcl, xn_edl and xn_eol, which sit in triode below their cap, and the upper
* finger of each stacked source, which works as part of one longer device.
alterparam thr_code=15
alterparam swing=0.288
reset
op
let headroom = vector(25)
let headroom[0] = abs(@n.xdut.xp_t1p.nsg13_lv_pmos[vds]) - abs(@n.xdut.xp_t1p.nsg13_lv_pmos[vdss])
let headroom[1] = abs(@n.xdut.xp_t1n.nsg13_lv_pmos[vds]) - abs(@n.xdut.xp_t1n.nsg13_lv_pmos[vdss])
let headroom[2] = abs(@n.xdut.xp_1p.nsg13_lv_pmos[vds]) - abs(@n.xdut.xp_1p.nsg13_lv_pmos[vdss])
let headroom[3] = abs(@n.xdut.xp_1n.nsg13_lv_pmos[vds]) - abs(@n.xdut.xp_1n.nsg13_lv_pmos[vdss])
let headroom[4] = abs(@n.xdut.xp_t2p.nsg13_lv_pmos[vds]) - abs(@n.xdut.xp_t2p.nsg13_lv_pmos[vdss])
let headroom[5] = abs(@n.xdut.xp_t2n.nsg13_lv_pmos[vds]) - abs(@n.xdut.xp_t2n.nsg13_lv_pmos[vdss])
let headroom[6] = abs(@n.xdut.xp_2p.nsg13_lv_pmos[vds]) - abs(@n.xdut.xp_2p.nsg13_lv_pmos[vdss])
let headroom[7] = abs(@n.xdut.xp_2n.nsg13_lv_pmos[vds]) - abs(@n.xdut.xp_2n.nsg13_lv_pmos[vdss])
let headroom[8] = abs(@n.xdut.xp_tm.nsg13_lv_pmos[vds]) - abs(@n.xdut.xp_tm.nsg13_lv_pmos[vdss])
let headroom[9] = abs(@n.xdut.xp_rt1.nsg13_lv_pmos[vds]) - abs(@n.xdut.xp_rt1.nsg13_lv_pmos[vdss])
let headroom[10] = abs(@n.xdut.xp_rt2.nsg13_lv_pmos[vds]) - abs(@n.xdut.xp_rt2.nsg13_lv_pmos[vdss])
let headroom[11] = abs(@n.xdut.xp_r1.nsg13_lv_pmos[vds]) - abs(@n.xdut.xp_r1.nsg13_lv_pmos[vdss])
let headroom[12] = abs(@n.xdut.xp_r2.nsg13_lv_pmos[vds]) - abs(@n.xdut.xp_r2.nsg13_lv_pmos[vdss])
let headroom[13] = abs(@n.xdut.xp_ia.nsg13_lv_pmos[vds]) - abs(@n.xdut.xp_ia.nsg13_lv_pmos[vdss])
let headroom[14] = abs(@n.xdut.xp_ib1.nsg13_lv_pmos[vds]) - abs(@n.xdut.xp_ib1.nsg13_lv_pmos[vdss])
let headroom[15] = abs(@n.xdut.xp_ib2.nsg13_lv_pmos[vds]) - abs(@n.xdut.xp_ib2.nsg13_lv_pmos[vdss])
let headroom[16] = abs(@n.xdut.xp_et.nsg13_lv_pmos[vds]) - abs(@n.xdut.xp_et.nsg13_lv_pmos[vdss])
let headroom[17] = abs(@n.xdut.xp_ek.nsg13_lv_pmos[vds]) - abs(@n.xdut.xp_ek.nsg13_lv_pmos[vdss])
let headroom[18] = abs(@n.xdut.xp_e1.nsg13_lv_pmos[vds]) - abs(@n.xdut.xp_e1.nsg13_lv_pmos[vdss])
let headroom[19] = abs(@n.xdut.xp_e2.nsg13_lv_pmos[vds]) - abs(@n.xdut.xp_e2.nsg13_lv_pmos[vdss])
let headroom[20] = abs(@n.xdut.xp_il.nsg13_lv_pmos[vds]) - abs(@n.xdut.xp_il.nsg13_lv_pmos[vdss])
let headroom[21] = abs(@n.xdut.xn_ed.nsg13_lv_nmos[vds]) - abs(@n.xdut.xn_ed.nsg13_lv_nmos[vdss])
let headroom[22] = abs(@n.xdut.xn_eo.nsg13_lv_nmos[vds]) - abs(@n.xdut.xn_eo.nsg13_lv_nmos[vdss])
let headroom[23] = abs(@n.xdut.xn_tc.nsg13_lv_nmos[vds]) - abs(@n.xdut.xn_tc.nsg13_lv_nmos[vdss])
let headroom[24] = abs(@n.xdut.xn_il.nsg13_lv_nmos[vds]) - abs(@n.xdut.xn_il.nsg13_lv_nmos[vdss])
let margin_mv_pos = 1e3 * vecmin(headroom)
let margin_mv = margin_mv_pos
print margin_mv_pos margin_mv

alterparam swing=-0.288
reset
op
let headroom = vector(25)
let headroom[0] = abs(@n.xdut.xp_t1p.nsg13_lv_pmos[vds]) - abs(@n.xdut.xp_t1p.nsg13_lv_pmos[vdss])
let headroom[1] = abs(@n.xdut.xp_t1n.nsg13_lv_pmos[vds]) - abs(@n.xdut.xp_t1n.nsg13_lv_pmos[vdss])
let headroom[2] = abs(@n.xdut.xp_1p.nsg13_lv_pmos[vds]) - abs(@n.xdut.xp_1p.nsg13_lv_pmos[vdss])
let headroom[3] = abs(@n.xdut.xp_1n.nsg13_lv_pmos[vds]) - abs(@n.xdut.xp_1n.nsg13_lv_pmos[vdss])
let headroom[4] = abs(@n.xdut.xp_t2p.nsg13_lv_pmos[vds]) - abs(@n.xdut.xp_t2p.nsg13_lv_pmos[vdss])
let headroom[5] = abs(@n.xdut.xp_t2n.nsg13_lv_pmos[vds]) - abs(@n.xdut.xp_t2n.nsg13_lv_pmos[vdss])
let headroom[6] = abs(@n.xdut.xp_2p.nsg13_lv_pmos[vds]) - abs(@n.xdut.xp_2p.nsg13_lv_pmos[vdss])
let headroom[7] = abs(@n.xdut.xp_2n.nsg13_lv_pmos[vds]) - abs(@n.xdut.xp_2n.nsg13_lv_pmos[vdss])
let headroom[8] = abs(@n.xdut.xp_tm.nsg13_lv_pmos[vds]) - abs(@n.xdut.xp_tm.nsg13_lv_pmos[vdss])
let headroom[9] = abs(@n.xdut.xp_rt1.nsg13_lv_pmos[vds]) - abs(@n.xdut.xp_rt1.nsg13_lv_pmos[vdss])
let headroom[10] = abs(@n.xdut.xp_rt2.nsg13_lv_pmos[vds]) - abs(@n.xdut.xp_rt2.nsg13_lv_pmos[vdss])
let headroom[11] = abs(@n.xdut.xp_r1.nsg13_lv_pmos[vds]) - abs(@n.xdut.xp_r1.nsg13_lv_pmos[vdss])
let headroom[12] = abs(@n.xdut.xp_r2.nsg13_lv_pmos[vds]) - abs(@n.xdut.xp_r2.nsg13_lv_pmos[vdss])
let headroom[13] = abs(@n.xdut.xp_ia.nsg13_lv_pmos[vds]) - abs(@n.xdut.xp_ia.nsg13_lv_pmos[vdss])
let headroom[14] = abs(@n.xdut.xp_ib1.nsg13_lv_pmos[vds]) - abs(@n.xdut.xp_ib1.nsg13_lv_pmos[vdss])
let headroom[15] = abs(@n.xdut.xp_ib2.nsg13_lv_pmos[vds]) - abs(@n.xdut.xp_ib2.nsg13_lv_pmos[vdss])
let headroom[16] = abs(@n.xdut.xp_et.nsg13_lv_pmos[vds]) - abs(@n.xdut.xp_et.nsg13_lv_pmos[vdss])
let headroom[17] = abs(@n.xdut.xp_ek.nsg13_lv_pmos[vds]) - abs(@n.xdut.xp_ek.nsg13_lv_pmos[vdss])
let headroom[18] = abs(@n.xdut.xp_e1.nsg13_lv_pmos[vds]) - abs(@n.xdut.xp_e1.nsg13_lv_pmos[vdss])
let headroom[19] = abs(@n.xdut.xp_e2.nsg13_lv_pmos[vds]) - abs(@n.xdut.xp_e2.nsg13_lv_pmos[vdss])
let headroom[20] = abs(@n.xdut.xp_il.nsg13_lv_pmos[vds]) - abs(@n.xdut.xp_il.nsg13_lv_pmos[vdss])
let headroom[21] = abs(@n.xdut.xn_ed.nsg13_lv_nmos[vds]) - abs(@n.xdut.xn_ed.nsg13_lv_nmos[vdss])
let headroom[22] = abs(@n.xdut.xn_eo.nsg13_lv_nmos[vds]) - abs(@n.xdut.xn_eo.nsg13_lv_nmos[vdss])
let headroom[23] = abs(@n.xdut.xn_tc.nsg13_lv_nmos[vds]) - abs(@n.xdut.xn_tc.nsg13_lv_nmos[vdss])
let headroom[24] = abs(@n.xdut.xn_il.nsg13_lv_nmos[vds]) - abs(@n.xdut.xn_il.nsg13_lv_nmos[vdss])
let margin_mv_neg = 1e3 * vecmin(headroom)
let margin_mv = margin_mv_neg
print margin_mv_neg margin_mv
.endc

.end
