roamix trim DAC output currents at codes 0, 16 and 31
* ============================================================================
* trimdac.sp   trim DAC currents at three codes
* ============================================================================

.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../circuit/roamix_trimdac.spice

.param vdd  = 2.5
.param ptat = 1.0
.temp 27

* ----------------------------------------------------------------------------
* Supply and bias stand-in
* ----------------------------------------------------------------------------
VCC   vcc  0  {vdd}
IREF  vcc  nsig  {50u*ptat}
XMREF nsig nsig 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 as=1.55p ad=1.55p ps=10.62u pd=10.62u

* ----------------------------------------------------------------------------
* Code pins
* ----------------------------------------------------------------------------
VB4   b4   0  0
VB3   b3   0  0
VB2   b2   0  0
VB1   b1   0  0
VB0   b0   0  0

* ----------------------------------------------------------------------------
* Phase and gain DACs
* ----------------------------------------------------------------------------
XPH   vcc 0 nsig b4 b3 b2 b1 b0 pha phb roamix_trimdac unit_w=4.05u
XGN   vcc 0 nsig b4 b3 b2 b1 b0 gna gnb roamix_trimdac unit_w=6.3u

* loads at the trim pair emitter level
* 100 ohm into 0.44 V stands for a trim pair emitter at typical.
RPA   pha  lpa  100
RPB   phb  lpb  100
RGA   gna  lga  100
RGB   gnb  lgb  100
VPA   lpa  0  0.44
VPB   lpb  0  0.44
VGA   lga  0  0.44
VGB   lgb  0  0.44

.control
let vhigh = 2.5
foreach code 0 16 31
  let k = $code
  alter vb4 dc = floor(k/16)*vhigh
  alter vb3 dc = (floor(k/8) - 2*floor(k/16))*vhigh
  alter vb2 dc = (floor(k/4) - 2*floor(k/8))*vhigh
  alter vb1 dc = (floor(k/2) - 2*floor(k/4))*vhigh
  alter vb0 dc = (k - 2*floor(k/2))*vhigh
  op
  let ph_a_ua_c$code   = -i(vpa)*1e6
  let ph_b_ua_c$code   = -i(vpb)*1e6
  let ph_sum_ua_c$code = ph_a_ua_c$code + ph_b_ua_c$code
  let gn_a_ua_c$code   = -i(vga)*1e6
  let gn_b_ua_c$code   = -i(vgb)*1e6
  let gn_sum_ua_c$code = gn_a_ua_c$code + gn_b_ua_c$code
  print ph_a_ua_c$code ph_b_ua_c$code ph_sum_ua_c$code gn_a_ua_c$code gn_b_ua_c$code gn_sum_ua_c$code
  destroy
end
.endc

.end
