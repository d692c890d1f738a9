tx bench: predrv + drv + pad -> channel -> pad + odt, POD at 8 Gb/s
.include blocks/drv.sp
.include blocks/odt.sp
.include channel/channel.sp

* SUPPLIES AND STATIC CONTROLS
Vddp vddp 0 {vdd}
Vddq vddq 0 {vdd}
Vddt vddt 0 {vdd}
Vddl vddl 0 {vdd}
Voe oe 0 {vdd}
Vten ten 0 {vdd}

* SLEW CODE
* The corner's own code from the proposed PVT map (slow 111, typical 001, fast 000 as vgn[3:1],
* vgp the same); the corner is told by its vdd. vgp follows vgn in every run.
.param cvg = {vdd < 0.68 ? 7 : (vdd > 0.72 ? 0 : 1)}
Vgn1 vgn1 0 {vdd*(floor(cvg/1) - 2*floor(cvg/2))}
Vgn2 vgn2 0 {vdd*(floor(cvg/2) - 2*floor(cvg/4))}
Vgn3 vgn3 0 {vdd*floor(cvg/4)}
Vgp1 vgp1 0 {vdd*(floor(cvg/1) - 2*floor(cvg/2))}
Vgp2 vgp2 0 {vdd*(floor(cvg/2) - 2*floor(cvg/4))}
Vgp3 vgp3 0 {vdd*floor(cvg/4)}

* ZQ CODES
* The code nearest 240 ohm a leg at each corner (benches/drvleg_tb.sp: code240_pu, code240_pd), as
* calibration would load them: tt 41/38, ss 93/81, ff 13/13. ODT takes the pull-up code.
.param cpu = {vdd < 0.68 ? 93 : (vdd > 0.72 ? 13 : 41)}
.param cpd = {vdd < 0.68 ? 81 : (vdd > 0.72 ? 13 : 38)}
Vzu0 zpu0 0 {vdd*(floor(cpu/1) - 2*floor(cpu/2))}
Vzu1 zpu1 0 {vdd*(floor(cpu/2) - 2*floor(cpu/4))}
Vzu2 zpu2 0 {vdd*(floor(cpu/4) - 2*floor(cpu/8))}
Vzu3 zpu3 0 {vdd*(floor(cpu/8) - 2*floor(cpu/16))}
Vzu4 zpu4 0 {vdd*(floor(cpu/16) - 2*floor(cpu/32))}
Vzu5 zpu5 0 {vdd*(floor(cpu/32) - 2*floor(cpu/64))}
Vzu6 zpu6 0 {vdd*floor(cpu/64)}
Vzd0 zpd0 0 {vdd*(floor(cpd/1) - 2*floor(cpd/2))}
Vzd1 zpd1 0 {vdd*(floor(cpd/2) - 2*floor(cpd/4))}
Vzd2 zpd2 0 {vdd*(floor(cpd/4) - 2*floor(cpd/8))}
Vzd3 zpd3 0 {vdd*(floor(cpd/8) - 2*floor(cpd/16))}
Vzd4 zpd4 0 {vdd*(floor(cpd/16) - 2*floor(cpd/32))}
Vzd5 zpd5 0 {vdd*(floor(cpd/32) - 2*floor(cpd/64))}
Vzd6 zpd6 0 {vdd*floor(cpd/64)}

