.. ============================================================================
.. failures.rst  --  design failures met and their fixes
.. ============================================================================

Design failures
===============

Each entry gives what was seen, its cause and the fix. All were met on the
schematic at the typical corner unless stated.

1. Common-mode loop oscillation and latch
-----------------------------------------

The first cut oscillated in common mode between the latched state (both outputs
near avdd, input pair cut off) and a low state, with a period near 100 ns.
The folding sinks carried 30 % more than designed because their fingers were
9 um wide against 2 um in the reference, and the narrow-width shift of the
threshold does not scale. The CMFB split had to leave its range, so the loop
ran open. Every current source now uses the finger width of its master (2 um
NMOS, 3 um PMOS).

2. Output common mode 140 mV low
--------------------------------

With equal fingers the loop settled, but at 0.46 V instead of 0.60 V. The NMOS
sources at L 1 um have an Early voltage near 2 V, so the sinks at 0.22 V of
drain voltage ran 7 % below the reference diode at 0.36 V while the PMOS copies
ran up to 13 % high. The CMFB must absorb the whole mismatch, and its
transconductance (about 0.2 mS referred to the output) turns 23 uA into 0.14 V.
The masters now sit under low-voltage cascodes at the copies' drain voltage, and
the fixed part of the folding sink was resized to leave the split mid-range.
The residual is 20 to 60 mV over the corners, above the 20 mV of the design
review, and stays open.

3. Reference divider pulled down by gate current
------------------------------------------------

An error-amplifier pair widened to 120 um drew enough gate tunnelling current
to pull the 12 kOhm reference node down by 33 mV. The pair was returned to 30 um.

4. Reference and sense dividers at different voltages
-----------------------------------------------------

A 7:2 divider from avdd does not match the sense divider, because rppd's
resistance depends on its voltage to the substrate. The reference is now a
replica of the sense divider hung from an avdd/2 midpoint.

5. Cascode bias leaving the top PMOS in triode
-----------------------------------------------

The first PMOS cascode bias left 0.16 V across the top current sources against
a 0.17 V saturation voltage. The bias diode was made longer and narrower.

6. Gain code not changed between loop-gain runs
------------------------------------------------

``alterparam`` followed by ``reset`` did not change a parameter passed to a
subcircuit instance, so both codes of the first loop_dm run were code 0. The
bench now sets the gain pins from one level source changed with ``alter``.

7. Common-mode loop broken at the wrong place
---------------------------------------------

Double injection at the CMFB split sinks read the loop as positive, because a
second common-mode loop (outputs, strings, input common mode, tail) closes on
the folding side of that break. The core now brings the CMFB sense inputs out on
their own ports, and loop_cm breaks every common-mode path at the outputs.

8. Bias masters with a zero-current state
-----------------------------------------

At slow_cold every start-up run ended with both outputs at avss. The low-voltage
cascodes of the bias masters take vbncas as their gate, and vbncas is fed from the
PMOS master that those cascodes enable, so the state with no current anywhere held.
A long PMOS that is always on now trickles about 0.1 uA into the vbncas diode.

9. Common-mode loop coupled through the PMOS bias line
------------------------------------------------------

After the fixes above the common-mode loop kept about 20 degrees of margin and rang
near 40 MHz after a 20 uA kick on both outputs. Its phase rose above the dominant
pole, which an ideal CMFB did not change but ideal bias voltages removed. Forcing
each bias line alone showed vbp as the cause: the drains of the second-stage loads
swing with the output common mode and moved every PMOS source of the first stage
through the shared line. The second-stage loads now have a master of their own
(vbpo), which brought the margin to 46 degrees.

10. Sense capacitors in the wrong ratio
---------------------------------------

The capacitor on the sense node was sized against one averaging capacitor instead
of the two in parallel, so above 30 MHz the sense ratio fell from 0.44 toward 0.29
with a phase lag. It is now 125 fF against two of 50 fF. With shorter CMFB diode and
split devices (L 0.5 um), which move the pole of the mirror node near 400 MHz, and a
0.8 kOhm nulling resistor, both loops hold 58 degrees or more at every corner.

11. Output common mode off avdd/2
---------------------------------

