roamix design notes
===================

1. Design failures
------------------

Each failure met while building the first cut is listed with its cause and
its fix. All were seen on the schematic with the runs named.

1.1 Bias cell drew 364 uA in power-down
   Seen in the bias block bench (benches/blocks/bias.sp) at typical. With PD
   high the amplifier output was pulled to VCC while its input pair was fully
   on (gates at VSS), so the pair fed the mirror load backwards from the
   output. A PMOS switch now opens the amplifier output in power-down. The
   bench reads 11 pA in power-down at typical.

1.2 Bias start-up took 60 ns
   Same bench. A 1 uA start-up pull-up and a 5 kohm kick moved the gate line
   slowly, and the tail gates on the mirror lines (about 5 pF) were charged by
   200 uA alone. The pull-up is now 10 uA, and each line reference has a
   follower that charges the tail gates.

1.3 Mirror lines overshot 2.5 times at release
   Seen in the wakeup bench at typical, where the clock followers reached
   1.73 V Vce at -20 C and 1.59 V at 85 C about 4 ns after release. The start-up
   kick drove the PMOS gate line 0.26 V past its final level, the loop
   amplifier slewed it back slowly, and the nlo follower loop rang against the
   tail gates. The tail currents and the CML drops grew with it. The kick is now
   through 9 kohm, the amplifier tail is 200 uA, and 300 ohm separates the nlo
   follower from the line. The overshoot of the nlo tail current is 10 % in
   the bias block bench.

1.4 Tail pumping in the clock buffer
   Seen in the core bench. The 0 dBm input overdrives the clock buffer, whose
   emitter node follows the higher base at twice the clock rate and pumped the
   drain capacitance of the NMOS tail. The buffer collectors swung 0.65 V
   instead of 0.25 V. An rppd resistor now sits between each emitter node and
   its tail, and in series with each follower sink.

1.5 Clock buffer Vce 1.36 to 1.39 V at slow_cold
   Seen in the core bench. The turning-on device's collector is still high
   when its base crosses, and its emitter sits at vcm minus one Vbe. The bases
   now tap the middle of each 50 ohm half of the termination, the CM drop is
   0.22 V at typical and the pair is Nx=2. The figure is 1.28 V.

1.6 Emitter degeneration raised buffer Vce to 1.46 V
   Seen in the core bench at -20 C. With degeneration the off device's emitter
   sits at the common node, so it still conducts over 10 uA with its collector
   at the high level. The degeneration was removed.

1.7 LO buffer off device conducting at -20 C
   Seen in the core bench. With 0.15 pF coupling the base swing fell to
   +-0.07 V and the off device carried 20 uA at 1.29 V Vce. The coupling is now
   0.29 pF with a 0.35 V CM drop and Nx=2.

1.8 Latch data-pair Vbc at 85 C
   Seen in the core bench at fast_hot. 280 ohm loads gave 0.35 V of swing, at
   the limit. The loads are now 255 ohm, 0.30 V at fast_hot.

1.9 Output stage gain short by a quarter
   Seen in the output block bench. The HBTs' own series resistance adds about
   13 ohm per side at Nx=4, so the planned 33 ohm degeneration gave a gain of
   0.86. The degeneration is now 10 ohm, for a gain of 1.34.

1.10 Phase span too small
   Seen in the trim step block bench. A 1/12 attenuator gave 3.96 deg at code
   0 because the trim pairs' gm is below I/(2 VT). The attenuator is now 1/7.6,
   which gives +-6.5 deg.

1.11 Gain span margin thin
   Seen in the trim step block bench at slow_cold. A 0.80 mA gain DAC gave
   1.07 dB. It now runs 0.84 mA (unit_w = 6.3u) and gives 1.11 dB.

1.12 No headroom for series DAC switches
   The DAC outputs sit 0.36 V above VSS at -20 C, so each bit switches its
   unit gates between nsig and VSS and no switch sits in series with the
   outputs.

1.13 Idle dummy pairs and the operating point
   Seen in the trim bench. The dummy injection loads on the I baseband have no
   DAC, so their emitter nodes float, and one operating point failed on a
   singular matrix. A 100 kohm bleed on every trim pair's emitter node made the
   pairs conduct from the baseband common mode in power-down (62 uA at
   fast_hot in the pdcurrent bench of the first whole sign-off run). Tying the
   dummy emitters to the pins put the idle HBTs at zero bias, where the
   self-heating model stopped the whole-macro operating point at 27 C on two
   of five mismatch samples. The emitter nodes are open again, and the
   1e10 ohm that ngspice's rshunt option puts on every node (set for all
   runs) gives them the DC path that the solver needs.

