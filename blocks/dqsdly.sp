* dqsdly: switched-load strobe delay, 8 bits
* ---- load element: weight w units of cu (w*cu on minus off, measured as a capacitance); fs
* ---- switch fins track the weight (2 a unit), so every element's switch RC is the same (~1.5 ps)
.subckt dqsdly_el y c h vss w=1 fs=2
.param cu=0.52e-15                               $ unit: 1.7 ps a step at tt with 4/5-fin stages (simulated)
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

* ---- code AND half for the twins (NAND + inverter, 1 fin: static lines)
.subckt dqsdly_and a b y vdd vss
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

* ---- one line stage: inverter and its elements (one low-bit element, one each of code4..7)
.subckt dqsdly_st a y clo c4 c5 c6 c7 hlo h4 h5 h6 h7 vdd vss wlo=1 flo=2
Nn y a vss vss nmos_lvt l=20n nfin=4             $ 4 fins: sets cu (0.67 fF) for a 1.7 ps step
Np y a vdd vdd pmos_lvt l=20n nfin=5             $ 5 fins: PMOS is ~17 % weaker a fin; rise ~ fall
Cw y vss {wload*cscale}
Xlo y clo hlo vss dqsdly_el w={wlo} fs={flo}   $ low bit: 1 cu (code1..3) or cu/2 (code0, trimmed +17 %: end of line)
X4 y c4 h4 vss dqsdly_el w=1 fs=2              $ code4: 16 x 1 cu
X5 y c5 h5 vss dqsdly_el w=1.945 fs=4          $ code5: 16 x 2 cu, trimmed -2.8 % (line delay is convex in load; tt)
X6 y c6 h6 vss dqsdly_el w=3.87 fs=8           $ code6: 16 x 4 cu, trimmed -3.3 % (as code5)
X7 y c7 h7 vss dqsdly_el w=7.78 fs=16          $ code7: 16 x 8 cu, trimmed -2.8 %: step 127 -> 128 near one LSB at tt
.ends dqsdly_st

* ---- static two-input NAND (gate of each output)
.subckt dqsdly_nand a b y vdd vss
Nn1 y a x vss nmos_lvt l=20n nfin=6              $ series pair 6 fins: pulls the 28-fin driver gate down in ~8 ps
Nn2 x b vss vss nmos_lvt l=20n nfin=6
Np1 y a vdd vdd pmos_lvt l=20n nfin=3            $ one PMOS alone lifts it (out low edge, not timed)
Np2 y b vdd vdd pmos_lvt l=20n nfin=3
Cw x vss {wload*cscale}
.ends dqsdly_nand

* ---- negative-edge D flop (transmission-gate master-slave): takes en when its output's phase falls
.subckt dqsdly_dffn d ck q vdd vss
Nib ckb ck vss vss nmos_lvt l=20n nfin=1         $ local clock inverse; 1 fin keeps the load on ck small
Npib ckb ck vdd vdd pmos_lvt l=20n nfin=1
Nt1 d ck m1 vss nmos_lvt l=20n nfin=1            $ master transparent while ck is high
Npt1 d ckb m1 vdd pmos_lvt l=20n nfin=1
Nm1 m2 m1 vss vss nmos_lvt l=20n nfin=1
Npm1 m2 m1 vdd vdd pmos_lvt l=20n nfin=1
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
.ends dqsdly_dffn

.subckt dqsdly in en half code0 code1 code2 code3 code4 code5 code6 code7 out_r out_f vdd vss

