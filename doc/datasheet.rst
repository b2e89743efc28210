.. ============================================================================
.. datasheet.rst  --  Witsense di/dt sensor datasheet
.. ============================================================================

Witsense di/dt sensor
=====================

1. Description
--------------

Witsense is an analog hard macro for IHP SG13G2 that turns the di/dt of a digital
supply strap into a differential voltage of 8.0 mV per mA/ns. The strap (L1 0.50 nH)
runs over a spiral (L2 14.4 nH) with a coupling K of 0.67, which gives a mutual
inductance M of 1.80 nH and 1.80 mV across the spiral per mA/ns. The spiral floats
across the inputs of a fully differential inverting amplifier with a closed-loop gain
near 4.45. Rail bounce that the spiral picks up as common mode therefore meets only
the amplifier's common-mode rejection. The gain is set by a 5-bit logarithmic tap
ladder from 3.5 to 5.8, and the offset by a 6-bit current DAC into the folding nodes
of the OTA. Both codes are pins, set once by the production trim of section 5.

The inductor is not part of the macro. It is modelled as lumped elements in every
testbench, with the package, a Q of 4.5 at 1 GHz and the spiral-to-strap capacitance.

::

     vdig -- package -- strap L1 ------------- digital load i(t)
                          |  K
              inp ------ spiral L2, R2 ------ inn
               |                               |
          [ Rin + tapped string ]     [ Rin + tapped string ]   witsense_fbnet
               +-- 32 tap switches --+ +-- 32 tap switches --+
                                     | |
      iref -- witsense_bias ----- witsense_core ------- outp, outn
                                  (OTA + CMFB)
      witsense_offset_dac ------- folding nodes
      gain_code[4:0], offset_code[5:0] -- witsense_trim (kit standard cells)

The blocks are listed in the following table.

===================  ==================================================================
Cell                 Contents
===================  ==================================================================
witsense_bias        cascode mirrors from iref, cascode biases, DAC unit reference
witsense_core        PMOS-input folded cascode with NMOS second stages and Miller
                     compensation, CMFB with its start-up branch (drawn and extracted)
witsense_fbnet       input resistors, two 32-tap logarithmic strings, tap switches,
                     input common-mode resistors and lead capacitors, all rppd
witsense_offset_dac  6-bit steered PMOS current DAC
witsense_trim        5-to-32 one-hot tap decoder and DAC bit drivers
===================  ==================================================================

2. Pins
-------

The macro has the pins below. The code pins are avdd-level CMOS inputs and must be
static in use. They drive the tap decoder and the DAC bit drivers, which hold no
state.

================  =========  =======  ==========================  ====================================================
Pin               Direction  Domain   Level                       Description
================  =========  =======  ==========================  ====================================================
avdd              supply     analog   1.08 to 1.32 V              analog supply
avss              supply     analog   0 V                         analog ground
iref              input      analog   10 uA, sunk by the macro    bias reference
inp, inn          input      analog   DC near 0.2 V, set inside   spiral terminals
outp, outn        output     analog   common mode avdd/2          differential output
gain_code[4:0]    input      avdd     CMOS, static                gain 3.5 at code 0 to 5.8 at 31
offset_code[5:0]  input      avdd     CMOS, static                offset trim, offset binary
thr_code[3:0]     input      avdd     CMOS, static                throttle assert level, section 10
thr_zero_code     input      avdd     CMOS, static, 8 bits        throttle zero trim, offset binary
throttle_en       input      avdd     CMOS                        enables the throttle path
throttle          output     avdd     CMOS, 20 fF                 high asks for half activity
ready             output     avdd     CMOS, 5 fF                  sensor and throttle path valid, once avdd is in range
================  =========  =======  ==========================  ====================================================

3. Operating conditions
-----------------------

Every figure of section 4 holds over the conditions below. The sign-off corners are
tt (1.20 V, 27 C), slow (ss, 1.08 V, 100 C), slow_cold (ss, 1.08 V, -20 C) and fast
(ff, 1.32 V, -20 C), with the passives at their worst or best case to match.

=====================  ==============  ================================
Parameter              Value           Note
=====================  ==============  ================================
Supply avdd            1.08 to 1.32 V  1.20 V typical
Temperature            -20 to 100 C    27 C typical and at trim
Coupling K             0.55 to 0.80    0.67 nominal, set by the trim
Reference current      10 uA           through 1 MOhm and 1 pF
Load on each output    300 fF
=====================  ==============  ================================

4. Electrical characteristics
-----------------------------

The common-mode loop is opened at the core's outputs, which opens the CMFB and the
feedback network's common-mode path together; the common-mode phase margin here and
in section 7 is taken there.

.. include:: datasheet_tables.rst

5. Production trim
------------------

