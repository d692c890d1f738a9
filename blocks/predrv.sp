* predrv: non-overlap pre-driver with slew-code sequencing
.subckt predrv_inv a y vdd vss
Np y a vdd vdd pmos_lvt l=20n nfin=3   $ unit chain stage, P 1.5x N for equal edges
Nn y a vss vss nmos_lvt l=20n nfin=2
Cw y vss {wload*cscale}
.ends predrv_inv

* Code loads are the input of a dummy inverter behind a transmission gate, so no device has
* drain and source on one rail (that left floating internal nodes at the operating point).
.subckt predrv_late x sel vdd vss
Nsp selb sel vdd vdd pmos_lvt l=20n nfin=1   $ static code inverter: minimum
Nsn selb sel vss vss nmos_lvt l=20n nfin=1
Ntn x selb cx vss nmos_lvt l=20n nfin=3      $ TG, on when sel = 0 (late)
Ntp x sel cx vdd pmos_lvt l=20n nfin=3
Nln cy cx vss vss nmos_lvt l=20n nfin=8      $ 16 fins of gate: ~9 ps a bit at tt on a 2-fin pull-up
Nlp cy cx vdd vdd pmos_lvt l=20n nfin=8
Cw1 cx vss {wload*cscale}
Cw2 cy vss {wload*cscale}
Cw3 selb vss {wload*cscale}
.ends predrv_late

.subckt predrv_early x sel vdd vss
Nsp selb sel vdd vdd pmos_lvt l=20n nfin=1   $ static code inverter: minimum
Nsn selb sel vss vss nmos_lvt l=20n nfin=1
Ntn x sel cx vss nmos_lvt l=20n nfin=3       $ TG, on when sel = 1 (early)
Ntp x selb cx vdd pmos_lvt l=20n nfin=3
Nln cy cx vss vss nmos_lvt l=20n nfin=4      $ 8 fins of gate: one release unit (~8 ps at tt)
Nlp cy cx vdd vdd pmos_lvt l=20n nfin=4
Cw1 cx vss {wload*cscale}
Cw2 cy vss {wload*cscale}
Cw3 selb vss {wload*cscale}
.ends predrv_early

.subckt predrv_fixed x vdd vss
Nln cy x vss vss nmos_lvt l=20n nfin=4       $ release unit, always connected
Nlp cy x vdd vdd pmos_lvt l=20n nfin=4
Cw2 cy vss {wload*cscale}
.ends predrv_fixed

.subckt predrv_swp x sel vdd vss
Nsp selb sel vdd vdd pmos_lvt l=20n nfin=1   $ static code inverter: minimum
Nsn selb sel vss vss nmos_lvt l=20n nfin=1
Ntn x selb cx vss nmos_lvt l=20n nfin=2      $ TG, on when sel = 0 (late)
Ntp x sel cx vdd pmos_lvt l=20n nfin=2
Nln cy cx vss vss nmos_lvt l=20n nfin=2      $ small: a few ps, so the rising pad has no step near 80 %
Nlp cy cx vdd vdd pmos_lvt l=20n nfin=2
Cw1 cx vss {wload*cscale}
Cw2 cy vss {wload*cscale}
Cw3 selb vss {wload*cscale}
.ends predrv_swp

.subckt predrv din oe vgp1 vgp2 vgp3 vgn1 vgn2 vgn3 gp0 gp1 gp2 gp3 gn0 gn1 gn2 gn3 vdd vss
* INPUT
Noep oeb oe vdd vdd pmos_lvt l=20n nfin=1      $ static enable: minimum
Noen oeb oe vss vss nmos_lvt l=20n nfin=1
Npr1 pdm din vdd vdd pmos_lvt l=20n nfin=6     $ pdr = NOR2(din, oeb): series P 3x N
Npr2 pdr oeb pdm vdd pmos_lvt l=20n nfin=6
Npr3 pdr din vss vss nmos_lvt l=20n nfin=2
Npr4 pdr oeb vss vss nmos_lvt l=20n nfin=2
Npu1 pub din vdd vdd pmos_lvt l=20n nfin=3     $ pub = NAND2(din, oe)
Npu2 pub oe vdd vdd pmos_lvt l=20n nfin=3
Npu3 pub din pum vss nmos_lvt l=20n nfin=4     $ series N, 2x for the stack
Npu4 pum oe vss vss nmos_lvt l=20n nfin=4

