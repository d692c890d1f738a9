vrefdac bench: levels, LSB, code for 0.50 V, supply current, power-down, settling, byte kickback (R7)
* Run: signoff sim signoff/coolant_dq.toml vrefdac --corner tt (signoff supplies models, corner, cells)
*
* One DAC instance xc on its own supply, codes from sources changed with alter between analyses, the
* byte's 16 slicers on its vref (8 clocked by clk_r, 8 by clk_f, the byte's rising and falling
* slicers), on their own supply. Three steps: operating points, two settling transients with the
* slicers idle (clk_r low, clk_f high, inp 0.30 V), then a short transient with the slicers deciding.
* Operating points on xc: codes 0, 63, 32, the code nearest 0.50 V (c = round((0.5 V - vref(0)) /
* LSB)), c + 1, and en = 0 at code c.
*   vref_c0_mv, vref_c32_mv, vref_c63_mv; lsb_mv = (vref(63) - vref(0)) / 63
*   code_500mv (c) and vref_code_mv (its level); step_c_mv = vref(c + 1) - vref(c)
*   idd_ua       the largest supply current of codes 0, 32, 63 and c (string, logic, leakage)
*   vref_off_mv, idd_off_ua   vref and the supply current at en = 0
* Settling (slicers idle, codes with 20 ps edges crossing vdd/2 at 1.01 ns; measured from 1.01 ns to
* the last time |vref - vref(final code, operating point)| exceeds 1 mV; the figure is printed only if
* vref is within 1 mV at the end of the run, 25 ns after the edge). Time step: at most 2 ps across the
* code edge (the corners of Vbk's PWL are breakpoints), at most 50 ps after it; see Vbk.
*   settle_fs_ns   full-scale step, code 0 -> 63 (all bits together)
*   settle_lsb_ns  one-LSB step, code c -> c + 1 (the training's step near 0.50 V)
* Kickback: xc at code c; 8 clock periods at 4 GHz (20 ps edges) from 1 ns, with the strobe path's idle
* state and opening: clk_r low and clk_f high before the burst, clk_r rising and clk_f falling at 1 ns,
* then complementary (clk_f is clk_r half a period later); every inp from one source, a 0.30 / 0.70 V
* pattern 1100 at 125 ps a bit, so at each edge the 8 deciding slicers decide the same way and every
* slicer flips its decision each period.
*   kick_dv_mv   largest |vref - vref(0.95 ns)| from 0.95 ns to 3.2 ns (before the first edge to the end)

Vsc vsc 0 {vdd}
Vss vss_sl 0 {vdd}
Vh vh 0 {vdd/2}

* xc: codes (static levels, or a step, set by alter), enable
Vc0 c0 0 dc 0 pwl(0 0 1n 0)
Vc1 c1 0 dc 0 pwl(0 0 1n 0)
Vc2 c2 0 dc 0 pwl(0 0 1n 0)
Vc3 c3 0 dc 0 pwl(0 0 1n 0)
Vc4 c4 0 dc 0 pwl(0 0 1n 0)
Vc5 c5 0 dc 0 pwl(0 0 1n 0)
Ven en 0 {vdd}
* time-step guide for the settling runs, connected to nothing of the DAC: a PWL's corners are
* breakpoints, so the step is at most 2 ps from 1.0 to 1.2 ns (the code edge and the decoders' switching)
* and the runs may take 50 ps steps elsewhere. With no guide and a 20 or 50 ps maximum step, the
* full-scale run aborted at the code edge ("timestep too small" at 1.014 ns, at tt with tran 20p, at
* ff with tran 1p and 0.1p); a 5 ps maximum step throughout costs about three times the CPU.
Vbk bk 0 pwl(0 0 1n 0 1.002n 0 1.004n 0 1.006n 0 1.008n 0 1.010n 0 1.012n 0 1.014n 0 1.016n 0
+ 1.018n 0 1.020n 0 1.022n 0 1.024n 0 1.026n 0 1.028n 0 1.030n 0 1.032n 0 1.034n 0 1.036n 0 1.038n 0
+ 1.040n 0 1.042n 0 1.044n 0 1.046n 0 1.048n 0 1.050n 0 1.052n 0 1.054n 0 1.056n 0 1.058n 0 1.060n 0
+ 1.062n 0 1.064n 0 1.066n 0 1.068n 0 1.070n 0 1.072n 0 1.074n 0 1.076n 0 1.078n 0 1.080n 0 1.082n 0
+ 1.084n 0 1.086n 0 1.088n 0 1.090n 0 1.092n 0 1.094n 0 1.096n 0 1.098n 0 1.100n 0 1.102n 0 1.104n 0
+ 1.106n 0 1.108n 0 1.110n 0 1.112n 0 1.114n 0 1.116n 0 1.118n 0 1.120n 0 1.122n 0 1.124n 0 1.126n 0
+ 1.128n 0 1.130n 0 1.132n 0 1.134n 0 1.136n 0 1.138n 0 1.140n 0 1.142n 0 1.144n 0 1.146n 0 1.148n 0
+ 1.150n 0 1.152n 0 1.154n 0 1.156n 0 1.158n 0 1.160n 0 1.162n 0 1.164n 0 1.166n 0 1.168n 0 1.170n 0
+ 1.172n 0 1.174n 0 1.176n 0 1.178n 0 1.180n 0 1.182n 0 1.184n 0 1.186n 0 1.188n 0 1.190n 0 1.192n 0
+ 1.194n 0 1.196n 0 1.198n 0 1.200n 0)
Rbk bk 0 1k
xc c0 c1 c2 c3 c4 c5 en vref_c vsc 0 vrefdac

* the byte's 16 slicers on xc's vref (idle until the kickback run: clk_r low, clk_f high, inp 0.30 V).
* clk_f idles high as dqsdly's out_f does with its gate closed, so the first strobe edge puts 8 slicers
* into evaluation and 8 into precharge, and their kicks partly cancel.
Vckr clk_r 0 pulse(0 0 1n 20p 20p 105p 250p 16)
Vckf clk_f 0 pulse({vdd} {vdd} 1n 20p 20p 105p 250p 16)
Vinp inp 0 pulse(0.3 0.3 1.057n 10p 10p 240p 500p 8)
xr1 inp vref_c clk_r qr1 qbr1 vss_sl 0 slicer
xr2 inp vref_c clk_r qr2 qbr2 vss_sl 0 slicer
xr3 inp vref_c clk_r qr3 qbr3 vss_sl 0 slicer
xr4 inp vref_c clk_r qr4 qbr4 vss_sl 0 slicer
xr5 inp vref_c clk_r qr5 qbr5 vss_sl 0 slicer
xr6 inp vref_c clk_r qr6 qbr6 vss_sl 0 slicer
xr7 inp vref_c clk_r qr7 qbr7 vss_sl 0 slicer
xr8 inp vref_c clk_r qr8 qbr8 vss_sl 0 slicer
xf1 inp vref_c clk_f qf1 qbf1 vss_sl 0 slicer
xf2 inp vref_c clk_f qf2 qbf2 vss_sl 0 slicer
xf3 inp vref_c clk_f qf3 qbf3 vss_sl 0 slicer
xf4 inp vref_c clk_f qf4 qbf4 vss_sl 0 slicer
xf5 inp vref_c clk_f qf5 qbf5 vss_sl 0 slicer
xf6 inp vref_c clk_f qf6 qbf6 vss_sl 0 slicer
xf7 inp vref_c clk_f qf7 qbf7 vss_sl 0 slicer
xf8 inp vref_c clk_f qf8 qbf8 vss_sl 0 slicer
Cqr1 qr1 0 1f
Cqf1 qf1 0 1f
* start every slicer's output latch in a defined state (the operating point would leave the keepers
* at their metastable point)
.ic v(qr1)=0 v(qr2)=0 v(qr3)=0 v(qr4)=0 v(qr5)=0 v(qr6)=0 v(qr7)=0 v(qr8)=0
.ic v(qf1)=0 v(qf2)=0 v(qf3)=0 v(qf4)=0 v(qf5)=0 v(qf6)=0 v(qf7)=0 v(qf8)=0
* start the falling group decided on inp 0.30 V (fa and fb discharged, ob high, qb high): with clk_f
* high the operating point left their latches at the metastable point, and 8 of them resolving at
* once stopped the settling runs 5 ps in ("timestep too small")
.ic v(xf1.fa)=0 v(xf1.fb)=0 v(xf1.oa)=0 v(xf1.ob)={vdd} v(qbf1)={vdd} v(xf2.fa)=0 v(xf2.fb)=0 v(xf2.oa)=0 v(xf2.ob)={vdd} v(qbf2)={vdd}
.ic v(xf3.fa)=0 v(xf3.fb)=0 v(xf3.oa)=0 v(xf3.ob)={vdd} v(qbf3)={vdd} v(xf4.fa)=0 v(xf4.fb)=0 v(xf4.oa)=0 v(xf4.ob)={vdd} v(qbf4)={vdd}
.ic v(xf5.fa)=0 v(xf5.fb)=0 v(xf5.oa)=0 v(xf5.ob)={vdd} v(qbf5)={vdd} v(xf6.fa)=0 v(xf6.fb)=0 v(xf6.oa)=0 v(xf6.ob)={vdd} v(qbf6)={vdd}
.ic v(xf7.fa)=0 v(xf7.fb)=0 v(xf7.oa)=0 v(xf7.ob)={vdd} v(qbf7)={vdd} v(xf8.fa)=0 v(xf8.fb)=0 v(xf8.oa)=0 v(xf8.ob)={vdd} v(qbf8)={vdd}

.control
* ---- operating points
op
let vddv = 2*v(vh)
set vddval = "$&vddv"
let t = 1000*v(vref_c)
set c0 = "$&t"
let t = -1e6*i(vsc)
set i0 = "$&t"
alter vc0 dc = $vddval
alter vc1 dc = $vddval
alter vc2 dc = $vddval
alter vc3 dc = $vddval
alter vc4 dc = $vddval
alter vc5 dc = $vddval
op
let t = 1000*v(vref_c)
set c63 = "$&t"
let t = -1e6*i(vsc)
set i63 = "$&t"
alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = 0
alter vc4 dc = 0
op
let t = 1000*v(vref_c)
set c32 = "$&t"
let t = -1e6*i(vsc)
set i32 = "$&t"
* the code nearest 0.50 V, its bits (b*) and those of the next code (n*)
let lsb = ($c63 - $c0)/63
let code = floor((500 - $c0)/lsb + 0.5)
let codn = code + 1
set lsbv = "$&lsb"
set codev = "$&code"
let b0 = $vddval*(floor(code/1) - 2*floor(code/2))
let b1 = $vddval*(floor(code/2) - 2*floor(code/4))
let b2 = $vddval*(floor(code/4) - 2*floor(code/8))
let b3 = $vddval*(floor(code/8) - 2*floor(code/16))
let b4 = $vddval*(floor(code/16) - 2*floor(code/32))
let b5 = $vddval*(floor(code/32) - 2*floor(code/64))
let n0 = $vddval*(floor(codn/1) - 2*floor(codn/2))
let n1 = $vddval*(floor(codn/2) - 2*floor(codn/4))
let n2 = $vddval*(floor(codn/4) - 2*floor(codn/8))
let n3 = $vddval*(floor(codn/8) - 2*floor(codn/16))
let n4 = $vddval*(floor(codn/16) - 2*floor(codn/32))
let n5 = $vddval*(floor(codn/32) - 2*floor(codn/64))
set bv0 = "$&b0"
set bv1 = "$&b1"
set bv2 = "$&b2"
set bv3 = "$&b3"
set bv4 = "$&b4"
set bv5 = "$&b5"
set nv0 = "$&n0"
set nv1 = "$&n1"
set nv2 = "$&n2"
set nv3 = "$&n3"
set nv4 = "$&n4"
set nv5 = "$&n5"
alter vc0 dc = $bv0
alter vc1 dc = $bv1
alter vc2 dc = $bv2
alter vc3 dc = $bv3
alter vc4 dc = $bv4
alter vc5 dc = $bv5
alter ven dc = 0
op
let t = 1000*v(vref_c)
set voff = "$&t"
let t = -1e6*i(vsc)
set ioff = "$&t"
alter ven dc = $vddval
op
let t = 1000*v(vref_c)
set ccode = "$&t"
let t = -1e6*i(vsc)
set icode = "$&t"
alter vc0 dc = $nv0
alter vc1 dc = $nv1
alter vc2 dc = $nv2
alter vc3 dc = $nv3
alter vc4 dc = $nv4
alter vc5 dc = $nv5
op
let t = 1000*v(vref_c)
set cnext = "$&t"
let imax = $i0
let imax = (imax ge $i32)*imax + ($i32 gt imax)*$i32
let imax = (imax ge $i63)*imax + ($i63 gt imax)*$i63
let imax = (imax ge $icode)*imax + ($icode gt imax)*$icode
let stepc = $cnext - $ccode
echo "vref_c0_mv = $c0"
echo "vref_c32_mv = $c32"
echo "vref_c63_mv = $c63"
echo "lsb_mv = $lsbv"
echo "code_500mv = $codev"
echo "vref_code_mv = $ccode"
echo "step_c_mv = $&stepc"
echo "idd_ua = $&imax"
echo "vref_off_mv = $voff"
echo "idd_off_ua = $ioff"
* ---- settling 1: full scale, code 0 -> 63 (every bit rises at 1.0 ns). Step: 1 ps first step, at most
* 2 ps across the edge (Vbk), at most 50 ps after it.
alter @vc0[pwl] = [ 0 0 1n 0 1.02n $vddval ]
alter @vc1[pwl] = [ 0 0 1n 0 1.02n $vddval ]
alter @vc2[pwl] = [ 0 0 1n 0 1.02n $vddval ]
alter @vc3[pwl] = [ 0 0 1n 0 1.02n $vddval ]
alter @vc4[pwl] = [ 0 0 1n 0 1.02n $vddval ]
alter @vc5[pwl] = [ 0 0 1n 0 1.02n $vddval ]
tran 1p 26.01n 0 50p
let efs = abs(v(vref_c) - $c63/1000)
meas tran efs_end find efs at=26n
meas tran tfs when efs=1e-3 cross=last
if efs_end lt 1e-3
  let sfs = (tfs - 1.01e-9)*1e9
  echo "settle_fs_ns = $&sfs"
else
  echo "settle_fs: vref not within 1 mV of vref(63) 25 ns after the edge (no figure)"
end
* ---- settling 2: one LSB, code c -> c + 1
alter @vc0[pwl] = [ 0 $bv0 1n $bv0 1.02n $nv0 ]
alter @vc1[pwl] = [ 0 $bv1 1n $bv1 1.02n $nv1 ]
alter @vc2[pwl] = [ 0 $bv2 1n $bv2 1.02n $nv2 ]
alter @vc3[pwl] = [ 0 $bv3 1n $bv3 1.02n $nv3 ]
alter @vc4[pwl] = [ 0 $bv4 1n $bv4 1.02n $nv4 ]
alter @vc5[pwl] = [ 0 $bv5 1n $bv5 1.02n $nv5 ]
tran 1p 26.01n 0 50p
let elsb = abs(v(vref_c) - $cnext/1000)
meas tran elsb_end find elsb at=26n
meas tran tlsb when elsb=1e-3 cross=last
if elsb_end lt 1e-3
  let slsb = (tlsb - 1.01e-9)*1e9
  echo "settle_lsb_ns = $&slsb"
else
  echo "settle_lsb: vref not within 1 mV of vref(c + 1) 25 ns after the edge (no figure)"
end
* ---- kickback: xc at code c, the 16 slicers deciding (time step held to 2 ps)
alter @vc0[pwl] = [ 0 $bv0 1n $bv0 ]
alter @vc1[pwl] = [ 0 $bv1 1n $bv1 ]
alter @vc2[pwl] = [ 0 $bv2 1n $bv2 ]
alter @vc3[pwl] = [ 0 $bv3 1n $bv3 ]
alter @vc4[pwl] = [ 0 $bv4 1n $bv4 ]
alter @vc5[pwl] = [ 0 $bv5 1n $bv5 ]
alter @vckr[pulse] = [ 0 $vddval 1n 20p 20p 105p 250p 8 ]
alter @vckf[pulse] = [ $vddval 0 1n 20p 20p 105p 250p 8 ]
alter @vinp[pulse] = [ 0.3 0.7 1.057n 10p 10p 240p 500p 4 ]
tran 2p 3.2n
meas tran vset find v(vref_c) at=0.95n
meas tran vkmax max v(vref_c) from=0.95n to=3.2n
meas tran vkmin min v(vref_c) from=0.95n to=3.2n
let dup = vkmax - vset
let ddn = vset - vkmin
let kdv = 1000*((dup ge ddn)*dup + (ddn gt dup)*ddn)
echo "kick_dv_mv = $&kdv"
.endc
.end
