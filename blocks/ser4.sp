* ser4: quarter-rate 4:1 serialiser
.subckt ser4 d0 d1 d2 d3 ck0 ck90 ck180 ck270 en dout vdd vss

*---- Clock input buffers: nbK = not(ckK & en), cK = not nbK (mux clock). Clock pin nearest the
*---- output in the NAND stack (it arrives last); the four phases are identical.
Nc0pa nb0 ck0 vdd vdd pmos_lvt l=20n nfin=2     $ NAND2 clock pull-up: 2 fins, bench clock sees 4 fins only
Nc0pb nb0 en vdd vdd pmos_lvt l=20n nfin=2      $ NAND2 enable pull-up, same as its pair
Nc0na nb0 ck0 c0s vss nmos_lvt l=20n nfin=2     $ NAND2 series pair, 2 fins: nbK (10 fins of load) at fan-out ~2.5
Nc0nb c0s en vss vss nmos_lvt l=20n nfin=2      $ NAND2 enable, bottom of the stack (static)
Nc0ip c0 nb0 vdd vdd pmos_lvt l=20n nfin=4      $ mux clock driver: 2 nand3 + 2 nor3 inputs (12 fins), fan-out 3
Nc0in c0 nb0 vss vss nmos_lvt l=20n nfin=4      $ mux clock driver, N as P
Nc9pa nb90 ck90 vdd vdd pmos_lvt l=20n nfin=2   $ as phase 0
Nc9pb nb90 en vdd vdd pmos_lvt l=20n nfin=2     $ as phase 0
Nc9na nb90 ck90 c9s vss nmos_lvt l=20n nfin=2   $ as phase 0
Nc9nb c9s en vss vss nmos_lvt l=20n nfin=2      $ as phase 0
Nc9ip c90 nb90 vdd vdd pmos_lvt l=20n nfin=4    $ as phase 0
Nc9in c90 nb90 vss vss nmos_lvt l=20n nfin=4    $ as phase 0
Nc18pa nb180 ck180 vdd vdd pmos_lvt l=20n nfin=2 $ as phase 0
Nc18pb nb180 en vdd vdd pmos_lvt l=20n nfin=2    $ as phase 0
Nc18na nb180 ck180 c18s vss nmos_lvt l=20n nfin=2 $ as phase 0
Nc18nb c18s en vss vss nmos_lvt l=20n nfin=2     $ as phase 0
Nc18ip c180 nb180 vdd vdd pmos_lvt l=20n nfin=4  $ as phase 0
Nc18in c180 nb180 vss vss nmos_lvt l=20n nfin=4  $ as phase 0
Nc27pa nb270 ck270 vdd vdd pmos_lvt l=20n nfin=2 $ as phase 0
Nc27pb nb270 en vdd vdd pmos_lvt l=20n nfin=2    $ as phase 0
Nc27na nb270 ck270 c27s vss nmos_lvt l=20n nfin=2 $ as phase 0
Nc27nb c27s en vss vss nmos_lvt l=20n nfin=2     $ as phase 0
Nc27ip c270 nb270 vdd vdd pmos_lvt l=20n nfin=4  $ as phase 0
Nc27in c270 nb270 vss vss nmos_lvt l=20n nfin=4  $ as phase 0

