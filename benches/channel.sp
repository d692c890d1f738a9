channel bench: insertion loss, delay and impedance of channel/channel.sp with a pad at each end
* Figures (both ports referenced to 45 ohm, the channel's nominal impedance):
*   il_2ghz_db, il_4ghz_db, il_8ghz_db  insertion loss -20 log10 |S21|, pad to pad: 2 V behind
*                                       45 ohm drives the near pad, 45 ohm loads the far pad, so
*                                       S21 = V(far) / 1 V.
*   delay_ps                            group delay of S21 at 4 GHz (phase slope; pads included).
*   z0_ohm                              |Z0| of the board trace at 4 GHz, as |sqrt(Zopen * Zshort)|
*                                       of the bare 100-section trace (exact for a uniform line).
*   z0_pkg_ohm                          the same for one package (20 sections).
*   rdc_ohm                             DC resistance of the whole channel, in to out.
* The channel is fixed (not scaled by the corner); the pads scale with cscale.

.include channel/channel.sp

Vsup vdd 0 {vdd}

* S21: 45 ohm source, pad, channel, pad, 45 ohm load.
Vs src 0 dc 0 ac 2
Rs src near 45
Xpn near vdd 0 pad
Xch near far channel
Xpf far vdd 0 pad
Rl far 0 45

* Input impedances (1 A in, so V = Z) of the bare trace and package, far end open and shorted;
* the DC current into the shorted whole channel gives its resistance.
Ibo 0 bo dc 0 ac 1
Xbo bo bo_end ch_board
Ibs 0 bs dc 0 ac 1
Xbs bs 0 ch_board
Ipo 0 po dc 0 ac 1
Xpo po po_end ch_pkg
Ips 0 ps dc 0 ac 1
Xps ps 0 ch_pkg
Irdc 0 cs dc 1
Xcs cs 0 channel

.control
op
let rdc_ohm = v(cs)
echo "rdc_ohm = $&rdc_ohm"
ac lin 2000 10meg 20g
let il = -db(v(far))
let gd_ps = -deriv(cph(v(far))) / (2 * 3.141592654) * 1e12
let z0b = mag(sqrt(v(bo) * v(bs)))
let z0p = mag(sqrt(v(po) * v(ps)))
meas ac il_2ghz_db find il at=2e9
meas ac il_4ghz_db find il at=4e9
meas ac il_8ghz_db find il at=8e9
meas ac delay_ps find gd_ps at=4e9
meas ac z0_ohm find z0b at=4e9
meas ac z0_pkg_ohm find z0p at=4e9
.endc
.end
