* slicer: StrongARM slicer with set-reset latch
.subckt slicer inp inn clk q qb vdd vss
* --- StrongARM core
N0  t   clk vss vss nmos_lvt l=20n nfin=20  $ tail switch: half the pair's fins keeps regeneration fast at ss and clk load moderate
N1  xa  inp t   vss nmos_lvt l=20n nfin=40  $ input pair: 40 fins sets noise and offset against kick charge on VREF (see datasheet)
N2  xb  inn t   vss nmos_lvt l=20n nfin=40  $ input pair: matched to N1
N3  oa  ob  xa  vss nmos_lvt l=20n nfin=8   $ NMOS latch pair: 1/5 of the input pair, regeneration gain without loading xa/xb
N4  ob  oa  xb  vss nmos_lvt l=20n nfin=8   $ NMOS latch pair: matched to N3
N5  oa  ob  vdd vdd pmos_lvt l=20n nfin=4   $ PMOS latch pair: restores the losing side to vdd, half the NMOS pair
N6  ob  oa  vdd vdd pmos_lvt l=20n nfin=4   $ PMOS latch pair: matched to N5
N7  oa  clk vdd vdd pmos_lvt l=20n nfin=3   $ precharge of oa: back to vdd within the 125 ps low phase at ss
N8  ob  clk vdd vdd pmos_lvt l=20n nfin=3   $ precharge of ob: matched to N7
N9  xa  clk vdd vdd pmos_lvt l=20n nfin=2   $ precharge of xa: removes the previous decision's memory
N10 xb  clk vdd vdd pmos_lvt l=20n nfin=2   $ precharge of xb: matched to N9
* --- isolating inverters (equal loads on oa and ob whatever the latch holds)
N11 ia  oa  vdd vdd pmos_lvt l=20n nfin=2   $ small: its gate is part of oa's load
N12 ia  oa  vss vss nmos_lvt l=20n nfin=2   $ small: its gate is part of oa's load
N13 ib  ob  vdd vdd pmos_lvt l=20n nfin=2   $ matched to N11
N14 ib  ob  vss vss nmos_lvt l=20n nfin=2   $ matched to N12
* --- driven set-reset latch
N15 q   oa  vdd vdd pmos_lvt l=20n nfin=3   $ sets q: drives 1 fF of capture flop within a few ps, overrides the keeper
N16 q   ib  vss vss nmos_lvt l=20n nfin=3   $ resets q: same strength as N15
N17 qb  ob  vdd vdd pmos_lvt l=20n nfin=3   $ sets qb: matched to N15
N18 qb  ia  vss vss nmos_lvt l=20n nfin=3   $ resets qb: matched to N16
N19 q   qb  vdd vdd pmos_lvt l=20n nfin=1   $ keeper: one fin, weaker than the drivers it must yield to
N20 q   qb  vss vss nmos_lvt l=20n nfin=1   $ keeper
N21 qb  q   vdd vdd pmos_lvt l=20n nfin=1   $ keeper
N22 qb  q   vss vss nmos_lvt l=20n nfin=1   $ keeper
* --- wire loads of the local nets
Cw1 t   vss {wload*cscale}
Cw2 xa  vss {wload*cscale}
Cw3 xb  vss {wload*cscale}
Cw4 oa  vss {wload*cscale}
Cw5 ob  vss {wload*cscale}
Cw6 ia  vss {wload*cscale}
Cw7 ib  vss {wload*cscale}
Cw8 q   vss {wload*cscale}
Cw9 qb  vss {wload*cscale}
.ends slicer
