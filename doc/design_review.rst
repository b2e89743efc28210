.. ============================================================================
.. design_review.rst  --  design review findings and the runs that cover them
.. ============================================================================

Design review
=============

Unless a row says otherwise, a status gives the figures of the last whole sign-off
run, ``signoff run signoff/witsense.toml`` at tt, slow, slow_cold and fast, with 20
fixed-seed mismatch samples where a row asks for them. In that run witsense_core is
the extracted layout (capacitance only) and every other block is its schematic.
The CI run of the same commit on a clean clone gave the same figures, and its CPU
times are those of the bench run times. The crossing figures come from ``make
crossings`` (Crossing corners), on the same netlists. A status of open means the
item is not fully covered, and the same item stands in signoff/pending.

1. Findings on the plan
-----------------------

The plan was reviewed before any circuit work. Each finding below was fixed in the
plan, and the table gives the testbench or run that covers it and its status.

===== ========= ============================================= ============================================ ================================ ==========================================
No.   Severity  Failing case                                  Fix                                          Test or run                      Status
===== ========= ============================================= ============================================ ================================ ==========================================
DR-1  blocking  A PMOS-pair CMFB at a 0.30 V sense node       NMOS diode loads mirrored into a split of    loop_cm and startup at every     Closed. The output common mode ends
                cannot drive split PMOS sources, so the       the folding sinks, loop sign negative        corner; opmargin prints the      within 17.3 mV of avdd/2 at the
                outputs rail.                                 through the sense side. The folding sinks    output common mode at codes 0    four corners (row common_mode_error,
                                                              copy a replica of the input-pair tail        and 31, and the crossings run    at most 20) and within 8.5 mV at
                                                              (design failures, 19).                       it at seven more corners.        the crossings. Three attempts are
                                                                                                                                            recorded in design failures 15 and 19.
DR-2  blocking  With both outputs at avdd the strings lift    Start-up branch that lifts the second-stage  startup: ramp, iref after avdd,  Met at every corner and crossing
                the input pair out of range and the sinks     gates while the sense node is 0.1 V above    and both outputs held at avdd    (worst 4.42 us). The comparator copy
                hold the outputs high.                        its reference.                               or avss at full supply, then     is three quarters of the reference
                                                                                                           released.                        side (design failures, 20).
DR-3  blocking  The OTA input node and a weak second stage    Input node in the phase budget, gm2 at least loop_dm at codes 0 and 31 with   Met with the extracted core: lowest
                leave 40 to 49 degrees at code 0.             2.5 mS, 60 fF lead capacitors.               real switches, ac at code 31.    58.7 degrees at fast, 55.9
                                                                                                                                            degrees at the crossings.
DR-4  serious   Only the averaging resistors were bypassed,   Capacitors across all three divider          loop_cm at codes 0 and 31 at     Closed. Common-mode margin 53.1
                so the sense ratio rises above 100 MHz.       resistors.                                   every corner; cm_step, equal     degrees at fast; the step overshoots
                                                                                                           7.5 uA current steps injected    by 31.0 % at worst (fast), against
                                                                                                           into both folding nodes, which   40 %.
                                                                                                           move the output common mode by
                                                                                                           about 50 mV, read at the output
                                                                                                           common mode (row
                                                                                                           cm_step_overshoot).
DR-5  serious   A DAC unit that is a fixed share of the tail  Unit current from a replica of the input     offset on 20 samples, trim at    Closed. Plain runs: worst 3.13 mV.
                drifts 21 % against 1/gm over temperature.    pair unbalanced by iref times rppd.          27 C, checks at -20 and 100 C    With 3.5 mV in series on all 20
                                                                                                           and both supplies, again with    samples the code moves by 14 to
                                                                                                           3.5 mV in series in the spiral   27 steps and the worst is 4.98 mV;
                                                                                                           (gain code 31 alone).            sample 1 ends at code 63 with 2.1 mV
                                                                                                                                            left after the trim.
DR-6  serious   CM resistors at the string bottoms carry      CM resistors moved to inp and inn, gain law  fbnet over all 32 codes (own     Met at the four corners: law error
                signal at every code but 31.                  with R2/2.                                   rows fbnet_law and fbnet_step)   0.258 %, step 1.69 %, and at every
                                                                                                           at the corners and crossings.    crossing (0.267 %) since Rin grew
                                                                                                                                            to 1.25 kOhm (design failures, 23).
