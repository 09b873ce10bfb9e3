power-down stand-in: a known supply load with clock ripple
* =============================================================================
* pdcurrent_load.sp : known supply current for the pdcurrent windows
* =============================================================================
* The test fills in the fields marked by a dollar sign: mean current, its
* relative drift per ns and the ripple amplitude at the clock frequency.
.param fclk = 10.5e9
.param vdd  = 2.5

Vcc   vcc  0 {vdd}
Vlop  slop 0 sin(0 0.4472 {fclk})
Rlop  slop 0 50
Bload vcc  0 I = $mean * (1 + $drift * time / 1n) + $ripple * sin(2 * pi * fclk * time)