*---- Logic clock branches (one 1-fin input pair on each nbK, matched load)
* flop clock g = nb270 & en (= not ck270 & en): master open while g = 1; idle g = 0, masters shut
Ngkpa gk nb270 vdd vdd pmos_lvt l=20n nfin=1    $ NAND2(nb270, en): minimum, 1-fin input pair on nb270
Ngkpb gk en vdd vdd pmos_lvt l=20n nfin=1       $ minimum
Ngkna gk nb270 gks vss nmos_lvt l=20n nfin=1    $ minimum
Ngknb gks en vss vss nmos_lvt l=20n nfin=1      $ minimum
Ngp g gk vdd vdd pmos_lvt l=20n nfin=2          $ g drives 8 TG/feedback gates (4 flops): 2 fins
Ngn g gk vss vss nmos_lvt l=20n nfin=2          $ as its pair
Ngbp gb g vdd vdd pmos_lvt l=20n nfin=2         $ gb, complement for the TGs: 8 gates, 2 fins
Ngbn gb g vss vss nmos_lvt l=20n nfin=2         $ as its pair
* latch clock t = ck0 & ck90 & en = nor(nb0, nb90): open 625..750 ps after the launching ck0 rise
Ntpa tps nb0 vdd vdd pmos_lvt l=20n nfin=1      $ NOR2 pull-up, 1-fin input pair on nb0 (matched load)
Ntpb t nb90 tps vdd pmos_lvt l=20n nfin=1       $ 1-fin input pair on nb90; t's slow rise only delays the latch
Ntna t nb0 vss vss nmos_lvt l=20n nfin=1        $ minimum
Ntnb t nb90 vss vss nmos_lvt l=20n nfin=1       $ minimum
Ntbp tb t vdd vdd pmos_lvt l=20n nfin=1         $ tb for the latch TGs: 4 gates, minimum
Ntbn tb t vss vss nmos_lvt l=20n nfin=1         $ minimum
* dummy inverter on nb180 (output unused): the same 1-fin input pair as the others carry
Nd18p spare nb180 vdd vdd pmos_lvt l=20n nfin=1 $ dummy: matches nb180's load to nb0/nb90/nb270
Nd18n spare nb180 vss vss nmos_lvt l=20n nfin=1 $ dummy, as its pair (a tied-off MOS cap was singular)

