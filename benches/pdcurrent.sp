roamix supply current in power-down, whole macro
* =============================================================================
* pdcurrent.sp : supply current with PD asserted and the stimulus running
* =============================================================================
.include ../circuit/roamix.spice

.param fclk = 10.5e9
.param fbb  = 120e6
.param abb  = 0.125
.param ph   = 31
.param gn   = 31

Vpd   pd   0 {vdd}
.include macro.inc

.control
save i(Vcc)
tran 5p 40n 0 10p
meas tran idd avg i(Vcc) from=20n to=40n
let idd_ua = -idd * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