DR-7  serious   The planned runs take over 35 minutes on      Trim in two transients, start-up with 2 ns   CPU time per bench from one      Recorded in the bench run times: about
                2 cores.                                      steps.                                       whole run.                       198 CPU minutes in all; the whole of
                                                                                                                                            CI took 29 minutes on 8 cores.
DR-8  minor     The strings draw 60 to 80 uA from each        String current in the second-stage budget.   linearity at 1.08 V, -20 C;      Both met (linearity 0.0012 %, power
                output stage.                                                                              power.                           2.28 mW).
DR-9  minor     Contact heads against long bodies move the    One rppd unit in series and parallel for the trim at the slow corner with K   Met.
                code 0 gain 0.6 to 1.2 % at 100 C.            whole network.                               0.80.
DR-10 minor     The noise budget left out the strings.        OTA noise near 3.6 nV/sqrt(Hz), row at risk. noise at K 0.55, code 15; the    Stretch row missed: 0.104 mA/ns rms at
                                                                                                           bench prints each group's share  slow. The contributors and the one
                                                                                                           at slow.                         attempt are in section 4.
===== ========= ============================================= ============================================ ================================ ==========================================

2. Cases from a second reading
------------------------------

A second reading of the plan and the specification raised two more cases, both of
which held for the plan as written.

===== ========= ============================================= ============================================ ================================ ==========================================
No.   Severity  Failing case                                  Fix                                          Test or run                      Status
===== ========= ============================================= ============================================ ================================ ==========================================
R-1   serious   Presets set before a supply ramp decay in     Runs with avdd and iref at full value and    startup, runs high and low. A    Met. The released presets settle
                nanoseconds, so both presets become one       both outputs held at avdd or at avss, then   run whose output common mode     within about 0.6 us of their release.
                ordinary ramp, and a record as long as the    released. A run fails unless its output      does not end within 100 mV of
                limit can never exceed it.                    common mode ends within 100 mV of avdd/2.    avdd/2 reads as never settled.
R-2   serious   K 0.55, 0.67 and 0.80 fall near whole codes,  The trim command applies the drift measured  trim at every corner and K.      Met: 7.902 to 8.088 mV per mA/ns
                so the sensitivity row sees little of the     from trim to corner to a half-code rounding                                   with the half-code rounding applied.
                half-code rounding error (K 0.61 would).      of either sign and reports the value
                                                              farthest from 8.0.
===== ========= ============================================= ============================================ ================================ ==========================================

3. Review of the first circuit
------------------------------

The first circuit met every binding row on the schematic. A review of its netlists
and operating points, with the shortest benches run at seven crossings, raised the
cases below.

===== ========= ============================================= ============================================ ================================ ==========================================
No.   Severity  Failing case                                  Fix                                          Test or run                      Status
===== ========= ============================================= ============================================ ================================ ==========================================
RV-1  serious   The NMOS half of the folded cascode ran out   Second stage at gm/ID 6, so the stage nodes  opmargin at every corner (row    Closed. Smallest margin 55.8 mV
                of headroom when hot: xn_cas 91 mV inside     sit a strong-inversion Vgs above avss;       saturation_margin, at least      (at least 50), 55.1 mV at the
                triode at ff 1.08 V 100 C, loop gain at code  cascodes at L 0.5; cascode biases from       50 mV); loop_dm prints the DC    crossings. Loop gain at code 31 at
                31 down to 45 there.                          replicas of the nodes they protect; PMOS     loop gain at code 31 (row        least 242 (at least 200), 223
                                                              masters as plain diodes (design failures,    loop_gain_dc, at least 200).     at ff 1.08 V 100 C.
                                                              13, 14 and 19).
RV-2  serious   Bandwidth (105 MHz at slow) and differential  Second stage near 630 uA, Miller capacitors  ac and loop_dm at every corner   Met with the extracted core:
                margin (59.4 degrees at fast) had little to   270 fF, nulling resistor about 2.4 kOhm      and crossing, with the core      bandwidth 114 MHz at slow, differential
                give to extraction.                           (design failures, 16, 17 and 22).            extracted.                       margin 58.7 degrees at fast, power
                                                                                                                                            2.28 mW at tt (at most 4.0).
