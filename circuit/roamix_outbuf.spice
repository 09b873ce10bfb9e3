* ============================================================================
* roamix_outbuf.spice   shared mixer load and output stage
* ============================================================================
*
* MOS junctions: as = ad = 0.31u * w / ng, ps = pd = 2 * (w / ng + 0.31u)

.subckt roamix_outbuf vcc vss nsig inp inn outp outn

* shared mixer load
XRL1  vcc  inp  vss  rppd  w=6u    l=1.3u     $ 67 ohm, 0.25 V drop at 3.7 mA
XRL2  vcc  inn  vss  rppd  w=6u    l=1.3u     $ 67 ohm, 0.25 V drop at 3.7 mA

* output pair
XQ1   outn inp  eop  vss  npn13G2  Nx=4      $ ft table, 1.4 mA per Nx, 2.4 mA peak at fast_hot
XQ2   outp inn  eon  vss  npn13G2  Nx=4      $ ft table, 1.4 mA per Nx, 2.4 mA peak at fast_hot
XRE   eop  eon  vss  rppd  w=20u   l=0.5u     $ 10 ohm, gain 1.34 into 100 ohm

* output tails, 6 mA each
* A unit gives 55 uA at the 1.35 V emitter level. 110 units a tail keep
* compression at slow_cold under 0.7 dB (100 units gave 0.74 dB).
XMT1  eop  nsig vss  vss  sg13_hv_nmos  w=10u l=0.5u ng=2 m=110 as=1.55p ad=1.55p ps=10.62u pd=10.62u
XMT2  eon  nsig vss  vss  sg13_hv_nmos  w=10u l=0.5u ng=2 m=110 as=1.55p ad=1.55p ps=10.62u pd=10.62u

* back termination
XRO1  vcc  outp vss  rppd  w=8u    l=1.3u     $ 50 ohm
XRO2  vcc  outn vss  rppd  w=8u    l=1.3u     $ 50 ohm

* wiring
XCW1  inp  vss  cparasitic  c=50f
XCW2  inn  vss  cparasitic  c=50f
XCW3  outp vss  cparasitic  c=50f
XCW4  outn vss  cparasitic  c=50f
.ends roamix_outbuf
