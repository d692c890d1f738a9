* odt: 60 ohm POD receive termination to VDDQ, four drvleg pull-ups in parallel (parent; .include it).
* Ports: pad en zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 vdd vss
*   en     1 = termination on; 0 = off (idle); static 0/vdd
*   zpuK   the ZQ pull-up code, shared with the driver (the legs are drvleg's design, so the same
*          code that makes a driver pull-up leg 240 ohm makes each termination leg 240 ohm)
*   pad    the receive pad
* Each leg's pull-down is held off (gn = vss, its code all 0), so only the pull-ups and their series
* resistors hang on the pad. 4 x 240 ohm = 60 ohm.
* Simulated: benches/odt_tb.sp (signoff bench odt) at tt, ss, ff: rtt_ohm, idle_ua.
.subckt odt pad en zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 vdd vss
Nenp enb en vdd vdd pmos_lvt l=20n nfin=2   $ en inverter: static enable, drives ~390 data fins (~16 fF) within ~0.1 ns, far inside the 5 ns resume slot
Nenn enb en vss vss nmos_lvt l=20n nfin=2   $ en inverter pull-down, same reason
Xt0 enb vss zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 vss vss vss vss vss vss pad vdd vss drvleg $ termination leg 0 (pull-up only)
Xt1 enb vss zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 vss vss vss vss vss vss pad vdd vss drvleg $ termination leg 1
Xt2 enb vss zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 vss vss vss vss vss vss pad vdd vss drvleg $ termination leg 2
Xt3 enb vss zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 vss vss vss vss vss vss pad vdd vss drvleg $ termination leg 3
Cw_enb enb vss {wload*cscale}   $ local wire load
.ends odt
