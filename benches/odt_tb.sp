odt bench: termination impedance at VDDQ/2 and idle leakage
* odt with its pad held at VDDQ/2 by a source. ZQ pull-up code: the hand-chosen tt code 41 (the
* code whose drvleg pull-up leg is nearest 240 ohm at tt, benches/drvleg_tb.sp), binary 0101001.
* Prints: rtt_ohm = (VDDQ/2)/|I(pad)| with en = 1 (target 60 ohm +-10 %);
*         idle_ua = |I(vdd)| with en = 0, pad still at VDDQ/2 (leakage of the off legs);
*         idle_pad_ua = |I(pad)| with en = 0.
.include blocks/odt.sp
Vdd vdd 0 {vdd}
Vpad pad 0 {vdd/2}
Ven en 0 {vdd}
Vu0 zpu0 0 {vdd}
Vu1 zpu1 0 0
Vu2 zpu2 0 0
Vu3 zpu3 0 {vdd}
Vu4 zpu4 0 0
Vu5 zpu5 0 {vdd}
Vu6 zpu6 0 0
Xodt pad en zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpu6 vdd 0 odt
.control
let rtt_ohm = 0
let idle_ua = 0
let idle_pad_ua = 0
let vd = 0
op
let vd = v(vdd)
let rtt_ohm = (vd/2)/abs(i(Vpad))
alter Ven dc = 0
op
let idle_ua = 1e6*abs(i(Vdd))
let idle_pad_ua = 1e6*abs(i(Vpad))
echo "rtt_ohm = $&rtt_ohm"
echo "idle_ua = $&idle_ua"
echo "idle_pad_ua = $&idle_pad_ua"
.endc
.end
