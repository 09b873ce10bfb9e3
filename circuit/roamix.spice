* =============================================================================
* roamix.spice : roamix quadrature modulator macro, top level
* =============================================================================

* -----------------------------------------------------------------------------
* Signal path: mixers, trim DACs, dummy loads, output stage
* -----------------------------------------------------------------------------
.subckt roamix_path vcc vss nsig nlo loip loin loqp loqn bbip bbin bbqp bbqn
+ ph4 ph3 ph2 ph1 ph0 gn4 gn3 gn2 gn1 gn0 outp outn

* mixer I takes the phase trim, mixer Q the gain trim, both from the Q baseband
Xmixi  vcc vss nsig nlo loip loin bbip bbin bbqp bbqn pta ptb sl_p sl_n roamix_mixer
Xmixq  vcc vss nsig nlo loqp loqn bbqp bbqn bbqp bbqn gta gtb sl_p sl_n roamix_mixer
Xdacp  vcc vss nsig ph4 ph3 ph2 ph1 ph0 pta ptb roamix_trimdac unit_w=4.05u
Xdacg  vcc vss nsig gn4 gn3 gn2 gn1 gn0 gta gtb roamix_trimdac unit_w=6.3u

* dummy attenuators on the I baseband, matching the two on Q
* The trim pairs' bases sit behind 1.95 kohm, so their capacitance is estimated
* to move a pin's response by 0.03 deg at 120 MHz, and the dummies leave them out.
* Copies of the pairs with open emitters idle at zero current, where the
* self-heating HBT model stopped the operating point at 85 C.
Xdumi1 vss bbip bbin dum1_p dum1_n roamix_atten
Xdumi2 vss bbip bbin dum2_p dum2_n roamix_atten

* shared load and output stage
Xout   vcc vss nsig sl_p sl_n outp outn roamix_outbuf
.ends roamix_path

* -----------------------------------------------------------------------------
* roamix
* -----------------------------------------------------------------------------
.subckt roamix vcc vss lop lon bbip bbin bbqp bbqn pd
+ ph4 ph3 ph2 ph1 ph0 gn4 gn3 gn2 gn1 gn0 outp outn

Xbias  vcc vss pd nlo nsig vcm vlob roamix_bias
Xcore  vcc vss lop lon vcm vlob nlo loip loin loqp loqn roamix_core
Xpath  vcc vss nsig nlo loip loin loqp loqn bbip bbin bbqp bbqn
+      ph4 ph3 ph2 ph1 ph0 gn4 gn3 gn2 gn1 gn0 outp outn roamix_path

* estimated wire loads outside the drawn core: input pads to the core, and
* the carrier routes from the core to the mixer quads, I and Q mirrored
XCwlop lop  vss cparasitic c=20f
XCwlon lon  vss cparasitic c=20f
XCwoip loip vss cparasitic c=30f
XCwoin loin vss cparasitic c=30f
XCwoqp loqp vss cparasitic c=30f
XCwoqn loqn vss cparasitic c=30f
.ends roamix
