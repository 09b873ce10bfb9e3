roamix bias block bench, typical
* =============================================================================
* bias.sp : PTAT bias lines with tail loads, PD release
* =============================================================================
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.option method=gear reltol=1e-4
.include ../../circuit/roamix_bias.spice

Vcc  vcc 0 2.5
Vpd  pd  0 pwl(0 2.5 20n 2.5 20.1n 0)
Xbias vcc 0 pd nlo nsig vcm vlob roamix_bias

* tail loads: 174 units on nlo, 370 on nsig, each at its working Vds
Vdl  dl 0 1.0
Xtl  dl nlo  0 0 sg13_hv_nmos w=10u l=0.5u ng=2 m=174 as=3.1p ad=3.1p ps=20.6u pd=20.6u
Vds  ds 0 0.45
Xts  ds nsig 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 m=370 as=3.1p ad=3.1p ps=20.6u pd=20.6u

.control
tran 20p 80n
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
let unit_lo = -ilo/174
let unit_sig = -isig/370
let wake_lo = t_lo - 20.1n
let wake_sig = t_sig - 20.1n
let vcm_drop = 2.5 - vcm_lvl
let vlob_drop = 2.5 - vlob_lvl
print unit_lo unit_sig vcm_drop vlob_drop idd idd_pd wake_lo wake_sig
.endc
.end
