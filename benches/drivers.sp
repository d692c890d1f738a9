* bench drivers with the device sizes of the kit's standard cells
.subckt bufx2 a y vdd vss
Nn1 m a vss vss nmos_lvt l=20n nfin=2   $ BUFx2_ASAP7_75t_L input stage
Np1 m a vdd vdd pmos_lvt l=20n nfin=2
Nn2 y m vss vss nmos_lvt l=20n nfin=6   $ BUFx2 output stage, 2 fingers of 3 fins
Np2 y m vdd vdd pmos_lvt l=20n nfin=6
Cw m vss {wload*cscale}
Cy y vss {wload*cscale}
.ends bufx2
.subckt bufx4 a y vdd vss
Nn1 m a vss vss nmos_lvt l=20n nfin=2   $ BUFx4_ASAP7_75t_L input stage
Np1 m a vdd vdd pmos_lvt l=20n nfin=2
Nn2 y m vss vss nmos_lvt l=20n nfin=12  $ BUFx4 output stage, 4 fingers of 3 fins
Np2 y m vdd vdd pmos_lvt l=20n nfin=12
Cw m vss {wload*cscale}
Cy y vss {wload*cscale}
.ends bufx4
