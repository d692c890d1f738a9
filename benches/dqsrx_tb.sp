dqsrx bench: POD strobe pair to CMOS; delay, duty, bias, enable hold and valid time
* Inputs: complementary POD pair 0.30..0.70 V, 4 GHz (250 ps), 50 ps edges, crossing at 0.50 V.
* Load: dqsdly's input stage (its input buffer, a 3-fin inverter, driving a stage-0-like 1 fF), here
* as a stand-in on its own supply: a whole dqsdly would make the 30 ns run too long for CI.
* en: 0 for the first 2 ns with the strobe running (out must stay low), then 1.
* Figures:
*   tpd_rise_ps / tpd_fall_ps: dqs_t crossing 0.50 V to out crossing vdd/2, settled (last cycles)
*   dcd_ps: out high time minus 125 ps, settled
*   ibias_ua: supply current of the block, inputs static (dqs_t 0.3 V, dqs_c 0.7 V), en = 1 (op)
*   idle_ua: the same with en = 0
*   out_en0_max_mv: out's maximum during 0..2 ns, en = 0, strobe running
*   valid_ns: from en rising (2 ns) to the first out edge after which every rising and falling
*             edge delay is within 1 ps of its settled value (mean of the last 3 cycles)

.param en0=0
Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
Vt t 0 pulse(0.3 0.7 100p 50p 50p 75p 250p)
Vc c 0 pulse(0.7 0.3 100p 50p 50p 75p 250p)
Ven en 0 pwl(0 {en0*vdd} 2n {en0*vdd} 2.02n {vdd})
X1 t c en out vdd 0 dqsrx
* stand-in load: dqsdly's input buffer and the stage-0 node it drives
Nl1 lo out 0 0 nmos_lvt l=20n nfin=3
Nl2 lo out vddl vddl pmos_lvt l=20n nfin=3
Cl lo 0 1f

.control
set num_threads=1
* ---- static currents
alterparam en0=1
reset
op
let ibias_ua = -i(vdd)*1e6
echo "ibias_ua = $&ibias_ua"
alterparam en0=0
reset
op
let idle_ua = -i(vdd)*1e6
echo "idle_ua = $&idle_ua"
* ---- enable hold and resume with the strobe running
tran 0.5p 16n
let vh = mean(v(vdd))/2
let out_en0_max_mv = vecmax(v(out)*(time lt 2n))*1000
* out's crossings of vdd/2 after en rises, linearly interpolated
let tt = time
let vo = v(out)
let n = length(tt)
let rt = vector(100)
let ft = vector(100)
let nr = 0
let nf = 0
let k = 1
while k lt n
  if tt[k] gt 2.02n
    if vo[k] gt vh
      if vo[k-1] le vh
        let rt[nr] = tt[k-1] + (vh - vo[k-1])*(tt[k] - tt[k-1])/(vo[k] - vo[k-1])
        let nr = nr + 1
      end
    end
    if vo[k] lt vh
      if vo[k-1] ge vh
        let ft[nf] = tt[k-1] + (vh - vo[k-1])*(tt[k] - tt[k-1])/(vo[k] - vo[k-1])
        let nf = nf + 1
      end
    end
  end
  let k = k + 1
end
if nr lt 10
  echo "ERROR: out does not toggle after en rises"
end
if nf lt 10
  echo "ERROR: out does not toggle after en rises"
end
* each edge against its own input crossing: dqs_t rises through 0.5 V at 125 ps + 250 ps*m, falls at 250 ps + 250 ps*m
let dr = vector(nr)
let df = vector(nf)
let k = 0
while k lt nr
  let dr[k] = rt[k] - (125p + 250p*floor((rt[k] - 125p)/250p))
  let k = k + 1
end
let k = 0
while k lt nf
  let df[k] = ft[k] - (250p + 250p*floor((ft[k] - 250p)/250p))
  let k = k + 1
end
let drs = (dr[nr-1] + dr[nr-2] + dr[nr-3])/3
let dfs = (df[nf-1] + df[nf-2] + df[nf-3])/3
let tpd_rise_ps = drs*1e12
let tpd_fall_ps = dfs*1e12
* duty: the last high phase
if ft[nf-1] gt rt[nr-1]
  let thigh = ft[nf-1] - rt[nr-1]
else
  let thigh = ft[nf-1] - rt[nr-2]
end
let dcd_ps = (thigh - 125p)*1e12
* valid: the first edge after the last one that is more than 1 ps off its settled delay
let tbad = 2.02n
let k = 0
while k lt nr
  if abs(dr[k] - drs) gt 1p
    if rt[k] gt tbad
      let tbad = rt[k]
    end
  end
  let k = k + 1
end
let k = 0
while k lt nf
  if abs(df[k] - dfs) gt 1p
    if ft[k] gt tbad
      let tbad = ft[k]
    end
  end
  let k = k + 1
end
let tgood = 16n
let k = 0
while k lt nr
  if rt[k] gt tbad
    if rt[k] lt tgood
      let tgood = rt[k]
    end
  end
  let k = k + 1
end
let k = 0
while k lt nf
  if ft[k] gt tbad
    if ft[k] lt tgood
      let tgood = ft[k]
    end
  end
  let k = k + 1
end
if tgood gt 14n
  echo "ERROR: dqsrx edges not settled within the run: valid_ns not found"
else
  let valid_ns = (tgood - 2.02n)*1e9
  echo "valid_ns = $&valid_ns"
end
echo "tpd_rise_ps = $&tpd_rise_ps"
echo "tpd_fall_ps = $&tpd_fall_ps"
echo "dcd_ps = $&dcd_ps"
echo "out_en0_max_mv = $&out_en0_max_mv"
.endc
.end
