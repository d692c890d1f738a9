zqcal bench: pull-up and pull-down trip codes straight and swapped, margins, supply, reference settling

* STATED COMPARATOR OFFSET
.param zq_offset = 8m

* SUPPLIES AND PIN
Vdd vdd 0 {vdd}
Vclksup vclksup 0 {vdd}
Rzq zq 0 240                                    $ external precision resistor, fixed
Xpad zq vdd 0 pad

* CONTROLS
Vsel sel 0 0
Vswap swap 0 0
Ven en enstep {vdd}
Venstep enstep 0 pwl(0 0 1n 0)                  $ steps en for the reference settling

* CLOCK
* 500 MHz through two inverters, with rising edges at about 0.5 and 2.5 ns.
Vck ck0 0 pulse(0 {vdd} 0.48n 20p 20p 0.98n 2n)
Nc1p ck1 ck0 vclksup vclksup pmos_lvt l=20n nfin=2
Nc1n ck1 ck0 0 0 nmos_lvt l=20n nfin=2
Nc2p clk ck1 vclksup vclksup pmos_lvt l=20n nfin=4
Nc2n clk ck1 0 0 nmos_lvt l=20n nfin=4

* CODES
* Each line leaves the previous code for the new one at 0.55 ns, just after the first edge, as a
* code register would. The decision that counts is taken at the edge of 2.5 ns.
Vu0 u0 0 pwl(0 0 0.55n 0 0.57n 0)
Vu1 u1 0 pwl(0 0 0.55n 0 0.57n 0)
Vu2 u2 0 pwl(0 0 0.55n 0 0.57n 0)
Vu3 u3 0 pwl(0 0 0.55n 0 0.57n 0)
Vu4 u4 0 pwl(0 0 0.55n 0 0.57n 0)
Vu5 u5 0 pwl(0 0 0.55n 0 0.57n 0)
Vu6 u6 0 pwl(0 0 0.55n 0 0.57n 0)
Vd0 d0 0 pwl(0 0 0.55n 0 0.57n 0)
Vd1 d1 0 pwl(0 0 0.55n 0 0.57n 0)
Vd2 d2 0 pwl(0 0 0.55n 0 0.57n 0)
Vd3 d3 0 pwl(0 0 0.55n 0 0.57n 0)
Vd4 d4 0 pwl(0 0 0.55n 0 0.57n 0)
Vd5 d5 0 pwl(0 0 0.55n 0 0.57n 0)
Vd6 d6 0 pwl(0 0 0.55n 0 0.57n 0)
Ru0 u0 zpu0 2k                                  $ register output resistance
Ru1 u1 zpu1 2k
Ru2 u2 zpu2 2k
Ru3 u3 zpu3 2k
Ru4 u4 zpu4 2k
Ru5 u5 zpu5 2k
Ru6 u6 zpu6 2k
Rd0 d0 zpd0 2k
Rd1 d1 zpd1 2k
Rd2 d2 zpd2 2k
Rd3 d3 zpd3 2k
Rd4 d4 zpd4 2k
Rd5 d5 zpd5 2k
Rd6 d6 zpd6 2k

* BLOCK
Xzq zq sel swap clk en zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpu6 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 zpd6 cmp crossn cmpn vdd 0 zqcal
Voffset cmpn crossn {zq_offset}   $ the stated comparator offset, behind the crossing
Ccmp cmp 0 1f                                   $ the logic's synchroniser input

.control
set num_threads=1

* VECTORS
* Every vector is made here, before the first analysis, so that it lives in the const plot.
let vd = 0
let off_mv = 0
let vref_err_mv = 0
let rs = 0
let side = 0
let sw = 0
let x = 0
let bit = 0
let c = 0
let ok = 0
let okside = 0
let d1 = 0
let dec = 0
let ndec = 0
let pucode = 0
let pdcode = 0
let oldpu = 0
let oldpd = 0
let a0 = 0
let a1 = 0
let a2 = 0
let a3 = 0
let a4 = 0
let a5 = 0
let a6 = 0
let b0 = 0
let b1 = 0
let b2 = 0
let b3 = 0
let b4 = 0
let b5 = 0
let b6 = 0
let k = 0
let trips = vector(12)
let good = vector(12)
let zpu_used = vector(3)
let idd = 0
let izq = 0
let idd_cmp_en_ua = 0
let idd_idle_ua = 0
let lo = 0
let hi = 0
let allgood = 0
let vref_op = 0
let vref_end = 0
let vref_en_start_v = 0
let tlast = 0
let tend = 0
let vref_en_settle_ns = 0
* Passes of rscale: the corner's own, then 0.8 and 1.2. The model bench needs the first alone and
* sets passes = 1, which leaves the rscale and margin figures unprinted.
let passes = 3