The CMFB turns any mismatch between the folding sinks and the pair plus cascode
currents into a common-mode error through a transconductance near 0.15 mS. The
tail's source-drain voltage and the split mirror's drain voltages differ from their
masters' by corner, so the error moves by about 50 mV across the corners. The fixed
part of the sink was set to centre the error (after the change of entry 12, 34
fingers give tt -23 mV, slow +16 mV, slow_cold -10 mV, fast -56 mV). A larger CMFB transconductance or cascoded
split devices are needed for the 20 mV of the design review. This stays open.

12. Bandwidth below 100 MHz at the slow corner
----------------------------------------------

The trim-code drivers of the testbenches first rose 1 ns into each run, so every
bench that works from the operating point alone (ac, cmrr, psrr, noise, linearity)
ran at gain code 0. With the codes static from the start, as the pins are in use,
the bandwidth at code 31 read 91 MHz at the slow corner. The tail went from 200 to
250 uA (gm1 about 2.1 mS), the second stage from 300 to 450 uA (gm2 about 4.5 mS, for
an output pole near 1.5 GHz) and the nulling resistor to 1.0 kOhm, which gives
105 MHz at slow while the differential margin at code 0 and fast stays near 59
degrees.

13. DC loop gain below 200 at the slow corner
---------------------------------------------

The loop_dm bench read a DC loop gain at code 31 of 137 at the slow corner, against
256 at tt, 371 at slow_cold and 327 at fast (209, 391, 566 and 501 at code 0). An
operating point at slow puts 0.167 V across the NMOS cascode of the folding branch
against its saturation voltage of 0.181 V. The second-stage gate sits one NMOS Vgs
(0.44 V) above avss and the folding node at 0.27 V, so the cascode has no room, its
gm/gds falls near 7 and the first stage loses most of its output resistance. The fix
needs room for the NMOS stack. The second stage now runs near gm/ID 6, so its Vgs
(0.55 V at slow) leaves the folding sink and cascode at least 50 mV past saturation,
and both cascodes moved to L 0.5. loop_dm now reads 236 at slow, 330 at tt, 372 at
slow_cold and 409 at fast at code 31 (``signoff sim`` of loop_dm, schematic).

14. Bias-master cascodes in triode when hot
-------------------------------------------

The operating-point bench put xn_refc, the low-voltage cascode of the NMOS master,
118 mV inside triode at ff 1.08 V 100 C and 44 mV at slow. A cascode stacked under the
master's own Vgs cannot clear two saturation voltages of about 190 mV each when the
NMOS threshold is low. The NMOS master is now a plain diode, and its copies sit under
cascodes whose gate comes from a replica (a sink-density diode under a cascode-type
diode), so the folding nodes stay near the master's Vgs. The cascode under the
vbpcas diode, which only carried bias current, was removed.

15. Output common mode moved by the master that feeds the PMOS line
-------------------------------------------------------------------

With the replica cascode bias in place, the NMOS copy that feeds the PMOS master kept
its first cascode at 1.75 um, four times the new replica's density. Its drain sat
115 mV below the master's and the PMOS line ran 5.6 % low at slow, so the output
common mode sat 52 mV high there. The cascode now runs at twice the OTA cascode
density, which keeps 50 mV of room at slow_cold and the error at 15 mV at slow. The
remaining spread comes from the input-pair tail, which copies a master at 0.25 V but
runs at 0.63 V at the fast corner, 9 % above it. The fast corner reads -42 mV against
the 20 mV asked, and the row stays open.

16. Phase margin at the fast corner after the cascodes grew
-----------------------------------------------------------

Longer cascodes (L 0.5) loaded the folding nodes and took the differential margin at
code 0 and fast from 60.1 to 57.0 degrees. The nulling resistor went from 1.0 to about
1.7 kOhm, which moves the left-half-plane zero near 0.4 GHz, and the Miller capacitors
from 320 to 270 fF. The margin is 60.6 degrees at fast and the bandwidth at code 31
is 121 MHz at slow (``signoff sim`` of loop_dm and ac, schematic).

17. Margins lost to the drawn wiring
------------------------------------

The first extraction of the drawn core added about 90 fF to each stage and folding
node and 52 fF to the CMFB mirror node, against the 5 to 8 fF of the estimates. The
differential margin at code 0 and fast fell to 53.5 degrees and the common-mode
margin to 48.6 degrees (``signoff sim`` of loop_dm and loop_cm, extracted core). The
nulling resistor went from 1.7 to 2.2 kOhm and the CMFB mirror devices from L 0.5 to
L 0.4, which gave 56.6 and 51.0 degrees there.

