dqsdly quiet line on the strobe chain: the first data-carrying pulse of a read burst after 100 ns quiet
.include blocks/odt.sp
.include channel/channel.sp
.include benches/drivers.sp

* SUPPLIES
Vdqs vdqs 0 {vdd}       $ DQS path: termination, dqsrx, dqsdly
Vsl vsl 0 {vdd}         $ the byte's 16 slicers
Vcap vcap 0 {vdd}       $ the capture flops
Vlog vlog 0 {vdd}       $ bench drivers of the logic's controls
Vzq vzq 0 {vdd}         $ termination replica
Vhi hi 0 {vdd}
Vlo lo 0 0

* BENCH DQS SOURCE
* 40 ohm and 20 ps edges, resting with dqs_t low from the operating point. The run-in burst at 27 ns
* has 14 edges (a preamble of 4, 8 data edges and a postamble of 2). The read burst follows exactly
* 100 ns after its last edge, with 26 edges: a preamble of 8, 16 data edges (BL16) and a postamble
* of 2.
Vdqst st 0 pwl(0n 0 27n 0 27.02n {vdd} 27.125n {vdd} 27.145n 0 27.25n 0 27.27n {vdd} 27.375n {vdd}
+ 27.395n 0 27.5n 0 27.52n {vdd} 27.625n {vdd} 27.645n 0 27.75n 0 27.77n {vdd} 27.875n {vdd}
+ 27.895n 0 28n 0 28.02n {vdd} 28.125n {vdd} 28.145n 0 28.25n 0 28.27n {vdd} 28.375n {vdd} 28.395n 0
+ 28.5n 0 28.52n {vdd} 28.625n {vdd} 28.645n 0 128.625n 0 128.645n {vdd} 128.75n {vdd} 128.77n 0
+ 128.875n 0 128.895n {vdd} 129n {vdd} 129.02n 0 129.125n 0 129.145n {vdd} 129.25n {vdd} 129.27n 0
+ 129.375n 0 129.395n {vdd} 129.5n {vdd} 129.52n 0 129.625n 0 129.645n {vdd} 129.75n {vdd} 129.77n 0
+ 129.875n 0 129.895n {vdd} 130n {vdd} 130.02n 0 130.125n 0 130.145n {vdd} 130.25n {vdd} 130.27n 0
+ 130.375n 0 130.395n {vdd} 130.5n {vdd} 130.52n 0 130.625n 0 130.645n {vdd} 130.75n {vdd} 130.77n 0
+ 130.875n 0 130.895n {vdd} 131n {vdd} 131.02n 0 131.125n 0 131.145n {vdd} 131.25n {vdd} 131.27n 0
+ 131.375n 0 131.395n {vdd} 131.5n {vdd} 131.52n 0 131.625n 0 131.645n {vdd} 131.75n {vdd} 131.77n 0)
Vdqsc sc 0 pwl(0n {vdd} 27n {vdd} 27.02n 0 27.125n 0 27.145n {vdd} 27.25n {vdd} 27.27n 0 27.375n 0
+ 27.395n {vdd} 27.5n {vdd} 27.52n 0 27.625n 0 27.645n {vdd} 27.75n {vdd} 27.77n 0 27.875n 0
+ 27.895n {vdd} 28n {vdd} 28.02n 0 28.125n 0 28.145n {vdd} 28.25n {vdd} 28.27n 0 28.375n 0
+ 28.395n {vdd} 28.5n {vdd} 28.52n 0 28.625n 0 28.645n {vdd} 128.625n {vdd} 128.645n 0 128.75n 0
+ 128.77n {vdd} 128.875n {vdd} 128.895n 0 129n 0 129.02n {vdd} 129.125n {vdd} 129.145n 0 129.25n 0
+ 129.27n {vdd} 129.375n {vdd} 129.395n 0 129.5n 0 129.52n {vdd} 129.625n {vdd} 129.645n 0 129.75n 0
+ 129.77n {vdd} 129.875n {vdd} 129.895n 0 130n 0 130.02n {vdd} 130.125n {vdd} 130.145n 0 130.25n 0
+ 130.27n {vdd} 130.375n {vdd} 130.395n 0 130.5n 0 130.52n {vdd} 130.625n {vdd} 130.645n 0 130.75n 0
+ 130.77n {vdd} 130.875n {vdd} 130.895n 0 131n 0 131.02n {vdd} 131.125n {vdd} 131.145n 0 131.25n 0
+ 131.27n {vdd} 131.375n {vdd} 131.395n 0 131.5n 0 131.52n {vdd} 131.625n {vdd} 131.645n 0 131.75n 0
+ 131.77n {vdd})
Rst st dqst_tx 40
Rsc sc dqsc_tx 40

