roamix bias block bench, typical
* =============================================================================
* bias.sp : PTAT bias lines with tail loads, PD release and entry
* =============================================================================
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.option method=gear reltol=1e-4
.include ../../circuit/roamix_bias.spice

Vcc  vcc 0 2.5
Vpd  pd  0 pwl(0 2.5 20n 2.5 20.1n 0 80n 0 80.1n 2.5)
Xbias vcc 0 pd nlo nsig vcm vlob roamix_bias

* tail loads, each at its working Vds
* nlo carries the 256 units of the divider and LO buffer tails. nsig carries
* 388, which are the mixer tails (2 x 68), the output tails (2 x 110) and the
* 31 unit gates that each trim DAC switches onto it at every code (4.05u and
* 6.3u against the 10u unit, 12.6 and 19.5 units).
Vdl  dl 0 1.0
Xtl  dl nlo  0 0 sg13_hv_nmos w=10u l=0.5u ng=2 m=256 as=3.1p ad=3.1p ps=20.6u pd=20.6u
Vds  ds 0 0.45
Xts  ds nsig 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 m=388 as=3.1p ad=3.1p ps=20.6u pd=20.6u

.control
tran 20p 90n
meas tran ilo  avg i(Vdl) from=70n to=80n
meas tran isig avg i(Vds) from=70n to=80n
meas tran vcm_lvl avg v(vcm) from=70n to=80n
meas tran vlob_lvl avg v(vlob) from=70n to=80n
meas tran idd  avg i(Vcc) from=70n to=80n
meas tran idd_pd avg i(Vcc) from=10n to=19n
let lo90 = 0.9*ilo
let sig90 = 0.9*isig
meas tran t_lo  when i(Vdl)=lo90 fall=1
meas tran t_sig when i(Vds)=sig90 fall=1
let unit_lo = -ilo/256
let unit_sig = -isig/388
let wake_lo = t_lo - 20.1n
let wake_sig = t_sig - 20.1n
let vcm_drop = 2.5 - vcm_lvl
let vlob_drop = 2.5 - vlob_lvl
print unit_lo unit_sig vcm_drop vlob_drop idd idd_pd wake_lo wake_sig

* release on the LO line level, overshoot, entry order
meas tran t_hold when v(xbias.xlines.hold)=1.25 fall=1
meas tran t_sig10 when i(Vds)=0.1*isig fall=1
meas tran sig_peak min i(Vds) from=20n to=78n
meas tran t_lo_off when i(Vdl)=0.1*ilo rise=1 from=80n
meas tran t_sig_off when i(Vds)=0.1*isig rise=1 from=80n
let release_after_lo = t_hold - t_lo
let sig_overshoot = sig_peak / isig - 1
let lo_off = t_lo_off - 80.05n
let sig_off = t_sig_off - 80.05n
print release_after_lo sig_overshoot lo_off sig_off
.endc
.end
