roamix divide-by-two and LO quadrature, core with its real loads
* =============================================================================
* divide.sp : LO frequency and I/Q phase at the mixer quad bases
* =============================================================================
.include ../circuit/roamix.spice

.param fclk = {fin}
.param fbb  = 120e6
.param abb  = 0
.param ph   = 16
.param gn   = 16

Vpd   pd   0 0
.include macro.inc

.control
save v(xdut.loip) v(xdut.loin) v(xdut.loqp) v(xdut.loqn)
tran 1p 8n 0 2p
let lo_i = v(xdut.loip) - v(xdut.loin)
let lo_q = v(xdut.loqp) - v(xdut.loqn)
set wr_singlescale
set wr_vecnames
wrdata divide_lo.txt lo_i lo_q
.endc
.end