The trim is run once per part at 27 C and 1.20 V, on the tester or by firmware
that can drive the strap current and read the output. The offset is trimmed first,
because the gain step reads the difference of two plateaus and is not affected by a
small residual offset. The steps are given in the following table.

====  ==========  ===========  ==========================  ====================================
Step  Gain code   Offset code  Rail                        Result
====  ==========  ===========  ==========================  ====================================
1     15          16, then 47  quiet                       output offset at each code (mV)
2     15          from step 1  square di/dt, +-10 mA/ns    sensitivity S15 at code 15
3     predicted   from step 1  square di/dt, +-10 mA/ns    sensitivity at the predicted code
4     neighbour   from step 1  square di/dt, +-10 mA/ns    at most two further codes, if needed
====  ==========  ===========  ==========================  ====================================

The offset is the mean output from 10 to 90 ns with the rail quiet. The offset
code is where the straight line through the two offsets of step 1 crosses zero,
rounded to the nearest code. If that zero lies beyond codes 0 to 63, the trim stops
with an error that names the polarity, the two offsets and the zero, and the part
must be rejected. The offset that the code leaves is read from step 2 as the mean
output over one whole period of the square (40 to 80 ns), and a part left more than
one DAC step (the slope between the two codes of step 1, measured on each part; 0.8
to 0.95 mV on the nominal part, and mismatch moves it outside that range) from zero
is rejected the same way. The di/dt pattern holds +10 mA/ns from 10 to 30 ns and
from 50 to 70 ns, and -10 mA/ns from 30 to 50 ns and from 70 to 90 ns. The
sensitivity is the mean output over the last 10 ns of each positive half less that
over the last 10 ns of each negative half, divided by 20 mA/ns.

The gain code is predicted from step 2 as

    k = 15 + ln(8.0 / S15) / ln(r),    r = (5.8/3.5)^(1/31) = 1.0164,

rounded and held within 0 to 31. If the sensitivity at that code is more than half a
step (0.82 %) from 8.0, the next code towards 8.0 is tried, at most twice, and the
code nearest to 8.0 of those measured is kept. A trim therefore takes two offset
and one to four sensitivity measurements.

The ladder reaches every K from 0.55 (gain 5.42) to 0.80 (gain 3.73), with 7 % and
6 % to spare at the two ends. A part whose nearest code is still more than 1.0 % from
8.0 mV per mA/ns (half the largest allowed step, 0.85 %, plus 0.15 % of measurement
error) is failed. The procedure then stops with an error that names K, the nearest
gain code and the sensitivity that it reached, rather than returning an end code.
The codes must be held on the pins from then on.

6. Rail reconstruction
----------------------

The output is proportional to di/dt up to the bandwidth of section 4. The strap
current is rebuilt from the output by integration, with the closed loop's lag
corrected as

    i(t) = ( integral of vout dt + a1 vout + a2 dvout/dt + a3 d2vout/dt2 ) / S,

where vout is the output in mV after the offset read with the rail quiet is
subtracted, t is in ns, S is the part's own trimmed sensitivity in mV per mA/ns
(the value that the trim measured at the chosen gain code, kept with the codes) and
i is the change of strap current in mA. The coefficients a1 to a3 are the first terms of
H(0)/H(s) = 1 + a1 s + a2 s^2 + a3 s^3 + ... of the macro's closed loop at the
trimmed code, taken from the model's poles. Further terms make the estimate worse,
because the series then follows the loop above 1 GHz, where the model is a fit.

.. include:: datasheet_rebuild.rst

The error of the rebuilt current is given below for the whole circuit at tt on the
schematic (``make demo``, gain code 15 from the trim on the model, S 7.996 from the
model). Each error is the largest distance from the strap current over the waveform,
as a share of that waveform's own peak. The current bursts are raised cosines, so
di/dt has no step but its slope has one at each end.

==========================================  ===========  ==========  ==========
Strap current                               Peak di/dt   Peak (mA)   Error
==========================================  ===========  ==========  ==========
Square di/dt, 0.3 ns edges                  10 mA/ns     200         1.52 %
Burst over 20 ns                            10 mA/ns     63.7        0.56 %
Burst over 10 ns                            15 mA/ns     47.7        1.85 %
Burst over 6 ns                             20 mA/ns     38.2        4.85 %
==========================================  ===========  ==========  ==========

Parts trimmed at the ends of the K range were rebuilt the same way (``python3 -m
witsense.demo --kcoup K``, schematic, tt, each with its own trimmed sensitivity).
The table gives their errors beside the nominal part's run of the same command.

