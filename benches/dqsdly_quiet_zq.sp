dqsdly quiet line: the pull-up code nearest 60 ohm from a replica odt swept over every code
.include blocks/odt.sp

* The replica's pad sits at VDDQ/2 while a DC sweep walks its pull-up code, which stands for ZQ
* calibration. Bit k of the code is bit k of the value of Vcode, with ramps between codes that the
* bench script writes in place of CODE_BITS. The shunt on every node (1 Gohm, under 1 nA against
* the legs' milliamps) lets the sweep converge near code 30 at tt.
.option rshunt=1e9
Vzq vzq 0 {vdd}
Vhi hi 0 {vdd}
Vcalpad calpad 0 {vdd/2}
Vcode code 0 0
xzq calpad hi cz0 cz1 cz2 cz3 cz4 cz5 cz6 vzq 0 odt
@CODE_BITS@

.control
set num_threads=1
set numdgt=12
let vz = 0
op
let vz = v(vzq)
dc Vcode 0 127 1
let emin = 1e9
let zcode = -1
let quiet_rtt_ohm = -1
let missing = 0
let c = 0
while c lt 128
  let iz = i(vcalpad)[c]
  if iz eq 0
    let missing = missing + 1
  else
    let r = (vz/2)/abs(iz)
    let e = abs(r - 60)
    if e lt emin
      let emin = e
      let zcode = c
      let quiet_rtt_ohm = r
    end
  end
  let c = c + 1
end
if missing gt 0
  echo "dqsdly_quiet_zq: $&missing replica currents not found"
  quit 1
end
echo "quiet_zpu_code = $&zcode"
echo "quiet_rtt_ohm = $&quiet_rtt_ohm"
rusage everything
.endc
.end
