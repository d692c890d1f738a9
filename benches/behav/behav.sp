* Behavioural stand-ins for the lane's blocks (bench use only; never in blocks/).
* Each has the architecture's ports, in order, and the suffix _behav. They exist so that the lane
* bench can be closed and its script tested before (and apart from) the transistor blocks: the test
* tests/test_lane_behav.py runs the lane with every block replaced by these.
* Digital parts are XSPICE; the kit notes say XSPICE gates and bridges default to 1 ns delays and
* edges, so every delay and edge is set here explicitly.

.model bh_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model bh_dac dac_bridge(out_low=0 out_high={vdd} t_rise=12p t_fall=12p)
.model bh_ff d_dff(clk_delay=8p set_delay=8p reset_delay=8p rise_delay=1p fall_delay=1p)
.model bh_lat d_dlatch(data_delay=8p enable_delay=8p set_delay=8p reset_delay=8p rise_delay=1p fall_delay=1p)
.model bh_and d_and(rise_delay=2p fall_delay=2p)
.model bh_or d_or(rise_delay=2p fall_delay=2p)
.model bh_inv d_inverter(rise_delay=1p fall_delay=1p)

* ser4: retimes d[3:0] on ck270 (d3 through a latch open while ck90 is high, so that it holds over
* slot 3), then slot i = ck(i*90) & ck(i*90-90): slot0 = ck0&ck270, slot1 = ck90&ck0,
* slot2 = ck180&ck90, slot3 = ck270&ck180. en = 0 holds dout high.
.subckt ser4_behav d0 d1 d2 d3 ck0 ck90 ck180 ck270 en dout vdd vss
Ain [d0 d1 d2 d3 ck0 ck90 ck180 ck270 en] [a0 a1 a2 a3 c0 c90 c180 c270 den] bh_adc
Af0 a0 c270 NULL NULL r0 NULL bh_ff
Af1 a1 c270 NULL NULL r1 NULL bh_ff
Af2 a2 c270 NULL NULL r2 NULL bh_ff
Af3 a3 c270 NULL NULL r3 NULL bh_ff
Al3 r3 c90 NULL NULL r3l NULL bh_lat
As0 [r0 c0 c270] s0 bh_and
As1 [r1 c90 c0] s1 bh_and
As2 [r2 c180 c90] s2 bh_and
As3 [r3l c270 c180] s3 bh_and
Aen den nen bh_inv
Aor [s0 s1 s2 s3 nen] sd bh_or
Aout [sd] [dout] bh_dac
.ends ser4_behav

* predrv: gp* and gn* are both the complement of din (gp low = pull-up on, gn high = pull-down on).
* Non-overlap: the pull-up leaves 10 ps before the pull-down arrives and arrives 10 ps after it leaves.
* Segment k (1..3) follows segment 0 by 6 ps if its vg bit is 1 (early), 16 ps if 0 (late).
.subckt predrv_behav din oe vgp1 vgp2 vgp3 vgn1 vgn2 vgn3 gp0 gp1 gp2 gp3 gn0 gn1 gn2 gn3 vdd vss
Ain [din oe vgn1 vgn2 vgn3] [dd doe v1 v2 v3] bh_adc
Ainv dd nd bh_inv
Aon [nd doe] pd bh_and
* pull-down side: late on (after the pull-up has left), prompt off
.model bh_pdon d_buffer(rise_delay=14p fall_delay=2p)
.model bh_puoff d_buffer(rise_delay=2p fall_delay=14p)
.model bh_early d_buffer(rise_delay=6p fall_delay=6p)
.model bh_late d_buffer(rise_delay=16p fall_delay=16p)
Apd pd n0 bh_pdon
Apu pd p0 bh_puoff
Ae1 n0 ne1 bh_early
Al1 n0 nl1 bh_late
Ae2 n0 ne2 bh_early
Al2 n0 nl2 bh_late
Ae3 n0 ne3 bh_early
Al3 n0 nl3 bh_late
Ai1 v1 nv1 bh_inv
Ai2 v2 nv2 bh_inv
Ai3 v3 nv3 bh_inv
Aa1 [ne1 v1] x1 bh_and
Ab1 [nl1 nv1] y1 bh_and
Ao1 [x1 y1] n1 bh_or
Aa2 [ne2 v2] x2 bh_and
Ab2 [nl2 nv2] y2 bh_and
Ao2 [x2 y2] n2 bh_or
Aa3 [ne3 v3] x3 bh_and
Ab3 [nl3 nv3] y3 bh_and
Ao3 [x3 y3] n3 bh_or
* pull-up side follows the same sequence (its vgp bits are not modelled: pull-up order hardly
* matters in POD, design review R2)
Aq1 p0 p1 bh_late
Aq2 p0 p2 bh_late
Aq3 p0 p3 bh_late
Aoutn [n0 n1 n2 n3] [gn0 gn1 gn2 gn3] bh_dac
Aoutp [p0 p1 p2 p3] [gp0 gp1 gp2 gp3] bh_dac
.ends predrv_behav

