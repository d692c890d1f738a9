* drv: segmented 40 ohm POD driver, six drvleg legs (parent)
.subckt drv gp0 gp1 gp2 gp3 gn0 gn1 gn2 gn3 zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 pad vdd vss
* SEGMENTS 2/1/1/2
* Each step of the falling pad stays smaller than one segment's gate edge, and segment 0 alone
* leaves the pad near 66 % of the swing, so the 80 % and 20 % crossings sit inside a step.
Xl0a gp0 gn0 zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 pad vdd vss drvleg $ segment 0, leg a
Xl0b gp0 gn0 zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 pad vdd vss drvleg $ segment 0, leg b
Xl1  gp1 gn1 zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 pad vdd vss drvleg $ segment 1
Xl2  gp2 gn2 zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 pad vdd vss drvleg $ segment 2
Xl3a gp3 gn3 zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 pad vdd vss drvleg $ segment 3, leg a
Xl3b gp3 gn3 zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 pad vdd vss drvleg $ segment 3, leg b
.ends drv
