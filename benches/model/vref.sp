model bench: VREF at every code with the byte's slicers on it, and their kickback
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/drivers.sp

* SUPPLIES
Vvr vvr 0 {vdd}     $ vrefdac
Vsl vsl 0 {vdd}     $ the byte's 16 slicers
Vlog vlog 0 {vdd}   $ bench clock buffer
Vhi hi 0 {vdd}
Vlo lo 0 0

* VREF CODE
* Static code levels, bit k of the value of Vcode.
Vcode code 0 0
@CODE_BITS@
xvref c0 c1 c2 c3 c4 c5 hi vref vvr 0 vrefdac

* SLICERS
* Eight rising-edge slicers deciding alike (one copy with every device times 8) and eight
* falling-edge slicers held in precharge. Their clock source stays low for the operating points.
Vck cksrc 0 pulse(0 0 @TCLK@ 20p 20p 105p 250p)
xck cksrc clk_r vlog 0 bufx4
Vinp inp 0 pwl(@INP@)
@SLICERS@

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
let x = 0
let vd = 0
op
let vd = v(vvr)
@SWEEP@
alter Vcode dc = @KICK_CODE@
alter @vck[pulse] = [ 0 $&vd @TCLK@ 20p 20p 105p 250p ]
save v(vref) v(clk_r)
tran @TSTEP@ @TSTOP@ 0 @TMAX@
linearize v(vref) v(clk_r)
wrdata vref.dat v(vref) v(clk_r)
rusage time
echo MODEL_RUN_DONE
.endc
.end