* DATA SOURCE
* Settled high, falling edge A at 0.1 ns, six zeros, rising edge B at 0.85 ns, ones to the end.
* Two kit inverters give din the edges and source impedance of a logic driver (INVx2 is about
* ser4's output NAND2).
Vsrc src 0 PWL(0 {vdd} 90p {vdd} 110p 0 840p 0 860p {vdd})
Xdrv1 0 vddl src dinb INVx1_ASAP7_75t_L
Xdrv2 0 vddl dinb din INVx2_ASAP7_75t_L
Cw_dinb dinb 0 {wload*cscale}
Cw_din din 0 {wload*cscale}

* ODT CODE (the pull-up code, moved apart from the driver's in the extreme runs)
Vto0 zto0 0 {vdd*(floor(cpu/1) - 2*floor(cpu/2))}
Vto1 zto1 0 {vdd*(floor(cpu/2) - 2*floor(cpu/4))}
Vto2 zto2 0 {vdd*(floor(cpu/4) - 2*floor(cpu/8))}
Vto3 zto3 0 {vdd*(floor(cpu/8) - 2*floor(cpu/16))}
Vto4 zto4 0 {vdd*(floor(cpu/16) - 2*floor(cpu/32))}
Vto5 zto5 0 {vdd*(floor(cpu/32) - 2*floor(cpu/64))}
Vto6 zto6 0 {vdd*floor(cpu/64)}

* EXTREME CODES
* Codes nearest 216 and 264 ohm a leg (benches/drvleg_tb.sp: code216_*, code264_*), so Ron 36 and
* 44 ohm and Rtt 54 and 66 ohm: tt 53/51 and 32/28, ss 113/100 and 78/67, ff 21/22 and 6/5.
* They ride on sources so that the control section can read them.
Vk1 k216u 0 {vdd < 0.68 ? 113 : (vdd > 0.72 ? 21 : 53)}
Vk2 k216d 0 {vdd < 0.68 ? 100 : (vdd > 0.72 ? 22 : 51)}
Vk3 k264u 0 {vdd < 0.68 ? 78 : (vdd > 0.72 ? 6 : 32)}
Vk4 k264d 0 {vdd < 0.68 ? 67 : (vdd > 0.72 ? 5 : 28)}
Rk1 k216u 0 1meg
Rk2 k216d 0 1meg
Rk3 k264u 0 1meg
Rk4 k264d 0 1meg

* TRANSMITTER, CHANNEL, RECEIVE END
Xpre din oe vgp1 vgp2 vgp3 vgn1 vgn2 vgn3 gp0 gp1 gp2 gp3 gn0 gn1 gn2 gn3 vddp 0 predrv
Xdrv gp0 gp1 gp2 gp3 gn0 gn1 gn2 gn3 zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpu6 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 zpd6 txp vddq 0 drv
Xtxpad txp vddq 0 pad
Xch txp rxp channel
Xrxpad rxp vddt 0 pad
Xodt rxp ten zto0 zto1 zto2 zto3 zto4 zto5 zto6 vddt 0 odt
.options method=gear

* Run 0 is the corner's own code over 1.5 ns: settled levels (vol_mv over 0.80..0.84 ns at the
* end of the zeros, voh_mv over 1.45..1.50 ns), slews, gaps, DCD, dwell, supply currents. Runs
* 1..8 take vgn[3:1] = vgp[3:1] = 000..111 over 1.2 ns and measure slews and dwell against the
* levels of run 0 (the slew code does not move the settled levels). Runs 9..12 take the corner's own
* slew code with Ron and Rtt at their extremes, (Ron, Rtt) = (36, 54), (36, 66), (44, 54), (44, 66),
* over 1.5 ns with their own levels: dwell_ext_ps and the slews there. At ss the rising pad reaches
* 80 % about 1.03 ns into the run, so a 1.0 ns run left every code's rising slew unmeasured. Slew is 20 to 80 % of the
* settled swing at the TX pad. A gap is the first gate of the side turning on (vdd/2 crossing)
* less the last gate of the other side turning off: gap_fall_ps on edge A, gap_rise_ps on edge B.
* dcd_ps is the din-to-pad delay (din at vdd/2, pad at mid-swing) of edge A less that of edge B.
* dwell_ps is the longest time the pad takes to cross any 2 % band between 15 and 85 %, worst
* edge. shoot_fc is the charge drawn from vddq during edge A, where any current is shoot-through.
* A step of 2 ps is used for CPU: against 1 ps the first cut moved slews < 1 %, gaps < 0.2 ps.
.control
* vectors made before the first analysis (const plot) survive `destroy all`
let vd = 0
let sw = 0
let vol = 0
let l20 = 0
let l80 = 0
let sf = vector(13)
let sr = vector(13)
let dw = vector(13)
let nbad = 0
let cvg0 = 0
let kc = vector(4)
let run = 0
while run < 13
  if run > 8
    * EXTREMES: pull-up and pull-down codes for Ron, the ODT code for Rtt
    let ext = run - 9
    let cu = kc[0]
    let cd = kc[1]
    if ext > 1
      let cu = kc[2]
      let cd = kc[3]
    end
    let ct = kc[0]
    if ext = 1 | ext = 3
      let ct = kc[2]
    end
    let b1 = vd*(cvg0 - 2*floor(cvg0/2))
    let b2 = vd*(floor(cvg0/2) - 2*floor(cvg0/4))
    let b3 = vd*floor(cvg0/4)
    alter Vgn1 dc = b1
    alter Vgn2 dc = b2
    alter Vgn3 dc = b3
    alter Vgp1 dc = b1
    alter Vgp2 dc = b2
    alter Vgp3 dc = b3
    alter Vzu0 dc = vd*(cu - 2*floor(cu/2))
    alter Vzu1 dc = vd*(floor(cu/2) - 2*floor(cu/4))
    alter Vzu2 dc = vd*(floor(cu/4) - 2*floor(cu/8))
    alter Vzu3 dc = vd*(floor(cu/8) - 2*floor(cu/16))
    alter Vzu4 dc = vd*(floor(cu/16) - 2*floor(cu/32))
    alter Vzu5 dc = vd*(floor(cu/32) - 2*floor(cu/64))
    alter Vzu6 dc = vd*floor(cu/64)
    alter Vzd0 dc = vd*(cd - 2*floor(cd/2))
    alter Vzd1 dc = vd*(floor(cd/2) - 2*floor(cd/4))
    alter Vzd2 dc = vd*(floor(cd/4) - 2*floor(cd/8))
    alter Vzd3 dc = vd*(floor(cd/8) - 2*floor(cd/16))
    alter Vzd4 dc = vd*(floor(cd/16) - 2*floor(cd/32))
    alter Vzd5 dc = vd*(floor(cd/32) - 2*floor(cd/64))
    alter Vzd6 dc = vd*floor(cd/64)
    alter Vto0 dc = vd*(ct - 2*floor(ct/2))
    alter Vto1 dc = vd*(floor(ct/2) - 2*floor(ct/4))
    alter Vto2 dc = vd*(floor(ct/4) - 2*floor(ct/8))
    alter Vto3 dc = vd*(floor(ct/8) - 2*floor(ct/16))
    alter Vto4 dc = vd*(floor(ct/16) - 2*floor(ct/32))
    alter Vto5 dc = vd*(floor(ct/32) - 2*floor(ct/64))
    alter Vto6 dc = vd*floor(ct/64)
    tran 2p 1.5n 0 2p
    meas tran m_vol avg v(txp) from=0.80n to=0.84n
    meas tran m_voh avg v(txp) from=1.45n to=1.50n
    let vol = m_vol
    let sw = m_voh - m_vol
    let l20 = m_vol + 0.2*sw
    let l80 = m_vol + 0.8*sw
  end
  if run > 0 & run < 9
    let code = run - 1
    let b1 = vd*(code - 2*floor(code/2))
    let b2 = vd*(floor(code/2) - 2*floor(code/4))
    let b3 = vd*floor(code/4)
    alter Vgn1 dc = b1
    alter Vgn2 dc = b2
    alter Vgn3 dc = b3
    alter Vgp1 dc = b1
    alter Vgp2 dc = b2
    alter Vgp3 dc = b3
    tran 2p 1.2n 0 2p
  end
  if run = 0
    tran 2p 1.5n 0 2p
    let vd = v(vddq)[0]
    let cvg0 = floor(v(vgn1)[0]/vd + 0.5) + 2*floor(v(vgn2)[0]/vd + 0.5) + 4*floor(v(vgn3)[0]/vd + 0.5)
    let kc[0] = floor(v(k216u)[0] + 0.5)
    let kc[1] = floor(v(k216d)[0] + 0.5)
    let kc[2] = floor(v(k264u)[0] + 0.5)
    let kc[3] = floor(v(k264d)[0] + 0.5)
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
  end
  meas tran m_f80 when v(txp)=l80 fall=1 from=0.1n
  meas tran m_f20 when v(txp)=l20 fall=1 from=0.1n
  meas tran m_r20 when v(txp)=l20 rise=1 from=0.85n
  meas tran m_r80 when v(txp)=l80 rise=1 from=0.85n
  let sf[run] = 0.6*sw/(m_f20 - m_f80)/1e9
  let sr[run] = 0.6*sw/(m_r80 - m_r20)/1e9

  * DWELL
  let dwell = 0
  let nb = 0
  let k = 15
  while k < 84
    let lev = vol + k*sw/100
    meas tran m_a when v(txp)=lev fall=1 from=0.1n
    meas tran m_c when v(txp)=lev rise=1 from=0.85n
    let lev = vol + (k+2)*sw/100
    meas tran m_b when v(txp)=lev fall=1 from=0.1n
    meas tran m_d when v(txp)=lev rise=1 from=0.85n
    let dwell = max(dwell, 1e12*max(m_a - m_b, m_d - m_c))
    let nb = nb + 1 + (m_a - m_a) + (m_b - m_b) + (m_c - m_c) + (m_d - m_d)
    unlet m_a m_b m_c m_d
    let k = k + 1
  end
  let dw[run] = dwell
  * a band not found on either edge leaves the run's dwell unprinted
  if nb < 69
    let nbad = nbad + 1
  end

  if run = 0
    * GAPS, EDGE A
    meas tran m_gp0 when v(gp0)=vd/2 rise=1 from=0.05n
    meas tran m_gp1 when v(gp1)=vd/2 rise=1 from=0.05n
    meas tran m_gp2 when v(gp2)=vd/2 rise=1 from=0.05n
    meas tran m_gp3 when v(gp3)=vd/2 rise=1 from=0.05n
    meas tran m_gn0 when v(gn0)=vd/2 rise=1 from=0.05n
    meas tran m_gn1 when v(gn1)=vd/2 rise=1 from=0.05n
    meas tran m_gn2 when v(gn2)=vd/2 rise=1 from=0.05n
    meas tran m_gn3 when v(gn3)=vd/2 rise=1 from=0.05n
    let gap_fall_ps = 1e12*(min(min(m_gn0, m_gn1), min(m_gn2, m_gn3)) - max(max(m_gp0, m_gp1), max(m_gp2, m_gp3)))

    * GAPS, EDGE B
    meas tran m_hn0 when v(gn0)=vd/2 fall=1 from=0.8n
    meas tran m_hn1 when v(gn1)=vd/2 fall=1 from=0.8n
    meas tran m_hn2 when v(gn2)=vd/2 fall=1 from=0.8n
    meas tran m_hn3 when v(gn3)=vd/2 fall=1 from=0.8n
    meas tran m_hp0 when v(gp0)=vd/2 fall=1 from=0.8n
    meas tran m_hp1 when v(gp1)=vd/2 fall=1 from=0.8n
    meas tran m_hp2 when v(gp2)=vd/2 fall=1 from=0.8n
    meas tran m_hp3 when v(gp3)=vd/2 fall=1 from=0.8n
    let gap_rise_ps = 1e12*(min(min(m_hp0, m_hp1), min(m_hp2, m_hp3)) - max(max(m_hn0, m_hn1), max(m_hn2, m_hn3)))

    * DUTY AND DELAY
    let lmid = vol + 0.5*sw
    meas tran m_dinf when v(din)=vd/2 fall=1 from=0.05n
    meas tran m_padf when v(txp)=lmid fall=1 from=0.1n
    meas tran m_dinr when v(din)=vd/2 rise=1 from=0.8n
    meas tran m_padr when v(txp)=lmid rise=1 from=0.85n
    let dcd_ps = 1e12*((m_padf - m_dinf) - (m_padr - m_dinr))
    let tpd_din_pad_ps = 0.5e12*((m_padf - m_dinf) + (m_padr - m_dinr))

    * SUPPLY CURRENTS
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
    echo "shoot_fc = $&shoot_fc"
    echo "i_predrv_ua = $&i_predrv_ua"
    echo "i_drv_ua = $&i_drv_ua"
    echo "i_odt_ua = $&i_odt_ua"
  end
  destroy all
  let run = run + 1
end

* FIGURES
let slew_fall_vns = sf[0]
let slew_rise_vns = sr[0]
let slew_fall_early_vns = sf[8]
let slew_rise_early_vns = sr[8]
let slew_fall_late_vns = sf[1]
let slew_rise_late_vns = sr[1]
let slew_fall_c000_vns = sf[1]
let slew_rise_c000_vns = sr[1]
let slew_fall_c001_vns = sf[2]
let slew_rise_c001_vns = sr[2]
let slew_fall_c010_vns = sf[3]
let slew_rise_c010_vns = sr[3]
let slew_fall_c011_vns = sf[4]
let slew_rise_c011_vns = sr[4]
let slew_fall_c100_vns = sf[5]
let slew_rise_c100_vns = sr[5]
let slew_fall_c101_vns = sf[6]
let slew_rise_c101_vns = sr[6]
let slew_fall_c110_vns = sf[7]
let slew_rise_c110_vns = sr[7]
let slew_fall_c111_vns = sf[8]
let slew_rise_c111_vns = sr[8]
let dwell_ps = dw[0]
let dwell_any_code_ps = vecmax(dw[0,8])
let dwell_ext_ps = vecmax(dw[9,12])
let slew_ext_min_vns = min(vecmin(sf[9,12]), vecmin(sr[9,12]))
let slew_ext_max_vns = max(vecmax(sf[9,12]), vecmax(sr[9,12]))
echo "slew_ext_min_vns = $&slew_ext_min_vns"
echo "slew_ext_max_vns = $&slew_ext_max_vns"
echo "slew_fall_vns = $&slew_fall_vns"
echo "slew_rise_vns = $&slew_rise_vns"
echo "slew_fall_early_vns = $&slew_fall_early_vns"
echo "slew_rise_early_vns = $&slew_rise_early_vns"
echo "slew_fall_late_vns = $&slew_fall_late_vns"
echo "slew_rise_late_vns = $&slew_rise_late_vns"
echo "slew_fall_c000_vns = $&slew_fall_c000_vns"
echo "slew_rise_c000_vns = $&slew_rise_c000_vns"
echo "slew_fall_c001_vns = $&slew_fall_c001_vns"
echo "slew_rise_c001_vns = $&slew_rise_c001_vns"
echo "slew_fall_c010_vns = $&slew_fall_c010_vns"
echo "slew_rise_c010_vns = $&slew_rise_c010_vns"
echo "slew_fall_c011_vns = $&slew_fall_c011_vns"
echo "slew_rise_c011_vns = $&slew_rise_c011_vns"
echo "slew_fall_c100_vns = $&slew_fall_c100_vns"
echo "slew_rise_c100_vns = $&slew_rise_c100_vns"
echo "slew_fall_c101_vns = $&slew_fall_c101_vns"
echo "slew_rise_c101_vns = $&slew_rise_c101_vns"
echo "slew_fall_c110_vns = $&slew_fall_c110_vns"
echo "slew_rise_c110_vns = $&slew_rise_c110_vns"
echo "slew_fall_c111_vns = $&slew_fall_c111_vns"
echo "slew_rise_c111_vns = $&slew_rise_c111_vns"
if nbad = 0
  echo "dwell_ps = $&dwell_ps"
  echo "dwell_any_code_ps = $&dwell_any_code_ps"
  echo "dwell_ext_ps = $&dwell_ext_ps"
  let dwell_r36_t54_ps = dw[9]
  let dwell_r36_t66_ps = dw[10]
  let dwell_r44_t54_ps = dw[11]
  let dwell_r44_t66_ps = dw[12]
  echo "dwell_r36_t54_ps = $&dwell_r36_t54_ps"
  echo "dwell_r36_t66_ps = $&dwell_r36_t66_ps"
  echo "dwell_r44_t54_ps = $&dwell_r44_t54_ps"
  echo "dwell_r44_t66_ps = $&dwell_r44_t66_ps"
end
.endc
.end
