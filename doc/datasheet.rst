roamix datasheet
================

1. Description
--------------

roamix is a trimmed 5 GHz quadrature modulator macro in IHP SG13G2 for the
IF stage of a 60 GHz OFDM transmitter. It takes a differential 9.5 to 10.5
GHz LO input and two baseband channels, and drives a single-sideband output
into 100 ohm differential. Sideband suppression is trimmed in the baseband
by two 5-bit codes on pins.

The block diagram below shows the signal flow.

::

    LOP/LON --> termination --> clock followers --> latch A <--> latch B
                                                      |I           |Q
                                                 LO buffer I   LO buffer Q
                                                      |            |
    BBIP/BBIN ---------------------------------> mixer I      mixer Q <--- BBQP/BBQN
                                 phase trim (Q) ^     \       /     ^ gain trim (Q)
                                                     shared load
                                                          |
                                                     output stage --> OUTP/OUTN (100 ohm)
    PD, PH[4:0], GN[4:0] --> PTAT bias, two 5-bit trim DACs --> every block

The LO input is terminated on chip in 100 ohm and divided by two in a static
current-mode divider, two latches in a direct-coupled loop. Latch A gives
the I carrier and latch B the Q carrier, at 4.75 to 5.25 GHz. The clock
followers take the clock straight from the termination. Latch A toggles on
one clock edge and latch B on the other, so the duty cycle of the clock sets
the quadrature, and every HBT of the clock path is written and drawn as
parallel unit cells whose mismatch averages. The divider outputs reach the
two limiting LO buffers through MIM coupling capacitors onto a bias line
below VCC.

The LO buffers switch the quads of two Gilbert mixers, whose output currents
sum in one shared load. A degenerated differential pair with 50 ohm pull-ups
drives the back-terminated output. The wanted output is the lower sideband:
I = cos(wb t) and Q = sin(wb t) give a tone at fLO - fbb (5.13 GHz for a 120
MHz tone on 5.25 GHz), and the image lies at fLO + fbb.

Phase and gain are corrected in the baseband and not in the LO path. The
phase DAC adds a signed share of the Q baseband into mixer I, and the gain
DAC adds one into mixer Q. The trim pairs are undegenerated and run on PTAT
current, so each trim step is set by ratios of resistors and of the PTAT
core and stays flat over supply and temperature. A code chosen at 27 C and
2.5 V therefore serves at the supply and temperature ends (row
suppression_ends). A PTAT bias cell with power-down feeds every block
through thick-oxide NMOS mirrors. The macro draws 32.0 mA at typical
(section 4).

The LO core (divider and both LO buffers) is drawn and simulated from its
extraction. The bias cell, mixers, trim DACs and output stage exist as
schematics only.

2. Pins
-------

The macro is the subcircuit ``roamix``, whose ports are, in order, vcc vss
lop lon bbip bbin bbqp bbqn pd ph4 ph3 ph2 ph1 ph0 gn4 gn3 gn2 gn1 gn0 outp
outn. Its pins are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Pin
     - Direction
     - Description
   * - VCC, VSS
     - supply
     - 2.5 V +-5 %, ground
   * - LOP, LON
     - input
     - 9.5 to 10.5 GHz, 0 dBm available from 100 ohm differential,
       AC-coupled, 100 ohm differential termination on chip
   * - BBIP, BBIN
     - input
     - I baseband, DC-coupled, common mode 1.30 V, 200 kohm to VSS on chip
   * - BBQP, BBQN
     - input
     - Q baseband, DC-coupled, common mode 1.30 V, 200 kohm to VSS on chip
   * - PD
     - input
     - power-down, high powers the macro down
   * - PH[4:0]
     - input
     - phase trim code, offset binary, 16 is mid scale
   * - GN[4:0]
     - input
     - gain trim code, offset binary, 16 is mid scale
   * - OUTP, OUTN
     - output
     - 100 ohm differential, back-terminated, DC level about VCC - 0.3 V,
       drives a floating 100 ohm load

PD and the code pins are static 2.5 V CMOS inputs and drive on-chip
inverters. The Q baseband drives both injection transconductors, so the I
baseband carries two matched dummy transconductors and both channels see
equal loads.

3. Ratings and operating conditions
-----------------------------------

3.1 Absolute maximum ratings
^^^^^^^^^^^^^^^^^^^^^^^^^^^^