op
let vd = v(vdd)
let off_mv = 1000*(v(cmpn) - v(crossn))
echo "zq_offset_mv = $&off_mv"
let vref_err_mv = 1000*(v(xzq.vref) - vd/2)
echo "vref_err_mv = $&vref_err_mv"
let vref_op = v(xzq.vref)

* SEARCHES
* rs = 0 at the corner's rscale, 1 at 0.8, 2 at 1.2. trips[4*rs + 2*side + sw]: side 0 pull-up
* on the ZQ pin, 1 pull-down against the pull-up at the rounded mean of the two pull-up trips.
let rs = 0
while rs < passes
  if rs = 1
    alterparam rscale = 0.8
    reset
  end
  if rs = 2
    alterparam rscale = 1.2
    reset
  end
  let side = 0
  while side < 2
    let okside = 1
    if side = 1
      let okside = good[4*rs] * good[4*rs + 1]
      let pucode = floor((trips[4*rs] + trips[4*rs + 1])/2 + 0.5)
      let zpu_used[rs] = pucode
    end
    alter Vsel dc = side*vd
    let sw = 0
    while sw < 2
      alter Vswap dc = sw*vd
      let ok = okside
      let x = 0
      let ndec = 0
      * The end code 127 is probed first (bit 128), and a 1 there ends the search at 128, as the ZQ
      * FSM does.
      let bit = 128
      while bit >= 1
        let c = x + bit - 1
        if side = 0
          let pucode = c
          let pdcode = 0
        else
          let pdcode = c
        end

        * pull-up lines: previous code a, new code b
        let a0 = oldpu - 2*floor(oldpu/2)
        let a1 = floor(oldpu/2) - 2*floor(oldpu/4)
        let a2 = floor(oldpu/4) - 2*floor(oldpu/8)
        let a3 = floor(oldpu/8) - 2*floor(oldpu/16)
        let a4 = floor(oldpu/16) - 2*floor(oldpu/32)
        let a5 = floor(oldpu/32) - 2*floor(oldpu/64)
        let a6 = floor(oldpu/64)
        let b0 = pucode - 2*floor(pucode/2)
        let b1 = floor(pucode/2) - 2*floor(pucode/4)
        let b2 = floor(pucode/4) - 2*floor(pucode/8)
        let b3 = floor(pucode/8) - 2*floor(pucode/16)
        let b4 = floor(pucode/16) - 2*floor(pucode/32)
        let b5 = floor(pucode/32) - 2*floor(pucode/64)
        let b6 = floor(pucode/64)
        let a0 = a0*vd
        let a1 = a1*vd
        let a2 = a2*vd
        let a3 = a3*vd
        let a4 = a4*vd
        let a5 = a5*vd
        let a6 = a6*vd
        let b0 = b0*vd
        let b1 = b1*vd
        let b2 = b2*vd
        let b3 = b3*vd
        let b4 = b4*vd
        let b5 = b5*vd
        let b6 = b6*vd
        alter @vu0[pwl] = [ 0 $&a0 0.55n $&a0 0.57n $&b0 ]
        alter @vu1[pwl] = [ 0 $&a1 0.55n $&a1 0.57n $&b1 ]
        alter @vu2[pwl] = [ 0 $&a2 0.55n $&a2 0.57n $&b2 ]
        alter @vu3[pwl] = [ 0 $&a3 0.55n $&a3 0.57n $&b3 ]
        alter @vu4[pwl] = [ 0 $&a4 0.55n $&a4 0.57n $&b4 ]
        alter @vu5[pwl] = [ 0 $&a5 0.55n $&a5 0.57n $&b5 ]
        alter @vu6[pwl] = [ 0 $&a6 0.55n $&a6 0.57n $&b6 ]

        * pull-down lines
        let a0 = oldpd - 2*floor(oldpd/2)
        let a1 = floor(oldpd/2) - 2*floor(oldpd/4)
        let a2 = floor(oldpd/4) - 2*floor(oldpd/8)
        let a3 = floor(oldpd/8) - 2*floor(oldpd/16)
        let a4 = floor(oldpd/16) - 2*floor(oldpd/32)
        let a5 = floor(oldpd/32) - 2*floor(oldpd/64)
        let a6 = floor(oldpd/64)
        let b0 = pdcode - 2*floor(pdcode/2)
        let b1 = floor(pdcode/2) - 2*floor(pdcode/4)
        let b2 = floor(pdcode/4) - 2*floor(pdcode/8)
        let b3 = floor(pdcode/8) - 2*floor(pdcode/16)
        let b4 = floor(pdcode/16) - 2*floor(pdcode/32)
        let b5 = floor(pdcode/32) - 2*floor(pdcode/64)
        let b6 = floor(pdcode/64)
        let a0 = a0*vd
        let a1 = a1*vd
        let a2 = a2*vd
        let a3 = a3*vd
        let a4 = a4*vd
        let a5 = a5*vd
        let a6 = a6*vd
        let b0 = b0*vd
        let b1 = b1*vd
        let b2 = b2*vd
        let b3 = b3*vd
        let b4 = b4*vd
        let b5 = b5*vd
        let b6 = b6*vd
        alter @vd0[pwl] = [ 0 $&a0 0.55n $&a0 0.57n $&b0 ]
        alter @vd1[pwl] = [ 0 $&a1 0.55n $&a1 0.57n $&b1 ]
        alter @vd2[pwl] = [ 0 $&a2 0.55n $&a2 0.57n $&b2 ]
        alter @vd3[pwl] = [ 0 $&a3 0.55n $&a3 0.57n $&b3 ]
        alter @vd4[pwl] = [ 0 $&a4 0.55n $&a4 0.57n $&b4 ]
        alter @vd5[pwl] = [ 0 $&a5 0.55n $&a5 0.57n $&b5 ]
        alter @vd6[pwl] = [ 0 $&a6 0.55n $&a6 0.57n $&b6 ]
        let oldpu = pucode
        let oldpd = pdcode

        * one decision
        * A run that fails leaves d1 at -1, and the search is dropped. An ngspice error inside the
        * loop ends the loop early, so a search also needs all eight decisions counted in ndec
        * (one, when the end code reads 1). The
        * edge of 0.5 ns decides on the previous code, so its kick is on the nodes at the counted edge.
        destroy all
        let d1 = -1
        tran 2p 2.8n
        meas tran m1 find v(cmp) at=2.75n > /dev/null
        let d1 = m1
        let dec = -1
        if d1 > 0.8*vd
          let dec = 1
        end
        if d1 >= 0
          if d1 < 0.2*vd
            let dec = 0
          end
        end
        if dec < 0
          let ok = 0
        end
        if dec = 1
          let x = x + bit
        end
        let ndec = ndec + 1
        let bit = bit/2
        if x = 128
          let bit = 0
        end
      end
      let k = 4*rs + 2*side + sw
      let trips[k] = x
      let good[k] = ok * ((ndec eq 8) + (x eq 128)*(ndec eq 1))
      let sw = sw + 1
    end
    let side = side + 1
  end

  * SUPPLY CURRENT
  * At the corner's rscale, pull-up search conditions at code 32 with the clock running; the leg's
  * current leaves through the ZQ pin and is taken off. Idle: en = 0, the clock still running.
  if rs = 0
    alter Vsel dc = 0
    alter Vswap dc = 0
    let b5 = vd
    alter @vu0[pwl] = [ 0 0 0.55n 0 0.57n 0 ]
    alter @vu1[pwl] = [ 0 0 0.55n 0 0.57n 0 ]
    alter @vu2[pwl] = [ 0 0 0.55n 0 0.57n 0 ]
    alter @vu3[pwl] = [ 0 0 0.55n 0 0.57n 0 ]
    alter @vu4[pwl] = [ 0 0 0.55n 0 0.57n 0 ]
    alter @vu5[pwl] = [ 0 $&b5 0.55n $&b5 0.57n $&b5 ]
    alter @vu6[pwl] = [ 0 0 0.55n 0 0.57n 0 ]
    let oldpu = 32
    destroy all
    let idd = 1
    let izq = 1
    tran 2p 2.8n
    meas tran mi avg i(vdd) from=0.45n to=2.45n > /dev/null
    meas tran mz avg v(zq) from=0.45n to=2.45n > /dev/null
    let idd = mi
    let izq = mz
    if idd < 0
      let idd_cmp_en_ua = 1e6*(-idd - izq/240)
      echo "idd_cmp_en_ua = $&idd_cmp_en_ua"
    end
    alter Ven dc = 0
    destroy all
    let idd = 1
    tran 2p 2.8n
    meas tran mi avg i(vdd) from=0.45n to=2.45n > /dev/null
    let idd = mi
    if idd < 0
      let idd_idle_ua = -1e6*idd
      echo "idd_idle_ua = $&idd_idle_ua"
    end
    alter Ven dc = vd

    * REFERENCE SETTLING
    * From the idle operating point, en rises at 10 ns and vref_en_settle_ns runs to the last point
    * of vref outside 0.1 mV of its end value. The clock is stopped with the latch in precharge, as
    * the ZQ FSM holds it while it waits, so a 0.5 ns step holds over 2 us. The end value must be the
    * enabled operating point's within 0.02 mV, and the last microsecond must lie inside the band.
    if passes = 3
      alter Ven dc = 0
      alter @venstep[pwl] = [ 0 0 10n 0 10.02n $&vd ]
      alter @vck[pulse] = [ 0 0 0.48n 20p 20p 0.98n 2n ]
      destroy all
      let tend = 0
      tran 0.5n 2u
      let tend = time[length(time) - 1]
      let vref_end = v(xzq.vref)[length(time) - 1]
      let vref_en_start_v = v(xzq.vref)[0]
      let tlast = vecmax((abs(v(xzq.vref) - vref_end) gt 0.1m) * time)
      if tend > 1.999u
        if abs(vref_end - vref_op) < 0.02m
          if tlast < 1u
            let vref_en_settle_ns = 1e9*(tlast - 10n)
            echo "vref_en_start_v = $&vref_en_start_v"
            echo "vref_en_settle_ns = $&vref_en_settle_ns"
          end
        end
      end
      alter Ven dc = vd
      alter @venstep[pwl] = [ 0 0 1n 0 ]
      alter @vck[pulse] = [ 0 $&vd 0.48n 20p 20p 0.98n 2n ]
    end
  end

  let rs = rs + 1
