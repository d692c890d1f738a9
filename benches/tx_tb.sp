tx bench: predrv + drv + pad -> channel -> pad + odt, POD at 8 Gb/s
* din from a source (20 ps edges) from a settled high (operating point): falling edge A at 0.1 ns,
* six zeros (0.75 ns), rising edge B at 0.85 ns, ones to the end (1.5 ns). Settled levels: vol_mv =
* mean of the TX pad over 0.80..0.84 ns (end of the zeros), voh_mv over 1.45..1.50 ns; swing =
* voh - vol.
* ZQ codes (hand-chosen tt, benches/drvleg_tb.sp): pull-up 25, pull-down 26, the codes whose leg is
* nearest 240 ohm at tt; at ss and ff the bench takes that corner's 240-ohm codes (below), as ZQ
* calibration would. ODT takes the pull-up code.
* Slew code (hand-chosen tt): vgn = vgp = 1,0,0 (segment 1 early, 2 and 3 late): one early bit of
*   three, the middle of the ladder at tt (slews of all 8 codes at tt are in the datasheet); the
*   lane's tt setting is the same.
* Definitions:
*   slew: 20 % to 80 % of the settled swing at the TX pad, on edges A (fall) and B (rise), V/ns.
*   gate "off"/"on": a gate node crossing vdd/2. gap_fall_ps (edge A) = first gn rising crossing
*   minus last gp rising crossing; gap_rise_ps (edge B) = first gp falling crossing minus last gn
*   falling crossing.
*   dcd_ps: (din-to-pad delay on the falling edge) - (the same on the rising edge), pad crossing
*   its mid-level, din crossing vdd/2; tpd_din_pad_ps: the mean of the two delays.
*   dwell_ps: the longest time the TX pad takes to cross any 2 %-of-swing band between 15 % and
*   85 % of the swing (first crossings of 15,16,..,83 % and +2 %), worst of edges A and B.
*   shoot_fc: charge drawn from the driver's supply during edge A (0.05..0.35 ns): in POD the pad
*   is at VDDQ until the pull-down acts, so any pull-up current on a falling edge is shoot-through.
*   i_predrv_ua, i_drv_ua, i_odt_ua: mean current of each supply source over 0.1..1.5 ns.
* The same edges are then run with the slew code all early (vg = 111) and all late (000), stopping
* 0.15 ns after edge B: slew_*_early_vns, slew_*_late_vns (levels from the first run: the slew code
* does not move the settled levels).
* Time step 2 ps (CPU budget): against 1 ps at tt the slews moved < 1 %, the gaps < 0.2 ps and the
* DCD < 0.4 ps. Every measure is remade after `destroy all`, so a measure not found leaves its
* figure unprinted (a failure), never an old value.
.include blocks/drv.sp
.include blocks/odt.sp
.include channel/channel.sp
Vddp vddp 0 {vdd}
Vddq vddq 0 {vdd}
Vddt vddt 0 {vdd}
Voe oe 0 {vdd}
Vgn1 vgn1 0 {vdd}
Vgn2 vgn2 0 0
Vgn3 vgn3 0 0
Vgp1 vgp1 0 {vdd}
Vgp2 vgp2 0 0
Vgp3 vgp3 0 0
* ZQ codes as calibrated at this corner: the code nearest 240 ohm a leg that benches/drvleg_tb.sp
* prints (code240_pu / code240_pd) at tt 25/26, ss 57/56, ff 8/8; the corner is told by its vdd.
.param cpu = {vdd < 0.68 ? 57 : (vdd > 0.72 ? 8 : 25)}
.param cpd = {vdd < 0.68 ? 56 : (vdd > 0.72 ? 8 : 26)}
Vzu0 zpu0 0 {vdd*(floor(cpu/1) - 2*floor(cpu/2))}
Vzu1 zpu1 0 {vdd*(floor(cpu/2) - 2*floor(cpu/4))}
Vzu2 zpu2 0 {vdd*(floor(cpu/4) - 2*floor(cpu/8))}
Vzu3 zpu3 0 {vdd*(floor(cpu/8) - 2*floor(cpu/16))}
Vzu4 zpu4 0 {vdd*(floor(cpu/16) - 2*floor(cpu/32))}
Vzu5 zpu5 0 {vdd*floor(cpu/32)}
Vzd0 zpd0 0 {vdd*(floor(cpd/1) - 2*floor(cpd/2))}
Vzd1 zpd1 0 {vdd*(floor(cpd/2) - 2*floor(cpd/4))}
Vzd2 zpd2 0 {vdd*(floor(cpd/4) - 2*floor(cpd/8))}
Vzd3 zpd3 0 {vdd*(floor(cpd/8) - 2*floor(cpd/16))}
Vzd4 zpd4 0 {vdd*(floor(cpd/16) - 2*floor(cpd/32))}
Vzd5 zpd5 0 {vdd*floor(cpd/32)}
Vten ten 0 {vdd}
Vdin din 0 PWL(0 {vdd} 90p {vdd} 110p 0 840p 0 860p {vdd})
Xpre din oe vgp1 vgp2 vgp3 vgn1 vgn2 vgn3 gp0 gp1 gp2 gp3 gn0 gn1 gn2 gn3 vddp 0 predrv
Xdrv gp0 gp1 gp2 gp3 gn0 gn1 gn2 gn3 zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 txp vddq 0 drv
Xtxpad txp vddq 0 pad
Xch txp rxp channel
Xrxpad rxp vddt 0 pad
Xodt rxp ten zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 vddt 0 odt
.options method=gear
.control
* vectors made before the first analysis (const plot) survive `destroy all`
let vd = 0
let sw = 0
let vol = 0
let l20 = 0
let l80 = 0
let sf = vector(3)
let sr = vector(3)
let run = 0
while run < 3
  if run = 1
    alter Vgn1 dc = vd
    alter Vgn2 dc = vd
    alter Vgn3 dc = vd
    alter Vgp1 dc = vd
    alter Vgp2 dc = vd
    alter Vgp3 dc = vd
  end
  if run = 2
    alter Vgn1 dc = 0
    alter Vgn2 dc = 0
    alter Vgn3 dc = 0
    alter Vgp1 dc = 0
    alter Vgp2 dc = 0
    alter Vgp3 dc = 0
  end
  if run = 0
    tran 2p 1.5n 0 2p
    let vd = v(vddq)[0]
    meas tran m_vol avg v(txp) from=0.80n to=0.84n
    meas tran m_voh avg v(txp) from=1.45n to=1.50n
    let vol = m_vol
    let sw = m_voh - m_vol
    let l20 = m_vol + 0.2*sw
    let l80 = m_vol + 0.8*sw
    let vol_mv = 1000*m_vol
    let voh_mv = 1000*m_voh
    echo "vol_mv = $&vol_mv"
    echo "voh_mv = $&voh_mv"
  else
    tran 2p 1.0n 0 2p
  end
  meas tran m_f80 when v(txp)=l80 fall=1 from=0.1n
  meas tran m_f20 when v(txp)=l20 fall=1 from=0.1n
  meas tran m_r20 when v(txp)=l20 rise=1 from=0.85n
  meas tran m_r80 when v(txp)=l80 rise=1 from=0.85n
  let sf[run] = 0.6*sw/(m_f20 - m_f80)/1e9
  let sr[run] = 0.6*sw/(m_r80 - m_r20)/1e9
  if run = 0
    * ---- non-overlap gaps, edge A (falling pad)
    meas tran m_gp0 when v(gp0)=vd/2 rise=1 from=0.05n
    meas tran m_gp1 when v(gp1)=vd/2 rise=1 from=0.05n
    meas tran m_gp2 when v(gp2)=vd/2 rise=1 from=0.05n
    meas tran m_gp3 when v(gp3)=vd/2 rise=1 from=0.05n
    meas tran m_gn0 when v(gn0)=vd/2 rise=1 from=0.05n
    meas tran m_gn1 when v(gn1)=vd/2 rise=1 from=0.05n
    meas tran m_gn2 when v(gn2)=vd/2 rise=1 from=0.05n
    meas tran m_gn3 when v(gn3)=vd/2 rise=1 from=0.05n
    let gap_fall_ps = 1e12*(min(min(m_gn0, m_gn1), min(m_gn2, m_gn3)) - max(max(m_gp0, m_gp1), max(m_gp2, m_gp3)))
    * ---- edge B (rising pad)
    meas tran m_hn0 when v(gn0)=vd/2 fall=1 from=0.8n
    meas tran m_hn1 when v(gn1)=vd/2 fall=1 from=0.8n
    meas tran m_hn2 when v(gn2)=vd/2 fall=1 from=0.8n
    meas tran m_hn3 when v(gn3)=vd/2 fall=1 from=0.8n
    meas tran m_hp0 when v(gp0)=vd/2 fall=1 from=0.8n
    meas tran m_hp1 when v(gp1)=vd/2 fall=1 from=0.8n
    meas tran m_hp2 when v(gp2)=vd/2 fall=1 from=0.8n
    meas tran m_hp3 when v(gp3)=vd/2 fall=1 from=0.8n
    let gap_rise_ps = 1e12*(min(min(m_hp0, m_hp1), min(m_hp2, m_hp3)) - max(max(m_hn0, m_hn1), max(m_hn2, m_hn3)))
    * ---- duty and delay: din (vdd/2) to the pad's mid-level
    let lmid = m_vol + 0.5*sw
    meas tran m_dinf when v(din)=vd/2 fall=1 from=0.05n
    meas tran m_padf when v(txp)=lmid fall=1 from=0.1n
    meas tran m_dinr when v(din)=vd/2 rise=1 from=0.8n
    meas tran m_padr when v(txp)=lmid rise=1 from=0.85n
    let dcd_ps = 1e12*((m_padf - m_dinf) - (m_padr - m_dinr))
    let tpd_din_pad_ps = 0.5e12*((m_padf - m_dinf) + (m_padr - m_dinr))
    * ---- dwell: longest crossing time of a 2 % band between 15 and 85 % of the swing
    let dwell_ps = 0
    let nb = 0
    let k = 15
    while k < 84
      let lev = m_vol + k*sw/100
      meas tran m_a when v(txp)=lev fall=1 from=0.1n
      meas tran m_c when v(txp)=lev rise=1 from=0.85n
      let lev = m_vol + (k+2)*sw/100
      meas tran m_b when v(txp)=lev fall=1 from=0.1n
      meas tran m_d when v(txp)=lev rise=1 from=0.85n
      let dwell_ps = max(dwell_ps, 1e12*max(m_a - m_b, m_d - m_c))
      let nb = nb + 1 + (m_a - m_a) + (m_b - m_b) + (m_c - m_c) + (m_d - m_d)
      unlet m_a m_b m_c m_d
      let k = k + 1
    end
    * ---- shoot-through and supply currents
    meas tran m_sh integ i(Vddq) from=0.05n to=0.35n
    let shoot_fc = 1e15*abs(m_sh)
    meas tran m_ip avg i(Vddp) from=0.1n to=1.5n
    meas tran m_id avg i(Vddq) from=0.1n to=1.5n
    meas tran m_it avg i(Vddt) from=0.1n to=1.5n
    let i_predrv_ua = -1e6*m_ip
    let i_drv_ua = -1e6*m_id
    let i_odt_ua = -1e6*m_it
    echo "gap_fall_ps = $&gap_fall_ps"
    echo "gap_rise_ps = $&gap_rise_ps"
    echo "dcd_ps = $&dcd_ps"
    echo "tpd_din_pad_ps = $&tpd_din_pad_ps"
    * printed only if all 69 bands were found on both edges
    if nb = 69
      echo "dwell_ps = $&dwell_ps"
    end
    echo "shoot_fc = $&shoot_fc"
    echo "i_predrv_ua = $&i_predrv_ua"
    echo "i_drv_ua = $&i_drv_ua"
    echo "i_odt_ua = $&i_odt_ua"
  end
  destroy all
  let run = run + 1
end
let slew_fall_vns = sf[0]
let slew_rise_vns = sr[0]
let slew_fall_early_vns = sf[1]
let slew_rise_early_vns = sr[1]
let slew_fall_late_vns = sf[2]
let slew_rise_late_vns = sr[2]
echo "slew_fall_vns = $&slew_fall_vns"
echo "slew_rise_vns = $&slew_rise_vns"
echo "slew_fall_early_vns = $&slew_fall_early_vns"
echo "slew_rise_early_vns = $&slew_rise_early_vns"
echo "slew_fall_late_vns = $&slew_fall_late_vns"
echo "slew_rise_late_vns = $&slew_rise_late_vns"
.endc
.end