* PULL-UP REQUEST DELAY
* Five unit stages hold back the pull-up's release so that the pull-down's turn-on, which waits
* for it, lands as late after din as the pull-down's release does (pad DCD).
Xq1 pub q1 vdd vss predrv_inv
Xq2 q1 q2 vdd vss predrv_inv
Xq3 q2 q3 vdd vss predrv_inv
Xq4 q3 q4 vdd vss predrv_inv
Xq5 q4 q5 vdd vss predrv_inv
Nq6p q6 q5 vdd vdd pmos_lvt l=20n nfin=8       $ taper to pur
Nq6n q6 q5 vss vss nmos_lvt l=20n nfin=5
Npi1 pur q6 vdd vdd pmos_lvt l=20n nfin=30     $ pur drives four pull-up NAND2s (~170 fins)
Npi2 pur q6 vss vss nmos_lvt l=20n nfin=20

* RELEASE CHAIN
Xc1 pdr c1 vdd vss predrv_inv
Xc2 c1 c2 vdd vss predrv_inv
Xc3 c2 c3 vdd vss predrv_inv
Xc4 c3 c4 vdd vss predrv_inv
Xc5 c4 c5 vdd vss predrv_inv
Xc6 c5 c6 vdd vss predrv_inv
Xc7 c6 c7 vdd vss predrv_inv

* RELEASE, SEGMENTS 1..3
* rK = NAND2(c1, tap): it rises with c1 (request, well before turn-on) and falls with its tap
* (release) through a weak series N, so its release units delay only the release. Segment K
* carries one early-connected unit per bit 1..K and 3 - K fixed units: every late bit among
* 1..K brings segment K's release one unit ahead of segment 0, mirroring the turn-on.
Nr3a r3 c1 vdd vdd pmos_lvt l=20n nfin=4       $ inputs tied: the same gate as segments 1 and 2
Nr3b r3 c1 vdd vdd pmos_lvt l=20n nfin=4
Nr3c r3 c1 n3 vss nmos_lvt l=20n nfin=2        $ weak series N: the release units act on it
Nr3d n3 c1 vss vss nmos_lvt l=20n nfin=2
Xe31 r3 vgn1 vdd vss predrv_early
Xe32 r3 vgn2 vdd vss predrv_early
Xe33 r3 vgn3 vdd vss predrv_early
Nr2a r2 c1 vdd vdd pmos_lvt l=20n nfin=4
Nr2b r2 c3 vdd vdd pmos_lvt l=20n nfin=4
Nr2c r2 c3 n2 vss nmos_lvt l=20n nfin=2
Nr2d n2 c1 vss vss nmos_lvt l=20n nfin=2
Xe21 r2 vgn1 vdd vss predrv_early
Xe22 r2 vgn2 vdd vss predrv_early
Xf21 r2 vdd vss predrv_fixed
Nr1a r1 c1 vdd vdd pmos_lvt l=20n nfin=4
Nr1b r1 c5 vdd vdd pmos_lvt l=20n nfin=4
Nr1c r1 c5 n1 vss nmos_lvt l=20n nfin=2
Nr1d n1 c1 vss vss nmos_lvt l=20n nfin=2
Xe11 r1 vgn1 vdd vss predrv_early
Xf11 r1 vdd vss predrv_fixed
Xf12 r1 vdd vss predrv_fixed

* RELEASE, SEGMENT 0
* Segment 0 lets go last at every code, so the rising pad crosses mid-level on its own edge.
Nr0a r0 c1 vdd vdd pmos_lvt l=20n nfin=4
Nr0b r0 c7 vdd vdd pmos_lvt l=20n nfin=4
Nr0c r0 c7 n0 vss nmos_lvt l=20n nfin=2
Nr0d n0 c1 vss vss nmos_lvt l=20n nfin=2
Xf01 r0 vdd vss predrv_fixed
Xf02 r0 vdd vss predrv_fixed
Xf03 r0 vdd vss predrv_fixed
Nb0p r0b r0 vdd vdd pmos_lvt l=20n nfin=16     $ r0b drives the 64-fin NOR2 input
Nb0n r0b r0 vss vss nmos_lvt l=20n nfin=10

