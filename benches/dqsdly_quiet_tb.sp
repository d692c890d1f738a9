dqsdly quiet line on the strobe chain: two runs 14 cycles apart, then a read burst after 100 ns quiet
.include blocks/odt.sp
.include channel/channel.sp
.include benches/drivers.sp

* SUPPLIES
Vdqs vdqs 0 {vdd}       $ DQS path: termination, dqsrx, dqsdly
Vsl vsl 0 {vdd}         $ the byte's 16 slicers
Vcap vcap 0 {vdd}       $ the capture flops
Vlog vlog 0 {vdd}       $ bench drivers of the logic's controls
Vhi hi 0 {vdd}
Vlo lo 0 0

* BENCH DQS SOURCE
* 40 ohm and 20 ps edges, resting with dqs_t low from the operating point. The run-in burst at 27 ns
* has 14 edges (a preamble of 4, 8 data edges and a postamble of 2), and a second run of the same
* edges starts 14 ck2g cycles (7 ns) after it, the logic's shortest spacing of two runs. The read
* burst follows exactly 100 ns after the second run's last edge, with 26 edges: a preamble of 8, 16
* data edges (BL16) and a postamble of 2.
Vdqst st 0 pwl(0n 0 27n 0 27.02n {vdd} 27.125n {vdd} 27.145n 0 27.25n 0 27.27n {vdd} 27.375n {vdd}
+ 27.395n 0 27.5n 0 27.52n {vdd} 27.625n {vdd} 27.645n 0 27.75n 0 27.77n {vdd} 27.875n {vdd}
+ 27.895n 0 28n 0 28.02n {vdd} 28.125n {vdd} 28.145n 0 28.25n 0 28.27n {vdd} 28.375n {vdd} 28.395n 0
+ 28.5n 0 28.52n {vdd} 28.625n {vdd} 28.645n 0 34n 0 34.02n {vdd} 34.125n {vdd} 34.145n 0 34.25n 0
+ 34.27n {vdd} 34.375n {vdd} 34.395n 0 34.5n 0 34.52n {vdd} 34.625n {vdd} 34.645n 0 34.75n 0
+ 34.77n {vdd} 34.875n {vdd} 34.895n 0 35n 0 35.02n {vdd} 35.125n {vdd} 35.145n 0 35.25n 0
+ 35.27n {vdd} 35.375n {vdd} 35.395n 0 35.5n 0 35.52n {vdd} 35.625n {vdd} 35.645n 0 135.625n 0
+ 135.645n {vdd} 135.75n {vdd} 135.77n 0 135.875n 0 135.895n {vdd} 136n {vdd} 136.02n 0 136.125n 0
+ 136.145n {vdd} 136.25n {vdd} 136.27n 0 136.375n 0 136.395n {vdd} 136.5n {vdd} 136.52n 0 136.625n 0
+ 136.645n {vdd} 136.75n {vdd} 136.77n 0 136.875n 0 136.895n {vdd} 137n {vdd} 137.02n 0 137.125n 0
+ 137.145n {vdd} 137.25n {vdd} 137.27n 0 137.375n 0 137.395n {vdd} 137.5n {vdd} 137.52n 0 137.625n 0
+ 137.645n {vdd} 137.75n {vdd} 137.77n 0 137.875n 0 137.895n {vdd} 138n {vdd} 138.02n 0 138.125n 0
+ 138.145n {vdd} 138.25n {vdd} 138.27n 0 138.375n 0 138.395n {vdd} 138.5n {vdd} 138.52n 0 138.625n 0
+ 138.645n {vdd} 138.75n {vdd} 138.77n 0)
Vdqsc sc 0 pwl(0n {vdd} 27n {vdd} 27.02n 0 27.125n 0 27.145n {vdd} 27.25n {vdd} 27.27n 0 27.375n 0
+ 27.395n {vdd} 27.5n {vdd} 27.52n 0 27.625n 0 27.645n {vdd} 27.75n {vdd} 27.77n 0 27.875n 0
+ 27.895n {vdd} 28n {vdd} 28.02n 0 28.125n 0 28.145n {vdd} 28.25n {vdd} 28.27n 0 28.375n 0
+ 28.395n {vdd} 28.5n {vdd} 28.52n 0 28.625n 0 28.645n {vdd} 34n {vdd} 34.02n 0 34.125n 0
+ 34.145n {vdd} 34.25n {vdd} 34.27n 0 34.375n 0 34.395n {vdd} 34.5n {vdd} 34.52n 0 34.625n 0
+ 34.645n {vdd} 34.75n {vdd} 34.77n 0 34.875n 0 34.895n {vdd} 35n {vdd} 35.02n 0 35.125n 0
+ 35.145n {vdd} 35.25n {vdd} 35.27n 0 35.375n 0 35.395n {vdd} 35.5n {vdd} 35.52n 0 35.625n 0
+ 35.645n {vdd} 135.625n {vdd} 135.645n 0 135.75n 0 135.77n {vdd} 135.875n {vdd} 135.895n 0 136n 0
+ 136.02n {vdd} 136.125n {vdd} 136.145n 0 136.25n 0 136.27n {vdd} 136.375n {vdd} 136.395n 0 136.5n 0
+ 136.52n {vdd} 136.625n {vdd} 136.645n 0 136.75n 0 136.77n {vdd} 136.875n {vdd} 136.895n 0 137n 0
+ 137.02n {vdd} 137.125n {vdd} 137.145n 0 137.25n 0 137.27n {vdd} 137.375n {vdd} 137.395n 0 137.5n 0
+ 137.52n {vdd} 137.625n {vdd} 137.645n 0 137.75n 0 137.77n {vdd} 137.875n {vdd} 137.895n 0 138n 0
+ 138.02n {vdd} 138.125n {vdd} 138.145n 0 138.25n 0 138.27n {vdd} 138.375n {vdd} 138.395n 0 138.5n 0
+ 138.52n {vdd} 138.625n {vdd} 138.645n 0 138.75n 0 138.77n {vdd})
Rst st dqst_tx 40
Rsc sc dqsc_tx 40

