ser4 bench: 4:1 serialiser at 8.0 Gb/s, both edges of the data window, and idle
* Run: signoff sim signoff/coolant_dq.toml ser4 --corner tt (signoff supplies models, corner, cell)
*
* One instance, xa: first run with en = vdd (serialising), then en is altered to 0 and a second,
* shorter run with the same toggling clocks and data shows idle.
* Clocks: ideal 2 GHz quadrature, 0..vdd, 20 ps edges; ck0 crosses vdd/2 rising at n x 500 ps
* (n >= 1), ck90 = ck0 + 125 ps, ck180 = ck0 + 250 ps, ck270 = ck0 + 375 ps.
* Data: 96 bits of PRBS7 (x^7 + x^6 + 1, seed all ones), 24 words; word w (bits 4w..4w+3 on
* d0..d3, d0 sent first) is launched against the ck0 rise at tw = (w + 1) x 500 ps. Words 0..11
* ("early" half) start their 20 ps ramp 30 ps after that ck0 rise; words 12..23 ("late" half) start
* it 300 ps after (settling at 320 ps, past the window's edge). Before word 0 every dK sits at the
* opposite of word 0, so every flop makes an edge.
* Latency (the lane relies on it): word w's d0 leaves in slot 0, opened by the ck0 rise at
* t(w+1) = tw + 500 ps, i.e. the ck0 rise ONE PERIOD AFTER the one that launched the word.
* lat_ck0_to_dout_ps = mean over every d0 that makes a dout edge of (dout crossing vdd/2 - t(w+1)).
* Bit b of word w is expected in the slot starting at t(w+1) + b x 125 ps; it is sampled at that
* slot's centre plus the measured latency. dcd_ps = |lat_rise_ps - lat_fall_ps|. jitter_pp_ps:
* each dout edge's crossing minus its slot start (the ideal 125 ps grid), p-p over every edge of
* both halves. rise/fall: 20..80 % of vdd,
* worst over every edge. idd_ua: mean supply current over 1.5..13.5 ns. ser4_meas_missing counts
* every measure that was not found (a dout edge or a level); it must be 0.
* Load: 3 fF to ground on dout, a stand-in for predrv's din input; no cscale (it is predrv's gate).

Vsa vdda 0 {vdd}
Vrf vddref 0 {vdd}
Ven en 0 {vdd}

Vck0 ck0 0 pulse(0 {vdd} 490p 20p 20p 230p 500p)
Vck90 ck90 0 pulse(0 {vdd} 615p 20p 20p 230p 500p)
Vck180 ck180 0 pulse(0 {vdd} 240p 20p 20p 230p 500p)
Vck270 ck270 0 pulse(0 {vdd} 365p 20p 20p 230p 500p)

* PRBS7 words, ramps at tw + 30 ps (w < 12) and tw + 300 ps (w >= 12)
Vd0 d0 0 pwl(0p 0 530p 0 550p {vdd} 1530p {vdd} 1550p 0 3030p 0 3050p {vdd} 3530p {vdd} 3550p 0 4530p 0 4550p {vdd} 5030p {vdd} 5050p 0 6030p 0 6050p {vdd} 7300p {vdd} 7320p 0 7800p 0 7820p {vdd} 8800p {vdd} 8820p 0 9300p 0 9320p {vdd} 9800p {vdd} 9820p 0 10300p 0 10320p {vdd} 11300p {vdd} 11320p 0 11800p 0 11820p {vdd})
Vd1 d1 0 pwl(0p 0 530p 0 550p {vdd} 1530p {vdd} 1550p 0 2030p 0 2050p {vdd} 2530p {vdd} 2550p 0 3530p 0 3550p {vdd} 4030p {vdd} 4050p 0 4530p 0 4550p {vdd} 6030p {vdd} 6050p 0 6800p 0 6820p {vdd} 8300p {vdd} 8320p 0 9300p 0 9320p {vdd} 10300p {vdd} 10320p 0 11300p 0 11320p {vdd} 11800p {vdd} 11820p 0 12300p 0 12320p {vdd})
Vd2 d2 0 pwl(0p 0 530p 0 550p {vdd} 1530p {vdd} 1550p 0 4530p 0 4550p {vdd} 5030p {vdd} 5050p 0 7800p 0 7820p {vdd} 8800p {vdd} 8820p 0 10800p 0 10820p {vdd} 11300p {vdd} 11320p 0 11800p 0 11820p {vdd} 12300p {vdd} 12320p 0)
Vd3 d3 0 pwl(0p 0 530p 0 550p {vdd} 1030p {vdd} 1050p 0 2530p 0 2550p {vdd} 3030p {vdd} 3050p 0 3530p 0 3550p {vdd} 4530p {vdd} 4550p 0 5530p 0 5550p {vdd} 7300p {vdd} 7320p 0 7800p 0 7820p {vdd} 8300p {vdd} 8320p 0 8800p 0 8820p {vdd} 9300p {vdd} 9320p 0 10300p 0 10320p {vdd})

xa d0 d1 d2 d3 ck0 ck90 ck180 ck270 en dout vdda 0 ser4
Cl dout 0 3f