RV-3  serious   With K below the trim range the procedure     The trim fails with an error naming K, the   Model trim tests at K 0.50 and   Closed. K 0.50 and 0.90 fail with the
                returned the end code 31 and a sensitivity    code and the sensitivity when the nearest    0.90; the model_sweep bench      code and sensitivity named; the sweep
                13 % low, and the command exited 0.           code is more than 0.85 % plus 0.15 % from    trims K 0.55 to 0.80 in steps    of 26 K values at each corner fails
                                                              8.0 (half the largest allowed step and the   of 0.01 at every corner (rows    none and lands within 1.13 % of 8.0
                                                              plateau's settling).                         model_trim_range and             (Production trim on the model).
                                                                                                           model_trim_sweep).
RV-4  moderate  A plain integral of the output rebuilt the    The rebuild adds a1 vout + a2 dvout/dt +     make demo at tt on the           Met for the 20 and 10 ns bursts (0.56
                strap current 8.4 % off its swing at tt,      a3 d2vout/dt2, with a1 to a3 from the        schematic: raised-cosine         and 1.85 % of peak). The 6 ns burst
                because the output lags the di/dt by about    model's closed-loop poles (design failure    current bursts of 20, 10 and     reads 4.85 % and is listed in the
                1.5 ns.                                       24).                                         6 ns.                            open items.
RV-5  moderate  On a fresh machine with an empty HOME,        A deps step in the Makefile installs the     make demo and make test in a     Closed: both commands ran in a fresh
                ``make test`` stopped at "No module named     Python packages that do not import; make     fresh clone with an empty HOME;  clone with an empty HOME, and CI ran
                pytest", and ``make demo`` needs numpy and    demo, make test and CI run it first.         .ci/run on a clean clone.        on a clean clone.
                matplotlib.
RV-6  minor     bench/cmnodes_tmp.sp was a stale copy of      Removed.                                     The file list.                   Closed.
                loop_cm.sp with the old port list.
RV-7  minor     The start-up deck's iref source had two       The delayed source starts one step after     startup at every corner.         Closed: the start-up logs hold no
                points at t = 0 when iref_delay is 0.         t = 0.                                                                        warning of non-increasing time points.
===== ========= ============================================= ============================================ ================================ ==========================================

4. Noise
--------

The noise bench integrates the input-referred noise from 1 to 100 MHz at code 15,
K 0.55 and slow, and prints the share of each group of devices. In the last whole
sign-off run (extracted core) the groups read as follows; the shares add the
noise powers.

================================  ==========  ===============  =========
Group                             Name        mA/ns rms        Share (%)
================================  ==========  ===============  =========
input pair                        pair        0.0511           24.2
folding sinks                     fold        0.0367           12.5
first-stage PMOS loads            loads       0.0378           13.3
CMFB                              cmfb        0.0206           3.9
input resistors                   rin         0.0503           23.4
tap strings                       strings     0.0364           12.3
tap switches                      switches    0.0298           8.2
the rest                          rest        0.0154           2.2
all                                           0.1039           100
================================  ==========  ===============  =========

The model's estimate at the same condition is 0.103 mA/ns rms (model bench, slow),
from the OTA's own input noise in its open-loop run and the thermal noise of the
network's sections and switches. The input resistors grew from 993 to 1252 Ohm to
hold the gain law at the hot crossings (design failures, 23), which raised their
share from 0.045 to 0.050 mA/ns rms.

One attempt at the 0.05 mA/ns rms stretch row was made while the OTA was being
resized: the input pair at 1.6 times its gm (the tail and pair scaled together). It
gave 0.087 mA/ns rms at slow, against 0.099 then, and took the differential margin at fast
to 49.5 degrees, below the 55 asked, so it was undone (``signoff sim`` of noise and
loop_dm, schematic). The input resistors, strings and switches alone now give about
0.069 mA/ns rms, so the row cannot be met by the OTA alone: the network's impedance
would have to fall with gm1, which costs power and margin. The row stays missed and
stands in signoff/pending.

5. Review of the throttle plan
------------------------------

The throttle's plan was reviewed before its circuit by one reading of the
specification, the plan and the reference paper on autonomous di/dt control. The
table gives each case, its fix and the run that covers it. Figures come from
``signoff sim`` runs of single benches on the schematics of the throttle's blocks
(the core extracted where the whole circuit runs), before the last whole sign-off
run.

