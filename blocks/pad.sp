* pad: DQ or DQS pad with ESD
.subckt pad pad vdd vss
Cpad pad vss {200f*cscale}    $ pad + ESD capacitance, 200 fF nominal (specification, the IP)
Cw pad vss {wload*cscale}     $ local wire load on the pad net
.ends pad
