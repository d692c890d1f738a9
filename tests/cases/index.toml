# Known-answer cases for model/measure.py, written by tests/cases/make_cases.py: regenerate, never edit.
# Each [[case]]: func, file (in this folder) and the function's arguments; either expect
# (figures) with tol (absolute, same units), or raises (a substring of the MeasureError
# message; line = the line the message must name); why = the hand computation.

[[case]]
name = "eye_ramp"
func = "eye"
file = "eye_ramp.txt"
ncols = 2
ui = 1.25e-10
t0 = 2.5e-10
bits = "1111111000000100000110000101000111100100010110011101010011111010000111000100100110110101101111011000110100101110111001100101010"
skip_bits = 0
expect = { height_v = 0.4, t_best = 6.25e-11, width_ui = 1.0, vref = 0.5, nbits = 127 }
tol = { height_v = 0.0005, t_best = 4.8828125e-13, width_ui = 0.004, vref = 0.0001, nbits = 0 }
why = "levels reached between edges: height 0.70 - 0.30 = 0.40 V, flat from 12.5 to 112.5 ps, so t_best is its middle 62.5 ps; settled mid-level 0.50 V; every edge crosses 0.50 V on a bit boundary, so the opening at 0.50 V is the whole UI"

[[case]]
name = "eye_ramp_vref060"
func = "eye"
file = "eye_ramp.txt"
ncols = 2
ui = 1.25e-10
t0 = 2.5e-10
bits = "1111111000000100000110000101000111100100010110011101010011111010000111000100100110110101101111011000110100101110111001100101010"
skip_bits = 0
vref = 0.6
expect = { height_v = 0.4, t_best = 6.25e-11, width_ui = 0.9, vref = 0.6 }
tol = { height_v = 0.0005, t_best = 4.8828125e-13, width_ui = 0.004, vref = 1e-12 }
why = "at 0.60 V (3/4 of the swing) rising edges cross tr/4 = 6.25 ps after the boundary and falling edges 6.25 ps before the next: width (125 - 12.5) / 125 = 0.90 UI"

[[case]]
name = "eye_ramp_vref080"
func = "eye"
file = "eye_ramp.txt"
ncols = 2
ui = 1.25e-10
t0 = 2.5e-10
bits = "1111111000000100000110000101000111100100010110011101010011111010000111000100100110110101101111011000110100101110111001100101010"
skip_bits = 0
vref = 0.8
expect = { height_v = 0.4, width_ui = 0.0 }
tol = { height_v = 0.0005, width_ui = 0.0 }
why = "0.80 V is above every one: no opening at that level, width 0 (height unchanged)"

[[case]]
name = "eye_dcd"
func = "eye"
file = "eye_dcd.txt"
ncols = 2
ui = 1.25e-10
t0 = 2.5e-10
bits = "1111111000000100000110000101000111100100010110011101010011111010000111000100100110110101101111011000110100101110111001100101010"
skip_bits = 0
expect = { height_v = 0.4, t_best = 6.25e-11, width_ui = 0.92, vref = 0.5 }
tol = { height_v = 0.0005, t_best = 4.8828125e-13, width_ui = 0.004, vref = 0.0001 }
why = "zeros are full from 5 + 12.5 = 17.5 ps to 125 - 5 - 12.5 = 107.5 ps, ones longer: height 0.40 V with t_best 62.5 ps; at 0.50 V a zero is entered 5 ps late and left 5 ps early: width (125 - 10) / 125 = 0.92 UI"

[[case]]
name = "eye_slewlim_open"
func = "eye"
file = "eye_slewlim_open.txt"
ncols = 2
ui = 1.25e-10
t0 = 2.5e-10
bits = "1111111000000100000110000101000111100100010110011101010011111010000111000100100110110101101111011000110100101110111001100101010"
skip_bits = 0
expect = { height_v = 0.24, t_best = 6.25e-11, width_ui = 0.75, vref = 0.5, nbits = 127 }
tol = { height_v = 0.0005, t_best = 4.8828125e-13, width_ui = 0.004, vref = 0.0001, nbits = 0 }
why = "the lowest one is a lone one after two or more zeros (from 0.30 V): it peaks at 0.30 + 0.32 = 0.62 V at mid-UI; the highest zero mirrors it at 0.38 V: height 0.24 V at 62.5 ps. At 0.50 V: that one crosses 0.20/0.32 = 0.625 UI after its launch (0.125 UI into the bit) and falls back through 0.50 V 0.12/0.32 = 0.375 UI after its peak (0.875 UI): width 0.75 UI"

