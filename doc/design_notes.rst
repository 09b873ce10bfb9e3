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
   operating point all gave up): 16 of 75 operating points over three
   corners, five samples and the five trim conditions, 8 of 10 at fast_hot
   85 C. The first fix started a failed run again from power-down. The cause
   was found later. ngspice solves the first iteration with every npn13G2 at
   its critical junction voltage, about 18 mA a unit, and the self-heating
   node then moves by up to 100 K an iteration. From an 85 C ambient the
   model's temperature reaches NaN. ngspice replaces only the first NaN (the
   "temperature limiting function received NaN" line of every log) and
   passes later ones on, and every continuation method then fails. A single
   diode-connected unit at 50 uA shows it at 70 C and above, and the failing
   device was always the PTAT core diode of the bias cell. The trim bench now
   sets a .nodeset of zero rise on the thermal node of every HBT, listed from
   the simulated netlist, so it follows the extracted core. All 75 operating
   points then converged, and 20 of 20 more at fast_hot 85 C, and the
   restart ladder was removed. The NaN line still appears in most logs,
   during gmin stepping, without stopping the run.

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

1.20 Quadrature read from rising crossings only
   Seen in the divide bench while rebuilding the clock path. The figure was
   the mean lag of Q's rising zero crossings behind I's, which also moves
   with the duty cycle of either carrier. A quad switches on the fundamental
   of its carrier, and the image follows the phase between the two
   fundamentals, which a duty-cycle error does not move. The bench now
   reads the phase of each carrier's fundamental over whole periods and
   prints the rising-edge lag beside it (rise_lag_deg). On the first cut over
   20 seeds at typical and 10.5 GHz (core with bias and quad loads,
   schematic) the two readings were 4.00 and 4.59 deg rms, largest 8.62 and
   8.94 deg.

1.21 The clock buffer turned its own mismatch into duty-cycle error
   Seen in the divide bench with unit instances (clock buffer, followers and
   clock pairs at four units a side, latch tails 2 mA): 20 seeds at typical
   read 1.76 deg rms, and the attribution of the worst seeds gave the clock
   buffer 1.2 to 2.0 deg and the followers 0.4 to 1.4 deg. An overdriven
   limiting pair moves its edges with the area mismatch of its devices, and
   latch A and latch B switch on opposite clock edges, so every such shift
   is LO phase. The buffer was removed. The clock followers take the clock
   from the 100 ohm termination, whose 0.45 V differential peak crosses at
   about 30 V/ns, and vcm moved from VCC-0.5 to VCC-0.25 V, which puts the
   clock CM at VCC-1.1 V. 20 seeds then read 1.20 deg rms.

1.22 Output followers slew-limited at 0.3 mA
   Seen in a sensitivity run on the nominal core (typical): 3 % more sink
   current in one output follower moved the LO phase by 0.21 deg, as much as
   2.5 % on a whole latch tail. At 0.3 mA the falling edge into the LO buffer
   coupling was limited by the sink. The followers now run 0.6 mA, which took
   20 seeds from 1.20 to 1.01 deg rms. 1 mA gave 0.95 deg for 1.6 mA more and
   was not kept. Raising the clock followers from 1.6 to 3.2 mA a side made
   the spread larger (1.31 against 1.17 deg rms on the same draws), and
   0.8 mA left it unchanged, so they stay at 1.6 mA.

1.23 Printed untrimmed phase carried the replica's leak
   Seen in the trim bench on tt seed 3 of the first cut: it printed
   +0.36 deg for a sample with 6.29 deg of LO phase error. The code-step
   replica's own quad mismatch leaks Q baseband to its output, so codes 15
   and 16 read +0.0955 and +0.1031 of the I path instead of about +-0.0075,
   and the phase table took its zero at zero injection. The code choice
   cancelled the offset, the printed figure did not. The phase table now
   takes its zero from the mean of codes 15 and 16, as the gain table does,
   and a unit test holds an offset table. The same sample then printed
   +5.87 deg. Its attribution run (core HBT draws alone) gave +5.83 deg, the
   HBTs outside the core +0.49 deg and the MOS and resistors +0.39 deg.

1.24 One-period window and the third LO harmonic
   A window of one baseband period halves every trim run, but there the tone
   at 3 fLO + fbb (about -11.5 dBc) is not orthogonal to the image and a
   plain transform moves a -50 dBc image by more than 2 dB (unit test). The
   trim bench now fits DC and every tone at fLO, 3 fLO and 7 fLO plus k fbb
   (k from -4 to 4) jointly by least squares over one period. On tt sample 1
   at 2.375 V and -20 C (codes 10 and 18) the fit read 52.83 dBc against
   52.61 dBc for the two-period transform, and at 2.375 V and 85 C both read
   34.64 dBc. One trim command fell from 688 to 333 s of CPU at typical.

1.25 The 2 ps time step is not converged near 50 dBc
   Seen in the same condition: the image read 54.75 dBc at a 1 ps maximum
   step, 52.61 dBc at 2 ps, 49.98 dBc at 3 ps and 47.67 dBc at 4 ps. A coarser
   step reads the suppression low, so it fails the 0.5 dB test and the step
   stays at 2 ps. At 2 ps the trim figures read about 2 dB pessimistic near
   50 dBc, which matters for the 45 dBc stretch row only.

1.26 Systematic phase error on the first extraction
   The first extracted core gave 1.96 deg with no mismatch at typical
   against 0.01 deg on the schematic. The latch outputs that cross between
   the latches ran as adjacent tracks, so a_p coupled 16.9 fF to b_n, and the
   clock lines had unequal neighbours. VCC shield tracks between those pairs
   brought it to 0.96 deg, base stubs of equal length for both latches to
   0.71 deg, and a shield under one clock buffer output (before the buffer was
   removed) to 0.02 deg. The final core reads 0.04 deg extracted with no
   mismatch.

1.27 Bent resistors read long in LVS
   Magic measured the bent 100 kohm rppd at 198.07 um against 194 um,
   because it measures along the centre line and counts 2 w + ps a bend. The
   layout script now draws each segment (l - b (2 w + ps)) / (b + 1) long.

1.28 Via pads and grid in DRC
   0.29 um via pads broke the 0.144 um2 minimum metal area (M2.d to M4.d),
   and bent resistor segments fell off the 5 nm grid. The pads are 0.39 um
   and every length and placement is snapped.