18. Metal2 notches beside narrow mirror fingers
-----------------------------------------------

The CMFB mirror first moved to L 0.4 with 0.8 um fingers, and the layout script's
gate straps then left eleven Metal2 notches under 0.21 um (rule M2.b) beside that row.
The fingers went back to 1 um, with the same 2.25 ratio of split to diode, and DRC
is clean.

19. Output common mode spread by the tail's drain voltage
---------------------------------------------------------

The operating-point bench put the output common mode 43 mV below avdd/2 at fast and
13 mV above it at slow (``signoff sim`` of opmargin, schematic). At code 31 the CMFB
split had to carry 39.3 uA at slow, 42.0 at slow_cold, 45.5 at tt and 52.5 at fast,
against 45 at balance: half the tail moved by 10 uA with the supply, because the tail
runs at 0.4 to 0.64 V of vds while its master runs at 0.24 V, and the DAC's common
current, which follows gm, moved by 3 uA. A tail at L 1 um (150 um and then 300 um
wide) no longer matched its L 0.5 master and spread the error over about 100 mV in
both cases. The fix gives the folding sinks a master of their own: two iref copies
pass through a replica tail and a replica input device whose gate sits at the input
common mode, into a diode at the sinks' density. The fixed sinks now carry the tail's
error with it, and the split mends only what is left.

20. Start-up pull-ups half on at the fast corner
------------------------------------------------

Once the output common mode sat near avdd/2 at fast, the common-mode margin there
fell to 17.6 degrees (``signoff sim`` of loop_cm, extracted core). The comparator
node of the start-up branch sat at 1.008 V with avdd at 1.32 V, so the 10 um pull-ups
had 0.31 V of Vsg and fed the second-stage gates. The comparator's copy of the
reference side runs at L 0.4 with nearly 1 V of vds, which adds a large share to its
copy, and with the error amplifier balanced it reached the 30 uA threshold. Before,
the error amplifier ran unbalanced towards the sense side at fast, which hid this.
The copy now has three fingers against four in the reference diode: the node sits
at 1.22 V, the margin is 47.3 degrees, and the start-up runs still settle within
4.5 us at every corner.

21. Common-mode loop coupled through the new sink master
--------------------------------------------------------

With the sinks on their own master, the common-mode margin at fast stayed 6 degrees
below that with the sinks on iref (47.3 against 53.2 degrees, loop_cm, extracted
core). vbp moves near the loop crossover through the gate capacitance of the tail and
loads, and the new master copied that into the sinks. A 16 kOhm resistor and a 1 pF
capacitor filter the sink gate line near 10 MHz, which gave 52.0 degrees at fast and
55.1 at tt.

22. Differential margin at the crossings after extraction
---------------------------------------------------------

The crossing record on the extracted core read 54.8 degrees of differential margin at
ff 1.32 V 100 C and 54.7 at ss 1.08 V 100 C with bcs passives, against 55 (``make
crossings``). A nulling resistor of 3.1 kOhm gave 58.2 and 58.4 degrees there, but
the core's own loop (core_loop, closed through the code-0 network) fell to 41 degrees
at slow_cold with a crossover near 490 MHz: above the zero the OTA's gain flattens
near gm1 times the resistor, and times the feedback factor that plateau neared one.
At 2.6 kOhm the core loop read 57.4 degrees at slow_cold. The resistor is now about
2.4 kOhm (rppd, 9.3 um), which gives 55.8 and 55.7 degrees at the two crossings,
57.0 at fast and 65.2 degrees in the core loop at slow_cold (``signoff sim`` of
loop_dm and core_loop, extracted core).

23. Gain law at the hot crossings with best-case passives
---------------------------------------------------------

The feedback network read 0.383 % of gain-law error at ff 1.08 V and 1.32 V 100 C
and at ss 1.08 V 100 C with bcs passives, against 0.3 (``make crossings``, fbnet,
schematic of the network). The spiral's R2/2 is copper and rises 28 % from 27 to
100 C, while the rppd sections hardly move and fall with the bcs passives. Its share
of the code-31 denominator therefore ran from 0.74 % at slow_cold to 1.38 % at the hot
bcs crossings, and a ladder fitted at 27 C left that whole spread on one side. The
runs below are ``signoff sim`` of fbnet at the four corners and seven crossings, and
of loop_dm and ac where the network grew (extracted core).

