* drvleg: one 240 ohm POD driver leg with 7-bit ZQ trim
.subckt drvleg gp gn zpub0 zpub1 zpub2 zpub3 zpub4 zpub5 zpub6 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 zpd6 pad vdd vss params: m=1
* m stands for m legs on the same nets (drv's paired segments, odt's four legs). Fins and wire loads
* are multiplied by m and the series resistors divided by it, because m= on an X line does not
* multiply in ngspice 45. The default m = 1 is the single leg.

* ---- SERIES RESISTORS
Rpd pad nd {40*rscale/m}    $ pull-down series R: a sixth of the leg, for linearity
Rpu pad nu {40*rscale/m}    $ pull-up series R, same reason

* ---- PULL-DOWN
* Every bit is a stack of three equal devices (code switch, a tied-on device, data device) of its
* binary weight in fins. A one-fin pair as the LSB stepped 1.9 % at ff near code 0, and no device
* is narrower than one fin, so the tied-on third brings the unit to about two thirds of a pair.
Nnb_c nd vdd snb vss nmos_lvt l=20n nfin={44*m}   $ base code switch tied on: 44 pairs put the ff code near 13 and keep the step at code 0 under 1.5 %
Nnb_d snb gn vss vss nmos_lvt l=20n nfin={44*m}   $ base data device, equal to its switch
Nn0_c nd zpd0 tn0 vss nmos_lvt l=20n nfin={1*m}   $ bit 0 code switch, one fin
Nn0_t tn0 vdd sn0 vss nmos_lvt l=20n nfin={1*m}   $ tied on, third of the stack
Nn0_d sn0 gn vss vss nmos_lvt l=20n nfin={1*m}   $ bit 0 data device
Nn1_c nd zpd1 tn1 vss nmos_lvt l=20n nfin={2*m}
Nn1_t tn1 vdd sn1 vss nmos_lvt l=20n nfin={2*m}
Nn1_d sn1 gn vss vss nmos_lvt l=20n nfin={2*m}
Nn2_c nd zpd2 tn2 vss nmos_lvt l=20n nfin={4*m}
Nn2_t tn2 vdd sn2 vss nmos_lvt l=20n nfin={4*m}
Nn2_d sn2 gn vss vss nmos_lvt l=20n nfin={4*m}
Nn3_c nd zpd3 tn3 vss nmos_lvt l=20n nfin={8*m}
Nn3_t tn3 vdd sn3 vss nmos_lvt l=20n nfin={8*m}
Nn3_d sn3 gn vss vss nmos_lvt l=20n nfin={8*m}
Nn4_c nd zpd4 tn4 vss nmos_lvt l=20n nfin={16*m}
Nn4_t tn4 vdd sn4 vss nmos_lvt l=20n nfin={16*m}
Nn4_d sn4 gn vss vss nmos_lvt l=20n nfin={16*m}
Nn5_c nd zpd5 tn5 vss nmos_lvt l=20n nfin={32*m}
Nn5_t tn5 vdd sn5 vss nmos_lvt l=20n nfin={32*m}
Nn5_d sn5 gn vss vss nmos_lvt l=20n nfin={32*m}
Nn6_c nd zpd6 tn6 vss nmos_lvt l=20n nfin={64*m}
Nn6_t tn6 vdd sn6 vss nmos_lvt l=20n nfin={64*m}
Nn6_d sn6 gn vss vss nmos_lvt l=20n nfin={64*m}

* ---- PULL-UP
* The pull-up code arrives inverted (zpubK), from one inverter a bit in the parent. Every bit is an
* equal pair of code switch and data device, about 0.58 of a base unit (one data fin behind six
* switch fins).
Npb_c nu vss spb vdd pmos_lvt l=20n nfin={204*m}   $ base code switch tied on, 6x its data device
Npb_d spb gp vdd vdd pmos_lvt l=20n nfin={34*m}    $ base data device: 34 units put the ff code near 13 with the step at code 0 at 1.7 %
Np0_c nu zpub0 sp0 vdd pmos_lvt l=20n nfin={1*m}   $ bit 0 code switch, one fin
Np0_d sp0 gp vdd vdd pmos_lvt l=20n nfin={1*m}   $ bit 0 data device
Np1_c nu zpub1 sp1 vdd pmos_lvt l=20n nfin={2*m}
Np1_d sp1 gp vdd vdd pmos_lvt l=20n nfin={2*m}
Np2_c nu zpub2 sp2 vdd pmos_lvt l=20n nfin={4*m}
Np2_d sp2 gp vdd vdd pmos_lvt l=20n nfin={4*m}
Np3_c nu zpub3 sp3 vdd pmos_lvt l=20n nfin={8*m}
Np3_d sp3 gp vdd vdd pmos_lvt l=20n nfin={8*m}
Np4_c nu zpub4 sp4 vdd pmos_lvt l=20n nfin={16*m}
Np4_d sp4 gp vdd vdd pmos_lvt l=20n nfin={16*m}
Np5_c nu zpub5 sp5 vdd pmos_lvt l=20n nfin={32*m}
Np5_d sp5 gp vdd vdd pmos_lvt l=20n nfin={32*m}
Np6_c nu zpub6 sp6 vdd pmos_lvt l=20n nfin={64*m}
Np6_d sp6 gp vdd vdd pmos_lvt l=20n nfin={64*m}

* ---- WIRE LOADS
* Every local net carries twice the wire load, the layout stand-in for the drawn and extracted leg.
Cw_pad pad vss {2*wload*cscale*m}
Cw_nd nd vss {2*wload*cscale*m}
Cw_nu nu vss {2*wload*cscale*m}
Cw_snb snb vss {2*wload*cscale*m}
Cw_spb spb vss {2*wload*cscale*m}
Cw_tn0 tn0 vss {2*wload*cscale*m}
Cw_tn1 tn1 vss {2*wload*cscale*m}
Cw_tn2 tn2 vss {2*wload*cscale*m}
Cw_tn3 tn3 vss {2*wload*cscale*m}
Cw_tn4 tn4 vss {2*wload*cscale*m}
Cw_tn5 tn5 vss {2*wload*cscale*m}
Cw_tn6 tn6 vss {2*wload*cscale*m}
Cw_sn0 sn0 vss {2*wload*cscale*m}
Cw_sn1 sn1 vss {2*wload*cscale*m}
Cw_sn2 sn2 vss {2*wload*cscale*m}
Cw_sn3 sn3 vss {2*wload*cscale*m}
Cw_sn4 sn4 vss {2*wload*cscale*m}
Cw_sn5 sn5 vss {2*wload*cscale*m}
Cw_sn6 sn6 vss {2*wload*cscale*m}
Cw_sp0 sp0 vss {2*wload*cscale*m}
Cw_sp1 sp1 vss {2*wload*cscale*m}
Cw_sp2 sp2 vss {2*wload*cscale*m}
Cw_sp3 sp3 vss {2*wload*cscale*m}
Cw_sp4 sp4 vss {2*wload*cscale*m}
Cw_sp5 sp5 vss {2*wload*cscale*m}
Cw_sp6 sp6 vss {2*wload*cscale*m}
Cw_zpub0 zpub0 vss {2*wload*cscale*m}
Cw_zpub1 zpub1 vss {2*wload*cscale*m}
Cw_zpub2 zpub2 vss {2*wload*cscale*m}
Cw_zpub3 zpub3 vss {2*wload*cscale*m}
Cw_zpub4 zpub4 vss {2*wload*cscale*m}
Cw_zpub5 zpub5 vss {2*wload*cscale*m}
Cw_zpub6 zpub6 vss {2*wload*cscale*m}
.ends drvleg