* PADS AND CHANNEL COPIES
xpst dqst_tx vdqs 0 pad
xpsc dqsc_tx vdqs 0 pad
xcht dqst_tx dqst_rx channel
xchc dqsc_tx dqsc_rx channel
xprt dqst_rx vdqs 0 pad
xprc dqsc_rx vdqs 0 pad
xodtt dqst_rx hi zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 vdqs 0 odt
xodtc dqsc_rx hi zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 vdqs 0 odt

* TERMINATION CODE
* A replica odt with its pad at VDDQ/2 steps through the 64 pull-up codes, 400 ps each, before the
* run-in. The control section then sets Vz0..Vz5 to the code nearest 60 ohm, which stands for ZQ
* calibration. Each step is long enough for the slowest code line (bit 5 on 768 switch fins).
Vz0 zsrc0 0 dc 0
Vz1 zsrc1 0 dc 0
Vz2 zsrc2 0 dc 0
Vz3 zsrc3 0 dc 0
Vz4 zsrc4 0 dc 0
Vz5 zsrc5 0 dc 0
xz0 zsrc0 zpu0 vlog 0 bufx2
xz1 zsrc1 zpu1 vlog 0 bufx2
xz2 zsrc2 zpu2 vlog 0 bufx2
xz3 zsrc3 zpu3 vlog 0 bufx2
xz4 zsrc4 zpu4 vlog 0 bufx2
xz5 zsrc5 zpu5 vlog 0 bufx2
Vcalpad calpad 0 {vdd/2}
xzq calpad hi cz0 cz1 cz2 cz3 cz4 cz5 vzq 0 odt
Vcz0 cz0 0 pwl(0n 0 0.4n 0 0.42n {vdd} 0.8n {vdd} 0.82n 0 1.2n 0 1.22n {vdd} 1.6n {vdd} 1.62n 0 2n 0
+ 2.02n {vdd} 2.4n {vdd} 2.42n 0 2.8n 0 2.82n {vdd} 3.2n {vdd} 3.22n 0 3.6n 0 3.62n {vdd} 4n {vdd}
+ 4.02n 0 4.4n 0 4.42n {vdd} 4.8n {vdd} 4.82n 0 5.2n 0 5.22n {vdd} 5.6n {vdd} 5.62n 0 6n 0
+ 6.02n {vdd} 6.4n {vdd} 6.42n 0 6.8n 0 6.82n {vdd} 7.2n {vdd} 7.22n 0 7.6n 0 7.62n {vdd} 8n {vdd}
+ 8.02n 0 8.4n 0 8.42n {vdd} 8.8n {vdd} 8.82n 0 9.2n 0 9.22n {vdd} 9.6n {vdd} 9.62n 0 10n 0
+ 10.02n {vdd} 10.4n {vdd} 10.42n 0 10.8n 0 10.82n {vdd} 11.2n {vdd} 11.22n 0 11.6n 0 11.62n {vdd}
+ 12n {vdd} 12.02n 0 12.4n 0 12.42n {vdd} 12.8n {vdd} 12.82n 0 13.2n 0 13.22n {vdd} 13.6n {vdd}
+ 13.62n 0 14n 0 14.02n {vdd} 14.4n {vdd} 14.42n 0 14.8n 0 14.82n {vdd} 15.2n {vdd} 15.22n 0 15.6n 0
+ 15.62n {vdd} 16n {vdd} 16.02n 0 16.4n 0 16.42n {vdd} 16.8n {vdd} 16.82n 0 17.2n 0 17.22n {vdd}
+ 17.6n {vdd} 17.62n 0 18n 0 18.02n {vdd} 18.4n {vdd} 18.42n 0 18.8n 0 18.82n {vdd} 19.2n {vdd}
+ 19.22n 0 19.6n 0 19.62n {vdd} 20n {vdd} 20.02n 0 20.4n 0 20.42n {vdd} 20.8n {vdd} 20.82n 0 21.2n 0
+ 21.22n {vdd} 21.6n {vdd} 21.62n 0 22n 0 22.02n {vdd} 22.4n {vdd} 22.42n 0 22.8n 0 22.82n {vdd}
+ 23.2n {vdd} 23.22n 0 23.6n 0 23.62n {vdd} 24n {vdd} 24.02n 0 24.4n 0 24.42n {vdd} 24.8n {vdd}
+ 24.82n 0 25.2n 0 25.22n {vdd})
Vcz1 cz1 0 pwl(0n 0 0.8n 0 0.82n {vdd} 1.6n {vdd} 1.62n 0 2.4n 0 2.42n {vdd} 3.2n {vdd} 3.22n 0 4n 0
+ 4.02n {vdd} 4.8n {vdd} 4.82n 0 5.6n 0 5.62n {vdd} 6.4n {vdd} 6.42n 0 7.2n 0 7.22n {vdd} 8n {vdd}
+ 8.02n 0 8.8n 0 8.82n {vdd} 9.6n {vdd} 9.62n 0 10.4n 0 10.42n {vdd} 11.2n {vdd} 11.22n 0 12n 0
+ 12.02n {vdd} 12.8n {vdd} 12.82n 0 13.6n 0 13.62n {vdd} 14.4n {vdd} 14.42n 0 15.2n 0 15.22n {vdd}
+ 16n {vdd} 16.02n 0 16.8n 0 16.82n {vdd} 17.6n {vdd} 17.62n 0 18.4n 0 18.42n {vdd} 19.2n {vdd}
+ 19.22n 0 20n 0 20.02n {vdd} 20.8n {vdd} 20.82n 0 21.6n 0 21.62n {vdd} 22.4n {vdd} 22.42n 0 23.2n 0
+ 23.22n {vdd} 24n {vdd} 24.02n 0 24.8n 0 24.82n {vdd})
Vcz2 cz2 0 pwl(0n 0 1.6n 0 1.62n {vdd} 3.2n {vdd} 3.22n 0 4.8n 0 4.82n {vdd} 6.4n {vdd} 6.42n 0 8n 0
+ 8.02n {vdd} 9.6n {vdd} 9.62n 0 11.2n 0 11.22n {vdd} 12.8n {vdd} 12.82n 0 14.4n 0 14.42n {vdd}
+ 16n {vdd} 16.02n 0 17.6n 0 17.62n {vdd} 19.2n {vdd} 19.22n 0 20.8n 0 20.82n {vdd} 22.4n {vdd}
+ 22.42n 0 24n 0 24.02n {vdd})
Vcz3 cz3 0 pwl(0n 0 3.2n 0 3.22n {vdd} 6.4n {vdd} 6.42n 0 9.6n 0 9.62n {vdd} 12.8n {vdd} 12.82n 0
+ 16n 0 16.02n {vdd} 19.2n {vdd} 19.22n 0 22.4n 0 22.42n {vdd})
Vcz4 cz4 0 pwl(0n 0 6.4n 0 6.42n {vdd} 12.8n {vdd} 12.82n 0 19.2n 0 19.22n {vdd})
Vcz5 cz5 0 pwl(0n 0 12.8n 0 12.82n {vdd} 25.7n {vdd})   $ the point at 25.7 ns puts a time step where the run stops

