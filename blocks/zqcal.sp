* zqcal: ZQ calibration replicas, VDDQ/2 reference and clocked comparator
.subckt zqcal zq sel swap clk en zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpu6 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 zpd6 cmp crossn cmpn vdd vss

* ---- CONTROL DECODE
Nenbp enb en vdd vdd pmos_lvt l=20n nfin=1        $ static control lines, minimum size
Nenbn enb en vss vss nmos_lvt l=20n nfin=1
Nselbp selb sel vdd vdd pmos_lvt l=20n nfin=1
Nselbn selb sel vss vss nmos_lvt l=20n nfin=1
Nswbp swapb swap vdd vdd pmos_lvt l=20n nfin=1
Nswbn swapb swap vss vss nmos_lvt l=20n nfin=1
* gpu = NAND(en, selb): pull-up replica on the ZQ pin, sel = 0
Ngpu1 gpu en vdd vdd pmos_lvt l=20n nfin=2        $ drives 161 data fins of one pull-up, static
Ngpu2 gpu selb vdd vdd pmos_lvt l=20n nfin=2
Ngpu3 gpu en ngpu vss nmos_lvt l=20n nfin=2
Ngpu4 ngpu selb vss vss nmos_lvt l=20n nfin=2
* gpin = NAND(en, sel), gnin = NOT gpin: inner pair of replicas, sel = 1
Ngpin1 gpin en vdd vdd pmos_lvt l=20n nfin=2        $ same load as gpu
Ngpin2 gpin sel vdd vdd pmos_lvt l=20n nfin=2
Ngpin3 gpin en ngpin vss nmos_lvt l=20n nfin=2
Ngpin4 ngpin sel vss vss nmos_lvt l=20n nfin=2
Ngnin1 gnin gpin vdd vdd pmos_lvt l=20n nfin=2       $ drives 171 data fins of one pull-down, static
Ngnin2 gnin gpin vss vss nmos_lvt l=20n nfin=2

* ---- REPLICA LEGS
* The pull-down of Xinner is calibrated against its own pull-up, which carries the code that the
* pull-up search on the ZQ pin has just found, so the two halves meet at VDDQ/2 on node mid.
Xpin gpu vss zpub0 zpub1 zpub2 zpub3 zpub4 zpub5 zpub6 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 zpd6 zq vdd vss drvleg
Xinner gpin gnin zpub0 zpub1 zpub2 zpub3 zpub4 zpub5 zpub6 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 zpd6 mid vdd vss drvleg

* ---- PULL-UP CODE INVERTERS
* The replicas' code PMOS switches take zpuK inverted, so one inverter a bit serves both.
Nzi0n zpub0 zpu0 vss vss nmos_lvt l=20n nfin=2   $ one fin a leg, as each leg's own inverter had
Nzi0p zpub0 zpu0 vdd vdd pmos_lvt l=20n nfin=2   $ one fin a leg, as each leg's own inverter had
Nzi1n zpub1 zpu1 vss vss nmos_lvt l=20n nfin=2   $ one fin a leg, as each leg's own inverter had
Nzi1p zpub1 zpu1 vdd vdd pmos_lvt l=20n nfin=2   $ one fin a leg, as each leg's own inverter had
Nzi2n zpub2 zpu2 vss vss nmos_lvt l=20n nfin=2   $ one fin a leg, as each leg's own inverter had
Nzi2p zpub2 zpu2 vdd vdd pmos_lvt l=20n nfin=2   $ one fin a leg, as each leg's own inverter had
Nzi3n zpub3 zpu3 vss vss nmos_lvt l=20n nfin=2   $ one fin a leg, as each leg's own inverter had
Nzi3p zpub3 zpu3 vdd vdd pmos_lvt l=20n nfin=2   $ one fin a leg, as each leg's own inverter had
Nzi4n zpub4 zpu4 vss vss nmos_lvt l=20n nfin=2   $ one fin a leg, as each leg's own inverter had
Nzi4p zpub4 zpu4 vdd vdd pmos_lvt l=20n nfin=2   $ one fin a leg, as each leg's own inverter had
Nzi5n zpub5 zpu5 vss vss nmos_lvt l=20n nfin=2   $ one fin a leg, as each leg's own inverter had
Nzi5p zpub5 zpu5 vdd vdd pmos_lvt l=20n nfin=2   $ one fin a leg, as each leg's own inverter had
Nzi6n zpub6 zpu6 vss vss nmos_lvt l=20n nfin=2   $ one fin a leg, as each leg's own inverter had
Nzi6p zpub6 zpu6 vdd vdd pmos_lvt l=20n nfin=2   $ one fin a leg, as each leg's own inverter had

* ---- SENSE SELECT
Nmz1 sense selb zq vss nmos_lvt l=20n nfin=8      $ transmission gates into a gate, so no DC current; 8 fins, because two in series must settle the pair's input within 0.2 ns
Nmz2 sense sel zq vdd pmos_lvt l=20n nfin=8
Nmm1 sense sel mid vss nmos_lvt l=20n nfin=8
Nmm2 sense selb mid vdd pmos_lvt l=20n nfin=8