.control
set num_threads=1
tran 1p 13.7n
* the same 96 bits as the sources, d0 of word 0 first
compose bits values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1
let vd = v(vddref)[0]
let vh = vd/2
let v20 = 0.2*vd
let v80 = 0.8*vd
let ui = 125p
* --- every dout edge: crossing time minus its slot start
let nedge = 0
let lsum = 0
let nlat = 0
let lrs = 0
let nlr = 0
let lfs = 0
let nlf = 0
let emin = 1
let emax = -1
let trmax = 0
let tfmax = 0
let nmiss = 0
let i = 1
while i < 96
  let bprev = bits[i-1]
  let bnow = bits[i]
  if bnow ne bprev
    let w = floor(i/4)
    let b = i - 4*w
    let ts = (w+2)*500p + b*ui
    let tsrch = ts - 40p
    let tc = -1
    meas tran tc when v(dout)=$&vh cross=1 td=$&tsrch > /dev/null
    if tc < 0
      let nmiss = nmiss + 1
    else
      let e = tc - ts
      if e < emin
        let emin = e
      end
      if e > emax
        let emax = e
      end
      let nedge = nedge + 1
      if b eq 0
        let lsum = lsum + e
        let nlat = nlat + 1
      end
      if bnow eq 1
        let lrs = lrs + e
        let nlr = nlr + 1
        let ta = -1
        let tb = -1
        meas tran ta when v(dout)=$&v20 rise=1 td=$&tsrch > /dev/null
        meas tran tb when v(dout)=$&v80 rise=1 td=$&tsrch > /dev/null
        if ta < 0 | tb < 0
          let nmiss = nmiss + 1
        end
        if tb - ta > trmax
          let trmax = tb - ta
        end
      else
        let lfs = lfs + e
        let nlf = nlf + 1
        let ta = -1
        let tb = -1
        meas tran ta when v(dout)=$&v80 fall=1 td=$&tsrch > /dev/null
        meas tran tb when v(dout)=$&v20 fall=1 td=$&tsrch > /dev/null
        if ta < 0 | tb < 0
          let nmiss = nmiss + 1
        end
        if tb - ta > tfmax
          let tfmax = tb - ta
        end
      end
    end
  end
  let i = i + 1
end
let lat = lsum/nlat
* --- every bit at its slot centre
let errs_e = 0
let errs_l = 0
let i = 0
while i < 96
  let w = floor(i/4)
  let b = i - 4*w
  let tsmp = (w+2)*500p + b*ui + lat + ui/2
  let vs = -1
  meas tran vs find v(dout) at=$&tsmp > /dev/null
  let got = 0
  if vs > vh
    let got = 1
  end
  if vs < 0
    let got = 2
    let nmiss = nmiss + 1
  end
  if got ne bits[i]
    if w < 12
      let errs_e = errs_e + 1
    else
      let errs_l = errs_l + 1
    end
  end
  let i = i + 1
end
let tstart = 1.5n
let tstop = 13.5n
let ia = 1
meas tran ia avg i(vsa) from=$&tstart to=$&tstop > /dev/null
if ia > 0
  let nmiss = nmiss + 1
end
let ser4_errors_early = errs_e
let ser4_errors_late = errs_l
let ser4_meas_missing = nmiss
let lat_ck0_to_dout_ps = lat*1e12
let lat_rise_ps = lrs/nlr*1e12
let lat_fall_ps = lfs/nlf*1e12
let dcd_ps = abs(lat_rise_ps - lat_fall_ps)
let jitter_pp_ps = (emax - emin)*1e12
let rise_ps = trmax*1e12
let fall_ps = tfmax*1e12
let idd_ua = -ia*1e6
echo "ser4_errors_early = $&ser4_errors_early"
echo "ser4_errors_late = $&ser4_errors_late"
echo "ser4_meas_missing = $&ser4_meas_missing"
echo "ser4_edges = $&nedge"
echo "lat_ck0_to_dout_ps = $&lat_ck0_to_dout_ps"
echo "lat_rise_ps = $&lat_rise_ps"
echo "lat_fall_ps = $&lat_fall_ps"
echo "dcd_ps = $&dcd_ps"
echo "jitter_pp_ps = $&jitter_pp_ps"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "idd_ua = $&idd_ua"
* --- idle: the same clocks and data, en = 0 (a new plot: figures above are already printed)
alter ven dc = 0
tran 1p 3n
let ii = 1
let ipp = 1
let imin = -1
let tstart = 0.5n
let tstop = 3n
meas tran ii avg i(vsa) from=$&tstart to=$&tstop > /dev/null
meas tran ipp pp v(dout) from=$&tstart to=$&tstop > /dev/null
meas tran imin min v(dout) from=$&tstart to=$&tstop > /dev/null
let imiss = 0
if ii > 0 | ipp > 0.9 | imin < 0
  let imiss = 1
end
let idle_dout_pp_mv = ipp*1e3
let idle_dout_min_mv = imin*1e3
let idle_idd_ua = -ii*1e6
echo "ser4_idle_meas_missing = $&imiss"
echo "idle_dout_pp_mv = $&idle_dout_pp_mv"
echo "idle_dout_min_mv = $&idle_dout_min_mv"
echo "idle_idd_ua = $&idle_idd_ua"
.endc
.end