* LOGIC CONTROLS
* en rises in each preamble. It falls in the run-in postamble, so the gate closes while the strobe
* still reaches the flop, and it stays high after the read burst. The code goes from 127 to 255 with
* half = 1 at 58.6 ns and to 128 with half = 0 at 88.6 ns, 30 and 60 ns into the gap.
Ven ensrc 0 pwl(0 0 27.185n 0 27.205n {vdd} 28.56n {vdd} 28.58n 0 128.525n 0 128.545n {vdd})
Vhf hsrc 0 pwl(0 0 58.6n 0 58.62n {vdd} 88.6n {vdd} 88.62n 0)
Vk0 csrc0 0 pwl(0 {vdd} 88.6n {vdd} 88.62n 0)
Vk1 csrc1 0 pwl(0 {vdd} 88.6n {vdd} 88.62n 0)
Vk2 csrc2 0 pwl(0 {vdd} 88.6n {vdd} 88.62n 0)
Vk3 csrc3 0 pwl(0 {vdd} 88.6n {vdd} 88.62n 0)
Vk4 csrc4 0 pwl(0 {vdd} 88.6n {vdd} 88.62n 0)
Vk5 csrc5 0 pwl(0 {vdd} 88.6n {vdd} 88.62n 0)
Vk6 csrc6 0 pwl(0 {vdd} 88.6n {vdd} 88.62n 0)
Vk7 csrc7 0 pwl(0 0 58.6n 0 58.62n {vdd})
xen ensrc en vlog 0 bufx2
xhf hsrc half vlog 0 bufx2
xk0 csrc0 code0 vlog 0 bufx2
xk1 csrc1 code1 vlog 0 bufx2
xk2 csrc2 code2 vlog 0 bufx2
xk3 csrc3 code3 vlog 0 bufx2
xk4 csrc4 code4 vlog 0 bufx2
xk5 csrc5 code5 vlog 0 bufx2
xk6 csrc6 code6 vlog 0 bufx2
xk7 csrc7 code7 vlog 0 bufx2