* ---- REFERENCE
* Equal resistors, so VDDQ/2 holds over rscale. The switches are wide so that the difference of
* their on-resistances (PMOS against NMOS across the corners) moves vref by less than 0.2 mV.
Nrefp rtop enb vdd vdd pmos_lvt l=20n nfin=64     $ header: 64 fins match the footer's on-resistance, so vref is within 0.12 mV of VDDQ/2
Rref1 rtop vref {30k*rscale}                      $ 11 uA of string current at tt
Rref2 vref rbot {30k*rscale}
Nrefn rbot en vss vss nmos_lvt l=20n nfin=48      $ footer: ~0.1 kohm against 60 kohm of string
Cref vref vss {2p*cscale}                         $ holds vref within 0.1 mV while the latch fires: its kick reaches vref through the pair's Cgd

* ---- INPUT CROSSING
Nxs1 inp swapb sense vss nmos_lvt l=20n nfin=8    $ straight
Nxs2 inp swap sense vdd pmos_lvt l=20n nfin=8
Nxs3 crossn swapb vref vss nmos_lvt l=20n nfin=8
Nxs4 crossn swap vref vdd pmos_lvt l=20n nfin=8
Nxc1 inp swap vref vss nmos_lvt l=20n nfin=8      $ crossed
Nxc2 inp swapb vref vdd pmos_lvt l=20n nfin=8
Nxc3 crossn swap sense vss nmos_lvt l=20n nfin=8
Nxc4 crossn swapb sense vdd pmos_lvt l=20n nfin=8

* ---- STATED OFFSET
* The crossing's negative output (crossn) and the comparator's negative input (cmpn) are one net in
* the product. They are brought out as ports so that the testbench can put the stated offset in
* series between them, behind the crossing, where it acts against the straight and the swapped
* search alike and their mean cancels it.

* ---- PREAMP BIAS
Nbh nbr enb vdd vdd pmos_lvt l=20n nfin=2         $ enable header
Rbias nbr nbias {40k*rscale}                      $ 10 uA at tt, so the load drops track rscale
Nbd nbias nbias vss vss nmos_lvt l=20n nfin=16    $ mirror diode: 7.5 mV sigma, where 2 fins (21 mV) let one draw starve the second stage
Nbo nbias enb vss vss nmos_lvt l=20n nfin=1       $ holds both tails off while disabled

* ---- PREAMP
* Two static stages keep the latch's kick off the inputs and the reference, and divide the
* latch's offset by their gain. The first pair runs in weak inversion (about 40 nA a fin), where
* its gain is set by the load drop alone.
Ntail1 tail1 nbias vss vss nmos_lvt l=20n nfin=64 $ 40 uA, 1:4 with the diode
Npa pan inp tail1 vss nmos_lvt l=20n nfin=512     $ input pair: sqrt(2)*30 mV/sqrt(512) = 1.9 mV sigma, most of the stated offset's budget
Npb pap cmpn tail1 vss nmos_lvt l=20n nfin=512    $ matched to Npa
Rla vdd pan {14k*rscale}                          $ 0.28 V drop at 20 uA: gain 5.4 to 8, and settled within the 2 ns from a code change to the next edge
Rlb vdd pap {14k*rscale}
Ntail2 tail2 nbias vss vss nmos_lvt l=20n nfin=32 $ 20 uA
Nsa san pap tail2 vss nmos_lvt l=20n nfin=64      $ second pair: 5.3 mV sigma, under 1 mV at the input after the first stage
Nsb sap pan tail2 vss nmos_lvt l=20n nfin=64      $ matched to Nsa
Rsa vdd san {20k*rscale}                          $ 0.2 V drop: gain 4 to 6, latch inputs at ~0.5 V
Rsb vdd sap {20k*rscale}

* ---- LATCH CLOCK
Nckn1 ckn clk vdd vdd pmos_lvt l=20n nfin=2       $ NAND(clk, en): no toggling while disabled
Nckn2 ckn en vdd vdd pmos_lvt l=20n nfin=2
Nckn3 ckn clk nckn vss nmos_lvt l=20n nfin=4
Nckn4 nckn en vss vss nmos_lvt l=20n nfin=4
Nckp ck ckn vdd vdd pmos_lvt l=20n nfin=3         $ drives ~14 fins of latch tail and precharge gates
Nckn ck ckn vss vss nmos_lvt l=20n nfin=2

* ---- STRONGARM LATCH
Nlt lt ck vss vss nmos_lvt l=20n nfin=6           $ tail: half the pair
Nl1 xa sap lt vss nmos_lvt l=20n nfin=12          $ latch pair: 12 mV sigma, about 0.5 mV at the input after both stages, and a small kick
Nl2 xb san lt vss nmos_lvt l=20n nfin=12          $ matched to Nl1
Nl3 oa ob xa vss nmos_lvt l=20n nfin=4            $ regenerative NMOS pair, a third of the latch pair
Nl4 ob oa xb vss nmos_lvt l=20n nfin=4
Nl5 oa ob vdd vdd pmos_lvt l=20n nfin=2           $ regenerative PMOS pair
Nl6 ob oa vdd vdd pmos_lvt l=20n nfin=2
Nl7 oa ck vdd vdd pmos_lvt l=20n nfin=2           $ precharge within the 1 ns low phase at ss
Nl8 ob ck vdd vdd pmos_lvt l=20n nfin=2
Nl9 xa ck vdd vdd pmos_lvt l=20n nfin=2           $ clears the previous decision from xa and xb
Nl10 xb ck vdd vdd pmos_lvt l=20n nfin=2

