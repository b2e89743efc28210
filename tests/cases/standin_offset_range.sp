Stand-in trim deck: offset beyond the DAC's range

* ============================================================================
* standin_offset_range.sp  --  stand-in whose offset lies beyond the DAC
* ============================================================================

.param gain_code=15 offset_code=31 kcoup=0.67 didt_on=1
.param gain={3.5*exp(gain_code/31*ln(5.8/3.5))}
.param sens={7.64*gain/(3.5*exp(15/31*ln(5.8/3.5)))*kcoup/0.67*(1+0.02*(vdd-1.2))}
.param offset_mv={0.25*(offset_code-80)}

.include standin_drive.sp

* ---------------------------------------------------------------- signal path
* The divider halves the source at 27 C, so the source carries twice the output.
esig       src   0     drive 0   {didt_on*sens*10e-3*2}
xdiv       src   outp  0         standin_divider
voff       0     outn  dc {offset_mv*1e-3}

.control
set num_threads=1
tran 0.1n 90n
wrdata wave.txt v(outp,outn)
.endc
.end
