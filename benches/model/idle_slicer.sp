model bench: the DQ pin's two slicers in idle, clk_r held low and clk_f high after its last edge
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/drivers.sp

* SUPPLIES
Vsl vsl 0 {vdd}
Vcap vcap 0 {vdd}       $ capture flops, costed with the logic
Vlog vlog 0 {vdd}       $ bench drivers of the strobe phases

* INPUTS
* The pad and VREF at their levels in the idle deck.
Vdq dq 0 @DQ@
Vvref vref 0 @VREF@

* STROBE PHASES
* dqsdly holds out_r low and out_f high. out_f's last rising edge is taken at 1 ns, so the falling
* slicer decides once and then holds its decision with its clock high.
Vclkr clkr_src 0 0
Vclkf clkf_src 0 pwl(0 0 1n 0 1.02n {vdd})
xclkr clkr_src clk_r vlog 0 bufx4
xclkf clkf_src clk_f vlog 0 bufx4

* SLICERS AND CAPTURE FLOPS
xslr dq vref clk_r qr qbr vsl 0 slicer
xslf dq vref clk_f qf qbf vsl 0 slicer
xcapr 0 vcap clk_r qr cqr DFFHQNx1_ASAP7_75t_L
xcapf 0 vcap clk_f qf cqf DFFHQNx1_ASAP7_75t_L
.nodeset v(qr)=0 v(qbr)={vdd} v(qf)=0 v(qbf)={vdd}

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(clk_f) v(xslf.oa) v(xslf.ob) i(vsl)
tran @TSTEP@ @TSTOP@ 0 @TMAX@
linearize v(clk_f) v(xslf.oa) v(xslf.ob) i(vsl)
wrdata idle_slicer.dat v(clk_f) v(xslf.oa) v(xslf.ob) i(vsl)
rusage time
echo MODEL_RUN_DONE
.endc
.end
