* pvtdet_n: NMOS PVT detector, delay line weak in NMOS sampled at two taps
* ---- DELAY STAGE
.subckt pvtdet_n_stage a y vdd vss
Nw1 m1 a vss vss nmos_lvt l=20n nfin=1          $ weak pull-down: three 1-fin NMOS in series set the launch edge
Nw2 m2 a m1 vss nmos_lvt l=20n nfin=1
Nw3 x a m2 vss nmos_lvt l=20n nfin=1
Nr1 x a vdd vdd pmos_lvt l=20n nfin=2           $ reset pull-up, 2 fins: the reset runs 2 times the launch (1 fin only 1.47)
Nip y x vdd vdd pmos_lvt l=20n nfin=1           $ restoring inverter, minimum: a larger one narrows the corner spread
Nin y x vss vss nmos_lvt l=20n nfin=1
Cw1 m1 vss {wload*cscale}
Cw2 m2 vss {wload*cscale}
Cw3 x vss {wload*cscale}
Cw4 y vss {wload*cscale}
.ends pvtdet_n_stage

* ---- SAMPLING FLOP
* Captures d on the falling edge of ck and holds it for a whole clock period.
.subckt pvtdet_n_flop d ck ckb q s vdd vss
Nmtn d ck m vss nmos_lvt l=20n nfin=1           $ master TG, minimum: d is a 1-fin tap buffer
Nmtp d ckb m vdd pmos_lvt l=20n nfin=1
Nmip mb m vdd vdd pmos_lvt l=20n nfin=1
Nmin mb m vss vss nmos_lvt l=20n nfin=1
Nmk1 ka mb vdd vdd pmos_lvt l=20n nfin=1         $ master keeper, on while ck is low
Nmk2 m ck ka vdd pmos_lvt l=20n nfin=1
Nmk3 m ckb kb vss nmos_lvt l=20n nfin=1
Nmk4 kb mb vss vss nmos_lvt l=20n nfin=1
Nstp mb ck s vdd pmos_lvt l=20n nfin=1          $ slave TG, open while ck is low
Nstn mb ckb s vss nmos_lvt l=20n nfin=1
Nsip q s vdd vdd pmos_lvt l=20n nfin=1
Nsin q s vss vss nmos_lvt l=20n nfin=1
Nsk1 kc q vdd vdd pmos_lvt l=20n nfin=1          $ slave keeper, on while ck is high
Nsk2 s ckb kc vdd pmos_lvt l=20n nfin=1
Nsk3 s ck kd vss nmos_lvt l=20n nfin=1
Nsk4 kd q vss vss nmos_lvt l=20n nfin=1
Cw1 m vss {wload*cscale}
Cw2 mb vss {wload*cscale}
Cw3 ka vss {wload*cscale}
Cw4 kb vss {wload*cscale}
Cw5 s vss {wload*cscale}
Cw6 q vss {wload*cscale}
Cw7 kc vss {wload*cscale}
Cw8 kd vss {wload*cscale}
.ends pvtdet_n_flop

.subckt pvtdet_n clk en ncode1 ncode0 vdd vss

* ---- CLOCK GATE
Ngp1 clkb clk vdd vdd pmos_lvt l=20n nfin=2      $ NAND2: 2 fins drive the first stage and the clock inverter
Ngp2 clkb en vdd vdd pmos_lvt l=20n nfin=2
Ngn1 clkb clk gs vss nmos_lvt l=20n nfin=2       $ clk next to the output, en static at the rail
Ngn2 gs en vss vss nmos_lvt l=20n nfin=2
Nckp ck clkb vdd vdd pmos_lvt l=20n nfin=2       $ flop clock: 8 gates and the ckb inverter
Nckn ck clkb vss vss nmos_lvt l=20n nfin=2
Ncbp ckb ck vdd vdd pmos_lvt l=20n nfin=2
Ncbn ckb ck vss vss nmos_lvt l=20n nfin=2
Nebp enb en vdd vdd pmos_lvt l=20n nfin=1        $ static
Nebn enb en vss vss nmos_lvt l=20n nfin=1
Nlp lin clkb vdd vdd pmos_lvt l=20n nfin=2       $ line input rises on the launch, as the weak NMOS need
Nln lin clkb vss vss nmos_lvt l=20n nfin=2