[[case]]
name = "eye_slewlim_vref055"
func = "eye"
file = "eye_slewlim_open.txt"
ncols = 2
ui = 1.25e-10
t0 = 2.5e-10
bits = "1111111000000100000110000101000111100100010110011101010011111010000111000100100110110101101111011000110100101110111001100101010"
skip_bits = 0
vref = 0.55
expect = { height_v = 0.24, t_best = 6.25e-11, width_ui = 0.4375, vref = 0.55 }
tol = { height_v = 0.0005, t_best = 4.8828125e-13, width_ui = 0.004, vref = 1e-12 }
why = "at 0.55 V the lone one crosses 0.25/0.32 = 0.78125 UI after launch (0.28125 UI) and falls through it 0.07/0.32 = 0.21875 UI after the peak (0.71875 UI); zeros stay below 0.55 V over that span: width 0.4375 UI"

[[case]]
name = "eye_slewlim_closed"
func = "eye"
file = "eye_slewlim_closed.txt"
ncols = 2
ui = 1.25e-10
t0 = 2.5e-10
bits = "1111111000000100000110000101000111100100010110011101010011111010000111000100100110110101101111011000110100101110111001100101010"
skip_bits = 0
expect = { height_v = -0.08, t_best = 6.25e-11, width_ui = 0.0, vref = 0.5 }
tol = { height_v = 0.0005, t_best = 4.8828125e-13, width_ui = 0.0, vref = 0.0001 }
why = "a lone one after three or more zeros reaches only 0.30 + 0.16 = 0.46 V, a lone zero 0.54 V: closed, height 0.46 - 0.54 = -0.08 V (reported, not clipped), width 0; runs of three settle (0.16 * 3 > 0.40), so the mid-level is still 0.50 V"

[[case]]
name = "eye_preamble_skipped"
func = "eye"
file = "eye_ramp_preamble.txt"
ncols = 2
ui = 1.25e-10
t0 = 2.5e-10
bits = "101010101111111000000100000110000101000111100100010110011101010011111010000111000100100110110101101111011000110100101110111001100101010"
skip_bits = 8
expect = { height_v = 0.4, t_best = 6.25e-11, width_ui = 1.0, vref = 0.5, nbits = 127 }
tol = { height_v = 0.0005, t_best = 4.8828125e-13, width_ui = 0.004, vref = 0.0001, nbits = 0 }
why = "skip_bits = 8 leaves out the preamble: the eye of eye_ramp (the first PRBS bit's edge starts from 0.50 V, which only moves its crossing earlier)"

[[case]]
name = "eye_preamble_folded"
func = "eye"
file = "eye_ramp_preamble.txt"
ncols = 2
ui = 1.25e-10
t0 = 2.5e-10
bits = "101010101111111000000100000110000101000111100100010110011101010011111010000111000100100110110101101111011000110100101110111001100101010"
skip_bits = 0
expect = { height_v = 0.0, t_best = 5.9375e-11, width_ui = 0.0, vref = 0.5, nbits = 135 }
tol = { height_v = 0.0005, t_best = 4.8828125e-13, width_ui = 0.0, vref = 0.0001, nbits = 0 }
why = "folding the preamble puts ones and zeros at 0.50 V: lowest one = highest zero = 0.50 V from 0 to 118.75 ps (the last preamble bit, a zero at 0.50 V, starts rising into the first PRBS one 6.25 ps before its UI ends), so height 0 with t_best 59.375 ps, width 0; the settled levels come from runs of three, all in the PRBS: mid-level 0.50 V"

[[case]]
name = "eye_refuse_one_value"
func = "eye"
file = "eye_ramp.txt"
ncols = 2
ui = 1.25e-10
t0 = 2.5e-10
bits = "1111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111"
skip_bits = 0
raises = "only one value"
why = "a pattern of ones alone has no eye"

