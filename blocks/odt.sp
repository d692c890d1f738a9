* odt: 60 ohm receive termination, four drvleg pull-ups (parent)
.subckt odt pad en zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 vdd vss
Nenp enb en vdd vdd pmos_lvt l=20n nfin=2   $ en inverter: static enable, drives ~390 data fins (~16 fF) within ~0.1 ns, far inside the 5 ns resume slot
Nenn enb en vss vss nmos_lvt l=20n nfin=2   $ en inverter pull-down, same reason
Xt0 enb vss zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 vss vss vss vss vss vss pad vdd vss drvleg $ termination leg 0 (pull-up only)
Xt1 enb vss zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 vss vss vss vss vss vss pad vdd vss drvleg $ termination leg 1
Xt2 enb vss zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 vss vss vss vss vss vss pad vdd vss drvleg $ termination leg 2
Xt3 enb vss zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 vss vss vss vss vss vss pad vdd vss drvleg $ termination leg 3
Cw_enb enb vss {wload*cscale}   $ local wire load
.ends odt
