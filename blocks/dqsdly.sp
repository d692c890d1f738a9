* dqsdly: switched-load strobe delay, 8 bits
* ---- LOAD ELEMENT
* An element adds w units of cu (its load on minus off). Its switch fins fs track the weight, two a
* unit, so every element's switch RC is the same.
.subckt dqsdly_el y c h vss w=1 fs=2
.param cu=0.52e-15                               $ unit load: the LSB step against the 4/5-fin stages
.param cdf=0.011e-15                             $ drain capacitance of one off switch fin (ac, tt)
.param d={w*cu}
.param cbx={wload + fs*cdf}                      $ bottom plate: wire and switch drain
.param ca={(d + sqrt(d*d + 4*d*cbx))/2}          $ Ca^2/(Ca+cbx) = w*cu
Ca y m {ca*cscale}
Nc m c vss vss nmos_lvt l=20n nfin={fs}          $ code switch, fins in proportion to Ca
Cb y n {ca*cscale}
Nh n h vss vss nmos_lvt l=20n nfin={fs}          $ twin switch, gate = code AND half, equal to Nc
Cwm m vss {wload*cscale}
Cwn n vss {wload*cscale}
.ends dqsdly_el

* ---- the same element on a node that rests high: plate switched to vdd, so an off plate rests where
* ---- its node's first edge leaves it
.subckt dqsdly_elp y cb hb vdd vss w=1 fs=2
.param cu=0.52e-15
.param cdf=0.011e-15
.param d={w*cu}
.param cbx={wload + fs*cdf}
.param ca={(d + sqrt(d*d + 4*d*cbx))/2}
Ca y m {ca*cscale}
Nc m cb vdd vdd pmos_lvt l=20n nfin={fs}          $ code switch, on with cb low; fins as the NMOS element's
Cb y n {ca*cscale}
Nh n hb vdd vdd pmos_lvt l=20n nfin={fs}          $ twin switch, gate = NOT (code AND half), equal to Nc
Cwm m vss {wload*cscale}
Cwn n vss {wload*cscale}
.ends dqsdly_elp

* ---- code AND half for the twins (NAND + inverter, 1 fin: static lines)
.subckt dqsdly_and a b y yb vdd vss
Nn1 yb a x vss nmos_lvt l=20n nfin=1
Nn2 x b vss vss nmos_lvt l=20n nfin=1
Np1 yb a vdd vdd pmos_lvt l=20n nfin=1
Np2 yb b vdd vdd pmos_lvt l=20n nfin=1
Nn3 y yb vss vss nmos_lvt l=20n nfin=1
Np3 y yb vdd vdd pmos_lvt l=20n nfin=1
Cw1 x vss {wload*cscale}
Cw2 yb vss {wload*cscale}
Cw3 y vss {wload*cscale}
.ends dqsdly_and

* ---- one line stage: inverter and its code6 and code7 elements
.subckt dqsdly_st a y c6 c7 h6 h7 vdd vss
Nn y a vss vss nmos_lvt l=20n nfin=4             $ 4 fins: the stage that cu's step is set against
Np y a vdd vdd pmos_lvt l=20n nfin=5             $ 5 fins: PMOS is ~17 % weaker a fin; rise ~ fall
Cw y vss {wload*cscale}
X6 y c6 h6 vss dqsdly_el w=1.935 fs=4          $ code6: 32 x 2 cu, trimmed -3.3 % (line delay is convex in load; tt)
X7 y c7 h7 vss dqsdly_el w=3.855 fs=8          $ code7: 32 x 4 cu, trimmed -3.6 % for one LSB from 127 to 128
.ends dqsdly_st

* ---- the same stage with its output resting high (odd stages): elements switched to vdd
.subckt dqsdly_stp a y c6 c7 h6 h7 vdd vss
Nn y a vss vss nmos_lvt l=20n nfin=4             $ 4/5 fins, as dqsdly_st: both stages of a pair equal
Np y a vdd vdd pmos_lvt l=20n nfin=5
Cw y vss {wload*cscale}
X6 y c6 h6 vdd vss dqsdly_elp w=1.935 fs=4
X7 y c7 h7 vdd vss dqsdly_elp w=3.855 fs=8
.ends dqsdly_stp

* ---- static two-input NAND (gate of out_r)
.subckt dqsdly_nand a b y vdd vss
Nn1 y a x vss nmos_lvt l=20n nfin=6              $ series pair 6 fins: pulls the 28-fin driver gate down in ~8 ps
Nn2 x b vss vss nmos_lvt l=20n nfin=6
Np1 y a vdd vdd pmos_lvt l=20n nfin=3            $ one PMOS alone lifts it (out low edge, not timed)
Np2 y b vdd vdd pmos_lvt l=20n nfin=3
Cw x vss {wload*cscale}
.ends dqsdly_nand

