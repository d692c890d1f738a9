model bench: driver leg, driver and termination impedance at VDDQ/2 over ZQ codes
.include @HEADER@
.include @NETLIST@
.include @ROOT@/blocks/drv.sp
.include @ROOT@/blocks/odt.sp

* A DC sweep over the codes found no operating point near code 90 at tt without a shunt on every
* node (1 Gohm, under 1 nA against the legs' milliamps).
.option rshunt=1e9

* SUPPLY AND PADS HELD AT VDDQ/2
Vdd vdd 0 {vdd}
Vhi hi 0 {vdd}
Vleg pad_leg 0 {vdd/2}
Vdrv pad_drv 0 {vdd/2}
Vodt pad_odt 0 {vdd/2}

* DATA GATES AND CODES
* Static levels; the ZQ codes are bit k of the value of Vpu and Vpd, which DC sweeps walk.
Vgp gp 0 0
Vgn gn 0 0
Vpu pucode 0 0
Vpd pdcode 0 0
@CODE_BITS@

* BLOCKS
* PULL-UP CODE INVERTERS (one set, as the parents hold them)
Nbi0n zpub0 zpu0 0 0 nmos_lvt l=20n nfin=1
Nbi0p zpub0 zpu0 vdd vdd pmos_lvt l=20n nfin=1
Nbi1n zpub1 zpu1 0 0 nmos_lvt l=20n nfin=1
Nbi1p zpub1 zpu1 vdd vdd pmos_lvt l=20n nfin=1
Nbi2n zpub2 zpu2 0 0 nmos_lvt l=20n nfin=1
Nbi2p zpub2 zpu2 vdd vdd pmos_lvt l=20n nfin=1
Nbi3n zpub3 zpu3 0 0 nmos_lvt l=20n nfin=1
Nbi3p zpub3 zpu3 vdd vdd pmos_lvt l=20n nfin=1
Nbi4n zpub4 zpu4 0 0 nmos_lvt l=20n nfin=1
Nbi4p zpub4 zpu4 vdd vdd pmos_lvt l=20n nfin=1
Nbi5n zpub5 zpu5 0 0 nmos_lvt l=20n nfin=1
Nbi5p zpub5 zpu5 vdd vdd pmos_lvt l=20n nfin=1
Nbi6n zpub6 zpu6 0 0 nmos_lvt l=20n nfin=1
Nbi6p zpub6 zpu6 vdd vdd pmos_lvt l=20n nfin=1
Xleg gp gn zpub0 zpub1 zpub2 zpub3 zpub4 zpub5 zpub6 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 zpd6 pad_leg vdd 0 drvleg
Xdrv gp gp gp gp gn gn gn gn zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpu6 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 zpd6 pad_drv vdd 0 drv
Xodt pad_odt hi zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpu6 vdd 0 odt

.control
let vd = 0
let cur = 0
op
let vd = v(vdd)
echo "vdd_v = $&vd"
dc Vpu @PU_FIRST@ @PU_LAST@ 1
@PU_READ@
alter Vgp dc = vd
alter Vgn dc = vd
dc Vpd @PD_FIRST@ @PD_LAST@ 1
@PD_READ@
echo MODEL_RUN_DONE
.endc
.end
