# roamix

roamix is a trimmed 5 GHz quadrature modulator macro in IHP SG13G2 for the IF
stage of a 60 GHz OFDM transmitter. A 9.5 to 10.5 GHz input is divided by two
in a static CML divider, which gives the I and Q carriers. The clock followers
take the clock straight from the input termination, and every HBT of the clock
path is averaged over unit cells, because the duty cycle of the clock sets the
quadrature. Two limiting LO buffers drive two Gilbert mixers whose currents
sum in one shared load, and a degenerated output stage with 50 ohm pull-ups
drives 100 ohm differential. A PTAT bias cell with power-down feeds every
block. Phase and gain are trimmed in the baseband by two 5-bit
current-steering DACs that inject a signed share of the Q baseband into each
mixer. The LO core (divider and LO buffers) is drawn with a gdstk script and
simulated from its extraction. A Verilog-A model (model/roamix.va) takes its
parameters from block runs at each corner, and records too long for CI run
on it. The datasheet is doc/datasheet.rst.

```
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
```

## 1. Results

The figures below come from `.ci/run` in a fresh clone of commit d61f15c on
2026-12-21 (8 cores, empty HOME), which ran `signoff run` on
signoff/core.toml and on signoff/roamix.toml, both SIGNOFF PASS, and are
copied from the spec tables that run left in build/signoff/*/spec. An
earlier CI run on commit f33d675 gave every row the same figure. Each is the
worst value over the row's corners, `at` points and the five sign-off
mismatch samples (seeds 1 to 5), so the quadrature, suppression and carrier
figures are the worst of five draws, not bounds for every chip (see below
the table). The LO core (divider and LO buffers) was simulated from its
extracted layout in every row, and the bias, mixers, trim DACs and output
stage from their schematics with junction areas and estimated wire loads.
signoff prints "on the schematic" for a row whenever any block of it is a
schematic. model_gain compares the Verilog-A model with a whole-macro run at
the same corner. The quadrature row belongs to the core configuration alone,
and carrier_nulled_ends is a row of the project's own in
signoff/roamix.toml.

A suppression figure is read from one baseband period of a run that starts
from an operating point, and the macro is still settling then. Each
suppression and carrier row reads from the start that keeps its settling
error 24.6 dB under its limit (design notes, section 7), so a figure at the
limit holds to 0.5 dB. A reading above the floor of its start only shows
that the figure lies above that floor, and the table gives it that way, with
the reading in parentheses.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| function_typical | at least 30 dBc | above 35.3 dBc (52.07) | tt | met on the schematic |
| function_corners | at least 30 dBc | above 32.5 dBc (50.6) | fast_hot | met on the schematic |
| divide_by_two | at least 1.999, at most 2.001 | 1.9998 | slow_cold fin=9500000000.0 | met on the schematic |
| quadrature_error (core) | at most 4 deg | 0.458 deg | fast_hot fin=10500000000.0 sample 4 | met |
| suppression_trimmed | at least 40 dBc | above 46.3 dBc (49.81) | tt sample 1 | met on the schematic |
| suppression_trimmed_stretch | at least 45 dBc | above 46.3 dBc (49.81) | tt sample 1 | met on the five sign-off samples (stretch) |
| suppression_ends | at least 35 dBc | above 39.1 dBc (40.19) | slow_cold sample 5 | met on the schematic |
| carrier_nulled_ends | at least 35 dBc | above 35.4 dBc (42.38) | slow_cold sample 1 | met on the schematic |
| trim_phase_span | at least 5 deg | 7.201 deg | slow_cold | met on the schematic |
| trim_gain_span | at least 1 dB | 1.3138 dB | slow_cold | met on the schematic |
| compression | at most 1 dB | 0.611 dB | slow_cold | met on the schematic |
| wakeup | at most 50 ns | 19.591 ns | slow_cold temp=-20 | met on the schematic |
| supply_current | at most 36 mA | 32.013 mA | tt | met on the schematic |
| powerdown_current | at most 5 uA | 0.34691 uA | fast_hot | met on the schematic |
| hbt_vce | at most 1.5 V | 1.292 V | fast_hot temp=-20 | met on the schematic |
| floating_base | at most 10 Mohm | 0.10934 Mohm | slow_cold | met on the schematic |
| bias_startup | at least 0.95, at most 1.05 | 1 | tt | met on the schematic |
| bias_stability | at least 45 deg | 96.602 deg | slow_cold | met |
| line_stability | at least 45 deg | 70.903 deg | fast_hot | met on the schematic |
| model_gain | at most 1 dB | 0.224 dB | slow_cold | met on the schematic |

The stretch row is read from the same 5.5 ns start as the 40 dBc row, whose
floor of 46.3 dBc resolves it. Other draws can read worse than the sign-off
five. Over 20 seeds at typical and 10.5 GHz the extracted core read 0.85 deg
rms and up to 1.88 deg of quadrature error (`make quadseeds`, design notes,
section 4), inside the 4 deg. The trim bench at tt on twenty other samples
(seeds 6 to 10, 10001 to 10005, 20001 to 20005 and 30001 to 30005, commit
f779d72, extracted core and other blocks schematic) trimmed three of them to
45.16, 45.38 and 45.85 dBc, which hold to 0.5 dB, so the stretch is not a
bound for every chip, and the rest above the 46.3 dBc floor; their ends and
nulled carriers read above their floors (datasheet, section 4). At typical
the untrimmed suppression at mid codes read 47.03 to 55.71 dBc over the five
sign-off samples, the untrimmed Q gain -0.081 to -0.030 dB, and the wanted
tone was 153.1 mV peak into 100 ohm (about -9.3 dBm) at 0.15 V peak
differential baseband. Over the fifteen trim runs the carrier of the
confirming run lay 32.30 to 37.60 dB under the wanted tone before the null,
the null took at most 3.48 mV of offset on a channel, and doc/spurs.rst
gives every tone of the trim runs before and after the null. The line-driver
loops read 70.9 to 73.3 deg (nsig). DRC found no violation in the drawn
core, LVS matched 127 devices and 11 ports, and the core measures 63,297 um2
(doc/roamix_core_layout.png). Fault q_carrier_swap failed function_typical,
fault q_route_long failed the core's quadrature_error, and fault
trim_msb_weight (the trim DAC's top bit with the weight of bit 2) failed
trim_gain_span, as planted. In the run on commit f33d675 the last fault
still gave the top bit the weight of bit 3, under which both trim spans
stayed inside the specification with the larger steps of the averaged signal
path, and the replica's operating point failed at one code at fast_hot, so
that fault ended in an error (design notes 1.59 and 1.60).

The model agreed with the whole macro within 0.224 dB at every corner, at
0.11 V peak a pin with phase code 0 and gain code 31, a point that no
parameter is fitted at (conversion gain +0.382, -1.637 and +1.556 dB at tt,
slow_cold and fast_hot). The model's defaults are the parameters that its
bench prints at typical on this circuit (datasheet, section 7.2). The
records on the model in doc/records were made on an earlier circuit and
were not made again.

The baseband common mode is stated as 1.25 to 1.33 V, the range that
`make cm_range` showed to keep every baseband pair under 0.3 V base to
collector at full scale with 20 mV of nulling offset. The output pair reads
0.372 to 0.390 V base to collector at fast process and full scale at every
common mode, over the level rule of 0.3 V, and stays open in
signoff/pending. `make burst` shows the image 40 dB or more under the
wanted tone from 14.5 to 15.25 ns after PD release on two typical samples
(doc/records/burst.txt).

## 2. Pins

The macro has the pins below. Logic inputs are static 2.5 V CMOS levels.

| Pin | Direction | Description |
|---|---|---|
| VCC, VSS | supply | 2.5 V +-5 %, ground |
| LOP, LON | input | 9.5 to 10.5 GHz, 0 dBm available from 100 ohm differential, AC-coupled, 100 ohm termination on chip |
| BBIP, BBIN, BBQP, BBQN | input | baseband, DC-coupled, common mode 1.25 to 1.33 V (1.30 V typical), 0.15 V peak differential per channel nominal, 0.25 V full scale including the carrier-nulling offsets; 200 kohm to VSS on chip |
| PD | input | high powers the macro down |
| PH[4:0] | input | phase trim, offset binary, 16 is mid scale |
| GN[4:0] | input | gain trim, offset binary, 16 is mid scale |
| OUTP, OUTN | output | 100 ohm differential back-terminated, DC level about VCC-0.3 V |

The baseband common mode must be back at 1.30 V before PD is released. The
on-chip pull-downs only hold the baseband bases while the baseband source is
high-impedance in power-down.

The wanted output is the lower sideband: I = cos(wb t) and Q = sin(wb t) give
a tone at fLO - fbb.

## 3. Layout of the repository

| Folder | Content |
|---|---|
| circuit/ | one block a file, hand-written SPICE: bias, divider, LO buffer, core, mixer, trim DAC, output stage, top level |
| layout/ | the gdstk script that draws the LO core (roamix_core.py) with its drawing helpers, the merge of the extracted MOS fingers (reduce.py) and the layout picture script (png.py) |
| benches/ | the benches that sign-off runs (plain decks with their post scripts, and Python command benches, the model bench among them), their shared code (common.py, steps.py), the whole-macro stimulus with the divider start state, and the block benches in benches/blocks/ |
| studies/ | the studies and document generators run outside CI: the records, figure and datasheet-table scripts, the attribution script, the crossed-corner configuration, the settling floor study (floor.toml, floor.py, floor_table.py), the burst study after PD release (burst.toml, burst.py), the npn13G2 current-density table, the stationarity run and the CPU table of a sign-off run (cost_table.py) |
| roamix/ | measurement code the benches call (spice.py, measure.py, netlist.py, model.py) and the production-trim procedure (trim.py) |
| model/ | the Verilog-A model of the macro (roamix.va) |
| signoff/ | the two sign-off configurations (roamix.toml for the macro, core.toml for the drawn core), the locked limits and the pending list |
| doc/ | the datasheet with its generated electrical table and its figures (doc/figures), the settling floors (doc/floors.csv, generated by make floor), the records on the model (doc/records), the npn13G2 current-density table, the design review table, the design notes and the layout picture |
| tests/ | unit tests, their inputs (tests/cases) and the planted faults (tests/faults) |

## 4. Set-up and commands

The project needs the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk),
ngspice 45 with its OSDI models, OpenVAF for the Verilog-A model, KLayout with its Python module in
`$PYTHON_EXE` (default /opt/eda/bin/python3) for the kit's PCells, Python
3.11 or later, and the machine's sign-off command `signoff`. The Python
packages (numpy, gdstk, pytest and matplotlib) are listed once, in
requirements.txt. The first step of every make target that runs Python
installs those that the interpreter named by `PYTHON` (default python3)
lacks, with pip, and stops with the missing names and the install command
where pip cannot install them. signoff starts the Python benches with the
`python3` on PATH, so a virtual environment given as `PYTHON` must also be
activated.
`signoff` is the project's sign-off: only a last line of SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the pending
list, signoff/pending, which CI prints.

| Command | What it does |
|---|---|
| `make` | installs the missing Python packages, checks the kit and tools, runs every block bench once at typical and the typical whole-macro bench |
| `make test` | runs the unit tests, draws and extracts the core, compiles the model, then `signoff run` on signoff/core.toml and signoff/roamix.toml |
| `make model` | compiles model/roamix.va with OpenVAF into build/model/roamix.osdi |
| `make records` | runs the model bench at every corner, then the three records on the model (`make record_power`, `record_map`, `record_yield`) into doc/records, each with its transistor check |
| `make figures` | runs the ssb, wake-up and 20-seed divide benches at typical and draws doc/figures/*.png from them and from the records |
| `make layout` | draws the core into build/layout/roamix_core.gds |
| `make extract` | extracts the core with `signoff extract` and merges its MOS fingers into build/extracted/roamix_core_reduced.spice, the netlist both configurations simulate |
| `make layout_png` | redraws doc/roamix_core_layout.png |
| `make quadseeds` | quadrature error of the extracted core over 20 mismatch seeds at typical, 10.5 GHz, one line a seed |
| `make attribution` | splits the quadrature error of typical seed 3 (schematic) by HBT group |
| `make crossed` | runs each block's shortest bench at the four crossed corners of studies/crossed.toml |
| `make ft_table` | regenerates doc/ft_table.rst from ngspice runs |
| `make stationarity` | runs the typical whole-macro bench over two consecutive windows |
| `make floor` | runs the trim conditions (untrimmed, trimmed and the four ends with the carrier null) to 20.2 ns at every corner, reads them from every window start and writes the settling floors to doc/floors.csv |
| `make floor_step` | runs the typical floor runs again at a 2 ps step and compares them with the 3 ps runs |
| `make cm_range` | runs the compression search and the HBT levels at baseband common modes of 1.25, 1.30, 1.33 and 1.35 V with 20 mV of nulling offset, at slow_cold and fast_hot |
| `make mid_gain` | reads the untrimmed Q against I gain at mid codes without mismatch at every corner |
| `make spurs` | writes doc/spurs.rst from the trim runs of a whole sign-off in build/signoff/roamix |
| `make burst` | trims and nulls two typical mismatch samples, releases PD and records the image and carrier over the next 60 ns in doc/records/burst.txt |

`.ci/run` installs requirements.txt and the Debian packages it lacks, calls
`make test`, prints its wall and CPU time and then signoff/pending.

## 5. Run time

CI's own time on the machine that runs it is what each change is held to:
80 minutes for a fresh-clone `.ci/run`. The CI run on commit d61f15c, in a
fresh clone with an empty HOME, alone on an 8-core machine, took 26 minutes
42 s of wall time (`make test` 1,598 s of it) and 10,856 s of CPU (10,784 s
user and 72 s system, from `/usr/bin/time` around `.ci/run`). One typical
ssb run (`signoff sim signoff/roamix.toml ssb --corner tt -j 1`, user time)
took 65.2 s on the same idle machine, so the CI run cost 166 typical ssb
runs. The budget of 120 typical runs is not met and stays in
signoff/pending. The fifteen trim commands cost 99 of them, and the design
notes, section 8, give the cost of every bench and the attempts made. The
earlier CI run on commit f33d675 took 43 minutes, with two studies running
beside it. The CI run on commit 779827d (model defaults and documents only),
the same way on the same 8-core machine, took 19 minutes 8 s of wall time
and 7,804 s of CPU (7,760 s user, 44 s system), and a typical ssb run right
after it took 39.75 s, a ratio of 196: on that day the single run sped up
more than the eight runs in parallel.

The averaged signal path makes every whole-macro run dearer: the typical
ssb run took 56.2 s on commit a5837d8 and 65.2 s on commit d61f15c on the
idle machine. A machine of this kind may have only 2 cores. There the same
CPU would take about 90 minutes at the speed of the runs of d61f15c (about
65 minutes at those of 779827d), over the 80 minutes each change is held to
but inside the 120 minutes that CI allows, and the levers named for that
case, a looser tolerance in the trim bench and earlier read starts from the
faster settling, are already taken. Every bench's time-out in
signoff/roamix.toml and signoff/core.toml is at least five times its longest
run in the CI run on commit f33d675, whose runs were the longer of the two,
with that figure beside it (for example trim 120 minutes against 898 s,
wake-up 60 minutes against 331 s, ssb 25 minutes against 172 s).
