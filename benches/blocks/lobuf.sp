* roamix LO buffer: levels and limiting at 5.25 GHz
* ============================================================================
* lobuf.sp
* LO buffer driven like the divider followers
* ============================================================================

.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../circuit/roamix_lobuf.spice

.param vdd   = 2.5
.param iunit = 50u
.param flo   = 5.25g
.param amp   = 0.26
.temp 27
.option method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Supply and bias stand-in
* ----------------------------------------------------------------------------

vcc     vcc     0       {vdd}
vref    vrefsup 0       {vdd}
iref    vrefsup nlo     {iunit}
XMref   nlo     nlo     0 0 sg13_hv_nmos w=10u l=0.5u ng=2 as=2.325p ad=2.325p ps=15.93u pd=15.93u
vlob    vlob    0       {vdd-0.57}

* ----------------------------------------------------------------------------
* Drive
* ----------------------------------------------------------------------------

* Divider follower outputs: VCC-1.03 average, amp peak to peak, 30 ps edges,
* 50 ohm source and 20 fF of route.
vinp    srcp    0       pulse({vdd-1.03-amp/2} {vdd-1.03+amp/2} 0 30p 30p {0.5/flo-30p} {1/flo})
vinn    srcn    0       pulse({vdd-1.03+amp/2} {vdd-1.03-amp/2} 0 30p 30p {0.5/flo-30p} {1/flo})
rsp     srcp    inp     50
rsn     srcn    inn     50
XCwip   inp     0       cparasitic c=20f
XCwin   inn     0       cparasitic c=20f

* ----------------------------------------------------------------------------
* Buffer and mixer quad load
* ----------------------------------------------------------------------------

Xbuf    vcc 0 inp inn vlob nlo outp outn roamix_lobuf

XCwop   outp    0       cparasitic c=30f
XCwon   outn    0       cparasitic c=30f
vload   qload   0       {vdd-0.25}
XQm1    qload   outp    em1     0 npn13G2 Nx=2
XQm2    qload   outn    em1     0 npn13G2 Nx=2
XQm3    qload   outn    em2     0 npn13G2 Nx=2
XQm4    qload   outp    em2     0 npn13G2 Nx=2
im1     em1     0       1.85m
im2     em2     0       1.85m

* ----------------------------------------------------------------------------
* Run and measurements
* ----------------------------------------------------------------------------

.control
set num_threads=1
save time i(vcc) v(outp) v(outn) v(xbuf.basep) v(xbuf.basen) v(xbuf.tail)
save @q.xbuf.xqp1.qnpn13g2[ic] @q.xbuf.xqp2.qnpn13g2[ic] @q.xbuf.xqn1.qnpn13g2[ic] @q.xbuf.xqn2.qnpn13g2[ic]

* full drive
tran 1p 4n 0 2p
let window = time ge 2n
let lobuf_high = vecmax(v(outp) * window)
let lobuf_low = -vecmax(-v(outp) * window - 10 * (1 - window))
let base_swing = vecmax(v(xbuf.basep) * window) + vecmax(-v(xbuf.basep) * window - 10 * (1 - window))
let swing_full = lobuf_high - lobuf_low
meas tran ivcc avg i(vcc) from=2n to=4n
let idd_ma = -ivcc * 1000
let stress = vector(4)
let stress[0] = vecmax((@q.xbuf.xqp1.qnpn13g2[ic] gt 10u) * (v(outn) - v(xbuf.tail)) * window)
let stress[1] = vecmax((@q.xbuf.xqp2.qnpn13g2[ic] gt 10u) * (v(outn) - v(xbuf.tail)) * window)
let stress[2] = vecmax((@q.xbuf.xqn1.qnpn13g2[ic] gt 10u) * (v(outp) - v(xbuf.tail)) * window)
let stress[3] = vecmax((@q.xbuf.xqn2.qnpn13g2[ic] gt 10u) * (v(outp) - v(xbuf.tail)) * window)
let vce_max = vecmax(stress)
let tail_min = -vecmax(-v(xbuf.tail) * window - 10 * (1 - window))
print lobuf_high lobuf_low swing_full base_swing idd_ma vce_max tail_min

* half drive shows the limiting
alterparam amp = 0.13
reset
tran 1p 4n 0 2p
let window = time ge 2n
let high_half = vecmax(v(outp) * window)
let low_half = -vecmax(-v(outp) * window - 10 * (1 - window))
let swing_half = high_half - low_half
let limiting = swing_half / tran1.swing_full
print swing_half limiting
.endc

.end