* drvleg: 240 ohm pull-up and pull-down as gate-controlled conductances (trim codes not modelled).
.subckt drvleg_behav gp gn zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpu6 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 zpd6 pad vdd vss
Bpd pad vss I = v(pad,vss)/240 * min(max(v(gn,vss)/v(vdd,vss),0),1)
Bpu vdd pad I = v(vdd,pad)/240 * min(max(1 - v(gp,vss)/v(vdd,vss),0),1)
.ends drvleg_behav

* dqsrx: out = dqs_t > dqs_c, 25 ps later, held low while en = 0.
.subckt dqsrx_behav dqs_t dqs_c en out vdd vss
.model bh_rxd d_buffer(rise_delay=25p fall_delay=25p)
Bcmp cmp vss V = v(dqs_t,dqs_c) > 0 ? v(vdd,vss) : 0
Ain [cmp en] [dc den] bh_adc
Adly dc dd bh_rxd
Aand [dd den] dout bh_and
Aout [dout] [out] bh_dac
.ends dqsrx_behav

* dqsdly: a fixed delay `dly` (the stand-in takes the delay as an instance parameter, not from the
* code pins); out_r follows in, out_f its complement; en = 0 holds out_r low and out_f high, the
* block's idle levels, so opening the gate while in is low makes no edge.
.subckt dqsdly_behav in en half code0 code1 code2 code3 code4 code5 code6 code7 out_r out_f vdd vss dly=100p
.model bh_dly d_buffer(rise_delay={dly} fall_delay={dly})
Ain [in en] [di den] bh_adc
Adly di dd bh_dly
Ainv dd ddb bh_inv
Aenb den denb bh_inv
Aar [dd den] dr bh_and
Aaf [ddb denb] df bh_or
Aout [dr df] [out_r out_f] bh_dac
.ends dqsdly_behav

* slicer: decides inp > inn on the rising clock edge, 20 ps later; holds until the next decision.
.subckt slicer_behav inp inn clk q qb vdd vss m=1
Bcmp cmp vss V = v(inp,inn) > 0 ? v(vdd,vss) : 0
Ain [cmp clk] [dc dk] bh_adc
Aff dc dk NULL NULL dq dqb bh_ff
Aout [dq dqb] [q qb] bh_dac
.ends slicer_behav

* vrefdac: vref = VDDQ * (0.50 + 0.40 * code / 63).
.subckt vrefdac_behav code0 code1 code2 code3 code4 code5 en vref vdd vss
Bv vref vss V = v(vdd,vss) * (0.5 + 0.4/63 * ((v(code0,vss)>v(vdd,vss)/2) + 2*(v(code1,vss)>v(vdd,vss)/2)
+ + 4*(v(code2,vss)>v(vdd,vss)/2) + 8*(v(code3,vss)>v(vdd,vss)/2) + 16*(v(code4,vss)>v(vdd,vss)/2)
+ + 32*(v(code5,vss)>v(vdd,vss)/2)))
.ends vrefdac_behav

* drv and odt with the stand-in legs: drv splits its 6 legs 2/1/1/2 among segments 0..3 as the
* transistor parent does; odt is 4 pull-up legs on while en = 1.
.subckt drv_behav gp0 gp1 gp2 gp3 gn0 gn1 gn2 gn3 zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpu6 zpd0 zpd1 zpd2 zpd3
+ zpd4 zpd5 zpd6 pad vdd vss
xa gp0 gn0 zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpu6 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 zpd6 pad vdd vss drvleg_behav
xb gp0 gn0 zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpu6 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 zpd6 pad vdd vss drvleg_behav
xc gp1 gn1 zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpu6 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 zpd6 pad vdd vss drvleg_behav
xd gp2 gn2 zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpu6 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 zpd6 pad vdd vss drvleg_behav
xe gp3 gn3 zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpu6 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 zpd6 pad vdd vss drvleg_behav
xf gp3 gn3 zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpu6 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 zpd6 pad vdd vss drvleg_behav
.ends drv_behav

.subckt odt_behav pad en zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpu6 vdd vss
Bgp gpo vss V = v(vdd,vss) - v(en,vss)
xa gpo vss zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpu6 vss vss vss vss vss vss vss pad vdd vss drvleg_behav
xb gpo vss zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpu6 vss vss vss vss vss vss vss pad vdd vss drvleg_behav
xc gpo vss zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpu6 vss vss vss vss vss vss vss pad vdd vss drvleg_behav
xd gpo vss zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpu6 vss vss vss vss vss vss vss pad vdd vss drvleg_behav
.ends odt_behav

* the logic's capture flop (the kit cell's ports): its pins' load only
.subckt dff_behav VSS VDD CLK D QN
Cck CLK VSS 0.6f
Cd D VSS 0.6f
Rqn QN VSS 1meg
.ends dff_behav
