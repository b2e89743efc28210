* ============================================================================
* witsense_comparator.spice  --  throttle filter, comparator, ready and gating
* ============================================================================

.subckt witsense_comparator sq_sig cm_sig sq_rep cm_rep tap_a tap_b cm vbt
+ throttle_en throttle ready comp en en_b avdd avss

* ---------------------------------------------------------------- enable
xn_enb     en_b      throttle_en avss    avss   sg13_lv_nmos  w=0.5u   l=0.13u ng=1   as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp_enb     en_b      throttle_en avdd    avdd   sg13_lv_pmos  w=1u     l=0.13u ng=1   as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn_en      en        en_b      avss      avss   sg13_lv_nmos  w=0.5u   l=0.13u ng=1   as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp_en      en        en_b      avdd      avdd   sg13_lv_pmos  w=1u     l=0.13u ng=1   as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---------------------------------------------------------------- squarer loads and filter
* sq 0.25 V with the rail quiet. Every load is the same 48.75 + 1.25 kOhm pair, so the
* four match. The cmim across the signal pair (through the filter switch below) gives
* 2 R C = 200 ns for the difference, and the common mode, which carries no signal,
* needs no precharge.
* The replica pair has no capacitor, so a tap change acts within a few ns.
xr_sig_a   sq_sig    sig_a     avss   rppd w=0.5u l=95.73u b=0          ; 48.75 kOhm
xr_sig_at  sig_a     avss      avss   rppd w=0.5u l=2.19u b=0           ; 1.25 kOhm
xr_sig_b   cm_sig    sig_b     avss   rppd w=0.5u l=95.73u b=0
xr_sig_bt  sig_b     avss      avss   rppd w=0.5u l=2.19u b=0
xr_rep_a   sq_rep    tap_a     avss   rppd w=0.5u l=95.73u b=0
xr_rep_at  tap_a     avss      avss   rppd w=0.5u l=2.19u b=0           ; zero trim enters here
xr_rep_b   cm_rep    tap_b     avss   rppd w=0.5u l=95.73u b=0
xr_rep_bt  tap_b     avss      avss   rppd w=0.5u l=2.19u b=0
xc_filter  flt       cm_sig    cap_cmim w=36.6u l=36.6u                 ; 2 pF, 2 x 50 kOhm x 2 pF = 200 ns

