dqsdly bench: delay table, range, step, out_f - out_r, supply current, the enable gate and the quiet line
* One transient from the DC operating point (no .ic). in: CMOS 0..vdd, 20 ps edges, sent in bursts
* of two pulses (4 GHz at half = 0, 2 GHz at half = 1); the code is set while in is quiet and the
* line has emptied, so the n-th out edge after a burst starts belongs to the n-th in edge. The second
* pulse of each burst is measured (its line nodes have settled from the first: node time constants
* are under 70 ps against a 250 ps period at ss).
* Loads: 15 fF on each output, the charge-equivalent of 8 slicer clock inputs (1.61 fF each at tt,
* 1.90 at ff, measured as the charge of one clk edge / vdd on blocks/slicer.sp) and the logic's
* capture clock (2 fF), design review R7. Eight real slicers on each output cost ~5x the CPU.
* Timetable (ns): window, code, half, code set at S, burst at B (two pulses)
*   pre  0    0   0      0.1      flushes the DC state of the enable flop
*   w0   0    0   1.0    1.6
*   w1   1    0   2.5    3.1
*   w2   2    0   4.0    4.6
*   w3   4    0   5.5    6.1
*   w4   8    0   7.0    7.6
*   w5   16   0   8.5    9.1
*   w6   32   0   10.1   10.85
*   w7   64   0   11.9   12.6
*   w8   128  0   13.75  14.85
*   w9   255  0   16.2   17.6
*   w10  0    1   19.35  20.1     2 GHz
*   w11  255  1   21.55  24.1     2 GHz
*   wC   128  0   27.15  28.1     in runs on to 33.35; idd over 29.1..30.1; en toggles
*                                 asynchronously at 30.237, 30.871, 31.293, 31.562, 31.951, 32.388
*   w12  127  0   34.3   35.35    the step 127 -> 128 (the major carry)
* Each quiet time covers the longest delay at ss (0.45 ns + 3.2 ps a code step, 6.4 ps at half = 1).
* Figures:
*   dly_cN_ps          in rising to out_r rising (vdd/2), code N, half = 0
*   dly0_ps            the same at code 0
*   range_ps, lsb_ps   code 255 - code 0, and range/255 (range_half_ps, lsb_half_ps at half = 1)
*   dnl_max_ps         largest |dly(2^k) - dly(0) - 2^k lsb| over k = 0..7
*   step_c128_ps       dly(128) - dly(127): the largest carry (must be > 0: monotonic)
*   rf_err_max_ps      largest |(out_f rise - in fall) - (out_r rise - in rise)| over the 12 windows,
*                      i.e. out_f - out_r against half a period
*   idd_ua             average block supply current, code 128, 4 GHz, en = 1, output loads included
*   runt_count         pulses on out_r (high, above 0.1 vdd) or out_f (low, below 0.9 vdd; out_f
*                      idles high) whose far level misses 0.9 or 0.1 vdd or whose width at vdd/2 is
*                      under 100 ps (80 % of the 125 ps phase), in wC from 29.1 ns (in running 1 ns)
*                      to 33.4 ns: the enable toggles
*   start_runt_count   the same over 28.1..29.1 ns: the first pulses after a code change in a quiet
*                      line; pulses_wc counts all pulses
*   unpaired_count     out_r rising edges with no out_f falling edge within 40 ps, and the reverse,
*                      in wC: the gate must open and close both outputs on the same strobe edge
* A second run (after the figures above) starts from the operating point at code 127 with a run-in
* burst, then keeps in low for 100 ns while the code goes to 255 with half = 1 at 31 ns (every load
* switched on with its node at rest) and to 128 with half = 0 at 61 ns (seven loads and every twin
* switched off), and ends with 8 pulses at 4 GHz from 101.1 ns:
*   quiet_dly_ps       first out_r pulse's delay after the gap (code 128)
*   quiet_dly_err_ps   largest |first - eighth| delay of out_r (in rise) and out_f (in fall); <= 2
*   quiet_width_err_ps largest |first - eighth| width of out_r high and out_f low at vdd/2; <= 2
*   quiet_swing_pct    the first out_r pulse's peak and out_f low phase's depth, % of vdd; >= 90
*   quiet_glitch_mv    largest excursion of out_r above vss or out_f below vdd in the gap, 3..101 ns