- R2/2 taken at 10.6 Ohm, the middle of its share, in place of 10 Ohm: 0.328 % at
  slow_cold and ss 1.32 V -20 C, because a spread of 0.65 % cannot be centred within
  0.3 % of the law.
- Rin from 23 to 29 series groups (1252 Ohm) with R2/2 at 10.6 Ohm, so the copper
  takes a fifth less of the denominator: 0.267 % everywhere, but a differential margin
  of 54.3 degrees at ss 1.08 V 100 C bcs, as the larger network lowers the sum node's
  pole.
- The lead capacitor scaled to keep R_above Cf (5.59 um): 51.1 degrees at that
  crossing, so the zero must move down rather than stay. At 7.0 um the margin was
  57.9 degrees there and 61.1 at fast, but the bandwidth fell to 106 MHz at slow.

The network now has Rin of 29 groups, R2/2 at 10.6 Ohm and a 6.6 um lead capacitor
(65 fF). These runs gave a law error of at most 0.267 %, 58.7 degrees at fast and 55.9
at the lowest crossing, 113.8 MHz at slow and 57.8 degrees in core_loop at slow_cold.

24. Model's closed loop slower than the transistors
---------------------------------------------------

The first model put every capacitance of the network on the sum node, fitted to the
feedback factor at 200 MHz. At tt and code 15 its closed loop read 164 MHz and a
delay of 1.41 ns, against 192 MHz and 1.35 ns in the ac bench on the schematic, and
the strap current rebuilt from the 10 ns burst stayed 2.2 % of its peak off. A least
squares fit from 10 to 200 MHz gave 169 MHz and 1.38 ns. The string's capacitance
sits at the selected tap and the switch drains and the OTA gate sit behind the tap
switch (about 306 Ohm), and with that split the model read 195 MHz. With the lag
series cut after s^2 the 10 ns burst still read 2.13 %, and a least squares fit of
a1 and a2 to the transistor record itself read 2.05 %. The model's s^3 term brought
it to 1.41 %, and the rebuild now uses three terms. A fourth term made it worse
(5.5 %), as the series then follows the loop's unmodelled behaviour above 1 GHz.

25. Squarer common mode taken from the attenuator's own midpoint
----------------------------------------------------------------

The first attenuator ran outp, R1, sig_p, R2, cm, R2, sig_n, R1, outn with cm to
avss, and the signal squarer took cm as its common mode. The common-mode current
through R2 put sig_p and sig_n 0.14 V above cm at tt, so the squarer's quad sat far
off balance with the rail quiet (sq 0.05 V against 0.40 V on its loads, operating
point at tt, schematic). Each side now has its own divider to avss, and cm is the
midpoint of a 300 kOhm averaging pair that carries no DC current.

26. Ladder current off by half at the fast corner
-------------------------------------------------

The ladder's units were 0.15/0.5 um fingers copied from vbp, whose master has 3 um
fingers. The narrow fingers moved with the corner, and code 8's release tap read
+6.6 % at tt, -11.7 % at slow and +52 % at fast against its design value (block runs
of the throttle path, schematic), which took the fast thresholds 44 to 49 % high. A
local master of 20 such fingers now takes one 5 uA finger's copy of vbp, so the
units hold 1/20 of it at every corner. The measured unit is 290 nA at tt, 16 % above
1/20 because of the units' higher drain voltage, and the ladder's sections are
computed for it.

27. Zero-trim step too coarse for code 0's release
---------------------------------------------------

With the zero trim entering 1/20 of the replica load, code 0's assert level was 4.3
trim steps wide at tt, and half a step of rounding moved its release threshold by
up to 12 % of mean square. The tap is now 1/40 of the load, which gives 7.5 to 10.3
steps at the four corners (throttle_trip, nominal part, schematic).

28. Release threshold moved by the hysteresis step
--------------------------------------------------

With the three hysteresis units switched off entirely, the ladder's midpoint, and
with it the replica's common mode, fell by about 90 mV while throttle was high. The
replica's pedestal then differed from the one that the zero trim had cancelled with
throttle low, and code 0's release read 12.6 % (slow_cold) and 13.7 % (slow) above
its assert level over 1.43 (throttle_trip, nominal part). The three units now pass
straight into the bottom resistor while throttle is high, which holds the midpoint
within about 20 mV. The same runs then read 4.2 % at slow, 2.9 % at tt and 2.3 %
at fast.

