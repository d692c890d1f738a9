slicer bench: clk-to-q at 10, 50 and 200 mV, decisions, kick charge on inn, clk charge, supply
.include benches/drivers.sp

* SUPPLIES
.param vdd_half={vdd/2}
Vsup vsup 0 {vdd}   $ the slicer under test
Vdum vdum 0 {vdd}   $ the phase's other 7 slicers
Vlog vlog 0 {vdd}   $ bench buffer, dqsdly and the kit flops
Vh vh 0 {vdd_half}
Vhi hi 0 {vdd}
Vlo lo 0 0

* STROBE
* A 4 GHz bench source through a kit-sized buffer into dqsdly at code 32, en high, and out_r as the
* clock of the phase's 8 slicers and of the logic's 8 capture flops. The source's delay is set after
* a first run so that out_r rises at vdd/2 at multiples of 250 ps (decision k at (k + 2) x 250 ps).
* out_f is left open because its output stage does not load out_r.
Vsrc src 0 pulse(0 {vdd} 0 20p 20p 105p 250p)
Xbuf src dqs vlog 0 bufx4
Xdly dqs hi lo lo lo lo lo lo hi lo lo clk_r clk_f vlog 0 dqsdly
Vam clk_r clk 0   $ ammeter: the charge drawn by the clock pin of the slicer under test

* PHASE LOAD ON OUT_R
Xdum inpd innd clk_r qd qbd vdum 0 slicer m=7   $ inputs held so that q decides 1
Vinpd inpd 0 0.55
Vinnd innd 0 0.45
Xc1 0 vlog clk_r lo cq1 DFFHQNx1_ASAP7_75t_L
Xc2 0 vlog clk_r lo cq2 DFFHQNx1_ASAP7_75t_L
Xc3 0 vlog clk_r lo cq3 DFFHQNx1_ASAP7_75t_L
Xc4 0 vlog clk_r lo cq4 DFFHQNx1_ASAP7_75t_L
Xc5 0 vlog clk_r lo cq5 DFFHQNx1_ASAP7_75t_L
Xc6 0 vlog clk_r lo cq6 DFFHQNx1_ASAP7_75t_L
Xc7 0 vlog clk_r lo cq7 DFFHQNx1_ASAP7_75t_L
Xc8 0 vlog clk_r lo cq8 DFFHQNx1_ASAP7_75t_L

* SLICER UNDER TEST
* inn = 0.50 V stands for VREF. inp = inn + dv, with dv for decisions 1..10 of -200, +10, -10, +50,
* -50, +200, -200, -10, +10, +10 mV, so every overdrive is seen with q rising and with q falling.
* dv moves in the middle of each precharge phase, over 10 ps. q drives the D pin of its capture
* flop, whose clock is held low.
Vinn inn 0 0.5
Vinp inp 0 pwl(0 0.30 930p 0.30 940p 0.51 1180p 0.51 1190p 0.49 1430p 0.49 1440p 0.55
+ 1680p 0.55 1690p 0.45 1930p 0.45 1940p 0.70 2180p 0.70 2190p 0.30 2430p 0.30 2440p 0.49
+ 2680p 0.49 2690p 0.51 3250p 0.51)
X1 inp inn clk q qb vsup 0 slicer
Xq 0 vlog lo q cqn DFFHQNx1_ASAP7_75t_L

.control
* Vectors made after an analysis live in its plot, which the next analysis replaces.
let vhv = 0
let vddv = 0
let tdel = 0

* ALIGN OUT_R TO THE DECISION GRID
tran 1p 1.2n 0 2p
let vhv = v(vh)[0]
let vddv = 2*vhv
meas tran tfirst when v(clk)=$&vhv rise=1 td=700p
let phase = tfirst - 250p*floor(tfirst/250p)
let tdel = 250p - phase
let tdel = tdel - 250p*floor(tdel/250p)
alter @vsrc[pulse] = [ 0 $&vddv $&tdel 20p 20p 105p 250p ]
tran 0.5p 3.25n 0 1p
meas tran tgrid when v(clk)=$&vhv rise=1 td=990p
let grid_err = 1e12*abs(tgrid - 1000p)
echo "grid_err_ps = $&grid_err"

* CLK-TO-Q
meas tran t2 trig v(clk) val=$&vhv td=990p rise=1 targ v(q) val=$&vhv td=990p rise=1
meas tran t3 trig v(clk) val=$&vhv td=1240p rise=1 targ v(q) val=$&vhv td=1240p fall=1
meas tran t9 trig v(clk) val=$&vhv td=2740p rise=1 targ v(q) val=$&vhv td=2740p rise=1
meas tran t4 trig v(clk) val=$&vhv td=1490p rise=1 targ v(q) val=$&vhv td=1490p rise=1
meas tran t5 trig v(clk) val=$&vhv td=1740p rise=1 targ v(q) val=$&vhv td=1740p fall=1
meas tran t6 trig v(clk) val=$&vhv td=1990p rise=1 targ v(q) val=$&vhv td=1990p rise=1
meas tran t7 trig v(clk) val=$&vhv td=2240p rise=1 targ v(q) val=$&vhv td=2240p fall=1
let tcq10 = 1e12*((t2 gt t3)*t2 + (t3 ge t2)*t3)
let tcq10 = (t9*1e12 gt tcq10)*t9*1e12 + (t9*1e12 <= tcq10)*tcq10
let tcq50 = 1e12*((t4 gt t5)*t4 + (t5 ge t4)*t5)
let tcq200 = 1e12*((t6 gt t7)*t6 + (t7 ge t6)*t7)
echo "tcq_10mv_ps = $&tcq10"
echo "tcq_50mv_ps = $&tcq50"
echo "tcq_200mv_ps = $&tcq200"

