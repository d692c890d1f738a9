* drv: segmented 40 ohm POD driver, six drvleg legs (parent)
.subckt drv gp0 gp1 gp2 gp3 gn0 gn1 gn2 gn3 zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpu6 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 zpd6 pad vdd vss
* SEGMENTS 2/1/1/2
* Each step of the falling pad stays smaller than one segment's gate edge, and segment 0 alone
* leaves the pad near 66 % of the swing, so the 80 % and 20 % crossings sit inside a step.
Xl0 gp0 gn0 zpub0 zpub1 zpub2 zpub3 zpub4 zpub5 zpub6 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 zpd6 pad vdd vss drvleg m=2 $ segment 0, two legs
Xl1 gp1 gn1 zpub0 zpub1 zpub2 zpub3 zpub4 zpub5 zpub6 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 zpd6 pad vdd vss drvleg $ segment 1
Xl2 gp2 gn2 zpub0 zpub1 zpub2 zpub3 zpub4 zpub5 zpub6 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 zpd6 pad vdd vss drvleg $ segment 2
Xl3 gp3 gn3 zpub0 zpub1 zpub2 zpub3 zpub4 zpub5 zpub6 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 zpd6 pad vdd vss drvleg m=2 $ segment 3, two legs
* ---- PULL-UP CODE INVERTERS
* The legs' code PMOS switches take zpuK inverted, so one inverter a bit serves every leg.
Nzi0n zpub0 zpu0 vss vss nmos_lvt l=20n nfin=6   $ one fin a leg, as each leg's own inverter had
Nzi0p zpub0 zpu0 vdd vdd pmos_lvt l=20n nfin=6   $ one fin a leg, as each leg's own inverter had
Nzi1n zpub1 zpu1 vss vss nmos_lvt l=20n nfin=6   $ one fin a leg, as each leg's own inverter had
Nzi1p zpub1 zpu1 vdd vdd pmos_lvt l=20n nfin=6   $ one fin a leg, as each leg's own inverter had
Nzi2n zpub2 zpu2 vss vss nmos_lvt l=20n nfin=6   $ one fin a leg, as each leg's own inverter had
Nzi2p zpub2 zpu2 vdd vdd pmos_lvt l=20n nfin=6   $ one fin a leg, as each leg's own inverter had
Nzi3n zpub3 zpu3 vss vss nmos_lvt l=20n nfin=6   $ one fin a leg, as each leg's own inverter had
Nzi3p zpub3 zpu3 vdd vdd pmos_lvt l=20n nfin=6   $ one fin a leg, as each leg's own inverter had
Nzi4n zpub4 zpu4 vss vss nmos_lvt l=20n nfin=6   $ one fin a leg, as each leg's own inverter had
Nzi4p zpub4 zpu4 vdd vdd pmos_lvt l=20n nfin=6   $ one fin a leg, as each leg's own inverter had
Nzi5n zpub5 zpu5 vss vss nmos_lvt l=20n nfin=6   $ one fin a leg, as each leg's own inverter had
Nzi5p zpub5 zpu5 vdd vdd pmos_lvt l=20n nfin=6   $ one fin a leg, as each leg's own inverter had
Nzi6n zpub6 zpu6 vss vss nmos_lvt l=20n nfin=6   $ one fin a leg, as each leg's own inverter had
Nzi6p zpub6 zpu6 vdd vdd pmos_lvt l=20n nfin=6   $ one fin a leg, as each leg's own inverter had
.ends drv