29. Time step too small in the throttle path's ramps
----------------------------------------------------

The slow ramps of throttle_trip stopped at slow and slow_cold with a time step too
small at the comparator's edges (node iref). A shunt of 1 TOhm on every node and a
gmin of 1e-11 S let the same decks finish; each was tried on the failing runs alone
before it went into the deck.

30. Zero trim of the throttle on mismatch samples
-------------------------------------------------

The nominal part trims well, but mismatch samples at tt do not. With the zero trim
entering 1/40 of a replica load, two of the first ten samples had a pedestal beyond
the low end of the 8-bit trim, one read 30 % at code 0 after a zero set from a flip
at code 8 near the bottom of the range, and three read 11.5 to 17.2 % (``signoff
sim`` of throttle_trip, schematics). Three attempts were made. At 1/20 the range was
wide enough but code 0's release moved by up to 12 % of mean square with half a
step of rounding. At 1/40 the rounding fell below 6 % but the range lost two
samples. Comparator pairs of 16 um2 a device, to shrink the comparator's share of
the spread, made the nominal part worse (10.5 % at tt, from its slower sweep
crossings) and were undone. The next step is a ninth trim bit at the 1/40 step, and
a replica squarer of larger devices than the signal squarer, whose gates are not
limited by the outputs' load. The mismatch rows stand in signoff/pending until then.

31. Linearity sweep through the throttle's trip
-----------------------------------------------

With the throttle connected, the linearity row read 1.09 % at tt, -20 C and 1.08 V
in a whole sign-off run, where it had read 0.0012 %. The output stepped by 6 mV at
one point of the DC sweep and kept that offset to the end. At that point the
comparator trips, Newton's method did not reach the other branch of the hysteresis
within the sweep's iteration limit, gmin and source stepping failed, and ngspice
fell back to a transient operating point. That transient left 2.2 mV across the
coupled spiral, which a DC sweep then kept as if it were a source. Operating points
at the same two inputs showed no step. The deck now sweeps a coupler written
without its inductors, which are shorts at DC, and gives each point 200 iterations.
A shunt of 1 TOhm on every node, tried first, made the fallback happen again. The
four corners then read 0.0012 % (``signoff sim`` of linearity, schematics).

32. Operating points on mismatch samples with the throttle enabled
------------------------------------------------------------------

In a whole sign-off run the cmrr run of tt sample 11 had not found its operating
point after 30 minutes, and five offset samples lost runs to a time step too small
at the initial point. Each failed gmin and source stepping and fell back to a
transient operating point. Operating points of samples 8 and 11 converged at once
with the hysteresis switches held in one state, so the comparator's latch was the
cause: gmin and source stepping carry the comparison through its hysteresis band,
where the solution folds. A shunt of 1 TOhm on every node let the transient
fallback finish in about 1.5 minutes, but in a whole run 8 of 19 cmrr samples still
fell back, and nodesets of 184 throttle nodes at the nominal part's values did not
help. The three hysteresis units now reach their steering switches through a
transmission gate of the narrowest devices that ready closes, so an operating point
with ready low holds no latch. Twelve cmrr samples at tt then converged at once, and
the nominal part's thresholds stayed within 3.7 % at tt, slow and fast
(``signoff sim`` of cmrr and throttle_trip, schematics). Four other forms were tried
and undone. Switches driven from the gated output, or a comparator inverter gated by
ready, made the first assert of a slow ramp chatter or stop with a time step too
small. A plain NMOS pass in the units' drain, of 2 um or 0.15 um, lost the
hysteresis at slow and slow_cold, where it barely conducts at the ladder's top. A
PMOS switch at the units' sources left the operating points as they were. The
sensor's own benches also run the throttle at its top code, where fewer samples
assert on a quiet rail with the zero untrimmed. At slow_cold the code 15 ramp then
stopped at its release with a time step too small, and a shunt of 0.1 fF on every
node of the path's deck let it finish. The same runs showed ready low on sample 11:
mismatch moves the output common mode by 34 mV rms and 68 mV at most over the 20
samples, beyond the window of 50 mV, which is now 125 mV.

33. The hysteresis fault stopped the trip bench
-----------------------------------------------