[[case]]
name = "eye_refuse_few_bits"
func = "eye"
file = "eye_ramp.txt"
ncols = 2
ui = 1.25e-10
t0 = 2.5e-10
bits = "1111111000000100000110000101000111100100010110011101010011111010000111000100100110110101101111011000110100101110111001100101010"
skip_bits = 120
raises = "need at least 8"
why = "bits 120..126 are 7 bits"

[[case]]
name = "eye_refuse_short_wave"
func = "eye"
file = "eye_ramp.txt"
ncols = 2
ui = 1.25e-10
t0 = 1.54375e-08
bits = "1111111000000100000110000101000111100100010110011101010011111010000111000100100110110101101111011000110100101110111001100101010"
skip_bits = 0
raises = "need at least 8"
why = "from that t0 only 7 whole UIs remain in the waveform"

[[case]]
name = "eye_refuse_ui"
func = "eye"
file = "eye_ramp.txt"
ncols = 2
ui = 0.0
t0 = 2.5e-10
bits = "1111111000000100000110000101000111100100010110011101010011111010000111000100100110110101101111011000110100101110111001100101010"
skip_bits = 0
raises = "ui must be > 0"
why = "no UI"

[[case]]
name = "t0_ramp"
func = "find_t0"
file = "eye_ramp.txt"
ncols = 2
ui = 1.25e-10
bits = "1111111000000100000110000101000111100100010110011101010011111010000111000100100110110101101111011000110100101110111001100101010"
t_lo = 2e-10
t_hi = 3e-10
expect = { t0 = 2.5e-10 }
tol = { t0 = 1.220703125e-13 }
why = "the correlation peaks where the waveform at the rising boundaries balances it at the falling ones about the mid-level; edges alike crossing 0.50 V on the boundaries balance exactly at t0"

[[case]]
name = "t0_dcd"
func = "find_t0"
file = "eye_dcd.txt"
ncols = 2
ui = 1.25e-10
bits = "1111111000000100000110000101000111100100010110011101010011111010000111000100100110110101101111011000110100101110111001100101010"
t_lo = 2e-10
t_hi = 3e-10
expect = { t0 = 2.500793650793651e-10 }
tol = { t0 = 1.220703125e-13 }
why = "at t0 + e a rising boundary sits 0.08 + 0.016 V/ps * e above 0.50 V and a falling one 0.08 - 0.016 V/ps * e: the balance 2 * 0.08 * (n_fall - n_rise) = 2 * 0.016 * e * (n_fall + n_rise) gives e = 5 ps * (32 - 31) / 63"

[[case]]
name = "t0_slewlim"
func = "find_t0"
file = "eye_slewlim_open.txt"
ncols = 2
ui = 1.25e-10
bits = "1111111000000100000110000101000111100100010110011101010011111010000111000100100110110101101111011000110100101110111001100101010"
t_lo = 2e-10
t_hi = 3e-10
expect = { t0 = 2.5e-10 }
tol = { t0 = 1.5625e-11 }
why = "crossings of 0.50 V spread from -0.125 to +0.125 UI about the boundaries; past either end of that spread every boundary pulls the same way, so the peak lies inside it"

[[case]]
name = "t0_1010_dcd"
func = "find_t0"
file = "duty_47.txt"
ncols = 2
ui = 1.25e-10
bits = "101010101010"
t_lo = 0.0
t_hi = 2e-10
expect = { t0 = 9.625e-11 }
tol = { t0 = 1.220703125e-13 }
why = "1010 crossing 0.50 V rising at 100 ps and falling at 217.5 ps (47 %): the balance 0.02 V/ps * (t0 - 100 ps) = -0.02 V/ps * (t0 + 125 ps - 217.5 ps) puts t0 at 96.25 ps, the rising and falling boundaries 3.75 ps either side of their crossings"

[[case]]
name = "t0_refuse_wrong_rate"
func = "find_t0"
file = "duty_47.txt"
ncols = 2
ui = 1.25e-10
bits = "110011001100"
t_lo = 0.0
t_hi = 5e-10
raises = "does not carry the pattern"
why = "a pattern toggling every 2 UI against a pad toggling every UI: each 2-UI bit holds one high and one low, so the correlation is near zero at every t0"