===== ========= ============================================= ============================================ ================================ ==========================================
No.   Severity  Failing case                                  Fix                                          Test or run                      Status
===== ========= ============================================= ============================================ ================================ ==========================================
DR-11 blocking  A common-mode difference between signal and   Each squarer subtracts its own common-mode   throttle_trip at codes 0, 8 and  Met at tt, slow and fast: assert at
                replica reads as 8 Vov of mean square per     term, I(Vp) + I(Vn) - 2 I(Vcm), on a fixed   15 at every corner, quiet rail   most 3.7 % off, release at most 4.2 %,
                volt, so a quiet rail could throttle.         tail. The signal's Vcm is an averaging pair  first (own rows on assert,       no assert on a quiet rail.
                                                              with no DC current; the replica's is the     release and a quiet rail).
                                                              ladder's own midpoint.
DR-12 blocking  The squarers' pedestal mismatch exceeds the   thr_zero_code[7:0], a current into 1/40 of   throttle_trip on 20 samples at   See the last whole sign-off run.
                lowest tap, so codes 0 to 8 miss +-20 %.      a replica load. With the rail quiet the      tt, each trimmed at 27 C         The nominal parts trim to codes 130
                                                              trim finds where codes 0 and 8 flip and      (throttle_assert_mismatch,       to 135 with code 0's tap 7.5 to
                                                              extrapolates to a zero tap, then checks the  throttle_release_mismatch).      10.3 steps wide.
                                                              +-10 mA/ns square at codes 5 and 11.
DR-13 serious   A whole-circuit step costs about 18 ms, so    Thresholds on the throttle path alone, the   CPU time of each bench in the    Trip bench about 75 s a run, loop
                long closed-loop runs do not fit in CI.       loop judged on the model with one whole-     whole run.                       bench 140 s, response bench about
                                                              circuit cycle, records as a make target.                                      100 s a corner.
DR-14 serious   With the path's currents off the filter       The filter is a differential capacitor       throttle_startup: throttle_en    Met at tt: throttle 0.23 ns after
                discharges and a large pedestal delays the    across the signal pair, so it starts at the  high and di/dt at twice the      ready (ready at 4.9 us, when the
                first assert.                                 zero-signal level; ready waits for a         code 8 level from the start      output common mode enters its window).
                                                              0.6 us timer after enable.                   (row throttle_startup).
DR-15 serious   With iref missing the comparator floats and   throttle is comp AND ready AND throttle_en   throttle_startup with iref       Met at tt: throttle and ready stay
                throttle may sit mid-rail or high.            in a NAND whose ready PMOS holds it; ready   missing (own rows on throttle    below 0.1 uV.
                                                              falls with a bias detector whose pull-down   and ready).
                                                              always conducts.
===== ========= ============================================= ============================================ ================================ ==========================================

6. Review of the signed-off macro
---------------------------------

The macro that signed off was reviewed by reading its netlists, the layout script
and its extraction, operating points on the extracted core, trims outside the
signed-off conditions, and the README and datasheet read as their users would. RV-8
to RV-10 concern the drawn core and stay open until the blocks are drawn.

===== ========= ============================================= ============================================ ================================ ==========================================
No.   Severity  Failing case                                  Fix                                          Test or run                      Status
===== ========= ============================================= ============================================ ================================ ==========================================
RV-8  serious   The drawn core's two sides differ in wiring   Mirrored routing about the core's axis,      Side-to-side capacitance from    Open, for the drawing of the blocks.
                capacitance (sum 15 %, Miller nodes 30 %),    avss between outp and outn.                  the extraction; psrr within 1 dB
                and nominal psrr falls 9 dB.                                                               of the schematic.
RV-9  serious   Folding sinks in rows ABA over BAB, split     ABBA/BAAB sinks, an even split count, end    Centroids from the GDS within    Open, for the drawing of the blocks.
                sinks 1.1 um apart, no dummies.               dummies.                                     0.1 um.
RV-10 serious   The layout script is a generator with its     Explicit placement table and hand-drawn      A reading of the script.         Open, for the drawing of the blocks.
                own parser and router.                        mirrored routing.
RV-11 moderate  The stretch psrr row named no mechanism.      The open item names it: the CMFB drives the  AC runs of psrr at tt, sample 2, Closed: the open items give the split
                                                              split sinks' gates with 279 mV per V of      nulling one group's mismatch at  pair's 5.4 % gm mismatch as 57.4 dB of
                                                              avdd at 10 MHz, and their gm mismatch turns  a time.                          the 45.4 dB.
                                                              it into a differential current.
