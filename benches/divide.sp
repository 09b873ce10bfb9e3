roamix divide-by-two and LO quadrature, core with bias and mixer quad loads
* =============================================================================
* divide.sp : LO frequency and I/Q phase at the mixer quad bases
* =============================================================================
.include ../circuit/roamix_bias.spice
.include ../circuit/roamix_core.spice

Vcc   vcc  0 {vdd}
Vpd   pd   0 0

* LO input: 0 dBm available from 100 ohm differential
Vlop  slop 0 sin(0 0.4472 {fin})
Vlon  slon 0 sin(0 -0.4472 {fin})
Rlop  slop lop 50
Rlon  slon lon 50

Xbias vcc 0 pd nlo nsig vcm vlob roamix_bias
Xcore vcc 0 lop lon vcm vlob nlo loip loin loqp loqn roamix_core

* -----------------------------------------------------------------------------
* Mixer quad loads
* -----------------------------------------------------------------------------
* Each carrier drives the quad of one mixer as in roamix_mixer: four unit
* HBTs on 1.5 mA tails from nsig into the shared load, with the 30 fF route.
* The baseband pairs are left out, since their collectors only feed the tails.
Xqi3  sl_p loip qei_p 0 npn13G2 Nx=1
Xqi4  sl_n loin qei_p 0 npn13G2 Nx=1
Xqi5  sl_n loip qei_n 0 npn13G2 Nx=1
Xqi6  sl_p loin qei_n 0 npn13G2 Nx=1
Xti1  qei_p nsig 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 m=33 as=1.55p ad=1.55p ps=10.62u pd=10.62u
Xti2  qei_n nsig 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 m=33 as=1.55p ad=1.55p ps=10.62u pd=10.62u
Xqq3  sl_p loqp qeq_p 0 npn13G2 Nx=1
Xqq4  sl_n loqn qeq_p 0 npn13G2 Nx=1
Xqq5  sl_n loqp qeq_n 0 npn13G2 Nx=1
Xqq6  sl_p loqn qeq_n 0 npn13G2 Nx=1
Xtq1  qeq_p nsig 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 m=33 as=1.55p ad=1.55p ps=10.62u pd=10.62u
Xtq2  qeq_n nsig 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 m=33 as=1.55p ad=1.55p ps=10.62u pd=10.62u
Xrlp  vcc sl_p 0 rppd w=6u l=1.3u
Xrln  vcc sl_n 0 rppd w=6u l=1.3u
Xcwip loip 0 cparasitic c=30f
Xcwin loin 0 cparasitic c=30f
Xcwqp loqp 0 cparasitic c=30f
Xcwqn loqn 0 cparasitic c=30f

* the PTAT loop also has a zero-current solution: start near the live one
.nodeset v(xbias.pg)={vdd - 1.02}

* divider state, since an operating point leaves the latches metastable
.ic v(xcore.latch_ip)={vdd-0.05} v(xcore.latch_in)={vdd-0.33}
+   v(xcore.latch_qp)={vdd-0.05} v(xcore.latch_qn)={vdd-0.33}

* a 3 ps step read within 0.007 deg and 3e-5 of ratio of 2 ps (slow_cold,
* 9.5 GHz, three samples) for 30 % less CPU
.control
save v(loip) v(loin) v(loqp) v(loqn)
tran 1p 6n 0 3p
let lo_i = v(loip) - v(loin)
let lo_q = v(loqp) - v(loqn)
set wr_singlescale
set wr_vecnames
wrdata divide_lo.txt lo_i lo_q
.endc
.end