* PULL-UP SENSE
* puoffb = NAND4(gp0..gp3), low only when every pull-up gate is off.
Na0 sa0 gp0 vss vss nmos_lvt l=20n nfin=24     $ stack of 24: drives the NOR2 and three turn-on stages
Na1 sa1 gp1 sa0 vss nmos_lvt l=20n nfin=24
Na2 sa2 gp2 sa1 vss nmos_lvt l=20n nfin=24
Na3 puoffb gp3 sa2 vss nmos_lvt l=20n nfin=24
Na4 puoffb gp0 vdd vdd pmos_lvt l=20n nfin=3   $ resets only (pull-up turning on)
Na5 puoffb gp1 vdd vdd pmos_lvt l=20n nfin=3
Na6 puoffb gp2 vdd vdd pmos_lvt l=20n nfin=3
Na7 puoffb gp3 vdd vdd pmos_lvt l=20n nfin=3

* SEGMENT 0
Nf1 gnm puoffb vdd vdd pmos_lvt l=20n nfin=48  $ gn0 = NOR2(r0b, puoffb): series P for 2 legs (~8.6 fF)
Nf2 gn0 r0b gnm vdd pmos_lvt l=20n nfin=48
Nf3 gn0 r0b vss vss nmos_lvt l=20n nfin=16     $ releases segment 0
Nf4 gn0 puoffb vss vss nmos_lvt l=20n nfin=16

* TURN-ON, SEGMENTS 1..3
* oK follows puoffb, so segments 1..3 count from the sensed turn-on of segment 0 and their late
* loads are never hidden behind the sense. Each late bit among 1..K adds one unit to segment K.
No1p o1 puoffb vdd vdd pmos_lvt l=20n nfin=2   $ weak P: the late loads act on the rising edge
No1n o1 puoffb vss vss nmos_lvt l=20n nfin=4
Xl11 o1 vgn1 vdd vss predrv_late
No2p o2 puoffb vdd vdd pmos_lvt l=20n nfin=2
No2n o2 puoffb vss vss nmos_lvt l=20n nfin=4
Xl21 o2 vgn1 vdd vss predrv_late
Xl22 o2 vgn2 vdd vss predrv_late
No3p o3 puoffb vdd vdd pmos_lvt l=20n nfin=2
No3n o3 puoffb vss vss nmos_lvt l=20n nfin=4
Xl31 o3 vgn1 vdd vss predrv_late
Xl32 o3 vgn2 vdd vss predrv_late
Xl33 o3 vgn3 vdd vss predrv_late

* SEGMENTS 1..3
* gnK = INV(NAND2(oK, rK)): on at the later of the two (oK), off at the earlier (rK).
Nt1a t1 o1 vdd vdd pmos_lvt l=20n nfin=6       $ drives the 40-fin final
Nt1b t1 r1 vdd vdd pmos_lvt l=20n nfin=6
Nt1c t1 o1 m1 vss nmos_lvt l=20n nfin=8
Nt1d m1 r1 vss vss nmos_lvt l=20n nfin=8
Nb1p gn1 t1 vdd vdd pmos_lvt l=20n nfin=24     $ final: 1 leg (~4.3 fF and sense)
Nb1n gn1 t1 vss vss nmos_lvt l=20n nfin=16
Nt2a t2 o2 vdd vdd pmos_lvt l=20n nfin=6
Nt2b t2 r2 vdd vdd pmos_lvt l=20n nfin=6
Nt2c t2 o2 m2 vss nmos_lvt l=20n nfin=8
Nt2d m2 r2 vss vss nmos_lvt l=20n nfin=8
Nb2p gn2 t2 vdd vdd pmos_lvt l=20n nfin=24     $ final: 1 leg
Nb2n gn2 t2 vss vss nmos_lvt l=20n nfin=16
Nt3a t3 o3 vdd vdd pmos_lvt l=20n nfin=12      $ drives the 80-fin final
Nt3b t3 r3 vdd vdd pmos_lvt l=20n nfin=12
Nt3c t3 o3 m3 vss nmos_lvt l=20n nfin=16
Nt3d m3 r3 vss vss nmos_lvt l=20n nfin=16
Nb3p gn3 t3 vdd vdd pmos_lvt l=20n nfin=48     $ final: 2 legs
Nb3n gn3 t3 vss vss nmos_lvt l=20n nfin=32

