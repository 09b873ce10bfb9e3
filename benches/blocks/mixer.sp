roamix mixer conversion gain into the shared load and output stage
* ============================================================================
* mixer.sp   mixer I with its trim DAC and the output stage
* ============================================================================

.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../circuit/roamix_mixer.spice
.include ../../circuit/roamix_trimdac.spice
.include ../../circuit/roamix_outbuf.spice

.param vdd   = 2.5
.param ptat  = 1.0
.param flo   = 5.25e9
.param fbb   = 120e6
.param bbpk  = 0.075
.temp 27
.option method=gear reltol=1e-4 noinit

* ----------------------------------------------------------------------------
* Supply and bias stand-in
* ----------------------------------------------------------------------------
VCC   vcc  0  {vdd}
IREF  vcc  nsig  {50u*ptat}
XMREF nsig nsig 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 as=1.55p ad=1.55p ps=10.62u pd=10.62u

* ----------------------------------------------------------------------------
* LO drive
* ----------------------------------------------------------------------------
* Limited 5.25 GHz square wave at VCC-0.19 and VCC-0.59 (the LO buffer
* levels at typical), 40 ps edges, through 250 ohm, the LO buffer's own load
* resistance.
VLOP  slop 0  pulse({vdd-0.59} {vdd-0.19} 0 40p 40p {0.5/flo-40p} {1/flo})
VLON  slon 0  pulse({vdd-0.19} {vdd-0.59} 0 40p 40p {0.5/flo-40p} {1/flo})
RLOP  slop lop  250
RLON  slon lon  250

* ----------------------------------------------------------------------------
* Baseband drive
* ----------------------------------------------------------------------------
VBBP  sbbp 0  sin(1.30 {bbpk} {fbb} 0 0 0)
VBBN  sbbn 0  sin(1.30 {bbpk} {fbb} 0 0 180)
RBBP  sbbp bbp  50
RBBN  sbbn bbn  50

* Q baseband pins at rest
VTP   stp  0  1.30
VTN   stn  0  1.30
RTP   stp  tp   50
RTN   stn  tn   50

* ----------------------------------------------------------------------------
* Mixer I, its phase DAC at code 16, output stage
* ----------------------------------------------------------------------------
XMIX  vcc 0 nsig nsig lop lon bbp bbn tp tn ta tb mp mn roamix_mixer
XDAC  vcc 0 nsig vcc 0 0 0 0 ta tb roamix_trimdac unit_w=4.05u
XOUT  vcc 0 nsig mp mn outp outn roamix_outbuf
RLOAD outp outn 100

* mixer Q stand-in, DC only
IMQP  mp  0  {1.93m*ptat}
IMQN  mn  0  {1.93m*ptat}

.control
let flo = 5.25e9
let fbb = 120e6
let bbpk = 0.075

* operating point and levels
op
let vcc_v       = v(vcc)
let load_drop   = vcc_v - (v(mp)+v(mn))/2
let quad_emit   = (v(xmix.qep)+v(xmix.qen))/2
let bb_emit     = (v(xmix.bep)+v(xmix.ben))/2
let trim_emit_a = v(ta)
let trim_emit_b = v(tb)
let out_drop    = vcc_v - (v(outp)+v(outn))/2
let out_emit    = v(xout.eop)
print load_drop quad_emit bb_emit trim_emit_a trim_emit_b out_drop out_emit
* baseband pair, eight units a side
let bb_ic1     = @q.xmix.xq1a.qnpn13g2[ic] + @q.xmix.xq1b.qnpn13g2[ic] + @q.xmix.xq1c.qnpn13g2[ic] + @q.xmix.xq1d.qnpn13g2[ic] + @q.xmix.xq1e.qnpn13g2[ic] + @q.xmix.xq1f.qnpn13g2[ic] + @q.xmix.xq1g.qnpn13g2[ic] + @q.xmix.xq1h.qnpn13g2[ic]
let bb_ic2     = @q.xmix.xq2a.qnpn13g2[ic] + @q.xmix.xq2b.qnpn13g2[ic] + @q.xmix.xq2c.qnpn13g2[ic] + @q.xmix.xq2d.qnpn13g2[ic] + @q.xmix.xq2e.qnpn13g2[ic] + @q.xmix.xq2f.qnpn13g2[ic] + @q.xmix.xq2g.qnpn13g2[ic] + @q.xmix.xq2h.qnpn13g2[ic]
let bb_ib      = @q.xmix.xq1a.qnpn13g2[ib] + @q.xmix.xq1b.qnpn13g2[ib] + @q.xmix.xq1c.qnpn13g2[ib] + @q.xmix.xq1d.qnpn13g2[ib] + @q.xmix.xq1e.qnpn13g2[ib] + @q.xmix.xq1f.qnpn13g2[ib] + @q.xmix.xq1g.qnpn13g2[ib] + @q.xmix.xq1h.qnpn13g2[ib] + @q.xmix.xq2a.qnpn13g2[ib] + @q.xmix.xq2b.qnpn13g2[ib] + @q.xmix.xq2c.qnpn13g2[ib] + @q.xmix.xq2d.qnpn13g2[ib] + @q.xmix.xq2e.qnpn13g2[ib] + @q.xmix.xq2f.qnpn13g2[ib] + @q.xmix.xq2g.qnpn13g2[ib] + @q.xmix.xq2h.qnpn13g2[ib]
let bb_tail_ma  = (bb_ic1 + bb_ic2 + bb_ib)*1e3
let idd_ma      = -i(vcc)*1e3
print bb_tail_ma idd_ma

