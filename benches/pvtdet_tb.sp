pvtdet bench: P and N PVT detectors at 500 MHz, codes and tap margins, supply and idle current, slow end
* The bench clock rises at 1 ns + 2 ns*k (k = 0..4), one launch a period. Launches 0 and 1 are
* warm-up: the stacked nodes of the weak devices reach their periodic state by launch 2.
* A tap's time and the sample instant are taken from the clk pin's rising crossing of each launch.
* The sample instant is the falling mid crossing of the flop clock ck inside each detector.

Vdb vddb 0 {vdd}
Vdp vddp 0 {vdd}
Vdn vddn 0 {vdd}

* ---- CLOCK AND ENABLE THROUGH KIT INVERTERS
Vck cks 0 pulse({vdd} 0 0.99n 20p 20p 980p 2n)
Xck 0 vddb cks clk INVx2_ASAP7_75t_L
Ven ens 0 0
Xen 0 vddb ens en INVx1_ASAP7_75t_L

* ---- DETECTORS
Xp clk en pcode1 pcode0 vddp 0 pvtdet_p
Xn clk en ncode1 ncode0 vddn 0 pvtdet_n

* ---- LOADS: THE LOGIC'S SYNCHRONISER FLOPS
Xl0 0 vddb clk pcode0 lq0 DFFHQNx1_ASAP7_75t_L
Xl1 0 vddb clk pcode1 lq1 DFFHQNx1_ASAP7_75t_L
Xl2 0 vddb clk ncode0 lq2 DFFHQNx1_ASAP7_75t_L
Xl3 0 vddb clk ncode1 lq3 DFFHQNx1_ASAP7_75t_L

.option klu

.control
set num_threads=1
* Start from uic: the operating point of the two long lines does not converge, and they settle
* within the first launch.
tran 1p 11n 0 1p uic

let vh = v(vddp)[0]/2
let missing = 0
let pagree = 1
let nagree = 1
let pfirst = -1
let nfirst = -1
let pmin = 1
let nmin = 1
let tlate = 1.95n
let tedge = 20p
let i = 2
while i < 5

* LAUNCH AND SAMPLE INSTANTS
  let ksel = i + 1
  let tr = -1
  meas tran tr when v(clk)=$&vh rise=$&ksel > /dev/null
  let tspp = -1
  let tspn = -1
  meas tran tspp when v(xp.ck)=$&vh fall=1 td=$&tr > /dev/null
  meas tran tspn when v(xn.ck)=$&vh fall=1 td=$&tr > /dev/null

