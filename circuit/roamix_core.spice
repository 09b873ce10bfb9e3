* ============================================================================
* roamix_core.spice : quadrature LO core, the drawn cell
* ============================================================================

* The core carries no estimated wire loads: its wiring comes from the
* extracted layout, and the carrier routes to the mixers are loaded at the
* top level.

.include roamix_divider.spice
.include roamix_lobuf.spice

.subckt roamix_core vcc vss lop lon vcm vlob nlo loip loin loqp loqn

* ----------------------------------------------------------------------------
* Divider
* ----------------------------------------------------------------------------

* the latch outputs are named here so that a bench can set the divider
* state by one name on the schematic and on the extracted core
Xdiv    vcc vss lop lon vcm nlo ip in qp qn latch_ip latch_in latch_qp latch_qn
+       roamix_divider

* ----------------------------------------------------------------------------
* LO buffers
* ----------------------------------------------------------------------------

Xbufi   vcc vss ip in vlob nlo loip loin        roamix_lobuf
Xbufq   vcc vss qp qn vlob nlo loqp loqn        roamix_lobuf

.ends roamix_core