[[case]]
name = "t0_ramp_wide"
func = "find_t0"
file = "eye_ramp.txt"
ncols = 2
ui = 1.25e-10
bits = "1111111000000100000110000101000111100100010110011101010011111010000111000100100110110101101111011000110100101110111001100101010"
t_lo = 0.0
t_hi = 5e-10
expect = { t0 = 2.5e-10 }
tol = { t0 = 2.44140625e-13 }
why = "a range of several UI: PRBS7 matches itself at one shift only"

[[case]]
name = "t0_refuse_no_pattern"
func = "find_t0"
file = "eye_ramp.txt"
ncols = 2
ui = 1.25e-10
bits = "1111111000000100000110000101000111100100010110011101010011111010000111000100100110110101101111011000110100101110111001100101010"
t_lo = 5.099999999999978e-10
t_hi = 1.6375e-08
raises = "no complete pattern"
why = "every t0 in the range leaves the pattern's end past the waveform's"

[[case]]
name = "t0_refuse_inverted"
func = "find_t0"
file = "eye_ramp.txt"
ncols = 2
ui = 1.25e-10
bits = "0000000111111011111001111010111000011011101001100010101100000101111000111011011001001010010000100111001011010001000110011010101"
t_lo = 2e-10
t_hi = 3e-10
raises = "does not carry the pattern"
why = "the inverted pattern anti-correlates at every t0 within the range"

[[case]]
name = "slew_linear_r40"
func = "slew"
file = "slew_linear.txt"
ncols = 2
ui = 1.25e-10
v_low = 0.3
v_high = 0.7
t_edge = 1e-10
rising = true
expect = { slew_vns = 10.0 }
tol = { slew_vns = 0.01 }
why = "a linear edge: 20 % to 80 % is 0.6 of the swing in 0.6 of the 40 ps, so 0.40 V / 40 ps = 10 V/ns"

[[case]]
name = "slew_linear_f40"
func = "slew"
file = "slew_linear.txt"
ncols = 2
ui = 1.25e-10
v_low = 0.3
v_high = 0.7
t_edge = 4e-10
rising = false
expect = { slew_vns = 10.0 }
tol = { slew_vns = 0.01 }
why = "a linear edge: 20 % to 80 % is 0.6 of the swing in 0.6 of the 40 ps, so 0.40 V / 40 ps = 10 V/ns"

[[case]]
name = "slew_linear_r57"
func = "slew"
file = "slew_linear.txt"
ncols = 2
ui = 1.25e-10
v_low = 0.3
v_high = 0.7
t_edge = 7e-10
rising = true
expect = { slew_vns = 7.017543859649122 }
tol = { slew_vns = 0.007017543859649123 }
why = "a linear edge: 20 % to 80 % is 0.6 of the swing in 0.6 of the 57 ps, so 0.40 V / 57 ps = 7.0175 V/ns"

[[case]]
name = "slew_linear_f57"
func = "slew"
file = "slew_linear.txt"
ncols = 2
ui = 1.25e-10
v_low = 0.3
v_high = 0.7
t_edge = 1e-09
rising = false
expect = { slew_vns = 7.017543859649122 }
tol = { slew_vns = 0.007017543859649123 }
why = "a linear edge: 20 % to 80 % is 0.6 of the swing in 0.6 of the 57 ps, so 0.40 V / 57 ps = 7.0175 V/ns"

[[case]]
name = "slew_linear_r80"
func = "slew"
file = "slew_linear.txt"
ncols = 2
ui = 1.25e-10
v_low = 0.3
v_high = 0.7
t_edge = 1.3e-09
rising = true
expect = { slew_vns = 5.0 }
tol = { slew_vns = 0.005 }
why = "a linear edge: 20 % to 80 % is 0.6 of the swing in 0.6 of the 80 ps, so 0.40 V / 80 ps = 5 V/ns"

