dqsdly quiet line: the first strobe pulse after 100 ns with in low and the code changed in the gap
* From the operating point at code 127: a run-in burst of 4 pulses at 4 GHz, then in stays low for
* 100 ns while the code goes to 255 with half = 1 at 31 ns (every load switched on with its node at
* rest) and to 128 with half = 0 at 61 ns (seven loads and every twin switched off), and 8 pulses at
* 4 GHz from 101.1 ns. The first pulse is compared with the eighth, which is steady. Loads as in the
* dqsdly bench (15 fF on each output).
*   quiet_dly_ps       first out_r pulse's delay after the gap (code 128)
*   quiet_dly_err_ps   largest |first - eighth| delay of out_r (in rise) and out_f (in fall)
*   quiet_width_err_ps largest |first - eighth| width of out_r high and out_f low at vdd/2
*   quiet_swing_pct    the first out_r pulse's peak and out_f low phase's depth, % of vdd
*   quiet_glitch_mv    largest excursion of out_r above vss or out_f below vdd in the gap, 3..101 ns
* Time step: the kit's models abort at the line's edges with a maximum step of 10 ps or more, and a
* 4 ps maximum step over the whole 104 ns costs about 250 s. Vpace1 and Vpace2 instead put a
* breakpoint every 4 ps over the two bursts and the line's flush (0 to 2 ns, 101 to 104.1 ns); they
* load nothing, and the gap runs on steps of up to 1 ns. Pacing at 10 ps aborted after the run-in
* burst on a netlist that differed only in one dummy gate load.

Vdd vdd 0 {vdd}
Vin in 0 pwl(0 0 100p 0 120p {vdd} 225p {vdd} 245p 0 350p 0 370p {vdd} 475p {vdd} 495p 0
+ 600p 0 620p {vdd} 725p {vdd} 745p 0 850p 0 870p {vdd} 975p {vdd} 995p 0
+ 101100p 0 101120p {vdd} 101225p {vdd} 101245p 0 101350p 0 101370p {vdd} 101475p {vdd} 101495p 0
+ 101600p 0 101620p {vdd} 101725p {vdd} 101745p 0 101850p 0 101870p {vdd} 101975p {vdd} 101995p 0
+ 102100p 0 102120p {vdd} 102225p {vdd} 102245p 0 102350p 0 102370p {vdd} 102475p {vdd} 102495p 0
+ 102600p 0 102620p {vdd} 102725p {vdd} 102745p 0 102850p 0 102870p {vdd} 102975p {vdd} 102995p 0)
Ven en 0 {vdd}
Vh half 0 pwl(0 0 31n 0 31.02n {vdd} 61n {vdd} 61.02n 0)
V0 k0 0 pwl(0 {vdd} 61n {vdd} 61.02n 0)
V1 k1 0 pwl(0 {vdd} 61n {vdd} 61.02n 0)
V2 k2 0 pwl(0 {vdd} 61n {vdd} 61.02n 0)
V3 k3 0 pwl(0 {vdd} 61n {vdd} 61.02n 0)
V4 k4 0 pwl(0 {vdd} 61n {vdd} 61.02n 0)
V5 k5 0 pwl(0 {vdd} 61n {vdd} 61.02n 0)
V6 k6 0 pwl(0 {vdd} 61n {vdd} 61.02n 0)
V7 k7 0 pwl(0 0 31n 0 31.02n {vdd})
X1 in en half k0 k1 k2 k3 k4 k5 k6 k7 out_r out_f vdd 0 dqsdly
Cr out_r 0 15f
Cf out_f 0 15f

* time-step pacing (no load): a corner every 4 ps over 0..2 ns and 101..104.1 ns
Vpace1 pace1 0 pulse(0 1 0 4p 4p 4p 16p 125)
Vpace2 pace2 0 pulse(0 1 101n 4p 4p 4p 16p 194)

.control
set num_threads=1
tran 1n 104.1n
let vq = vecmax(v(vdd))
let vh = 0.5*vq
let missing = 0
let ir1 = -1
let irn = -1
let if1 = -1
let ifn = -1
let rr1 = -1
let rrn = -1
let rf1 = -1
let rfn = -1
let fr1 = -1
let frn = -1
let ff1 = -1
let ffn = -1
meas tran ir1 when v(in)=$&vh rise=1 td=101.05n
meas tran irn when v(in)=$&vh rise=8 td=101.05n
meas tran if1 when v(in)=$&vh fall=1 td=101.05n
meas tran ifn when v(in)=$&vh fall=8 td=101.05n
meas tran rr1 when v(out_r)=$&vh rise=1 td=101.05n
meas tran rrn when v(out_r)=$&vh rise=8 td=101.05n
meas tran rf1 when v(out_r)=$&vh fall=1 td=101.05n
meas tran rfn when v(out_r)=$&vh fall=8 td=101.05n
meas tran fr1 when v(out_f)=$&vh rise=1 td=101.05n
meas tran frn when v(out_f)=$&vh rise=8 td=101.05n
meas tran ff1 when v(out_f)=$&vh fall=1 td=101.05n
meas tran ffn when v(out_f)=$&vh fall=8 td=101.05n
foreach m ir1 irn if1 ifn rr1 rrn rf1 rfn fr1 frn ff1 ffn
  if $m lt 0
    let missing = missing + 1
  end
end
echo "meas_missing_quiet = $&missing"
if missing gt 0
  echo "dqsdly_quiet_tb: $&missing quiet-line measures not found"
  quit 1
end
let rpk = -1
let fmin = 2*vq
let gr = 2*vq
let gf = -1
meas tran rpk max v(out_r) from=$&rr1 to=$&rf1
meas tran fmin min v(out_f) from=$&ff1 to=$&fr1
meas tran gr max v(out_r) from=3n to=101n
meas tran gf min v(out_f) from=3n to=101n
if rpk lt 0
  echo "dqsdly_quiet_tb: swing or glitch measures not found"
  quit 1
end
if gf lt 0
  echo "dqsdly_quiet_tb: swing or glitch measures not found"
  quit 1
end
* first pulse against the eighth (steady)
let e1 = abs((rr1 - ir1) - (rrn - irn))
let e2 = abs((fr1 - if1) - (frn - ifn))
if e2 gt e1
  let e1 = e2
end
let quiet_dly_err_ps = e1*1e12
let e1 = abs((rf1 - rr1) - (rfn - rrn))
let e2 = abs((fr1 - ff1) - (frn - ffn))
if e2 gt e1
  let e1 = e2
end
let quiet_width_err_ps = e1*1e12
let e1 = rpk
if vq - fmin lt e1
  let e1 = vq - fmin
end
let quiet_swing_pct = 100*e1/vq
let e1 = gr
if vq - gf gt e1
  let e1 = vq - gf
end
let quiet_glitch_mv = e1*1000
let quiet_dly_ps = (rr1 - ir1)*1e12
echo "quiet_dly_ps = $&quiet_dly_ps"
echo "quiet_dly_err_ps = $&quiet_dly_err_ps"
echo "quiet_width_err_ps = $&quiet_width_err_ps"
echo "quiet_swing_pct = $&quiet_swing_pct"
echo "quiet_glitch_mv = $&quiet_glitch_mv"
rusage time
.endc
.end