* PADS AND CHANNEL COPIES
xpst dqst_tx vdqs 0 pad
xpsc dqsc_tx vdqs 0 pad
xcht dqst_tx dqst_rx channel
xchc dqsc_tx dqsc_rx channel
xprt dqst_rx vdqs 0 pad
xprc dqsc_rx vdqs 0 pad
xodtt dqst_rx hi zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpu6 vdqs 0 odt
xodtc dqsc_rx hi zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpu6 vdqs 0 odt

* TERMINATION CODE
* The pull-up code nearest 60 ohm comes from a replica odt swept over every code in a deck of its
* own (benches/dqsdly_quiet_zq.sp), and the bench script sets zpu_code to it.
.param zpu_code=-1
Vz0 zsrc0 0 {vdd*(floor(zpu_code/1) - 2*floor(zpu_code/2))}
Vz1 zsrc1 0 {vdd*(floor(zpu_code/2) - 2*floor(zpu_code/4))}
Vz2 zsrc2 0 {vdd*(floor(zpu_code/4) - 2*floor(zpu_code/8))}
Vz3 zsrc3 0 {vdd*(floor(zpu_code/8) - 2*floor(zpu_code/16))}
Vz4 zsrc4 0 {vdd*(floor(zpu_code/16) - 2*floor(zpu_code/32))}
Vz5 zsrc5 0 {vdd*(floor(zpu_code/32) - 2*floor(zpu_code/64))}
Vz6 zsrc6 0 {vdd*(floor(zpu_code/64) - 2*floor(zpu_code/128))}
xz0 zsrc0 zpu0 vlog 0 bufx2
xz1 zsrc1 zpu1 vlog 0 bufx2
xz2 zsrc2 zpu2 vlog 0 bufx2
xz3 zsrc3 zpu3 vlog 0 bufx2
xz4 zsrc4 zpu4 vlog 0 bufx2
xz5 zsrc5 zpu5 vlog 0 bufx2
xz6 zsrc6 zpu6 vlog 0 bufx2

