* slicer: StrongARM slicer with set-reset latch
.subckt slicer inp inn clk q qb vdd vss params: m=1
* m scales every device and wire load: the lane stands for 7 of the byte's dummy slicers with one m=7 copy
* --- StrongARM core
N0  t   clk vss vss nmos_lvt l=20n nfin={12*m}  $ tail switch: 12 fins keep the pair's overdrive low, clk-to-q 31 ps at ss (a smaller tail passed 35)
N1  xa  inp t   vss nmos_rvt l=20n nfin={140*m} $ input pair: 140 rvt fins (more gain than lvt) hold the offset to 13.4 mV 3-sigma at ss, VREF kick 4.6 mV at ff
N2  xb  inn t   vss nmos_rvt l=20n nfin={140*m} $ input pair: matched to N1
N3  oa  ob  xa  vss nmos_slvt l=20n nfin={24*m} $ NMOS latch pair: 24 fins cut its offset share (4.5 mV a sigma a device at 8 lvt fins), slvt for fast regeneration
N4  ob  oa  xb  vss nmos_slvt l=20n nfin={24*m} $ NMOS latch pair: matched to N3
N5  oa  ob  vdd vdd pmos_lvt l=20n nfin={8*m}   $ PMOS latch pair: restores the losing side to vdd, a third of the NMOS pair
N6  ob  oa  vdd vdd pmos_lvt l=20n nfin={8*m}   $ PMOS latch pair: matched to N5
N7  oa  clk vdd vdd pmos_lvt l=20n nfin={3*m}   $ precharge of oa: back to vdd within the 125 ps low phase at ss
N8  ob  clk vdd vdd pmos_lvt l=20n nfin={3*m}   $ precharge of ob: matched to N7
N9  xa  clk vdd vdd pmos_lvt l=20n nfin={2*m}   $ precharge of xa: removes the previous decision's memory
N10 xb  clk vdd vdd pmos_lvt l=20n nfin={2*m}   $ precharge of xb: matched to N9
* --- isolating inverters (equal loads on oa and ob whatever the latch holds)
N11 ia  oa  vdd vdd pmos_lvt l=20n nfin={2*m}   $ small: its gate is part of oa's load
N12 ia  oa  vss vss nmos_lvt l=20n nfin={2*m}   $ small: its gate is part of oa's load
N13 ib  ob  vdd vdd pmos_lvt l=20n nfin={2*m}   $ matched to N11
N14 ib  ob  vss vss nmos_lvt l=20n nfin={2*m}   $ matched to N12
* --- driven set-reset latch
N15 q   oa  vdd vdd pmos_lvt l=20n nfin={3*m}   $ sets q: drives 1 fF of capture flop within a few ps, overrides the keeper
N16 q   ib  vss vss nmos_lvt l=20n nfin={3*m}   $ resets q: same strength as N15
N17 qb  ob  vdd vdd pmos_lvt l=20n nfin={3*m}   $ sets qb: matched to N15
N18 qb  ia  vss vss nmos_lvt l=20n nfin={3*m}   $ resets qb: matched to N16
N19 q   qb  vdd vdd pmos_lvt l=20n nfin={1*m}   $ keeper: one fin, weaker than the drivers it must yield to
N20 q   qb  vss vss nmos_lvt l=20n nfin={1*m}   $ keeper
N21 qb  q   vdd vdd pmos_lvt l=20n nfin={1*m}   $ keeper
N22 qb  q   vss vss nmos_lvt l=20n nfin={1*m}   $ keeper
* --- wire loads of the local nets
Cw1 t   vss {m*wload*cscale}
Cw2 xa  vss {m*wload*cscale}
Cw3 xb  vss {m*wload*cscale}
Cw4 oa  vss {m*wload*cscale}
Cw5 ob  vss {m*wload*cscale}
Cw6 ia  vss {m*wload*cscale}
Cw7 ib  vss {m*wload*cscale}
Cw8 q   vss {m*wload*cscale}
Cw9 qb  vss {m*wload*cscale}
.ends slicer
