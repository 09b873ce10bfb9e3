roamix supply current in power-down, whole macro
* =============================================================================
* pdcurrent.sp : supply current with PD asserted and the stimulus running
* =============================================================================
.include ../circuit/roamix.spice

.param fclk = 10.5e9
.param fbb  = 120e6
.param abb  = 0.125
.param bbcm = 1.3
.param dci  = 0
.param dcq  = 0
.param ph   = 31
.param gn   = 31

Vpd   pd   0 {vdd}
.include macro.inc

* window edges after 32, 56 and 80 LO periods
* The PWL corners put a time point on each edge.
Vwin  win  0 pwl(0 0 {32 / fclk} 0 {56 / fclk} 0 {80 / fclk} 0)

.control
save i(Vcc)
let edge  = @Vwin[pwl]
let t1    = edge[2]
let t2    = edge[4]
let t3    = edge[6]
let tstop = t3 + 1p
tran 5p $&tstop 0 10p

* window averages from the supply charge
* Both windows hold whole LO periods, because the clock feed-through ripples
* the supply current by 7 uA peak. meas avg read a sine of that ripple up to
* 0.7 % off on the same windows, so the averages come from the charge.
let charge = integ(i(Vcc))
meas tran qa find charge at=$&t1
meas tran qb find charge at=$&t2
meas tran qc find charge at=$&t3
let early_ua  = -(qb - qa) / (t2 - t1) * 1e6
let late_ua   = -(qc - qb) / (t3 - t2) * 1e6
let drift_pct = 100 * abs(late_ua - early_ua) / abs(late_ua)
echo "idd_early_ua = $&early_ua"
echo "idd_late_ua = $&late_ua"

* the figure only once both windows agree
if drift_pct < 2
  let idd_ua = late_ua
  echo "idd_ua = $&idd_ua"
else
  echo "supply current still moving: the windows differ by $&drift_pct %, no figure"
end
.endc
.end