[[case]]
name = "slew_linear_f80"
func = "slew"
file = "slew_linear.txt"
ncols = 2
ui = 1.25e-10
v_low = 0.3
v_high = 0.7
t_edge = 1.6e-09
rising = false
expect = { slew_vns = 5.0 }
tol = { slew_vns = 0.005 }
why = "a linear edge: 20 % to 80 % is 0.6 of the swing in 0.6 of the 80 ps, so 0.40 V / 80 ps = 5 V/ns"

[[case]]
name = "slew_refuse_late_t_edge"
func = "slew"
file = "slew_linear.txt"
ncols = 2
ui = 1.25e-10
v_low = 0.3
v_high = 0.7
t_edge = 1.1e-10
rising = true
raises = "already past the 20 %"
why = "10 ps into the 40 ps edge the pad is at 25 % of the swing"

[[case]]
name = "slew_rc_r"
func = "slew"
file = "slew_rc.txt"
ncols = 2
ui = 1.25e-10
v_low = 0.3
v_high = 0.7
t_edge = 1e-10
rising = true
expect = { slew_vns = 8.656170245333781 }
tol = { slew_vns = 0.01731234049066756 }
why = "an RC edge passes 20 % and 80 % at tau*ln(1/0.8) and tau*ln(1/0.2): 0.24 V / (20 ps * ln 4) = 8.6562 V/ns (tolerance covers linear interpolation of 0.5 ps samples)"

[[case]]
name = "slew_rc_f"
func = "slew"
file = "slew_rc.txt"
ncols = 2
ui = 1.25e-10
v_low = 0.3
v_high = 0.7
t_edge = 4e-10
rising = false
expect = { slew_vns = 8.656170245333781 }
tol = { slew_vns = 0.01731234049066756 }
why = "an RC edge passes 20 % and 80 % at tau*ln(1/0.8) and tau*ln(1/0.2): 0.24 V / (20 ps * ln 4) = 8.6562 V/ns (tolerance covers linear interpolation of 0.5 ps samples)"

[[case]]
name = "slew_plateau_r"
func = "slew"
file = "slew_plateau.txt"
ncols = 2
ui = 1.25e-10
v_low = 0.3
v_high = 0.7
t_edge = 1e-10
rising = true
expect = { slew_vns = 5.454545454545454 }
tol = { slew_vns = 0.005454545454545454 }
why = "0 to 75 % in 30 ps, 20 ps flat, 75 to 100 % in 10 ps: 20 % at 8 ps, 80 % at 30 + 20 + 2 = 52 ps: 0.24 V / 44 ps = 5.4545 V/ns (the plateau counts)"

[[case]]
name = "slew_plateau_f"
func = "slew"
file = "slew_plateau.txt"
ncols = 2
ui = 1.25e-10
v_low = 0.3
v_high = 0.7
t_edge = 4e-10
rising = false
expect = { slew_vns = 5.454545454545454 }
tol = { slew_vns = 0.005454545454545454 }
why = "0 to 75 % in 30 ps, 20 ps flat, 75 to 100 % in 10 ps: 20 % at 8 ps, 80 % at 30 + 20 + 2 = 52 ps: 0.24 V / 44 ps = 5.4545 V/ns (the plateau counts)"

[[case]]
name = "slew_refuse_reversed_r"
func = "slew"
file = "slew_reversed.txt"
ncols = 2
ui = 1.25e-10
v_low = 0.3
v_high = 0.7
t_edge = 1e-10
rising = true
raises = "reversed edge"
why = "a rising edge asked for where the pad falls: an error, never a negative slew"

[[case]]
name = "slew_refuse_reversed_f"
func = "slew"
file = "slew_reversed.txt"
ncols = 2
ui = 1.25e-10
v_low = 0.3
v_high = 0.7
t_edge = 4e-10
rising = false
raises = "reversed edge"
why = "a falling edge asked for where the pad rises"

[[case]]
name = "slew_slow_inside"
func = "slew"
file = "slew_slow.txt"
ncols = 2
ui = 1.25e-10
v_low = 0.3
v_high = 0.7
t_edge = 1e-10
rising = true
expect = { slew_vns = 2.6666666666666665 }
tol = { slew_vns = 0.0026666666666666666 }
why = "80 % falls 120 ps after t_edge, inside the 125 ps UI: 0.40 V / 150 ps = 2.6667 V/ns"