No absolute maximum rating was derived for the macro as a whole. The device
figures below are the kit's, from the SG13G2 Process Specification (Rev.
1.2), except the last two rows, which are design rules that the
specification sets as limits. The kit gives no absolute maximum for the
supply or the temperature, and no stress beyond the operating conditions of
section 3.2 was simulated.

.. list-table::
   :header-rows: 1
   :widths: 16 40 22 22

   * - Device
     - Quantity
     - Figure
     - Source
   * - npn13G2
     - BVCEO, collector to emitter, base open
     - 1.4 V min, 1.6 V target
     - kit, section 3.1
   * - npn13G2
     - BVCBO, collector to base, emitter open
     - 3.8 V min, 4.8 V target
     - kit, section 3.1
   * - npn13G2
     - BVEBO, emitter to base, collector open
     - 1.0 V min, 1.6 V target
     - kit, section 3.1
   * - npn13G2
     - collector current of one unit (emitter 0.07 x 0.9 um2)
     - 3.5 mA max
     - kit, section 3.1
   * - sg13_hv_nmos
     - VGS, at 27 C, for a gate length of at least 0.6 um
     - 3.3 V max
     - kit, section 2.4
   * - sg13_hv_nmos
     - BVDSS, W x L = 10 x 0.45 um, VGS = VBS = 0
     - 5.3 V min, 6.1 V target
     - kit, section 2.4
   * - sg13_hv_pmos
     - VGS, at 27 C, for a gate length of at least 0.5 um
     - 3.3 V max
     - kit, section 2.5
   * - sg13_hv_pmos
     - BVDSS, W x L = 10 x 0.4 um, VGS = VBS = 0
     - -6.3 V target, -5.3 V max
     - kit, section 2.5
   * - npn13G2
     - Vce while conducting (collector current over 10 uA), steady state
       and through power-down release and entry
     - 1.5 V max
     - design rule, the specification's hbt_vce limit
   * - npn13G2
     - DC path from the base to a rail in power-down
     - 10 Mohm max
     - design rule, the specification's floating_base limit

The kit states BVCEO with the base open. The highest Vce of a conducting HBT
in sign-off was 1.292 V (section 4). Most thick-oxide NMOS of the macro are
drawn at a gate length of 0.5 um. Section 2.4 of the process specification
characterises the device at 0.45 um with 3.3 V on gate and drain, the
layout rules allow 0.45 um, and the gates of the macro see at most 2.625 V.

3.2 Operating conditions
^^^^^^^^^^^^^^^^^^^^^^^^

The macro is specified over the conditions below.

==================================================  ======  ======  ======  ======
Parameter                                           Min     Typ     Max     Unit
==================================================  ======  ======  ======  ======
Supply voltage VCC                                  2.375   2.5     2.625   V
Temperature                                         -20     27      85      C
LO input frequency                                  9.5             10.5    GHz
LO input power, available from 100 ohm                      0               dBm
Baseband common mode                                1.25    1.30    1.33    V
Baseband amplitude, peak differential per channel           0.15    0.25    V
Output load, differential, floating                         100             ohm
==================================================  ======  ======  ======  ======

Sign-off covers the supply and temperature through the corners of section 4,
and the LO frequency at 9.5 and 10.5 GHz. It drives the LO at 0 dBm from 50
ohm a side and the baseband at 1.30 V common mode from 50 ohm a pin, with a
120 MHz tone only. The baseband amplitude includes the carrier-nulling
offsets of section 5.4, so a pin never rises more than 0.125 V above the
common mode. The common-mode range is the one that keeps every baseband pair
under 0.3 V base to collector at slow process and -20 C at full scale with
20 mV of offset, and it was run at its ends once, outside sign-off (design
notes, section 3). The baseband common mode must be back at 1.30 V before PD
is released (section 6).

4. Electrical characteristics
-----------------------------

Sign-off runs every row at the three corners below, unless the row names
fewer. Resistors, capacitors and HBTs take the kit's worst-case (wcs) or
best-case (bcs) corner with the process, as listed.

==========  =======  =======  ===========  ===================================
Corner      Process  VCC (V)  Temperature  Resistor, capacitor and HBT corner
==========  =======  =======  ===========  ===================================
tt          tt       2.5      27 C         typical
slow_cold   ss       2.375    -20 C        wcs
fast_hot    ff       2.625    85 C         bcs
==========  =======  =======  ===========  ===================================

