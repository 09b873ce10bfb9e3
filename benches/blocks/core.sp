* roamix core: divide by two, quadrature and levels at 10.5 GHz
* ============================================================================
* core.sp
* Quadrature LO core with mixer quad loads
* ============================================================================

.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../circuit/roamix_core.spice

.param vdd   = 2.5
.param iunit = 50u
.param fin   = 10.5g
.csparam fin = {fin}
.temp 27
.option method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Supply and bias stand-in
* ----------------------------------------------------------------------------

vcc     vcc     0       {vdd}
vref    vrefsup 0       {vdd}
iref    vrefsup nlo     {iunit}
XMref   nlo     nlo     0 0 sg13_hv_nmos w=10u l=0.5u ng=2 as=2.325p ad=2.325p ps=15.93u pd=15.93u
vcm     vcm     0       {vdd-0.25}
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
* Core
* ----------------------------------------------------------------------------

Xcore   vcc 0 lop lon vcm vlob nlo loip loin loqp loqn roamix_core

* carrier routes to the quads
XCwoip  loip    0       cparasitic c=30f
XCwoin  loin    0       cparasitic c=30f
XCwoqp  loqp    0       cparasitic c=30f
XCwoqn  loqn    0       cparasitic c=30f

* ----------------------------------------------------------------------------
* Mixer quad loads
* ----------------------------------------------------------------------------

* Each carrier pair drives the four bases of one Gilbert quad, two Nx=2 pairs
* of 1.85 mA each, collectors held at the shared load level.
vload   qload   0       {vdd-0.25}
XQmi1   qload   loip    emi1    0 npn13G2 Nx=2
XQmi2   qload   loin    emi1    0 npn13G2 Nx=2
XQmi3   qload   loin    emi2    0 npn13G2 Nx=2
XQmi4   qload   loip    emi2    0 npn13G2 Nx=2
imi1    emi1    0       1.85m
imi2    emi2    0       1.85m
XQmq1   qload   loqp    emq1    0 npn13G2 Nx=2
XQmq2   qload   loqn    emq1    0 npn13G2 Nx=2
XQmq3   qload   loqn    emq2    0 npn13G2 Nx=2
XQmq4   qload   loqp    emq2    0 npn13G2 Nx=2
imq1    emq1    0       1.85m
imq2    emq2    0       1.85m

* latch state, since an operating point alone leaves the loop metastable
.ic v(xcore.latch_ip)={vdd-0.05} v(xcore.latch_in)={vdd-0.33}
+   v(xcore.latch_qp)={vdd-0.05} v(xcore.latch_qn)={vdd-0.33}

* ----------------------------------------------------------------------------
* Run and measurements
* ----------------------------------------------------------------------------

.control
set num_threads=1
save time i(vcc) v(vcc) v(loip) v(loin) v(loqp) v(loqn) v(vcm)
save v(xcore.latch_ip) v(xcore.latch_in) v(xcore.latch_qp) v(xcore.latch_qn)
save v(xcore.xdiv.termp) v(xcore.xdiv.termn) v(xcore.xdiv.clkp) v(xcore.xdiv.clkn)
save v(xcore.xdiv.a_d) v(xcore.xdiv.a_r) v(xcore.xdiv.a_e) v(xcore.xdiv.b_d) v(xcore.xdiv.b_r) v(xcore.xdiv.b_e)
save v(xcore.ip) v(xcore.in) v(xcore.qp) v(xcore.qn)
save v(xcore.xbufi.tail) v(xcore.xbufq.tail)
foreach dev xdiv.xqfp1 xdiv.xqfn1 xdiv.xqadp1 xdiv.xqadn1 xdiv.xqarp1 xdiv.xqarn1 xdiv.xqacp1 xdiv.xqacn1 xdiv.xqbdp1 xdiv.xqbdn1 xdiv.xqbrp1 xdiv.xqbrn1 xdiv.xqbcp1 xdiv.xqbcn1 xdiv.xqoip xdiv.xqoin xdiv.xqoqp xdiv.xqoqn xbufi.xqp1 xbufi.xqn1 xbufq.xqp1 xbufq.xqn1
  save @q.xcore.{$dev}.qnpn13g2[ic]
end

tran 1p 8n 0 2p

* carriers from 4 ns on
let window = time ge 4n
let di = v(loip) - v(loin)
let dq = v(loqp) - v(loqn)

* frequency ratio over eight LO periods
meas tran tfirst when di=0 rise=1 td=4n
meas tran tlast when di=0 rise=9 td=4n
let period = (tlast - tfirst) / 8
let ratio = fin * period

* quadrature from I to Q crossings, rising and falling, eight periods
let delay_sum = 0
let k = 0
repeat 8
  let k = k + 1
  meas tran ti_rise when di=0 rise=$&k td=4n
  meas tran tq_rise when dq=0 rise=1 td=$&ti_rise
  meas tran ti_fall when di=0 fall=$&k td=4n
  meas tran tq_fall when dq=0 fall=1 td=$&ti_fall
  let delay_sum = delay_sum + (tq_rise - ti_rise) + (tq_fall - ti_fall)