RV-12 serious   A series offset beyond the DAC's range trims  The offset trim measures what it leaves and  Trim tests at both polarities.   Closed: the trim stops when the zero lies
                to an end code and exits 0.                   fails naming the code and the residual.                                       beyond codes 0 to 63 or leaves more than
                                                                                                                                            one DAC step, read from the first square
                                                                                                                                            (tests/test_trim.py, model records).
RV-13 serious   The rebuild divided by the model's nominal    The rebuild divides by the part's own        make demo with parts trimmed     Closed for the square: 1.47, 1.52 and
                sensitivity, 14 % off at another K.           trimmed sensitivity.                         near both ends of the K range.   1.55 % at K 0.55, 0.67 and 0.80 (demo,
                                                                                                                                            schematic, tt), against 17.8 and 21.0 %
                                                                                                                                            before. The 10 ns burst at K 0.80 reads
                                                                                                                                            3.08 %, open in signoff/pending.
RV-14 moderate  The typical trimmed sensitivity was the       Measured value and bound apart; the          Datasheet tables and text.       Closed: 7.995 measured against the
                half-code bound; the rebuild's spike at       rebuild's spike stated as it scales.                                          8.066 bound (trim, tt, K 0.67); the
                reversals was not stated.                                                                                                   spike follows the size of the change.
RV-15 minor     KLayout not named, Icarus and flow warnings   README and make deps name and install the    make logic, make flow, a fresh   Closed: each remaining warning is
                unexplained, slack rows placed at tt.         module; warnings removed or explained;       clone with an empty HOME.        explained where it arises.
                                                              slack rows at slow and fast.
===== ========= ============================================= ============================================ ================================ ==========================================

7. Review of the built throttle
-------------------------------

The throttle as it first landed was reviewed by reading its netlists, benches and
open items, with operating points of the path alone over temperature at 1.20 and
1.32 V and transients that raise throttle_en after power-up. Unless a row says
otherwise, the figures come from ``signoff sim`` of single benches at tt, slow,
slow_cold and fast on the schematics of the throttle's blocks, with the whole
circuit where the bench runs it, before the last whole sign-off run.

===== ========= ============================================= ============================================ ================================ ==========================================
No.   Severity  Failing case                                  Fix                                          Test or run                      Status
===== ========= ============================================= ============================================ ================================ ==========================================
RV-16 blocking  The comparator's trip follows its one gain    Two gain stages ahead of the inverter, and   throttle_trip at tt also runs    Open. A three-stage comparator held the
                stage's DC level, so the nominal part at      the ladder's source cascoded.                its ramps at 1.32 V and 100 C    hot case within 6 % but released code 0
                1.32 V and 100 C asserts code 0 38 % low                                                   with the 27 C trim (figures      11 to 16 % low at the corners (design
                and never releases.                                                                        assert_hot_error_pct and         failures, 39 to 41), so the first
                                                                                                           release_hot_error_pct).          comparator stays: hot code 0 asserts at
                                                                                                                                            3.07 mA/ns (23 % low) and releases at
                                                                                                                                            0.65 mA/ns. Listed in signoff/pending.
RV-17 blocking  The squarer sees 17.8 mV rms at code 0, so    Level-normalised path: thr_code sets the     throttle_gain for the amplifier  Open. witsense_thr_pga is built and its
                the zero trim must cancel a pedestal of       gain ahead of the signal squarer, one        alone; throttle_trip on the      rows are met alone (gain within 1.85 %,
                about 95 codes (sigma) to within 7.7 codes,   replica level, larger squarers, a zero-trim  samples once the path is         152.9 MHz at slow_cold, 70 mV of margin
                and the 27 C trim does not hold over          unit that follows the squarers' gm.          connected.                       at slow and at ff 1.08 V 100 C, law
                temperature.                                                                                                                1.60 %). It is not yet connected, and
                                                                                                                                            the mismatch rows stay open.