[[case]]
name = "slew_refuse_slow"
func = "slew"
file = "slew_slow.txt"
ncols = 2
ui = 1.25e-10
v_low = 0.3
v_high = 0.7
t_edge = 5e-10
rising = false
raises = "within one UI"
why = "the 20 % point of the falling edge is 160 ps after t_edge, past one UI"

[[case]]
name = "slew_refuse_runt"
func = "slew"
file = "slew_runt.txt"
ncols = 2
ui = 1.25e-10
v_low = 0.3
v_high = 0.7
t_edge = 1e-10
rising = true
raises = "not monotonic"
why = "the 20 % level is crossed up, down and up again before 80 %: which edge is meant is not defined, so it is refused"

[[case]]
name = "slew_refuse_levels"
func = "slew"
file = "slew_linear.txt"
ncols = 2
ui = 1.25e-10
v_low = 0.7
v_high = 0.3
t_edge = 1e-10
rising = true
raises = "must be above v_low"
why = "settled levels given the wrong way round"

[[case]]
name = "duty_47"
func = "duty"
file = "duty_47.txt"
ncols = 2
vmid = 0.5
t_start = 5e-11
t_stop = 2.05e-09
expect = { duty_pct = 47.0 }
tol = { duty_pct = 0.01 }
why = "117.5 ps high of a 250 ps period = 47 %, seven whole periods"

[[case]]
name = "duty_47_mid_high"
func = "duty"
file = "duty_47.txt"
ncols = 2
vmid = 0.5
t_start = 1.6e-10
t_stop = 2.05e-09
expect = { duty_pct = 47.0 }
tol = { duty_pct = 0.01 }
why = "the window opens inside a high: whole periods only, still 47 %"

[[case]]
name = "duty_47_vmid060"
func = "duty"
file = "duty_47.txt"
ncols = 2
vmid = 0.6
t_start = 5e-11
t_stop = 2.05e-09
expect = { duty_pct = 43.0 }
tol = { duty_pct = 0.01 }
why = "at 0.60 V each 20 ps edge crosses 5 ps later rising and 5 ps earlier falling: 107.5 / 250 = 43 %"

[[case]]
name = "duty_53"
func = "duty"
file = "duty_53.txt"
ncols = 2
vmid = 0.5
t_start = 5e-11
t_stop = 2.05e-09
expect = { duty_pct = 53.0 }
tol = { duty_pct = 0.01 }
why = "132.5 / 250 = 53 %"

[[case]]
name = "duty_refuse_short"
func = "duty"
file = "duty_47.txt"
ncols = 2
vmid = 0.5
t_start = 5e-11
t_stop = 5e-10
raises = "fewer than 2 whole periods"
why = "rising crossings at 100 and 350 ps only: one whole period"

[[case]]
name = "duty_refuse_flat"
func = "duty"
file = "duty_47.txt"
ncols = 2
vmid = 0.5
t_start = 0.0
t_stop = 8.5e-11
raises = "fewer than 2 whole periods"
why = "no crossing at all"

[[case]]
name = "duty_refuse_glitch"
func = "duty"
file = "duty_glitch.txt"
ncols = 2
vmid = 0.5
t_start = 5e-11
t_stop = 2.05e-09
raises = "irregular crossings"
why = "the dip splits one period into two short ones"

[[case]]
name = "duty_refuse_window"
func = "duty"
file = "duty_47.txt"
ncols = 2
vmid = 0.5
t_start = 5e-11
t_stop = 2.2e-09
raises = "outside the waveform"
why = "the file ends at 2100 ps"

[[case]]
name = "energy_const"
func = "energy"
file = "energy_const.txt"
ncols = 3
nbits = 8
t_start = 5e-10
t_stop = 1.5e-09
expect = { energy_j = 8.75e-13 }
tol = { energy_j = 1e-21 }
why = "0.70 V * 10 mA * 1 ns / 8 bits = 0.875 pJ per bit"

[[case]]
name = "energy_pulses_whole"
func = "energy"
file = "energy_pulses.txt"
ncols = 3
nbits = 8
t_start = 7.5e-11
t_stop = 1.075e-09
expect = { energy_j = 3.5e-13 }
tol = { energy_j = 1e-21 }
why = "eight whole triangles of 0.5 * 50 ps * 20 mA = 0.5 pC at 0.70 V: 0.35 pJ per bit"

