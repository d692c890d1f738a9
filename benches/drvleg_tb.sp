drvleg bench: leg and driver impedance at VDDQ/2, ZQ code range and step
* One drvleg with its pad held at VDDQ/2 by a source (architecture, Measurements: impedance is V/I
* at a pad held at VDDQ/2). Every figure is a DC operating point.
* Hand-chosen tt codes (reason): pull-up 41, pull-down 38 are the codes whose leg impedance sits
* nearest 240 ohm at tt (a sweep of all 128 codes in this bench, code240_* below); ZQ calibration
* finds the same codes on silicon.
* Prints: ron_leg_pu_ohm, ron_leg_pd_ohm (tt codes); ron_leg_pu/pd_c0_ohm, _c127_ohm (range);
*   step_pu_pct, step_pd_pct, step_pct (largest |R(c+1)-R(c)|/R(c) for c = tt code -4 .. +3);
*   step_all_pu_pct, step_all_pd_pct, step_all_pct (the same over every code, 0 .. 126);
*   code240_pu, code240_pd (code nearest 240 ohm at this corner), code216_* and code264_* (nearest
*   216 and 264 ohm, the tx bench's extremes); step_own_pct (largest step
*   within 4 codes of this corner's own code240, either side); ron_pu_ohm, ron_pd_ohm of the
*   whole drv (six legs, all gates on, tt codes); zq_trip_pu/pd_rlo/_rhi: the ZQ-style trip code
*   (largest code still >= 240 ohm, found by successive approximation) with rscale forced to 0.8
*   and 1.2, for the range budget (>= 6 LSB from either end at every corner).
.include blocks/drv.sp
Vdd vdd 0 {vdd}
Vpad pad 0 {vdd/2}
Vpadd padd 0 {vdd/2}
Vgp gp 0 0
Vgn gn 0 0
Vu0 zpu0 0 0
Vu1 zpu1 0 0
Vu2 zpu2 0 0
Vu3 zpu3 0 0
Vu4 zpu4 0 0
Vu5 zpu5 0 0
Vu6 zpu6 0 0
Vd0 zpd0 0 0
Vd1 zpd1 0 0
Vd2 zpd2 0 0
Vd3 zpd3 0 0
Vd4 zpd4 0 0
Vd5 zpd5 0 0
Vd6 zpd6 0 0
* PULL-UP CODE INVERTERS (one set, as the parents hold them)
Nbi0n zpub0 zpu0 0 0 nmos_lvt l=20n nfin=1
Nbi0p zpub0 zpu0 vdd vdd pmos_lvt l=20n nfin=1
Nbi1n zpub1 zpu1 0 0 nmos_lvt l=20n nfin=1
Nbi1p zpub1 zpu1 vdd vdd pmos_lvt l=20n nfin=1
Nbi2n zpub2 zpu2 0 0 nmos_lvt l=20n nfin=1
Nbi2p zpub2 zpu2 vdd vdd pmos_lvt l=20n nfin=1
Nbi3n zpub3 zpu3 0 0 nmos_lvt l=20n nfin=1
Nbi3p zpub3 zpu3 vdd vdd pmos_lvt l=20n nfin=1
Nbi4n zpub4 zpu4 0 0 nmos_lvt l=20n nfin=1
Nbi4p zpub4 zpu4 vdd vdd pmos_lvt l=20n nfin=1
Nbi5n zpub5 zpu5 0 0 nmos_lvt l=20n nfin=1
Nbi5p zpub5 zpu5 vdd vdd pmos_lvt l=20n nfin=1
Nbi6n zpub6 zpu6 0 0 nmos_lvt l=20n nfin=1
Nbi6p zpub6 zpu6 vdd vdd pmos_lvt l=20n nfin=1
Xleg gp gn zpub0 zpub1 zpub2 zpub3 zpub4 zpub5 zpub6 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 zpd6 pad vdd 0 drvleg
* whole driver: every segment's gates on the same bench sources
Xdrv gp gp gp gp gn gn gn gn zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpu6 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 zpd6 padd vdd 0 drv
.control
* every vector is made before the first analysis so that it lives in the const plot and
* survives the later operating points
let vd = 0
let ttpu = 41
let ttpd = 38
let rpu = vector(128)
let rpd = vector(128)
let dpu = vector(128)
let dpd = vector(128)
let c = 0
let s = 0
let b0 = 0
let b1 = 0
let b2 = 0
let b3 = 0
let b4 = 0
let b5 = 0
let b6 = 0
let ron_leg_pu_ohm = 0
let ron_leg_pd_ohm = 0
let ron_leg_pu_c0_ohm = 0
let ron_leg_pu_c127_ohm = 0
let ron_leg_pd_c0_ohm = 0
let ron_leg_pd_c127_ohm = 0
let step_pu_pct = 0
let step_pd_pct = 0
let step_pct = 0
let step_all_pu_pct = 0
let step_all_pd_pct = 0
let step_all_pct = 0
let code240_pu = 0
let code240_pd = 0
let ron_pu_ohm = 0
let ron_pd_ohm = 0
let trip = 0
let tr = 0
let bit = 0
let side = 0
let rs = 0
let trips = vector(4)
let step_own_pct = 0
let lo = 0
let hi = 0
let zq_trip_pu_rlo = 0
let zq_trip_pd_rlo = 0
let zq_trip_pu_rhi = 0
let zq_trip_pd_rhi = 0
op
let vd = v(vdd)
* ---- sweep one side's code 0..127 with the other side off; R(c) = (VDDQ/2)/|I|
let c = 0
while c < 128
  let b0 = c - 2*floor(c/2)
  let b1 = floor(c/2) - 2*floor(c/4)
  let b2 = floor(c/4) - 2*floor(c/8)
  let b3 = floor(c/8) - 2*floor(c/16)
  let b4 = floor(c/16) - 2*floor(c/32)
  let b5 = floor(c/32) - 2*floor(c/64)
  let b6 = floor(c/64)
  alter Vu0 dc = b0*vd
  alter Vu1 dc = b1*vd
  alter Vu2 dc = b2*vd
  alter Vu3 dc = b3*vd
  alter Vu4 dc = b4*vd
  alter Vu5 dc = b5*vd
  alter Vu6 dc = b6*vd
  alter Vd0 dc = b0*vd
  alter Vd1 dc = b1*vd
  alter Vd2 dc = b2*vd
  alter Vd3 dc = b3*vd
  alter Vd4 dc = b4*vd
  alter Vd5 dc = b5*vd
  alter Vd6 dc = b6*vd
  alter Vgp dc = 0
  alter Vgn dc = 0
  op
  let rpu[c] = (vd/2)/abs(i(Vpad))
  alter Vgp dc = vd
  alter Vgn dc = vd
  op
  let rpd[c] = (vd/2)/abs(i(Vpad))
  let c = c + 1
end
let ron_leg_pu_ohm = rpu[ttpu]
let ron_leg_pd_ohm = rpd[ttpd]
let ron_leg_pu_c0_ohm = rpu[0]
let ron_leg_pu_c127_ohm = rpu[127]
let ron_leg_pd_c0_ohm = rpd[0]
let ron_leg_pd_c127_ohm = rpd[127]
* largest relative step over tt code -4 .. +4
let step_pu_pct = 0
let step_pd_pct = 0
let c = ttpu - 4
while c < ttpu + 4
  let s = 100*abs(rpu[c+1]-rpu[c])/rpu[c]
  if s > step_pu_pct
    let step_pu_pct = s
  end
  let c = c + 1
end
let c = ttpd - 4
while c < ttpd + 4
  let s = 100*abs(rpd[c+1]-rpd[c])/rpd[c]
  if s > step_pd_pct
    let step_pd_pct = s
  end
  let c = c + 1
end
let step_pct = step_pu_pct
if step_pd_pct > step_pct
  let step_pct = step_pd_pct
end
* largest relative step over every code
let c = 0
while c < 127
  let s = 100*abs(rpu[c+1]-rpu[c])/rpu[c]
  if s > step_all_pu_pct
    let step_all_pu_pct = s
  end
  let s = 100*abs(rpd[c+1]-rpd[c])/rpd[c]
  if s > step_all_pd_pct
    let step_all_pd_pct = s
  end
  let c = c + 1
end
let step_all_pct = step_all_pu_pct
if step_all_pd_pct > step_all_pct
  let step_all_pct = step_all_pd_pct
end
* code nearest 240 ohm at this corner
let dpu = abs(rpu - 240)
let dpd = abs(rpd - 240)
let code240_pu = 0
let code240_pd = 0
let c = 0
while c < 128
  if dpu[c] < dpu[code240_pu]
    let code240_pu = c
  end
  if dpd[c] < dpd[code240_pd]
    let code240_pd = c
  end
  let c = c + 1
end
* codes nearest 216 and 264 ohm a leg: Ron 36 and 44 ohm, Rtt 54 and 66 ohm (the tx bench's extremes)
let epu = abs(rpu - 216)
let epd = abs(rpd - 216)
let fpu = abs(rpu - 264)
let fpd = abs(rpd - 264)
let code216_pu = 0
let code216_pd = 0
let code264_pu = 0
let code264_pd = 0
let c = 0
while c < 128
  if epu[c] < epu[code216_pu]
    let code216_pu = c
  end
  if epd[c] < epd[code216_pd]
    let code216_pd = c
  end
  if fpu[c] < fpu[code264_pu]
    let code264_pu = c
  end
  if fpd[c] < fpd[code264_pd]
    let code264_pd = c
  end
  let c = c + 1
end
echo "ron_leg_pu_ohm = $&ron_leg_pu_ohm"
echo "ron_leg_pd_ohm = $&ron_leg_pd_ohm"
echo "ron_leg_pu_c0_ohm = $&ron_leg_pu_c0_ohm"
echo "ron_leg_pu_c127_ohm = $&ron_leg_pu_c127_ohm"
echo "ron_leg_pd_c0_ohm = $&ron_leg_pd_c0_ohm"
echo "ron_leg_pd_c127_ohm = $&ron_leg_pd_c127_ohm"
echo "step_pu_pct = $&step_pu_pct"
echo "step_pd_pct = $&step_pd_pct"
echo "step_pct = $&step_pct"
echo "step_all_pu_pct = $&step_all_pu_pct"
echo "step_all_pd_pct = $&step_all_pd_pct"
echo "step_all_pct = $&step_all_pct"
echo "code240_pu = $&code240_pu"
echo "code240_pd = $&code240_pd"
echo "code216_pu = $&code216_pu"
echo "code216_pd = $&code216_pd"
echo "code264_pu = $&code264_pu"
echo "code264_pd = $&code264_pd"
* largest step over this corner's own 240-ohm code -4 .. +4, either side (clipped to 0..127)
let side = 0
while side < 2
  if side = 0
    let lo = code240_pu - 4
  else
    let lo = code240_pd - 4
  end
  if lo < 0
    let lo = 0
  end
  let hi = lo + 8
  if hi > 127
    let hi = 127
  end
  let c = lo
  while c < hi
    if side = 0
      let s = 100*abs(rpu[c+1]-rpu[c])/rpu[c]
    else
      let s = 100*abs(rpd[c+1]-rpd[c])/rpd[c]
    end
    if s > step_own_pct
      let step_own_pct = s
    end
    let c = c + 1
  end
  let side = side + 1
end
echo "step_own_pct = $&step_own_pct"
* ---- whole driver at the tt codes, all gates on
let c = ttpu
let b0 = c - 2*floor(c/2)
let b1 = floor(c/2) - 2*floor(c/4)
let b2 = floor(c/4) - 2*floor(c/8)
let b3 = floor(c/8) - 2*floor(c/16)
let b4 = floor(c/16) - 2*floor(c/32)
let b5 = floor(c/32) - 2*floor(c/64)
let b6 = floor(c/64)
alter Vu0 dc = b0*vd
alter Vu1 dc = b1*vd
alter Vu2 dc = b2*vd
alter Vu3 dc = b3*vd
alter Vu4 dc = b4*vd
alter Vu5 dc = b5*vd
alter Vu6 dc = b6*vd
let c = ttpd
let b0 = c - 2*floor(c/2)
let b1 = floor(c/2) - 2*floor(c/4)
let b2 = floor(c/4) - 2*floor(c/8)
let b3 = floor(c/8) - 2*floor(c/16)
let b4 = floor(c/16) - 2*floor(c/32)
let b5 = floor(c/32) - 2*floor(c/64)
let b6 = floor(c/64)
alter Vd0 dc = b0*vd
alter Vd1 dc = b1*vd
alter Vd2 dc = b2*vd
alter Vd3 dc = b3*vd
alter Vd4 dc = b4*vd
alter Vd5 dc = b5*vd
alter Vd6 dc = b6*vd
alter Vgp dc = 0
alter Vgn dc = 0
op
let ron_pu_ohm = (vd/2)/abs(i(Vpadd))
alter Vgp dc = vd
alter Vgn dc = vd
op
let ron_pd_ohm = (vd/2)/abs(i(Vpadd))
echo "ron_pu_ohm = $&ron_pu_ohm"
echo "ron_pd_ohm = $&ron_pd_ohm"
* ---- ZQ-style search (successive approximation, as the ZQ FSM does) at rscale 0.8 and 1.2:
* trip code = the largest code whose leg is still >= 240 ohm (240 ohm lies between it and +1).
* trips[0..1] = pull-up, pull-down at rscale 0.8; trips[2..3] at rscale 1.2.
let rs = 0
while rs < 2
  if rs = 0
    alterparam rscale = 0.8
  else
    alterparam rscale = 1.2
  end
  reset
  let side = 0
  while side < 2
    let trip = 0
    let bit = 64
    while bit >= 1
      let tr = trip + bit
      let b0 = tr - 2*floor(tr/2)
      let b1 = floor(tr/2) - 2*floor(tr/4)
      let b2 = floor(tr/4) - 2*floor(tr/8)
      let b3 = floor(tr/8) - 2*floor(tr/16)
      let b4 = floor(tr/16) - 2*floor(tr/32)
      let b5 = floor(tr/32) - 2*floor(tr/64)
      let b6 = floor(tr/64)
      alter Vu0 dc = b0*vd
      alter Vu1 dc = b1*vd
      alter Vu2 dc = b2*vd
      alter Vu3 dc = b3*vd
      alter Vu4 dc = b4*vd
      alter Vu5 dc = b5*vd
      alter Vu6 dc = b6*vd
      alter Vd0 dc = b0*vd
      alter Vd1 dc = b1*vd
      alter Vd2 dc = b2*vd
      alter Vd3 dc = b3*vd
      alter Vd4 dc = b4*vd
      alter Vd5 dc = b5*vd
      alter Vd6 dc = b6*vd
      alter Vgp dc = side*vd
      alter Vgn dc = side*vd
      op
      if (vd/2)/abs(i(Vpad)) >= 240
        let trip = tr
      end
      let bit = bit/2
    end
    let trips[2*rs+side] = trip
    let side = side + 1
  end
  let rs = rs + 1
end
let zq_trip_pu_rlo = trips[0]
let zq_trip_pd_rlo = trips[1]
let zq_trip_pu_rhi = trips[2]
let zq_trip_pd_rhi = trips[3]
echo "zq_trip_pu_rlo = $&zq_trip_pu_rlo"
echo "zq_trip_pd_rlo = $&zq_trip_pd_rlo"
echo "zq_trip_pu_rhi = $&zq_trip_pu_rhi"
echo "zq_trip_pd_rhi = $&zq_trip_pd_rhi"
.endc
.end