=====  =========  ===========  ==========  ==========  ==========
K      Gain code  Square       Burst 20    Burst 10    Burst 6
=====  =========  ===========  ==========  ==========  ==========
0.55   27         1.47 %       0.60 %      1.18 %      2.98 %
0.67   15         1.52 %       0.56 %      1.85 %      4.85 %
0.80   4          1.55 %       1.61 %      3.08 %      7.29 %
=====  =========  ===========  ==========  ==========  ==========

Dividing by the nominal part's sensitivity instead would leave the square 17.8 %
(K 0.55) and 21.0 % (K 0.80) off. At gain code 4 the 10 ns burst misses the 2 %
limit whatever K is, because the model's first lag term is 9 % short at that code;
this is listed among the open items.

The error is not a fixed share of the peak. Away from the edges of di/dt (more than
2.5 ns after each) the rebuilt current of the square di/dt stays within 0.52 mA of
the strap current. Each abrupt change of di/dt, and each step of its slope at either
end of a burst, leaves a spike that dies out within about 2 ns. Its height follows
the size of that change and not the current's peak. Each error of the table above is
therefore the largest spike divided by the waveform's own peak, except for the 20 ns
burst, whose largest error (0.35 mA) lies between its edges. A square di/dt held
longer reaches a higher peak with the same 3.03 mA spike at each reversal, so its
error as a share of the peak falls, and a shorter or weaker waveform shows a larger
share.

The spikes of the same run are given in the following table. ``make demo`` prints
them as square_start_spike_ma, square_reversal_spike_ma and one edge spike for each
burst.

=============================  ================================  ==========
Edge                           Change at the edge                Spike (mA)
=============================  ================================  ==========
Square di/dt, start from rest  di/dt 0 to 10 mA/ns in 0.3 ns     1.71
Square di/dt, each reversal    di/dt 10 to -10 mA/ns in 0.3 ns   3.03
Burst over 20 ns, either end   slope step of 3.1 mA/ns^2         0.26
Burst over 10 ns, either end   slope step of 9.4 mA/ns^2         0.88
Burst over 6 ns, either end    slope step of 20.9 mA/ns^2        1.85
=============================  ================================  ==========

The rebuilt current holds within 2 % of its peak for bursts of 10 ns and longer.
The di/dt of the 6 ns burst is one period of a 167 MHz sine, above the 100 MHz band
of section 4, and that burst is listed in section 8.

7. Crossings
------------

The shortest bench of every block was also run once, outside CI, at seven
crossings of the specification's ranges that the sign-off corners do not pair. These
are the fast transistors at 100 C at both supply ends, the slow transistors at 1.32 V
and -20 C, typical transistors at both supply and temperature ends, and two corners
that set the passives against the transistors. Every row held at every crossing
except the stretch noise row, which is missed there as at the sign-off corners
(0.077 to 0.100 mA/ns rms). The lowest figures are given below, from ``make
crossings`` with the extracted core (the gain law on the network's schematic).
Crossing corners, sections 3 and 4, gives every figure.

===================================  ===========  ======================
Figure                               Lowest       Crossing
===================================  ===========  ======================
Differential phase margin            55.9 deg     ss 1.08 V 100 C, bcs
Common-mode phase margin             55.0 deg     ff 1.32 V 100 C
Bandwidth at code 31                 147 MHz      ff 1.32 V -20 C, wcs
Saturation margin                    55.1 mV      ff 1.08 V 100 C
DC loop gain at code 31              223          ff 1.08 V 100 C
Gain-law error (highest)             0.267 %      ff 1.32 V 100 C
Trimmed sensitivity, K 0.55          7.895        ff 1.08 V 100 C
===================================  ===========  ======================

8. Rows not met
---------------

Rows that the run does not meet, or for which it holds no value, are listed here
with the project's open items. A stretch row gates nothing, and a row with no value
stands among the open items until a run measures it.

.. include:: datasheet_open.rst

9. Figures
----------

.. include:: datasheet_figures.rst

10. Throttle
------------

The throttle squares the differential output, averages it over 200 ns and compares
the mean square with a programmed level. While the mean square of di/dt lies above
the assert level of thr_code, throttle is high and the switch chip's logic should run
at half activity; it falls again when the mean square drops below the release level,
which is three ladder steps (1.43 times in rms) lower. The levels are set in rms
di/dt at the nominal 8.0 mV per mA/ns, so they follow the trimmed sensor. Each
level is iref times an rppd ratio, so it moves one for one with the reference
current and with the ladder's rppd sheet (+-10 % over the kit's corners).

The codes give the levels below (design values of the ladder).

====  ==========  ===========  ==========
Code  Assert      Release      Assert
      (mA/ns)     (mA/ns)      (mV rms)
