* ============================================================================
* roamix_lobuf.spice
* Limiting LO buffer for one mixer quad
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

* ft table, 0.8 mA per unit when switched, sized up to lower Vbe and Vce
XQp     outn    basep   tail    vss npn13G2 Nx=2
XQn     outp    basen   tail    vss npn13G2 Nx=2
* 250 ohm, 0.4 V swing
XRlp    top     outp    vss rppd w=2u l=1.67u
XRln    top     outn    vss rppd w=2u l=1.67u
* 219 ohm CM drop puts the high level at VCC-0.35, below the quad collectors
* and low enough for 1.3 V Vce on the turning-on device at -20 C
XRc     vcc     top     vss rppd w=4u l=3.14u
* 150 ohm isolates the tail capacitance from the emitters
XRt     tail    sink    vss rppd w=2u l=0.89u
* 1.6 mA
XMt     sink    nlo     vss vss sg13_hv_nmos w=10u l=0.5u ng=2 m=32 as=2.325p ad=2.325p ps=15.93u pd=15.93u

.ends roamix_lobuf
