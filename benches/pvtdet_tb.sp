pvtdet bench: P and N PVT detectors at 500 MHz, codes and tap margins, supply and idle current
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
tran 1p 10.8n 0 1p uic

let vh = v(vddp)[0]/2
let missing = 0
let pagree = 1
let nagree = 1
let pfirst = -1
let nfirst = -1
let pmin = 1
let nmin = 1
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
  let tp0 = -1
  let tp1 = -1
  let tn0 = -1
  let tn1 = -1
  meas tran tp0 when v(xp.d0)=$&vh rise=1 td=$&tr > /dev/null
  meas tran tp1 when v(xp.d1)=$&vh rise=1 td=$&tr > /dev/null
  meas tran tn0 when v(xn.d0)=$&vh fall=1 td=$&tr > /dev/null
  meas tran tn1 when v(xn.d1)=$&vh fall=1 td=$&tr > /dev/null
  if tr < 0 | tspp < 0 | tspn < 0 | tp0 < 0 | tp1 < 0 | tn0 < 0 | tn1 < 0
    let missing = missing + 1
  end
  if tp1 - tr > 1.95n | tn1 - tr > 1.95n
    echo "ERROR: launch $&i: a long tap arrives after the next launch"
    let missing = missing + 1
  end
  let sp = tspp - tr
  let sn = tspn - tr
  let dp0 = tp0 - tr
  let dp1 = tp1 - tr
  let dn0 = tn0 - tr
  let dn1 = tn1 - tr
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
  let p_short_ps = dp0*1e12
  let p_long_ps = dp1*1e12
  let p_sample_ps = sp*1e12
  let n_short_ps = dn0*1e12
  let n_long_ps = dn1*1e12
  let n_sample_ps = sn*1e12
  let idd_ua = -(ip + inn)*1e6
  echo "p_margin_pct = $&p_margin_pct"
  echo "n_margin_pct = $&n_margin_pct"
  echo "p_short_ps = $&p_short_ps"
  echo "p_long_ps = $&p_long_ps"
  echo "p_sample_ps = $&p_sample_ps"
  echo "n_short_ps = $&n_short_ps"
  echo "n_long_ps = $&n_long_ps"
  echo "n_sample_ps = $&n_sample_ps"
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
.endc
.end
