* =============================================================================
* macro.inc : whole-macro stimulus and load
* =============================================================================
* The including deck sets fclk, fbb, abb, bbcm, dci, dcq, ph, gn and drives pd.
* dci and dcq are the differential DC offsets of the I and Q baseband.

Vcc   vcc  0 {vdd}

* LO input: 0 dBm available from 100 ohm differential
Vlop  slop 0 sin(0 0.4472 {fclk})
Vlon  slon 0 sin(0 -0.4472 {fclk})
Rlop  slop lop 50
Rlon  slon lon 50

* baseband: 50 ohm per pin at bbcm, I = cos and Q = sin, ramped in over 1 ns
Bbip  sbip 0 V = bbcm + dci / 2 + abb * min(time / 1n, 1) * cos(2 * pi * fbb * time)
Bbin  sbin 0 V = bbcm - dci / 2 - abb * min(time / 1n, 1) * cos(2 * pi * fbb * time)
Bbqp  sbqp 0 V = bbcm + dcq / 2 + abb * min(time / 1n, 1) * sin(2 * pi * fbb * time)
Bbqn  sbqn 0 V = bbcm - dcq / 2 - abb * min(time / 1n, 1) * sin(2 * pi * fbb * time)
Rbip  sbip bbip 50
Rbin  sbin bbin 50
Rbqp  sbqp bbqp 50
Rbqn  sbqn bbqn 50

* trim codes, offset binary
Vph4  ph4  0 {vdd * floor(ph / 16)}
Vph3  ph3  0 {vdd * (floor(ph / 8) - 2 * floor(ph / 16))}
Vph2  ph2  0 {vdd * (floor(ph / 4) - 2 * floor(ph / 8))}
Vph1  ph1  0 {vdd * (floor(ph / 2) - 2 * floor(ph / 4))}
Vph0  ph0  0 {vdd * (ph - 2 * floor(ph / 2))}
Vgn4  gn4  0 {vdd * floor(gn / 16)}
Vgn3  gn3  0 {vdd * (floor(gn / 8) - 2 * floor(gn / 16))}
Vgn2  gn2  0 {vdd * (floor(gn / 4) - 2 * floor(gn / 8))}
Vgn1  gn1  0 {vdd * (floor(gn / 2) - 2 * floor(gn / 4))}
Vgn0  gn0  0 {vdd * (gn - 2 * floor(gn / 2))}

Xdut  vcc 0 lop lon bbip bbin bbqp bbqn pd ph4 ph3 ph2 ph1 ph0 gn4 gn3 gn2 gn1 gn0
+     outp outn roamix
Rload outp outn 100

* the PTAT loop also has a zero-current solution: start the operating point near the live one
.nodeset v(xdut.xbias.pg)={vdd - 1.02}
