* channel: fixed bench model of the DQ/DQS path, controller package -> board trace -> DRAM package.
* Ports: in out (reference node 0). No transistors; fixed values, the same at every corner (not
* scaled by rscale/cscale). The pads (200 fF + wire load) are not part of it: benches add a `pad`
* cell at each end.
*
* Form: an RLGC ladder of Gamma sections (series Z, then shunt Y), 0.15 mm each:
*   Z = j w l + rdc + sum_k (Rk || Lk)          skin loss: R(f) ~ rdc * sqrt(1 + f/12.5 MHz)
*   Y = j w c + sum_k (Rdk -- Cdk in series)    dielectric loss: G(f) ~ g1 * f/1 GHz
* Section (phase) delay: 1.00 ps at 4 GHz, 0.81..0.84 ps at the top of a 10 ps edge's
* spectrum; more below 4 GHz (about 1.2 ps at 1 GHz), where a section is electrically tiny.
* Skin branches (our own least-squares fit of R = rdc*sqrt(1 + f/fs), fs = 12.5 MHz, about the
* onset in 1 oz copper; branch k: Rk = ak*rdc, corner fk = Rk/(2 pi Lk)):
*   fk = 0.171, 1.65, 13.2 GHz; ak = 4.95, 10.6, 33.1.
* Dielectric branches (our own least-squares fit of G = g1*f/1GHz; branch k: 1/Rdk = gk*g1,
* corner fk = 1/(2 pi Rdk Cdk)):
*   fk = 0.234, 2.00, 17.0 GHz; gk = 0.388, 2.58, 28.3.
* One board section simulated in ngspice (.ac, open and short): R within 2.4 % and G within 3.1 %
* of these targets over 0.2..20 GHz. The branches are causal: below their corners they add
* inductance (skin) and capacitance (dielectric), so the line is slower at low frequency, as a
* real lossy line is (group delay pad to pad: 155 ps at 1 GHz, 137 ps at 4 GHz, 120 ps at 16 GHz).
* l and c are the high-frequency inductance and capacitance per mm, set so that, with the branches'
* inductance and capacitance at 4 GHz added, each kind has Z0 = 45 ohm and 6.67 ps/mm at 4 GHz
* (our own choice, for the specification's 45 ohm channel).
*
* A short stand-in for a longer route: 140 sections, 21 mm, 140 ps at 4 GHz, with the loss per
* mm raised so that the ladder with its two pads loses 5.1 dB at 4 GHz (the specification's 5 dB
* channel). Equivalent loss tangent at 4 GHz: 0.13 board, 0.065 package, several times a real
* laminate's: a real route of this loss is several times longer. The short delay keeps the size
* down for the lane, which simulates three copies: per section 8 nodes and 4 inductors, per copy
* 1680 equations (a 40 ns transient of one copy at 0.5 ps steps: about 21 s of CPU).
*
* Simulated at tt (benches/channel.sp, .ac, a pad at each end, both ports 45 ohm): insertion loss
* 3.28 dB at 2 GHz, 5.13 dB at 4 GHz, 8.65 dB at 8 GHz; group delay 137 ps at 4 GHz; board |Z0|
* 45.6 ohm and package |Z0| 45.5 ohm at 4 GHz; DC resistance 1.92 ohm. tests/test_channel.py
* checks the transient pulse response against the IFFT of the .ac transfer function.

* One section, len mm long.
*   l [H/mm], c [F/mm]: high-frequency values;  rdc [ohm/mm];  g1 [S/mm] at 1 GHz.
.subckt ch_sec a b params: len=0.15 l=0.258n c=0.113p rdc=0.08 g1=0.12m
.param twopi=6.283185307                         $ ngspice expressions have no pi
L0 a n1 {l*len}                                  $ external inductance of the section
R0 n1 n2 {rdc*len}                               $ DC resistance of the section
R1 n2 n3 {4.95*rdc*len}                          $ skin branch 1, corner 0.171 GHz
L1 n2 n3 {4.95*rdc*len/(twopi*0.171e9)}          $ with R1, the 0.171 GHz corner
R2 n3 n4 {10.6*rdc*len}                          $ skin branch 2, corner 1.65 GHz
L2 n3 n4 {10.6*rdc*len/(twopi*1.65e9)}           $ with R2, the 1.65 GHz corner
R3 n4 b {33.1*rdc*len}                           $ skin branch 3, corner 13.2 GHz
L3 n4 b {33.1*rdc*len/(twopi*13.2e9)}            $ with R3, the 13.2 GHz corner
C0 b 0 {c*len}                                   $ high-frequency capacitance of the section
Rd1 b d1 {1/(0.388*g1*len)}                      $ dielectric branch 1, corner 0.234 GHz
Cd1 d1 0 {0.388*g1*len/(twopi*0.234e9)}          $ with Rd1, the 0.234 GHz corner
Rd2 b d2 {1/(2.58*g1*len)}                       $ dielectric branch 2, corner 2.00 GHz
Cd2 d2 0 {2.58*g1*len/(twopi*2.00e9)}            $ with Rd2, the 2.00 GHz corner
Rd3 b d3 {1/(28.3*g1*len)}                       $ dielectric branch 3, corner 17.0 GHz
Cd3 d3 0 {28.3*g1*len/(twopi*17.0e9)}            $ with Rd3, the 17.0 GHz corner
.ends ch_sec

* Package section (controller and DRAM packages alike): thin substrate copper, so a higher rdc;
* build-up film, so a lower g1 than the board.
*   l = 0.2373 nH/mm, c = 0.1306 pF/mm, rdc = 0.12 ohm/mm, g1 = 0.060 mS/mm
.subckt ch_sec_pkg a b
X1 a b ch_sec len=0.15 l=0.2373n c=0.1306p rdc=0.12 g1=0.060m
.ends ch_sec_pkg

* Board trace (stripline).
*   l = 0.2582 nH/mm, c = 0.1130 pF/mm, rdc = 0.080 ohm/mm, g1 = 0.120 mS/mm
.subckt ch_sec_brd a b
X1 a b ch_sec len=0.15 l=0.2582n c=0.1130p rdc=0.08 g1=0.120m
.ends ch_sec_brd

* 10 sections (1.5 mm, about 10 ps at 4 GHz) of package or of board.
.subckt ch_pkg10 a b
X1 a s1 ch_sec_pkg
X2 s1 s2 ch_sec_pkg
X3 s2 s3 ch_sec_pkg
X4 s3 s4 ch_sec_pkg
X5 s4 s5 ch_sec_pkg
X6 s5 s6 ch_sec_pkg
X7 s6 s7 ch_sec_pkg
X8 s7 s8 ch_sec_pkg
X9 s8 s9 ch_sec_pkg
X10 s9 b ch_sec_pkg
.ends ch_pkg10

.subckt ch_brd10 a b
X1 a s1 ch_sec_brd
X2 s1 s2 ch_sec_brd
X3 s2 s3 ch_sec_brd
X4 s3 s4 ch_sec_brd
X5 s4 s5 ch_sec_brd
X6 s5 s6 ch_sec_brd
X7 s6 s7 ch_sec_brd
X8 s7 s8 ch_sec_brd
X9 s8 s9 ch_sec_brd
X10 s9 b ch_sec_brd
.ends ch_brd10

* A package (controller or DRAM): 3.0 mm, 20 sections, about 20 ps at 4 GHz.
.subckt ch_pkg a b
X1 a m ch_pkg10
X2 m b ch_pkg10
.ends ch_pkg

* Board trace: 15 mm, 100 sections, about 100 ps at 4 GHz.
.subckt ch_board a b
X1 a m1 ch_brd10
X2 m1 m2 ch_brd10
X3 m2 m3 ch_brd10
X4 m3 m4 ch_brd10
X5 m4 m5 ch_brd10
X6 m5 m6 ch_brd10
X7 m6 m7 ch_brd10
X8 m7 m8 ch_brd10
X9 m8 m9 ch_brd10
X10 m9 b ch_brd10
.ends ch_board

.subckt channel in out
Xcpkg in ball_c ch_pkg          $ controller package
Xbrd ball_c ball_d ch_board     $ board trace
Xdpkg ball_d out ch_pkg         $ DRAM package
.ends channel