1.29 Termination shorted to the old buffer tap
   A via stack of the termination joined termp to cbp through its Metal4
   pad. LVS found it and the column was moved.

1.30 Extracted core eight times slower
   Seen in the first runs on the extracted core: one 6 ns divide run took 80
   to 110 s of CPU against 11 s on the schematic. Magic writes every finger
   of a MOS array as its own device, 512 PSP instances where the schematic
   has ten arrays. layout/reduce.py writes the fingers that share gate, bulk,
   size and both channel nets back as one device with m, with their junction
   areas and perimeters kept on their own nets, and both configurations
   simulate that netlist (signoff's LVS and capacitance check accept it).
   The kit scales MOS mismatch with m, so the merged device draws that of the
   whole array. The run is back to 10.5 s.

1.31 Latch state on the extracted core
   Seen in the ssb bench on the extracted core, where the .ic names of the
   latch outputs inside the divider no longer existed. An .ic whose node is
   missing and whose value is an expression is a syntax error in ngspice 45,
   and signoff voids a run on the warning a plain number gives. A one-sided
   .ic (a_n and b_n only) stopped the whole-macro operating point, while all
   four outputs at their levels converged. The latch outputs are now ports
   of roamix_divider, named latch_ip, latch_in, latch_qp and latch_qn in
   roamix_core, and the extraction keeps those names, so one .ic line serves
   the schematic and the extracted core.

1.32 Division ratio read low in an early window
   Seen in the divide bench at slow_cold: 1.9993 to 1.9996 against the
   1.999 limit. The carrier period settles after the start from .ic (171 ps
   first, 190.3 ps at 3 ns, 190.47 ps after 4.5 ns at 10.5 GHz), and the
   window started at 3 ns. It now starts at 4 ns.

1.33 Latch data-pair Vbc 0.42 V at fast_hot
   Seen in a level run of the divide bench (schematic, no mismatch) after
   the clock buffer was removed. The 0.45 V clock at the clock pairs makes
   their common emitter dip at every crossing, the 25 ohm in front of the
   tail let its drain capacitance pull a current spike through the latch
   loads, and the latch outputs rippled by up to 0.2 V. The data pairs then
   reached 0.42 V base to collector at fast_hot (0.37 V at typical). The
   tail resistor is now 75 ohm and the loads 115 ohm (0.23 V swing at
   27 C): 0.32 V at fast_hot and 0.22 V at slow_cold, with the tail node at
   0.38 V at slow_cold. 20 seeds at typical read 1.08 deg rms instead of
   1.17 deg.

1.34 LO buffers at 1.44 V Vce after release at -20 C
   Seen in the wakeup bench at slow_cold and fast_hot, -20 C, in the first
   cut. At release the divider followers fall by about 1 V and, through the
   coupling capacitors, pulled vlob (a 2.8 kohm source) and the LO buffer
   bases 0.2 V below their level while the tails came on. vlob now has
   2 pF to VCC and a 2.0 kohm source, and the LO buffers stay under 1.18 V.

1.35 Baseband pair at 1.57 V when it turns on at fast_hot and 85 C
   Seen in the wakeup bench once the signal-path line was released fast.
   The weak side of a fully driven baseband pair reached 10 uA while its
   collector, the quad emitter, still sat at its zero-current level (LO high
   less 0.25 V). A slow release still gave 1.49 V, so the cause was the
   level and not the timing. A 12 uA bleed on nlo at each quad emitter holds
   it at its conducting level before the baseband tails start, and the
   baseband pairs are at 1.20 V in the block bench.

1.36 Release comparator settled at balance
   Seen in the bias block bench at slow_cold. With a 0.8 current ratio the
   sense node sat at 1.0 V, and the half-on hold switch took 35 % of the
   signal-path current. The comparator now compares half a unit on nlo with
   40 % of a unit from the PMOS gate line and drives the hold switches
   through two inverters.

1.37 nsig overshoot and entry order
   Seen in the bias block bench at typical. Driven through 87 ohm the
   signal-path line overshot by 13.6 %, now 3 to 4 % with 150 ohm. At entry
   nlo stopped 30 ps before nsig. The PD pull-down on nsig is now 40 um and
   those on nlo and its reference 2 um, so the signal path stops 0.3 to
   0.6 ns first.

1.38 Open-emitter dummies and the operating point
   Seen in the wakeup bench at typical and 85 C, where the power-down
   operating point went singular at the open emitters of the dummy HBTs.
   Those emitters have no DC path but rshunt, and the first Newton step
   leaves them at 0 V, reverse-biased by VCC. Whether it converged changed
   with unrelated edits. The wakeup bench sets a .nodeset at VCC-0.5 V on
   each dummy emitter, found in the simulated netlist (benches/common.py).

1.39 Baseband pair forward-biased at slow_cold
   The first cut had 0.44 V base to collector at nominal drive and 0.55 V
   at full scale at slow_cold. The LO buffer CM drop went from 219 to 121 ohm with vlob at VCC-0.57 V, which
   gave 0.300 V at slow_cold and -20 C at full scale.

1.40 Clock followers still the largest share
   Seen in the attribution of the worst of 20 seeds at typical (schematic,
   four follower units a side): the followers gave +1.35 deg over the MOS
   and resistor part. Their current made no difference (note 1.22), and
   eight units a side at the same 1.6 mA took the 20-seed spread from 1.08 to
   0.73 deg rms. The wider follower row moved the latch axes from 66 to
   90 um off the core axis.

1.41 Dummy-emitter nodesets stopped the trim runs at 85 C
   Seen in the first whole CI run of this work: 9 of 15 trim commands gave
   no figure, each at a 2.375 V or 2.625 V end at 85 C, where the active
   operating point failed at the PTAT core diode (timestep too small at
   the initial time point). The trim and compression benches had been given
   the dummy-emitter nodesets of note 1.38 as well as the thermal ones. Every
   failed deck, rerun as an operating point without the dummy-emitter
   nodesets, converged, so those two benches carry the thermal nodesets only.

1.42 A one-period transform hides the image in the spectrum figure
   Seen while drawing the output spectrum of the datasheet from the ssb run
   at typical (extracted core). A plain transform of one baseband period put
   the image about 34 dB above the tone fit of the bench, because fLO / fbb
   is 43.75. Even on a grid aligned to the LO, the negative-frequency half of
   the wanted tone lies half a bin off and leaks about -49 dBc into every
   bin near the carrier. The figure now shows the joint tone fit of the ssb
   bench (DC and every tone at 1, 3 and 7 fLO + k fbb), and stops if the fit
   disagrees with the bench's printed suppression by more than 0.01 dB.

1.43 Fault 2 leaves the phase span inside its limit
   Seen in runs of the trimstep bench with tests/faults/trim_msb_weight.patch
   applied (schematic blocks, no mismatch): the phase span read 5.272 deg at
   tt, 5.074 deg at slow_cold and 5.146 deg at fast_hot, all above the
   specification's 5 deg, where about 4.6 deg had been expected. The
   faulty DAC carries 23 units in place of 31, and each unit then shifts
   the phase about 6 % more (0.2385 against 0.2245 deg a unit at the end
   codes at tt), while the design keeps 25 % margin on the phase span. The
   gain span failed at every corner (0.970, 0.904 and 0.984 dB against 1
   dB), so the fault entry names trim_gain_span, and the design stays as
   it is. The model bench's printed phase step moved from 0.4225 to 0.3401
   deg a code at typical under the same patch.

1.44 The Rapp curve reads high beyond its drives
   Seen in the first output power record (make record_power): at 0.25 V
   peak per pin, twice the full-scale drive and beyond the 0.15 V of the
   last signal-path run, the model gave -2.67 dBm and the whole macro at
   typical -3.56 dBm, 0.89 dB apart. The Rapp fit runs through the three
   signal-path drives, so it holds the compression up to 0.15 V per pin and
   only extrapolates past it. The record's transistor check now sits at the
   model's OP1dB drive at typical, and the datasheet gives the model's
   compression as valid to 0.15 V per pin.

1.45 The trim replica redid its operating point at every code
   Seen in the CPU time of one trim command at typical (341.8 s user): the
   code-step replica took 50.6 s, because each of its 66 AC points solves
   its own operating point with gmin stepping (about 0.75 s each). The trim
   bench now runs the untrimmed run first and measures codes 0, 15, 16 and
   31 on the replica, then only the codes around the procedure's choice, in
   at most six rounds. A choice stands only when both its neighbours were
   measured and the partial table is strictly monotone. On tt samples 1 and
   2 the codes, trimmed_dbc and ends_dbc equal those of the full sweep, and
   the replica took 11.7 s with 14 AC points. trimstep still sweeps all 32
   codes at every corner.

1.46 The wake-up run sat on its maximum step
   Seen in the wake-up bench at typical: with a 2 ps maximum step the median
   step was 2.00 ps for the whole 48 ns (24,026 points at -20 C). At 3 ps
   wake_ns did not move at either temperature (15.497 and 14.912 ns),
   vce_max_v fell by 1.5 and 1.1 mV, and the envelope stayed within 0.04 dB
   of the 2 ps run from 8 ns after release, for 24 % less CPU. At 4 ps the
   step no longer sat on the limit and the run took longer than at 3 ps.
   The bench uses 3 ps. This was run at tt only.

1.47 The power-down deck read the divider's start state
   Seen in powerdown_current at fast_hot on a machine where one typical ssb
   run costs 105 s: the run (40 ns at a 10 ps step with the LO running) did
   not finish within its 2 minutes. The deck carried the divider's .ic,
   which holds the latch outputs at VCC-0.33 V with the tails off, so the
   initial solution drew 4.93 mA and the 20 to 40 ns window read 0.346 uA
   against 0.310 uA without it. The .ic now lives in
   benches/divider_state.inc, which only the active runs include. Without
   it the supply current settles within about 3 ns, and the deck compares
   two windows of 24 LO periods each up to 80 periods (7.6 ns). It prints
   idd_ua only when the two agree within 2 %, for about 0.38 of a typical
   ssb run. The current still creeps up slowly afterwards (0.305 uA at
   7.6 ns, 0.310 uA over 20 to 40 ns) as the quad emitters droop on
   leakage alone, a drift the two windows cannot see and far under the
   5 uA limit.

1.48 Averages under clock ripple
   Seen while writing the power-down deck: the clock feed-through ripples the
   supply current by about 7 uA peak against a mean of 0.3 uA, and meas avg
   read a sine of that ripple up to 0.7 % off on whole-period windows. A
   PWL source now places a time point on each window edge, and the
   averages come from the integrated supply charge.

1.49 Suppression readings moved with the window start
   Seen in runs extended to 20.2 ns (make floor) and read with one-period
   windows every 0.25 ns from 2 ns: the trimmed reading of tt sample 3 went
   from 66.72 dBc at 2 ns to 61.89 dBc at 6 ns, and the image ratio S / W
   of every run wandered by -55 to -58 dBc against the wanted tone over the
   starts from 2 ns. Untrimmed and trimmed runs of one sample wandered
   alike, so the cause lies in the macro's settling after the operating
   point and not in the codes. The thermal nodes were still moving at
   12 ns (a Q quad device from 15.4 K of rise at the operating point to
   12.5 K, unit cells of the core that are off at the operating point from
   0 to 1.3 K). Starting the thermal nodes at the values of the last
   nanosecond of an earlier run of the same sample did not settle the
   reading sooner (61.3 to 53.5 dBc over the starts from 2 to 4 ns, with
   57.7 dBc at 11.75 ns). The fit now holds DC, the baseband tones and
   n fLO + k fbb for n = 1 to 8, because 2 fLO and 4 fLO reach -20 dBc
   and the baseband, 5, 6 and 8 fLO tones widened the spread by 2 to 4 dB.
   Each row now has its own read start (section 7).

1.50 numpy's own threads slowed the tone fit twenty times
   Seen in the floor bench on a loaded machine: one window's fit took 1.2 s
   with OpenBLAS's eight threads and 0.06 s with one. The Makefile sets
   OPENBLAS_NUM_THREADS=1 for every target, as ngspice runs one thread a
   run.

1.51 The wake-up run was longer than the wake-up
   Seen in the CPU time of the wake-up bench (six runs of 48 ns at 3 ps,
   about a fifth of CI). PD entry now comes 31.7 ns after release and the
   final level is the mean of one baseband period before entry, with the
   same 0.02 dB/ns drift check. A wake-up must end 2 ns before that span,
   and one that does not is run again with entry 65 ns after release, so a
   wake-up within the 50 ns limit is never judged short. Five of six
   conditions gave the same wake_ns. slow_cold at 85 C read 18.616 ns
   against 18.421 ns, because its output still falls by about 0.06 dB late
   in the run, so the earlier final span sits 0.6 % higher and the 1 dB
   crossing comes one carrier period later. The Vce peak through entry at
   fast_hot and 85 C moves with the baseband phase at entry (1.2461 V at
   34.05 ns, 1.2539 V at 42.1 ns), so both entry times sit at the phase of
   the former 42.1 ns. Together 20 % less CPU.

1.52 The compression search took four runs
   Seen in the CPU time of the compress bench: the secant search took four
   runs of 10.4 ns at each corner. It now starts from the small-signal
   drive plus 0.4 dB, the compression the level plan expects at -10 dBm,
   and steps with a third-order model of the compression fitted through the
   runs so far. The 0.05 dB tolerance, the drive limit and the run cap are
   unchanged, and the figures moved by at most 0.001 dB.

1.53 The model row could not fail at its own fit point
   Seen in throw-away copies of the model deck at typical: at 0.075 V a pin
   and codes 16, one of the three drives the Rapp curve is fitted through, a
   reversed gain step read 0.042 dB off, halved vsat 0.965 dB and doubled
   smoothness 0.229 dB, all inside the 1 dB row. The comparison now sits at
   0.11 V a pin with phase code 0 and gain code 31 (section 6).

1.54 The trim yield record could not fail
   Seen in the record's inputs: the procedure's code tables were built from
   the model's own linear steps, so every trial could only miss by half a
   code. The tables now come from full 32-code replica sweeps of five
   mismatch samples at tt (trimstep), while the model's DAC keeps the model
   bench's steps, and the record states its yield with the model's steps
   half and twice the tables'.

1.55 One record marked the next as made on a changed tree
   Seen in the first lines of doc/records after make records on a clean
   clone: the trim map said "commit 754d7d0 + changes", because the power
   record had just rewritten doc/records/power_sweep.txt. The commit label
   now leaves doc/records and doc/figures out of its check, and the records
   were made again.

1.56 The carrier sat near -20 dBc over mismatch
   Seen in the tone fits of the fifteen trim runs of the CI run on commit
   a5837d8: the carrier lay 14.4 to 45.3 dB under the wanted tone. Each
   side of a baseband pair was one Nx=2 instance and each side of a trim
   pair one unit, and the kit draws one emitter-area factor per instance,
   so their offsets reached the quad emitters undivided. Three changes
   followed, each checked with the ssb bench on the five typical samples
   at mid codes (mismatch draws change with the device list, so each
   change meets new samples).

   1. Baseband and trim pairs as four unit instances a side: the carrier
      lay 26.8 to 52.6 dB under the wanted tone at tt and 27.7 to 51.3 dB
      at slow_cold (the samples of one seed read within 1.3 dB at both
      corners). On tt sample 5 (26.8 dB) the MOS and resistor mismatch
      alone, with every HBT area reset to 1, gave 33.6 dB, and with the
      baseband tails' mismatch removed as well 60.1 dB. The two tails of
      each pair (one instance each) put their current mismatch into the
      quad emitters, 0.8 of it through the 150 ohm.
   2. The degeneration split into two 75.5 ohm halves about one tail of 68
      units, so the tail mismatch is common mode: 24.2 to 34.5 dB, with
      tt sample 4 worst. On it the baseband pairs alone gave 26.4 dB, the
      trim pairs 29.3 dB, the quads 43 dB and the MOS and resistors 52.5 dB.
      The baseband pairs' area draws implied 4.6 mV of input offset, which
      reads 30.3 dB, so the pairs' carrier is about 1.6 times what their
      area offset alone gives.
   3. Baseband pairs as eight unit instances a side at 0.19 mA each: 32.6
      to 36.8 dB on the five typical samples (commit 4d9a579), and the
      untrimmed suppression rose to 46.9 to 55.4 dBc.

   The trim pairs stay at four units a side. The raw carrier then lies at
   least 32.6 dB under the wanted tone, 7.6 dB better than the aim of 25 dB,
   and eight units would put 32 more HBTs in every whole-macro run. One typical ssb run took
   56.2 s of user time before the change and 102.9 s after it with the
   machine loaded by other runs (section 8 gives the figure on an idle
   machine). The procedure nulls the rest of the carrier with baseband DC
   offsets (section 9).

1.57 Open-emitter dummies stopped the 85 C operating point
   Seen in a trim run at slow_cold, sample 2, at 2.625 V and 85 C, with the
   trim pairs at four units a side: gmin stepping, source stepping and the
   transient operating point all failed, with the self-heating model's NaN
   message first. The same deck converged at once by dynamic gmin stepping
   with the two dummy injection loads left out, and did not with a nodeset
   near the diode level on their open emitters. The dummies copied the trim
   pairs with their emitters open, so sixteen HBTs a dummy sat at zero
   current, where the self-heating model stalls. The trim pairs' bases sit
   behind 1.95 kohm, so the pairs' capacitance is estimated to move a
   baseband pin's response by 0.03 deg at 120 MHz. The dummies are now the
   attenuator alone (roamix_atten), which also takes 32 HBTs out of every
   whole-macro run. reltol 1e-3 was ruled out first, since the deck failed
   the same way at 1e-4.

1.58 The replica's baseband phase carried the held quad's polarity
   Seen while writing the carrier null: the replica holds mixer I's quad in
   one state, so its 120 MHz transfer reads about -0.875, a phase of 180 deg
   that the imbalance does not see (it takes 2 theta_b) but the null does,
   and offsets solved with it would have doubled the carrier instead of
   nulling it. The replica now also measures the I transfer at 1 MHz, and
   theta_b is the 120 MHz phase against it. A unit test with theta_b off by
   pi shows the carrier doubled.

1.59 Fault 2 no longer failed a row
   Seen in the faults check of the CI run on commit f33d675. With the
   baseband pairs averaged, the replica's steps grew from 0.4225 to 0.4858
   deg and from 0.0813 to 0.1009 dB a code at typical, and under the planted
   slip (the trim DAC's top bit with the weight of bit 3) the spans read
   5.51 to 5.76 deg and 1.03 to 1.12 dB, inside the specification at every
   corner, so the design met the rows with the slip in it. The planted
   fault now gives the top bit the weight of bit 2 (4 units), a slip of the
   same kind, under which the spans read 4.63 to 4.83 deg and 0.87 to
   0.95 dB and both rows fail at every corner (trimstep on a patched copy
   of commit f33d675 with the change of 1.60). The design was not changed.

1.60 The replica's operating point failed at 85 C under fault 2
   Seen in the same check: at fast_hot the replica's operating point for
   gain code 23 failed after gmin and source stepping, with the self-heating
   model's NaN message, so the fault ended in an error and not in a failed
   row. The replica decks carried no thermal nodesets, which the
   whole-macro decks have had since the first 85 C failures. The replica
   now sets every one of its HBTs' thermal nodes to zero rise, and the same
   patched run then swept all 32 codes at fast_hot.

2. Stationarity of the analysis window
--------------------------------------

``make stationarity`` ran the typical whole-macro bench (schematic, mid
codes, no mismatch) over two consecutive windows of two baseband periods each.
The first window (2.0 to 18.7 ns) read 55.99 dBc with a wanted tone of
135.04 mV, and the second (18.7 to 35.3 ns) 56.12 dBc with 134.98 mV, so the
two agree within 0.13 dB. Two-period windows average what one-period
windows see, and the floor study of section 7 shows the image of one-period
windows still moving by -58 dBc against the wanted tone over the starts from
2 ns, so this record does not bound the settling of the trim readings.

3. Levels at both temperature ends
----------------------------------

The levels below were read from whole-macro runs with a full-scale tone
(0.125 V a pin), codes 16, schematic, over 3 to 10.5 ns, with the slow and
fast process corners at both temperature ends (the final circuits of this
work, clock followers at eight units a side). Highs and lows are the extremes
over the window, so they hold the ripple of the clock edges.

==================================  ============  ============  ============  ============
Node                                ss, -20 C     ss, 85 C      ff, -20 C     ff, 85 C
                                    2.375 V       2.375 V       2.625 V       2.625 V
==================================  ============  ============  ============  ============
Latch output high, low (V)          2.384, 2.077  2.379, 2.042  2.623, 2.273  2.615, 2.218
LO buffer output high, low (V)      2.232, 1.891  2.199, 1.818  2.454, 2.043  2.415, 1.937
VCC less LO high (V)                0.143         0.176         0.171         0.210
Quad emitters, mean and lowest (V)  1.243, 1.120  1.267, 1.138  1.481, 1.315  1.497, 1.317
Baseband pair emitters (V)          0.414         0.486         0.420         0.494
Baseband pair Vbc peak (V)          0.295         0.277         0.098         0.098
Quad Vbc peak (V)                   0.143         0.148         0.179         0.200
Shared load drop (V)                0.184         0.226         0.224         0.282
Output pair emitters (V)            1.268         1.294         1.491         1.500
Output pair collectors (V)          2.149         2.113         2.341         2.291
Highest Vce in the core (V)         1.270         1.216         1.324         1.271
Highest quad Vce (V)                1.153         1.089         1.194         1.136
Supply current (mA)                 23.0          27.3          33.7          40.6
==================================  ============  ============  ============  ============

The highest Vce in the core is a clock follower at every point. The baseband
pairs are forward-biased base to collector by at most 0.295 V at slow process
and -20 C, under the 0.3 V of the plan with 5 mV to spare. The quad Vbc peaks
at +0.20 V, so the plan's rule of a quad Vbc under 0 V is not kept. The LO
high level was raised to bring the baseband pairs under 0.3 V, and the quads
then sit 0.14 to 0.20 V forward at their peaks. Compression read 0.60 dB at
slow_cold with these levels. This trade is open for review. The latch data pairs are
forward-biased by at most 0.32 V at fast_hot (note 1.33).

The levels were read again on commit f346a85 (``make cm_range``, studies
cm_range.py, whole macro, core extracted, other blocks schematic, no
mismatch) at the ends of the baseband common-mode range, with 20 mV of
carrier-nulling offset on both channels inside the 0.25 V full scale (0.115
V a pin, so a pin peaks 0.125 V above the common mode), codes 16, over one
baseband period from 4 ns. The table gives the largest base-collector
forward voltage of each group and the compression search at the same
common mode and offsets.

==================================  ========  ========  ========  ========  ========
Figure                              1.25 V    1.30 V    1.33 V    1.35 V    rule
==================================  ========  ========  ========  ========  ========
Baseband pair Vbc, ss, -20 C (V)    0.218     0.269     0.300     0.320     < 0.3
Baseband pair Vbc, ss, 85 C (V)     0.206     0.256     0.287     0.307     < 0.3
Baseband pair Vce, ff, -20 C (V)    1.238     1.189     1.159     1.139     < 1.3
Baseband tail node, ff, -20 C (V)   0.305     0.353     0.382     0.401     > 0.25
Trim pair Vbc, ss, -20 C (V)        0.103     0.154     0.184     0.204     < 0.3
Quad Vbc, worst (V)                 0.195     0.200     0.202     0.203     < 0.3
Output pair Vbc, ff, -20 C (V)      0.390     0.388     0.386     0.385     < 0.3
Compression, slow_cold (dB)         0.625     0.609     0.600     0.594     < 1
Compression, fast_hot (dB)          0.179     0.177     0.176     0.175     < 1
==================================  ========  ========  ========  ========  ========

The baseband pairs at slow process and -20 C set the top of the range. Their
Vbc rises 1.02 V for each volt of common mode and reaches 0.2998 V at
1.33 V, so the stated range is 1.25 to 1.33 V with 1.30 V typical. At 1.25 V
the baseband pair Vce and the tail node keep their rules with 60 and 55 mV
to spare, and the four points extrapolate to both limits near 1.19 V, which
was not run. The latch data pairs reach 0.246 V and the hold pairs 0.270 V
at fast process and 85 C, and the highest conducting Vce is 1.291 V, a
clock follower at fast process and -20 C, whatever the common mode.

The output pair breaks the 0.3 V rule at fast process and full scale, with
0.372 to 0.390 V at every common mode (0.25 to 0.28 V at slow process). A
common-mode drop of 11 ohm over the shared load, tried on a copy with an
ideal resistor, brought it to 0.307 V at -20 C but raised the quads to
0.302 V at 85 C, because the quad and output-pair peaks together span the
LO high level less the output collector level. The rule stays open in
signoff/pending for the signal path's redesign.

4. Quadrature of the LO core
----------------------------

The figures below come from the divide bench (benches/divide.sp: bias, core
and both mixer quads on their tails, 6 ns at 10.5 GHz, read from 4 ns on) at
typical. The quadrature error is the phase between the fundamentals of the I
and Q carriers, less 90 deg.

The spread over 20 mismatch seeds (``make quadseeds``; the first cut and the
new core on the schematic with ``--schematic``) was:

==================================  ==========  ==========  ==========
Netlist                             rms (deg)   largest     at seed
==================================  ==========  ==========  ==========
first cut (commit d7970cc)          3.99        8.61        13
new core, schematic                 0.73        1.42        19
new core, extracted                 0.85        1.88        9
==================================  ==========  ==========  ==========

The first cut read 4.57 deg rms (largest 8.90 deg) with the rising-edge
reading it was signed off with. The extracted and schematic runs draw their
mismatch in another device order, so a seed number does not name the same
draw in both.

The table below splits one seed's error by HBT group with ``make
attribution`` (benches/attribute.py): every emitter area but those of one
group is reset to 1 after the draw, so each row is that group's share plus the
MOS and resistor part of the last row. The first cut was run with the same
bench on the circuits of commit d7970cc.

================================  =============  =============  ==============
HBT group kept                    first cut, 3   new core, 3    new core, 19
================================  =============  =============  ==============
every HBT                         -7.05          -0.12          -1.42
clock buffer                      -3.48          (removed)      (removed)
clock followers                   -2.65          +0.42          +0.24
latch A clock pair                -2.65          -0.12          -0.05
latch B clock pair                -1.33          +0.14          +0.08
latch A data and hold pairs       -0.57          -0.10          -0.17
latch B data and hold pairs       -1.42          +0.16          -0.27
output followers                  -0.75          +0.16          +0.04
LO buffers                        -0.59          -0.10          -0.68
bias                              -0.91          +0.15          +0.12
mixer quads                       -1.10          +0.37          +0.11
none (MOS and resistors only)     -0.92          +0.15          +0.10
================================  =============  =============  ==============

Seed 19 is the largest of the 20 on the new schematic. With four clock
follower units a side its largest share had been the followers' (+1.35 deg
above the MOS and resistor part on that netlist's worst seed), and eight units
a side at the same 1.6 mA took the 20-seed spread from 1.08 to 0.73 deg rms
(note 1.40).

The quadrature rows on the extracted core are in the README's results, from
the CI run. With the Q carrier route of fault q_route_long lengthened, two
samples at typical read 5.85 and 6.30 deg.

5. Crossed corners
------------------

``make crossed`` ran each block's shortest bench once at four crossings of the
operating ranges that the locked corners do not hold (benches/crossed.toml,
extracted core, no mismatch), in the CI clone of commit 03d8236. Every row
these benches feed was met, so no case was added to a configuration.

==============================  ==============  ==============  ================  ================
Figure                          ss, 2.625 V,    ff, 2.375 V,    ss active, ff     ff active, ss
                                -20 C           85 C            passive, 27 C     passive, 27 C
==============================  ==============  ==============  ================  ================
suppression, codes 16 (dBc)     58.03           53.13           60.00             51.77
supply current (mA)             25.05           33.84           32.50             31.70
division ratio, 9.5 GHz         1.9998          2.0000          2.0000            1.9999
quadrature error, 10.5 GHz      0.048           0.016           0.015             0.031
(deg)
phase span (deg)                6.43            5.92            6.14              7.04
gain span (dB)                  1.110           1.114           1.086             1.270
power-down current (uA)         0.361           0.316           0.281             0.338
bias start-up ratio             1               1               1                 1
bias loop phase margin (deg)    102.1           90.4            97.5              104.3
==============================  ==============  ==============  ================  ================

6. Model against transistors
----------------------------

The model bench takes every parameter of the Verilog-A model from its own
block runs at the corner and then compares the model's conversion gain with
one whole-macro run at a point where no parameter is fitted: 0.11 V peak a
pin, between the Rapp fit drives of 0.075 and 0.15 V, with phase code 0
and gain code 31, where the gain step moves the conversion gain by about
0.5 dB from mid scale. The table below is from the model bench of the CI
run on commit 754d7d0 (extracted core, other blocks schematic, no
mismatch). Each parameter line of the bench's log names its runs.

==============================  ==============  ==============  ==============
Figure                          tt              slow_cold       fast_hot
==============================  ==============  ==============  ==============
model gain parameter (V/V)      0.947           0.778           1.089
Rapp vsat (V), smooth           0.403, 1.26     0.257, 1.39     0.506, 1.21
phase step (deg a code)         0.4225          0.4050          0.4166
gain step (dB a code)           0.0813          0.0752          0.0835
untrimmed imbalance (dB, deg)   -0.021, -0.33   -0.034, -0.30   -0.016, -0.37
whole macro gain (dB)           -0.475          -2.479          +0.793
model gain (dB)                 -0.544          -2.631          +0.750
whole macro image (dBc)         -21.48          -22.07          -21.40
model image (dBc)               -21.69          -22.76          -21.45
model.gain_error_db             0.069           0.151           0.043
==============================  ==============  ==============  ==============

On the averaged signal path the CI run on commit f33d675 read
model.gain_error_db 0.098, 0.224 and 0.064 dB at tt, slow_cold and
fast_hot, with a whole-macro gain of +0.382, -1.637 and +1.556 dB.

Throw-away copies of the model deck with one parameter changed read the
errors below against the same whole-macro runs (runs on the tree before
commit 754d7d0, at a 2 ps step). The earlier comparison point, 0.075 V a
pin with codes 16, is given for tt.

==============================  ======  =========  ========  ==============
Change to the model             tt      slow_cold  fast_hot  0.075 V, codes
                                (dB)    (dB)       (dB)      16, tt (dB)
==============================  ======  =========  ========  ==============
gain step reversed              1.120   1.026      1.149     0.042
vsat halved                     2.272   3.208      2.006     0.965
smooth doubled                  0.563   0.657      0.542     0.229
both trim steps doubled         0.469   0.264      0.530     0.015
==============================  ======  =========  ========  ==============

A reversed gain step and a halved vsat now fail the row at every corner.
Doubled smoothness and doubled steps do not, because the macro compresses
only about 0.6 dB at 0.11 V and a drive past 0.15 V would lie beyond full
scale and outside the fit. At slow_cold the reversed step is caught only
because the model's own error lies on the same side, which is why gain code
31 was chosen over 0. The signal-path runs drive the quads from the LO chain
run's own carriers (eight harmonics each, behind the LO buffer's 250 ohm).
One model bench command took 237 s at fast_hot in that CI run.

7. Settling floor of the suppression readings
---------------------------------------------

A one-period tone fit is exact only for a settled waveform, and a
whole-macro run starts from an operating point that cannot hold the
periodic state (section 1.49). ``make floor`` runs the trim bench's
conditions long: for each mismatch sample the untrimmed run at 27 C and
2.5 V, the procedure with the replica's code steps, the trimmed run at 27 C
and 2.5 V, the carrier null solved from it, and the four supply and
temperature ends with codes and null, each to 20.2 ns at a 3 ps maximum
step and reltol 1e-3, as the trim bench runs. Every run is read with
one-period windows every 0.25 ns from 2 ns to 11.75 ns. The settling error
of a read start is the largest distance between two of the ratios S / W (or
carrier over wanted tone) read from that start on, over at least 4 ns of
later starts, in dB against the wanted tone. An error 24.6 dB under a
reading moves it by at most 0.5 dB, so the error plus 24.6 dB is the floor
of a reading from that start, the highest figure it holds to 0.5 dB.

The runs were made on commit f346a85 (core extracted, other blocks
schematic) at tt on samples 1 to 5 and at slow_cold and fast_hot on samples
1 to 3, with the three commands of ``make floor`` run side by side. The
table gives the worst settling error in dBc over the runs of each kind. The
first floor study, on the circuits before the baseband pairs were averaged,
read -65.4 dBc (trimmed, tt) and -62.3 dBc (ends) from 6 ns.

==========  ===========  ===========  ===========  ===========  ===========  ===========
Read start  untrimmed    untrimmed    trimmed      trimmed      image, ends  carrier,
(ns)        tt           all          tt           all          all          ends, all
==========  ===========  ===========  ===========  ===========  ===========  ===========
2           -59.9        -57.1        -59.9        -57.1        -54.7        -52.5
3           -63.9        -61.8        -63.9        -61.7        -59.3        -55.5
4           -66.8        -64.6        -66.8        -64.6        -61.7        -57.8
4.5         -68.7        -66.4        -68.7        -66.4        -63.7        -60.0
5           -70.0        -68.4        -70.0        -68.4        -65.8        -62.0
5.5         -70.9        -70.4        -70.9        -70.4        -67.7        -64.0
6           -73.3        -72.1        -73.3        -72.1        -69.7        -66.1
7           -76.0        -76.0        -75.9        -75.9        -74.6        -71.8
==========  ===========  ===========  ===========  ===========  ===========  ===========

Each row reads from the earliest start that keeps its error 24.6 dB under
its limit, rounded up to a half nanosecond, and the floors of those starts
are written to doc/floors.csv by studies/floor_table.py.

=============================  ==========  ==========  =========  ========
Row                            Limit       Read start  Error      Floor
                               (dBc)       (ns)        (dBc)      (dBc)
=============================  ==========  ==========  =========  ========
function_typical               30          2           -59.9      35.3
function_corners               30          2           -57.1      32.5
suppression_trimmed            40          5.5         -70.9      46.3
suppression_trimmed_stretch    45          5.5         -70.9      46.3
suppression_ends               35          4.5         -63.7      39.1
carrier_nulled_ends            35          4.5         -60.0      35.4
=============================  ==========  ==========  =========  ========

The 40 dBc row alone would read from 4.5 ns, and the stretch row needs
5.5 ns, so the trimmed run reads from 5.5 ns and both rows are resolved.
The ends' image would read from 3.5 ns, while the nulled carrier needs
4.5 ns, so the end runs keep 4.5 ns. The function rows use the untrimmed
runs at 27 C as their floor, while the ssb bench runs at each corner's own
supply and temperature without mismatch, at 2 ps. At tt the trimmed
readings from 5.5 ns ranged from 49.81 to 63.88 dBc over the five samples,
and over all ends the image read 44.17 to 68.78 dBc and the nulled carrier
42.32 to 64.03 dBc from 4.5 ns. The untrimmed reading of the trim bench
feeds only the procedure and is taken from 2 ns.

A 2 ps step was compared with 3 ps on the first floor study (-71.0 dBc or
less at every read start used) and was not run again on these circuits.
The trim and compression benches run at 3 ps and the ssb bench, the unit of
the CPU budget, stays at 2 ps.

8. CPU of the sign-off
----------------------

CPU is counted in typical ssb runs (``signoff sim signoff/roamix.toml ssb
--corner tt -j 1``, user time) on the same machine. On the 8-core machine of
this work one such run took 56.2 s on the circuits of commit a5837d8 with
nothing else running and 65.2 s on commit d61f15c, so the averaged signal
path (eight baseband units and four trim-pair units a side, the dummy
attenuators without HBTs) makes every whole-macro run about 16 % dearer.
The two decks run side by side on the loaded machine took 110.1 s and
128.7 s (17 %), with 20,664 and 20,765 Newton iterations over the same 5,209
time points, so the extra cost is in the devices and not in the time step.
The same deck costs about twice its idle CPU when eight runs share the
machine, which is how CI runs it.

The CI run of ``.ci/run`` on commit d61f15c (fresh clone, empty HOME,
alone on the machine) took 1,602 s (26.7 minutes) and 10,856 s of CPU
(10,784 s user and 72 s system), 166 typical runs against the budget of
120, which stays a listed miss in signoff/pending. The run on commit
f33d675, with make figures and make burst beside it for about half of its
time, took 2,585 s and 14,585 s of CPU and gave the same figures. The table
below gives each bench's runs in the run on d61f15c, from the first to the
last file of each run folder (``python3 studies/cost_table.py build/signoff
65.2`` in the CI clone). The time-outs of both configurations are at least
five times the longest run of the run on f33d675, whose runs were the
longer (trim 898 s, wake-up 331 s, compression 309 s, model 280 s, ssb
172 s, trimstep 119 s, core divide 65 s).

=============  ==========  =====  =======  ========  ===========  =======
Configuration  Bench       Runs   Seconds  Longest   ssb runs     Share
=============  ==========  =====  =======  ========  ===========  =======
roamix         trim        15     6,471    495       99.2         65.5 %
roamix         wakeup      6      1,000    203       15.3         10.1 %
core           divide      30     573      32        8.8          5.8 %
roamix         model       3      520      184       8.0          5.3 %
roamix         compress    3      514      198       7.9          5.2 %
roamix         trimstep    3      327      120       5.0          3.3 %
roamix         ssb         3      256      98        3.9          2.6 %
roamix         divide      6      98       18        1.5          1.0 %
roamix         floating    3      71       24        1.1          0.7 %
roamix         startup     3      22       8         0.3          0.2 %
roamix         pdcurrent   1      20       20        0.3          0.2 %
roamix         lineloop    3      5        2         0.1          0.1 %
roamix         biasloop    3      2        1         0.0          0.0 %
all runs                   81     9,880              151.5
=============  ==========  =====  =======  ========  ===========  =======

The trim commands are two thirds of it. Each is six whole-macro runs, 10.4
ns untrimmed, 13.9 ns trimmed and 12.9 ns at each end, together 76 ns of
the averaged circuit at a 3 ps step and reltol 1e-3. The faster settling
of the cooler baseband pairs moved the trimmed read start from 6 to 5.5 ns
(section 7), while the nulled carrier keeps the ends at 4.5 ns.

On a 2-core machine the same CI would need its 10,856 s of CPU on two
cores, about 90 minutes at the speed of these runs, inside the 120 minutes
that CI allows but over the 80 minutes that each change is held to. The
levers named for that machine were taken (reltol 1e-3 in the trim bench,
read starts from the faster settling), and the averaging of the carrier
sources made every run dearer by 16 %. Three attempts at the budget were
made on the circuits before this change, on an 8-core machine where a
typical ssb run took 75.9 s.

1. A coarser step. At 3 ps a 20.2 ns trim run had 31 % fewer time points
   than at 2 ps and read within -71.0 dBc of it, and that step is taken.
   At 4 ps it had only 11 % fewer points than at 3 ps, because the local
   truncation error sets most steps from 3 ps on.
2. A looser tolerance. reltol 1e-3 in place of 1e-4 on 3 ps trim runs
   cost 4 to 16 % less CPU and read within -71.8 dBc of 1e-4. It is now
   taken, and the floor rerun of section 7 was made with it.
3. A settled start. Starting every thermal node at its value of the last
   nanosecond of an earlier run at the same conditions did not settle the
   reading sooner (section 1.49).

The best figure of those runs was 143 to 152 typical runs. What remains is
fewer whole-macro runs than the specification's fifteen trim commands, or a
shorter run for each.

9. Carrier null, spurs and the burst
------------------------------------

The procedure nulls the carrier with differential DC offsets on the two
baseband inputs (roamix/trim.py, null_offsets). It solves them from the
confirming run, where the codes are in, from the carrier, the wanted tone
and the image of that run's fit and the replica's baseband phase, and the
four end runs apply them. The solve is exact for any imbalance once the
image is included. Unit tests on a synthetic modulator with planted offsets,
an imbalance, a code change and a baseband delay recover the offsets within
1 uV, and a factor of 2, a swapped I and Q, a wrong sign and a baseband
phase off by pi each fail them. Offsets solved at mid codes miss the chosen
codes when the trim pairs' DC moves with the code, which a further test
shows.

Solved at 27 C and 2.5 V, the null leaves a residue at the ends, because
every offset source scales with absolute temperature while the wanted tone
does not. On the first trim runs of the averaged circuit (tt, samples 1 and
2) the worst end lay 14.3 and 14.9 dB under the raw carrier of the
confirming run, and the same end decks run again at 27 C and 2.5 V read the
nulled carrier 34 to 36 dB under it, so the residue at the ends is drift
and not the solve.

The untrimmed gain at mid codes without mismatch (``make mid_gain``, commit
f346a85, untrimmed run and replica at 27 C and 2.5 V) was -0.011 dB at tt,
-0.026 dB at slow_cold and -0.004 dB at fast_hot, and the Q over I gain of
two one-channel runs at codes 16, less half a gain step, agreed with it
within 0.01 dB. There is no systematic part to centre. Sample n draws with
seed n at every corner, so the fifteen trim runs of a sign-off are five
draws seen at three corners, and the one-sided spread of the earlier CI
runs came from four of five draws of the single-instance baseband pairs.

``make burst`` (studies/burst.py, commit ec436a2, tt samples 1 and 2)
trims and nulls each sample as the trim bench does, then releases PD
through 50 ohm with a 100 ps edge and runs 60 ns with codes and offsets
applied, through the trim bench's deck (3 ps, reltol 1e-3).
doc/records/burst.txt gives the wanted tone, image and nulled carrier in
each baseband period after release and from window starts every 0.25 ns.
The image held 40 dB or more under the wanted tone from a window start
14.5 ns (sample 1) and 15.25 ns (sample 2) after release, which is the
wake-up of the output, and lay within 1 dB of its settled 50.07 and
64.73 dBc from 24.75 and 33.5 ns. The second figure is the wander of a
65 dBc reading at the settling floor rather than settling. The nulled
carrier settled 67.5 to 71.3 dB under the wanted tone. An earlier run of
sample 1 at reltol 1e-4, repeated with self-heating switched off in the
baseband pairs as an experiment only, moved neither time by more than
0.25 ns, so those pairs no longer hold the burst back. The image follows
the output's wake-up, which is the nsig line charging the signal path's
tails.