* TAP ARRIVALS
* A pulse that ends before this launch's sample is the last launch's, and the arrival is the edge
* after it. A tap that the launch has not reached within the period is late: the reset clears the
* launch before it gets there, and the tap reads as not arrived. Every edge measure is taken only
* once a level shows that its edge is there, because a measure that finds nothing fails the run.
  let tp0 = -1
  let hp0 = -1
  let gp0 = -1
  meas tran hp0 find v(xp.d0) at=$&tspp > /dev/null
  meas tran gp0 find v(xp.d0) at=$&tr > /dev/null
  if hp0 > vh
    let tq = tr
    if gp0 > vh
      meas tran tq when v(xp.d0)=$&vh fall=1 td=$&tr > /dev/null
    end
    meas tran tp0 when v(xp.d0)=$&vh rise=1 td=$&tq > /dev/null
    let xq = hp0
    meas tran xq min v(xp.d0) from=$&tp0 to=$&tspp > /dev/null
    if xq < vh
      meas tran tq when v(xp.d0)=$&vh fall=1 td=$&tp0 > /dev/null
      meas tran tp0 when v(xp.d0)=$&vh rise=1 td=$&tq > /dev/null
    end
  else
    let tq = tr + tlate
    let xq = hp0
    meas tran xq max v(xp.d0) from=$&tspp to=$&tq > /dev/null
    if xq > vh
      meas tran tp0 when v(xp.d0)=$&vh rise=1 td=$&tspp > /dev/null
    end
  end
  let tp1 = -1
  let hp1 = -1
  let gp1 = -1
  meas tran hp1 find v(xp.d1) at=$&tspp > /dev/null
  meas tran gp1 find v(xp.d1) at=$&tr > /dev/null
  if hp1 > vh
    let tq = tr
    if gp1 > vh
      meas tran tq when v(xp.d1)=$&vh fall=1 td=$&tr > /dev/null
    end
    meas tran tp1 when v(xp.d1)=$&vh rise=1 td=$&tq > /dev/null
    let xq = hp1
    meas tran xq min v(xp.d1) from=$&tp1 to=$&tspp > /dev/null
    if xq < vh
      meas tran tq when v(xp.d1)=$&vh fall=1 td=$&tp1 > /dev/null
      meas tran tp1 when v(xp.d1)=$&vh rise=1 td=$&tq > /dev/null
    end
  else
    let tq = tr + tlate
    let xq = hp1
    meas tran xq max v(xp.d1) from=$&tspp to=$&tq > /dev/null
    if xq > vh
      meas tran tp1 when v(xp.d1)=$&vh rise=1 td=$&tspp > /dev/null
    end
  end
  let tn0 = -1
  let hn0 = -1
  let gn0 = -1
  meas tran hn0 find v(xn.d0) at=$&tspn > /dev/null
  meas tran gn0 find v(xn.d0) at=$&tr > /dev/null
  if hn0 < vh
    let tq = tr
    if gn0 < vh
      meas tran tq when v(xn.d0)=$&vh rise=1 td=$&tr > /dev/null
    end
    meas tran tn0 when v(xn.d0)=$&vh fall=1 td=$&tq > /dev/null
    let xq = hn0
    meas tran xq max v(xn.d0) from=$&tn0 to=$&tspn > /dev/null
    if xq > vh
      meas tran tq when v(xn.d0)=$&vh rise=1 td=$&tn0 > /dev/null
      meas tran tn0 when v(xn.d0)=$&vh fall=1 td=$&tq > /dev/null
    end
  else
    let tq = tr + tlate
    let xq = hn0
    meas tran xq min v(xn.d0) from=$&tspn to=$&tq > /dev/null
    if xq < vh
      meas tran tn0 when v(xn.d0)=$&vh fall=1 td=$&tspn > /dev/null
    end
  end
  let tn1 = -1
  let hn1 = -1
  let gn1 = -1
  meas tran hn1 find v(xn.d1) at=$&tspn > /dev/null
  meas tran gn1 find v(xn.d1) at=$&tr > /dev/null
  if hn1 < vh
    let tq = tr
    if gn1 < vh
      meas tran tq when v(xn.d1)=$&vh rise=1 td=$&tr > /dev/null
    end
    meas tran tn1 when v(xn.d1)=$&vh fall=1 td=$&tq > /dev/null
    let xq = hn1
    meas tran xq max v(xn.d1) from=$&tn1 to=$&tspn > /dev/null
    if xq > vh
      meas tran tq when v(xn.d1)=$&vh rise=1 td=$&tn1 > /dev/null
      meas tran tn1 when v(xn.d1)=$&vh fall=1 td=$&tq > /dev/null
    end
  else
    let tq = tr + tlate
    let xq = hn1
    meas tran xq min v(xn.d1) from=$&tspn to=$&tq > /dev/null
    if xq < vh
      meas tran tn1 when v(xn.d1)=$&vh fall=1 td=$&tspn > /dev/null
    end
  end
  if tr < 0 | tspp < 0 | tspn < 0
    let missing = missing + 1
  end
  let sp = tspp - tr
  let sn = tspn - tr
  let dp0 = tp0 - tr
  let dp1 = tp1 - tr
  let dn0 = tn0 - tr
  let dn1 = tn1 - tr
  let lp0 = 0
  let lp1 = 0
  let ln0 = 0
  let ln1 = 0