* RECEIVER AND DELAY
xdqsrx dqst_rx dqsc_rx hi dqs_cmos vdqs 0 dqsrx
xdly dqs_cmos en half code0 code1 code2 code3 code4 code5 code6 code7 out_r out_f vdqs 0 dqsdly

* STROBE LOADS
* The byte's 8 slicers on each phase, their inputs held at a decided level, and 8 capture flops on
* each phase with D tied low.
Vinp sl_inp 0 0.55
Vinn sl_inn 0 0.50
xslr sl_inp sl_inn out_r qr qbr vsl 0 slicer m=8
xslf sl_inp sl_inn out_f qf qbf vsl 0 slicer m=8
.nodeset v(qr)=0 v(qbr)={vdd} v(qf)=0 v(qbf)={vdd}
xcr0 0 vcap out_r lo qnr0 DFFHQNx1_ASAP7_75t_L
xcr1 0 vcap out_r lo qnr1 DFFHQNx1_ASAP7_75t_L
xcr2 0 vcap out_r lo qnr2 DFFHQNx1_ASAP7_75t_L
xcr3 0 vcap out_r lo qnr3 DFFHQNx1_ASAP7_75t_L
xcr4 0 vcap out_r lo qnr4 DFFHQNx1_ASAP7_75t_L
xcr5 0 vcap out_r lo qnr5 DFFHQNx1_ASAP7_75t_L
xcr6 0 vcap out_r lo qnr6 DFFHQNx1_ASAP7_75t_L
xcr7 0 vcap out_r lo qnr7 DFFHQNx1_ASAP7_75t_L
xcf0 0 vcap out_f lo qnf0 DFFHQNx1_ASAP7_75t_L
xcf1 0 vcap out_f lo qnf1 DFFHQNx1_ASAP7_75t_L
xcf2 0 vcap out_f lo qnf2 DFFHQNx1_ASAP7_75t_L
xcf3 0 vcap out_f lo qnf3 DFFHQNx1_ASAP7_75t_L
xcf4 0 vcap out_f lo qnf4 DFFHQNx1_ASAP7_75t_L
xcf5 0 vcap out_f lo qnf5 DFFHQNx1_ASAP7_75t_L
xcf6 0 vcap out_f lo qnf6 DFFHQNx1_ASAP7_75t_L
xcf7 0 vcap out_f lo qnf7 DFFHQNx1_ASAP7_75t_L

* TIME-STEP PACING
* The channel needs a step near 2 ps while the strobe toggles, and the gap runs on steps of up to
* 1 ns. Each unloaded node below carries a sine only over a burst and its tail or a code change,
* and the truncation error of its capacitor holds the step there: near 1 ps over the bursts (26.8 to
* 30 ns and from 128.5 ns) and 4 ps over the code changes. Breakpoints every 2 ps cost several times
* as many steps, because the solver restarts with a tenth of the step after each one. The run aborted
* (timestep too small) at ss with 1 ns steps over the code change at 58.6 ns, and at ff with 4 ps
* steps over the run-in, and with 2 ps there on the preamplifier slicer.
Vgate1 gate1 0 pwl(0 0 58.4n 0 58.5n 1 59n 1 59.1n 0 88.4n 0 88.5n 1 89n 1 89.1n 0)
Vgate2 gate2 0 pwl(0 0 26.7n 0 26.8n 1 30n 1 30.1n 0 128.4n 0 128.5n 1)
Bpace1 pace1 0 v = v(gate1)*sin(6.283185*40e9*time)
Bpace2 pace2 0 v = v(gate2)*sin(6.283185*160e9*time)
Cpace1 pace1 0 100p
Cpace2 pace2 0 100p

