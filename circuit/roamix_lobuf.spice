* ============================================================================
* roamix_lobuf.spice : limiting LO buffer for one mixer quad
* ============================================================================

* MOS junctions follow the rule given in roamix_divider.spice.

.subckt roamix_lobuf vcc vss inp inn vlob nlo outp outn

* ----------------------------------------------------------------------------
* Input coupling and bias
* ----------------------------------------------------------------------------

* Coupling onto vlob instead of a direct follower drive, because a base one
* Vbe lower puts the turning-on device over 1.5 V Vce.
* 0.29 pF with 2 kohm, corner 270 MHz, time constant 0.6 ns
XCcp    inp     basep   cap_cmim w=14u l=14u
XCcn    inn     basen   cap_cmim w=14u l=14u
XRbp    vlob    basep   vss rppd w=1u l=7.5u
XRbn    vlob    basen   vss rppd w=1u l=7.5u

* ----------------------------------------------------------------------------
* Limiting pair
* ----------------------------------------------------------------------------

* ft table, 0.8 mA per unit when switched, two units a side to lower Vbe
* and Vce, drawn interdigitated between two dummies
XQp1    outn    basep   tail    vss npn13G2 Nx=1
XQp2    outn    basep   tail    vss npn13G2 Nx=1
XQn1    outp    basen   tail    vss npn13G2 Nx=1
XQn2    outp    basen   tail    vss npn13G2 Nx=1
* end dummies: base and collector on VCC, emitter open
XQd1    vcc     vcc     dum1    vss npn13G2 Nx=1
XQd2    vcc     vcc     dum2    vss npn13G2 Nx=1
* 250 ohm, 0.4 V swing
XRlp    top     outp    vss rppd w=2u l=1.67u
XRln    top     outn    vss rppd w=2u l=1.67u
* 121 ohm CM drop sets the high level at VCC-0.15 at slow_cold, high enough
* to keep the baseband pairs under 0.3 V Vbc at full scale. The quads stay
* just under 0 V Vbc, and vlob (VCC-0.47 at slow_cold) keeps this pair's
* turn-on Vce under 1.2 V.
XRc     vcc     top     vss rppd w=4u l=1.6u
* 150 ohm isolates the tail capacitance from the emitters
XRt     tail    sink    vss rppd w=2u l=0.89u
* 1.6 mA
XMt     sink    nlo     vss vss sg13_hv_nmos w=10u l=0.5u ng=2 m=32 as=2.325p ad=2.325p ps=15.93u pd=15.93u

.ends roamix_lobuf
