model bench: POD levels at both pads, operating points at the corner and the ZQ codes
.include @HEADER@
.include @NETLIST@
.include @ROOT@/blocks/drv.sp
.include @ROOT@/blocks/odt.sp
.include @ROOT@/channel/channel.sp

* SUPPLIES
Vtx vtx 0 {vdd}     $ drv
Vodt vodt 0 {vdd}   $ receive termination
Vhi hi 0 {vdd}
Vlo lo 0 0

* DRIVER GATES
* Static levels as predrv holds them once an edge is over: a high pad has every pull-up gate low and
* every pull-down gate low; a low pad has both high.
Vgp gp 0 0
Vgn gn 0 0

* DRIVER, CHANNEL, RECEIVE PAD
xdrv gp gp gp gp gn gn gn gn @ZPU@ @ZPD@ pad_tx vtx 0 drv
xpadt pad_tx vtx 0 pad
xch pad_tx pad_rx channel
xpadr pad_rx vodt 0 pad
xodt pad_rx hi @ZPU@ vodt 0 odt

.control
let vd = 0
let x = 0
op
let vd = v(vtx)
let x = v(pad_rx)
echo "high_rx_v = $&x"
let x = v(pad_tx)
echo "high_tx_v = $&x"
alter Vgp dc = vd
alter Vgn dc = vd
op
let x = v(pad_rx)
echo "low_rx_v = $&x"
let x = v(pad_tx)
echo "low_tx_v = $&x"
let x = i(vodt)
echo "low_odt_a = $&x"
echo MODEL_RUN_DONE
.endc
.end