* LOGIC CONTROLS
* en follows the logic's read gate. It rises ahead of each run's first edge at dqsdly and falls 11
* ck2g cycles (5.5 ns) later, with the strobe quiet, and the read burst ends with it still high.
* The code goes from 127 to 255 with half = 1 at 65.6 ns and to 128 with half = 0 at 95.6 ns, 30
* and 60 ns into the gap.
Ven ensrc 0 pwl(0 0 27.185n 0 27.205n {vdd} 32.685n {vdd} 32.705n 0 34.185n 0 34.205n {vdd}
+ 39.685n {vdd} 39.705n 0 135.525n 0 135.545n {vdd})
Vhf hsrc 0 pwl(0 0 65.6n 0 65.62n {vdd} 95.6n {vdd} 95.62n 0)
Vk0 csrc0 0 pwl(0 {vdd} 95.6n {vdd} 95.62n 0)
Vk1 csrc1 0 pwl(0 {vdd} 95.6n {vdd} 95.62n 0)
Vk2 csrc2 0 pwl(0 {vdd} 95.6n {vdd} 95.62n 0)
Vk3 csrc3 0 pwl(0 {vdd} 95.6n {vdd} 95.62n 0)
Vk4 csrc4 0 pwl(0 {vdd} 95.6n {vdd} 95.62n 0)
Vk5 csrc5 0 pwl(0 {vdd} 95.6n {vdd} 95.62n 0)
Vk6 csrc6 0 pwl(0 {vdd} 95.6n {vdd} 95.62n 0)
Vk7 csrc7 0 pwl(0 0 65.6n 0 65.62n {vdd})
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
* each phase with D tied low. The bench script writes DFFHQNx1_ASAP7_75t_L_x8 from the kit cell
* (benches/kitcell.py), because the kit flop takes no m on its X line.
Vinp sl_inp 0 0.55
Vinn sl_inn 0 0.50
xslr sl_inp sl_inn out_r qr qbr vsl 0 slicer m=8
xslf sl_inp sl_inn out_f qf qbf vsl 0 slicer m=8
.nodeset v(qr)=0 v(qbr)={vdd} v(qf)=0 v(qbf)={vdd}
xcr 0 vcap out_r lo qnr DFFHQNx1_ASAP7_75t_L_x8   $ 8 flops: every pin on the same net, QN unloaded
xcf 0 vcap out_f lo qnf DFFHQNx1_ASAP7_75t_L_x8

* TIME-STEP PACING
* The channel needs a step near 2 ps while the strobe toggles, and the gap runs on steps of up to
* 1 ns. Each unloaded node below carries a sine only where it paces the run, and the truncation
* error of its capacitor holds the step there: 4 ps over the code changes and the falls of en,
* 2 ps over the three runs, and 1 ps over the read burst's two windows whose pulses the rows
* compare, from each source edge to the end of its output pulse. The control section places these
* windows after the run-in (Vwa1, Vwb1, Vwa2, Vwb2 in ns, each ramp 100 ps). Breakpoints every
* 2 ps cost several times as many steps, because the solver restarts with a tenth of the step
* after each one. Steps of 4 ps over a run, or of 1 ns over a code change or a fall of en, abort
* the run (timestep too small).
Vgate1 gate1 0 pwl(0 0 32.4n 0 32.5n 1 33n 1 33.1n 0 39.4n 0 39.5n 1 40n 1 40.1n 0 65.4n 0 65.5n 1
+ 66n 1 66.1n 0 95.4n 0 95.5n 1 96n 1 96.1n 0)
Vgate2 gate2 0 pwl(0 0 26.7n 0 26.8n 1 30n 1 30.1n 0 33.7n 0 33.8n 1 37n 1 37.1n 0 135.4n 0
+ 135.5n 1)
Vwa1 wa1 0 1000
Vwb1 wb1 0 0
Vwa2 wa2 0 1000
Vwb2 wb2 0 0
Bpace1 pace1 0 v = v(gate1)*sin(6.283185*40e9*time)
Bpace2 pace2 0 v = v(gate2)*sin(6.283185*80e9*time)
Bpace3 pace3 0 v = (min(1, max(0, 10*(1e9*time - v(wa1))))*min(1, max(0, 10*(v(wb1) - 1e9*time)))
+ + min(1, max(0, 10*(1e9*time - v(wa2))))*min(1, max(0, 10*(v(wb2) - 1e9*time))))
+ * sin(6.283185*160e9*time)
Cpace1 pace1 0 100p
Cpace2 pace2 0 100p
Cpace3 pace3 0 100p

