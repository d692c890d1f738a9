* drv: the segmented 40 ohm POD output driver, six drvleg legs in parallel (parent; .include it).
* Ports: gp0 gp1 gp2 gp3 gn0 gn1 gn2 gn3 zpu0..zpu5 zpd0..zpd5 pad vdd vss
*   gpS / gnS  pull-up / pull-down data gates of segment S (from predrv; gp 0 = on, gn 1 = on)
*   zpuK/zpdK  ZQ codes, shared by every leg (ZQ alone sets impedance)
* Segments: 2/1/1/2 legs. Segment 0 (main, 2 legs = 1/3 of the drive) switches first; segments 1..3
* follow early or late as predrv orders them, and all end on, so the settled impedance is 240/6 =
* 40 ohm whatever the slew code. A first step of 1/3 and a last of 1/3 with two 1/6 steps between
* keeps every step of the falling pad smaller than the span of one segment's gate edge (design
* review R2), so the pad has no plateau between 15 and 85 % (see the tx bench's dwell_ps).
* The pad net's wire load sits in each leg (every leg's pad port carries it).
* Simulated: benches/drvleg_tb.sp (ron_pu_ohm, ron_pd_ohm) and benches/tx_tb.sp at tt, ss, ff.
.subckt drv gp0 gp1 gp2 gp3 gn0 gn1 gn2 gn3 zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 pad vdd vss
Xl0a gp0 gn0 zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 pad vdd vss drvleg $ segment 0, leg a (main)
Xl0b gp0 gn0 zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 pad vdd vss drvleg $ segment 0, leg b (main)
Xl1  gp1 gn1 zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 pad vdd vss drvleg $ segment 1, one leg
Xl2  gp2 gn2 zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 pad vdd vss drvleg $ segment 2, one leg
Xl3a gp3 gn3 zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 pad vdd vss drvleg $ segment 3, leg a
Xl3b gp3 gn3 zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 pad vdd vss drvleg $ segment 3, leg b
.ends drv