.option klu
.control
set num_threads=1
set numdgt=12
save v(st) v(sc) v(dqst_rx) v(dqsc_rx) v(dqs_cmos) v(out_r) v(out_f) v(vdqs) v(vzq) i(vcalpad)

* ---- TERMINATION CODE
* The transient stops after the replica's last code, sets the code lines and resumes.
stop when time > 25.69n
tran 1n 133n
let vz = vecmax(v(vzq))
let emin = 1e9
let zcode = -1
let quiet_rtt_ohm = -1
let missing = 0
let c = 0
while c lt 64
  let t = 0.4n*(c + 1) - 20p
  let iz = 0
  meas tran iz find i(vcalpad) at=$&t
  if iz eq 0
    let missing = missing + 1
  else
    let r = (vz/2)/abs(iz)
    let e = abs(r - 60)
    if e lt emin
      let emin = e
      let zcode = c
      let quiet_rtt_ohm = r
    end
  end
  let c = c + 1
end
if missing gt 0
  echo "dqsdly_quiet_tb: $&missing replica currents not found"
  quit 1
end
echo "quiet_zpu_code = $&zcode"
echo "quiet_rtt_ohm = $&quiet_rtt_ohm"
let zb = vz*(floor(zcode/1) - 2*floor(zcode/2))
alter Vz0 dc = zb
let zb = vz*(floor(zcode/2) - 2*floor(zcode/4))
alter Vz1 dc = zb
let zb = vz*(floor(zcode/4) - 2*floor(zcode/8))
alter Vz2 dc = zb
let zb = vz*(floor(zcode/8) - 2*floor(zcode/16))
alter Vz3 dc = zb
let zb = vz*(floor(zcode/16) - 2*floor(zcode/32))
alter Vz4 dc = zb
let zb = vz*(floor(zcode/32) - 2*floor(zcode/64))
alter Vz5 dc = zb
delete all
resume

* ---- EDGES OF THE READ BURST
* For edge k = 0..25 (even edges rise): the RX pad's differential crossing, its delay from the
* source's crossing and dqsrx's delay from it. Each crossing is the first after half a UI before
* its expected time.
let ui = 125p
let tb = 128.625n
let vq = vecmax(v(vdqs))
let vh = 0.5*vq
let dsrc = v(st) - v(sc)
let dpad = v(dqst_rx) - v(dqsc_rx)
let src0 = -1
let pad0 = -1
meas tran src0 when dsrc=0 rise=1 td=$&tb
meas tran pad0 when dpad=0 rise=1 td=$&tb
if src0 lt 0
  echo "dqsdly_quiet_tb: the read burst's first source edge not found"
  quit 1
end
if pad0 lt 0
  echo "dqsdly_quiet_tb: the read burst's first RX pad crossing not found"
  quit 1
end
let pad = vector(26)
let ch = vector(26)
let rxd = vector(26)
let k = 0
while k lt 26
  let ts = src0 + k*ui - ui/2
  let tp = pad0 + k*ui - ui/2
  let p = -1
  let c1 = -1
  let c2 = -1
  if k eq 2*floor(k/2)
    meas tran p when dpad=0 rise=1 td=$&tp
    meas tran c1 trig dsrc val=0 rise=1 td=$&ts targ dpad val=0 rise=1 td=$&tp
    meas tran c2 trig dpad val=0 rise=1 td=$&tp targ v(dqs_cmos) val=$&vh rise=1 td=$&tp
  else
    meas tran p when dpad=0 fall=1 td=$&tp
    meas tran c1 trig dsrc val=0 fall=1 td=$&ts targ dpad val=0 fall=1 td=$&tp
    meas tran c2 trig dpad val=0 fall=1 td=$&tp targ v(dqs_cmos) val=$&vh fall=1 td=$&tp
  end
  if p lt 0
    let missing = missing + 1
  end
  if c1 le 0
    let missing = missing + 1
  end
  if c2 le 0
    let missing = missing + 1
  end
  let pad[k] = p
  let ch[k] = c1
  let rxd[k] = c2
  let k = k + 1
