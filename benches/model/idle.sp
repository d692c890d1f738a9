model bench: the byte slice in idle, every block at its operating point with en low and the codes held
.include @HEADER@
.include @NETLIST@
.include @ROOT@/blocks/drv.sp
.include @ROOT@/blocks/odt.sp
.include @ROOT@/channel/channel.sp
.include @ROOT@/benches/drivers.sp

* SUPPLIES
* One source a block kind. The DQ blocks are one pin of the eight and its two slicers.
Vser vser 0 {vdd}       $ ser4, measured in the clocked ser4 run instead
Vpre vpre 0 {vdd}
Vdrv vdrv 0 {vdd}
Vodt vodt 0 {vdd}       $ the DQ pin's termination
Vodts vodts 0 {vdd}     $ the DQS pair's two terminations
Vsl vsl 0 {vdd}         $ the DQ pin's two slicers, measured in the slicer run instead
Vrx vrx 0 {vdd}
Vdly vdly 0 {vdd}
Vvr vvr 0 {vdd}
Vpp vpp 0 {vdd}
Vpn vpn 0 {vdd}
Vzq vzq 0 {vdd}
Vcap vcap 0 {vdd}       $ capture flops, costed with the logic
Vlog vlog 0 {vdd}       $ bench clock drivers
Vhi hi 0 {vdd}
Vlo lo 0 0

* QUADRATURE CLOCKS, HELD
* ser4 needs one phase of its clocks for an operating point (ck180 and ck270 high, as the TX run
* starts); its supply with the clocks running is taken from the ser4 run.
Vck0 ck0s 0 0
Vck90 ck90s 0 0
Vck180 ck180s 0 {vdd}
Vck270 ck270s 0 {vdd}
xck0 ck0s ck0 vlog 0 bufx4
xck90 ck90s ck90 vlog 0 bufx4
xck180 ck180s ck180 vlog 0 bufx4
xck270 ck270s ck270 vlog 0 bufx4

* DQ PIN
* The logic holds d at 1111 and ser_en, oe and odt_en low. The memory's end of the channel has its
* driver and termination off, so the pad is left to the leakage of the off legs.
xser hi hi hi hi ck0 ck90 ck180 ck270 lo dout vser 0 ser4
xpre dout lo @VGP@ @VGN@ gp0 gp1 gp2 gp3 gn0 gn1 gn2 gn3 vpre 0 predrv
xdrv gp0 gp1 gp2 gp3 gn0 gn1 gn2 gn3 @ZPU@ @ZPD@ dq vdrv 0 drv
xpdq dq vdrv 0 pad
xodt dq lo @ZPU@ vodt 0 odt
xchdq dq dq_far channel
xpdqf dq_far vlog 0 pad
xslr dq vref clk_r qr qbr vsl 0 slicer
xslf dq vref clk_f qf qbf vsl 0 slicer
xcapr 0 vcap clk_r qr cqr DFFHQNx1_ASAP7_75t_L
xcapf 0 vcap clk_f qf cqf DFFHQNx1_ASAP7_75t_L
.nodeset v(qr)=0 v(qbr)={vdd} v(qf)=0 v(qbf)={vdd}

* DQS PAIR
* The memory's strobe driver is off too; dqsrx holds its output low and dqsdly its gates shut.
xpst dqst vodts 0 pad
xpsc dqsc vodts 0 pad
xodtt dqst lo @ZPU@ vodts 0 odt
xodtc dqsc lo @ZPU@ vodts 0 odt
xcht dqst dqst_far channel
xchc dqsc dqsc_far channel
xpstf dqst_far vlog 0 pad
xpscf dqsc_far vlog 0 pad
xdqsrx dqst dqsc lo dqs_cmos vrx 0 dqsrx
xdly dqs_cmos lo lo @DLY@ clk_r clk_f vdly 0 dqsdly

* VREF, DETECTORS AND ZQ
* VREF stays on at the trained code. After a calibration the ZQ search leaves sel and swap high.
xvref @VREF@ hi vref vvr 0 vrefdac
xpvtp lo lo pc1 pc0 vpp 0 pvtdet_p
xpvtn lo lo nc1 nc0 vpn 0 pvtdet_n
xzq zq hi hi lo lo @ZPU@ @ZPD@ cmp cmpn cmpn vzq 0 zqcal
Rzq zq 0 240
xpzq zq vzq 0 pad

* LATCH KEEPERS
* Source stepping takes a latch whose clock is held up from zero with both sides alike, and leaves
* it at its metastable point. 1 Gohm towards a decided state carries under 1 nA once decided.
* The slicer with its clock high has no such fix at DC, so its supply is taken from its own run.
Rk1 xzq.q 0 1g
Rk2 xzq.qb hi 1g

.option klu
* The bench sets the stepping and refuses a run that falls back to the transient run-in, whose
* currents are not the idle state's.
.control
@STEPPING@
op
@READ@
echo MODEL_RUN_DONE
.endc
.end
