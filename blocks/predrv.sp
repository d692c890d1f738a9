* predrv: non-overlap pre-driver for the segmented POD driver (drv), with slew-code sequencing.
* Ports: din oe vgp1 vgp2 vgp3 vgn1 vgn2 vgn3 gp0 gp1 gp2 gp3 gn0 gn1 gn2 gn3 vdd vss
*   din        data (1 = high pad: pull-up on, pull-down off)
*   oe         output enable (0: every segment off, gp* = 1, gn* = 0); static 0/vdd
*   vgnK, vgpK slew code of segment K (1..3): 1 = early, 0 = late, on turn-on and on release
*   gnS, gpS   data gates of driver segment S (2/1/1/2 legs, ~4.3 fF of data gates a leg)
* Scheme (POD: a high pad draws no current, so the pull-down sets both pad edges):
*  - One request s (active low) feeds every pull-down segment through the same three stages
*    (stage A, tap, final), so the segments move together unless loaded. s = NAND2(short tap, long
*    tap) of a unit-inverter chain from pdr: turn-on waits for the long tap, release follows the
*    short tap. The lead of release over turn-on (4 stages) matches the pad: a falling pad crosses
*    its mid-level as soon as segment 0 (1/3 of the drive) is on, a rising pad only when the last
*    segment lets go, so equal gate delays would give ~10 ps of pad DCD.
*  - Slew code: stage A of segment k carries one switched load (TG + MOS-gate load, predrv_sw) for
*    each of bits 1..k. A late bit (0) adds the same delay to every later segment, so segment k
*    moves at t0 + (tap offset) + (number of late bits among 1..k) x delta: the order 0,1,2,3 holds
*    at every code, on both edges, and the edge stretches with the number of late bits (monotonic).
*    MOS-gate loads scale with the corner as the gates do (a slow corner is slower; the PVT code
*    then takes more early bits).
*  - Non-overlap in transistors: gn0 = NOR2(t0, puoffb), puoffb = NAND4 of the four real gp nodes;
*    segments 1..3 are gated one stage earlier, at their tap, by puoff (they are later than segment 0
*    by construction, so the extra sense stage is hidden). gp0 = NAND2(pur, pdoff), pdoff = NOR4 of
*    the four real gn nodes; gp1..3 follow gp0 through two stages and a switched load (vgp; the
*    pull-up's order does not move a POD pad, so its spacing is small).
* Simulated (benches/tx_tb.sp, signoff bench tx) at tt with the tt ZQ code and slew code
* vgn = vgp = 1,0,0: see the bench for the figures; ss and ff run; gaps above 10 ps (see header
* of the bench and the datasheet).
.subckt predrv_inv a y vdd vss
Np y a vdd vdd pmos_lvt l=20n nfin=3   $ unit chain stage, P 1.5x N for equal edges
Nn y a vss vss nmos_lvt l=20n nfin=2   $ unit chain stage
Cw y vss {wload*cscale}
.ends predrv_inv
.subckt predrv_sw x sel vdd vss
* late load for one code bit on a stage-A node: connected when sel = 0
Nsp selb sel vdd vdd pmos_lvt l=20n nfin=1   $ static code inverter: minimum
Nsn selb sel vss vss nmos_lvt l=20n nfin=1   $ static code inverter: minimum
Ntn x selb cx vss nmos_lvt l=20n nfin=2      $ TG: 2 fins, off-state drain adds little to the early path
Ntp x sel cx vdd pmos_lvt l=20n nfin=2       $ TG, P side
Nln vss cx vss vss nmos_lvt l=20n nfin=12    $ MOS-gate load: ~+8 ps a bit at tt on a 2/3-fin stage
Nlp vdd cx vdd vdd pmos_lvt l=20n nfin=16    $ MOS-gate load, P half (flat cap over the swing)
Cw2 cx vss {wload*cscale}
Cw3 selb vss {wload*cscale}
.ends predrv_sw
.subckt predrv_swp x sel vdd vss
* pull-up late load for one code bit: connected when sel = 0 (small: order only)
Nsp selb sel vdd vdd pmos_lvt l=20n nfin=1   $ static code inverter: minimum
Nsn selb sel vss vss nmos_lvt l=20n nfin=1   $ static code inverter: minimum
Ntn x selb cx vss nmos_lvt l=20n nfin=2      $ TG
Ntp x sel cx vdd pmos_lvt l=20n nfin=2       $ TG, P side
Nln vss cx vss vss nmos_lvt l=20n nfin=2     $ small load: a few ps, keeps the pull-up lead short
Nlp vdd cx vdd vdd pmos_lvt l=20n nfin=2     $ small load, P half
Cw2 cx vss {wload*cscale}
Cw3 selb vss {wload*cscale}
.ends predrv_swp
.subckt predrv din oe vgp1 vgp2 vgp3 vgn1 vgn2 vgn3 gp0 gp1 gp2 gp3 gn0 gn1 gn2 gn3 vdd vss
* ---- input: pdr = ~din & oe (pull-down request), pur = din & oe (pull-up request)
Noep oeb oe vdd vdd pmos_lvt l=20n nfin=1      $ static enable: minimum
Noen oeb oe vss vss nmos_lvt l=20n nfin=1      $ static enable: minimum
Npr1 pdm din vdd vdd pmos_lvt l=20n nfin=6     $ NOR2 series P, 3x N: drives the chain and s
Npr2 pdr oeb pdm vdd pmos_lvt l=20n nfin=6     $ NOR2 series P
Npr3 pdr din vss vss nmos_lvt l=20n nfin=2     $ NOR2 N
Npr4 pdr oeb vss vss nmos_lvt l=20n nfin=2     $ NOR2 N (holds pdr low when oe = 0)
Npu1 pub din vdd vdd pmos_lvt l=20n nfin=3     $ NAND2 P
Npu2 pub oe vdd vdd pmos_lvt l=20n nfin=3      $ NAND2 P (holds pub high when oe = 0)
Npu3 pub din pum vss nmos_lvt l=20n nfin=4     $ NAND2 series N, 2x for the stack
Npu4 pum oe vss vss nmos_lvt l=20n nfin=4      $ NAND2 series N
Npi1 pur pub vdd vdd pmos_lvt l=20n nfin=12    $ pur drives gp0's NAND2 (64 fins): FO~3
Npi2 pur pub vss vss nmos_lvt l=20n nfin=8     $ pur N
* ---- request chain (unit inverters): c2 = short tap (release), c6 = long tap (turn-on); the
*      4 stages between them set pad DCD (~0 at tt, tt code), c6 sets the pull-down's lead
Xc1 pdr c1 vdd vss predrv_inv
Xc2 c1 c2 vdd vss predrv_inv
Xc3 c2 c3 vdd vss predrv_inv
Xc4 c3 c4 vdd vss predrv_inv
Xc5 c4 c5 vdd vss predrv_inv
Xc6 c5 c6 vdd vss predrv_inv
Nrq1 s c2 vdd vdd pmos_lvt l=20n nfin=4        $ s = NAND2(c2, c6): P rises s on release (c2 falls)
Nrq2 s c6 vdd vdd pmos_lvt l=20n nfin=4        $ NAND2 P
Nrq3 s c2 rqm vss nmos_lvt l=20n nfin=6        $ NAND2 series N: s falls when c6 rises (turn-on)
Nrq4 rqm c6 vss vss nmos_lvt l=20n nfin=6      $ NAND2 series N
* ---- pull-up sense: puoffb = NAND4(gp0..gp3) low only when every pull-up gate is high (off)
Na0 sa0 gp0 vss vss nmos_lvt l=20n nfin=24     $ NAND4 stack: 24 fins each, drives gn0's NOR2 (64 fins)
Na1 sa1 gp1 sa0 vss nmos_lvt l=20n nfin=24     $ NAND4 stack
Na2 sa2 gp2 sa1 vss nmos_lvt l=20n nfin=24     $ NAND4 stack
Na3 puoffb gp3 sa2 vss nmos_lvt l=20n nfin=24  $ NAND4 stack
Na4 puoffb gp0 vdd vdd pmos_lvt l=20n nfin=3   $ NAND4 P: resets only (pull-up turning on)
Na5 puoffb gp1 vdd vdd pmos_lvt l=20n nfin=3   $ NAND4 P
Na6 puoffb gp2 vdd vdd pmos_lvt l=20n nfin=3   $ NAND4 P
Na7 puoffb gp3 vdd vdd pmos_lvt l=20n nfin=3   $ NAND4 P
Na8 puoff puoffb vdd vdd pmos_lvt l=20n nfin=6 $ puoff for the taps of segments 1..3 (3 NAND2 inputs)
Na9 puoff puoffb vss vss nmos_lvt l=20n nfin=4 $ puoff N
* ---- stage A: s -> aK; segment K carries the late loads of bits 1..K
Ne0p a0 s vdd vdd pmos_lvt l=20n nfin=6        $ segment 0: no code load, 2x so it leads
Ne0n a0 s vss vss nmos_lvt l=20n nfin=4        $ segment 0 N
Ne1p a1 s vdd vdd pmos_lvt l=20n nfin=3        $ unit: a late load is a large step on it
Ne1n a1 s vss vss nmos_lvt l=20n nfin=2        $ unit
Ne2p a2 s vdd vdd pmos_lvt l=20n nfin=3        $ unit
Ne2n a2 s vss vss nmos_lvt l=20n nfin=2        $ unit
Ne3p a3 s vdd vdd pmos_lvt l=20n nfin=3        $ unit
Ne3n a3 s vss vss nmos_lvt l=20n nfin=2        $ unit
Xs11 a1 vgn1 vdd vss predrv_sw
Xs21 a2 vgn1 vdd vss predrv_sw
Xs22 a2 vgn2 vdd vss predrv_sw
Xs31 a3 vgn1 vdd vss predrv_sw
Xs32 a3 vgn2 vdd vss predrv_sw
Xs33 a3 vgn3 vdd vss predrv_sw
* ---- segment 0: t0 = inv(a0); gn0 = NOR2(t0, puoffb): on only after every pull-up is off
Nt0p t0 a0 vdd vdd pmos_lvt l=20n nfin=15      $ tap: drives the NOR2's 64 fins, FO~2.5
Nt0n t0 a0 vss vss nmos_lvt l=20n nfin=10      $ tap N
Nf1 gnm puoffb vdd vdd pmos_lvt l=20n nfin=48  $ NOR2 series P: 2 legs (~8.6 fF), ~10 ps gate edge
Nf2 gn0 t0 gnm vdd pmos_lvt l=20n nfin=48      $ NOR2 series P
Nf3 gn0 t0 vss vss nmos_lvt l=20n nfin=16      $ NOR2 N: releases segment 0
Nf4 gn0 puoffb vss vss nmos_lvt l=20n nfin=16  $ NOR2 N
* ---- segments 1..3: tK = NAND2(aK, puoff); gnK = inv(tK), sized for the segment's legs
Nt1a t1 a1 vdd vdd pmos_lvt l=20n nfin=6       $ tap NAND2 P: drives the 40-fin final
Nt1b t1 puoff vdd vdd pmos_lvt l=20n nfin=6    $ tap NAND2 P
Nt1c t1 a1 m1 vss nmos_lvt l=20n nfin=8        $ tap NAND2 series N
Nt1d m1 puoff vss vss nmos_lvt l=20n nfin=8    $ tap NAND2 series N
Nb1p gn1 t1 vdd vdd pmos_lvt l=20n nfin=24     $ final: 1 leg (~4.3 fF + sense), ~10 ps edge
Nb1n gn1 t1 vss vss nmos_lvt l=20n nfin=16     $ final N
Nt2a t2 a2 vdd vdd pmos_lvt l=20n nfin=6       $ as segment 1
Nt2b t2 puoff vdd vdd pmos_lvt l=20n nfin=6
Nt2c t2 a2 m2 vss nmos_lvt l=20n nfin=8
Nt2d m2 puoff vss vss nmos_lvt l=20n nfin=8
Nb2p gn2 t2 vdd vdd pmos_lvt l=20n nfin=24     $ final: 1 leg
Nb2n gn2 t2 vss vss nmos_lvt l=20n nfin=16
Nt3a t3 a3 vdd vdd pmos_lvt l=20n nfin=12      $ tap NAND2 P: drives the 80-fin final
Nt3b t3 puoff vdd vdd pmos_lvt l=20n nfin=12
Nt3c t3 a3 m3 vss nmos_lvt l=20n nfin=16       $ tap NAND2 series N
Nt3d m3 puoff vss vss nmos_lvt l=20n nfin=16
Nb3p gn3 t3 vdd vdd pmos_lvt l=20n nfin=48     $ final: 2 legs (~8.6 fF + sense)
Nb3n gn3 t3 vss vss nmos_lvt l=20n nfin=32
* ---- pull-down sense: pdoff = NOR4(gn0..gn3) high only when every pull-down gate is low (off)
Nb0 sb0 gn0 vdd vdd pmos_lvt l=20n nfin=32     $ NOR4 stack: 32 fins each, its rise times the pull-up's arrival
Nb1 sb1 gn1 sb0 vdd pmos_lvt l=20n nfin=32     $ NOR4 stack
Nb2 sb2 gn2 sb1 vdd pmos_lvt l=20n nfin=32     $ NOR4 stack
Nb3 pdoff gn3 sb2 vdd pmos_lvt l=20n nfin=32   $ NOR4 stack (gn3, always the last to release, at the output)
Nb4 pdoff gn0 vss vss nmos_lvt l=20n nfin=2    $ NOR4 N: resets only
Nb5 pdoff gn1 vss vss nmos_lvt l=20n nfin=2    $ NOR4 N
Nb6 pdoff gn2 vss vss nmos_lvt l=20n nfin=2    $ NOR4 N
Nb7 pdoff gn3 vss vss nmos_lvt l=20n nfin=2    $ NOR4 N
* ---- pull-up segment 0: gp0 = NAND2(pur, pdoff)
Nh1 gp0 pur vdd vdd pmos_lvt l=20n nfin=24     $ NAND2 P: releases the pull-up early (2 legs)
Nh2 gp0 pdoff vdd vdd pmos_lvt l=20n nfin=24   $ NAND2 P
Nh3 gp0 pdoff gpm vss nmos_lvt l=20n nfin=40   $ NAND2 series N: pull-up arrival after pdoff
Nh4 gpm pur vss vss nmos_lvt l=20n nfin=40     $ NAND2 series N
* ---- pull-up segments 1..3 follow gp0: wK = inv(gp0) with a small code load, gpK = inv(wK)
Nu1p w1 gp0 vdd vdd pmos_lvt l=20n nfin=6      $ tap: drives the 40-fin final
Nu1n w1 gp0 vss vss nmos_lvt l=20n nfin=4
Nv1p gp1 w1 vdd vdd pmos_lvt l=20n nfin=24     $ final: 1 leg
Nv1n gp1 w1 vss vss nmos_lvt l=20n nfin=16
Xp1 w1 vgp1 vdd vss predrv_swp
Nu2p w2 gp0 vdd vdd pmos_lvt l=20n nfin=6      $ as segment 1
Nu2n w2 gp0 vss vss nmos_lvt l=20n nfin=4
Nv2p gp2 w2 vdd vdd pmos_lvt l=20n nfin=24     $ final: 1 leg
Nv2n gp2 w2 vss vss nmos_lvt l=20n nfin=16
Xp2 w2 vgp2 vdd vss predrv_swp
Nu3p w3 gp0 vdd vdd pmos_lvt l=20n nfin=12     $ tap: drives the 80-fin final
Nu3n w3 gp0 vss vss nmos_lvt l=20n nfin=8
Nv3p gp3 w3 vdd vdd pmos_lvt l=20n nfin=48     $ final: 2 legs
Nv3n gp3 w3 vss vss nmos_lvt l=20n nfin=32
Xp3 w3 vgp3 vdd vss predrv_swp
* ---- wire loads on every local net
Cw_oeb oeb vss {wload*cscale}
Cw_pdm pdm vss {wload*cscale}
Cw_pdr pdr vss {wload*cscale}
Cw_pub pub vss {wload*cscale}
Cw_pum pum vss {wload*cscale}
Cw_pur pur vss {wload*cscale}
Cw_s s vss {wload*cscale}
Cw_rqm rqm vss {wload*cscale}
Cw_sa0 sa0 vss {wload*cscale}
Cw_sa1 sa1 vss {wload*cscale}
Cw_sa2 sa2 vss {wload*cscale}
Cw_puoffb puoffb vss {wload*cscale}
Cw_puoff puoff vss {wload*cscale}
Cw_a0 a0 vss {wload*cscale}
Cw_a1 a1 vss {wload*cscale}
Cw_a2 a2 vss {wload*cscale}
Cw_a3 a3 vss {wload*cscale}
Cw_t0 t0 vss {wload*cscale}
Cw_t1 t1 vss {wload*cscale}
Cw_t2 t2 vss {wload*cscale}
Cw_t3 t3 vss {wload*cscale}
Cw_gnm gnm vss {wload*cscale}
Cw_m1 m1 vss {wload*cscale}
Cw_m2 m2 vss {wload*cscale}
Cw_m3 m3 vss {wload*cscale}
Cw_gn0 gn0 vss {wload*cscale}
Cw_gn1 gn1 vss {wload*cscale}
Cw_gn2 gn2 vss {wload*cscale}
Cw_gn3 gn3 vss {wload*cscale}
Cw_sb0 sb0 vss {wload*cscale}
Cw_sb1 sb1 vss {wload*cscale}
Cw_sb2 sb2 vss {wload*cscale}
Cw_pdoff pdoff vss {wload*cscale}
Cw_gpm gpm vss {wload*cscale}
Cw_gp0 gp0 vss {wload*cscale}
Cw_gp1 gp1 vss {wload*cscale}
Cw_gp2 gp2 vss {wload*cscale}
Cw_gp3 gp3 vss {wload*cscale}
Cw_w1 w1 vss {wload*cscale}
Cw_w2 w2 vss {wload*cscale}
Cw_w3 w3 vss {wload*cscale}
.ends predrv
