slicer bench: clk-to-q at 10, 50 and 200 mV, decisions, kick charge on inn, clk capacitance, supply
* Run: signoff sim signoff/coolant_dq.toml slicer --corner tt (signoff supplies models, corner, cell)
*
* inn = 0.50 V from an ideal source (stands for VREF). inp = inn + dv, dv changing once a clock
* period in the middle of the low (precharge) phase, with a 10 ps ramp.
* Clock: 4 GHz, 0..vdd, 20 ps edges, 50 % duty; rising edge k (k = 1..10) crosses vdd/2 at k x 250 ps.
* dv for decision k: -200 (sets q = 0), +10, -10, +50, -50, +200, -200, -10 (q stays 0), +10, +10
* (q stays 1) mV, so every overdrive is seen with q rising and q falling.
* Figures:
*   tcq_10mv_ps   clk rising at vdd/2 to q crossing vdd/2, worst of decisions 2, 3 and 9 (+-10 mV)
*   tcq_50mv_ps   the same for decisions 4 and 5; tcq_200mv_ps for decisions 6 and 7
*   errors        decisions 2..10 where q (sampled 200 ps after the edge, at vdd/2) is not the sign
*                 of dv, plus those where qb is not the complement of q
*   kick_fc       charge drawn from the inn source per decision: the running integral of the inn
*                 source's current over one clock period (edge - 10 ps to edge + 240 ps), its largest
*                 minus its smallest value (the charge leaves at evaluation and comes back at
*                 precharge, so the net over a whole period is near zero); worst of decisions 2..10
*   cclk_ff       charge drawn from the clock source over a rising edge (edge - 10 ps to edge + 110 ps),
*                 divided by vdd, mean of edges 2..9
*   idd_ua        mean current of the slicer's supply over decisions 2..10 (clock source not counted)
* Loads: q 1 fF (the logic's capture flop, stated), qb open.

.param vdd_half={vdd/2}
Vsup vsup 0 {vdd}
Vh vh 0 {vdd_half}
Vinn inn 0 0.5
Vclk clk 0 pulse(0 {vdd} 240p 20p 20p 105p 250p)
Vinp inp 0 pwl(0 0.30 370p 0.30 380p 0.51 620p 0.51 630p 0.49 870p 0.49 880p 0.55
+ 1120p 0.55 1130p 0.45 1370p 0.45 1380p 0.70 1620p 0.70 1630p 0.30 1870p 0.30 1880p 0.49
+ 2120p 0.49 2130p 0.51 2600p 0.51)

X1 inp inn clk q qb vsup 0 slicer
Cq q 0 1f

.control
tran 0.2p 2.6n
let vhv = v(vh)[0]
let vddv = 2*vhv
* clk-to-q
meas tran t2 trig v(clk) val=$&vhv td=490p rise=1 targ v(q) val=$&vhv td=490p rise=1
meas tran t3 trig v(clk) val=$&vhv td=740p rise=1 targ v(q) val=$&vhv td=740p fall=1
meas tran t9 trig v(clk) val=$&vhv td=2240p rise=1 targ v(q) val=$&vhv td=2240p rise=1
meas tran t4 trig v(clk) val=$&vhv td=990p rise=1 targ v(q) val=$&vhv td=990p rise=1
meas tran t5 trig v(clk) val=$&vhv td=1240p rise=1 targ v(q) val=$&vhv td=1240p fall=1
meas tran t6 trig v(clk) val=$&vhv td=1490p rise=1 targ v(q) val=$&vhv td=1490p rise=1
meas tran t7 trig v(clk) val=$&vhv td=1740p rise=1 targ v(q) val=$&vhv td=1740p fall=1
let tcq10 = 1e12*((t2 gt t3)*t2 + (t3 ge t2)*t3)
let tcq10 = (t9*1e12 gt tcq10)*t9*1e12 + (t9*1e12 <= tcq10)*tcq10
let tcq50 = 1e12*((t4 gt t5)*t4 + (t5 ge t4)*t5)
let tcq200 = 1e12*((t6 gt t7)*t6 + (t7 ge t6)*t7)
echo "tcq_10mv_ps = $&tcq10"
echo "tcq_50mv_ps = $&tcq50"
echo "tcq_200mv_ps = $&tcq200"
* decisions, sampled 200 ps after each edge
meas tran q2 find v(q) at=700p
meas tran q3 find v(q) at=950p
meas tran q4 find v(q) at=1200p
meas tran q5 find v(q) at=1450p
meas tran q6 find v(q) at=1700p
meas tran q7 find v(q) at=1950p
meas tran q8 find v(q) at=2200p
meas tran q9 find v(q) at=2450p
meas tran q10 find v(q) at=2590p
meas tran b2 find v(qb) at=700p
meas tran b3 find v(qb) at=950p
meas tran b4 find v(qb) at=1200p
meas tran b5 find v(qb) at=1450p
meas tran b6 find v(qb) at=1700p
meas tran b7 find v(qb) at=1950p
meas tran b8 find v(qb) at=2200p
meas tran b9 find v(qb) at=2450p
meas tran b10 find v(qb) at=2590p
let e_q = abs((q2 gt vhv) - 1) + abs((q3 gt vhv) - 0) + abs((q4 gt vhv) - 1) + abs((q5 gt vhv) - 0) + abs((q6 gt vhv) - 1) + abs((q7 gt vhv) - 0) + abs((q8 gt vhv) - 0) + abs((q9 gt vhv) - 1) + abs((q10 gt vhv) - 1)
let e_b = ((q2 gt vhv) eq (b2 gt vhv)) + ((q3 gt vhv) eq (b3 gt vhv)) + ((q4 gt vhv) eq (b4 gt vhv)) + ((q5 gt vhv) eq (b5 gt vhv)) + ((q6 gt vhv) eq (b6 gt vhv)) + ((q7 gt vhv) eq (b7 gt vhv)) + ((q8 gt vhv) eq (b8 gt vhv)) + ((q9 gt vhv) eq (b9 gt vhv)) + ((q10 gt vhv) eq (b10 gt vhv))
let errs = e_q + e_b
echo "errors = $&errs"
* kick charge on inn: running charge drawn from the inn source
let qk = integ(-i(vinn))
meas tran kx2 max qk from=490p to=740p
meas tran kn2 min qk from=490p to=740p
meas tran kx3 max qk from=740p to=990p
meas tran kn3 min qk from=740p to=990p
meas tran kx4 max qk from=990p to=1240p
meas tran kn4 min qk from=990p to=1240p
meas tran kx5 max qk from=1240p to=1490p
meas tran kn5 min qk from=1240p to=1490p
meas tran kx6 max qk from=1490p to=1740p
meas tran kn6 min qk from=1490p to=1740p
meas tran kx7 max qk from=1740p to=1990p
meas tran kn7 min qk from=1740p to=1990p
meas tran kx8 max qk from=1990p to=2240p
meas tran kn8 min qk from=1990p to=2240p
meas tran kx9 max qk from=2240p to=2490p
meas tran kn9 min qk from=2240p to=2490p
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
* clock input capacitance: charge over the rising edge / vdd, edges 2..9
let iclk = -i(vclk)
meas tran c2 integ iclk from=490p to=610p
meas tran c3 integ iclk from=740p to=860p
meas tran c4 integ iclk from=990p to=1110p
meas tran c5 integ iclk from=1240p to=1360p
meas tran c6 integ iclk from=1490p to=1610p
meas tran c7 integ iclk from=1740p to=1860p
meas tran c8 integ iclk from=1990p to=2110p
meas tran c9 integ iclk from=2240p to=2360p
let cclk = 1e15*(c2 + c3 + c4 + c5 + c6 + c7 + c8 + c9)/8/vddv
echo "cclk_ff = $&cclk"
* supply current at 4 GHz
meas tran isup avg i(vsup) from=490p to=2490p
let idd = -1e6*isup
echo "idd_ua = $&idd"
.endc
.end