end
if missing gt 0
  echo "dqsdly_quiet_tb: $&missing source, RX pad or dqsrx edges of the read burst not found"
  quit 1
end

* ---- OUTPUT PULSES
* The gate stays open to the end, so the last out_r and out_f rises belong to the postamble's two
* edges, which gives the path for the search windows. out_r rises on even edges and out_f on odd
* ones. A pulse has passed the gate when it comes within half a UI of that path. Its width is out_r
* high or out_f low at vdd/2, and its swing is out_r's peak or out_f's depth.
let lastr = -1
let lastf = -1
meas tran lastr when v(out_r)=$&vh rise=last
meas tran lastf when v(out_f)=$&vh rise=last
let p = pad[24]
let pathr = lastr - p
let p = pad[25]
let pathf = lastf - p
if pathr lt 0
  echo "dqsdly_quiet_tb: out_r does not follow the read burst"
  quit 1
end
if pathf lt 0
  echo "dqsdly_quiet_tb: out_f does not follow the read burst"
  quit 1
end
let dly = vector(26)
let wid = vector(26)
let amp = vector(26)
let passed = vector(26)
let k = 0
while k lt 26
  let o = -1
  let d = -1
  let w = -1
  let a = -1
  let b = 2*vq
  let ok = 0
  let p = pad[k]
  let tp = p - ui/2
  if k eq 2*floor(k/2)
    let t = p + pathr - ui
    meas tran o when v(out_r)=$&vh rise=1 td=$&t
    if o gt 0
      if abs(o - p - pathr) lt ui/2
        let ok = 1
      end
    end
    if ok eq 1
      meas tran d trig dpad val=0 rise=1 td=$&tp targ v(out_r) val=$&vh rise=1 td=$&t
      meas tran w trig v(out_r) val=$&vh rise=1 td=$&t targ v(out_r) val=$&vh fall=1 td=$&o
      if w gt 0
        let t2 = o + w
        meas tran a max v(out_r) from=$&o to=$&t2
      end
      if d le 0
        let missing = missing + 1
      end
      if a le 0
        let missing = missing + 1
      end
    end
  else
    let t = p + pathf - ui
    meas tran o when v(out_f)=$&vh rise=1 td=$&t
    if o gt 0
      if abs(o - p - pathf) lt ui/2
        let ok = 1
      end
    end
    if ok eq 1
      let t2 = o - 1.5*ui
      meas tran d trig dpad val=0 fall=1 td=$&tp targ v(out_f) val=$&vh rise=1 td=$&t
      meas tran w trig v(out_f) val=$&vh fall=1 td=$&t2 targ v(out_f) val=$&vh rise=1 td=$&t2
      if w gt 0
        let t2 = o - w
        meas tran b min v(out_f) from=$&t2 to=$&o
      end
      if d le 0
        let missing = missing + 1
      end
      if b gt vq
        let missing = missing + 1
      end
      let a = vq - b
    end
  end
  let passed[k] = ok
  let dly[k] = d
  let wid[k] = w
  let amp[k] = a
  let k = k + 1
end
if missing gt 0
  echo "dqsdly_quiet_tb: $&missing measures of passed out_r or out_f pulses not found"
  quit 1
end

* first pulse through the gate on each phase; no later pulse may be lost
let passr = -1
let passf = -1
let lost = 0
let k = 0
while k lt 26
  let ok = passed[k]
  if k eq 2*floor(k/2)
    if ok eq 1
      if passr lt 0
        let passr = k
      end
    else
      if passr ge 0
        let lost = lost + 1
      end
    end
  else
    if ok eq 1
      if passf lt 0
        let passf = k
      end
    else
      if passf ge 0
        let lost = lost + 1
      end
    end
  end
  let k = k + 1
end
if passr lt 0
  echo "dqsdly_quiet_tb: no out_r pulse of the read burst passed the gate"
  quit 1
end
if passf lt 0
  echo "dqsdly_quiet_tb: no out_f pulse of the read burst passed the gate"
  quit 1
end
if lost gt 0
  echo "dqsdly_quiet_tb: $&lost pulses lost after the gate opened"
  quit 1
end
echo "quiet_pass_edge_r = $&passr"
echo "quiet_pass_edge_f = $&passf"