The table below is generated by studies/datasheet_table.py from the values
of one whole sign-off run, the CI run of ``.ci/run`` on commit d61f15c, in
which signoff/core.toml and signoff/roamix.toml both gave SIGNOFF PASS. The
CI run on commit f33d675 gave every figure of the table to the same digits.
Each worst figure is the least favourable over the row's corners, at points
and the five sign-off mismatch samples, with the place where it occurred.
Rows of signoff/roamix.toml simulate the LO core from its extraction where
their bench contains it, and the other blocks from schematics with junction
areas and estimated wire loads. The quadrature row of signoff/core.toml is
the extracted core alone. ngspice devices make no noise in transient, and no
noise figure is given.

.. include:: electrical.rst

The quadrature, suppression and carrier figures of the table are the worst
of the five sign-off mismatch samples (seeds 1 to 5 at each corner), not
bounds for every chip. Over 20 seeds at typical and 10.5 GHz the extracted
core read 0.85 deg rms and up to 1.88 deg of quadrature error (``make
quadseeds``, design notes, section 4), against the table's 0.458 deg; the
specification's 4 deg held on every seed. The trim bench at tt on twenty
other samples, on commit f779d72 with the circuit of d61f15c (extracted
core, other blocks schematic; ``signoff sim
signoff/roamix.toml trim --corner tt`` with ``--samples 10`` for seeds 6 to
10, and with ``--samples 5`` and ``--seed`` 1, 2 and 3 for seeds 10001 to
10005, 20001 to 20005 and 30001 to 30005), trimmed three of them to 45.16,
45.38 and 45.85 dBc, under the 46.3 dBc floor, where a reading holds to
0.5 dB, and the other seventeen above that floor (up to 60.05 dBc). Their
ends and nulled carriers all read above the floors of 39.1 and 35.4 dBc
(least readings 42.88 and 40.47 dBc), and their untrimmed suppression at
mid codes read 37.08 to 55.75 dBc. The stretch of 45 dBc is met on the five
sign-off samples; on the other twenty the least reading, 45.16 dBc, lies
within the 0.5 dB that a reading holds to, so the stretch is not a bound
for every chip.

Each suppression row is read from the start that holds its settling error
24.6 dB under its limit, so a figure at the limit holds to 0.5 dB, and a
reading above the floor of that start is given as above it (design notes,
section 7). In the same run at typical, the untrimmed suppression at mid
codes read 47.03 to 55.71 dBc over the five mismatch samples, from 2 ns,
and the trimmed suppression 49.81 to 63.88 dBc, from 5.5 ns, all above the
floor of 46.3 dBc, which also resolves the stretch row of 45 dBc. At the
ends the worst image was 40.19 dBc (slow_cold sample 5), above the floor of
39.1 dBc, and the worst nulled carrier 42.38 dB under the wanted tone
(slow_cold sample 1), above the floor of 35.4 dBc. The raw carrier of the
confirming runs lay 32.30 to 37.60 dB under the wanted tone over the
fifteen samples. The wanted tone was 153.1 mV peak into 100 ohm (about
-9.3 dBm) at 0.15 V peak differential baseband, without mismatch.

5. Trim
-------

5.1 Principle
^^^^^^^^^^^^^

The modulator output is (I + c Q) cos(wt) + (1 + g) Q sin(wt + phi). For an
LO phase error phi, c = -sin(phi) cancels the image, and the gain trim then
restores the amplitude. Each DAC steers 31 unit currents between a normal
and a cross-coupled trim pair, so the net injection of code k is (2k - 31)
units and the DAC current is the same at every code. No code injects zero:
code 15 gives -1 unit and code 16 gives +1 unit, and the tables of section
5.3 take their zero from the mean of these two.

5.2 Trim procedure
^^^^^^^^^^^^^^^^^^

The procedure is roamix/trim.py, and benches/trim.py runs it in sign-off. It
needs one untrimmed run and one confirming run.

First, the macro is run once untrimmed, at mid codes (16, 16), 27 C and 2.5
V, with the 120 MHz tone. One baseband period of the output from 2 ns is
fitted by least squares with DC, the baseband tones k fbb and every tone at
n fLO + k fbb for n from 1 to 8 and k from -4 to 4, which gives the wanted
tone W and the image S as phasors.