With the planted fault of the hysteresis sense, the comparator relaxes at about
70 ns a cycle between the two levels of the ramp, and the ramp at slow_cold stopped
with a time step too small after some hundred edges, so the fault counted as not
caught. Each ramp of throttle_trip now ends at the first release after the first
assert past the quiet rail, which is all its figures need. The faulted path then
read 32 % at slow_cold (``signoff sim`` of throttle_trip), and the nominal part's
figures at tt did not change (1.96 % and 2.95 %). After the transmission gate of
note 32 the faulted ramp stopped again at slow_cold, before its first assert, in a
whole sign-off run. A ramp that ngspice stops with a time step too small is now run
once more with a gmin of 1e-10 instead of 1e-11, and the command's log names the
run. The faulted path then read 32 % at slow_cold again; the nominal part's runs did
not need it.

34. The planned throttle amplifier did not close
------------------------------------------------

A PMOS pair with rppd loads to avss has about 0.3 V on its loads, so its gain is at
most gm/ID times 0.3 V, near 5 at gm/ID 17, short of the 5.6 that code 0 needs. A
pair large enough for that gain puts 60 to 80 fF, Miller term included, behind the
attenuator's 22 kOhm, which holds the input pole under 150 MHz. A switched
degeneration carries the signal current, and taps on the load string leave the
drains 0.9 V apart at code 15's peak. The amplifier is now two fixed-gain PMOS
stages behind the attenuator, whose averaging string is the code ladder, so every
code's threshold reaches the stages at the same level.

35. A constant-gm reference did not hold the gain
--------------------------------------------------

A PMOS beta multiplier with an rppd resistor held gm x R of a device at its own
density only within about 17 % over the four corners, at L 0.13, 0.3 and 0.5 um
(standalone ngspice runs, schematic). With 2/gm the larger part of each stage's
gain, that is several times the 3 % row. A servo now sets the tail currents so
that one unit of the stages, with 20 mV between its gates, gives 2.75 times that
between its drains. At 20 mV and 40 mV the residual of its error amplifier was up
to 3 % of the target, because the mirror had to carry a current ratio that moved
with the corner; the amplifier's tail is now a copy of the tails' own master. The
replica's drains were first loaded by half the normalised resistance of the stages'
and the gain still spread 6 % over the corners, mostly at slow_cold, where the
devices' output resistance is highest; equal normalised loads brought the spread
to about 1 %.

36. The servo's second operating point
--------------------------------------

The first operating point at code 0 found the servo at full current, with the
replica's drains near 0.96 V and the error amplifier's pair cut off, and a gain of
1.6e-4. A limiter now caps the master's current. At ff, 1.08 V and 100 C, where
the unit needs the most current, the operating point still settled on the limiter
at 20 uA, where the replica's drains rise until its gain falls short of the target.
The cap is now 15 uA and the degeneration three eighths of the first value, so that
corner needs 12.1 uA. There the gain still read 4.9 % high with 51 mV of margin
(signoff sim of throttle_gain at ff_1v08_100c), because the replica's devices sat
nearer saturation than the stages'. Its gates now sit at 0.34 V. A supply ramp
with the servo running reached the same unit current as the operating point at
tt, slow_cold and that corner (standalone ngspice runs, schematic).

37. Bandwidth of the code ladder
--------------------------------

With 40 kOhm a side in the attenuator, the tap node set a pole near 200 MHz at
code 8, and the whole amplifier reached 125 MHz at tt. Switches of twice the
width made it 126 MHz against 160 MHz, because their junctions load the tap nodes.
The attenuator is now 13 kOhm a side with a 26 kOhm half string, which draws 23 uA
from each output, and code 8 reads 153 MHz at slow_cold (standalone ngspice run of
throttle_gain, schematic).

38. Headroom of the second stage's tails
----------------------------------------

At slow the second stage's tails kept -1 to 37 mV past saturation, because the first
stage's output common mode rose with rppd's sheet to 0.38 V. The tails now have four
fingers of L 0.3 um a unit, the loads are set from the replica's, and the
degeneration is smaller, which leaves 70 mV at slow (signoff sim of throttle_gain).
The law then read 2.07 % at slow_cold, code 0, where the stages carry the least
current. The second stage now has twice the degeneration of its units, and the law
reads 1.60 % there.

39. Ringing of a three-stage comparator near its trip
-----------------------------------------------------