[[case]]
name = "energy_pulses_cut"
func = "energy"
file = "energy_pulses.txt"
ncols = 3
nbits = 8
t_start = 1.125e-10
t_stop = 1.1125e-09
expect = { energy_j = 3.5e-13 }
tol = { energy_j = 1e-21 }
why = "the window opens 12.5 ps into a triangle (0.0625 pC of it left out) and closes 12.5 ps into the ninth (0.0625 pC taken in): 4.0 pC in all, 0.35 pJ per bit; the ends fall between samples, so this checks the interpolation there"

[[case]]
name = "energy_pulses_scalar_v"
func = "energy"
file = "energy_pulses.txt"
ncols = 3
nbits = 8
v_scalar = 0.7
t_start = 1.125e-10
t_stop = 1.1125e-09
expect = { energy_j = 3.5e-13 }
tol = { energy_j = 1e-21 }
why = "the same with v given as one number (a DC source)"

[[case]]
name = "energy_pulses_absorbed"
func = "energy"
file = "energy_pulses.txt"
ncols = 3
nbits = 8
negate_i = true
t_start = 7.5e-11
t_stop = 1.075e-09
expect = { energy_j = -3.5e-13 }
tol = { energy_j = 1e-21 }
why = "current into the + terminal (a source absorbing power): the energy is negative"

[[case]]
name = "energy_refuse_order"
func = "energy"
file = "energy_const.txt"
ncols = 3
nbits = 8
t_start = 1.5e-09
t_stop = 5e-10
raises = "must be before"
why = "window reversed"

[[case]]
name = "energy_refuse_empty"
func = "energy"
file = "energy_const.txt"
ncols = 3
nbits = 8
t_start = 1e-09
t_stop = 1e-09
raises = "must be before"
why = "window of zero length"

[[case]]
name = "energy_refuse_outside"
func = "energy"
file = "energy_const.txt"
ncols = 3
nbits = 8
t_start = 5e-10
t_stop = 2.5e-09
raises = "outside the waveform"
why = "the file ends at 2 ns"

[[case]]
name = "energy_refuse_nbits"
func = "energy"
file = "energy_const.txt"
ncols = 3
nbits = 0
t_start = 5e-10
t_stop = 1.5e-09
raises = "positive integer"
why = "no bits"

[[case]]
name = "imp_pullup_40"
func = "impedance"
v_pad = 0.35
i_pad = 0.00875
expect = { ohm = 40.0 }
tol = { ohm = 4e-11 }
why = "VDDQ - VDDQ/2 = 0.35 V at 8.75 mA: 40 ohm"

[[case]]
name = "imp_odt_60"
func = "impedance"
v_pad = 0.35
i_pad = 0.005833333333333333
expect = { ohm = 60.0 }
tol = { ohm = 6e-11 }
why = "0.35 V at 5.833 mA: 60 ohm"

[[case]]
name = "imp_both_negative"
func = "impedance"
v_pad = -0.35
i_pad = -0.00875
expect = { ohm = 40.0 }
tol = { ohm = 4e-11 }
why = "voltage and current both counted the other way: still 40 ohm"

[[case]]
name = "imp_refuse_zero"
func = "impedance"
v_pad = 0.35
i_pad = 0.0
raises = "current is zero"
why = "an open device"

[[case]]
name = "imp_refuse_nan"
func = "impedance"
v_pad = 0.35
i_pad = nan
raises = "NaN or inf"
why = "a failed measure"

[[case]]
name = "imp_refuse_inf"
func = "impedance"
v_pad = 0.35
i_pad = inf
raises = "NaN or inf"
why = "a failed measure"

[[case]]
name = "imp_refuse_sign"
func = "impedance"
v_pad = 0.35
i_pad = -0.00875
raises = "opposite signs"
why = "ngspice's source current passed as it is for a device current"

[[case]]
name = "imp_refuse_v_nan"
func = "impedance"
v_pad = nan
i_pad = 0.00875
raises = "NaN or inf"
why = "a failed voltage measure"

