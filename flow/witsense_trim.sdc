# ============================================================================
# witsense_trim.sdc  --  code-pin delay budget of the trim logic
# ============================================================================

current_design witsense_trim

set codes  [get_ports {gain_code[*] offset_code[*]}]
set drives [get_ports {sel[*] dac[*] dac_b[*]}]

# ---------------------------------------------------------------- environment
# Each select drives the gates of two 5.5 um tap switches, and each DAC bit a
# steering pair, which 20 fF covers with margin.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $codes
set_load 0.020 $drives

# ---------------------------------------------------------------- code to drive
# There is no clock. The codes are static while the sensor runs and change only
# during trim, so a new code must reach the switches within 5 ns, far inside the
# 10 us settling of the analog part. Nothing samples the outputs, so the minimum
# delay is zero, and the hold slack is the fastest path at the fast corner.
# Without a clock the ports carry no input or output delay, so the flow warns
# that it finds no clock (FLW-0006, CTS-0082, CTS-0083) and that 11 inputs and
# 44 outputs lack a delay. The two budgets below still cover every path from a
# code pin to a drive.
set_max_delay 5.0 -from $codes -to $drives
set_min_delay 0.0 -from $codes -to $drives