* A late tap enters the margin at the end of the period, a bound on its own.
  if tp0 < 0 | dp0 > tlate
    let dp0 = tlate
    let lp0 = 1
  end
  if tp1 < 0 | dp1 > tlate
    let dp1 = tlate
    let lp1 = 1
  end
  if tn0 < 0 | dn0 > tlate
    let dn0 = tlate
    let ln0 = 1
  end
  if tn1 < 0 | dn1 > tlate
    let dn1 = tlate
    let ln1 = 1
  end
  let plate = lp0 + lp1
  let nlate = ln0 + ln1
  let mp0 = abs(dp0 - sp)/dp0
  let mp1 = abs(dp1 - sp)/dp1
  let mn0 = abs(dn0 - sn)/dn0
  let mn1 = abs(dn1 - sn)/dn1
  if mp0 < pmin
    let pmin = mp0
  end
  if mp1 < pmin
    let pmin = mp1
  end
  if mn0 < nmin
    let nmin = mn0
  end
  if mn1 < nmin
    let nmin = mn1
  end

* CODES THE TAPS GIVE
* A tap within tedge of the sample instant is on the boundary, where the flop's setup decides and
* either code is right.
  let pt = 0
  let nt = 0
  let pedge = 0
  let nedge = 0
  if abs(dp0 - sp) < tedge | abs(dp1 - sp) < tedge
    let pedge = 1
  end
  if abs(dn0 - sn) < tedge | abs(dn1 - sn) < tedge
    let nedge = 1
  end
  if dp0 < sp
    let pt = pt + 1
  end
  if dp1 < sp
    let pt = pt + 2
  end
  if dn0 < sn
    let nt = nt + 1
  end
  if dn1 < sn
    let nt = nt + 2
  end

* CODES HALF A PERIOD AFTER THE SAMPLE
  let tread = tr + 1.6n
  let vp0 = -1
  let vp1 = -1
  let vn0 = -1
  let vn1 = -1
  meas tran vp0 find v(pcode0) at=$&tread > /dev/null
  meas tran vp1 find v(pcode1) at=$&tread > /dev/null
  meas tran vn0 find v(ncode0) at=$&tread > /dev/null
  meas tran vn1 find v(ncode1) at=$&tread > /dev/null
  if vp0 < 0 | vp1 < 0 | vn0 < 0 | vn1 < 0
    let missing = missing + 1
  end
  let pc = 0
  let nc = 0
  if vp0 > vh
    let pc = pc + 1
  end
  if vp1 > vh
    let pc = pc + 2
  end
  if vn0 > vh
    let nc = nc + 1
  end
  if vn1 > vh
    let nc = nc + 2
  end
  if pc ne pt & pedge eq 0
    echo "ERROR: launch $&i reads pcode $&pc, its taps give $&pt"
  end
  if nc ne nt & nedge eq 0
    echo "ERROR: launch $&i reads ncode $&nc, its taps give $&nt"
  end
  if i eq 2
    let pfirst = pc
    let nfirst = nc
  end
  if pc ne pfirst
    let pagree = 0
    echo "ERROR: launch $&i reads pcode $&pc, launch 2 read $&pfirst"
  end
  if nc ne nfirst
    let nagree = 0
    echo "ERROR: launch $&i reads ncode $&nc, launch 2 read $&nfirst"
  end
  let i = i + 1
end

* SUPPLY OVER THREE WHOLE PERIODS
let ip = 1
let inn = 1
meas tran ip avg i(vdp) from=4.2n to=10.2n > /dev/null
meas tran inn avg i(vdn) from=4.2n to=10.2n > /dev/null
if ip > 0 | inn > 0
  let missing = missing + 1
end

let pvtdet_meas_missing = missing
echo "pvtdet_meas_missing = $&pvtdet_meas_missing"
if pfirst eq 2
  let pagree = 0
  echo "ERROR: pcode reads 10"
end
if nfirst eq 2
  let nagree = 0
  echo "ERROR: ncode reads 10"
end
if pagree eq 1
  let pcode = pfirst
  echo "pcode = $&pcode"
else
  echo "ERROR: pcode differs between launches"
end
if nagree eq 1
  let ncode = nfirst
  echo "ncode = $&ncode"
else
  echo "ERROR: ncode differs between launches"
