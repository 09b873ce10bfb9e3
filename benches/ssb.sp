roamix single-sideband output, whole macro, mid codes
* =============================================================================
* ssb.sp : sideband suppression and supply current at 10.5 GHz input
* =============================================================================
.include ../circuit/roamix.spice

.param fclk = 10.5e9
.param fbb  = 120e6
.param abb  = 0.075
.param bbcm = 1.3
.param dci  = 0
.param dcq  = 0
.param ph   = 16
.param gn   = 16

Vpd   pd   0 0
.include macro.inc
.include divider_state.inc

.control
save v(outp) v(outn) i(Vcc)
tran 1p 10.4n 0 2p
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata ssb_out.txt vout
meas tran idd avg i(Vcc) from=2n to=10.333n
let idd_ma = -idd * 1e3
echo "idd_ma = $&idd_ma"
.endc
.end