end
let quad_error_deg = abs(360 * delay_sum / 16 / period - 90)

* levels
let latch_high = vecmax(v(xcore.latch_ip) * window)
let latch_low = -vecmax(-v(xcore.latch_ip) * window - 10 * (1 - window))
let lobuf_high = vecmax(v(loip) * window)
let lobuf_low = -vecmax(-v(loip) * window - 10 * (1 - window))
meas tran ivcc avg i(vcc) from=4n to=8n
let idd_ma = -ivcc * 1000

* highest Vce of a conducting HBT in the core, first unit of each group
let stress = vector(22)
let stress[0] = vecmax((@q.xcore.xdiv.xqfp1.qnpn13g2[ic] gt 10u) * (v(vcc) - v(xcore.xdiv.clkp)) * window)
let stress[1] = vecmax((@q.xcore.xdiv.xqfn1.qnpn13g2[ic] gt 10u) * (v(vcc) - v(xcore.xdiv.clkn)) * window)
let stress[2] = vecmax((@q.xcore.xdiv.xqadp1.qnpn13g2[ic] gt 10u) * (v(xcore.latch_in) - v(xcore.xdiv.a_d)) * window)
let stress[3] = vecmax((@q.xcore.xdiv.xqadn1.qnpn13g2[ic] gt 10u) * (v(xcore.latch_ip) - v(xcore.xdiv.a_d)) * window)
let stress[4] = vecmax((@q.xcore.xdiv.xqarp1.qnpn13g2[ic] gt 10u) * (v(xcore.latch_in) - v(xcore.xdiv.a_r)) * window)
let stress[5] = vecmax((@q.xcore.xdiv.xqarn1.qnpn13g2[ic] gt 10u) * (v(xcore.latch_ip) - v(xcore.xdiv.a_r)) * window)
let stress[6] = vecmax((@q.xcore.xdiv.xqacp1.qnpn13g2[ic] gt 10u) * (v(xcore.xdiv.a_d) - v(xcore.xdiv.a_e)) * window)
let stress[7] = vecmax((@q.xcore.xdiv.xqacn1.qnpn13g2[ic] gt 10u) * (v(xcore.xdiv.a_r) - v(xcore.xdiv.a_e)) * window)
let stress[8] = vecmax((@q.xcore.xdiv.xqbdp1.qnpn13g2[ic] gt 10u) * (v(xcore.latch_qn) - v(xcore.xdiv.b_d)) * window)
let stress[9] = vecmax((@q.xcore.xdiv.xqbdn1.qnpn13g2[ic] gt 10u) * (v(xcore.latch_qp) - v(xcore.xdiv.b_d)) * window)
let stress[10] = vecmax((@q.xcore.xdiv.xqbrp1.qnpn13g2[ic] gt 10u) * (v(xcore.latch_qn) - v(xcore.xdiv.b_r)) * window)
let stress[11] = vecmax((@q.xcore.xdiv.xqbrn1.qnpn13g2[ic] gt 10u) * (v(xcore.latch_qp) - v(xcore.xdiv.b_r)) * window)
let stress[12] = vecmax((@q.xcore.xdiv.xqbcp1.qnpn13g2[ic] gt 10u) * (v(xcore.xdiv.b_d) - v(xcore.xdiv.b_e)) * window)
let stress[13] = vecmax((@q.xcore.xdiv.xqbcn1.qnpn13g2[ic] gt 10u) * (v(xcore.xdiv.b_r) - v(xcore.xdiv.b_e)) * window)
let stress[14] = vecmax((@q.xcore.xdiv.xqoip.qnpn13g2[ic] gt 10u) * (v(vcc) - v(xcore.ip)) * window)
let stress[15] = vecmax((@q.xcore.xdiv.xqoin.qnpn13g2[ic] gt 10u) * (v(vcc) - v(xcore.in)) * window)
let stress[16] = vecmax((@q.xcore.xdiv.xqoqp.qnpn13g2[ic] gt 10u) * (v(vcc) - v(xcore.qp)) * window)
let stress[17] = vecmax((@q.xcore.xdiv.xqoqn.qnpn13g2[ic] gt 10u) * (v(vcc) - v(xcore.qn)) * window)
let stress[18] = vecmax((@q.xcore.xbufi.xqp1.qnpn13g2[ic] gt 10u) * (v(loin) - v(xcore.xbufi.tail)) * window)
let stress[19] = vecmax((@q.xcore.xbufi.xqn1.qnpn13g2[ic] gt 10u) * (v(loip) - v(xcore.xbufi.tail)) * window)
let stress[20] = vecmax((@q.xcore.xbufq.xqp1.qnpn13g2[ic] gt 10u) * (v(loqn) - v(xcore.xbufq.tail)) * window)
let stress[21] = vecmax((@q.xcore.xbufq.xqn1.qnpn13g2[ic] gt 10u) * (v(loqp) - v(xcore.xbufq.tail)) * window)
let vce_max = vecmax(stress)

let fin_ghz = fin / 1g
print fin_ghz ratio quad_error_deg latch_high latch_low lobuf_high lobuf_low idd_ma vce_max
.endc

.end