Second, the code steps are measured on a replica of the signal path with its
own bias cell and its mixer quads held by DC levels, on the process corner
and mismatch sample of the trim, at 27 C and 2.5 V. Each code of each DAC is
one AC run at 120 MHz. The phase table is the arctangent of the real part of
the Q baseband's transfer through mixer I over the I baseband's own
transfer. The replica's own quad mismatch leaks some Q baseband to its
output, so the mean of codes 15 and 16 is taken off before the arctangent.
The gain table is the Q path at each gain code in dB against the mean of
codes 15 and 16. The phase of the I transfer gives the baseband phase
theta_b at the output, which holds the baseband-to-output delay.

Third, the imbalance is solved with numpy from the sideband's magnitude and
phase. With r = (S / W) exp(-2j theta_b), the Q path relative to the I path
is (1 + g) exp(j phi) = (1 - r) / (1 + r). The correction of the mid codes
is removed first, since the run was made with them applied.

Fourth, the codes are the nearest table entries to the phase -phi and to the
gain -20 log10((1 + g) cos(phi)). A code of 0 or 31 is reported as the end
of the range.

The replica measures only the codes that this choice needs. Codes 0, 15, 16
and 31 of each DAC come first and give the zero, the span and theta_b. The
needed code is then predicted by interpolation between them and measured
together with its two neighbours. The tables are taken to be monotone
between measured codes, so the nearest code is accepted only when both of
its neighbours have been measured, and a missing neighbour is measured in a
further round. Each DAC is therefore measured at five to seven of its 32
codes, and at further codes only when the prediction misses.

Last, one confirming run at the chosen codes, 27 C and 2.5 V, gives the
trimmed suppression, read from 5.5 ns, and the carrier null of section 5.4.
Sign-off then repeats the run at the four supply and temperature ends
(2.375 and 2.625 V, -20 and 85 C) with the same codes and offsets, read from
4.5 ns. Each read start holds the settling error of the run 24.6 dB under
its row's limit, so that the limit itself is read to 0.5 dB, and a reading
above the floor of its start (46.3 dBc trimmed, 39.1 dBc for the image and
35.4 dBc for the carrier at the ends) only shows that the figure lies above
that floor. Each
run is its own ngspice start on one netlist and seed, and the drawn emitter
areas of six HBTs are compared between runs to show that every run draws the
same mismatch. The procedure is tested in tests/test_trim.py on synthetic
signals with a known imbalance.

5.3 Code tables
^^^^^^^^^^^^^^^

The table below gives the phase and gain correction of every code of the two
DACs, against the mean of codes 15 and 16. It comes from the trimstep run at
tt of the CI run of ``.ci/run`` on commit f33d675 (typical corner, 27 C,
2.5 V, no mismatch, schematics of the bias cell, mixers, trim DACs and
output stage, which is all that the replica holds). The mean steps from
code 0 to code 31 were 0.4858 deg and 0.10085 dB per code.

======  ================  ===============
Code    Phase step (deg)  Gain step (dB)
======  ================  ===============
0       -7.530            -1.7029
1       -7.043            -1.5800
2       -6.557            -1.4597
3       -6.071            -1.3414
4       -5.586            -1.2251
5       -5.100            -1.1106
6       -4.615            -0.9979
7       -4.129            -0.8868
8       -3.644            -0.7772
9       -3.158            -0.6692
10      -2.673            -0.5626
11      -2.187            -0.4575
12      -1.701            -0.3536
13      -1.215            -0.2511
14      -0.729            -0.1497
15      -0.243            -0.0496
16      +0.243            +0.0493
17      +0.729            +0.1472
18      +1.215            +0.2440
19      +1.701            +0.3398
20      +2.187            +0.4346
21      +2.673            +0.5284
22      +3.158            +0.6214
23      +3.644            +0.7134
24      +4.129            +0.8047
25      +4.615            +0.8951
26      +5.100            +0.9847
27      +5.586            +1.0737
28      +6.071            +1.1619
29      +6.557            +1.2496
30      +7.043            +1.3367
31      +7.530            +1.4235
======  ================  ===============

Without mismatch the phase table is antisymmetric about mid scale. The gain
table runs from -1.70 to +1.42 dB, because the injection adds a linear share
of the Q path, which is smaller in dB above mid scale than below it. Half a
phase code leaves 0.24 deg, an image 53.6 dB under the wanted tone.