* PULL-DOWN SENSE
* pdoff = NOR2(gn0, y), y = OR(gn1..gn3): high only when every pull-down gate is off. Segment 0 is
* the last to let go, so y has settled by then and the sense is a 2-stack, not a 4-stack.
Ny1 sy1 gn1 vdd vdd pmos_lvt l=20n nfin=6
Ny2 sy2 gn2 sy1 vdd pmos_lvt l=20n nfin=6
Ny3 yb gn3 sy2 vdd pmos_lvt l=20n nfin=6
Ny4 yb gn1 vss vss nmos_lvt l=20n nfin=1
Ny5 yb gn2 vss vss nmos_lvt l=20n nfin=1
Ny6 yb gn3 vss vss nmos_lvt l=20n nfin=1
Ny7 y yb vdd vdd pmos_lvt l=20n nfin=4
Ny8 y yb vss vss nmos_lvt l=20n nfin=8
Nb0 sb0 gn0 vdd vdd pmos_lvt l=20n nfin=32     $ stack of 32: its rise times the pull-up's arrival
Nb1 pdoff y sb0 vdd pmos_lvt l=20n nfin=32
Nb4 pdoff gn0 vss vss nmos_lvt l=20n nfin=2    $ resets only
Nb5 pdoff y vss vss nmos_lvt l=20n nfin=2

* PULL-UP SEGMENT 0
Nh1 gp0 pur vdd vdd pmos_lvt l=20n nfin=24     $ gp0 = NAND2(pur, pdoff): releases 2 legs
Nh2 gp0 pdoff vdd vdd pmos_lvt l=20n nfin=24
Nh3 gp0 pdoff gpm vss nmos_lvt l=20n nfin=48   $ series N: arrival right after pdoff
Nh4 gpm pur vss vss nmos_lvt l=20n nfin=48

* PULL-UP SEGMENTS 1..3
* Each has its own NOR2 sense, so at an all-early code every pull-up segment arrives with
* segment 0 (segment 0 alone stops near 80 % of the rising swing). Late vgp bits load pdK.
Nk1a sk1 gn0 vdd vdd pmos_lvt l=20n nfin=12
Nk1b pd1 y sk1 vdd pmos_lvt l=20n nfin=12
Nk1c pd1 gn0 vss vss nmos_lvt l=20n nfin=1
Nk1d pd1 y vss vss nmos_lvt l=20n nfin=1
Xp11 pd1 vgp1 vdd vss predrv_swp
Nk2a sk2 gn0 vdd vdd pmos_lvt l=20n nfin=12
Nk2b pd2 y sk2 vdd pmos_lvt l=20n nfin=12
Nk2c pd2 gn0 vss vss nmos_lvt l=20n nfin=1
Nk2d pd2 y vss vss nmos_lvt l=20n nfin=1
Xp21 pd2 vgp1 vdd vss predrv_swp
Xp22 pd2 vgp2 vdd vss predrv_swp
Nk3a sk3 gn0 vdd vdd pmos_lvt l=20n nfin=16    $ drives the 72-fin NAND2 of 2 legs
Nk3b pd3 y sk3 vdd pmos_lvt l=20n nfin=16
Nk3c pd3 gn0 vss vss nmos_lvt l=20n nfin=1
Nk3d pd3 y vss vss nmos_lvt l=20n nfin=1
Xp31 pd3 vgp1 vdd vss predrv_swp
Xp32 pd3 vgp2 vdd vss predrv_swp
Xp33 pd3 vgp3 vdd vss predrv_swp
Nv1a gp1 pur vdd vdd pmos_lvt l=20n nfin=12    $ gpK = NAND2(pur, pdK): 1 leg
Nv1b gp1 pd1 vdd vdd pmos_lvt l=20n nfin=12
Nv1c gp1 pd1 g1m vss nmos_lvt l=20n nfin=24
Nv1d g1m pur vss vss nmos_lvt l=20n nfin=24
Nv2a gp2 pur vdd vdd pmos_lvt l=20n nfin=12
Nv2b gp2 pd2 vdd vdd pmos_lvt l=20n nfin=12
Nv2c gp2 pd2 g2m vss nmos_lvt l=20n nfin=24
Nv2d g2m pur vss vss nmos_lvt l=20n nfin=24
Nv3a gp3 pur vdd vdd pmos_lvt l=20n nfin=24    $ 2 legs
Nv3b gp3 pd3 vdd vdd pmos_lvt l=20n nfin=24
Nv3c gp3 pd3 g3m vss nmos_lvt l=20n nfin=48
Nv3d g3m pur vss vss nmos_lvt l=20n nfin=48