* ---------------------------------------------------------------- difference amplifier
* Two PMOS pairs into one mirror compare (sq_sig - cm_sig) with (sq_rep - cm_rep).
* A signal above the threshold starves the x side, so y rises. Each pair sits in
* its own n-well tied to its tail, which keeps it in saturation at 0.25 V inputs.
xp_tail_s  tail_s    vbt       avdd      avdd   sg13_lv_pmos  w=3u     l=0.5u  ng=1   as=1.02p ad=1.02p ps=6.68u pd=6.68u   ; half an iref copy, 5 uA
xp_tail_r  tail_r    vbt       avdd      avdd   sg13_lv_pmos  w=3u     l=0.5u  ng=1   as=1.02p ad=1.02p ps=6.68u pd=6.68u
xp_in_sa   x         sq_sig    tail_s    tail_s sg13_lv_pmos  w=4u     l=1u    ng=2   as=1.06p ad=0.68p ps=7.36u pd=4.68u   ; 2.5 uA, gm/ID 16, offset trimmed with the pedestal
xp_in_sb   y         cm_sig    tail_s    tail_s sg13_lv_pmos  w=4u     l=1u    ng=2   as=1.06p ad=0.68p ps=7.36u pd=4.68u
xp_in_rb   x         cm_rep    tail_r    tail_r sg13_lv_pmos  w=4u     l=1u    ng=2   as=1.06p ad=0.68p ps=7.36u pd=4.68u
xp_in_ra   y         sq_rep    tail_r    tail_r sg13_lv_pmos  w=4u     l=1u    ng=2   as=1.06p ad=0.68p ps=7.36u pd=4.68u
xn_mir_x   x         x         avss      avss   sg13_lv_nmos  w=1u     l=1u    ng=1   as=0.34p ad=0.34p ps=2.68u pd=2.68u     ; 5 uA, gm/ID 10
xn_mir_y   y         x         avss      avss   sg13_lv_nmos  w=1u     l=1u    ng=1   as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---------------------------------------------------------------- gain stage
xn_gain    z         y         avss      avss   sg13_lv_nmos  w=1u     l=1u    ng=1   as=0.34p ad=0.34p ps=2.68u pd=2.68u     ; the mirror's density, so the stage balances with the inputs
xp_gain    z         vbt       avdd      avdd   sg13_lv_pmos  w=3u     l=0.5u  ng=1   as=1.02p ad=1.02p ps=6.68u pd=6.68u     ; 5 uA
xn_comp    comp      z         avss      avss   sg13_lv_nmos  w=0.5u   l=0.13u ng=1   as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp_comp    comp      z         avdd      avdd   sg13_lv_pmos  w=1u     l=0.13u ng=1   as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---------------------------------------------------------------- output stage
* throttle is comp AND ready AND throttle_en. With ready low the NAND's NMOS chain is
* open and its ready PMOS holds the output high, so throttle sits at avss even while
* the comparator floats with iref missing.
xp_nd_c    thr_b     comp      avdd      avdd   sg13_lv_pmos  w=1u     l=0.13u ng=1   as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp_nd_r    thr_b     ready     avdd      avdd   sg13_lv_pmos  w=1u     l=0.13u ng=1   as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp_nd_e    thr_b     en        avdd      avdd   sg13_lv_pmos  w=1u     l=0.13u ng=1   as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn_nd_c    thr_b     comp      nd_1      avss   sg13_lv_nmos  w=1u     l=0.13u ng=1   as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn_nd_r    nd_1      ready     nd_2      avss   sg13_lv_nmos  w=1u     l=0.13u ng=1   as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn_nd_e    nd_2      en        avss      avss   sg13_lv_nmos  w=1u     l=0.13u ng=1   as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn_thr     throttle  thr_b     avss      avss   sg13_lv_nmos  w=1u     l=0.13u ng=1   as=0.34p ad=0.34p ps=2.68u pd=2.68u     ; drives 20 fF in well under 1 ns
xp_thr     throttle  thr_b     avdd      avdd   sg13_lv_pmos  w=2u     l=0.13u ng=1   as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---------------------------------------------------------------- bias detector
* A copy of vbt against a long NMOS that is always on: with iref missing or the path
* off, the copy is gone and bias_ok falls to avss.
xp_bias_ok bias_ok   vbt       avdd      avdd   sg13_lv_pmos  w=1.5u   l=0.5u  ng=1   as=0.51p ad=0.51p ps=3.68u pd=3.68u     ; 2.5 uA
xn_bias_ok bias_ok   avdd      avss      avss   sg13_lv_nmos  w=0.15u  l=20u   ng=1   as=0.051p ad=0.051p ps=0.98u pd=0.98u   ; well under 1 uA at every corner