Vdd vdd 0 {vdd}
* burst trains: p4 (4 GHz) and p2 (2 GHz) from 0.1 ns, gated by g4 and g2 in the low phases
Vp4 p4 0 pulse(0 1 0.1n 20p 20p 105p 250p)
Vp2 p2 0 pulse(0 1 0.1n 20p 20p 230p 500p)
Vg4 g4 0 pwl(0 0 0.05n 0 0.051n 1 0.55n 1 0.551n 0
+ 1.55n 0 1.551n 1 2.05n 1 2.051n 0   3.05n 0 3.051n 1 3.55n 1 3.551n 0
+ 4.55n 0 4.551n 1 5.05n 1 5.051n 0   6.05n 0 6.051n 1 6.55n 1 6.551n 0
+ 7.55n 0 7.551n 1 8.05n 1 8.051n 0   9.05n 0 9.051n 1 9.55n 1 9.551n 0
+ 10.8n 0 10.801n 1 11.3n 1 11.301n 0  12.55n 0 12.551n 1 13.05n 1 13.051n 0
+ 14.8n 0 14.801n 1 15.3n 1 15.301n 0  17.55n 0 17.551n 1 18.05n 1 18.051n 0
+ 28.05n 0 28.051n 1 33.35n 1 33.351n 0 35.3n 0 35.301n 1 35.8n 1 35.801n 0)
Vg2 g2 0 pwl(0 0 20.05n 0 20.051n 1 21.05n 1 21.051n 0 24.05n 0 24.051n 1 25.05n 1 25.051n 0)
Bin in 0 v = {vdd}*(v(p4)*v(g4) + v(p2)*v(g2))
Ven en 0 pwl(0 {vdd} 30.237n {vdd} 30.257n 0 30.871n 0 30.891n {vdd} 31.293n {vdd} 31.313n 0
+ 31.562n 0 31.582n {vdd} 31.951n {vdd} 31.971n 0 32.388n 0 32.408n {vdd})
Vh half 0 pwl(0 0 19.35n 0 19.37n {vdd} 27.15n {vdd} 27.17n 0)
* code bits: each single bit in its window; all bits in w9 and w11; code7 alone again in wC; 127 in w12
V0 k0 0 pwl(0 0 2.5n 0 2.52n {vdd} 4.0n {vdd} 4.02n 0 16.2n 0 16.22n {vdd} 19.35n {vdd} 19.37n 0
+ 21.55n 0 21.57n {vdd} 27.15n {vdd} 27.17n 0
+ 34.3n 0 34.32n {vdd})
V1 k1 0 pwl(0 0 4.0n 0 4.02n {vdd} 5.5n {vdd} 5.52n 0 16.2n 0 16.22n {vdd} 19.35n {vdd} 19.37n 0
+ 21.55n 0 21.57n {vdd} 27.15n {vdd} 27.17n 0
+ 34.3n 0 34.32n {vdd})
V2 k2 0 pwl(0 0 5.5n 0 5.52n {vdd} 7.0n {vdd} 7.02n 0 16.2n 0 16.22n {vdd} 19.35n {vdd} 19.37n 0
+ 21.55n 0 21.57n {vdd} 27.15n {vdd} 27.17n 0
+ 34.3n 0 34.32n {vdd})
V3 k3 0 pwl(0 0 7.0n 0 7.02n {vdd} 8.5n {vdd} 8.52n 0 16.2n 0 16.22n {vdd} 19.35n {vdd} 19.37n 0
+ 21.55n 0 21.57n {vdd} 27.15n {vdd} 27.17n 0
+ 34.3n 0 34.32n {vdd})
V4 k4 0 pwl(0 0 8.5n 0 8.52n {vdd} 10.1n {vdd} 10.12n 0 16.2n 0 16.22n {vdd} 19.35n {vdd} 19.37n 0
+ 21.55n 0 21.57n {vdd} 27.15n {vdd} 27.17n 0
+ 34.3n 0 34.32n {vdd})
V5 k5 0 pwl(0 0 10.1n 0 10.12n {vdd} 11.9n {vdd} 11.92n 0 16.2n 0 16.22n {vdd} 19.35n {vdd} 19.37n 0
+ 21.55n 0 21.57n {vdd} 27.15n {vdd} 27.17n 0
+ 34.3n 0 34.32n {vdd})
V6 k6 0 pwl(0 0 11.9n 0 11.92n {vdd} 13.75n {vdd} 13.77n 0 16.2n 0 16.22n {vdd} 19.35n {vdd} 19.37n 0
+ 21.55n 0 21.57n {vdd} 27.15n {vdd} 27.17n 0
+ 34.3n 0 34.32n {vdd})
V7 k7 0 pwl(0 0 13.75n 0 13.77n {vdd} 19.35n {vdd} 19.37n 0 21.55n 0 21.57n {vdd} 34.3n {vdd} 34.32n 0)
X1 in en half k0 k1 k2 k3 k4 k5 k6 k7 out_r out_f vdd 0 dqsdly
Cr out_r 0 15f
Cf out_f 0 15f