1.14 Trim code sweep in the macro's session did not converge
   Seen in the trim bench. With the code-step replica and the macro in one
   netlist, the operating points of the AC sweep failed or found the replica's
   bias in its zero-current state, and the transfers read zero. The sweep now
   runs in its own ngspice start on the replica alone, with a .nodeset on the
   replica's bias gate line, and checks that the replica passes signal. The
   macro's runs are separate starts on one netlist and seed, and each compares
   the drawn emitter areas of six HBTs with the first run's.

1.15 Bench reader hung on a pipe
   Seen in the trimstep bench. A buffered reader held complete lines that
   select() could not see, so the session waited for output it had already
   read. The session now reads the pipe's descriptor directly.

1.16 Whole-macro operating point at 85 C
   Seen in the trim bench, whose runs at the 85 C ends failed to find the
   active operating point (gmin and source stepping and the transient
   operating point all gave up) on many mismatch samples, while other forms of
   the same deck converged. A failed trim run is now started again from the
   power-down operating point, which always converges, with PD released at
   once, and its window starts at 40 ns instead of 2 ns.

1.17 ngspice crashed in .tf after a .nodeset
   Seen in the floating bench, which stopped with a segmentation fault once
   the stimulus carried a .nodeset on the bias gate line. The floating bench
   drops that line; in power-down the bias loop has only its off state.

1.18 Baseband pair at 1.506 V Vce after release
   Seen in the wakeup bench of the third whole sign-off run, at fast_hot and
   85 C: a baseband pair of mixer I reached 1.506 V while it began to conduct
   (15.8 uA), 5.4 ns after release, because nsig rose too soon after nlo. The
   resistor that delays nsig went from about 400 ohm to 1.2 kohm. The wakeup
   bench then read 1.477 V at fast_hot and 85 C, with wake times of 33 to
   34 ns there and 41 to 46 ns at slow_cold. Both rows hold, with little
   margin on either, and the plan's 25 ns wake-up budget is exceeded.

1.19 Floating nodes fooled the operating point
   Seen while writing the floating bench. With rshunt at 1e15 a floating base
   fell under the pivot tolerance and ngspice went over to a transient
   operating point without notice. The bench uses rshunt = 1e10, which moves a
   10 Mohm reading by 0.1 % and reads a base with no path as 1e4 Mohm.

2. Stationarity of the analysis window
--------------------------------------

``make stationarity`` ran the typical whole-macro bench (schematic, mid
codes, no mismatch) over two consecutive windows of two baseband periods each.
The first window (2.0 to 18.7 ns) read 55.99 dBc with a wanted tone of
135.04 mV, and the second (18.7 to 35.3 ns) 56.12 dBc with 134.98 mV, so the
two agree within 0.13 dB and the operating point at zero baseband
differential leaves no thermal drift that moves the image.

3. Levels at both temperature ends
----------------------------------

The levels below were read from the block benches (benches/blocks/core.sp and
benches/blocks/mixer.sp, schematic) at the three corners, with the bias lines
stood in by ideal sources scaled to the PTAT current of each corner (0.77 of
typical at slow_cold, 1.2 to 1.3 at fast_hot). The mixer bench drives its quad
with an ideal trapezoid through 250 ohm.

==============================  ============  ============  ============
Node                            tt (27 C)     slow_cold     fast_hot
==============================  ============  ============  ============
Latch output high, low (V)      2.456, 2.198  2.339, 2.140  2.577, 2.274
LO buffer output high, low (V)  2.146, 1.740  2.088, 1.770  2.224, 1.759
Quad emitters (V)               1.283         1.127         1.449
Baseband pair emitters (V)      0.437         0.400         0.484
Baseband pair Vbc peak (V)      0.275         0.437         0.103
Output pair emitters (V)        1.35          1.24          1.47
Highest Vce in the core (V)     1.275         1.278         1.275
Highest quad Vce (V)            1.207         1.291         1.102
==============================  ============  ============  ============

The LO buffer outputs sit about 50 mV lower than planned (VCC-0.35 and
VCC-0.76), which the Vce rule at -20 C needed, so the quad emitters sit
VCC-1.22 V at typical instead of VCC-1.15 V. At slow_cold the baseband pairs
are then forward-biased base to collector by 0.44 V at nominal drive and
0.55 V at full scale. This is open: a higher LO high level or a lower baseband
common mode would fix it, and the second issue takes it up with the corners.
