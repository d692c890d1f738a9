model bench: ser4 in idle, en low while the quadrature clocks run
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/drivers.sp

* SUPPLIES
Vser vser 0 {vdd}
Vpre vpre 0 {vdd}       $ predrv, the load on dout
Vlog vlog 0 {vdd}       $ bench clock drivers
Vhi hi 0 {vdd}
Vlo lo 0 0

* QUADRATURE CLOCKS
* Bench sources with 20 ps edges behind clock buffers; a sense source at each ser4 clock pin gives
* the charge that the pin draws from its driver.
@CLOCKS@

* SERIALISER AND ITS LOAD
xser hi hi hi hi ck0 ck90 ck180 ck270 lo dout vser 0 ser4
xpre dout lo @VGP@ @VGN@ gp0 gp1 gp2 gp3 gn0 gn1 gn2 gn3 vpre 0 predrv

.option klu
.control
optran 1 0 1 100p 100n 2n
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(ck0) i(vser) i(vs0) i(vs90) i(vs180) i(vs270)
tran @TSTEP@ @TSTOP@ 0 @TMAX@
linearize v(ck0) i(vser) i(vs0) i(vs90) i(vs180) i(vs270)
wrdata idle_ser4.dat v(ck0) i(vser) i(vs0) i(vs90) i(vs180) i(vs270)
rusage time
echo MODEL_RUN_DONE
.endc
.end