* ---- DELAY LINE
* Each tap sits midway, in margin, between the two corners that bound it: tt and ss for the short
* tap, tt and ff for the long one. The stage after the long tap is its load.
* A launch's level stays on a tap at the next sample only if its reset takes more than a period to
* get there and the launch less than one and a half. The reset wave runs at least 1.5 times as fast
* as the launch, so that never happens, and a line slower than the slow boundary reads 00.
Xs1 lin y1 vdd vss pvtdet_n_stage
Xs2 y1 y2 vdd vss pvtdet_n_stage
Xs3 y2 y3 vdd vss pvtdet_n_stage
Xs4 y3 y4 vdd vss pvtdet_n_stage
Xs5 y4 y5 vdd vss pvtdet_n_stage
Xs6 y5 y6 vdd vss pvtdet_n_stage
Xs7 y6 y7 vdd vss pvtdet_n_stage
Xs8 y7 y8 vdd vss pvtdet_n_stage
Xs9 y8 y9 vdd vss pvtdet_n_stage
Xs10 y9 y10 vdd vss pvtdet_n_stage
Xs11 y10 y11 vdd vss pvtdet_n_stage
Xs12 y11 y12 vdd vss pvtdet_n_stage
Xs13 y12 y13 vdd vss pvtdet_n_stage
Xs14 y13 y14 vdd vss pvtdet_n_stage
Xs15 y14 y15 vdd vss pvtdet_n_stage
Xs16 y15 y16 vdd vss pvtdet_n_stage
Xs17 y16 y17 vdd vss pvtdet_n_stage
Xs18 y17 y18 vdd vss pvtdet_n_stage
Xs19 y18 y19 vdd vss pvtdet_n_stage
Xs20 y19 y20 vdd vss pvtdet_n_stage
Xs21 y20 y21 vdd vss pvtdet_n_stage
Xs22 y21 y22 vdd vss pvtdet_n_stage
Xs23 y22 y23 vdd vss pvtdet_n_stage
Xs24 y23 y24 vdd vss pvtdet_n_stage
Xs25 y24 y25 vdd vss pvtdet_n_stage
Xs26 y25 y26 vdd vss pvtdet_n_stage
Xs27 y26 y27 vdd vss pvtdet_n_stage
Xs28 y27 y28 vdd vss pvtdet_n_stage
Xs29 y28 y29 vdd vss pvtdet_n_stage
Xs30 y29 y30 vdd vss pvtdet_n_stage
Xs31 y30 y31 vdd vss pvtdet_n_stage
Xs32 y31 y32 vdd vss pvtdet_n_stage
Xs33 y32 y33 vdd vss pvtdet_n_stage
Xs34 y33 y34 vdd vss pvtdet_n_stage
Xs35 y34 y35 vdd vss pvtdet_n_stage
Xs36 y35 y36 vdd vss pvtdet_n_stage
Xs37 y36 y37 vdd vss pvtdet_n_stage
Xs38 y37 y38 vdd vss pvtdet_n_stage
Xs39 y38 y39 vdd vss pvtdet_n_stage
Xs40 y39 y40 vdd vss pvtdet_n_stage
Xs41 y40 y41 vdd vss pvtdet_n_stage
Xs42 y41 y42 vdd vss pvtdet_n_stage
Xs43 y42 y43 vdd vss pvtdet_n_stage
Xs44 y43 y44 vdd vss pvtdet_n_stage
Xs45 y44 y45 vdd vss pvtdet_n_stage   $ short tap
Xs46 y45 y46 vdd vss pvtdet_n_stage
Xs47 y46 y47 vdd vss pvtdet_n_stage
Xs48 y47 y48 vdd vss pvtdet_n_stage
Xs49 y48 y49 vdd vss pvtdet_n_stage
Xs50 y49 y50 vdd vss pvtdet_n_stage
Xs51 y50 y51 vdd vss pvtdet_n_stage
Xs52 y51 y52 vdd vss pvtdet_n_stage
Xs53 y52 y53 vdd vss pvtdet_n_stage
Xs54 y53 y54 vdd vss pvtdet_n_stage
Xs55 y54 y55 vdd vss pvtdet_n_stage
Xs56 y55 y56 vdd vss pvtdet_n_stage
Xs57 y56 y57 vdd vss pvtdet_n_stage
Xs58 y57 y58 vdd vss pvtdet_n_stage
Xs59 y58 y59 vdd vss pvtdet_n_stage
Xs60 y59 y60 vdd vss pvtdet_n_stage
Xs61 y60 y61 vdd vss pvtdet_n_stage
Xs62 y61 y62 vdd vss pvtdet_n_stage   $ long tap
Xs63 y62 y63 vdd vss pvtdet_n_stage

* ---- TAPS AND FLOPS
Nt0p d0 y45 vdd vdd pmos_lvt l=20n nfin=1        $ tap buffers, minimum: they load their node by 2 fins only
Nt0n d0 y45 vss vss nmos_lvt l=20n nfin=1
Nt1p d1 y62 vdd vdd pmos_lvt l=20n nfin=1
Nt1n d1 y62 vss vss nmos_lvt l=20n nfin=1
Xf0 d0 ck ckb q0 s0 vdd vss pvtdet_n_flop
Xf1 d1 ck ckb q1 s1 vdd vss pvtdet_n_flop

* ---- OUTPUTS
* ncodeK = NOR(qK, enb): the arrived level, and low while en = 0
No0p1 o0a q0 vdd vdd pmos_lvt l=20n nfin=2    $ series pull-up, 2 fins: the synchroniser flop and a route
No0p2 ncode0 enb o0a vdd pmos_lvt l=20n nfin=2
No0n1 ncode0 q0 vss vss nmos_lvt l=20n nfin=1
No0n2 ncode0 enb vss vss nmos_lvt l=20n nfin=1
No1p1 o1a q1 vdd vdd pmos_lvt l=20n nfin=2
No1p2 ncode1 enb o1a vdd pmos_lvt l=20n nfin=2
No1n1 ncode1 q1 vss vss nmos_lvt l=20n nfin=1
No1n2 ncode1 enb vss vss nmos_lvt l=20n nfin=1

* ---- WIRE LOADS
Cw1 clkb vss {wload*cscale}
Cw2 gs vss {wload*cscale}
Cw3 ck vss {wload*cscale}
Cw4 ckb vss {wload*cscale}
Cw5 enb vss {wload*cscale}
Cw6 lin vss {wload*cscale}
Cw7 d0 vss {wload*cscale}
Cw8 d1 vss {wload*cscale}
Cw9 o0a vss {wload*cscale}
Cw10 o1a vss {wload*cscale}
Cw11 ncode0 vss {wload*cscale}
Cw12 ncode1 vss {wload*cscale}
.ends pvtdet_n
