model bench: DQS path from the bench source to clk_r and clk_f, delay code windows
.include @HEADER@
.include @NETLIST@
.include @ROOT@/blocks/odt.sp
.include @ROOT@/channel/channel.sp
.include @ROOT@/benches/drivers.sp

* SUPPLIES
Vdqs vdqs 0 {vdd}       $ DQS path: termination, dqsrx, dqsdly
Vsl vsl 0 {vdd}         $ the byte's 16 slicers
Vlog vlog 0 {vdd}       $ bench drivers of the logic's controls
Vhi hi 0 {vdd}
Vlo lo 0 0

* BENCH DQS SOURCE
* 40 ohm and 20 ps edges; the pair idles with dqs_t low and toggles from the first rising edge on.
Vdqst st 0 pwl(@DQS_T@)
Vdqsc sc 0 pwl(@DQS_C@)
Rst st dqst_tx 40
Rsc sc dqsc_tx 40

* PADS AND CHANNEL COPIES
xpst dqst_tx vdqs 0 pad
xpsc dqsc_tx vdqs 0 pad
xcht dqst_tx dqst_rx channel
xchc dqsc_tx dqsc_rx channel
xprt dqst_rx vdqs 0 pad
xprc dqsc_rx vdqs 0 pad
xodtt dqst_rx hi @ZPU@ vdqs 0 odt
xodtc dqsc_rx hi @ZPU@ vdqs 0 odt

* LOGIC CONTROLS
* en and the delay code come from the logic's output buffers; the code changes only while en is low.
@CONTROLS@

* RECEIVER AND DELAY
xdqsrx dqst_rx dqsc_rx hi dqs_cmos vdqs 0 dqsrx
xdly dqs_cmos en half code0 code1 code2 code3 code4 code5 code6 code7 clk_r clk_f vdqs 0 dqsdly
@HALF@

* STROBE LOADS
* The byte's 16 slicers, 8 on each phase, with their inputs held at a decided level, each on the
* logic's capture flop clocked by its phase. The 8 of a phase share every net, so they are one
* slicer with m = 8 on one kit flop times 8.
Vinp sl_inp 0 0.55
Vinn sl_inn 0 0.50
@SLICERS@

.option klu
* The operating point goes from Newton straight to source stepping, because gmin stepping takes
* several times as long here and fails at ff. Where source stepping fails too, a 100 ns transient
* with the supplies ramped over 2 ns finds it.
.control
optran 1 0 1 100p 100n 2n
set wr_singlescale
set wr_vecnames
set numdgt=12
save @VECTORS@
tran @TSTEP@ @TSTOP@ 0 @TMAX@
linearize @VECTORS@
wrdata @DATA@ @VECTORS@
rusage time
echo MODEL_RUN_DONE
.endc
.end
