* ============================================================================
* standin_quiet_body.spice  --  body of the stand-in quiet decks
* ============================================================================
* The point table and the .control section are appended by the bench.

vpoint     point       0     0
btemper    temperature 0     v = temper
bavdd      avdd        0     v = point_vdd(v(point))

* ---------------------------------------------------------------- outputs
* outp - outn in mV: 0.25 per offset code about zero, 4 per mV of series source,
* 0.01 per C away from 27 C, and 0.2 more at gain codes above 15.
bdiff      diff        0     v = 1e-3*(0.25*(point_offset(v(point)) - {zero}) + 4e3*point_series(v(point))
+                                + 0.01*(temper - 27) + (point_gain(v(point)) > 15.5 ? 0.2 : 0))
boutp      outp        0     v = v(avdd)/2 + {cm_shift} + v(diff)/2
boutn      outn        0     v = v(avdd)/2 + {cm_shift} - v(diff)/2
xdut       avdd        standin_macro shift={cmfb_shift}