* tone, 2 ns settling and two baseband periods
save v(mp) v(mn) v(outp) v(outn) v(bbp) v(bbn)
+ v(xmix.qep) v(xmix.qen) v(xmix.bep) v(xmix.ben) v(xout.eop) v(xout.eon)
+ @q.xmix.xq1a.qnpn13g2[ic] @q.xmix.xq1b.qnpn13g2[ic] @q.xmix.xq1c.qnpn13g2[ic] @q.xmix.xq1d.qnpn13g2[ic] @q.xmix.xq1e.qnpn13g2[ic] @q.xmix.xq1f.qnpn13g2[ic] @q.xmix.xq1g.qnpn13g2[ic] @q.xmix.xq1h.qnpn13g2[ic] @q.xmix.xq2a.qnpn13g2[ic] @q.xmix.xq2b.qnpn13g2[ic] @q.xmix.xq2c.qnpn13g2[ic] @q.xmix.xq2d.qnpn13g2[ic] @q.xmix.xq2e.qnpn13g2[ic] @q.xmix.xq2f.qnpn13g2[ic] @q.xmix.xq2g.qnpn13g2[ic] @q.xmix.xq2h.qnpn13g2[ic]
+ @q.xout.xq1.qnpn13g2[ic] @q.xout.xq2.qnpn13g2[ic]
tran 1p 18.6667n 2n
linearize
let wl    = 2*pi*(flo-fbb)*time
let wu    = 2*pi*(flo+fbb)*time
let wb    = 2*pi*fbb*time
let vload = v(mp)-v(mn)
let vout  = v(outp)-v(outn)
let vbb   = v(bbp)-v(bbn)
let bb_pk     = sqrt((2*mean(vbb*cos(wb)))^2 + (2*mean(vbb*sin(wb)))^2)
let load_lsb  = sqrt((2*mean(vload*cos(wl)))^2 + (2*mean(vload*sin(wl)))^2)
let load_usb  = sqrt((2*mean(vload*cos(wu)))^2 + (2*mean(vload*sin(wu)))^2)
let out_lsb   = sqrt((2*mean(vout*cos(wl)))^2 + (2*mean(vout*sin(wl)))^2)
let conv_gain_db  = db(load_lsb/bb_pk)
let conv_gain_out_db = db(out_lsb/bb_pk)
let sideband_ratio_db = db(load_usb/load_lsb)
* Mixer Q adds an equal tone at the wanted sideband in the macro, so the
* SSB output is estimated as twice the single-mixer sideband.
let ssb_out_dbm_est = 10*log10((2*out_lsb)^2/2/100/1e-3)
let load_swing_pk = vecmax(abs(v(mp)-mean(v(mp))))
let ic1 = @q.xmix.xq1a.qnpn13g2[ic] + @q.xmix.xq1b.qnpn13g2[ic] + @q.xmix.xq1c.qnpn13g2[ic] + @q.xmix.xq1d.qnpn13g2[ic] + @q.xmix.xq1e.qnpn13g2[ic] + @q.xmix.xq1f.qnpn13g2[ic] + @q.xmix.xq1g.qnpn13g2[ic] + @q.xmix.xq1h.qnpn13g2[ic]
let ic2 = @q.xmix.xq2a.qnpn13g2[ic] + @q.xmix.xq2b.qnpn13g2[ic] + @q.xmix.xq2c.qnpn13g2[ic] + @q.xmix.xq2d.qnpn13g2[ic] + @q.xmix.xq2e.qnpn13g2[ic] + @q.xmix.xq2f.qnpn13g2[ic] + @q.xmix.xq2g.qnpn13g2[ic] + @q.xmix.xq2h.qnpn13g2[ic]
let bb_switch_frac = vecmax(abs(ic1-ic2)/(ic1+ic2))
let ic1 = @q.xout.xq1.qnpn13g2[ic]
let ic2 = @q.xout.xq2.qnpn13g2[ic]
let out_switch_frac = vecmax(abs(ic1-ic2)/(ic1+ic2))

* collector-emitter and base-collector peaks
* Quad Vce is taken whether or not the device conducts, so it is an upper bound.
let vce_bb1    = vecmax(v(xmix.qep)-v(xmix.bep))
let vce_bb2    = vecmax(v(xmix.qen)-v(xmix.ben))
let vce_q3     = vecmax(v(mp)-v(xmix.qep))
let vce_q4     = vecmax(v(mn)-v(xmix.qep))
let vce_q5     = vecmax(v(mn)-v(xmix.qen))
let vce_q6     = vecmax(v(mp)-v(xmix.qen))
let vbc_bb1    = vecmax(v(bbp)-v(xmix.qep))
let vbc_bb2    = vecmax(v(bbn)-v(xmix.qen))
let vce_out1   = vecmax(v(outn)-v(xout.eop))
let vce_out2   = vecmax(v(outp)-v(xout.eon))
print bb_pk load_lsb load_usb conv_gain_db conv_gain_out_db sideband_ratio_db ssb_out_dbm_est
let vce_max    = vce_bb1
foreach x vce_bb2 vce_q3 vce_q4 vce_q5 vce_q6 vce_out1 vce_out2
  let vce_max  = (vce_max + $x + abs(vce_max - $x))/2
end
print load_swing_pk bb_switch_frac out_switch_frac
print vce_bb1 vce_bb2 vce_q3 vce_q4 vce_q5 vce_q6 vce_out1 vce_out2 vce_max vbc_bb1 vbc_bb2
.endc

.end