A comparator with second and third gain stages after the difference amplifier, both
taking their sinks from x, rang at about 10 MHz with a growing swing as the code 0
ramp of throttle_trip approached its release at tt, and ngspice stopped the run with
a time step too small. The third stage's drain fed back through the gate capacitance
of its sink into x, which is also the second stage's input, and that loop is
positive. A sink taken from xb, a diode of the mirror's device fed by one tail
through a replica pair of input devices, removed the loop, and a DC sweep of the
path at code 0 then tripped within 20 uV of the replica level in both directions
(ngspice, tt, schematics).

40. Replica glitch at a hysteresis switch
-----------------------------------------

With the second and third stages of note 39 made small for a fast response at small
overdrive, throttle fell again within 9 ns of its first assert on the code 0 ramp
(tt). When comp switches, the hysteresis units' node swings by about 0.65 V, mid
steps by 16 mV before the taps follow, and the replica squarer gave a 2 mV glitch of
the wrong sense for about 5 ns. A 0.1 pF cmim across the replica loads (10 ns)
filtered it.

41. Release at code 0 with the three-stage comparator
-----------------------------------------------------

With the comparator of notes 39 and 40 the nominal part released at code 0 about
11 % (tt and fast) and 16 % (slow) below its assert level over 1.43, against 10 %,
while the asserts held within 10 % and the nominal part at 1.32 V and 100 C held
within 6 % (``signoff sim`` of throttle_trip, schematics). The first comparator's
trip moves with its state: it releases about 50 uV early, which at code 0 is 15 %
of the release level in mean square and offsets the filter's lag and the half code
by which the trim's sweep places each flip low. The new comparator's trip does not
move, so these errors show. Near the release comp also hung at mid-rail for up to
0.7 us at slow, where neither hysteresis switch conducts, the cascoded hysteresis
units starve, mid falls and the replica level follows the signal down. Removing
that cascode (no release at slow) or putting three inverters on the comparator's
output (chatter at the assert) made it worse. At slow_cold the zero sweep stopped
with a time step too small at its flip. The release at code 0 is set by a zero-trim
step of about 11 % of code 0's level in mean square, which the level-normalised
path removes, so the comparator and the ladder keep their first form until that path
is built, and the three-stage comparator is not in the netlist.

42. ready ahead of the filter at power-up
-----------------------------------------

With the timer on a copy of the local master's finger, ready rose 0.92 us into the
1 us supply ramp of throttle_startup, with di/dt at twice the code 8 level from the
start, and throttle asserted 303 ns after ready against 120 ns (``signoff sim`` of
throttle_startup, tt, schematics). The first timer's 4 us had hidden the filter's
charge from zero after power-up. The timer is now held full until the bias is
present and the output common mode lies within its window, so it counts the
path's settling from the moment the sensor's outputs have settled. With 0.2 pF
throttle still followed ready by 136 ns at fast, where the window opens near the
end of the supply ramp and the ladder's master and the zero-trim sources on vbt
settle after the bias detector has tripped. The timer's capacitor is now 0.3 pF,
about 0.55 us, and throttle follows ready by 85.6 ns at fast and under 0.5 ns at
the other corners, while ready rises 473 to 573 ns after throttle_en (``signoff
sim`` of throttle_startup and throttle_enable at the four corners, schematics).

43. A coarse zero search latched on the trim's own charge
---------------------------------------------------------

To save CPU time the zero trim's search was split into a coarse sweep of 16 codes a
step and a fine sweep through the step where throttle first rose. On the first
throttle it found the same codes as the sweep of one code a step at tt. Once the
zero-trim sources took their gates from the local master, each jump of 16 codes
coupled enough of the switched sources' charge into vbt to assert the comparator
early, and the hysteresis held that assert up to some 25 codes above the flip at
thr_code 8, so the fine sweep found no flip at slow, slow_cold and fast and on 62 of
80 samples (``signoff sim`` of throttle_trip). The search is again one code a step,
40 ns each.

44. The offset bench's DC session on mismatch samples
-----------------------------------------------------

