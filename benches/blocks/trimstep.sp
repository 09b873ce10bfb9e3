roamix trim steps per code, mixer AC at 120 MHz with the quad held
* ============================================================================
* trimstep.sp   phase and gain trim step table
* ============================================================================

.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../circuit/roamix_mixer.spice
.include ../../circuit/roamix_trimdac.spice
.include ../../circuit/roamix_outbuf.spice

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
* Quad held by DC, lop high
* ----------------------------------------------------------------------------
VLOP  slop 0  {vdd-0.3}
VLON  slon 0  {vdd-0.7}
RLOP  slop lop  250
RLON  slon lon  250

* ----------------------------------------------------------------------------
* Baseband and trim inputs, 50 ohm per pin
* ----------------------------------------------------------------------------
VBBP  sbbp 0  dc 1.30 ac 0.5
VBBN  sbbn 0  dc 1.30 ac 0.5 180
VTP   stp  0  dc 1.30 ac 0
VTN   stn  0  dc 1.30 ac 0 180
RBBP  sbbp bbp  50
RBBN  sbbn bbn  50
RTP   stp  tp   50
RTN   stn  tn   50

* ----------------------------------------------------------------------------
* Code pins, shared by both DACs
* ----------------------------------------------------------------------------
VB4   b4   0  0
VB3   b3   0  0
VB2   b2   0  0
VB1   b1   0  0
VB0   b0   0  0

* ----------------------------------------------------------------------------
* Mixer with phase DAC, mixer with gain DAC, each with an output stage
* ----------------------------------------------------------------------------
XMIXP vcc 0 nsig nsig lop lon bbp bbn tp tn tap tbp mpp mpn roamix_mixer
XDACP vcc 0 nsig b4 b3 b2 b1 b0 tap tbp roamix_trimdac unit_w=4.05u
XOUTP vcc 0 nsig mpp mpn outpp outpn roamix_outbuf
RLDP  outpp outpn 100
IMSP1 mpp  0  {1.93m*ptat}
IMSP2 mpn  0  {1.93m*ptat}

XMIXG vcc 0 nsig nsig lop lon bbp bbn tp tn tag tbg mgp mgn roamix_mixer
XDACG vcc 0 nsig b4 b3 b2 b1 b0 tag tbg roamix_trimdac unit_w=6.3u
XOUTG vcc 0 nsig mgp mgn outgp outgn roamix_outbuf
RLDG  outgp outgn 100
IMSG1 mgp  0  {1.81m*ptat}
IMSG2 mgn  0  {1.81m*ptat}

.control
let vhigh = 2.5
let k = 0
echo "code  phase_deg  gain_db  (c and g at the shared load)"
while k < 32
  alter vb4 dc = floor(k/16)*vhigh
  alter vb3 dc = (floor(k/8) - 2*floor(k/16))*vhigh
  alter vb2 dc = (floor(k/4) - 2*floor(k/8))*vhigh
  alter vb1 dc = (floor(k/2) - 2*floor(k/4))*vhigh
  alter vb0 dc = (k - 2*floor(k/2))*vhigh

* baseband path
  alter vbbp acmag = 0.5
  alter vbbn acmag = 0.5
  alter vtp  acmag = 0
  alter vtn  acmag = 0
  ac lin 1 120e6 120e6
  let hbp = v(mpp) - v(mpn)
  let hbg = v(mgp) - v(mgn)
  set planeb = $curplot

* trim path
  alter vbbp acmag = 0
  alter vbbn acmag = 0
  alter vtp  acmag = 0.5
  alter vtn  acmag = 0.5
  ac lin 1 120e6 120e6
  let cp  = (v(mpp) - v(mpn))/{$planeb}.hbp
  let cg  = (v(mgp) - v(mgn))/{$planeb}.hbg
  let ph  = 180/pi*atan(real(cp))
  let gd  = db(mag(1 + cg))
  let code = k
  echo "$&code  $&ph  $&gd"
  if k = 0
    set ph_lo = "$&ph"
    set gd_lo = "$&gd"
  end
  if k = 31
    set ph_hi = "$&ph"
    set gd_hi = "$&gd"
  end
  destroy $planeb
  destroy
  let k = k + 1
end

* spans and steps
let phase_code0_deg  = $ph_lo
let phase_code31_deg = $ph_hi
let gain_code0_db    = $gd_lo
let gain_code31_db   = $gd_hi
let phase_span_deg   = (abs($ph_lo) + abs($ph_hi) - abs(abs($ph_lo) - abs($ph_hi)))/2
let gain_span_db     = (abs($gd_lo) + abs($gd_hi) - abs(abs($gd_lo) - abs($gd_hi)))/2
let phase_step_deg   = ($ph_hi - $ph_lo)/31
let gain_step_db     = ($gd_hi - $gd_lo)/31
print phase_code0_deg phase_code31_deg gain_code0_db gain_code31_db
print phase_span_deg gain_span_db phase_step_deg gain_step_db
.endc

.end
