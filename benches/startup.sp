roamix PTAT bias start-up after fast and slow supply ramps
* =============================================================================
* startup.sp : settled LO and signal-path lines after supply ramps
* =============================================================================
.include ../circuit/roamix_bias.spice

.param tramp = 1n
Vcc   vcc  0 pwl(0 0 {tramp} {vdd})
Vpd   pd   0 0
Xbias vcc 0 pd nlo nsig vcm vlob roamix_bias

* tail loads on both lines, as in the macro
Vdl   dl 0 1.0
Xtl   dl nlo  0 0 sg13_hv_nmos w=10u l=0.5u ng=2 m=256 as=3.1p ad=3.1p ps=20.6u pd=20.6u
Vds   ds 0 0.45
Xts   ds nsig 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 m=390 as=3.1p ad=3.1p ps=20.6u pd=20.6u

.control
* fast ramp: settled value near 5 us, checked 200 ns after the ramp
tran 0.1n 5.001u 0 5n uic
meas tran i_early find i(Vdl) at=200n
meas tran i_settled find i(Vdl) at=4.9u
let settle_ratio = i_early / i_settled
echo "settle_ratio = $&settle_ratio"
meas tran isig_early find i(Vds) at=200n
meas tran isig_settled find i(Vds) at=4.9u
let settle_ratio = isig_early / isig_settled
echo "settle_ratio = $&settle_ratio"

* slow ramp: 0.9 us after a 100 us ramp, against the fast ramp's settled value
let settled_fast = i_settled
let settled_sig = isig_settled
alterparam tramp = 100u
reset
tran 10n 101u 0 20n uic
meas tran i_slow find i(Vdl) at=100.9u
let settle_ratio = i_slow / tran1.settled_fast
echo "settle_ratio = $&settle_ratio"
meas tran isig_slow find i(Vds) at=100.9u
let settle_ratio = isig_slow / tran1.settled_sig
echo "settle_ratio = $&settle_ratio"
.endc
.end
