roamix design review
====================

1. Findings
-----------

The plan was reviewed before design work by working concrete cases through it
at the worst corner. The table below lists every finding with its failing
case, its severity, the fix now in the design and the bench that covers it.
Rows 11 onwards came from a second reading of the plan after the first
circuits existed.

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
     - not built yet (core_layout in signoff/pending)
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
     - The vcm sink turns off in power-down and the node rises to VCC; vcm
       is a 2.4 kohm source and the input coupling is 0.6 pF through 100
       ohm, about 3 ns.
     - powerdown_current at fast_hot, wakeup at every corner and both
       temperature ends
   * - 10
     - Latch data-pair Vbc equals the latch swing, 0.36 V at 85 C, over the
       +0.3 V rule.
     - moderate
     - Latch loads of 255 ohm, swing 0.30 V at fast_hot.
     - hbt_vce at 85 C, and the level table in the design notes
   * - 11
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