end

* RESULTS
* A failed search prints nothing under its name.
if good[0] = 1
  let x = trips[0]
  echo "pu_trip_straight = $&x"
end
if good[1] = 1
  let x = trips[1]
  echo "pu_trip_swapped = $&x"
end
if good[2] = 1
  let x = trips[2]
  echo "pd_trip_straight = $&x"
  let x = zpu_used[0]
  echo "pd_against_pu_code = $&x"
end
if good[3] = 1
  let x = trips[3]
  echo "pd_trip_swapped = $&x"
end
if good[4] = 1
  let x = trips[4]
  echo "pu_trip_straight_rlo = $&x"
end
if good[5] = 1
  let x = trips[5]
  echo "pu_trip_swapped_rlo = $&x"
end
if good[6] = 1
  let x = trips[6]
  echo "pd_trip_straight_rlo = $&x"
end
if good[7] = 1
  let x = trips[7]
  echo "pd_trip_swapped_rlo = $&x"
end
if good[8] = 1
  let x = trips[8]
  echo "pu_trip_straight_rhi = $&x"
end
if good[9] = 1
  let x = trips[9]
  echo "pu_trip_swapped_rhi = $&x"
end
if good[10] = 1
  let x = trips[10]
  echo "pd_trip_straight_rhi = $&x"
end
if good[11] = 1
  let x = trips[11]
  echo "pd_trip_swapped_rhi = $&x"
end

* MARGINS
* Over all twelve trips, so the rscale extremes count; printed only when every search succeeded.
let allgood = 1
let lo = 127
let hi = 127
let k = 0
while k < 4*passes
  let allgood = allgood * good[k]
  if trips[k] < lo
    let lo = trips[k]
  end
  if 127 - trips[k] < hi
    let hi = 127 - trips[k]
  end
  let k = k + 1
end
if allgood*(passes eq 3) = 1
  echo "margin_lo_lsb = $&lo"
  echo "margin_hi_lsb = $&hi"
end

.endc
.end