*---- Retiming flops, bit K: dK -> TG (g) -> mK -> inv -> mbK -> TG (not g) -> sK -> inv -> qK
*---- Static (clocked feedback) so the state holds with the clocks stopped; all minimum size.
*---- bit 0
Nf0mp d0 gb m0 vdd pmos_lvt l=20n nfin=1        $ master TG: minimum, the setup is 75 ps
Nf0mn d0 g m0 vss nmos_lvt l=20n nfin=1         $ master TG
Nf0ip mb0 m0 vdd vdd pmos_lvt l=20n nfin=1      $ master inverter
Nf0in mb0 m0 vss vss nmos_lvt l=20n nfin=1      $ master inverter
Nf0kp1 f0a mb0 vdd vdd pmos_lvt l=20n nfin=1    $ master keeper (on while g = 0)
Nf0kp2 m0 g f0a vdd pmos_lvt l=20n nfin=1       $ master keeper clock
Nf0kn2 m0 gb f0b vss nmos_lvt l=20n nfin=1      $ master keeper clock
Nf0kn1 f0b mb0 vss vss nmos_lvt l=20n nfin=1    $ master keeper
Nf0sp mb0 g s0 vdd pmos_lvt l=20n nfin=1        $ slave TG (on while g = 0)
Nf0sn mb0 gb s0 vss nmos_lvt l=20n nfin=1       $ slave TG
Nf0op q0 s0 vdd vdd pmos_lvt l=20n nfin=1       $ slave inverter; drives slot 0 data gates (4 fins)
Nf0on q0 s0 vss vss nmos_lvt l=20n nfin=1       $ slave inverter
Nf0lp1 f0c q0 vdd vdd pmos_lvt l=20n nfin=1     $ slave keeper (on while g = 1)
Nf0lp2 s0 gb f0c vdd pmos_lvt l=20n nfin=1      $ slave keeper clock
Nf0ln2 s0 g f0d vss nmos_lvt l=20n nfin=1       $ slave keeper clock
Nf0ln1 f0d q0 vss vss nmos_lvt l=20n nfin=1     $ slave keeper
*---- bit 1 (as bit 0)
Nf1mp d1 gb m1 vdd pmos_lvt l=20n nfin=1        $ as bit 0
Nf1mn d1 g m1 vss nmos_lvt l=20n nfin=1         $ as bit 0
Nf1ip mb1 m1 vdd vdd pmos_lvt l=20n nfin=1      $ as bit 0
Nf1in mb1 m1 vss vss nmos_lvt l=20n nfin=1      $ as bit 0
Nf1kp1 f1a mb1 vdd vdd pmos_lvt l=20n nfin=1    $ as bit 0
Nf1kp2 m1 g f1a vdd pmos_lvt l=20n nfin=1       $ as bit 0
Nf1kn2 m1 gb f1b vss nmos_lvt l=20n nfin=1      $ as bit 0
Nf1kn1 f1b mb1 vss vss nmos_lvt l=20n nfin=1    $ as bit 0
Nf1sp mb1 g s1 vdd pmos_lvt l=20n nfin=1        $ as bit 0
Nf1sn mb1 gb s1 vss nmos_lvt l=20n nfin=1       $ as bit 0
Nf1op q1 s1 vdd vdd pmos_lvt l=20n nfin=1       $ as bit 0
Nf1on q1 s1 vss vss nmos_lvt l=20n nfin=1       $ as bit 0
Nf1lp1 f1c q1 vdd vdd pmos_lvt l=20n nfin=1     $ as bit 0
Nf1lp2 s1 gb f1c vdd pmos_lvt l=20n nfin=1      $ as bit 0
Nf1ln2 s1 g f1d vss nmos_lvt l=20n nfin=1       $ as bit 0
Nf1ln1 f1d q1 vss vss nmos_lvt l=20n nfin=1     $ as bit 0
*---- bit 2 (as bit 0)
Nf2mp d2 gb m2 vdd pmos_lvt l=20n nfin=1        $ as bit 0
Nf2mn d2 g m2 vss nmos_lvt l=20n nfin=1         $ as bit 0
Nf2ip mb2 m2 vdd vdd pmos_lvt l=20n nfin=1      $ as bit 0
Nf2in mb2 m2 vss vss nmos_lvt l=20n nfin=1      $ as bit 0
Nf2kp1 f2a mb2 vdd vdd pmos_lvt l=20n nfin=1    $ as bit 0
Nf2kp2 m2 g f2a vdd pmos_lvt l=20n nfin=1       $ as bit 0
Nf2kn2 m2 gb f2b vss nmos_lvt l=20n nfin=1      $ as bit 0
Nf2kn1 f2b mb2 vss vss nmos_lvt l=20n nfin=1    $ as bit 0
Nf2sp mb2 g s2 vdd pmos_lvt l=20n nfin=1        $ as bit 0
Nf2sn mb2 gb s2 vss nmos_lvt l=20n nfin=1       $ as bit 0
Nf2op q2 s2 vdd vdd pmos_lvt l=20n nfin=1       $ as bit 0; drives the latch TG
Nf2on q2 s2 vss vss nmos_lvt l=20n nfin=1       $ as bit 0
Nf2lp1 f2c q2 vdd vdd pmos_lvt l=20n nfin=1     $ as bit 0
Nf2lp2 s2 gb f2c vdd pmos_lvt l=20n nfin=1      $ as bit 0
Nf2ln2 s2 g f2d vss nmos_lvt l=20n nfin=1       $ as bit 0
Nf2ln1 f2d q2 vss vss nmos_lvt l=20n nfin=1     $ as bit 0
*---- bit 3 (as bit 0)
Nf3mp d3 gb m3 vdd pmos_lvt l=20n nfin=1        $ as bit 0
Nf3mn d3 g m3 vss nmos_lvt l=20n nfin=1         $ as bit 0
Nf3ip mb3 m3 vdd vdd pmos_lvt l=20n nfin=1      $ as bit 0
Nf3in mb3 m3 vss vss nmos_lvt l=20n nfin=1      $ as bit 0
Nf3kp1 f3a mb3 vdd vdd pmos_lvt l=20n nfin=1    $ as bit 0
Nf3kp2 m3 g f3a vdd pmos_lvt l=20n nfin=1       $ as bit 0
Nf3kn2 m3 gb f3b vss nmos_lvt l=20n nfin=1      $ as bit 0
Nf3kn1 f3b mb3 vss vss nmos_lvt l=20n nfin=1    $ as bit 0
Nf3sp mb3 g s3 vdd pmos_lvt l=20n nfin=1        $ as bit 0
Nf3sn mb3 gb s3 vss nmos_lvt l=20n nfin=1       $ as bit 0
Nf3op q3 s3 vdd vdd pmos_lvt l=20n nfin=1       $ as bit 0; drives the latch TG
Nf3on q3 s3 vss vss nmos_lvt l=20n nfin=1       $ as bit 0
Nf3lp1 f3c q3 vdd vdd pmos_lvt l=20n nfin=1     $ as bit 0
Nf3lp2 s3 gb f3c vdd pmos_lvt l=20n nfin=1      $ as bit 0
Nf3ln2 s3 g f3d vss nmos_lvt l=20n nfin=1       $ as bit 0
Nf3ln1 f3d q3 vss vss nmos_lvt l=20n nfin=1     $ as bit 0