* ---- FIRST DATA-CARRYING PULSES
* Strobe edge k samples DQ bit k + n, with n the steady path (the postamble's out_r pulse) in
* whole UI, so bit 0 is sampled by preamble edge 8 - n.
let quiet_path_ui = dly[24]/ui
let quiet_n = floor(quiet_path_ui)
let first = 8 - quiet_n
echo "quiet_path_ui = $&quiet_path_ui"
echo "quiet_n = $&quiet_n"
echo "quiet_first_edge = $&first"
if first lt 0
  echo "dqsdly_quiet_tb: bit 0 would be sampled by an edge before the preamble"
  quit 1
end
let kr = first
let kf = first + 1
if first ne 2*floor(first/2)
  let kr = first + 1
  let kf = first
end
if kr lt passr
  echo "dqsdly_quiet_tb: bit 0 falls on edge $&first, which the gate swallows (first out_r pulse on edge $&passr)"
  quit 1
end
if kf lt passf
  echo "dqsdly_quiet_tb: bit 0 falls on edge $&first, which the gate swallows (first out_f pulse on edge $&passf)"
  quit 1
end

* ---- FIGURES
* Each is the first data-carrying pulse against the eighth after it on the same phase. Delays are
* taken from the source's crossing, because DQ is launched on time and a strobe edge that the
* channel's settling moves is late against it; the part from the RX pad's crossing is printed
* apart (quiet_pad_ref_dly_err_ps).
let kr8 = kr + 14
let kf8 = kf + 14
let e1 = abs(ch[kr] + dly[kr] - ch[kr8] - dly[kr8])
let e2 = abs(ch[kf] + dly[kf] - ch[kf8] - dly[kf8])
let quiet_dly_err_ps = 1e12*e1
if e2 gt e1
  let quiet_dly_err_ps = 1e12*e2
end
let e1 = abs(dly[kr] - dly[kr8])
let e2 = abs(dly[kf] - dly[kf8])
let quiet_pad_ref_dly_err_ps = 1e12*e1
if e2 gt e1
  let quiet_pad_ref_dly_err_ps = 1e12*e2
end
let e1 = abs(wid[kr] - wid[kr8])
let e2 = abs(wid[kf] - wid[kf8])
let quiet_width_err_ps = 1e12*e1
if e2 gt e1
  let quiet_width_err_ps = 1e12*e2
end
let e1 = amp[kr]
let e2 = amp[kf]
if e2 lt e1
  let e1 = e2
end
let quiet_swing_pct = 100*e1/vq
let quiet_dly_ps = 1e12*dly[kr]

* the same for the first pulses through the gate
let e1 = abs(ch[passr] + dly[passr] - ch[kr8] - dly[kr8])
let e2 = abs(ch[passf] + dly[passf] - ch[kf8] - dly[kf8])
let quiet_pass_dly_err_ps = 1e12*e1
if e2 gt e1
  let quiet_pass_dly_err_ps = 1e12*e2
end
let e1 = abs(wid[passr] - wid[kr8])
let e2 = abs(wid[passf] - wid[kf8])
let quiet_pass_width_err_ps = 1e12*e1
if e2 gt e1
  let quiet_pass_width_err_ps = 1e12*e2
end
let e1 = amp[passr]
let e2 = amp[passf]
if e2 lt e1
  let e1 = e2
end
let quiet_pass_swing_pct = 100*e1/vq

* stages, signed (late and wide are positive): source to RX pad, dqsrx, dqsdly with its loads
let wpad = vector(26)
let wrx = vector(26)
let k = 1
while k lt 25
  if k eq 2*floor(k/2)
    let wpad[k] = ui + ch[k+1] - ch[k]
    let wrx[k] = wpad[k] + rxd[k+1] - rxd[k]
  else
    let wpad[k] = ui + ch[k] - ch[k-1]
    let wrx[k] = wpad[k] + rxd[k] - rxd[k-1]
  end
  let k = k + 1
end
let quiet_r_pad_err_ps = 1e12*(ch[kr] - ch[kr8])
let quiet_r_pad_width_err_ps = 1e12*(wpad[kr] - wpad[kr8])
let quiet_r_rx_dly_err_ps = 1e12*(rxd[kr] - rxd[kr8])
let quiet_r_rx_width_err_ps = 1e12*(wrx[kr] - wrx[kr8])
let quiet_r_line_dly_err_ps = 1e12*((dly[kr] - rxd[kr]) - (dly[kr8] - rxd[kr8]))
let quiet_r_dly_err_ps = 1e12*(dly[kr] - dly[kr8])
let quiet_r_width_err_ps = 1e12*(wid[kr] - wid[kr8])
let quiet_f_pad_err_ps = 1e12*(ch[kf] - ch[kf8])
let quiet_f_pad_width_err_ps = 1e12*(wpad[kf] - wpad[kf8])
let quiet_f_rx_dly_err_ps = 1e12*(rxd[kf] - rxd[kf8])
let quiet_f_rx_width_err_ps = 1e12*(wrx[kf] - wrx[kf8])
let quiet_f_line_dly_err_ps = 1e12*((dly[kf] - rxd[kf]) - (dly[kf8] - rxd[kf8]))
let quiet_f_dly_err_ps = 1e12*(dly[kf] - dly[kf8])
let quiet_f_width_err_ps = 1e12*(wid[kf] - wid[kf8])
let quiet_pass_r_pad_width_err_ps = 1e12*(wpad[passr] - wpad[kr8])
let quiet_pass_r_rx_width_err_ps = 1e12*(wrx[passr] - wrx[kr8])
let quiet_channel_ps = 1e12*ch[kr8]

* ---- GLITCH IN THE GAP
* From 2 ns after the run-in's last edge to the read burst's first RX pad crossing.
let gr = 2*vq
let gf = -1
meas tran gr max v(out_r) from=30.6n to=$&pad0
meas tran gf min v(out_f) from=30.6n to=$&pad0
if gr gt vq
  echo "dqsdly_quiet_tb: glitch measures not found"
  quit 1
end
if gf lt 0
  echo "dqsdly_quiet_tb: glitch measures not found"
  quit 1
end
let e1 = gr
if vq - gf gt e1
  let e1 = vq - gf
end
let quiet_glitch_mv = e1*1000

echo "quiet_channel_ps = $&quiet_channel_ps"
echo "quiet_r_pad_err_ps = $&quiet_r_pad_err_ps"
echo "quiet_r_pad_width_err_ps = $&quiet_r_pad_width_err_ps"
echo "quiet_r_rx_dly_err_ps = $&quiet_r_rx_dly_err_ps"
echo "quiet_r_rx_width_err_ps = $&quiet_r_rx_width_err_ps"
echo "quiet_r_line_dly_err_ps = $&quiet_r_line_dly_err_ps"
echo "quiet_r_dly_err_ps = $&quiet_r_dly_err_ps"
echo "quiet_r_width_err_ps = $&quiet_r_width_err_ps"
echo "quiet_f_pad_err_ps = $&quiet_f_pad_err_ps"
echo "quiet_f_pad_width_err_ps = $&quiet_f_pad_width_err_ps"
echo "quiet_f_rx_dly_err_ps = $&quiet_f_rx_dly_err_ps"
echo "quiet_f_rx_width_err_ps = $&quiet_f_rx_width_err_ps"
echo "quiet_f_line_dly_err_ps = $&quiet_f_line_dly_err_ps"
echo "quiet_f_dly_err_ps = $&quiet_f_dly_err_ps"
echo "quiet_f_width_err_ps = $&quiet_f_width_err_ps"
echo "quiet_pad_ref_dly_err_ps = $&quiet_pad_ref_dly_err_ps"
echo "quiet_pass_dly_err_ps = $&quiet_pass_dly_err_ps"
echo "quiet_pass_width_err_ps = $&quiet_pass_width_err_ps"
echo "quiet_pass_swing_pct = $&quiet_pass_swing_pct"
echo "quiet_pass_r_pad_width_err_ps = $&quiet_pass_r_pad_width_err_ps"
echo "quiet_pass_r_rx_width_err_ps = $&quiet_pass_r_rx_width_err_ps"
echo "quiet_dly_ps = $&quiet_dly_ps"
echo "quiet_dly_err_ps = $&quiet_dly_err_ps"
echo "quiet_width_err_ps = $&quiet_width_err_ps"
echo "quiet_swing_pct = $&quiet_swing_pct"
echo "quiet_glitch_mv = $&quiet_glitch_mv"
rusage everything
.endc
.end
