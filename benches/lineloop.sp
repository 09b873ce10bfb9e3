roamix bias line-driver loop gain, Tian's double injection at the follower sources
* =============================================================================
* lineloop.sp : phase margin of the nlo and nsig line drivers
* =============================================================================
.include ../circuit/roamix_bias.spice
.include ../circuit/roamix_trimdac.spice

Vcc   vcc  0 {vdd}
Vpd   pd   0 0
Vpdb  pdb  0 {vdd}

* both loops broken between the follower source and the reference gate
Vpl   nlr  nlf  dc 0 ac 0
Ipl   0    nlr  dc 0 ac 0
Vps   nsr  nsf  dc 0 ac 0
Ips   0    nsr  dc 0 ac 0
Xloop  vcc 0 pd pdb pg pg ilo isig roamix_bias_loop
Xlines vcc 0 pd pdb pg ilo isig nlf nlr nsf nsr nlo nsig vcm vlob roamix_bias_lines

* nlo load: divider and LO buffer tails (256 units), quad bleeds, core wiring
* XCwl stands for the nlo routing of the extracted core (0.47 pF, nearly all
* to vss), which the tail units alone leave out.
Vdl   dl   0 1.0
Xtl   dl   nlo 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 m=256 as=3.1p ad=3.1p ps=20.6u pd=20.6u
Xbl   dl   nlo 0 0 sg13_hv_nmos w=2.5u l=0.5u ng=1 m=4 as=0.78p ad=0.78p ps=5.6u pd=5.6u
XCwl  nlo  0   cparasitic c=0.47p

* nsig load: mixer tails (4 x 33 units), output tails (2 x 110), both trim DACs
Vds   ds   0 0.45
Xts   ds   nsig 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 m=352 as=1.55p ad=1.55p ps=10.62u pd=10.62u
Xdacp vcc 0 nsig vcc vcc vcc vcc vcc ds ds roamix_trimdac unit_w=4.05u
Xdacg vcc 0 nsig vcc vcc vcc vcc vcc ds ds roamix_trimdac unit_w=6.3u

.nodeset v(pg)={vdd - 1.02} v(xloop.na)=0.77 v(xloop.nb)=0.77

.control
op
let hold_v = v(xlines.hold)
let nlo_v  = v(nlo)
let nsig_v = v(nsig)
echo "active point: hold $&hold_v V, nlo $&nlo_v V, nsig $&nsig_v V"

* nlo loop: voltage injection, then current injection
alter Vpl acmag = 1
ac dec 40 1e3 1e11
let vb1 = v(nlr)
let i1  = -i(Vpl)
alter Vpl acmag = 0
alter Ipl acmag = 1
ac dec 40 1e3 1e11
alter Ipl acmag = 0
let v2 = v(nlr)
let i2 = -i(Vpl)

* Y_b = i1/vb1, K - G_a = i2/v2, G_a = i1 - (i2/v2) vb1, T = -K / (G_a + Y_b)
let ga = ac1.i1 - (i2 / v2) * ac1.vb1
let kk = ga + i2 / v2
let yb = ac1.i1 / ac1.vb1
let lg = -kk / (ga + yb)
let lg_db = db(lg)
let lg_ph = cph(lg) * 180 / pi
meas ac nlo_unity_hz when lg_db = 0 fall = 1
meas ac nlo_ph_unity find lg_ph at = nlo_unity_hz
let dc_gain_db = lg_db[0]
let margin_deg = 180 + nlo_ph_unity

* a loop that is positive at DC has no margin at all
let ph_dc = lg_ph[0]
if abs(ph_dc) > 90
  echo "nlo loop phase at DC is $&ph_dc deg: positive feedback"
  let margin_deg = 0
end

* nsig loop, the same way
alter Vps acmag = 1
ac dec 40 1e3 1e11
let vb1 = v(nsr)
let i1  = -i(Vps)
alter Vps acmag = 0
alter Ips acmag = 1
ac dec 40 1e3 1e11
let v2 = v(nsr)
let i2 = -i(Vps)
let ga = ac3.i1 - (i2 / v2) * ac3.vb1
let kk = ga + i2 / v2
let yb = ac3.i1 / ac3.vb1
let lg = -kk / (ga + yb)
let lg_db = db(lg)
let lg_ph = cph(lg) * 180 / pi
meas ac nsig_unity_hz when lg_db = 0 fall = 1
meas ac nsig_ph_unity find lg_ph at = nsig_unity_hz
let dc_gain_db = lg_db[0]
let margin_deg = 180 + nsig_ph_unity
let ph_dc = lg_ph[0]
if abs(ph_dc) > 90
  echo "nsig loop phase at DC is $&ph_dc deg: positive feedback"
  let margin_deg = 0
end

* worse of the two
let phase_margin_deg = margin_deg
if ac2.margin_deg < margin_deg
  let phase_margin_deg = ac2.margin_deg
end
echo "nlo_dc_gain_db = $&ac2.dc_gain_db"
echo "nlo_margin_deg = $&ac2.margin_deg"
echo "nsig_dc_gain_db = $&dc_gain_db"
echo "nsig_margin_deg = $&margin_deg"
echo "phase_margin_deg = $&phase_margin_deg"
.endc
.end