* DECISIONS
* q and qb are read 200 ps after each edge, while the set-reset latch holds through precharge.
meas tran q2 find v(q) at=1200p
meas tran q3 find v(q) at=1450p
meas tran q4 find v(q) at=1700p
meas tran q5 find v(q) at=1950p
meas tran q6 find v(q) at=2200p
meas tran q7 find v(q) at=2450p
meas tran q8 find v(q) at=2700p
meas tran q9 find v(q) at=2950p
meas tran q10 find v(q) at=3200p
meas tran b2 find v(qb) at=1200p
meas tran b3 find v(qb) at=1450p
meas tran b4 find v(qb) at=1700p
meas tran b5 find v(qb) at=1950p
meas tran b6 find v(qb) at=2200p
meas tran b7 find v(qb) at=2450p
meas tran b8 find v(qb) at=2700p
meas tran b9 find v(qb) at=2950p
meas tran b10 find v(qb) at=3200p
let e_q = abs((q2 gt vhv) - 1) + abs((q3 gt vhv) - 0) + abs((q4 gt vhv) - 1) + abs((q5 gt vhv) - 0) + abs((q6 gt vhv) - 1) + abs((q7 gt vhv) - 0) + abs((q8 gt vhv) - 0) + abs((q9 gt vhv) - 1) + abs((q10 gt vhv) - 1)
let e_b = ((q2 gt vhv) eq (b2 gt vhv)) + ((q3 gt vhv) eq (b3 gt vhv)) + ((q4 gt vhv) eq (b4 gt vhv)) + ((q5 gt vhv) eq (b5 gt vhv)) + ((q6 gt vhv) eq (b6 gt vhv)) + ((q7 gt vhv) eq (b7 gt vhv)) + ((q8 gt vhv) eq (b8 gt vhv)) + ((q9 gt vhv) eq (b9 gt vhv)) + ((q10 gt vhv) eq (b10 gt vhv))
let errs = e_q + e_b
echo "errors = $&errs"

* KICK CHARGE ON INN
* The running charge drawn from the inn source over each clock period (edge - 10 ps to edge + 240
* ps), largest minus smallest. The charge leaves at evaluation and comes back at precharge, so the
* net over a period is near zero. Worst of decisions 2..9.
let qk = integ(-i(vinn))
meas tran kx2 max qk from=990p to=1240p
meas tran kn2 min qk from=990p to=1240p
meas tran kx3 max qk from=1240p to=1490p
meas tran kn3 min qk from=1240p to=1490p
meas tran kx4 max qk from=1490p to=1740p
meas tran kn4 min qk from=1490p to=1740p
meas tran kx5 max qk from=1740p to=1990p
meas tran kn5 min qk from=1740p to=1990p
meas tran kx6 max qk from=1990p to=2240p
meas tran kn6 min qk from=1990p to=2240p
meas tran kx7 max qk from=2240p to=2490p
meas tran kn7 min qk from=2240p to=2490p
meas tran kx8 max qk from=2490p to=2740p
meas tran kn8 min qk from=2490p to=2740p
meas tran kx9 max qk from=2740p to=2990p
meas tran kn9 min qk from=2740p to=2990p
let kk = vector(8)
let kk[0] = kx2 - kn2
let kk[1] = kx3 - kn3
let kk[2] = kx4 - kn4
let kk[3] = kx5 - kn5
let kk[4] = kx6 - kn6
let kk[5] = kx7 - kn7
let kk[6] = kx8 - kn8
let kk[7] = kx9 - kn9
let kick = 1e15*vecmax(kk)
echo "kick_fc = $&kick"

* CLOCK PIN CHARGE
* The charge into the clock pin of the slicer under test over a rising edge (edge - 10 ps to edge +
* 110 ps), over vdd, mean of edges 2..9: its share of out_r's load as a capacitance.
let iclk = i(vam)
meas tran c2 integ iclk from=990p to=1110p
meas tran c3 integ iclk from=1240p to=1360p
meas tran c4 integ iclk from=1490p to=1610p
meas tran c5 integ iclk from=1740p to=1860p
meas tran c6 integ iclk from=1990p to=2110p
meas tran c7 integ iclk from=2240p to=2360p
meas tran c8 integ iclk from=2490p to=2610p
meas tran c9 integ iclk from=2740p to=2860p
let cclk = 1e15*(c2 + c3 + c4 + c5 + c6 + c7 + c8 + c9)/8/vddv
echo "cclk_ff = $&cclk"

* SUPPLY
* Mean current of the slicer under test at 4 GHz, decisions 2..9 (its clock charge not counted).
meas tran isup avg i(vsup) from=990p to=2990p
let idd = -1e6*isup
echo "idd_ua = $&idd"
.endc
.end