[[case]]
name = "imp_refuse_v_zero"
func = "impedance"
v_pad = 0.0
i_pad = 0.00875
raises = "voltage across the device is zero"
why = "the pad sits on the rail"

[[case]]
name = "load_good"
func = "load"
file = "wr_good.txt"
ncols = 3
expect = { rows = 5, t_last = 4e-12, v_last = 0.34 }
tol = { rows = 0, t_last = 0.0, v_last = 1e-12 }
why = "the rows as written"

[[case]]
name = "bad_comment_only"
func = "load"
file = "bad_comment_only.txt"
ncols = 2
raises = "no header line"
why = "no header, no data"

[[case]]
name = "bad_header_only"
func = "load"
file = "bad_header_only.txt"
ncols = 2
raises = "0 data row(s)"
why = "header, no rows"

[[case]]
name = "bad_one_row"
func = "load"
file = "bad_one_row.txt"
ncols = 2
raises = "1 data row(s)"
why = "header and one row"

[[case]]
name = "bad_no_header"
func = "load"
file = "bad_no_header.txt"
ncols = 2
raises = "no header line"
line = 2
why = "written without `set wr_vecnames`"

[[case]]
name = "bad_header_cols"
func = "load"
file = "bad_header_cols.txt"
ncols = 2
raises = "header names 3 columns"
line = 2
why = "three vector names where two are expected"

[[case]]
name = "bad_not_time"
func = "load"
file = "bad_not_time.txt"
ncols = 2
raises = "expected 'time'"
line = 2
why = "written without `set wr_singlescale`"

[[case]]
name = "bad_nonnumeric"
func = "load"
file = "bad_nonnumeric.txt"
ncols = 2
raises = "non-numeric token"
line = 5
why = "a letter O for a zero in row 3"

[[case]]
name = "bad_garbled"
func = "load"
file = "bad_garbled.txt"
ncols = 2
raises = "non-numeric token"
line = 5
why = "binary garbage in the middle"

[[case]]
name = "bad_merged_rows"
func = "load"
file = "bad_merged_rows.txt"
ncols = 2
raises = "4 columns, expected 2"
line = 4
why = "two rows run together on one line"

[[case]]
name = "bad_short_row"
func = "load"
file = "bad_short_row.txt"
ncols = 2
raises = "1 columns, expected 2"
line = 6
why = "a row missing its last column"

[[case]]
name = "bad_truncated_row"
func = "load"
file = "bad_truncated_row.txt"
ncols = 2
raises = "no newline"
line = 7
why = "the last row is cut inside its second number; without the newline check it would read as 7.0 V"

[[case]]
name = "bad_truncated_number"
func = "load"
file = "bad_truncated_number.txt"
ncols = 2
raises = "no newline"
line = 7
why = "cut off inside the time of the last row"

[[case]]
name = "bad_blank_inside"
func = "load"
file = "bad_blank_inside.txt"
ncols = 2
raises = "empty row"
line = 5
why = "an empty line between rows"

[[case]]
name = "bad_nan"
func = "load"
file = "bad_nan.txt"
ncols = 2
raises = "NaN or inf"
line = 6
why = "a NaN value"

[[case]]
name = "bad_inf"
func = "load"
file = "bad_inf.txt"
ncols = 2
raises = "NaN or inf"
line = 4
why = "an inf value"

[[case]]
name = "bad_overflow"
func = "load"
file = "bad_overflow.txt"
ncols = 2
raises = "NaN or inf"
line = 5
why = "a number too large for a double"

[[case]]
name = "bad_time_back"
func = "load"
file = "bad_time_back.txt"
ncols = 2
raises = "time goes back"
line = 6
why = "time steps back"

[[case]]
name = "bad_time_repeat"
func = "load"
file = "bad_time_repeat.txt"
ncols = 2
raises = "the same time twice"
line = 6
why = "as ngspice writes it when its smallest steps are finer than the digits it prints (seen in the behavioural lane with option numdgt=9)"

[[case]]
name = "load_missing"
func = "load"
file = "no_such_file.txt"
ncols = 2
raises = "cannot read"
why = "the file does not exist"