* ---- static two-input NOR (gate of out_f): the NAND's strengths with N and P swapped
.subckt dqsdly_nor a b y vdd vss
Nn1 y a vss vss nmos_lvt l=20n nfin=4            $ 4 fins: out_f rises with out_r (3, the NAND pair's match, is late)
Nn2 y b vss vss nmos_lvt l=20n nfin=3            $ holds out_f high while the gate is closed
Np1 x b vdd vdd pmos_lvt l=20n nfin=6            $ series pair 6 fins: as the NAND's single 3-fin PMOS
Np2 y a x vdd pmos_lvt l=20n nfin=6              $ the timed input next to the output
Cw x vss {wload*cscale}
.ends dqsdly_nor

* ---- GATE FLOP
* A negative-edge D flop (transmission-gate master-slave) whose master is cleared while d is low.
* The slave follows the master only while ck is low, so a d that falls while ck is low clears q at
* once, and one that falls while ck is high clears it at the next falling edge of ck.
.subckt dqsdly_dffn d ck q vdd vss
Nib ckb ck vss vss nmos_lvt l=20n nfin=1         $ local clock inverse; 1 fin keeps the load on ck small
Npib ckb ck vdd vdd pmos_lvt l=20n nfin=1
Nt1 d ck m1 vss nmos_lvt l=20n nfin=1            $ master transparent while ck is high
Npt1 d ckb m1 vdd pmos_lvt l=20n nfin=1
Nm1 m2 m1 mc vss nmos_lvt l=20n nfin=2          $ master NAND of m1 and d: d low holds m2 high
Nmc mc d vss vss nmos_lvt l=20n nfin=2           $ series pair 2 fins: the 1-fin inverter's pull-down
Npm1 m2 m1 vdd vdd pmos_lvt l=20n nfin=1
Npmc m2 d vdd vdd pmos_lvt l=20n nfin=1
Nm2 m3 m2 vss vss nmos_lvt l=20n nfin=1          $ master keeper
Npm2 m3 m2 vdd vdd pmos_lvt l=20n nfin=1
Nt2 m3 ckb m1 vss nmos_lvt l=20n nfin=1          $ keeper closes while ck is low
Npt2 m3 ck m1 vdd pmos_lvt l=20n nfin=1
Nt3 m2 ckb s1 vss nmos_lvt l=20n nfin=1          $ slave transparent while ck is low
Npt3 m2 ck s1 vdd pmos_lvt l=20n nfin=1
Ns1 q s1 vss vss nmos_lvt l=20n nfin=1           $ q = d sampled at the falling edge of ck
Nps1 q s1 vdd vdd pmos_lvt l=20n nfin=1
Ns2 s3 q vss vss nmos_lvt l=20n nfin=1           $ slave keeper
Nps2 s3 q vdd vdd pmos_lvt l=20n nfin=1
Nt4 s3 ck s1 vss nmos_lvt l=20n nfin=1
Npt4 s3 ckb s1 vdd pmos_lvt l=20n nfin=1
Cw1 ckb vss {wload*cscale}
Cw2 m1 vss {wload*cscale}
Cw3 m2 vss {wload*cscale}
Cw4 m3 vss {wload*cscale}
Cw5 s1 vss {wload*cscale}
Cw6 s3 vss {wload*cscale}
Cw7 q vss {wload*cscale}
Cw8 mc vss {wload*cscale}
.ends dqsdly_dffn

.subckt dqsdly in en half code0 code1 code2 code3 code4 code5 code6 code7 out_r out_f vdd vss

* ---- input inverter (9 fins of gate on dqsrx's out; its bench assumed 6)
Nbi n0 in vss vss nmos_lvt l=20n nfin=4          $ 4/5 fins, the line's ratio: equal n0 slopes keep out_f - out_r flat over codes
Npbi n0 in vdd vdd pmos_lvt l=20n nfin=5
Cw0 n0 vss {wload*cscale}

* ---- twin gates: hcK = codeK AND half
Xh0 code0 half hc0 hb0 vdd vss dqsdly_and
Xh1 code1 half hc1 hb1 vdd vss dqsdly_and
Xh2 code2 half hc2 hb2 vdd vss dqsdly_and
Xh3 code3 half hc3 hb3 vdd vss dqsdly_and
Xh4 code4 half hc4 hb4 vdd vss dqsdly_and
Xh5 code5 half hc5 hb5 vdd vss dqsdly_and
Xh6 code6 half hc6 hb6 vdd vss dqsdly_and
Xh7 code7 half hc7 hb7 vdd vss dqsdly_and

* ---- code complements for the odd stages (1 fin: static lines)
Nci0 cb0 code0 vss vss nmos_lvt l=20n nfin=1
Npci0 cb0 code0 vdd vdd pmos_lvt l=20n nfin=1
Nci1 cb1 code1 vss vss nmos_lvt l=20n nfin=1
Npci1 cb1 code1 vdd vdd pmos_lvt l=20n nfin=1
Nci2 cb2 code2 vss vss nmos_lvt l=20n nfin=1
Npci2 cb2 code2 vdd vdd pmos_lvt l=20n nfin=1
Nci3 cb3 code3 vss vss nmos_lvt l=20n nfin=1
Npci3 cb3 code3 vdd vdd pmos_lvt l=20n nfin=1
Nci4 cb4 code4 vss vss nmos_lvt l=20n nfin=1
Npci4 cb4 code4 vdd vdd pmos_lvt l=20n nfin=1
Nci5 cb5 code5 vss vss nmos_lvt l=20n nfin=1
Npci5 cb5 code5 vdd vdd pmos_lvt l=20n nfin=1
Nci6 cb6 code6 vss vss nmos_lvt l=20n nfin=1
Npci6 cb6 code6 vdd vdd pmos_lvt l=20n nfin=1
Nci7 cb7 code7 vss vss nmos_lvt l=20n nfin=1
Npci7 cb7 code7 vdd vdd pmos_lvt l=20n nfin=1
Cwcb0 cb0 vss {wload*cscale}
Cwcb1 cb1 vss {wload*cscale}
Cwcb2 cb2 vss {wload*cscale}
Cwcb3 cb3 vss {wload*cscale}
Cwcb4 cb4 vss {wload*cscale}
Cwcb5 cb5 vss {wload*cscale}
Cwcb6 cb6 vss {wload*cscale}
Cwcb7 cb7 vss {wload*cscale}

* ---- the line: 32 stages in 16 pairs, so that a node settles within a 125 ps phase at ss. code6 and
* ---- code7 on every stage; code5 on pairs 8-15; code4 on pairs 4-7; low bits: code3 pairs 0-3, code2
* ---- 4-5, code1 6, code0 7 (cu/2). As cu/2 on all 32 stages, code4 moved out_f - out_r by 1.2 ps at
* ---- ss, so code4 and code5 sit on fewer stages at 2 cu.
Xs0 n0 n1 code6 code7 hc6 hc7 vdd vss dqsdly_st
Xs1 n1 n2 cb6 cb7 hb6 hb7 vdd vss dqsdly_stp
Xs2 n2 n3 code6 code7 hc6 hc7 vdd vss dqsdly_st
Xs3 n3 n4 cb6 cb7 hb6 hb7 vdd vss dqsdly_stp
Xs4 n4 n5 code6 code7 hc6 hc7 vdd vss dqsdly_st
Xs5 n5 n6 cb6 cb7 hb6 hb7 vdd vss dqsdly_stp
Xs6 n6 n7 code6 code7 hc6 hc7 vdd vss dqsdly_st
Xs7 n7 n8 cb6 cb7 hb6 hb7 vdd vss dqsdly_stp
Xs8 n8 n9 code6 code7 hc6 hc7 vdd vss dqsdly_st
Xs9 n9 n10 cb6 cb7 hb6 hb7 vdd vss dqsdly_stp
Xs10 n10 n11 code6 code7 hc6 hc7 vdd vss dqsdly_st
Xs11 n11 n12 cb6 cb7 hb6 hb7 vdd vss dqsdly_stp
Xs12 n12 n13 code6 code7 hc6 hc7 vdd vss dqsdly_st
Xs13 n13 n14 cb6 cb7 hb6 hb7 vdd vss dqsdly_stp
Xs14 n14 n15 code6 code7 hc6 hc7 vdd vss dqsdly_st
Xs15 n15 n16 cb6 cb7 hb6 hb7 vdd vss dqsdly_stp
Xs16 n16 n17 code6 code7 hc6 hc7 vdd vss dqsdly_st
Xs17 n17 n18 cb6 cb7 hb6 hb7 vdd vss dqsdly_stp
Xs18 n18 n19 code6 code7 hc6 hc7 vdd vss dqsdly_st
Xs19 n19 n20 cb6 cb7 hb6 hb7 vdd vss dqsdly_stp
Xs20 n20 n21 code6 code7 hc6 hc7 vdd vss dqsdly_st
Xs21 n21 n22 cb6 cb7 hb6 hb7 vdd vss dqsdly_stp
Xs22 n22 n23 code6 code7 hc6 hc7 vdd vss dqsdly_st
Xs23 n23 n24 cb6 cb7 hb6 hb7 vdd vss dqsdly_stp
Xs24 n24 n25 code6 code7 hc6 hc7 vdd vss dqsdly_st
Xs25 n25 n26 cb6 cb7 hb6 hb7 vdd vss dqsdly_stp
Xs26 n26 n27 code6 code7 hc6 hc7 vdd vss dqsdly_st
Xs27 n27 n28 cb6 cb7 hb6 hb7 vdd vss dqsdly_stp
Xs28 n28 n29 code6 code7 hc6 hc7 vdd vss dqsdly_st
Xs29 n29 n30 cb6 cb7 hb6 hb7 vdd vss dqsdly_stp
Xs30 n30 n31 code6 code7 hc6 hc7 vdd vss dqsdly_st
Xs31 n31 n32 cb6 cb7 hb6 hb7 vdd vss dqsdly_stp

Xe5_16 n17 code5 hc5 vss dqsdly_el w=1.945 fs=4   $ code5: 16 x 2 cu, trimmed -2.8 %
Xe5_17 n18 cb5 hb5 vdd vss dqsdly_elp w=1.945 fs=4
Xe5_18 n19 code5 hc5 vss dqsdly_el w=1.945 fs=4
Xe5_19 n20 cb5 hb5 vdd vss dqsdly_elp w=1.945 fs=4
Xe5_20 n21 code5 hc5 vss dqsdly_el w=1.945 fs=4
Xe5_21 n22 cb5 hb5 vdd vss dqsdly_elp w=1.945 fs=4
Xe5_22 n23 code5 hc5 vss dqsdly_el w=1.945 fs=4
Xe5_23 n24 cb5 hb5 vdd vss dqsdly_elp w=1.945 fs=4
Xe5_24 n25 code5 hc5 vss dqsdly_el w=1.945 fs=4
Xe5_25 n26 cb5 hb5 vdd vss dqsdly_elp w=1.945 fs=4
Xe5_26 n27 code5 hc5 vss dqsdly_el w=1.945 fs=4
Xe5_27 n28 cb5 hb5 vdd vss dqsdly_elp w=1.945 fs=4
Xe5_28 n29 code5 hc5 vss dqsdly_el w=1.945 fs=4
Xe5_29 n30 cb5 hb5 vdd vss dqsdly_elp w=1.945 fs=4
Xe5_30 n31 code5 hc5 vss dqsdly_el w=1.945 fs=4
Xe5_31 n32 cb5 hb5 vdd vss dqsdly_elp w=1.945 fs=4
Xe4_8 n9 code4 hc4 vss dqsdly_el w=2 fs=4       $ code4: 8 x 2 cu
Xe4_9 n10 cb4 hb4 vdd vss dqsdly_elp w=2 fs=4
Xe4_10 n11 code4 hc4 vss dqsdly_el w=2 fs=4
Xe4_11 n12 cb4 hb4 vdd vss dqsdly_elp w=2 fs=4
Xe4_12 n13 code4 hc4 vss dqsdly_el w=2 fs=4
Xe4_13 n14 cb4 hb4 vdd vss dqsdly_elp w=2 fs=4
Xe4_14 n15 code4 hc4 vss dqsdly_el w=2 fs=4
Xe4_15 n16 cb4 hb4 vdd vss dqsdly_elp w=2 fs=4
Xl0 n1 code3 hc3 vss dqsdly_el w=1 fs=2         $ low bits: 1 cu (code1..3)
Xl1 n2 cb3 hb3 vdd vss dqsdly_elp w=1 fs=2
Xl2 n3 code3 hc3 vss dqsdly_el w=1 fs=2
Xl3 n4 cb3 hb3 vdd vss dqsdly_elp w=1 fs=2
Xl4 n5 code3 hc3 vss dqsdly_el w=1 fs=2
Xl5 n6 cb3 hb3 vdd vss dqsdly_elp w=1 fs=2
Xl6 n7 code3 hc3 vss dqsdly_el w=1 fs=2
Xl7 n8 cb3 hb3 vdd vss dqsdly_elp w=1 fs=2
Xl8 n9 code2 hc2 vss dqsdly_el w=1 fs=2
Xl9 n10 cb2 hb2 vdd vss dqsdly_elp w=1 fs=2
Xl10 n11 code2 hc2 vss dqsdly_el w=1 fs=2
Xl11 n12 cb2 hb2 vdd vss dqsdly_elp w=1 fs=2
Xl12 n13 code1 hc1 vss dqsdly_el w=1 fs=2
Xl13 n14 cb1 hb1 vdd vss dqsdly_elp w=1 fs=2
Xl14 n15 code0 hc0 vss dqsdly_el w=0.585 fs=1   $ code0: cu/2, trimmed +17 %
Xl15 n16 cb0 hb0 vdd vss dqsdly_elp w=0.585 fs=1

* ---- n32 (slow at long codes) is taken by one inverter of the line's own N/P ratio: its threshold
* ---- pairs with stage 31's, so the ramp of n32 adds the same time to rising and falling edges
Nrx b1 n32 vss vss nmos_lvt l=20n nfin=4         $ 4/5 fins: the line's switching threshold (see above)
Nprx b1 n32 vdd vdd pmos_lvt l=20n nfin=5
Cwb1 b1 vss {wload*cscale}
* ---- phase splitter: b1 is in, delayed. f: pass gate + inverter; r: two inverters
Ntg b1 vdd t1 vss nmos_lvt l=20n nfin=2          $ always-on pass gate stands in for one inverter delay
Nptg b1 vss t1 vdd pmos_lvt l=20n nfin=2
Nf1 xf t1 vss vss nmos_lvt l=20n nfin=3          $ xf = in inverted, delayed
Npf1 xf t1 vdd vdd pmos_lvt l=20n nfin=3
Nr0 f1 b1 vss vss nmos_lvt l=20n nfin=2          $ r path first inverter, same input load as the pass gate
Npr0 f1 b1 vdd vdd pmos_lvt l=20n nfin=2
Nr1 xr f1 vss vss nmos_lvt l=20n nfin=3          $ xr = in, delayed
Npr1 xr f1 vdd vdd pmos_lvt l=20n nfin=3
Nx1 xf xr vss vss nmos_lvt l=20n nfin=1          $ weak cross-coupled pair aligns the crossings of xr and xf
Npx1 xf xr vdd vdd pmos_lvt l=20n nfin=1
Nx2 xr xf vss vss nmos_lvt l=20n nfin=1
Npx2 xr xf vdd vdd pmos_lvt l=20n nfin=1
Cwt1 t1 vss {wload*cscale}
Cwf1 f1 vss {wload*cscale}
Cwxr xr vss {wload*cscale}
Cwxf xf vss {wload*cscale}

* ---- GLITCH-FREE GATES
* One flop takes en on the falling edge of xr, and en = 0 clears it while xr is low, so both gates
* change only while the strobe is low. A run that ends with en falling in the quiet stretch leaves
* the gate closed, and the next run opens it on its first falling edge, as every run does. out_r
* idles low and out_f idles high, and the first edge through either gate is out_r rising with
* out_f falling, from the same strobe edge.
Xq en xr qr vdd vss dqsdly_dffn
Nqi qfb qr vss vss nmos_lvt l=20n nfin=1          $ qfb = not qr, for the NOR
Npqi qfb qr vdd vdd pmos_lvt l=20n nfin=1
Ndn vss xf vss vss nmos_lvt l=20n nfin=1           $ dummy gate load on xf, 1 + 1 fins: trims out_f - out_r
Ndp vdd xf vdd vdd pmos_lvt l=20n nfin=1           $ P half; a tied-off pair, not an inverter, so no node floats in a quiet line
Xgr xr qr gr vdd vss dqsdly_nand
Xgf xf qfb gf vdd vss dqsdly_nor
Nor out_r gr vss vss nmos_lvt l=20n nfin=12      $ 12 fins: out low edge (slicer precharge) under the budget
Npor out_r gr vdd vdd pmos_lvt l=20n nfin=16     $ 16 fins: 15 fF (8 slicer clocks + capture clock) 20-80 % < 25 ps
Nof out_f gf vss vss nmos_lvt l=20n nfin=12
Npof out_f gf vdd vdd pmos_lvt l=20n nfin=16
Cwgr gr vss {wload*cscale}
Cwgf gf vss {wload*cscale}
Cwq qr vss {wload*cscale}
Cwqb qfb vss {wload*cscale}
Cwor out_r vss {wload*cscale}
Cwof out_f vss {wload*cscale}
.ends dqsdly
