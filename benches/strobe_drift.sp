strobe drift bench: DQS path from the bench source to clk_r and clk_f at one delay code
.include @HEADER@
.include @NETLIST@
.include @ROOT@/blocks/odt.sp
.include @ROOT@/channel/channel.sp

* SUPPLIES
Vdqs vdqs 0 {vdd}       $ DQS path: termination, dqsrx, dqsdly
Vsl vsl 0 {vdd}         $ the byte's 16 slicers
Vhi hi 0 {vdd}
Vlo lo 0 0

* BENCH DQS SOURCE
* 40 ohm and 20 ps edges, as in the model bench; one pulse is left out to mark the periods.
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

* RECEIVER AND DELAY
* The trained code is held from the start: a resume keeps it.
xdqsrx dqst_rx dqsc_rx hi dqs_cmos vdqs 0 dqsrx
xdly dqs_cmos hi lo @CODE@ clk_r clk_f vdqs 0 dqsdly

* STROBE LOADS
* The byte's 16 slicers, 8 on each phase, with their inputs held at a decided level, each on the
* logic's capture flop clocked by its phase.
Vinp sl_inp 0 0.55
Vinn sl_inn 0 0.50
xslr sl_inp sl_inn clk_r qr qbr vsl 0 slicer m=8
xslf sl_inp sl_inn clk_f qf qbf vsl 0 slicer m=8
xcapr0 0 vsl clk_r qr capr0 DFFHQNx1_ASAP7_75t_L
xcapr1 0 vsl clk_r qr capr1 DFFHQNx1_ASAP7_75t_L
xcapr2 0 vsl clk_r qr capr2 DFFHQNx1_ASAP7_75t_L
xcapr3 0 vsl clk_r qr capr3 DFFHQNx1_ASAP7_75t_L
xcapr4 0 vsl clk_r qr capr4 DFFHQNx1_ASAP7_75t_L
xcapr5 0 vsl clk_r qr capr5 DFFHQNx1_ASAP7_75t_L
xcapr6 0 vsl clk_r qr capr6 DFFHQNx1_ASAP7_75t_L
xcapr7 0 vsl clk_r qr capr7 DFFHQNx1_ASAP7_75t_L
xcapf0 0 vsl clk_f qf capf0 DFFHQNx1_ASAP7_75t_L
xcapf1 0 vsl clk_f qf capf1 DFFHQNx1_ASAP7_75t_L
xcapf2 0 vsl clk_f qf capf2 DFFHQNx1_ASAP7_75t_L
xcapf3 0 vsl clk_f qf capf3 DFFHQNx1_ASAP7_75t_L
xcapf4 0 vsl clk_f qf capf4 DFFHQNx1_ASAP7_75t_L
xcapf5 0 vsl clk_f qf capf5 DFFHQNx1_ASAP7_75t_L
xcapf6 0 vsl clk_f qf capf6 DFFHQNx1_ASAP7_75t_L
xcapf7 0 vsl clk_f qf capf7 DFFHQNx1_ASAP7_75t_L
.nodeset v(qr)=0 v(qbr)={vdd} v(qf)=0 v(qbf)={vdd}

.option klu
* Where Newton, gmin and source stepping fail to find the operating point (at ff with the kit
* capture flops on the strobe), a 100 ns transient with the supplies ramped over 2 ns finds it.
.control
optran 1 1 1 100p 100n 2n
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(dqst_rx) v(dqsc_rx) v(clk_r) v(clk_f)
tran @TSTEP@ @TSTOP@ 0 @TMAX@
linearize v(dqst_rx) v(dqsc_rx) v(clk_r) v(clk_f)
wrdata strobe.dat v(dqst_rx) v(dqsc_rx) v(clk_r) v(clk_f)
rusage time
echo STROBE_RUN_DONE
.endc
.end
