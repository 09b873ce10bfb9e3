* ============================================================================
* roamix_mixer.spice   Gilbert mixer with trim injection
* ============================================================================
*
* MOS junctions: as = ad = 0.31u * w / ng, ps = pd = 2 * (w / ng + 0.31u)

* ----------------------------------------------------------------------------
* Trim injection: attenuator and two trim pairs
* ----------------------------------------------------------------------------
.subckt roamix_inject vcc vss tp tn ta tb cp cn

* attenuator, 1/7.6 differential
* The shunt arm carries no common-mode current, so the trim bases keep the
* baseband common mode less a few mV of base-current drop.
XR1   tp   ap   vss  rppd  w=1u    l=7.5u     $ 1.95 kohm, light load on the pin
XR2   tn   an   vss  rppd  w=1u    l=7.5u     $ 1.95 kohm
XR3   ap   an   vss  rppd  w=2u    l=4.6u     $ 0.63 kohm, sets 0.42 deg per phase code

* normal pair on ta
XQ1   cp   ap   ta   vss  npn13G2  Nx=1      $ ft table, at most 0.84 mA per Nx
XQ2   cn   an   ta   vss  npn13G2  Nx=1      $ ft table, at most 0.84 mA per Nx

* cross-coupled pair on tb
XQ3   cn   ap   tb   vss  npn13G2  Nx=1      $ ft table, at most 0.84 mA per Nx
XQ4   cp   an   tb   vss  npn13G2  Nx=1      $ ft table, at most 0.84 mA per Nx

* wiring
XCW1  ap   vss  cparasitic  c=10f
XCW2  an   vss  cparasitic  c=10f
XCW3  ta   vss  cparasitic  c=20f
XCW4  tb   vss  cparasitic  c=20f
.ends roamix_inject

* ----------------------------------------------------------------------------
* Mixer
* ----------------------------------------------------------------------------
.subckt roamix_mixer vcc vss nsig nlo lop lon bbp bbn tp tn ta tb outp outn

* baseband pair
XQ1   qep  bbp  bep  vss  npn13G2  Nx=2      $ ft table, 0.75 mA per Nx, one mismatch draw for both
XQ2   qen  bbn  ben  vss  npn13G2  Nx=2      $ ft table, 0.75 mA per Nx, one mismatch draw for both
XRE   bep  ben  vss  rppd  w=2u    l=0.9u     $ 150 ohm, 46 % switching at 0.15 V typical

* baseband tails, 1.5 mA each
* A unit gives 46 uA at the 0.45 V emitter level, so each tail has 33 units.
XMT1  bep  nsig vss  vss  sg13_hv_nmos  w=10u l=0.5u ng=2 m=33 as=1.55p ad=1.55p ps=10.62u pd=10.62u
XMT2  ben  nsig vss  vss  sg13_hv_nmos  w=10u l=0.5u ng=2 m=33 as=1.55p ad=1.55p ps=10.62u pd=10.62u

* switching quad
XQ3   outp lop  qep  vss  npn13G2  Nx=1      $ ft table, 1.8 mA per Nx when on
XQ4   outn lon  qep  vss  npn13G2  Nx=1      $ ft table, 1.8 mA per Nx when on
XQ5   outn lop  qen  vss  npn13G2  Nx=1      $ ft table, 1.8 mA per Nx when on
XQ6   outp lon  qen  vss  npn13G2  Nx=1      $ ft table, 1.8 mA per Nx when on

* quad emitter bleeds, on nlo so that they flow before the baseband tails
* At release the weak side of a fully driven baseband pair turned on while
* its quad emitter still idled at the LO high level less 0.25 V (1.57 V Vce at
* fast_hot, 85 C). 12 uA holds each quad emitter at its conducting level.
XMB1  qep  nlo  vss  vss  sg13_hv_nmos  w=2.5u l=0.5u ng=1 as=0.78p ad=0.78p ps=5.6u pd=5.6u   $ quarter of a 50 uA unit
XMB2  qen  nlo  vss  vss  sg13_hv_nmos  w=2.5u l=0.5u ng=1 as=0.78p ad=0.78p ps=5.6u pd=5.6u   $ quarter of a 50 uA unit

* trim injection into the quad emitters
XINJ  vcc  vss  tp   tn   ta   tb   qep  qen  roamix_inject

* baseband pin pull-downs
* About 200 kohm to vss holds the baseband bases when the pins float in
* power-down, and costs 6.5 uA per pin when driven at 1.30 V.
XRP1  bbp  vss  vss  rppd  w=0.5u  l=390u     $ 200 kohm
XRP2  bbn  vss  vss  rppd  w=0.5u  l=390u     $ 200 kohm

* wiring
XCW1  qep  vss  cparasitic  c=20f
XCW2  qen  vss  cparasitic  c=20f
XCW3  bep  vss  cparasitic  c=20f
XCW4  ben  vss  cparasitic  c=20f
.ends roamix_mixer