* ---------------------------------------------------------------- common-mode window
* cm is 0.6 of the output common mode. The window edges are 0.6 of avdd/2 +- 125 mV
* from one rppd string, so they follow avdd and the attenuator's ratio. Mismatch alone
* moves the output common mode by 34 mV rms (20 samples at tt, 68 mV at most), so the
* window is 3.6 sigma wide; a dead bias or CMFB leaves the outputs far outside it.
xr_win_a   avdd      win_hi    avss   rppd w=0.5u l=301.03u b=0         ; 153 kOhm
xr_win_w   win_hi    win_lo    avss   rppd w=0.5u l=58.81u b=0          ; 30 kOhm
xr_win_b   win_lo    win_sw    avss   rppd w=0.5u l=111.98u b=0         ; 57 kOhm
xn_win_sw  win_sw    en        avss      avss   sg13_lv_nmos  w=1u     l=0.13u ng=1   as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp_wt_hi   wt_hi     vbt       avdd      avdd   sg13_lv_pmos  w=1.5u   l=0.5u  ng=1   as=0.51p ad=0.51p ps=3.68u pd=3.68u     ; 2.5 uA
xp_wh_cm   wh_d      cm        wt_hi     wt_hi  sg13_lv_pmos  w=2u     l=0.5u  ng=1   as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp_wh_ref  wh_o      win_hi    wt_hi     wt_hi  sg13_lv_pmos  w=2u     l=0.5u  ng=1   as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn_wh_d    wh_d      wh_d      avss      avss   sg13_lv_nmos  w=1u     l=1u    ng=1   as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn_wh_o    wh_o      wh_d      avss      avss   sg13_lv_nmos  w=1u     l=1u    ng=1   as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn_hi_ok   hi_ok     wh_o      avss      avss   sg13_lv_nmos  w=0.5u   l=0.13u ng=1   as=0.17p ad=0.17p ps=1.68u pd=1.68u     ; high while cm is below win_hi
xp_hi_ok   hi_ok     wh_o      avdd      avdd   sg13_lv_pmos  w=1u     l=0.13u ng=1   as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp_wt_lo   wt_lo     vbt       avdd      avdd   sg13_lv_pmos  w=1.5u   l=0.5u  ng=1   as=0.51p ad=0.51p ps=3.68u pd=3.68u
xp_wl_ref  wl_d      win_lo    wt_lo     wt_lo  sg13_lv_pmos  w=2u     l=0.5u  ng=1   as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp_wl_cm   wl_o      cm        wt_lo     wt_lo  sg13_lv_pmos  w=2u     l=0.5u  ng=1   as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn_wl_d    wl_d      wl_d      avss      avss   sg13_lv_nmos  w=1u     l=1u    ng=1   as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn_wl_o    wl_o      wl_d      avss      avss   sg13_lv_nmos  w=1u     l=1u    ng=1   as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn_lo_ok   lo_ok     wl_o      avss      avss   sg13_lv_nmos  w=0.5u   l=0.13u ng=1   as=0.17p ad=0.17p ps=1.68u pd=1.68u     ; high while cm is above win_lo
xp_lo_ok   lo_ok     wl_o      avdd      avdd   sg13_lv_pmos  w=1u     l=0.13u ng=1   as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---------------------------------------------------------------- settling timer
* One finger of vbt's master into 16 NMOS units, one of which empties 0.52 pF from
* avdd, about 0.7 us. The timer is held full until the bias is present and the
* output common mode lies in its window, so after power-up it counts from the
* moment the sensor has settled. The ladder's master and the zero trim on vbt
* settle some 0.4 us after that at fast, and the filter, parted from the squarer for
* the first 0.15 us (filter switch below), relaxes to its pedestal in the rest.
xp_tm_feed tm_feed   vbt       avdd      avdd   sg13_lv_pmos  w=3u     l=0.5u  ng=1   as=1.02p ad=1.02p ps=6.68u pd=6.68u     ; one finger of vbt's master, 5 uA
xn_tm_dio  tm_feed   tm_feed   avss      avss   sg13_lv_nmos  w=16u    l=1u    ng=16  as=3.06p ad=2.72p ps=24.12u pd=21.44u   ; 16 units of 1/1 um
xn_tm_off  tm_feed   en_b      avss      avss   sg13_lv_nmos  w=0.5u   l=0.13u ng=1   as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn_timer   timer     tm_feed   avss      avss   sg13_lv_nmos  w=1u     l=1u    ng=1   as=0.34p ad=0.34p ps=2.68u pd=2.68u     ; one unit, 0.31 uA
xp_timer   timer     biased    avdd      avdd   sg13_lv_pmos  w=0.5u   l=0.13u ng=1   as=0.17p ad=0.17p ps=1.68u pd=1.68u
xc_timer   timer     avss      cap_cmim w=18.7u l=18.7u                 ; 0.52 pF, 0.15 us of the filter switch and 2.5 filter time constants
xn_settled settled   timer     avss      avss   sg13_lv_nmos  w=0.5u   l=0.13u ng=1   as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp_settled settled   timer     avdd      avdd   sg13_lv_pmos  w=1u     l=0.13u ng=1   as=0.34p ad=0.34p ps=2.68u pd=2.68u
* biased is bias_ok AND hi_ok AND lo_ok
xp_bs_b    biased_b  bias_ok   avdd      avdd   sg13_lv_pmos  w=1u     l=0.13u ng=1   as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp_bs_h    biased_b  hi_ok     avdd      avdd   sg13_lv_pmos  w=1u     l=0.13u ng=1   as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp_bs_l    biased_b  lo_ok     avdd      avdd   sg13_lv_pmos  w=1u     l=0.13u ng=1   as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn_bs_b    biased_b  bias_ok   bs_1      avss   sg13_lv_nmos  w=1u     l=0.13u ng=1   as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn_bs_h    bs_1      hi_ok     bs_2      avss   sg13_lv_nmos  w=1u     l=0.13u ng=1   as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn_bs_l    bs_2      lo_ok     avss      avss   sg13_lv_nmos  w=1u     l=0.13u ng=1   as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn_biased  biased    biased_b  avss      avss   sg13_lv_nmos  w=0.5u   l=0.13u ng=1   as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp_biased  biased    biased_b  avdd      avdd   sg13_lv_pmos  w=1u     l=0.13u ng=1   as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---------------------------------------------------------------- ready
xp_rd_b    ready_b   bias_ok   avdd      avdd   sg13_lv_pmos  w=1u     l=0.13u ng=1   as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp_rd_h    ready_b   hi_ok     avdd      avdd   sg13_lv_pmos  w=1u     l=0.13u ng=1   as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp_rd_l    ready_b   lo_ok     avdd      avdd   sg13_lv_pmos  w=1u     l=0.13u ng=1   as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp_rd_s    ready_b   settled   avdd      avdd   sg13_lv_pmos  w=1u     l=0.13u ng=1   as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn_rd_b    ready_b   bias_ok   rd_1      avss   sg13_lv_nmos  w=1u     l=0.13u ng=1   as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn_rd_h    rd_1      hi_ok     rd_2      avss   sg13_lv_nmos  w=1u     l=0.13u ng=1   as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn_rd_l    rd_2      lo_ok     rd_3      avss   sg13_lv_nmos  w=1u     l=0.13u ng=1   as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn_rd_s    rd_3      settled   avss      avss   sg13_lv_nmos  w=1u     l=0.13u ng=1   as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn_ready   ready     ready_b   avss      avss   sg13_lv_nmos  w=1u     l=0.13u ng=1   as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp_ready   ready     ready_b   avdd      avdd   sg13_lv_pmos  w=2u     l=0.13u ng=1   as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---------------------------------------------------------------- filter switch
* cm reaches the signal squarer through the 2 x 300 kOhm averaging pair and its gates,
* a lag of some 50 ns, while sig_p and sig_n follow the attenuator within a few ns. As
* the path turns on, cm sits above them for some 0.2 us, the squarer's common-mode
* pair starves, and the squarer's outputs part by several mV. A second unit from the
* timer's feed empties 0.1 pF in about 0.15 us, counting from the same moment; until
* then the filter capacitor is parted from sq_sig and held empty, so it keeps none of
* that difference. Then it is switched back and relaxes from zero to the pedestal
* before the settling timer ends. The switches sit in series with the capacitor, which
* carries no current at DC, and nothing else reads their timer, so no operating point
* depends on them. These devices come last so that the mismatch samples of the rest
* are drawn as before.
xn_fser    flt       fsw       sq_sig    avss   sg13_lv_nmos  w=4u     l=0.13u ng=2   as=1.06p ad=0.68p ps=7.36u pd=4.68u     ; about 1.5 kOhm against 50 kOhm, so the filter's floor stays low
xn_fsh     flt       fsw_b     cm_sig    avss   sg13_lv_nmos  w=1u     l=0.13u ng=1   as=0.34p ad=0.34p ps=2.68u pd=2.68u     ; empties 2 pF in some 10 ns
xn_ftimer  ftimer    tm_feed   avss      avss   sg13_lv_nmos  w=1u     l=1u    ng=1   as=0.34p ad=0.34p ps=2.68u pd=2.68u     ; one unit, 0.31 uA
xp_ftimer  ftimer    biased    avdd      avdd   sg13_lv_pmos  w=0.5u   l=0.13u ng=1   as=0.17p ad=0.17p ps=1.68u pd=1.68u
xc_ftimer  ftimer    avss      cap_cmim w=8.18u l=8.18u                 ; 0.1 pF, outlasts the common-mode lag
xn_fsw     fsw       ftimer    avss      avss   sg13_lv_nmos  w=0.5u   l=0.13u ng=1   as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp_fsw     fsw       ftimer    avdd      avdd   sg13_lv_pmos  w=1u     l=0.13u ng=1   as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn_fsw_b   fsw_b     fsw       avss      avss   sg13_lv_nmos  w=0.5u   l=0.13u ng=1   as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp_fsw_b   fsw_b     fsw       avdd      avdd   sg13_lv_pmos  w=1u     l=0.13u ng=1   as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---------------------------------------------------------------- wire load estimate
cw_x       x         avss   2f
cw_y       y         avss   2f
cw_z       z         avss   2f
cw_sq_sig  sq_sig    avss   5f
cw_cm_sig  cm_sig    avss   5f
cw_sq_rep  sq_rep    avss   5f
cw_cm_rep  cm_rep    avss   5f
cw_thr     throttle  avss   5f
cw_ready   ready     avss   5f

.ends witsense_comparator
