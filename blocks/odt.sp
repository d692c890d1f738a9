* odt: 60 ohm receive termination, four drvleg pull-ups (parent)
.subckt odt pad en zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpu6 vdd vss
Nenp enb en vdd vdd pmos_lvt l=20n nfin=2   $ en inverter: static enable, drives ~640 data fins (~26 fF) within ~0.2 ns, far inside the 5 ns resume slot
Nenn enb en vss vss nmos_lvt l=20n nfin=2   $ en inverter pull-down, same reason
Xt enb vss zpub0 zpub1 zpub2 zpub3 zpub4 zpub5 zpub6 vss vss vss vss vss vss vss pad vdd vss drvleg m=4 $ four termination legs (pull-up only)
* ---- PULL-UP CODE INVERTERS
* The legs' code PMOS switches take zpuK inverted, so one inverter a bit serves every leg.
Nzi0n zpub0 zpu0 vss vss nmos_lvt l=20n nfin=4   $ one fin a leg, as each leg's own inverter had
Nzi0p zpub0 zpu0 vdd vdd pmos_lvt l=20n nfin=4   $ one fin a leg, as each leg's own inverter had
Nzi1n zpub1 zpu1 vss vss nmos_lvt l=20n nfin=4   $ one fin a leg, as each leg's own inverter had
Nzi1p zpub1 zpu1 vdd vdd pmos_lvt l=20n nfin=4   $ one fin a leg, as each leg's own inverter had
Nzi2n zpub2 zpu2 vss vss nmos_lvt l=20n nfin=4   $ one fin a leg, as each leg's own inverter had
Nzi2p zpub2 zpu2 vdd vdd pmos_lvt l=20n nfin=4   $ one fin a leg, as each leg's own inverter had
Nzi3n zpub3 zpu3 vss vss nmos_lvt l=20n nfin=4   $ one fin a leg, as each leg's own inverter had
Nzi3p zpub3 zpu3 vdd vdd pmos_lvt l=20n nfin=4   $ one fin a leg, as each leg's own inverter had
Nzi4n zpub4 zpu4 vss vss nmos_lvt l=20n nfin=4   $ one fin a leg, as each leg's own inverter had
Nzi4p zpub4 zpu4 vdd vdd pmos_lvt l=20n nfin=4   $ one fin a leg, as each leg's own inverter had
Nzi5n zpub5 zpu5 vss vss nmos_lvt l=20n nfin=4   $ one fin a leg, as each leg's own inverter had
Nzi5p zpub5 zpu5 vdd vdd pmos_lvt l=20n nfin=4   $ one fin a leg, as each leg's own inverter had
Nzi6n zpub6 zpu6 vss vss nmos_lvt l=20n nfin=4   $ one fin a leg, as each leg's own inverter had
Nzi6p zpub6 zpu6 vdd vdd pmos_lvt l=20n nfin=4   $ one fin a leg, as each leg's own inverter had
Cw_enb enb vss {wload*cscale}   $ local wire load
.ends odt
