model bench: the zqcal replica leg's currents at the comparator's two thresholds, every code
.include @HEADER@
.include @NETLIST@

* SUPPLY AND PAD
Vdd vdd 0 {vdd}
Vleg pad_leg 0 @THR_STRAIGHT@

* DATA GATES AND CODES
* Pull-down alone first (gp, gn high), then pull-up alone (gp, gn low).
Vgp gp 0 {vdd}
Vgn gn 0 {vdd}
Vpu pucode 0 0
Vpd pdcode 0 0
@CODE_BITS@

* LEG
Nbi0n zpub0 zpu0 0 0 nmos_lvt l=20n nfin=2
Nbi0p zpub0 zpu0 vdd vdd pmos_lvt l=20n nfin=2
Nbi1n zpub1 zpu1 0 0 nmos_lvt l=20n nfin=2
Nbi1p zpub1 zpu1 vdd vdd pmos_lvt l=20n nfin=2
Nbi2n zpub2 zpu2 0 0 nmos_lvt l=20n nfin=2
Nbi2p zpub2 zpu2 vdd vdd pmos_lvt l=20n nfin=2
Nbi3n zpub3 zpu3 0 0 nmos_lvt l=20n nfin=2
Nbi3p zpub3 zpu3 vdd vdd pmos_lvt l=20n nfin=2
Nbi4n zpub4 zpu4 0 0 nmos_lvt l=20n nfin=2
Nbi4p zpub4 zpu4 vdd vdd pmos_lvt l=20n nfin=2
Nbi5n zpub5 zpu5 0 0 nmos_lvt l=20n nfin=2
Nbi5p zpub5 zpu5 vdd vdd pmos_lvt l=20n nfin=2
Nbi6n zpub6 zpu6 0 0 nmos_lvt l=20n nfin=2
Nbi6p zpub6 zpu6 vdd vdd pmos_lvt l=20n nfin=2
Xleg gp gn zpub0 zpub1 zpub2 zpub3 zpub4 zpub5 zpub6 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 zpd6 pad_leg vdd 0 drvleg

.control
let cur = 0
let vd = 0
op
let vd = v(vdd)
dc Vpd 0 127 1
@PD_STRAIGHT_READ@
alter Vleg dc = @THR_SWAPPED@
dc Vpd 0 127 1
@PD_SWAPPED_READ@
alter Vgp dc = 0
alter Vgn dc = 0
dc Vpu 0 127 1
@PU_SWAPPED_READ@
alter Vleg dc = @THR_STRAIGHT@
dc Vpu 0 127 1
@PU_STRAIGHT_READ@
echo MODEL_RUN_DONE
.endc
.end