*---- Hold latches for bits 2 and 3: qK -> TG (t) -> lK -> inv -> lbK -> inv -> hK (= qK)
*---- open 625..750 ps, hold over slots 2 and 3; static, minimum size.
Nl2tp q2 tb l2 vdd pmos_lvt l=20n nfin=1        $ latch TG: 125 ps open, minimum is ample
Nl2tn q2 t l2 vss nmos_lvt l=20n nfin=1         $ latch TG
Nl2ip lb2 l2 vdd vdd pmos_lvt l=20n nfin=1      $ latch inverter
Nl2in lb2 l2 vss vss nmos_lvt l=20n nfin=1      $ latch inverter
Nl2kp1 l2a lb2 vdd vdd pmos_lvt l=20n nfin=1    $ latch keeper (on while t = 0)
Nl2kp2 l2 t l2a vdd pmos_lvt l=20n nfin=1       $ latch keeper clock
Nl2kn2 l2 tb l2b vss nmos_lvt l=20n nfin=1      $ latch keeper clock
Nl2kn1 l2b lb2 vss vss nmos_lvt l=20n nfin=1    $ latch keeper
Nl2op h2 lb2 vdd vdd pmos_lvt l=20n nfin=1      $ output inverter restores polarity; drives slot 2 data
Nl2on h2 lb2 vss vss nmos_lvt l=20n nfin=1      $ output inverter
Nl3tp q3 tb l3 vdd pmos_lvt l=20n nfin=1        $ as bit 2
Nl3tn q3 t l3 vss nmos_lvt l=20n nfin=1         $ as bit 2
Nl3ip lb3 l3 vdd vdd pmos_lvt l=20n nfin=1      $ as bit 2
Nl3in lb3 l3 vss vss nmos_lvt l=20n nfin=1      $ as bit 2
Nl3kp1 l3a lb3 vdd vdd pmos_lvt l=20n nfin=1    $ as bit 2
Nl3kp2 l3 t l3a vdd pmos_lvt l=20n nfin=1       $ as bit 2
Nl3kn2 l3 tb l3b vss nmos_lvt l=20n nfin=1      $ as bit 2
Nl3kn1 l3b lb3 vss vss nmos_lvt l=20n nfin=1    $ as bit 2
Nl3op h3 lb3 vdd vdd pmos_lvt l=20n nfin=1      $ as bit 2; drives slot 3 data
Nl3on h3 lb3 vss vss nmos_lvt l=20n nfin=1      $ as bit 2

