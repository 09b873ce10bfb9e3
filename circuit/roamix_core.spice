* ============================================================================
* roamix_core.spice
* Quadrature LO core: divider and two LO buffers
* ============================================================================

.include roamix_divider.spice
.include roamix_lobuf.spice

.subckt roamix_core vcc vss lop lon vcm vlob nlo loip loin loqp loqn

* ----------------------------------------------------------------------------
* Divider
* ----------------------------------------------------------------------------

Xdiv    vcc vss lop lon vcm nlo ip in qp qn     roamix_divider

* ----------------------------------------------------------------------------
* LO buffers
* ----------------------------------------------------------------------------

Xbufi   vcc vss ip in vlob nlo loip loin        roamix_lobuf
Xbufq   vcc vss qp qn vlob nlo loqp loqn        roamix_lobuf

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------

* input pads to the coupling capacitors
XCwlop  lop     vss     cparasitic c=20f
XCwlon  lon     vss     cparasitic c=20f

* divider to LO buffers, I and Q routes mirrored
XCwip   ip      vss     cparasitic c=20f
XCwin   in      vss     cparasitic c=20f
XCwqp   qp      vss     cparasitic c=20f
XCwqn   qn      vss     cparasitic c=20f

* carriers to the mixer quads, 30 fF each until extracted
XCwoip  loip    vss     cparasitic c=30f
XCwoin  loin    vss     cparasitic c=30f
XCwoqp  loqp    vss     cparasitic c=30f
XCwoqn  loqn    vss     cparasitic c=30f

.ends roamix_core