end
if missing eq 0
  let p_margin_pct = pmin*100
  let n_margin_pct = nmin*100
  let p_sample_ps = sp*1e12
  let n_sample_ps = sn*1e12
  let p_late_taps = plate
  let n_late_taps = nlate
  let idd_ua = -(ip + inn)*1e6
  echo "p_margin_pct = $&p_margin_pct"
  echo "n_margin_pct = $&n_margin_pct"
  if lp0 eq 0
    let p_short_ps = dp0*1e12
    echo "p_short_ps = $&p_short_ps"
  end
  if lp1 eq 0
    let p_long_ps = dp1*1e12
    echo "p_long_ps = $&p_long_ps"
  end
  echo "p_sample_ps = $&p_sample_ps"
  if ln0 eq 0
    let n_short_ps = dn0*1e12
    echo "n_short_ps = $&n_short_ps"
  end
  if ln1 eq 0
    let n_long_ps = dn1*1e12
    echo "n_long_ps = $&n_long_ps"
  end
  echo "n_sample_ps = $&n_sample_ps"
  echo "p_late_taps = $&p_late_taps"
  echo "n_late_taps = $&n_late_taps"
  echo "idd_ua = $&idd_ua"
else
  echo "ERROR: $&missing launches lack a measure: no margin or current printed"
end

* IDLE: EN LOW, CLOCK STILL RUNNING
* Read over the third clock period, after the lines have settled from the initial state.
let vd = 2*vh
alter ven dc = $&vd
tran 1p 6n 0 1p uic
let ii = 1
let lpp = 1
meas tran ii avg i(vdp) from=4n to=6n > /dev/null
let iin = 1
meas tran iin avg i(vdn) from=4n to=6n > /dev/null
meas tran lpp pp v(xp.y1) from=4n to=6n > /dev/null
let lppn = 1
meas tran lppn pp v(xn.y1) from=4n to=6n > /dev/null
let o1 = 1
let o2 = 1
let o3 = 1
let o4 = 1
meas tran o1 max v(pcode0) from=4n to=6n > /dev/null
meas tran o2 max v(pcode1) from=4n to=6n > /dev/null
meas tran o3 max v(ncode0) from=4n to=6n > /dev/null
meas tran o4 max v(ncode1) from=4n to=6n > /dev/null
let idle_missing = 0
if ii > 0 | iin > 0 | lpp > 0.5 | lppn > 0.5
  let idle_missing = 1
end
let omax = o1
if o2 > omax
  let omax = o2
end
if o3 > omax
  let omax = o3
end
if o4 > omax
  let omax = o4
end
echo "pvtdet_idle_meas_missing = $&idle_missing"
if idle_missing eq 0
  let idle_ua = -(ii + iin)*1e6
  let idle_line_pp_mv = (lpp + lppn)*1e3
  let idle_code_max_mv = omax*1e3
  echo "idle_ua = $&idle_ua"
  echo "idle_line_pp_mv = $&idle_line_pp_mv"
  echo "idle_code_max_mv = $&idle_code_max_mv"
else
  echo "ERROR: idle measures missing or the line toggles"
end
* PAST THE SLOW END
* The detectors' own supply is lowered until every corner's line is slower than the slow boundary,
* far enough at tt that a reset slower than 1.5 times the launch would leave the last launch's
* level on a tap at the next sample (design review W13). Clock, enable and loads stay at the
* corner's supply; launch 2 is read.
alter ven dc = 0
alter vdp dc = 0.45
alter vdn dc = 0.45
tran 1p 7n 0 1p uic
let vh = v(vddb)[0]/2
let vx = v(vddp)[0]
let vxh = vx/2
let tlate = 1.95n
let tr = -1
meas tran tr when v(clk)=$&vh rise=3 > /dev/null
let tspp = -1
let tspn = -1
meas tran tspp when v(xp.ck)=$&vxh fall=1 td=$&tr > /dev/null
meas tran tspn when v(xn.ck)=$&vxh fall=1 td=$&tr > /dev/null

