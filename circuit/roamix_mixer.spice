* ============================================================================
* roamix_mixer.spice   Gilbert mixer with trim injection
* ============================================================================
*
* MOS junctions: as = ad = 0.31u * w / ng, ps = pd = 2 * (w / ng + 0.31u)

* ----------------------------------------------------------------------------
* Trim attenuator, 1/7.6 differential
* ----------------------------------------------------------------------------
* The shunt arm carries no common-mode current, so the trim bases keep the
* baseband common mode less a few mV of base-current drop.
.subckt roamix_atten vss tp tn ap an
XR1   tp   ap   vss  rppd  w=1u    l=7.5u     $ 1.95 kohm, light load on the pin
XR2   tn   an   vss  rppd  w=1u    l=7.5u     $ 1.95 kohm
XR3   ap   an   vss  rppd  w=2u    l=4.6u     $ 0.63 kohm, sets 0.42 deg per phase code

* wiring
XCW1  ap   vss  cparasitic  c=10f
XCW2  an   vss  cparasitic  c=10f
.ends roamix_atten

* ----------------------------------------------------------------------------
* Trim injection: attenuator and two trim pairs
* ----------------------------------------------------------------------------
.subckt roamix_inject vcc vss tp tn ta tb cp cn

XATT  vss  tp   tn   ap   an   roamix_atten

* normal pair on ta
* Each side is four unit instances, because the kit draws one area factor per
* instance and this pair's offset puts DC into the quad emitters, which the
* quads turn into carrier. Four draws halve it against one Nx=1 device.
XQ1A  cp   ap   ta   vss  npn13G2  Nx=1      $ at most 0.21 mA a unit, baseband only
XQ1B  cp   ap   ta   vss  npn13G2  Nx=1      $ at most 0.21 mA a unit, baseband only
XQ1C  cp   ap   ta   vss  npn13G2  Nx=1      $ at most 0.21 mA a unit, baseband only
XQ1D  cp   ap   ta   vss  npn13G2  Nx=1      $ at most 0.21 mA a unit, baseband only
XQ2A  cn   an   ta   vss  npn13G2  Nx=1      $ at most 0.21 mA a unit, baseband only
XQ2B  cn   an   ta   vss  npn13G2  Nx=1      $ at most 0.21 mA a unit, baseband only
XQ2C  cn   an   ta   vss  npn13G2  Nx=1      $ at most 0.21 mA a unit, baseband only
XQ2D  cn   an   ta   vss  npn13G2  Nx=1      $ at most 0.21 mA a unit, baseband only

* cross-coupled pair on tb
XQ3A  cn   ap   tb   vss  npn13G2  Nx=1      $ at most 0.21 mA a unit, baseband only
XQ3B  cn   ap   tb   vss  npn13G2  Nx=1      $ at most 0.21 mA a unit, baseband only
XQ3C  cn   ap   tb   vss  npn13G2  Nx=1      $ at most 0.21 mA a unit, baseband only
XQ3D  cn   ap   tb   vss  npn13G2  Nx=1      $ at most 0.21 mA a unit, baseband only
XQ4A  cp   an   tb   vss  npn13G2  Nx=1      $ at most 0.21 mA a unit, baseband only
XQ4B  cp   an   tb   vss  npn13G2  Nx=1      $ at most 0.21 mA a unit, baseband only
XQ4C  cp   an   tb   vss  npn13G2  Nx=1      $ at most 0.21 mA a unit, baseband only
XQ4D  cp   an   tb   vss  npn13G2  Nx=1      $ at most 0.21 mA a unit, baseband only

* wiring
XCW3  ta   vss  cparasitic  c=20f
XCW4  tb   vss  cparasitic  c=20f
.ends roamix_inject

* ----------------------------------------------------------------------------
* Mixer
* ----------------------------------------------------------------------------
.subckt roamix_mixer vcc vss nsig nlo lop lon bbp bbn tp tn ta tb outp outn

* baseband pair
* Eight unit instances a side average the offset that sets most of the
* carrier, since the kit draws one area factor per instance. At a quarter of
* the ft-table density they also run cool, and their self-heating, which
* follows the baseband, was the slowest node after the operating point.
XQ1A  qep  bbp  bep  vss  npn13G2  Nx=1      $ 0.19 mA a unit, baseband only
XQ1B  qep  bbp  bep  vss  npn13G2  Nx=1      $ 0.19 mA a unit, baseband only
XQ1C  qep  bbp  bep  vss  npn13G2  Nx=1      $ 0.19 mA a unit, baseband only
XQ1D  qep  bbp  bep  vss  npn13G2  Nx=1      $ 0.19 mA a unit, baseband only
XQ1E  qep  bbp  bep  vss  npn13G2  Nx=1      $ 0.19 mA a unit, baseband only
XQ1F  qep  bbp  bep  vss  npn13G2  Nx=1      $ 0.19 mA a unit, baseband only
XQ1G  qep  bbp  bep  vss  npn13G2  Nx=1      $ 0.19 mA a unit, baseband only
XQ1H  qep  bbp  bep  vss  npn13G2  Nx=1      $ 0.19 mA a unit, baseband only
XQ2A  qen  bbn  ben  vss  npn13G2  Nx=1      $ 0.19 mA a unit, baseband only
XQ2B  qen  bbn  ben  vss  npn13G2  Nx=1      $ 0.19 mA a unit, baseband only
XQ2C  qen  bbn  ben  vss  npn13G2  Nx=1      $ 0.19 mA a unit, baseband only
XQ2D  qen  bbn  ben  vss  npn13G2  Nx=1      $ 0.19 mA a unit, baseband only
XQ2E  qen  bbn  ben  vss  npn13G2  Nx=1      $ 0.19 mA a unit, baseband only
XQ2F  qen  bbn  ben  vss  npn13G2  Nx=1      $ 0.19 mA a unit, baseband only
XQ2G  qen  bbn  ben  vss  npn13G2  Nx=1      $ 0.19 mA a unit, baseband only
XQ2H  qen  bbn  ben  vss  npn13G2  Nx=1      $ 0.19 mA a unit, baseband only

* degeneration, split about one common tail
* Two separate tails turned their current mismatch into a DC imbalance at the
* quad emitters (0.8 of it passes the 150 ohm), which was the largest part
* of the carrier once the pairs were averaged. With one tail the mismatch is
* common mode, and only the halves' own mismatch remains.
XRE1  bep  bt   vss  rppd  w=8u    l=2.06u    $ 75.5 ohm, 151 ohm between emitters, large for matching
XRE2  ben  bt   vss  rppd  w=8u    l=2.06u    $ 75.5 ohm, 151 ohm between emitters, large for matching

* baseband tail, 3.0 mA
* A unit gives 45 uA at the 0.38 V tail level, so the tail has 68 units.
XMT   bt   nsig vss  vss  sg13_hv_nmos  w=10u l=0.5u ng=2 m=68 as=1.55p ad=1.55p ps=10.62u pd=10.62u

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
XCW5  bt   vss  cparasitic  c=20f
.ends roamix_mixer
