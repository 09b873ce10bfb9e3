roamix output stage gain and large-signal drive into 100 ohm
* ============================================================================
* outbuf.sp   output stage gain, levels and switching
* ============================================================================

.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../circuit/roamix_outbuf.spice

.param vdd   = 2.5
.param ptat  = 1.0
.param idc   = 3.7m
.param idrive = 1m
.temp 27
.option method=gear reltol=1e-4 noinit

* ----------------------------------------------------------------------------
* Supply and bias stand-in
* ----------------------------------------------------------------------------
VCC   vcc  0  {vdd}
IREF  vcc  nsig  {50u*ptat}
XMREF nsig nsig 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 as=1.55p ad=1.55p ps=10.62u pd=10.62u

* ----------------------------------------------------------------------------
* Mixer stand-in
* ----------------------------------------------------------------------------
* Both mixers are current outputs, so the shared load is driven by current
* sources carrying the summed DC of both mixers and a 5.13 GHz tone.
IMP   inp  0  dc {idc*ptat} ac 0.5     sin({idc*ptat} {idrive} 5.13e9 0 0 0)
IMN   inn  0  dc {idc*ptat} ac 0.5 180 sin({idc*ptat} {idrive} 5.13e9 0 0 180)

* ----------------------------------------------------------------------------
* Output stage into a floating 100 ohm load
* ----------------------------------------------------------------------------
XDUT  vcc 0 nsig inp inn outp outn roamix_outbuf
RLOAD outp outn 100

.control
set target = 0.1414
let fout = 5.13e9

* operating point and levels
op
let vcc_v    = v(vcc)
let in_cm    = (v(inp)+v(inn))/2
let out_dc   = (v(outp)+v(outn))/2
let emit_dc  = v(xdut.eop)
let in_drop  = vcc_v - in_cm
let out_drop = vcc_v - out_dc
let vce_dc   = out_dc - emit_dc
let vbc_dc   = in_cm - out_dc
let idd_ma   = -i(vcc)*1e3
print in_drop out_drop emit_dc vce_dc vbc_dc idd_ma

* small-signal gain at the output frequency
ac lin 1 5.13e9 5.13e9
let gain     = mag(v(outp)-v(outn))/mag(v(inp)-v(inn))
let gain_db  = db(gain)
let zt       = mag(v(outp)-v(outn))
print gain gain_db zt
let drive    = $target/(2*zt)
set gain_db  = "$&gain_db"
set drive    = "$&drive"

* drive search to -10 dBm output
foreach pass 1 2 3 4
  alterparam idrive = $drive
  reset
  save v(outp) v(outn) v(inp) v(inn) @q.xdut.xq1.qnpn13g2[ic] @q.xdut.xq2.qnpn13g2[ic] v(xdut.eop) v(xdut.eon)
  tran 0.5p 2.95e-9 1e-9
  linearize
  let wt    = 2*pi*fout*time
  let vout  = v(outp)-v(outn)
  let vin   = v(inp)-v(inn)
  let ore   = 2*mean(vout*cos(wt))
  let oim   = 2*mean(vout*sin(wt))
  let ire   = 2*mean(vin*cos(wt))
  let iim   = 2*mean(vin*sin(wt))
  let out_pk = sqrt(ore^2+oim^2)
  let in_pk  = sqrt(ire^2+iim^2)
  let ic1   = @q.xdut.xq1.qnpn13g2[ic]
  let ic2   = @q.xdut.xq2.qnpn13g2[ic]
  let frac  = abs(ic1-ic2)/(ic1+ic2)
  let switch_frac = vecmax(frac)
  let drive_new = $drive*$target/out_pk
  set drive = "$&drive_new"
end
let out_dbm   = 10*log10(out_pk^2/2/100/1e-3)
let lsgain_db = db(out_pk/in_pk)
let compress_db = $gain_db - lsgain_db
let in_pk_mv  = in_pk*1e3
let vce_max   = vecmax(v(outp)-v(xdut.eon))
let vce_max2  = vecmax(v(outn)-v(xdut.eop))
print out_dbm in_pk_mv lsgain_db compress_db switch_frac vce_max vce_max2
.endc

.end
