.. ============================================================================
.. design_review.rst  --  design review findings and the runs that cover them
.. ============================================================================

Design review
=============

1. Findings on the plan
-----------------------

The plan was reviewed before any circuit work. Each finding below was fixed in the
plan, and the table gives the testbench or run that covers it and its status in the
sign-off run of the schematic at tt, slow, slow_cold and fast (``signoff run
signoff/witsense.toml``, schematic netlists, 20 mismatch samples where a row asks
for them). A status of open means the finding is not fully covered yet, and the same
item stands in signoff/pending.

===== ========= ============================================= ============================================ ================================ ==========================================
No.   Severity  Failing case                                  Fix                                          Test or run                      Status
===== ========= ============================================= ============================================ ================================ ==========================================
DR-1  blocking  A PMOS-pair CMFB at a 0.30 V sense node       NMOS diode loads mirrored into a split of    loop_cm and startup at every     The loop holds. Output common mode
                cannot drive split PMOS sources, so the       the folding sinks, loop sign negative        corner. No bench yet checks the  ends 10 to 56 mV from avdd/2 (fast is
                outputs rail.                                 through the sense side.                      vdsat margins or the ff 1.32 V  worst), above the 20 mV asked. Open.
                                                                                                           100 C crossing.
DR-2  blocking  With both outputs at avdd the strings lift    Start-up branch that lifts the second-stage  startup: ramp, iref after avdd,  Met at every corner. The bench also
                the input pair out of range and the sinks     gates while the sense node is 0.1 V above    and both outputs held at avdd    found a zero-current state of the
                hold the outputs high.                        its reference.                               or avss at full supply, then     cascoded bias masters at slow_cold,
                                                                                                           released.                        now fixed (design failures, 8).
DR-3  blocking  The OTA input node and a weak second stage    Input node in the phase budget, gm2 at least loop_dm at codes 0 and 31 with   Met at every corner on the
                leave 40 to 49 degrees at code 0.             2.5 mS, 60 fF lead capacitors.               real switches, ac at code 31.    schematic. The extracted core is
                                                                                                                                            not drawn yet.
DR-4  serious   Only the averaging resistors were bypassed,   Capacitors across all three divider          loop_cm at codes 0 and 31 at     Margin met at every corner. The
                so the sense ratio rises above 100 MHz.       resistors.                                   every corner.                    50 mV step run is not built yet.
DR-5  serious   A DAC unit that is a fixed share of the tail  Unit current from a replica of the input     offset on 20 samples, trim at    Plain run met. The run with 3.5 mV in
                drifts 21 % against 1/gm over temperature.    pair unbalanced by iref times rppd.          27 C, checks at -20 and 100 C    series moves the code from 32 to 49 at
                                                                                                           and both supplies, again with    tt without mismatch, and its worst is
                                                                                                           3.5 mV in series in the spiral   1.52 mV. Its 20 samples are not run yet.
                                                                                                           (gain code 31 alone).
DR-6  serious   CM resistors at the string bottoms carry      CM resistors moved to inp and inn, gain law  fbnet over all 32 codes (own     Met: largest law error 0.27 %, largest
                signal at every code but 31.                  with R2/2.                                   rows fbnet_law and fbnet_step).  step 1.68 % (slow_cold).
DR-7  serious   The planned runs take over 35 minutes on      Trim in two transients, start-up with 2 ns   CPU time per bench from one      Recorded in the bench run times. The
                2 cores.                                      steps.                                       whole run.                       whole run takes about 10 minutes on 8
                                                                                                                                            cores.
DR-8  minor     The strings draw 60 to 80 uA from each        String current in the second-stage budget.   linearity at 1.08 V, -20 C;      Both met.
                output stage.                                                                              power.
DR-9  minor     Contact heads against long bodies move the    One rppd unit in series and parallel for the trim at the slow corner with K   Met.
                code 0 gain 0.6 to 1.2 % at 100 C.            whole network.                               0.80.
DR-10 minor     The noise budget left out the strings.        OTA noise near 3.6 nV/sqrt(Hz), row at risk. noise at K 0.55, code 15.        Stretch row missed. Contributors are
                                                                                                                                            not printed yet.
===== ========= ============================================= ============================================ ================================ ==========================================

2. Cases from a second reading
------------------------------

A second reading of the plan and the specification raised two more cases, both of
which held for the plan as written.

===== ========= ============================================= ============================================ ================================ ==========================================
No.   Severity  Failing case                                  Fix                                          Test or run                      Status
===== ========= ============================================= ============================================ ================================ ==========================================
R-1   serious   Presets set before a supply ramp decay in     Runs with avdd and iref at full value and    startup, runs high and low. A    Met. The released presets settle
                nanoseconds, so both presets become one       both outputs held at avdd or at avss, then   run whose output common mode     within about 40 ns of their release.
                ordinary ramp, and a record as long as the    released. A run fails unless its output      does not end within 100 mV of
                limit can never exceed it.                    common mode ends within 100 mV of avdd/2.    avdd/2 reads as never settled.
R-2   serious   K 0.55, 0.67 and 0.80 fall near whole codes,  The trim command applies the drift measured  trim at every corner and K.      Met: 7.88 to 8.10 mV per mA/ns with
                so the sensitivity row sees little of the     from trim to corner to a half-code rounding                                   the half-code rounding applied.
                half-code rounding error (K 0.61 would).      of either sign and reports the value
                                                              farthest from 8.0.
===== ========= ============================================= ============================================ ================================ ==========================================
