* ============================================================================
* harness.spice  --  strap, spiral, reference and code drivers
* ============================================================================

* ---------------------------------------------------------------- code bit
.func codebit(code, bit) {floor(code/pow(2, bit)) - 2*floor(code/pow(2, bit + 1))}

* ---------------------------------------------------------------- mutual inductor
* Package and strap from vdig to the digital load, spiral floating between inp and inn.
* R2 is 20 Ohm at 27 C with the copper tempco, which gives Q 4.5 at 1 GHz. vseries
* is a source in the spiral, 0 V unless a deck sets series (in V). The linearity
* bench sweeps it and the offset bench sets it.
.subckt witsense_coupler vdig load inp inn avss kcoup=0.67 series=0
lpkg       vdig      pkg        1n
rpkg       pkg       strap_top  0.1
l1         strap_top strap_mid  0.5n
r1         strap_mid load       0.08
l2         inp       spiral_mid 14.4n
vseries    spiral_mid spiral_r  {series}
r2         spiral_r  inn        20 tc1=3.9e-3
k12        l1        l2         {kcoup}
css_top    inp       strap_top  50f
css_bottom inn       load       50f
csub_p     inp       avss       15f
csub_n     inn       avss       15f
.ends witsense_coupler

* ---------------------------------------------------------------- digital load
* The load current is the integral of a di/dt waveform with 0.3 ns edges, given in
* mA/ns by the node didt. idle is the quiet current in A.
.subckt witsense_load load avss didt idle=50m
gint       0         charge     didt      0    1
cint       charge    0          1
rint       charge    0          1e12
bload      load      avss       i = {idle} + 1e6*v(charge)
.ends witsense_load

* ---------------------------------------------------------------- reference current
* 10 uA from a source with 1 MOhm and 1 pF of output impedance.
.subckt witsense_iref iref avdd avss
isrc       avdd      iref       10u
rsrc       iref      avss       1meg
csrc       iref      avss       1p
.ends witsense_iref

* ---------------------------------------------------------------- trim code drivers
* Each pin is driven through 1 kOhm from a static level, as in use, so operating
* points and AC runs see the code too.
.subckt witsense_codes g0 g1 g2 g3 g4 o0 o1 o2 o3 o4 o5 avss gain_code=15 offset_code=31 level=1.2
vg0 sg0 avss dc {level*codebit(gain_code, 0)}
vg1 sg1 avss dc {level*codebit(gain_code, 1)}
vg2 sg2 avss dc {level*codebit(gain_code, 2)}
vg3 sg3 avss dc {level*codebit(gain_code, 3)}
vg4 sg4 avss dc {level*codebit(gain_code, 4)}
vo0 so0 avss dc {level*codebit(offset_code, 0)}
vo1 so1 avss dc {level*codebit(offset_code, 1)}
vo2 so2 avss dc {level*codebit(offset_code, 2)}
vo3 so3 avss dc {level*codebit(offset_code, 3)}
vo4 so4 avss dc {level*codebit(offset_code, 4)}
vo5 so5 avss dc {level*codebit(offset_code, 5)}
rg0 sg0 g0 1k
rg1 sg1 g1 1k
rg2 sg2 g2 1k
rg3 sg3 g3 1k
rg4 sg4 g4 1k
ro0 so0 o0 1k
ro1 so1 o1 1k
ro2 so2 o2 1k
ro3 so3 o3 1k
ro4 so4 o4 1k
ro5 so5 o5 1k
.ends witsense_codes