5.4 Carrier null
^^^^^^^^^^^^^^^^

The carrier at fLO comes from offsets in the baseband pairs, the trim pairs
and the quads. The baseband inputs are DC-coupled, so the procedure nulls
it with differential DC offsets dI and dQ on the I and Q inputs, which the
baseband DAC adds to its signal. They are solved from the confirming run,
where the codes are in and the I and Q axes are orthogonal: the carrier,
the wanted tone and the image of that run's fit and the baseband phase
theta_b give the conversion of each input, and dI and dQ cancel the
carrier. Offsets solved in the untrimmed run would not do, because the trim
pairs' DC into the quad emitters moves with every code. The offsets count
inside the 0.25 V full scale, so the procedure fails when either exceeds
the 0.1 V that the nominal 0.15 V of baseband leaves.

A null solved at 27 C and 2.5 V drifts at the supply and temperature ends,
because the offsets scale with absolute temperature. The row
carrier_nulled_ends, one of the project's own, holds the nulled carrier at
the four ends 35 dB or more under the wanted tone on each of the five
sign-off mismatch samples at every corner. The figures are in section 5.5.

5.5 Output spectrum
^^^^^^^^^^^^^^^^^^^

Every trim run fits the output for the wanted tone, the image, the carrier
and the LO harmonics with their baseband sidebands. The table below, made
by ``make spurs`` from the trim runs of one whole sign-off, gives each tone
in dB under the wanted tone, worst to best over the five mismatch samples
of each corner, for the untrimmed run at mid codes, the confirming run
before the null and the four ends after it. 2 fLO is the LO input
frequency, and 3 fLO + fbb is the third harmonic of the switching, which a
filter after the macro removes.

.. include:: spurs.rst

6. Power-down and wake-up
-------------------------

When PD is asserted, the bias loop, its start-up circuit and every mirror
line turn off at once. The signal-path line, which feeds the mixers, trim
DACs and output stage, is pulled down harder than the LO line, so the signal
path stops first (0.3 to 0.6 ns ahead in the bias block bench at typical).
The clock-input common-mode reference and the LO bias line lose their sinks
and rise to VCC, so they draw no current. Every follower output is held at
VCC by a 100 kohm pull-up, and every HBT base keeps a DC path to a rail. The
200 kohm pull-downs on the baseband pins hold the baseband bases only while
the baseband source is high-impedance.

When PD is released, the PTAT loop starts and the LO line comes up first.
The signal-path line is released on a level, when a comparator sees that the
LO line has arrived, and is then driven hard. The quad bases are therefore
at their level before a baseband pair conducts, which keeps every HBT within
the Vce rule through release. The divider can start in either state. Both
carriers then invert together, so the output sideband is the same. The
baseband common mode must be back at 1.30 V before PD is released.

The figures below come from the CI run of ``.ci/run`` on commit d61f15c,
with the LO core extracted and the other blocks from schematics. Wake-up is
timed from the PD release to the output's coming within 1 dB of its final
level, with a full-scale tone (0.25 V peak differential) on the baseband, at
-20 C and 85 C at every corner.

==========================================  =============  ================  ========
Quantity                                    Worst          Where             Limit
==========================================  =============  ================  ========
Wake-up time                                19.591 ns      slow_cold, -20 C  50 ns
Supply current in power-down                0.34691 uA     fast_hot          5 uA
Highest Vce of a conducting HBT             1.292 V        fast_hot, -20 C   1.5 V
Highest base path resistance in power-down  0.10934 Mohm   slow_cold         10 Mohm
==========================================  =============  ================  ========

A burst starts with its preamble, so the image must be low soon after
release as well. ``make burst`` trims and nulls two typical mismatch
samples, releases PD and fits the output over one baseband period from
every 0.25 ns of window start (doc/records/burst.txt, extracted core, other
blocks schematic). The image lay 40 dB or more under the wanted tone from a
window start 14.5 ns (sample 1) and 15.25 ns (sample 2) after release,
which is as soon as the output itself has woken, and the nulled carrier
settled 67.5 to 71.3 dB under the wanted tone. An image that settles near
50 dBc came within 1 dB of its final reading 24.75 ns after release.

7. Behavioural model
--------------------