RV-18 serious   Raising throttle_en connects 575 um² of       One iref copy into a local master of the     throttle_enable: a 10 MHz di/dt  Closed. The differential output moves by
                zero-trim gates to vbp, and the sensor's      throttle's own; throttle_en opens the        of 10 mA/ns peak while           at most 0.036 mV (slow_cold) and the
                differential output leaves its waveform by    copy's drain and pulls the master's gates    throttle_en rises and falls,     common mode by at most 7.3 mV (slow),
                62 mV.                                        to their rails.                              against a run with it held low   against 0.8 and 10 mV. With the fault
                                                                                                           (rows throttle_enable_dm and     thr_ref_zero_on_vbp the same bench read
                                                                                                           throttle_enable_cm), and the     50 to 81 mV in the whole run.
                                                                                                           planted fault of the zero trim
                                                                                                           returned to vbp.
RV-19 serious   ready rises 4.2 us after throttle_en, as the  The timer from one finger of the local       throttle_enable (row             Closed. ready rises 707 to 886 ns after
                timer's 0.15 um finger passes 30 nA.          master into 16 NMOS units, held full until   throttle_ready_delay, at most 1  throttle_en, and throttle follows it
                                                              the bias is present and the output common    us) and throttle_startup.        within 0.52 ns at twice the code 8 level
                                                              mode lies in its window (design failures,                                     (row throttle_response).
                                                              42).
RV-20 serious   Quiet rail: throttle rose with ready after    Filter switch on its own timer, longer       throttle_enable_quiet rows.      Closed; mismatch row pending.
                throttle_en for up to 485 ns; the filter kept settling timer (design failures, 45).
                the turn-on difference.
===== ========= ============================================= ============================================ ================================ ==========================================

8. Review of the revised throttle plan
--------------------------------------

The plan revised for RV-16 to RV-19 was reviewed by one reading before any circuit
work. The table gives each case and where the work stands.

===== ========= ============================================= ============================================ ================================ ==========================================
No.   Severity  Failing case                                  Fix                                          Test or run                      Status
===== ========= ============================================= ============================================ ================================ ==========================================
DR-16 blocking  With a fixed replica level a quiet-rail       Flips at the assert and the release level,   throttle_trip on the nominal     Open, with the fixed replica level. The
                search balances the pedestal plus that        2.04 apart in mean square, extrapolated to   part and the samples.            present ladder still sets a level for
                level, not the zero.                          the zero.                                                                     each code, and the trim extrapolates
                                                                                                                                            from the flips at codes 0 and 8.
DR-17 blocking  At ss, 1.08 V, -20 C a PMOS pair on 0.33 V    An attenuator ahead of a PMOS pair, crest 2  throttle_gain: saturation        Closed for the amplifier alone. 0.33 V
                gates or an NMOS pair on the outputs has no   up to code 10.                               margin at code 15's peak.        still left the tails 0.06 to 0.12 V at
                room for its tail.                                                                                                          that corner, so the attenuator sets 0.5
                                                                                                                                            of the outputs' common mode; the margin
                                                                                                                                            is 70 mV at slow and at ff 1.08 V 100 C
                                                                                                                                            (design failures, 34 and 38).
DR-18 serious   The amplifier's offset adds G(k)² Vos² to     A zero per code, a + b G(k)²/G(0)².          throttle_trip on the samples at  Open. With the code taps ahead of
                the pedestal, 36 times more at code 0 than                                                 codes 0, 8 and 15.               fixed-gain stages, the amplifier's
                at code 15.                                                                                                                 offset is the same share of the level
                                                                                                                                            at every code, so one zero serves them
                                                                                                                                            all once the path is connected.
DR-19 serious   CI cannot fit in 30 minutes with the          Trim and offset cheaper, the trip bench      Bench run times of a whole run.  Open. The trim's gain runs take 0.2 ns
                measured bench times.                         cheaper, throttle_response folded into                                        steps and its probes one DC session, and
                                                              throttle_enable.                                                              throttle_response is part of
                                                                                                                                            throttle_enable. A DC form of the offset
                                                                                                                                            bench failed on 4 of 20 samples (design
                                                                                                                                            failures, 44). The CI time is in
                                                                                                                                            signoff/pending.
DR-20 serious   Gating the throttle at its drains keeps the   throttle_en opens the iref copy's own        throttle_power with throttle_en  Closed. 0.31 uA at ff, 1.32 V, 100 C
                iref copy's 10 uA flowing.                    drain and pulls the local master's gates     low at every corner (row         (``signoff sim`` of throttle_power at
                                                              to their rails.                              throttle_off_current) and at     that crossing), 0.0066 uA at tt.
                                                                                                           the crossings.
===== ========= ============================================= ============================================ ================================ ==========================================