====  ==========  ===========  ==========
0           4.01         2.80        32.0
1           4.51         3.15        36.1
2           5.09         3.55        40.7
3           5.73         4.01        45.8
4           6.46         4.51        51.7
5           7.28         5.09        58.2
6           8.20         5.73        65.6
7           9.24         6.46        73.9
8          10.41         7.28        83.3
9          11.73         8.20        93.8
10         13.21         9.24       105.7
11         14.89        10.41       119.1
12         16.78        11.73       134.2
13         18.90        13.21       151.2
14         21.30        14.89       170.4
15         24.00        16.78       192.0
====  ==========  ===========  ==========

Before use, the production procedure sets thr_zero_code with the rail quiet. It
sweeps the code down from 255 at thr_code 0 and 8, notes where throttle first
rises, and extrapolates from the two flips to the code at which the comparison
balances at a zero tap. It then applies the +-10 mA/ns square, which must assert at
thr_code 5 and must not at thr_code 11, and fails with a message naming the code
when either check or the zero lies outside 0 to 255. The trim is made at 27 C and
1.20 V and held at the corner.

The nominal part gave the thresholds below after its zero trim (``signoff sim`` of
throttle_trip at each corner, throttle path alone on its schematics; the release is
judged against the measured assert level over 1.43). At tt the same bench also takes
the thresholds at 1.32 V and 100 C with the 27 C trim, where code 0 asserts at
3.07 mA/ns and releases at 0.65 mA/ns. That case is among the open items. The
quiet-rail asserts are counted from a settled operating point; the last column is
the time throttle is high after throttle_en rises on a quiet rail at thr_code 0
and 8.

==========  ====  =================  ==================  ==================  =============================
Corner      Zero  Worst assert (%)   Worst release (%)   Quiet-rail asserts  High after enable, quiet (ns)
==========  ====  =================  ==================  ==================  =============================
tt          133   3.03               2.68                0                   0
slow        130   1.77               4.88                0                   0
slow_cold   130   5.62               6.00                0                   0
fast        134   7.82               4.12                0                   0
==========  ====  =================  ==================  ==================  =============================

The path's only connection to the sensor's bias is one copy of the iref master into
a local master of its own. throttle_en opens that copy's drain and pulls the local
master's gates to their rails, so enabling or disabling the path moves no line that
the sensor shares. With a 10 MHz di/dt of 10 mA/ns peak running, raising and
lowering throttle_en moved the sensor's differential output by at most 0.036 mV
(0.005 mA/ns) and its output common mode by at most 7.3 mV against the same run with
throttle_en held low (``signoff sim`` of throttle_enable at the four corners, whole
circuit, schematics). ready rose 707 to 886 ns after throttle_en, and with di/dt at
twice the code 8 level (a +-20.8 mA/ns square) throttle followed ready within
0.52 ns in the same runs. With the strap current constant at thr_code 0, throttle
stayed low after throttle_en rose in the same bench, and so it did on the throttle
path alone at thr_code 0 and 8 at the four corners and on each of the 15 of 20
mismatch samples at tt that trim (``signoff sim`` of throttle_trip, schematics).
With iref missing, throttle and ready stay at avss. The path takes 0.12 mW enabled
at tt, and with throttle_en low 0.0066 uA at tt and 0.31 uA at ff, 1.32 V, 100 C
(``signoff sim`` of throttle_power, schematics). With the logic halving its activity
while throttle is high, the loop's period and duty at code 8 are given by the
throttle model and checked against one whole-circuit cycle by the throttle_loop
bench; ``make throttle-sweep`` records them over the codes in the throttle sweep
record.

ready and throttle are valid only once avdd is within its operating range; while
avdd ramps up either can pulse high, and ready can rise before avdd reaches 1.08 V.
With avdd in range, ready is high while the bias runs, the output common mode lies
within 125 mV of avdd/2, and a timer of about 0.7 us has run since both became true
with throttle_en high. The timer therefore counts from the moment the sensor's
outputs have settled. As the path turns on, the signal squarer's common-mode input
follows its signal inputs some 0.2 us late, and the squarer's outputs part by
several mV. For the first 0.15 us of the timer, counted by a timer of its own, the
filter capacitor is therefore parted from the squarer's output and held empty; it
then relaxes from zero to its quiet level in the remaining 0.55 us, 2.5 of its time
constants, before ready rises. Mismatch alone moves the output common mode by 34 mV
rms (20 samples at tt, operating points of the whole circuit, 68 mV at most), so the
window is 3.6 sigma wide. throttle is held low while ready or throttle_en is low.
The throttle path loads each output by 13.7 to 15.9 fF at 100 MHz with the outputs
driven apart, and 14.1 to 15.9 fF driven together, against its budget of 20 fF
(``signoff sim`` of throttle_load at the four corners, schematics). With the
throttle connected the differential margin at fast read 58.58 degrees against 58.72
without it (``signoff sim`` of loop_dm, extracted core).