.control
set num_threads=1
tran 2p 36.8n
let vh = 0.5*vecmax(v(vdd))
* ---- delay table: burst starts, codes and half of the 12 measured windows
compose tbv values 1.6n 3.1n 4.6n 6.1n 7.6n 9.1n 10.85n 12.6n 14.85n 17.6n 20.1n 24.1n 35.35n
compose cwv values 0 1 2 4 8 16 32 64 128 255 0 255 127
let dr = vector(13)
let rfmax = 0
let missing = 0
let j = 0
while j lt 13
  let t0 = tbv[j] - 60p
  let mr = -1
  let mf = -1
  meas tran mr trig v(in) val=$&vh rise=2 td=$&t0 targ v(out_r) val=$&vh rise=2 td=$&t0
  meas tran mf trig v(in) val=$&vh fall=2 td=$&t0 targ v(out_f) val=$&vh rise=2 td=$&t0
  if mr lt 0
    let missing = missing + 1
  end
  if mf lt 0
    let missing = missing + 1
  end
  let dr[j] = mr
  let e = abs(mf - mr)
  if e gt rfmax
    let rfmax = e
  end
  let j = j + 1
end
let dly0_ps = dr[0]*1e12
let dly_c0_ps = dr[0]*1e12
let dly_c1_ps = dr[1]*1e12
let dly_c2_ps = dr[2]*1e12
let dly_c4_ps = dr[3]*1e12
let dly_c8_ps = dr[4]*1e12
let dly_c16_ps = dr[5]*1e12
let dly_c32_ps = dr[6]*1e12
let dly_c64_ps = dr[7]*1e12
let dly_c127_ps = dr[12]*1e12
let dly_c128_ps = dr[8]*1e12
let dly_c255_ps = dr[9]*1e12
let step_c128_ps = (dr[8] - dr[12])*1e12
let range_ps = (dr[9] - dr[0])*1e12
let lsb_ps = range_ps/255
let range_half_ps = (dr[11] - dr[10])*1e12
let lsb_half_ps = range_half_ps/255
let dnl = 0
let j = 1
while j lt 9
  let e = abs((dr[j] - dr[0])*1e12 - cwv[j]*lsb_ps)
  if e gt dnl
    let dnl = e
  end
  let j = j + 1
end
let dnl_max_ps = dnl
let rf_err_max_ps = rfmax*1e12
* ---- supply current, code 128, 4 GHz, en = 1 (four periods)
let iavg = 1
meas tran iavg avg i(vdd) from=29.1n to=30.1n
if iavg gt 0
  let missing = missing + 1
end
let idd_ua = -iavg*1e6
* ---- runts in window wC: pulses away from each output's idle level, their far level and width
let vlo = 0.2*vh
let vhi = 1.8*vh
let tt = time
let n = length(tt)
let k0 = 0
while tt[k0] lt 28.1n
  let k0 = k0 + 1
end
let runts = 0
let sruns = 0
let npulse = 0
let pr = v(out_r)
let pf = 2*vh - v(out_f)
let er = vector(200)*0
let ef = vector(200)*0
let ner = 0
let nef = 0
let side = 0
foreach sig pr pf
  let vs = $sig
  let inp = 0
  if vs[k0] gt vlo
    let inp = -1
  end
  let k = k0 + 1
  while k lt n
    if tt[k] gt 33.4n
      break
    end
    let a = vs[k-1]
    let b = vs[k]
    if inp eq 0
      if b gt vlo
        let inp = 1
        let pk = b
        let tu = 0
        let tdn = 0
      end
    else
      if b gt pk
        let pk = b
      end
      if a le vh
        if b gt vh
          let tu = tt[k-1] + (vh - a)*(tt[k] - tt[k-1])/(b - a)
          if side eq 0
            let er[ner] = tu
            let ner = ner + 1
          else
            let ef[nef] = tu
            let nef = nef + 1
          end
        end
      end
      if a gt vh
        if b le vh
          let tdn = tt[k-1] + (a - vh)*(tt[k] - tt[k-1])/(a - b)
        end
      end
      if b lt vlo
        if inp eq 1
          let npulse = npulse + 1
          let w = tdn - tu
          let bad = 0
          if pk lt vhi
            let bad = 1
          end
          if w lt 100p
            let bad = 1
          end
          if tu lt 29.1n
            let sruns = sruns + bad
          else
            let runts = runts + bad
          end
        end
        let inp = 0
      end
    end
    let k = k + 1
  end
  let side = side + 1