* LEVELS AT THE SAMPLE, AND THE SHORT TAPS' ARRIVAL IF WITHIN THE PERIOD
let hp0 = -9
let hp1 = -9
let hn0 = -9
let hn1 = -9
meas tran hp0 find v(xp.d0) at=$&tspp > /dev/null
meas tran hp1 find v(xp.d1) at=$&tspp > /dev/null
meas tran hn0 find v(xn.d0) at=$&tspn > /dev/null
meas tran hn1 find v(xn.d1) at=$&tspn > /dev/null
let tq = tr + tlate
let tp0 = -1
let xq = 0
meas tran xq max v(xp.d0) from=$&tspp to=$&tq > /dev/null
if hp0 < vxh & xq > vxh
  meas tran tp0 when v(xp.d0)=$&vxh rise=1 td=$&tspp > /dev/null
end
let tn0 = -1
let xq = 1
meas tran xq min v(xn.d0) from=$&tspn to=$&tq > /dev/null
if hn0 > vxh & xq < vxh
  meas tran tn0 when v(xn.d0)=$&vxh fall=1 td=$&tspn > /dev/null
end

* CODES JUST BEFORE THE NEXT LAUNCH
* A level is -9 until found: a code output can sit a few mV below ground.
let tread = tr + 1.9n
let vp0 = -9
let vp1 = -9
let vn0 = -9
let vn1 = -9
meas tran vp0 find v(pcode0) at=$&tread > /dev/null
meas tran vp1 find v(pcode1) at=$&tread > /dev/null
meas tran vn0 find v(ncode0) at=$&tread > /dev/null
meas tran vn1 find v(ncode1) at=$&tread > /dev/null
let end_missing = 0
if tr < 0 | tspp < 0 | tspn < 0 | vp0 < -1 | vp1 < -1 | vn0 < -1 | vn1 < -1 | hp0 < -1 | hp1 < -1 | hn0 < -1 | hn1 < -1
  let end_missing = 1
end

* ARRIVED BEFORE THE SAMPLE
let ap0 = 0
let ap1 = 0
let an0 = 0
let an1 = 0
if hp0 > vxh
  let ap0 = 1
end
if hp1 > vxh
  let ap1 = 1
end
if hn0 < vxh
  let an0 = 1
end
if hn1 < vxh
  let an1 = 1
end
let pc = 0
let nc = 0
if vp0 > vxh
  let pc = pc + 1
end
if vp1 > vxh
  let pc = pc + 2
end
if vn0 > vxh
  let nc = nc + 1
end
if vn1 > vxh
  let nc = nc + 2
end
let pt = ap0 + 2*ap1
let nt = an0 + 2*an1

let slow_end_missing = end_missing
let slow_end_vdd = vx
let slow_end_pcode = pc
let slow_end_ncode = nc
echo "slow_end_missing = $&slow_end_missing"
echo "slow_end_vdd = $&slow_end_vdd"
echo "slow_end_pcode = $&slow_end_pcode"
echo "slow_end_ncode = $&slow_end_ncode"
if tp0 > 0 & tp0 - tr < tlate
  let slow_end_p_short_ps = (tp0 - tr)*1e12
  echo "slow_end_p_short_ps = $&slow_end_p_short_ps"
end
if tn0 > 0 & tn0 - tr < tlate
  let slow_end_n_short_ps = (tn0 - tr)*1e12
  echo "slow_end_n_short_ps = $&slow_end_n_short_ps"
end
if end_missing eq 1
  echo "ERROR: the slow-end case lacks a measure"
end
if ap0 + an0 > 0
  echo "ERROR: the slow-end case is not past the slow boundary: a short tap arrives before the sample"
end
if pc eq 2 | nc eq 2
  echo "ERROR: the slow end reads 10"
end
if pc ne pt | nc ne nt
  echo "ERROR: the slow end reads pcode $&pc, ncode $&nc, its taps give $&pt, $&nt"
end
if pc ne 0 | nc ne 0
  echo "ERROR: the slow end reads pcode $&pc, ncode $&nc, not 0"
end
.endc
.end
