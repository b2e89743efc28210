Stand-in trim deck that writes no waveform

* ============================================================================
* standin_silent.sp  --  a trim deck without its wave.txt
* ============================================================================

.param gain_code=15 offset_code=31 kcoup=0.67 didt_on=1
.include standin_drive.sp
xdiv       drive outp  0         standin_divider
r1         outn  0     1k

.control
set num_threads=1
tran 0.1n 50n
.endc
.end
