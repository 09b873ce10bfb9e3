roamix design review
====================

1. Findings
-----------

The plan was reviewed before design work by working concrete cases through it
at the worst corner. The table below lists every finding with its failing
case, its severity, the fix now in the design and the bench that covers it.
Rows 11 to 17 came from reading the first cut after it landed, rows 18 to
23 from a review of the changed plan, row 24 from a case raised against
the first cut, and rows 25 and 26 from the model and datasheet work. Rows
27 to 35 came from a review of the first complete design, run again on
another machine, and of the plan as changed after it. Row 25 was closed in
that work. Rows 36 to 48 came from a review of the sign-off work, run again
in a fresh clone, and of the plan for the rest of the macro. Row 49 came
from a reading of the datasheet against the project's runs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Output stage with 75 ohm pull-ups and a 6 mA PTAT tail must switch
       98 % of its tail at slow_cold for -10 dBm, so compression reaches
       1.7 to 2.2 dB there.
     - serious
     - Signal path sized at slow_cold for at most 70 % switching: 11 mA
       output tail (100 units), 50 ohm pull-ups, 3 mA baseband pairs,
       shared load swing about 0.06 V at -10 dBm.
     - compression row at every corner (bench compress)
   * - 2
     - LO buffer driven directly by the divider followers turns on with
       1.58 V Vce at 27 C and 1.69 V at -20 C.
     - serious
     - Followers reach the LO buffer bases through MIM coupling onto the
       vlob line at VCC-0.7 V.
     - hbt_vce at -20 and 85 C on every corner (bench wakeup)
   * - 3
     - PMOS pull-ups on follower outputs, HBT current sinks and baseband
       pairs that wake before the quad bases settle put 1.45 to 2.0 V
       across conducting HBTs.
     - serious
     - Every tail and sink is a thick-oxide NMOS, follower outputs carry
       100 kohm pull-ups, and nsig (mixers, DACs, output) is released after
       nlo through an RC and pulled down at once by PD.
     - hbt_vce through PD release and entry (bench wakeup), floating_base
   * - 4
     - The trim rows alone needed 216 CPU minutes, and the whole check 32 to
       54 minutes on 8 cores.
     - moderate
     - Five mismatch samples, one wakeup bench for wake time and Vce, the
       whole-macro run time measured, each bench's time-out twice its
       measured time.
     - CPU time of one whole-macro run and the CI time in the README
   * - 5
     - Driving at the level that the small-signal gain predicts for -10 dBm
       reads 0.9 dB for a true 1.2 dB compression.
     - moderate
     - Secant search on the drive until the output is within 0.05 dB of
       -10 dBm; the level reached is printed beside the figure.
     - bench compress, and the unit test of the search on a Rapp curve
   * - 6
     - With the core simulated from its schematic in the macro
       configuration, an extracted core that stops dividing at slow_cold
       would go unseen.
     - moderate
     - The drawn core gets its layout key in the macro configuration, so the
       divide rows and every whole-macro row run on the extracted core.
     - divide_by_two, quadrature_error and every whole-macro row of the
       macro configuration, on the extracted core
   * - 7
     - An operating point taken at the peak of I leaves a 2 to 4 K thermal
       imbalance that decays inside the window and reads as a -55 to
       -50 dBc image.
     - moderate
     - Operating point at zero baseband differential, tone ramped in over
       1 ns, stationarity shown on two consecutive windows.
     - make stationarity, recorded in the design notes
   * - 8
     - The trim bench would read its code steps from another bench's
       results, which it cannot see.
     - moderate
     - The trim bench runs its own code-step sweep on a signal-path replica
       in the same ngspice session.
     - bench trim (its session log holds the sweep)
   * - 9
     - A resistive clock-input CM reference pulled to VSS draws 0.44 mA in
       power-down; cut off by a switch it recharges the input coupling
       through 6 kohm in 12 ns.
     - moderate
     - The vcm sink turns off in power-down and the node rises to VCC. vcm
       is a 1.0 kohm source and the input coupling is 0.6 pF through 100
       ohm, about 1.3 ns.
     - powerdown_current at fast_hot, wakeup at every corner and both
       temperature ends
   * - 10
     - Latch data-pair Vbc equals the latch swing, 0.36 V at 85 C, over the
       +0.3 V rule.
     - moderate
     - Latch loads of 115 ohm on 2 mA tails, a 0.23 V swing at 27 C, with
       75 ohm between each tail and its clock pair against the ripple of the
       clock edges: 0.32 V at fast_hot.
     - hbt_vce at 85 C, and the level table in the design notes
   * - 11
     - On tt seed 3 the divider alone gave +6.3 deg of untrimmed LO phase
       error at 27 C and +8.8 deg at 2.375 V and 85 C, almost all from the
       clock buffer, clock followers and latch clock pairs, and its drift
       after a trim at 27 C left suppression_ends at 26.98 dBc.
     - serious
     - Every HBT of the core is a unit instance. The clock buffer is gone
       and the clock followers take the clock from the termination. The
       clock followers have eight units a side, the clock pairs four, the
       data and hold pairs two, and the output followers run 0.6 mA.
     - quadrature_error on five samples at every corner in both
       configurations (extracted), suppression_ends, make quadseeds, make
       attribution (tables in the design notes)
   * - 12
     - slow_cold samples 3 and 4 chose phase code 0 and reached only 39.9
       and 38.1 dBc at 27 C, because their untrimmed error passed the phase
       span, while the quadrature row without mismatch read 0.07 deg.
     - serious
     - The fix of row 11, and the quadrature rows run on five mismatch
       samples.
     - quadrature_error with samples, and the trim bench, which prints when
       a code reaches the end of its range
   * - 13
     - The first operating point of 8 whole-macro runs at 85 C failed after
       gmin and source stepping, so three fast_hot trim commands gave no
       figure, and every log carried a NaN from the HBT self-heating model.
     - serious
     - ngspice's first iteration puts every HBT at its critical junction
       voltage, and from 85 C the self-heating node runs to NaN. The trim
       bench sets every HBT thermal node to zero rise by .nodeset, and the
       restart ladder is gone.
     - every trim command giving its figure from its first start (bench
       trim, five samples, every corner)
   * - 14
     - About 190 CPU minutes of CI on the schematic is about 100 minutes on
       2 cores, against 120, before the core is extracted.
     - serious
     - A budget of 150 CPU minutes for all of CI, aiming at 120: one-period
       trim window with a joint tone fit, no restarts, a 6 ns divide bench on
       the core, the extracted MOS fingers merged.
     - the CPU time of the final CI in the README
   * - 15
     - The code-step replica's quad mismatch leaks Q baseband, so the phase
       table sat 5.7 deg off on tt seed 3 and the printed untrimmed phase
       (0.25 deg) did not show the 6 deg error.
     - moderate
     - The phase table takes its zero from codes 15 and 16, as the gain
       table does.
     - unit test with an offset table, and the printed phase against the
       attribution run in the design notes
   * - 16
     - hbt_vce read 1.477 V (a baseband pair at fast_hot and 85 C) and
       1.44 V at -20 C (the LO buffers), and wake-up 45.5 ns at slow_cold,
       with layout parasitics still to come.
     - moderate
     - The LO bias line has 2 pF to VCC against the kick of the divider
       followers, the signal-path line is released on a level, and 12 uA
       bleeds hold the quad emitters before the baseband tails start
       (design notes 1.34, 1.35).
     - hbt_vce and wakeup on the extracted core
   * - 17
     - With the LO buffer outputs 50 mV under plan, the baseband pairs sat
       0.44 V base to collector forward at nominal drive and 0.55 V at full
       scale at slow_cold.
     - moderate
     - LO buffer CM drop of 121 ohm and vlob at VCC-0.57 V: at most 0.295 V
       at slow process and -20 C, full scale. The quads then sit up to
       0.20 V forward, which the level table records.
     - the level table at both temperature ends, compression at slow_cold
   * - 18
     - The plan let the signal-path line rise 2 to 3 ns after the LO lines.
       The first cut did that and put 1.506 V on a baseband pair at fast_hot
       and 85 C.
     - serious
     - nsig is held low until a comparator sees nlo at about 40 % of its
       tail current, then driven through 150 ohm; PD pulls nsig down first.
     - hbt_vce through release at both temperature ends on every corner,
       extracted core
   * - 19
     - About 20 end dummies with every terminal on VSS drop out of LVS but
       stay in the extracted netlist as self-heating devices at zero bias,
       which stopped the whole-macro operating point on 2 of 5 samples.
     - serious
     - Every dummy HBT has base and collector on VCC and the emitter open,
       in the layout and the schematic.
     - the divide rows (five samples at -20 and 85 C) and every whole-macro
       row on the extracted core, the trim ends among them
   * - 20
     - A duty-cycle loop on clkp and clkn cannot see the clock pairs' own
       offsets, and a sensor of single units adds 1.1 deg sigma.
     - moderate
     - No loop was built. Averaging met the quadrature row on its own
       (at most 1.7 deg extracted over five samples, three corners and two
       input frequencies).
     - quadrature_error on five samples
   * - 21
     - Over one baseband period the tone at 3 fLO + fbb (about -11.5 dBc)
       leaks -48.8 dB into the image term.
     - moderate
     - The one-period window fits DC and every tone at fLO, 3 fLO and 7 fLO
       plus k fbb jointly; it read within 0.22 dB of the two-period
       transform at 52.6 dBc.
     - unit test with a synthetic third harmonic, and the agreement run in
       the design notes
   * - 22
     - The window, restart and wake-up levers save about 74 of 192 CPU
       minutes, and the five-sample quadrature rows in two configurations
       with fault 3 add about 34.
     - moderate
     - The 6 ns divide bench on the core with its quad loads, run by both
       configurations, and the levers of row 14.
     - the CPU time of the final CI in the README
   * - 23
     - The extracted core is flat, so the trim bench's marks and the .ic
       lines of the divider state would name devices and nets that no
       longer exist.
     - moderate
     - The trim marks sit on devices outside the core. The latch outputs are
       ports of the divider, named in roamix_core, and keep those names in
       the extraction, so one .ic line serves both netlists.
     - every whole-macro row giving its figure on the extracted core
   * - 24
     - The baseband and trim-pair bases hang on the DC-coupled pins with no
       on-chip path to a rail. With the baseband DAC high-impedance in
       power-down they float, while a floating bench with the source
       connected reads the source resistance and passes.
     - serious
     - A 200 kohm rppd pull-down from each baseband pin to VSS inside the
       mixer; the floating bench leaves the baseband and LO sources
       disconnected. The pin table asks for the 1.30 V common mode to be
       restored before PD is released.
     - floating_base at every corner (bench floating)
   * - 25
     - The heading of section 2.4 (HV-NMOS) of the kit's SG13G2 Process
       Specification (Rev. 1.2) allows a gate voltage of at most 3.3 V at
       27 C for gate lengths of 0.6 um and more, and 79 of the 81
       sg13_hv_nmos devices of the macro are drawn at 0.5 um.
     - low
     - None needed. The table of the same section characterises the device
       at W x L = 10 x 0.45 um, where it gives a threshold of 0.63 to
       0.77 V, a saturation current of 480 to 640 uA/um at VDS = VGS =
       3.3 V, an off-current of at most 10^-11 A/um at VDS = 3.3 V
       (conditions A.b2 and A.c2 of its Attachment A) and a drain
       breakdown of at least 5.3 V. Rule Gat.a3 of the SG13G2 Layout Rules
       (section 5.8) sets 0.45 um as the shortest 3.3 V NFET gate, and the
       kit's own IO library runs the device at 0.45 um from its 3.3 V
       supply. The macro's 0.5 um devices lie between the characterised
       and the headline lengths and see at most 2.625 V on gate and drain,
       so they stay as drawn.
     - closed on the process specification, section 2.4 and Attachment A,
       and the layout rules, section 5.8
   * - 26
     - Planted fault 2 (the trim DAC's most significant bit with the weight
       of bit 3) was expected to fail trim_phase_span at about 4.6 deg. It
       gives 5.07 to 5.27 deg over the three corners, inside the limit of
       5 deg, because the phase span has 25 % margin (6.28 deg worst) and
       each unit steps about 6 % more when the DAC carries 23 units in
       place of 31.
     - moderate
     - The slip lies in the cell that both DACs share, and trim_gain_span
       fails under it at every corner (0.90 to 0.98 dB against 1 dB), so
       the fault entry names that row. The model bench prints the phase
       step, which moves from 0.4225 to 0.3401 deg a code at typical. Once
       the baseband pairs were averaged the steps grew and this slip left
       both spans met, so the fault now gives the bit the weight of bit 2
       (design note 1.59).
     - faults check of signoff/roamix.toml (fault trim_msb_weight)
   * - 27
     - On a machine where one typical ssb run costs 105 s of CPU (44 s where
       the time-outs were set), powerdown_current at fast_hot did not finish
       within its 2 minutes and the verdict was SIGNOFF FAIL. The whole run
       took 18,724 s of CPU and 47 minutes on 8 cores.
     - serious
     - Every time-out at least five times the bench's longest run in a whole
       sign-off, with both figures beside it. CPU is budgeted as a ratio to
       one typical ssb run on the same machine, and the cost of every bench
       is tabled (design notes, section 8).
     - .ci/run in a fresh clone, with the ratio, the wall time and the ssb
       run in the README
   * - 28
     - The power-down deck carried the divider's .ic, so its initial
       solution drew 4.93 mA and the 20 to 40 ns window read 0.346 uA
       against 0.310 uA without it. The 40 ns run cost two typical ssb runs.
     - moderate
     - No .ic in power-down runs. The deck reads two windows of 24 LO
       periods and gives its figure only when they agree within 2 %, for
       about 0.38 of an ssb run.
     - powerdown_current at fast_hot (bench pdcurrent)
   * - 29
     - Runs extended to 18.8 ns and read from later one-period windows gave
       57.8 to 69.6 dBc where the 2 ns window gave 71.51 dBc (tt sample 3
       trimmed) and 50.7 to 53.5 dBc where it gave 49.31 dBc (tt sample 5,
       the binding reading).
     - serious
     - A floor study of long runs at every corner sets each row's read
       start so that its settling error stays 24.6 dB under its limit
       (trimmed from 6 ns, ends from 4.5 ns, function rows from 2 ns), and
       every suppression figure above its floor is given as above it.
     - make floor (design notes, section 7), doc/floors.csv, and the rows
       suppression_trimmed and suppression_ends read from their starts
   * - 30
     - The nlo and nsig line drivers are feedback loops with their own
       compensation, and only the PTAT loop had a stability row.
     - serious
     - benches/lineloop.sp breaks both loops at the follower source, with
       the tail gates, quad bleeds, trim DACs and core wiring as load, and
       prints the worse margin.
     - line_stability at every corner (bench lineloop)
   * - 31
     - model_gain compared at 0.075 V a pin and codes 16, one of the drives
       the Rapp curve is fitted through. A model with vsat halved, smooth
       doubled or both trim steps doubled read under 1 dB there, and fault
       2 left the row at 0.005 dB.
     - serious
     - The whole macro and the model are compared at 0.11 V a pin with
       phase code 0 and gain code 31, where no signal-path run is fitted.
       A reversed gain step then reads 1.12, 1.03 and 1.15 dB off at tt,
       slow_cold and fast_hot, and halved vsat 2.0 to 3.2 dB. Doubled
       smoothness (0.54 to 0.66 dB) and both steps doubled (0.26 to
       0.53 dB) still pass, because the macro compresses only about 0.6 dB
       at that drive.
     - model_gain at every corner (bench model)
   * - 32
     - The trim yield record took the procedure's code tables from the
       model's own steps, so it could only show the quantization bound. With
       the true step half or twice the table's the same draws would give
       170 and 35 of 1,000.
     - moderate
     - The procedure's code tables come from full replica sweeps of five
       mismatch samples at tt (bench trimstep), while the model's DAC keeps
       the model bench's linear steps. The record also states its yield
       with the model's steps half and twice the tables' (1,000, 171 and
       45 of 1,000 on commit 1b77eeb).
     - make record_yield (doc/records/trim_yield.txt)
   * - 33
     - The one-period fit left out 2 fLO and 4 fLO. On synthetic waves a
       -22 dBc 2 fLO tone moved a 52 dBc image reading between 50.2 and
       54.3 dBc with the window start.
     - serious
     - The fit holds DC, the baseband tones and n fLO + k fbb for n = 1 to
       8 and k = -4 to 4.
     - unit tests of roamix/measure.py with a synthetic 2 fLO and 4 fLO
       tone, which read 52.00 dBc at every start
   * - 34
     - No read start holds every reading to 0.5 dB. A 71.5 dBc reading would
       need a settling error under -96 dBc, and long runs show -55 to
       -66 dBc.
     - serious
     - Read starts bounded by each row's limit, and readings above their
       floor written as above it. The CPU budget is 120 typical ssb runs.
     - make floor and the CPU table (design notes, sections 7 and 8)
   * - 35
     - At tt 0.075 V a pin gives -10.17 dBm, so the -10 dBm drive lies 2 %
       from a fit drive. Codes 24 and 8 move the conversion gain by about
       0.33 dB, so a model with its gain step reversed would read 0.66 dB
       off and pass.
     - serious
     - As row 31. Gain code 31 moves the conversion gain by about 0.5 dB
       from mid scale, so a reversed gain step reads over 1 dB off at every
       corner.
     - model_gain at every corner (bench model)
   * - 36
     - The carrier was neither stated nor nulled. The fifteen trim runs of
       CI put it 14.4 to 45.3 dB under the wanted tone, with 2 fLO at 19.4
       to 40.0 dB and 4 fLO at 22.0 to 57.7 dB, while the datasheet's
       spectrum came from a run without mismatch (49.4 dB).
     - serious
     - Baseband pairs at eight unit instances a side and trim pairs at four,
       degeneration split about one tail, and the carrier nulled by baseband
       DC offsets solved in the confirming run (design notes 1.56, datasheet
       section 5.4).
     - carrier_nulled_ends at every corner and sample (bench trim); the
       tone table of every trim run and doc/spurs.rst (make spurs)
   * - 37
     - 12 of 15 trim runs read -0.15 to -0.35 dB of Q gain at mid codes.
     - moderate
     - Read without mismatch: -0.004 to -0.026 dB at the three corners, so
       there is no systematic part to centre. Sample n draws with seed n at
       every corner, so the fifteen runs were five draws, and the spread
       came from the single-instance baseband pairs.
     - make mid_gain; untrimmed_gain_db of the trim bench over the samples
   * - 38
     - The stated baseband common mode of 1.25 to 1.35 V was never run, and
       the level table gave 0.345 V of baseband pair Vbc at 1.35 V, slow,
       -20 C, full scale.
     - moderate
     - Run at 1.25, 1.30, 1.33 and 1.35 V with 20 mV of offset inside the
       full scale at slow_cold and fast_hot. The range is now 1.25 to
       1.33 V (0.2998 V at 1.33 V).
     - make cm_range (design notes, section 3)
   * - 39
     - The baseband pairs' and the quads' Vbc rules competed for the same
       0.2 V at the top of the common-mode range with a nulling offset.
     - serious
     - One 0.3 V rule for every switching HBT at both temperature ends, the
       offsets inside the 0.25 V full scale, and the range stated as what
       keeps it. The quads stay at 0.20 V or less over the range. The
       output pair reads 0.39 V at fast process and full scale at every
       common mode, which stays open.
     - make cm_range; output_pair_vbc in signoff/pending
   * - 40
     - Offsets solved at mid codes do not null the carrier at the chosen
       codes, because the trim pairs' DC moves with every code and the
       untrimmed wanted tone lies phi/2 off the I axis.
     - serious
     - The procedure solves the offsets from the confirming run, with the
       image in the solve, and the four end runs apply them.
     - tests/test_trim.py (test_null_offsets_from_known_offsets,
       test_offsets_solved_at_mid_codes_miss_the_chosen_codes,
       test_null_offsets_check_catches); carrier_nulled_ends
   * - 41
     - The CPU budget of 120 typical ssb runs cannot hold fifteen trim
       commands of six whole-macro runs at the floor's read starts.
     - moderate
     - The budget stays in signoff/pending as a listed miss with its best
       figure. The trim bench runs at reltol 1e-3, which the floor rerun
       covers.
     - the per-bench cost table of the CI run (design notes, section 8)
   * - 42
     - The latch data pairs had two Vbc rules, +0.35 V and +0.3 V.
     - low
     - +0.35 V at 85 C for the data pairs alone, whose peak is the clock
       edge ripple of a held state, and +0.3 V for every other switching
       HBT. The data pairs read 0.246 V and the hold pairs 0.270 V.
     - make cm_range (design notes, section 3)
   * - 43
     - The plan solved the nulling offsets in the untrimmed run in one
       section and in the confirming run in another.
     - moderate
     - As row 40.
     - as row 40
   * - 44
     - The read starts rested on floor runs of an uncommitted tree with two
       of the four ends.
     - moderate
     - make floor rerun on commit f346a85 with all four ends and the carrier
       null, at tt samples 1 to 5 and slow_cold and fast_hot samples 1 to
       3. The carrier row takes its own floor from the same end runs.
     - doc/floors.csv, which names the commit of its runs
   * - 45
     - Every change had to hold a CPU ratio that cannot be met, while what
       stops a landing is CI's own time on its machine.
     - serious
     - The final fresh-clone .ci/run finishes within 80 minutes, with the
       machine's cores and typical ssb run beside the figure, and a change
       that makes every whole-macro run dearer states one timed typical
       ssb run before and after.
     - the README's run-time section
   * - 46
     - Both configurations ran the same 30 quadrature runs and gave 30 equal
       values.
     - moderate
     - Quadrature is judged in the core configuration alone, and make
       quadseeds and the figures read it there.
     - quadrature_error of signoff/core.toml and fault q_route_long
   * - 47
     - The settling after the operating point was placed in the HBTs'
       self-heating in general, while it was the baseband pairs'
       temperature, which follows the baseband.
     - moderate
     - Baseband pairs at eight units a side and a quarter of the ft-table
       density. The error from 6 ns fell from -65.4 to -72.1 dBc (trimmed
       runs), so the trimmed read start moved to 5.5 ns, where the stretch
       row is resolved too.
     - make floor (design notes, section 7) and make burst
       (doc/records/burst.txt)
   * - 48
     - PD was driven by an ideal source with no source resistance.
     - low
     - The wake-up bench and the burst study drive PD through 50 ohm with
       a 100 ps edge. No bench switches the trim code pins.
     - wakeup and hbt_vce at every corner (bench wakeup)
   * - 49
     - The datasheet gave the worst of five sign-off draws as bounds, and a
       model section from an earlier circuit.
     - moderate
     - The texts name the five draws; model defaults and table from today's
       circuit.
     - datasheet sections 4 and 7
