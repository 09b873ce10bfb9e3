* roamix divider: division by two at 10.5 GHz
* ============================================================================
* divider.sp
* Divider loaded by both LO buffers
* ============================================================================

.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../circuit/roamix_divider.spice
.include ../../circuit/roamix_lobuf.spice

.param vdd   = 2.5
.param iunit = 50u
.param fin   = 10.5g
.csparam fin = {fin}
.temp 27
.option method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Supply and bias stand-in
* ----------------------------------------------------------------------------

* the LO buffers have their own supply, so i(vcc) is the divider alone
vcc     vcc     0       {vdd}
vbuf    vccbuf  0       {vdd}
vref    vrefsup 0       {vdd}
iref    vrefsup nlo     {iunit}
XMref   nlo     nlo     0 0 sg13_hv_nmos w=10u l=0.5u ng=2 as=2.325p ad=2.325p ps=15.93u pd=15.93u
vcm     vcm     0       {vdd-0.6}
vlob    vlob    0       {vdd-0.7}

* ----------------------------------------------------------------------------
* Clock source
* ----------------------------------------------------------------------------

* 0 dBm available from 100 ohm differential: 0.894 V peak open circuit
vlop    srcp    0       sin(0 0.447 {fin} 0 0 0)
vlon    srcn    0       sin(0 0.447 {fin} 0 0 180)
rsp     srcp    lop     50
rsn     srcn    lon     50

* ----------------------------------------------------------------------------
* Divider and its loads
* ----------------------------------------------------------------------------

Xdiv    vcc 0 lop lon vcm nlo ip in qp qn roamix_divider

XCwip   ip      0       cparasitic c=20f
XCwin   in      0       cparasitic c=20f
XCwqp   qp      0       cparasitic c=20f
XCwqn   qn      0       cparasitic c=20f
Xbufi   vccbuf 0 ip in vlob nlo loip loin roamix_lobuf
Xbufq   vccbuf 0 qp qn vlob nlo loqp loqn roamix_lobuf
XCwoip  loip    0       cparasitic c=30f
XCwoin  loin    0       cparasitic c=30f
XCwoqp  loqp    0       cparasitic c=30f
XCwoqn  loqn    0       cparasitic c=30f

.ic v(xdiv.a_p)={vdd-0.05} v(xdiv.a_n)={vdd-0.33}
+   v(xdiv.b_p)={vdd-0.05} v(xdiv.b_n)={vdd-0.33}

* ----------------------------------------------------------------------------
* Run and measurements
* ----------------------------------------------------------------------------

.control
set num_threads=1
save time i(vcc) v(vcc) v(ip) v(in) v(qp) v(qn)
save v(xdiv.a_p) v(xdiv.a_n) v(xdiv.b_p) v(xdiv.b_n)
save v(xdiv.bufp) v(xdiv.bufn) v(xdiv.bufe) v(xdiv.clkp) v(xdiv.clkn)
save v(xdiv.a_d) v(xdiv.a_r) v(xdiv.a_e) v(xdiv.b_d) v(xdiv.b_r) v(xdiv.b_e)
foreach dev xqkp xqkn xqfp xqfn xqadp xqadn xqarp xqarn xqacp xqacn xqbdp xqbdn xqbrp xqbrn xqbcp xqbcn xqoip xqoin xqoqp xqoqn
  save @q.xdiv.{$dev}.qnpn13g2[ic]
end

tran 1p 6n 0 2p

* latch outputs and divider outputs from 3 ns on
let window = time ge 3n
let da = v(xdiv.a_p) - v(xdiv.a_n)
let di = v(ip) - v(in)
let dq = v(qp) - v(qn)

* frequency ratio over eight output periods
meas tran tfirst when da=0 rise=1 td=3n
meas tran tlast when da=0 rise=9 td=3n
let period = (tlast - tfirst) / 8
let ratio = fin * period

* quadrature at the divider outputs, eight periods
let delay_sum = 0
let k = 0
repeat 8
  let k = k + 1
  meas tran ti_rise when di=0 rise=$&k td=3n
  meas tran tq_rise when dq=0 rise=1 td=$&ti_rise
  meas tran ti_fall when di=0 fall=$&k td=3n
  meas tran tq_fall when dq=0 fall=1 td=$&ti_fall
  let delay_sum = delay_sum + (tq_rise - ti_rise) + (tq_fall - ti_fall)