* WIRE LOADS ON EVERY LOCAL NET
Cw_oeb oeb vss {wload*cscale}
Cw_pdm pdm vss {wload*cscale}
Cw_pdr pdr vss {wload*cscale}
Cw_pub pub vss {wload*cscale}
Cw_pum pum vss {wload*cscale}
Cw_pur pur vss {wload*cscale}
Cw_q6 q6 vss {wload*cscale}
Cw_n0 n0 vss {wload*cscale}
Cw_n1 n1 vss {wload*cscale}
Cw_n2 n2 vss {wload*cscale}
Cw_n3 n3 vss {wload*cscale}
Cw_sy1 sy1 vss {wload*cscale}
Cw_sy2 sy2 vss {wload*cscale}
Cw_yb yb vss {wload*cscale}
Cw_y y vss {wload*cscale}
Cw_r0 r0 vss {wload*cscale}
Cw_r0b r0b vss {wload*cscale}
Cw_r1 r1 vss {wload*cscale}
Cw_r2 r2 vss {wload*cscale}
Cw_r3 r3 vss {wload*cscale}
Cw_o1 o1 vss {wload*cscale}
Cw_o2 o2 vss {wload*cscale}
Cw_o3 o3 vss {wload*cscale}
Cw_sa0 sa0 vss {wload*cscale}
Cw_sa1 sa1 vss {wload*cscale}
Cw_sa2 sa2 vss {wload*cscale}
Cw_puoffb puoffb vss {wload*cscale}
Cw_t1 t1 vss {wload*cscale}
Cw_t2 t2 vss {wload*cscale}
Cw_t3 t3 vss {wload*cscale}
Cw_gnm gnm vss {wload*cscale}
Cw_m1 m1 vss {wload*cscale}
Cw_m2 m2 vss {wload*cscale}
Cw_m3 m3 vss {wload*cscale}
Cw_gn0 gn0 vss {wload*cscale}
Cw_gn1 gn1 vss {wload*cscale}
Cw_gn2 gn2 vss {wload*cscale}
Cw_gn3 gn3 vss {wload*cscale}
Cw_sb0 sb0 vss {wload*cscale}
Cw_pdoff pdoff vss {wload*cscale}
Cw_gpm gpm vss {wload*cscale}
Cw_gp0 gp0 vss {wload*cscale}
Cw_gp1 gp1 vss {wload*cscale}
Cw_gp2 gp2 vss {wload*cscale}
Cw_gp3 gp3 vss {wload*cscale}
Cw_sk1 sk1 vss {wload*cscale}
Cw_sk2 sk2 vss {wload*cscale}
Cw_sk3 sk3 vss {wload*cscale}
Cw_pd1 pd1 vss {wload*cscale}
Cw_pd2 pd2 vss {wload*cscale}
Cw_pd3 pd3 vss {wload*cscale}
Cw_g1m g1m vss {wload*cscale}
Cw_g2m g2m vss {wload*cscale}
Cw_g3m g3m vss {wload*cscale}
.ends predrv
