roamix PTAT loop gain, Tian's double injection at the PMOS gate line
* =============================================================================
* biasloop.sp : phase margin of the PTAT regulation loop
* =============================================================================
.include ../circuit/roamix_bias.spice

Vcc   vcc  0 {vdd}
Vpd   pd   0 0
Vpdb  pdb  0 {vdd}

* loop broken between the amplifier output (pga) and the gate line (pgb)
Vprobe pgb pga dc 0 ac 1
Iinj   0   pgb dc 0 ac 0
Xloop  vcc 0 pd pdb pga pgb ilo isig roamix_bias_loop
Xlines vcc 0 pd pdb pgb ilo isig nlr nlr nsr nsr nlo nsig vcm vlob roamix_bias_lines

* tail loads on both lines, as in the macro
Vdl   dl 0 1.0
Xtl   dl nlo  0 0 sg13_hv_nmos w=10u l=0.5u ng=2 m=256 as=3.1p ad=3.1p ps=20.6u pd=20.6u
Vds   ds 0 0.45
Xts   ds nsig 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 m=390 as=3.1p ad=3.1p ps=20.6u pd=20.6u

.nodeset v(pga)=1.48 v(pgb)=1.48 v(xloop.na)=0.77 v(xloop.nb)=0.77

.control
op
let unit_ua = -i(Vdl) / 256 * 1e6
echo "unit current at the operating point: $&unit_ua uA"

* run 1: voltage injection
ac dec 40 1e3 1e11
let vb1 = v(pgb)
let i1  = -i(Vprobe)

* run 2: current injection
alter Vprobe acmag = 0
alter Iinj acmag = 1
ac dec 40 1e3 1e11
let v2 = v(pgb)
let i2 = -i(Vprobe)

* Y_b = i1/vb1, K - G_a = i2/v2, G_a = i1 - (i2/v2) vb1, T = K / (G_a + Y_b)
let ga = ac1.i1 - (i2 / v2) * ac1.vb1
let kk = ga + i2 / v2
let yb = ac1.i1 / ac1.vb1
let lg = -kk / (ga + yb)
let lg_db = db(lg)
let lg_ph = cph(lg) * 180 / pi
meas ac f_unity when lg_db = 0 fall = 1
meas ac ph_unity find lg_ph at = f_unity
let dc_gain = lg_db[0]
let phase_margin_deg = 180 + ph_unity

* a loop that is positive at DC has no margin at all
let ph_dc = lg_ph[0]
if abs(ph_dc) > 90
  echo "loop phase at DC is $&ph_dc deg: positive feedback"
  let phase_margin_deg = 0
end
echo "dc_loop_gain_db = $&dc_gain"
echo "unity_hz = $&f_unity"
echo "phase_margin_deg = $&phase_margin_deg"
.endc
.end