.option klu
.control
set num_threads=1
set numdgt=12
save v(st) v(sc) v(dqst_rx) v(dqsc_rx) v(dqs_cmos) v(out_r) v(out_f) v(vdqs) v(xdly.n32)

* ---- FINE WINDOWS
* The transient stops at the end of the run-in, which places the read burst's first data-carrying
* edges (8 - n and the next) and their eighth after, 14 edges on. The first window opens at the
* read burst's first edge, so it holds the first pulses through the gate as well. The run-in's edge
* 12 gives the path from the source and from the RX pad to the end of dqsdly's line, and its first
* out_r pulse the last stage (line end to out_r). Code 127 there and 128 in the read burst differ
* by one LSB, and the windows allow 10 ps for it, 30 ps before each source edge and 40 ps after each
* pulse.
* The stop must fall on the run-in's short steps: resumed from a 0.5 ns step in the gap, the run
* aborted (timestep too small).
stop when time > 29.9n
tran 1n 140n
let ui = 125p
let ts0 = 135.635n
let vh = 0.5*vecmax(v(vdqs))
let dpad = v(dqst_rx) - v(dqsc_rx)
let p12 = -1
let n12 = -1
let o1 = -1
let nf = -1
meas tran p12 when dpad=0 rise=7 td=26.9n
meas tran n12 when v(xdly.n32)=$&vh fall=7 td=26.9n
meas tran o1 when v(out_r)=$&vh rise=1 td=26.9n
if o1 gt 27n
  let t = o1 - ui
  meas tran nf when v(xdly.n32)=$&vh fall=1 td=$&t
end
let last = o1 - nf
if p12 lt 28.51n
  echo "dqsdly_quiet_tb: the run-in's edge 12 not found at the RX pad"
  quit 1
end
if n12 lt p12
  echo "dqsdly_quiet_tb: the run-in's edge 12 not found at the end of the line"
  quit 1
end
if nf lt 27n
  echo "dqsdly_quiet_tb: the run-in's first out_r pulse or its line edge not found"
  quit 1
end
if last gt ui
  echo "dqsdly_quiet_tb: the run-in's first out_r pulse is not within a UI of its line edge"
  quit 1
end
let path = n12 - p12 + last
let nlo = floor((path - 10p)/ui)
let nhi = floor((path + 10p)/ui)
let kmin = 8 - nhi
let kmax = 9 - nlo
let w1a = ts0 - 30p
let w1b = ts0 + kmax*ui + (n12 - 28.51n) + last + 10p + ui + 40p
let w2a = ts0 + (kmin + 14)*ui - 30p
let w2b = w1b + 14*ui
let v1 = 1e9*w1a - 0.1
alter Vwa1 dc = v1
let v1 = 1e9*w1b + 0.1
alter Vwb1 dc = v1
let v1 = 1e9*w2a - 0.1
alter Vwa2 dc = v1
let v1 = 1e9*w2b + 0.1
alter Vwb2 dc = v1
echo "fine windows: $&w1a to $&w1b s, $&w2a to $&w2b s"
delete all
resume
let missing = 0

* ---- EDGES OF THE READ BURST
* For edge k = 0..25 (even edges rise): the RX pad's differential crossing, its delay from the
* source's crossing and dqsrx's delay from it. Each crossing is the first after half a UI before
* its expected time.
let ui = 125p
let tb = 135.625n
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

* ---- COVERAGE OF THE FINE WINDOWS
* Each compared edge from 20 ps before its source crossing to 20 ps after its output pulse.
let kr8 = kr + 14
let kf8 = kf + 14
let cover = vector(6)
let cover[0] = kr
let cover[1] = kf
let cover[2] = kr8
let cover[3] = kf8
let cover[4] = passr
let cover[5] = passf
let j = 0
while j lt 6
  let k = cover[j]
  let p = pad[k]
  let tend = p + dly[k]
  if k eq 2*floor(k/2)
    let tend = tend + wid[k]
  end
  let tstart = src0 + k*ui - 20p
  let tend = tend + 20p
  let wa = w1a
  let wb = w1b
  if j ge 2
    if j le 3
      let wa = w2a
      let wb = w2b
    end
  end
  if tstart lt wa
    echo "dqsdly_quiet_tb: edge $&k starts before its fine window"
    quit 1
  end
  if tend gt wb
    echo "dqsdly_quiet_tb: the pulse of edge $&k ends after its fine window"
    quit 1
  end
  let j = j + 1
