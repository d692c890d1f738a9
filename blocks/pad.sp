* pad: the DQ/DQS pad with its ESD, pre-layout.
* Ports: pad vdd vss
* 200 fF of pad, bond and ESD diode capacitance (the specification's pad load), lumped to vss; it
* scales with the corner's capacitor spread (cscale). The pad net carries its local wire load too.
.subckt pad pad vdd vss
Cpad pad vss {200f*cscale}    $ pad + ESD capacitance, 200 fF nominal (specification, the IP)
Cw pad vss {wload*cscale}     $ local wire load on the pad net
.ends pad