* ---- DECISION HOLD
* Equal inverters on oa and ob keep the set-reset latch's state off the regenerating nodes.
Nia1 ia oa vdd vdd pmos_lvt l=20n nfin=2
Nia2 ia oa vss vss nmos_lvt l=20n nfin=2
Nib1 ib ob vdd vdd pmos_lvt l=20n nfin=2
Nib2 ib ob vss vss nmos_lvt l=20n nfin=2
Nq1 q oa vdd vdd pmos_lvt l=20n nfin=3            $ q is set when inp is above cmpn at the rising edge
Nq2 q ib vss vss nmos_lvt l=20n nfin=3
Nqb1 qb ob vdd vdd pmos_lvt l=20n nfin=3
Nqb2 qb ia vss vss nmos_lvt l=20n nfin=3
Nk1 q qb vdd vdd pmos_lvt l=20n nfin=1            $ keepers, weaker than the set and reset devices
Nk2 q qb vss vss nmos_lvt l=20n nfin=1
Nk3 qb q vdd vdd pmos_lvt l=20n nfin=1
Nk4 qb q vss vss nmos_lvt l=20n nfin=1

* ---- OUTPUT POLARITY
* cmp = 1 asks for a higher code. The pull-up is too weak when the ZQ pin sits below vref and the
* pull-down when mid sits above it, and the crossing inverts once more, so cmp takes qb when sel
* equals swap.
Npl1 pol sel swap vss nmos_lvt l=20n nfin=1       $ pol = sel ? swap : swapb, static
Npl2 pol selb swap vdd pmos_lvt l=20n nfin=1
Npl3 pol selb swapb vss nmos_lvt l=20n nfin=1
Npl4 pol sel swapb vdd pmos_lvt l=20n nfin=1
Npolbp polb pol vdd vdd pmos_lvt l=20n nfin=1
Npolbn polb pol vss vss nmos_lvt l=20n nfin=1
Nos1 cmpx polb q vss nmos_lvt l=20n nfin=2        $ pol = 0: pass q
Nos2 cmpx pol q vdd pmos_lvt l=20n nfin=2
Nos3 cmpx pol qb vss nmos_lvt l=20n nfin=2
Nos4 cmpx polb qb vdd pmos_lvt l=20n nfin=2
Nob1 cmpi cmpx vdd vdd pmos_lvt l=20n nfin=2
Nob2 cmpi cmpx vss vss nmos_lvt l=20n nfin=2
Nob3 cmp cmpi vdd vdd pmos_lvt l=20n nfin=3       $ drives the logic's synchroniser and its wire
Nob4 cmp cmpi vss vss nmos_lvt l=20n nfin=3

* ---- WIRE LOADS
Cw_enb enb vss {wload*cscale}
Cw_selb selb vss {wload*cscale}
Cw_swapb swapb vss {wload*cscale}
Cw_gpu gpu vss {wload*cscale}
Cw_ngpu ngpu vss {wload*cscale}
Cw_gpin gpin vss {wload*cscale}
Cw_ngpin ngpin vss {wload*cscale}
Cw_gnin gnin vss {wload*cscale}
Cw_mid mid vss {wload*cscale}
Cw_sense sense vss {wload*cscale}
Cw_rtop rtop vss {wload*cscale}
Cw_rbot rbot vss {wload*cscale}
Cw_vref vref vss {wload*cscale}
Cw_inp inp vss {wload*cscale}
Cw_inn crossn vss {wload*cscale}
Cw_inno cmpn vss {wload*cscale}
Cw_nbr nbr vss {wload*cscale}
Cw_nbias nbias vss {wload*cscale}
Cw_tail1 tail1 vss {wload*cscale}
Cw_tail2 tail2 vss {wload*cscale}
Cw_san san vss {wload*cscale}
Cw_sap sap vss {wload*cscale}
Cw_pan pan vss {wload*cscale}
Cw_pap pap vss {wload*cscale}
Cw_ckn ckn vss {wload*cscale}
Cw_nckn nckn vss {wload*cscale}
Cw_ck ck vss {wload*cscale}
Cw_lt lt vss {wload*cscale}
Cw_xa xa vss {wload*cscale}
Cw_xb xb vss {wload*cscale}
Cw_oa oa vss {wload*cscale}
Cw_ob ob vss {wload*cscale}
Cw_ia ia vss {wload*cscale}
Cw_ib ib vss {wload*cscale}
Cw_q q vss {wload*cscale}
Cw_qb qb vss {wload*cscale}
Cw_pol pol vss {wload*cscale}
Cw_polb polb vss {wload*cscale}
Cw_cmpx cmpx vss {wload*cscale}
Cw_cmpi cmpi vss {wload*cscale}
.ends zqcal