model/roamix.va is a Verilog-A model of the macro for system simulation.
``make model`` compiles it with OpenVAF into build/model/roamix.osdi, which
ngspice loads with ``pre_osdi``. Its ports are those of ``roamix`` in the
same order. The model is continuous-time only: its carrier is computed from
``$abstime`` at the parameter flo, and the code and PD pins are compared
with VCC/2.

7.1 Equations
^^^^^^^^^^^^^

With I = V(BBIP, BBIN), Q = V(BBQP, BBQN) and the codes PH and GN, the
model forms

::

    c = tan(phase_step (PH - 15.5))
    k = 10^((gain_step (GN - 15.5) + gimb) / 20)
    x = I + c Q,   y = k Q,   phi = phimb
    A = gain sqrt((x + y sin phi)^2 + (y cos phi)^2)
    v = gain / (1 + (A / vsat)^(2 smooth))^(1 / (2 smooth))
        * (x cos(2 pi flo t) + y sin(2 pi flo t + phi))

so the trim injects c Q into the I path and steps the gain of the Q path,
as in section 5.1, and a Rapp curve compresses the output envelope A. v is
the differential output into a 100 ohm load (parameter rload). The output
is a current output with 50 ohm pull-ups to VCC (rterm), each side sinking
iout, as the output stage does, so a load other than 100 ohm sees the
macro's back-termination.

PD drives a bias state that follows it with a time constant of
tdelay / ln 2 at release and tentry at entry. The output then follows a
smooth step of that state at half level with the time constant tau, so it
starts tdelay after release and settles as a first-order lag. The supply
draws icc when on and ipd in power-down.

7.2 Parameters
^^^^^^^^^^^^^^

The table below lists the parameters; the defaults are the typical corner.
The signal-path and trim defaults are the parameters that the model bench
printed at tt in ``signoff sim signoff/roamix.toml model`` on commit
f779d72, whose circuit and model bench are those of commit d61f15c
(extracted core, other blocks schematic; section 7.3). icc and ipd are the
supply currents of the CI run on d61f15c (32.01 mA at typical, 0.347 uA at
fast_hot). The power-down defaults come from the wake-up runs at tt of the
CI run on commit 6a88391, an earlier circuit. A run of the model with them,
on the signal-path defaults of that time, PD released at 2.05 ns under a
full-scale tone, came within 1 dB of its final output after 15.7 ns; the
model's wake-up scales the output and does not depend on the signal-path
parameters. In the CI run on d61f15c the transistors at typical took up to
15.69 ns. With the defaults at 2.5 V the model reads +0.287 dB of conversion
gain at the comparison point of section 7.3, where the transistors read
+0.382 dB. At another corner, use the parameters that the model bench prints
there; those are the ones that meet model_gain.

================  =========  =========================================================
Parameter         Default    Meaning and source
================  =========  =========================================================
flo               5.25 GHz   carrier, half the LO input
gain              1.055      small-signal conversion gain (V/V), signal-path runs
vsat              0.382 V    Rapp output saturation, signal-path runs
smooth            1.32       Rapp smoothness, signal-path runs
gimb_db           -0.023 dB  untrimmed gain imbalance of Q against I, signal-path run
phimb_deg         -0.417     untrimmed phase imbalance (deg), signal-path run
phase_step_deg    0.4858     phase trim step per code, code-step replica
gain_step_db      0.1009     gain trim step per code, code-step replica
rterm, rload      50, 100    output pull-up and reference load (ohm), design values
iout              6 mA       output-stage tail current a side, design value
icc, ipd          32.0 mA,   supply current on and in power-down, CI run (ssb, pdcurrent)
                  0.35 uA
rin, rlo          200 k,     baseband pull-down a pin, LO termination (ohm)
                  100
tdelay, tau       12.5 ns,   wake-up delay and lag, fitted to the tt wake-up envelopes
                  1.35 ns
tentry            0.3 ns     power-down entry
================  =========  =========================================================

The model holds no LO leakage, no LO harmonics, no baseband delay, no noise
and no temperature or supply dependence beyond its parameters. Its
compression follows the signal-path runs up to 0.15 V peak per pin and is
an extrapolation beyond (design note 1.44).

7.3 Model bench and agreement
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The bench model (benches/model.py) makes its own block runs at each corner
and compares the model with the whole macro. It runs:

============  ==================================================================
Run           Content and result
============  ==================================================================
lo_chain      bias, the extracted LO core and the signal path as its load, the
              baseband at its common mode, 6 ns at 10.5 GHz. Harmonics 1 to 8 of
              each carrier and of its current over the last ten LO periods give
              the LO amplitude at the quads and a source behind 250 ohm (the LO
              buffer's collector resistor) for each quad base.
steps         the code-step replica of the trim (section 5.2): phase_step_deg,
              gain_step_db and the baseband phase at the output.
path_1 to 3   bias and signal path driven by the lo_chain sources, at 0.02, 0.075
              and 0.15 V peak per pin: gain, vsat and smooth from a Rapp curve
              through the three wanted tones, and the untrimmed imbalance from
              path_2 solved as in the trim procedure.
macro         the whole macro at 0.11 V peak per pin, phase code 0 and gain
              code 31, where no run above is fitted: the transistors'
              conversion gain.
model         the model with these parameters and the same stimulus: its
              conversion gain.
============  ==================================================================

model.gain_error_db is the absolute difference of the two conversion gains
(wanted tone over the differential drive). The comparison point lies between
the fit drives, and gain code 31 moves the conversion gain by about 0.5 dB
from mid scale, so a model with its gain step reversed read 1.03 to 1.15 dB
off and failed on an earlier circuit (design notes, section 6). The table
below gives the agreement at each corner in ``signoff sim
signoff/roamix.toml model`` on commit f779d72 (the circuit and model bench
of d61f15c): the transistor gains and the typical and worst errors are
those of the CI run on d61f15c (section 4), and its fast_hot error is
0.064 dB.

===========  ===========================  ==================  ===============
Corner       Whole macro, transistors     Model               Gain error
===========  ===========================  ==================  ===============
tt           +0.382 dB                    +0.284 dB           0.098 dB
slow_cold    -1.637 dB                    -1.861 dB           0.224 dB
fast_hot     +1.556 dB                    +1.492 dB           0.064 dB
===========  ===========================  ==================  ===============

The specification allows 1 dB at each corner. Under planted fault 2 (the
trim DAC's most significant bit with the weight of bit 2) the trimstep bench
prints a phase step of 0.3118 in place of 0.4858 deg a code at typical, and
both spans fail (design note 1.59).

8. Records on the model
-----------------------

Sweeps too long for CI run on the model as make targets and write their
results, failures included, into doc/records with the command and corner
that made them. Each takes its parameters from runs of the model bench at
its corners and is compared once with a whole-macro transistor run
(extracted core, other blocks schematic).

8.1 Output power and OP1dB
^^^^^^^^^^^^^^^^^^^^^^^^^^

``make record_power`` sweeps the drive from 0.005 to 0.4 V peak per pin at
every corner (doc/records/power_sweep.txt). The output 1 dB compression
points are given below, with the small-signal conversion gain.

==========  ============  ==================  ======================
Corner      OP1dB (dBm)   Drive at OP1dB (V)  Small-signal gain (dB)
==========  ============  ==================  ======================
tt          -5.70         0.1376              -0.463
slow_cold   -8.89         0.1162              -2.185
fast_hot    -4.08         0.1445              +0.747
==========  ============  ==================  ======================

At the typical OP1dB drive (0.1376 V per pin, codes 16) the model gave
-5.677 dBm and the whole macro -5.643 dBm, 0.035 dB apart. At -10 dBm, the
specification's compression level, the model compresses by 0.26 dB at
typical, 0.67 dB at slow_cold and 0.17 dB at fast_hot, where the
compression bench of section 4 gave 0.605 dB at slow_cold and 0.176 dB at
fast_hot on the transistors.

8.2 Trim map
^^^^^^^^^^^^

``make record_map`` runs all 32 x 32 code pairs at typical with a 0.075 V
tone (doc/records/trim_map.txt).

The best suppression, 56.63 dBc, lies at codes 16 and 16, where the
untrimmed typical imbalance (-0.021 dB, -0.332 deg) needs less than one
code of correction. Suppression stays at 40 dBc or more from phase code 14
to 19 at gain code 16, and from gain code 14 to 17 at phase code 16. At
codes 24 and 16 the model gave 31.22 dBc and the whole macro 31.30 dBc,
0.08 dB apart.

8.3 Trim yield
^^^^^^^^^^^^^^

``make record_yield`` draws 1,000 imbalances uniformly within +-4 deg (the
quadrature limit) and +-1 dB (the gain trim limit) at typical, and runs one
trim step on each: an untrimmed run, the procedure of section 5.2 and a
trimmed run (doc/records/trim_yield.txt). The model's DAC has the linear
steps of the model bench, while the procedure's code tables are full
32-code sweeps of the trim replica on five mismatch samples at typical
(``signoff sim signoff/roamix.toml trimstep --corner tt --samples 5``),
taken by the trials in turn. The tables' steps were 0.430 to 0.449 deg and
0.0829 to 0.0876 dB a code, and they lay up to 0.475 deg and 0.208 dB from
the model's steps.

All 1,000 trials reached at least 40 dBc after one trim step, the least
41.45 dBc and the median 52.74 dBc, and every trial gave codes within the
range. With the model's steps half and twice those of the tables, the same
draws gave 171 and 45 of 1,000, so the record fails where the tables and
the DAC disagree by that much. The two typical mismatch samples of one run
of the trim bench (``signoff sim signoff/roamix.toml trim --corner tt
--samples 2``) trimmed to 58.18 and 62.05 dBc on the transistors, and the
model at their untrimmed imbalances, with the tables of the same replica
samples, to 67.02 and 64.47 dBc, 8.8 and 2.4 dB better. The model holds
only the imbalance that the trim corrects, so above about 55 dBc the
transistors' other residues (the third-order injection product and the
settling of section 4) set the figure, and the yield on the model is an
upper bound there.

9. Layout and area
------------------

Only the LO core (divider and both LO buffers, subcircuit ``roamix_core``)
is drawn, by the gdstk script layout/roamix_core.py. Every HBT is the kit's
npn13G2 unit cell, placed once for each unit instance of the schematic.
Resistors, MIM capacitors and thick-oxide NMOS come from the kit's PCells.
The two latches are mirrored about the core axis, the clock reaches both
through routes of equal length with equal neighbours, and the I and Q routes
to the LO buffers are mirror images. Pairs and unit groups of the clock path
are interdigitated or common-centroid, with dummy HBTs at their ends whose
base and collector are on VCC and whose emitter is open. VCC shield tracks
separate the latch outputs that cross between the latches.

.. image:: roamix_core_layout.png
   :alt: layout of the roamix LO core
   :width: 550px

The figures below come from the CI run of ``.ci/run`` on commit d61f15c
(signoff/core.toml). The bias cell, mixers, trim DACs and output stage are
not drawn, so the area is that of the core alone.

================================  ================================
Check                             Result
================================  ================================
DRC, the kit's KLayout deck       no violation
LVS against the schematic         match, 127 devices and 11 ports
Area of the drawn core            63,297 um2
================================  ================================

10. Figures
-----------

The figures below are drawn by studies/figures.py (``make figures``) from
their own runs at typical and from the records of section 8. Each names its
run, its netlist and its commit at its foot. The records of section 8 were
made on the model of an earlier circuit and were not made again.

.. figure:: figures/spectrum.png
   :alt: output spectrum

   Output spectrum of the whole macro at typical, a 120 MHz tone on 5.25
   GHz at mid codes, from ``signoff sim signoff/roamix.toml ssb --corner tt
   --samples 2`` (extracted core, other blocks schematic): without mismatch
   (stems) and mismatch sample 1 (crosses), untrimmed and without the
   carrier null. Each mark is one tone of the joint fit of the ssb bench.

.. figure:: figures/wakeup.png
   :alt: wake-up envelope

   Output envelope after power-down release at typical, -20 C and 85 C,
   with a full-scale tone, from ``signoff sim signoff/roamix.toml wakeup
   --corner tt`` (extracted core, other blocks schematic).

.. figure:: figures/quadrature_seeds.png
   :alt: quadrature error over mismatch seeds

   LO quadrature error over 20 mismatch seeds at typical, 10.5 GHz input,
   from ``signoff sim signoff/core.toml divide --corner tt --samples 20``
   (extracted core).

.. figure:: figures/compression.png
   :alt: gain compression

   Gain against output level of the model at every corner, from the record
   of section 8.1, with the whole-macro point at the typical OP1dB drive.

.. figure:: figures/suppression_code.png
   :alt: suppression against trim code

   Sideband suppression of the model at typical against each trim code with
   the other at its best, from the record of section 8.2, with the
   whole-macro point at codes 24 and 16.
