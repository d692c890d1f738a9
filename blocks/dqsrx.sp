* dqsrx: differential DQS receiver
.subckt dqsrx dqs_t dqs_c en out vdd vss

* ---- enable
Nen1 enb en vss vss nmos_lvt l=20n nfin=1       $ enable inverse; static line, 1 fin
Nen2 enb en vdd vdd pmos_lvt l=20n nfin=1
Cwenb enb vss {wload*cscale}

* ---- bias: Rb from vdd (through the enable switch) into a diode NMOS, filtered onto the tails
Nbe rb1 enb vdd vdd pmos_lvt l=20n nfin=1       $ en=0 opens the reference branch (no idle current)
Rb rb1 nbd {24k*rscale}                         $ (vdd - Vgs) / Rb: sized for about 12 uA at tt (hand estimate)
Nbd nbd nbd vss vss nmos_lvt l=20n nfin=1       $ diode reference, 1 fin: tails copy it 1:4
Rf nbd nbias {20k*rscale}                       $ filter: 20 kOhm x 50 fF = 1 ns keeps supply kicks off the tails
Cf nbias vss {50f*cscale}
Nboff nbias enb vss vss nmos_lvt l=20n nfin=1     $ en=0: tails discharged, amplifiers off
Cwrb1 rb1 vss {wload*cscale}
Cwnbd nbd vss {wload*cscale}
Cwnbias nbias vss {wload*cscale}

* ---- amplifier A: out node a rises when dqs_t > dqs_c
NA1 da dqs_t tla vss nmos_lvt l=20n nfin=2      $ input pair: 2 fins, fully steered by the 0.4 V POD swing
NA2 a dqs_c tla vss nmos_lvt l=20n nfin=2
NA3 da da vdd vdd pmos_lvt l=20n nfin=2         $ mirror diode
NA4 a da vdd vdd pmos_lvt l=20n nfin=2          $ mirror output: a is pulled up when dqs_t leads
NA5 tla nbias vss vss nmos_lvt l=20n nfin=4     $ tail: 4 x the reference fins
NA6 a en vdd vdd pmos_lvt l=20n nfin=1          $ en=0: a held high, so ya is a clean low
Cwda da vss {wload*cscale}
Cwa a vss {wload*cscale}
Cwtla tla vss {wload*cscale}

* ---- amplifier B: out node b rises when dqs_c > dqs_t (mirror image of A)
NB1 db dqs_c tlb vss nmos_lvt l=20n nfin=2      $ B: A with the inputs swapped, same sizes
NB2 b dqs_t tlb vss nmos_lvt l=20n nfin=2
NB3 db db vdd vdd pmos_lvt l=20n nfin=2
NB4 b db vdd vdd pmos_lvt l=20n nfin=2
NB5 tlb nbias vss vss nmos_lvt l=20n nfin=4
NB6 b en vdd vdd pmos_lvt l=20n nfin=1          $ en=0: b held high, yb low
Cwdb db vss {wload*cscale}
Cwb b vss {wload*cscale}
Cwtlb tlb vss {wload*cscale}

* ---- restore: one inverter each, weak cross-coupled pair between ya and yb
NIa ya a vss vss nmos_lvt l=20n nfin=2          $ 2 fins: trip point near the middle of the amplifier swing
NPa ya a vdd vdd pmos_lvt l=20n nfin=2          $ 2 fins: ya rises as fast as it falls
NIb yb b vss vss nmos_lvt l=20n nfin=2          $ B side equal to A: the pair stays symmetric
NPb yb b vdd vdd pmos_lvt l=20n nfin=2
NXa yb ya xn vss nmos_lvt l=20n nfin=1          $ cross-coupled pair: ya and yb cross at the input crossing
NXpa yb ya xp vdd pmos_lvt l=20n nfin=1
NXb ya yb xn vss nmos_lvt l=20n nfin=1
NXpb ya yb xp vdd pmos_lvt l=20n nfin=1
NXf xn en vss vss nmos_lvt l=20n nfin=2         $ pair footer/header: off while en = 0, where ya and yb are
NXh xp enb vdd vdd pmos_lvt l=20n nfin=2        $ both low and the pair would fight the inverters
Cwxn xn vss {wload*cscale}
Cwxp xp vss {wload*cscale}
Cwya ya vss {wload*cscale}
Cwyb yb vss {wload*cscale}

* ---- output: out = NOR(ya, enb)
NO1 out ya vss vss nmos_lvt l=20n nfin=3        $ 3 fins: out falls as fast as it rises (DCD tuned at tt, checked at ss, ff)
NO2 out enb vss vss nmos_lvt l=20n nfin=2        $ holds out low while en = 0
NO3 o1 enb vdd vdd pmos_lvt l=20n nfin=4        $ series pull-up doubled so rise matches fall
NO4 out ya o1 vdd pmos_lvt l=20n nfin=4
Cwo1 o1 vss {wload*cscale}
Cwout out vss {wload*cscale}
.ends dqsrx
