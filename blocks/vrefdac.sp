* vrefdac: VREF generator for the byte's 16 slicers: resistor string, one-hot select, decoupling.
* Ports: code0 code1 code2 code3 code4 code5 en vref vdd vss
*   code0..code5  static CMOS code, code0 = LSB; code 0 = 0.50 VDDQ, code 63 = 0.90 VDDQ
*   en            1 = on (normal and idle: VREF stays on in idle); 0 = power-down
*   vref          reference to the slicers' inn
* String: vdd - Rtop - 64 tap cells of one 62 ohm unit each (taps s0..s63, s63 one unit below s64)
*   - Rbot - Nen - vss. Above s63: Rtop + one unit = 976.5 ohm (0.10 of the string); 63 units between
*   s0 and s63 (0.40); below s0: Rbot + Nen = 4882.5 ohm (0.50). Total 9.77 kohm: LSB = 0.40 VDDQ / 63,
*   4.44 mV at 0.70 V.
* Select: one transmission gate per tap onto vref (PMOS-heavy: over 0.45..0.67 V only the PMOS conducts),
*   gated by NAND2(lo, hi) of two 3-to-8 decoders. Each decoder output turns on late and off early
*   (break-before-make), so no two taps are ever connected together during a code change.
* Decoupling: Cdec on vref holds the kick of the slicers deciding together (see Cdec).
* Power-down (en = 0): Nen opens the string; no current flows and vref rises to vdd through the string
*   and the selected gate (vref = VDDQ while disabled).
* Simulated (benches/vrefdac_tb.sp) at tt: LSB 4.37 mV, code 33 for 0.50 V, 70.6 uA, full-scale settle
*   15.4 ns, 1-LSB settle 8.6 ns, byte kick 3.9 mV.
*
* ---- local cells
.subckt vrefdac_inv a y vdd vss
Np y a vdd vdd pmos_lvt l=20n nfin=1            $ minimum: static logic, drives a few gates
Nn y a vss vss nmos_lvt l=20n nfin=1            $ minimum
Cw y vss {wload*cscale}
.ends vrefdac_inv
.subckt vrefdac_nand2 a b y vdd vss
Npa y a vdd vdd pmos_lvt l=20n nfin=1           $ minimum: static decode
Npb y b vdd vdd pmos_lvt l=20n nfin=1           $ as Npa
Nna y a m vss nmos_lvt l=20n nfin=2             $ two in series: two fins keep the fall near the rise
Nnb m b vss vss nmos_lvt l=20n nfin=2           $ as Nna
Cw1 m vss {wload*cscale}
Cw2 y vss {wload*cscale}
.ends vrefdac_nand2
.subckt vrefdac_nor2 a b y vdd vss
Npa m a vdd vdd pmos_lvt l=20n nfin=4           $ two in series: 4 fins drive 8 tap NAND2 inputs
Npb y b m vdd pmos_lvt l=20n nfin=4             $ as Npa
Nna y a vss vss nmos_lvt l=20n nfin=2           $ turn-off path: faster than the turn-on (break-before-make)
Nnb y b vss vss nmos_lvt l=20n nfin=2           $ as Nna
Cw1 m vss {wload*cscale}
Cw2 y vss {wload*cscale}
.ends vrefdac_nor2
* 3-to-8 decoder with break-before-make outputs: y(k) = (a == k), rising only after nb(k) has been low
* for four inverter delays, falling as soon as nb(k) rises. Two-input gates only: a 2-to-4 predecode
* (NOR2) of a1..a0, then a NAND2 with a2 or its complement.
.subckt vrefdac_dec3 a0 a1 a2 y0 y1 y2 y3 y4 y5 y6 y7 vdd vss
Xi0 a0 b0 vdd vss vrefdac_inv
Xi1 a1 b1 vdd vss vrefdac_inv
Xi2 a2 b2 vdd vss vrefdac_inv
Xp0 a0 a1 p0 vdd vss vrefdac_nor2
Xp1 b0 a1 p1 vdd vss vrefdac_nor2
Xp2 a0 b1 p2 vdd vss vrefdac_nor2
Xp3 b0 b1 p3 vdd vss vrefdac_nor2
Xn0 p0 b2 nb0 vdd vss vrefdac_nand2
Xd0a nb0 d0a vdd vss vrefdac_inv
Xd0b d0a d0b vdd vss vrefdac_inv
Xd0c d0b d0c vdd vss vrefdac_inv
Xd0d d0c d0d vdd vss vrefdac_inv
Xo0 nb0 d0d y0 vdd vss vrefdac_nor2
Xn1 p1 b2 nb1 vdd vss vrefdac_nand2
Xd1a nb1 d1a vdd vss vrefdac_inv
Xd1b d1a d1b vdd vss vrefdac_inv
Xd1c d1b d1c vdd vss vrefdac_inv
Xd1d d1c d1d vdd vss vrefdac_inv
Xo1 nb1 d1d y1 vdd vss vrefdac_nor2
Xn2 p2 b2 nb2 vdd vss vrefdac_nand2
Xd2a nb2 d2a vdd vss vrefdac_inv
Xd2b d2a d2b vdd vss vrefdac_inv
Xd2c d2b d2c vdd vss vrefdac_inv
Xd2d d2c d2d vdd vss vrefdac_inv
Xo2 nb2 d2d y2 vdd vss vrefdac_nor2
Xn3 p3 b2 nb3 vdd vss vrefdac_nand2
Xd3a nb3 d3a vdd vss vrefdac_inv
Xd3b d3a d3b vdd vss vrefdac_inv
Xd3c d3b d3c vdd vss vrefdac_inv
Xd3d d3c d3d vdd vss vrefdac_inv
Xo3 nb3 d3d y3 vdd vss vrefdac_nor2
Xn4 p0 a2 nb4 vdd vss vrefdac_nand2
Xd4a nb4 d4a vdd vss vrefdac_inv
Xd4b d4a d4b vdd vss vrefdac_inv
Xd4c d4b d4c vdd vss vrefdac_inv
Xd4d d4c d4d vdd vss vrefdac_inv
Xo4 nb4 d4d y4 vdd vss vrefdac_nor2
Xn5 p1 a2 nb5 vdd vss vrefdac_nand2
Xd5a nb5 d5a vdd vss vrefdac_inv
Xd5b d5a d5b vdd vss vrefdac_inv
Xd5c d5b d5c vdd vss vrefdac_inv
Xd5d d5c d5d vdd vss vrefdac_inv
Xo5 nb5 d5d y5 vdd vss vrefdac_nor2
Xn6 p2 a2 nb6 vdd vss vrefdac_nand2
Xd6a nb6 d6a vdd vss vrefdac_inv
Xd6b d6a d6b vdd vss vrefdac_inv
Xd6c d6b d6c vdd vss vrefdac_inv
Xd6d d6c d6d vdd vss vrefdac_inv
Xo6 nb6 d6d y6 vdd vss vrefdac_nor2
Xn7 p3 a2 nb7 vdd vss vrefdac_nand2
Xd7a nb7 d7a vdd vss vrefdac_inv
Xd7b d7a d7b vdd vss vrefdac_inv
Xd7c d7b d7c vdd vss vrefdac_inv
Xd7d d7c d7d vdd vss vrefdac_inv
Xo7 nb7 d7d y7 vdd vss vrefdac_nor2
.ends vrefdac_dec3
* One tap: the string unit above the tap, its select NAND2 and inverter, its gate onto vref.
.subckt vrefdac_tap up t lo hi vref vdd vss
Ru up t {62*rscale}                             $ one LSB: 0.40 of the string / 63
Npa selb lo vdd vdd pmos_lvt l=20n nfin=2       $ NAND2: 2 fins for the 64-fin PMOS gate
Npb selb hi vdd vdd pmos_lvt l=20n nfin=2       $ as Npa
Nna selb lo m vss nmos_lvt l=20n nfin=4         $ two in series: 4 fins match the pull-up
Nnb m hi vss vss nmos_lvt l=20n nfin=4          $ as Nna
Nip sel selb vdd vdd pmos_lvt l=20n nfin=2      $ inverter for the NMOS gate
Nin sel selb vss vss nmos_lvt l=20n nfin=2      $ as Nip
Ntp t selb vref vdd pmos_lvt l=20n nfin=64      $ select PMOS: 64 fins, 180 ohm at 0.60 V ss, small beside the string's 1.05 kohm
Ntn t sel vref vss nmos_lvt l=20n nfin=16       $ select NMOS: helps only the low taps (below 0.45 V), where the PMOS is weakest
Cw1 t vss {wload*cscale}
Cw2 selb vss {wload*cscale}
Cw3 sel vss {wload*cscale}
Cw4 m vss {wload*cscale}
.ends vrefdac_tap
*
.subckt vrefdac code0 code1 code2 code3 code4 code5 en vref vdd vss
* --- decoders: lo(k) = (code2..0 == k), hi(k) = (code5..3 == k)
Xdlo code0 code1 code2 lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 vdd vss vrefdac_dec3
Xdhi code3 code4 code5 hi0 hi1 hi2 hi3 hi4 hi5 hi6 hi7 vdd vss vrefdac_dec3
* --- string
Rtop vdd s64 {914.5*rscale}                     $ with tap 63's unit: 0.10 of the string above s63
Xt63 s64 s63 lo7 hi7 vref vdd vss vrefdac_tap
Xt62 s63 s62 lo6 hi7 vref vdd vss vrefdac_tap
Xt61 s62 s61 lo5 hi7 vref vdd vss vrefdac_tap
Xt60 s61 s60 lo4 hi7 vref vdd vss vrefdac_tap
Xt59 s60 s59 lo3 hi7 vref vdd vss vrefdac_tap
Xt58 s59 s58 lo2 hi7 vref vdd vss vrefdac_tap
Xt57 s58 s57 lo1 hi7 vref vdd vss vrefdac_tap
Xt56 s57 s56 lo0 hi7 vref vdd vss vrefdac_tap
Xt55 s56 s55 lo7 hi6 vref vdd vss vrefdac_tap
Xt54 s55 s54 lo6 hi6 vref vdd vss vrefdac_tap
Xt53 s54 s53 lo5 hi6 vref vdd vss vrefdac_tap
Xt52 s53 s52 lo4 hi6 vref vdd vss vrefdac_tap
Xt51 s52 s51 lo3 hi6 vref vdd vss vrefdac_tap
Xt50 s51 s50 lo2 hi6 vref vdd vss vrefdac_tap
Xt49 s50 s49 lo1 hi6 vref vdd vss vrefdac_tap
Xt48 s49 s48 lo0 hi6 vref vdd vss vrefdac_tap
Xt47 s48 s47 lo7 hi5 vref vdd vss vrefdac_tap
Xt46 s47 s46 lo6 hi5 vref vdd vss vrefdac_tap
Xt45 s46 s45 lo5 hi5 vref vdd vss vrefdac_tap
Xt44 s45 s44 lo4 hi5 vref vdd vss vrefdac_tap
Xt43 s44 s43 lo3 hi5 vref vdd vss vrefdac_tap
Xt42 s43 s42 lo2 hi5 vref vdd vss vrefdac_tap
Xt41 s42 s41 lo1 hi5 vref vdd vss vrefdac_tap
Xt40 s41 s40 lo0 hi5 vref vdd vss vrefdac_tap
Xt39 s40 s39 lo7 hi4 vref vdd vss vrefdac_tap
Xt38 s39 s38 lo6 hi4 vref vdd vss vrefdac_tap
Xt37 s38 s37 lo5 hi4 vref vdd vss vrefdac_tap
Xt36 s37 s36 lo4 hi4 vref vdd vss vrefdac_tap
Xt35 s36 s35 lo3 hi4 vref vdd vss vrefdac_tap
Xt34 s35 s34 lo2 hi4 vref vdd vss vrefdac_tap
Xt33 s34 s33 lo1 hi4 vref vdd vss vrefdac_tap
Xt32 s33 s32 lo0 hi4 vref vdd vss vrefdac_tap
Xt31 s32 s31 lo7 hi3 vref vdd vss vrefdac_tap
Xt30 s31 s30 lo6 hi3 vref vdd vss vrefdac_tap
Xt29 s30 s29 lo5 hi3 vref vdd vss vrefdac_tap
Xt28 s29 s28 lo4 hi3 vref vdd vss vrefdac_tap
Xt27 s28 s27 lo3 hi3 vref vdd vss vrefdac_tap
Xt26 s27 s26 lo2 hi3 vref vdd vss vrefdac_tap
Xt25 s26 s25 lo1 hi3 vref vdd vss vrefdac_tap
Xt24 s25 s24 lo0 hi3 vref vdd vss vrefdac_tap
Xt23 s24 s23 lo7 hi2 vref vdd vss vrefdac_tap
Xt22 s23 s22 lo6 hi2 vref vdd vss vrefdac_tap
Xt21 s22 s21 lo5 hi2 vref vdd vss vrefdac_tap
Xt20 s21 s20 lo4 hi2 vref vdd vss vrefdac_tap
Xt19 s20 s19 lo3 hi2 vref vdd vss vrefdac_tap
Xt18 s19 s18 lo2 hi2 vref vdd vss vrefdac_tap
Xt17 s18 s17 lo1 hi2 vref vdd vss vrefdac_tap
Xt16 s17 s16 lo0 hi2 vref vdd vss vrefdac_tap
Xt15 s16 s15 lo7 hi1 vref vdd vss vrefdac_tap
Xt14 s15 s14 lo6 hi1 vref vdd vss vrefdac_tap
Xt13 s14 s13 lo5 hi1 vref vdd vss vrefdac_tap
Xt12 s13 s12 lo4 hi1 vref vdd vss vrefdac_tap
Xt11 s12 s11 lo3 hi1 vref vdd vss vrefdac_tap
Xt10 s11 s10 lo2 hi1 vref vdd vss vrefdac_tap
Xt9 s10 s9 lo1 hi1 vref vdd vss vrefdac_tap
Xt8 s9 s8 lo0 hi1 vref vdd vss vrefdac_tap
Xt7 s8 s7 lo7 hi0 vref vdd vss vrefdac_tap
Xt6 s7 s6 lo6 hi0 vref vdd vss vrefdac_tap
Xt5 s6 s5 lo5 hi0 vref vdd vss vrefdac_tap
Xt4 s5 s4 lo4 hi0 vref vdd vss vrefdac_tap
Xt3 s4 s3 lo3 hi0 vref vdd vss vrefdac_tap
Xt2 s3 s2 lo2 hi0 vref vdd vss vrefdac_tap
Xt1 s2 s1 lo1 hi0 vref vdd vss vrefdac_tap
Xt0 s1 s0 lo0 hi0 vref vdd vss vrefdac_tap
Rbot s0 bot {4822.5*rscale}                    $ with Nen: 0.50 of the string below s0 (trim for Nen's measured value open)
Nen bot en vss vss nmos_lvt l=20n nfin=24       $ power-down switch, gate is en itself; sized for 60 ohm, about 140 at tt (vref(0) 5.6 mV high)
* --- decoupling
Cdec vref vss {2.6p*cscale}                     $ 8 slicers deciding together move vref <= 5 mV (kick_dv 3.9 mV at tt); more C slows settle_fs at ss
* --- wire loads of the local nets
Cw0 vref vss {wload*cscale}
Cw1 s64 vss {wload*cscale}
Cw2 bot vss {wload*cscale}
.ends vrefdac