end
* ---- each out_r rise against the out_f falls, and the reverse
let unpaired = 0
let i = 0
while i lt ner
  let hit = 0
  let j = 0
  while j lt nef
    if abs(er[i] - ef[j]) lt 40p
      let hit = 1
    end
    let j = j + 1
  end
  if hit eq 0
    let unpaired = unpaired + 1
  end
  let i = i + 1
end
let j = 0
while j lt nef
  let hit = 0
  let i = 0
  while i lt ner
    if abs(er[i] - ef[j]) lt 40p
      let hit = 1
    end
    let i = i + 1
  end
  if hit eq 0
    let unpaired = unpaired + 1
  end
  let j = j + 1
end
let runt_count = runts
let start_runt_count = sruns
let pulses_wc = npulse
let unpaired_count = unpaired
* a figure whose measure was not found is not printed: the bench fails instead (meas_missing)
echo "meas_missing = $&missing"
if missing gt 0
  echo "dqsdly_tb: $&missing measures not found"
  quit 1
end
echo "dly_c0_ps = $&dly_c0_ps"
echo "dly_c1_ps = $&dly_c1_ps"
echo "dly_c2_ps = $&dly_c2_ps"
echo "dly_c4_ps = $&dly_c4_ps"
echo "dly_c8_ps = $&dly_c8_ps"
echo "dly_c16_ps = $&dly_c16_ps"
echo "dly_c32_ps = $&dly_c32_ps"
echo "dly_c64_ps = $&dly_c64_ps"
echo "dly_c127_ps = $&dly_c127_ps"
echo "dly_c128_ps = $&dly_c128_ps"
echo "dly_c255_ps = $&dly_c255_ps"
echo "dly0_ps = $&dly0_ps"
echo "step_c128_ps = $&step_c128_ps"
echo "range_ps = $&range_ps"
echo "lsb_ps = $&lsb_ps"
echo "range_half_ps = $&range_half_ps"
echo "lsb_half_ps = $&lsb_half_ps"
echo "dnl_max_ps = $&dnl_max_ps"
echo "rf_err_max_ps = $&rf_err_max_ps"
echo "idd_ua = $&idd_ua"
echo "runt_count = $&runt_count"
echo "start_runt_count = $&start_runt_count"
echo "pulses_wc = $&pulses_wc"
echo "unpaired_count = $&unpaired_count"
* ---- quiet line: a second run from the operating point at code 127: a run-in burst, then 100 ns
* ---- of quiet in which the code goes to 255 with half = 1 (every load on) and on to 128 with
* ---- half = 0 (seven loads and every twin off), then a burst of 8 pulses at 4 GHz
* The step is held to 4 ps here: at 10 ps and over the kit's models abort at the line's edges.
let vq = vecmax(v(vdd))
alter @vg4[pwl] = [ 0 0 0.05n 0 0.051n 1 1.05n 1 1.051n 0 101.05n 0 101.051n 1 103.05n 1 103.051n 0 ]
alter @vg2[pwl] = [ 0 0 1n 0 ]
alter @ven[pwl] = [ 0 $&vq 1n $&vq ]
alter @vh[pwl] = [ 0 0 31n 0 31.02n $&vq 61n $&vq 61.02n 0 ]
alter @v0[pwl] = [ 0 $&vq 61n $&vq 61.02n 0 ]
alter @v1[pwl] = [ 0 $&vq 61n $&vq 61.02n 0 ]
alter @v2[pwl] = [ 0 $&vq 61n $&vq 61.02n 0 ]
alter @v3[pwl] = [ 0 $&vq 61n $&vq 61.02n 0 ]
alter @v4[pwl] = [ 0 $&vq 61n $&vq 61.02n 0 ]
alter @v5[pwl] = [ 0 $&vq 61n $&vq 61.02n 0 ]
alter @v6[pwl] = [ 0 $&vq 61n $&vq 61.02n 0 ]
alter @v7[pwl] = [ 0 0 31n 0 31.02n $&vq ]
tran 2p 104.2n 0 4p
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
  echo "dqsdly_tb: $&missing quiet-line measures not found"
  quit 1
end
let rpk = 0
let fmin = vq
let gr = vq
let gf = 0
meas tran rpk max v(out_r) from=$&rr1 to=$&rf1
meas tran fmin min v(out_f) from=$&ff1 to=$&fr1
meas tran gr max v(out_r) from=3n to=101n
meas tran gf min v(out_f) from=3n to=101n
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