end

* ---- FIGURES
* Each is the first data-carrying pulse against the eighth after it on the same phase. Delays are
* taken from the source's crossing, because DQ is launched on time and a strobe edge that the
* channel's settling moves is late against it; the part from the RX pad's crossing is printed
* apart (quiet_pad_ref_dly_err_ps).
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
* From 2 ns after the second run's last edge to the read burst's first RX pad crossing. The gate
* closes in it.
let gr = 2*vq
let gf = -1
meas tran gr max v(out_r) from=37.6n to=$&pad0
meas tran gf min v(out_f) from=37.6n to=$&pad0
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

* ---- TWO RUNS 14 CYCLES APART
* Every out_r and out_f rise from each run's first source crossing to the next run's (7 ns for the
* second), and the first one's delay from that crossing. Both runs must start from a closed gate.
let sa = -1
let sb = -1
meas tran sa when dsrc=0 rise=1 td=26.9n
meas tran sb when dsrc=0 rise=1 td=33.9n
if sa lt 0
  echo "dqsdly_quiet_tb: the run-in's first source edge not found"
  quit 1
end
if sb lt 34n
  echo "dqsdly_quiet_tb: the second run's first source edge not found"
  quit 1
end
let count = vector(4)
let firstrise = vector(4)
let j = 0
while j lt 4
  let t0 = sa
  let t1 = sb
  if j ge 2
    let t0 = sb
    let t1 = sb + 7n
  end
  let t = t0
  let nrise = 0
  let more = 1
  while more eq 1
    let x = -1
    if j eq 2*floor(j/2)
      meas tran x when v(out_r)=$&vh rise=1 td=$&t
    else
      meas tran x when v(out_f)=$&vh rise=1 td=$&t
    end
    let more = 0
    if x gt t
      if x lt t1
        if nrise eq 0
          let firstrise[j] = x - t0
        end
        let nrise = nrise + 1
        let t = x + 1p
        let more = 1
      end
    end
  end
  if nrise eq 0
    echo "dqsdly_quiet_tb: no pulse in run $&j of the two runs 14 cycles apart"
    quit 1
  end
  let count[j] = nrise
  let j = j + 1
end
let quiet_runs_pulses_r_a = count[0]
let quiet_runs_pulses_f_a = count[1]
let quiet_runs_pulses_r_b = count[2]
let quiet_runs_pulses_f_b = count[3]
let quiet_runs_first_r_a_ps = 1e12*firstrise[0]
let quiet_runs_first_f_a_ps = 1e12*firstrise[1]
let quiet_runs_first_r_b_ps = 1e12*firstrise[2]
let quiet_runs_first_f_b_ps = 1e12*firstrise[3]
let e1 = abs(count[0] - count[2])
let e2 = abs(count[1] - count[3])
let quiet_runs_pulse_diff = e1
if e2 gt e1
  let quiet_runs_pulse_diff = e2
end
let e1 = abs(firstrise[0] - firstrise[2])
let e2 = abs(firstrise[1] - firstrise[3])
let quiet_runs_first_dly_diff_ps = 1e12*e1
if e2 gt e1
  let quiet_runs_first_dly_diff_ps = 1e12*e2
end

echo "quiet_runs_pulses_r_a = $&quiet_runs_pulses_r_a"
echo "quiet_runs_pulses_r_b = $&quiet_runs_pulses_r_b"
echo "quiet_runs_pulses_f_a = $&quiet_runs_pulses_f_a"
echo "quiet_runs_pulses_f_b = $&quiet_runs_pulses_f_b"
echo "quiet_runs_first_r_a_ps = $&quiet_runs_first_r_a_ps"
echo "quiet_runs_first_r_b_ps = $&quiet_runs_first_r_b_ps"
echo "quiet_runs_first_f_a_ps = $&quiet_runs_first_f_a_ps"
echo "quiet_runs_first_f_b_ps = $&quiet_runs_first_f_b_ps"
echo "quiet_runs_pulse_diff = $&quiet_runs_pulse_diff"
echo "quiet_runs_first_dly_diff_ps = $&quiet_runs_first_dly_diff_ps"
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