end
let quad_error_deg = abs(360 * delay_sum / 16 / period - 90)

* levels
let latch_high = vecmax(v(xdiv.a_p) * window)
let latch_low = -vecmax(-v(xdiv.a_p) * window - 10 * (1 - window))
let clock_high = vecmax(v(xdiv.clkp) * window)
let clock_low = -vecmax(-v(xdiv.clkp) * window - 10 * (1 - window))
let out_high = vecmax(v(ip) * window)
let out_low = -vecmax(-v(ip) * window - 10 * (1 - window))
meas tran ivcc avg i(vcc) from=3n to=6n
let idd_ma = -ivcc * 1000

* highest Vce of a conducting HBT in the divider
let stress = vector(20)
let stress[0] = vecmax((@q.xdiv.xqkp.qnpn13g2[ic] gt 10u) * (v(xdiv.bufn) - v(xdiv.bufe)) * window)
let stress[1] = vecmax((@q.xdiv.xqkn.qnpn13g2[ic] gt 10u) * (v(xdiv.bufp) - v(xdiv.bufe)) * window)
let stress[2] = vecmax((@q.xdiv.xqfp.qnpn13g2[ic] gt 10u) * (v(vcc) - v(xdiv.clkp)) * window)
let stress[3] = vecmax((@q.xdiv.xqfn.qnpn13g2[ic] gt 10u) * (v(vcc) - v(xdiv.clkn)) * window)
let stress[4] = vecmax((@q.xdiv.xqadp.qnpn13g2[ic] gt 10u) * (v(xdiv.a_n) - v(xdiv.a_d)) * window)
let stress[5] = vecmax((@q.xdiv.xqadn.qnpn13g2[ic] gt 10u) * (v(xdiv.a_p) - v(xdiv.a_d)) * window)
let stress[6] = vecmax((@q.xdiv.xqarp.qnpn13g2[ic] gt 10u) * (v(xdiv.a_n) - v(xdiv.a_r)) * window)
let stress[7] = vecmax((@q.xdiv.xqarn.qnpn13g2[ic] gt 10u) * (v(xdiv.a_p) - v(xdiv.a_r)) * window)
let stress[8] = vecmax((@q.xdiv.xqacp.qnpn13g2[ic] gt 10u) * (v(xdiv.a_d) - v(xdiv.a_e)) * window)
let stress[9] = vecmax((@q.xdiv.xqacn.qnpn13g2[ic] gt 10u) * (v(xdiv.a_r) - v(xdiv.a_e)) * window)
let stress[10] = vecmax((@q.xdiv.xqbdp.qnpn13g2[ic] gt 10u) * (v(xdiv.b_n) - v(xdiv.b_d)) * window)
let stress[11] = vecmax((@q.xdiv.xqbdn.qnpn13g2[ic] gt 10u) * (v(xdiv.b_p) - v(xdiv.b_d)) * window)
let stress[12] = vecmax((@q.xdiv.xqbrp.qnpn13g2[ic] gt 10u) * (v(xdiv.b_n) - v(xdiv.b_r)) * window)
let stress[13] = vecmax((@q.xdiv.xqbrn.qnpn13g2[ic] gt 10u) * (v(xdiv.b_p) - v(xdiv.b_r)) * window)
let stress[14] = vecmax((@q.xdiv.xqbcp.qnpn13g2[ic] gt 10u) * (v(xdiv.b_d) - v(xdiv.b_e)) * window)
let stress[15] = vecmax((@q.xdiv.xqbcn.qnpn13g2[ic] gt 10u) * (v(xdiv.b_r) - v(xdiv.b_e)) * window)
let stress[16] = vecmax((@q.xdiv.xqoip.qnpn13g2[ic] gt 10u) * (v(vcc) - v(ip)) * window)
let stress[17] = vecmax((@q.xdiv.xqoin.qnpn13g2[ic] gt 10u) * (v(vcc) - v(in)) * window)
let stress[18] = vecmax((@q.xdiv.xqoqp.qnpn13g2[ic] gt 10u) * (v(vcc) - v(qp)) * window)
let stress[19] = vecmax((@q.xdiv.xqoqn.qnpn13g2[ic] gt 10u) * (v(vcc) - v(qn)) * window)
let vce_max = vecmax(stress)

let fin_ghz = fin / 1g
print fin_ghz ratio quad_error_deg latch_high latch_low clock_high clock_low out_high out_low idd_ma vce_max
.endc

.end