The offset trims and checks were taken from DC operating points of the whole macro
in one ngspice session, each refused when the output common mode left ready's
window or the CMFB's sense node lay more than 25 mV from its reference. On samples 1
and 2 at tt and sample 1 at slow it read every figure of the transient bench in
half its time. In a whole run of ``.ci/run`` on a clean clone, with the throttle's
local master, 3 of the 20 samples at tt read the sense node 27 to 30 mV from its
reference, beyond that check, and sample 2 stopped with a time step too small at
-20 C, so the binding offset row had no value on 4 samples. The offset bench is
its quiet transient again. The trim's two offset probes at the nominal part keep
the DC session, which met every corner in the same run.

45. throttle after each enable on a quiet rail
----------------------------------------------

Raising throttle_en with the strap current constant at thr_code 0 left throttle
high for 260 to 485 ns after ready rose (whole circuit and throttle path alone, the
four corners, schematics). cm reaches the signal squarer through the 2 x 300 kOhm
averaging pair and the squarer's gates, while sig_p and sig_n follow the attenuator
within a few ns. When the path turns on, cm stays above them for some 0.2 us (17 mV
at 0.1 us after throttle_en, 3 mV at 0.2 us, slow), the squarer's common-mode pair
starves, and the filter held 8 to 11 mV of difference at 0.2 us, which its 200 ns
time constant had not removed when the 0.55 us timer ended. A filter that starts
from zero must also reach its own quiet level, up to 7 mV from zero on the mismatch
samples (operating points of six samples at tt).

The filter capacitor now sits behind a series switch. A unit of its own from the
timer's feed empties 0.1 pF in about 0.15 us, counting from the same moment as the
settling timer; until then the switch parts the capacitor from sq_sig and a second
switch holds it empty, so it keeps none of the turn-on difference. It is then
switched back and relaxes from zero to the pedestal, and the settling timer, now
0.52 pF, holds ready low for about 0.55 us more, 2.5 time constants. The capacitor
carries no current at DC and nothing else reads the switch's timer, so no operating
point depends on them. The first cuts failed (ngspice runs of the path alone at the
four corners, and operating points of the whole circuit's decks of a run of
``.ci/run``, each with the comparator replaced):

- An NMOS pair on the comparator's first stage that steered a tail into the filter's
  loads while the timer ran, with the replica lowered by 5 mV, held throttle low on
  the nominal part and on the 15 samples at tt that trim. But the whole circuit's
  operating points no longer converged by gmin or source stepping, ngspice fell back
  to a transient operating point that took 15 to 28 minutes a deck, and a whole run
  of ``.ci/run`` did not finish in two hours.
- A switch across the filter (sq_sig to cm_sig), released by settled, with the same
  second timer, held throttle low at the four corners, but it set the filter's DC
  difference in the reset state that gmin stepping passes through. The operating
  point of one of the 36 decks (a different one for each timer arrangement) fell
  back to a transient operating point that had not finished after 15 minutes.
- Holding cm on both signal inputs until settled kept the squarer balanced and
  throttle low, with ready 0.47 to 0.58 us after throttle_en, but 32 of the 36
  operating points failed gmin and source stepping, and 33 with the window detector
  reading cm apart from the squarer.
- The same switch across the filter released when the bias and window first hold,
  with no second timer, converged on all 36, but released inside the lag, and
  throttle rose for 10 to 414 ns.
- The series switch driven from the settling timer, shortened to 0.1 pF, with ready
  on a second timer of 0.52 pF, held throttle low and converged on the 36 AC, CMRR,
  linearity and loop decks, but in a whole run of ``.ci/run`` the offset bench's
  operating point at sample 1, 100 C, 1.32 V failed gmin and source stepping and
  its transient operating point stopped with a time step too small.

With ready on the settling timer as before and the switch on a timer of its own,
the operating points of that run's 36 AC, CMRR, linearity and loop decks, its 123
offset decks and its 29 trim decks converge with no failed step. throttle stays low
on a quiet rail after throttle_en at every corner, and ready rises 707 to 886 ns
after throttle_en (``signoff sim`` of throttle_enable). With the switch held
closed (the planted fault comparator_filter_switch_closed, ngspice runs of the path
alone), throttle still rose for 3 to 8 ns at the four corners behind the same
settling timer.

The switch's 1.5 kOhm in series with the capacitor moved the listed hot case at tt
(1.32 V, 100 C, 27 C trim): code 0 now releases at 0.65 mA/ns against 0.72, an
error of 69.5 % against 66.6 %, and asserts at 3.07 against 3.08 mA/ns
(``signoff sim`` of throttle_trip at tt); the thresholds at 27 C did not move.