* ---- input inverter (9 fins of gate on dqsrx's out; its bench assumed 6)
Nbi n0 in vss vss nmos_lvt l=20n nfin=4          $ 4/5 fins, the line's ratio: equal n0 slopes keep out_f - out_r flat over codes
Npbi n0 in vdd vdd pmos_lvt l=20n nfin=5
Cw0 n0 vss {wload*cscale}

* ---- twin gates: hcK = codeK AND half
Xh0 code0 half hc0 vdd vss dqsdly_and
Xh1 code1 half hc1 vdd vss dqsdly_and
Xh2 code2 half hc2 vdd vss dqsdly_and
Xh3 code3 half hc3 vdd vss dqsdly_and
Xh4 code4 half hc4 vdd vss dqsdly_and
Xh5 code5 half hc5 vdd vss dqsdly_and
Xh6 code6 half hc6 vdd vss dqsdly_and
Xh7 code7 half hc7 vdd vss dqsdly_and

* ---- the line: 16 stages in 8 pairs; low bits: code3 pairs 0-3, code2 4-5, code1 6, code0 7 (cu/2)
Xs0  n0 n1 code3 code4 code5 code6 code7 hc3 hc4 hc5 hc6 hc7 vdd vss dqsdly_st wlo=1
Xs1  n1 n2 code3 code4 code5 code6 code7 hc3 hc4 hc5 hc6 hc7 vdd vss dqsdly_st wlo=1
Xs2  n2 n3 code3 code4 code5 code6 code7 hc3 hc4 hc5 hc6 hc7 vdd vss dqsdly_st wlo=1
Xs3  n3 n4 code3 code4 code5 code6 code7 hc3 hc4 hc5 hc6 hc7 vdd vss dqsdly_st wlo=1
Xs4  n4 n5 code3 code4 code5 code6 code7 hc3 hc4 hc5 hc6 hc7 vdd vss dqsdly_st wlo=1
Xs5  n5 n6 code3 code4 code5 code6 code7 hc3 hc4 hc5 hc6 hc7 vdd vss dqsdly_st wlo=1
Xs6  n6 n7 code3 code4 code5 code6 code7 hc3 hc4 hc5 hc6 hc7 vdd vss dqsdly_st wlo=1
Xs7  n7 n8 code3 code4 code5 code6 code7 hc3 hc4 hc5 hc6 hc7 vdd vss dqsdly_st wlo=1
Xs8  n8 n9 code2 code4 code5 code6 code7 hc2 hc4 hc5 hc6 hc7 vdd vss dqsdly_st wlo=1
Xs9  n9 n10 code2 code4 code5 code6 code7 hc2 hc4 hc5 hc6 hc7 vdd vss dqsdly_st wlo=1
Xs10 n10 n11 code2 code4 code5 code6 code7 hc2 hc4 hc5 hc6 hc7 vdd vss dqsdly_st wlo=1
Xs11 n11 n12 code2 code4 code5 code6 code7 hc2 hc4 hc5 hc6 hc7 vdd vss dqsdly_st wlo=1
Xs12 n12 n13 code1 code4 code5 code6 code7 hc1 hc4 hc5 hc6 hc7 vdd vss dqsdly_st wlo=1
Xs13 n13 n14 code1 code4 code5 code6 code7 hc1 hc4 hc5 hc6 hc7 vdd vss dqsdly_st wlo=1
Xs14 n14 n15 code0 code4 code5 code6 code7 hc0 hc4 hc5 hc6 hc7 vdd vss dqsdly_st wlo=0.585 flo=1
Xs15 n15 n16 code0 code4 code5 code6 code7 hc0 hc4 hc5 hc6 hc7 vdd vss dqsdly_st wlo=0.585 flo=1

* ---- n16 (slow at long codes) is taken by one inverter of the line's own N/P ratio: its threshold
* ---- pairs with stage 15's, so the ramp of n16 adds the same time to rising and falling edges
Nrx b1 n16 vss vss nmos_lvt l=20n nfin=4         $ 4/5 fins: the line's switching threshold (see above)
Nprx b1 n16 vdd vdd pmos_lvt l=20n nfin=5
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

* ---- glitch-free gates: en is taken by a flop on the falling edge of each phase, so the NAND's
* ---- other input only changes while that phase is low
Xqr en xr qr vdd vss dqsdly_dffn
Xqf en xf qf vdd vss dqsdly_dffn
Xgr xr qr gr vdd vss dqsdly_nand
Xgf xf qf gf vdd vss dqsdly_nand
Nor out_r gr vss vss nmos_lvt l=20n nfin=12      $ 12 fins: out low edge (slicer precharge) under the budget
Npor out_r gr vdd vdd pmos_lvt l=20n nfin=16     $ 16 fins: 15 fF (8 slicer clocks + capture clock) 20-80 % < 25 ps
Nof out_f gf vss vss nmos_lvt l=20n nfin=12
Npof out_f gf vdd vdd pmos_lvt l=20n nfin=16
Cwgr gr vss {wload*cscale}
Cwgf gf vss {wload*cscale}
Cwor out_r vss {wload*cscale}
Cwof out_f vss {wload*cscale}
.ends dqsdly