*---- 4:1 mux. Per slot k: pu_k = nand3(open, close, data) turns on a PMOS from X to vdd,
*---- pd_k = nor3(open', close', data) (primes: the opposite phases) turns on an NMOS from X to vss,
*---- so X = d(slot) and X only ever meets drains that go straight to a rail. In each 3-stack the
*---- opening clock sits next to the output and the data at the rail: when a slot opens, the nodes
*---- below are already at the rail, so its edge time does not depend on earlier bits. A slot
*---- closes through one parallel device (fast) and opens through the 3-stack (slow): the drivers
*---- break before make, X floats for a few ps and holds.
* slot 0 = ck270 & ck0: data q0; opens on c0 rise (c180 fall), closes on c270 fall (c90 rise)
Nu0po pu0 c0 vdd vdd pmos_lvt l=20n nfin=1 $ nand3 pull-up, parallel: 1 fin turns the slot off fast
Nu0pe pu0 c270 vdd vdd pmos_lvt l=20n nfin=1 $ closing clock: ends the X pull-up at the slot's end
Nu0pd pu0 q0 vdd vdd pmos_lvt l=20n nfin=1 $ holds pu high (driver off) while the data is 0
Nu0no pu0 c0 u0a vss nmos_lvt l=20n nfin=2 $ opening clock next to pu: 2 fins, series of 3
Nu0ne u0a c270 u0b vss nmos_lvt l=20n nfin=2 $ closing clock, on 125 ps before the slot opens
Nu0nd u0b q0 vss vss nmos_lvt l=20n nfin=2 $ data at the rail: settled >= 80 ps before the slot
Nw0no pd0 c180 vss vss nmos_lvt l=20n nfin=1 $ nor3 pull-down, parallel: 1 fin turns the slot off fast
Nw0ne pd0 c90 vss vss nmos_lvt l=20n nfin=1 $ closing (opposite phase rises at the slot's end)
Nw0nd pd0 q0 vss vss nmos_lvt l=20n nfin=1 $ holds pd low (driver off) while the data is 1
Nw0po pd0 c180 w0a vdd pmos_lvt l=20n nfin=2 $ opening (opposite phase falls) next to pd: 2 fins, series of 3
Nw0pe w0a c90 w0b vdd pmos_lvt l=20n nfin=2 $ closing, on 125 ps before the slot opens
Nw0pd w0b q0 vdd vdd pmos_lvt l=20n nfin=2 $ data at the rail
Nx0p x pu0 vdd vdd pmos_lvt l=20n nfin=3 $ X pull-up for a 1: 3 fins, X edge ~10 ps into y
Nx0n x pd0 vss vss nmos_lvt l=20n nfin=3 $ X pull-down for a 0: as the pull-up
* slot 1 = ck0 & ck90: data q1; opens on c90 rise (c270 fall), closes on c0 fall (c180 rise)
Nu1po pu1 c90 vdd vdd pmos_lvt l=20n nfin=1 $ as slot 0
Nu1pe pu1 c0 vdd vdd pmos_lvt l=20n nfin=1 $ as slot 0
Nu1pd pu1 q1 vdd vdd pmos_lvt l=20n nfin=1 $ as slot 0
Nu1no pu1 c90 u1a vss nmos_lvt l=20n nfin=2 $ as slot 0
Nu1ne u1a c0 u1b vss nmos_lvt l=20n nfin=2 $ as slot 0
Nu1nd u1b q1 vss vss nmos_lvt l=20n nfin=2 $ as slot 0
Nw1no pd1 c270 vss vss nmos_lvt l=20n nfin=1 $ as slot 0
Nw1ne pd1 c180 vss vss nmos_lvt l=20n nfin=1 $ as slot 0
Nw1nd pd1 q1 vss vss nmos_lvt l=20n nfin=1 $ as slot 0
Nw1po pd1 c270 w1a vdd pmos_lvt l=20n nfin=2 $ as slot 0
Nw1pe w1a c180 w1b vdd pmos_lvt l=20n nfin=2 $ as slot 0
Nw1pd w1b q1 vdd vdd pmos_lvt l=20n nfin=2 $ as slot 0
Nx1p x pu1 vdd vdd pmos_lvt l=20n nfin=3 $ as slot 0
Nx1n x pd1 vss vss nmos_lvt l=20n nfin=3 $ as slot 0
* slot 2 = ck90 & ck180: data h2; opens on c180 rise (c0 fall), closes on c90 fall (c270 rise)
Nu2po pu2 c180 vdd vdd pmos_lvt l=20n nfin=1 $ as slot 0
Nu2pe pu2 c90 vdd vdd pmos_lvt l=20n nfin=1 $ as slot 0
Nu2pd pu2 h2 vdd vdd pmos_lvt l=20n nfin=1 $ as slot 0
Nu2no pu2 c180 u2a vss nmos_lvt l=20n nfin=2 $ as slot 0
Nu2ne u2a c90 u2b vss nmos_lvt l=20n nfin=2 $ as slot 0
Nu2nd u2b h2 vss vss nmos_lvt l=20n nfin=2 $ as slot 0
Nw2no pd2 c0 vss vss nmos_lvt l=20n nfin=1 $ as slot 0
Nw2ne pd2 c270 vss vss nmos_lvt l=20n nfin=1 $ as slot 0
Nw2nd pd2 h2 vss vss nmos_lvt l=20n nfin=1 $ as slot 0
Nw2po pd2 c0 w2a vdd pmos_lvt l=20n nfin=2 $ as slot 0
Nw2pe w2a c270 w2b vdd pmos_lvt l=20n nfin=2 $ as slot 0
Nw2pd w2b h2 vdd vdd pmos_lvt l=20n nfin=2 $ as slot 0
Nx2p x pu2 vdd vdd pmos_lvt l=20n nfin=3 $ as slot 0
Nx2n x pd2 vss vss nmos_lvt l=20n nfin=3 $ as slot 0
* slot 3 = ck180 & ck270: data h3; opens on c270 rise (c90 fall), closes on c180 fall (c0 rise)
Nu3po pu3 c270 vdd vdd pmos_lvt l=20n nfin=1 $ as slot 0
Nu3pe pu3 c180 vdd vdd pmos_lvt l=20n nfin=1 $ as slot 0
Nu3pd pu3 h3 vdd vdd pmos_lvt l=20n nfin=1 $ as slot 0
Nu3no pu3 c270 u3a vss nmos_lvt l=20n nfin=2 $ as slot 0
Nu3ne u3a c180 u3b vss nmos_lvt l=20n nfin=2 $ as slot 0
Nu3nd u3b h3 vss vss nmos_lvt l=20n nfin=2 $ as slot 0
Nw3no pd3 c90 vss vss nmos_lvt l=20n nfin=1 $ as slot 0
Nw3ne pd3 c0 vss vss nmos_lvt l=20n nfin=1 $ as slot 0
Nw3nd pd3 h3 vss vss nmos_lvt l=20n nfin=1 $ as slot 0
Nw3po pd3 c90 w3a vdd pmos_lvt l=20n nfin=2 $ as slot 0
Nw3pe w3a c0 w3b vdd pmos_lvt l=20n nfin=2 $ as slot 0
Nw3pd w3b h3 vdd vdd pmos_lvt l=20n nfin=2 $ as slot 0
Nx3p x pu3 vdd vdd pmos_lvt l=20n nfin=3 $ as slot 0
Nx3n x pd3 vss vss nmos_lvt l=20n nfin=3 $ as slot 0
* idle clamp: with the clocks gated, a word of 1111 would leave X floating; en = 0 pins X low
Nebp enb en vdd vdd pmos_lvt l=20n nfin=1       $ enb for the clamp, static: minimum
Nebn enb en vss vss nmos_lvt l=20n nfin=1       $ minimum
Nxc x enb vss vss nmos_lvt l=20n nfin=1         $ clamp: minimum, only holds X in idle (no fight: the pd drivers pull low too)

*---- Output: y = not X; dout = nand(y, en) = d, and 1 (high pad, no POD current) when en = 0
Nyp y x vdd vdd pmos_lvt l=20n nfin=2           $ fan-out ~3 toward the output gate
Nyn y x vss vss nmos_lvt l=20n nfin=2           $ as its pair
Nop1 dout y vdd vdd pmos_lvt l=20n nfin=5       $ 5 fins: rise matched to the series fall, DCD < 1 ps (sim tt)
Nop2 dout en vdd vdd pmos_lvt l=20n nfin=5      $ idle pull-up, static; as its pair
Non1 dout y ons vss nmos_lvt l=20n nfin=6       $ series pair, 6 fins each: 3 fF + wire in ~12 ps
Non2 ons en vss vss nmos_lvt l=20n nfin=6       $ enable, static, at the rail

*---- Wire loads, every local net and the output
Cw01 nb0 vss {wload*cscale}
Cw02 nb90 vss {wload*cscale}
Cw03 nb180 vss {wload*cscale}
Cw04 nb270 vss {wload*cscale}
Cw05 c0s vss {wload*cscale}
Cw06 c9s vss {wload*cscale}
Cw07 c18s vss {wload*cscale}
Cw08 c27s vss {wload*cscale}
Cw09 c0 vss {wload*cscale}
Cw10 c90 vss {wload*cscale}
Cw11 c180 vss {wload*cscale}
Cw12 c270 vss {wload*cscale}
Cw13 gk vss {wload*cscale}
Cw14 gks vss {wload*cscale}
Cw15 g vss {wload*cscale}
Cw16 gb vss {wload*cscale}
Cw17 tps vss {wload*cscale}
Cw18 t vss {wload*cscale}
Cw19 tb vss {wload*cscale}
Cw20 m0 vss {wload*cscale}
Cw21 mb0 vss {wload*cscale}
Cw22 f0a vss {wload*cscale}
Cw23 f0b vss {wload*cscale}
Cw24 s0 vss {wload*cscale}
Cw25 q0 vss {wload*cscale}
Cw26 f0c vss {wload*cscale}
Cw27 f0d vss {wload*cscale}
Cw28 m1 vss {wload*cscale}
Cw29 mb1 vss {wload*cscale}
Cw30 f1a vss {wload*cscale}
Cw31 f1b vss {wload*cscale}
Cw32 s1 vss {wload*cscale}
Cw33 q1 vss {wload*cscale}
Cw34 f1c vss {wload*cscale}
Cw35 f1d vss {wload*cscale}
Cw36 m2 vss {wload*cscale}
Cw37 mb2 vss {wload*cscale}
Cw38 f2a vss {wload*cscale}
Cw39 f2b vss {wload*cscale}
Cw40 s2 vss {wload*cscale}
Cw41 q2 vss {wload*cscale}
Cw42 f2c vss {wload*cscale}
Cw43 f2d vss {wload*cscale}
Cw44 m3 vss {wload*cscale}
Cw45 mb3 vss {wload*cscale}
Cw46 f3a vss {wload*cscale}
Cw47 f3b vss {wload*cscale}
Cw48 s3 vss {wload*cscale}
Cw49 q3 vss {wload*cscale}
Cw50 f3c vss {wload*cscale}
Cw51 f3d vss {wload*cscale}
Cw52 l2 vss {wload*cscale}
Cw53 lb2 vss {wload*cscale}
Cw54 l2a vss {wload*cscale}
Cw55 l2b vss {wload*cscale}
Cw56 h2 vss {wload*cscale}
Cw57 l3 vss {wload*cscale}
Cw58 lb3 vss {wload*cscale}
Cw59 l3a vss {wload*cscale}
Cw60 l3b vss {wload*cscale}
Cw61 h3 vss {wload*cscale}
Cw62 pu0 vss {wload*cscale}
Cw63 u0a vss {wload*cscale}
Cw64 u0b vss {wload*cscale}
Cw65 pd0 vss {wload*cscale}
Cw66 w0a vss {wload*cscale}
Cw67 w0b vss {wload*cscale}
Cw68 pu1 vss {wload*cscale}
Cw69 u1a vss {wload*cscale}
Cw70 u1b vss {wload*cscale}
Cw71 pd1 vss {wload*cscale}
Cw72 w1a vss {wload*cscale}
Cw73 w1b vss {wload*cscale}
Cw74 pu2 vss {wload*cscale}
Cw75 u2a vss {wload*cscale}
Cw76 u2b vss {wload*cscale}
Cw77 pd2 vss {wload*cscale}
Cw78 w2a vss {wload*cscale}
Cw79 w2b vss {wload*cscale}
Cw80 pu3 vss {wload*cscale}
Cw81 u3a vss {wload*cscale}
Cw82 u3b vss {wload*cscale}
Cw83 pd3 vss {wload*cscale}
Cw84 w3a vss {wload*cscale}
Cw85 w3b vss {wload*cscale}
Cw86 x vss {wload*cscale}
Cw87 enb vss {wload*cscale}
Cw88 y vss {wload*cscale}
Cw89 ons vss {wload*cscale}
Cw90 spare vss {wload*cscale}
Cw91 dout vss {wload*cscale}
.ends ser4
