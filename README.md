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

The figures below come from `.ci/run` in a fresh clone of commit 3442f8f on
2026-12-20 (8 cores), which ran `signoff run` on signoff/core.toml and on
signoff/roamix.toml, both SIGNOFF PASS (a second run on commit 3a06a54, which
changed documents, pending and one time-out, gave the same figures), and are copied from the spec tables
that run left in build/signoff/*/spec. Each is the worst value over the
row's corners, `at` points and mismatch samples. The LO core (divider and LO
buffers) was simulated from its extracted layout in every row; the bias,
mixers, trim DACs and output stage from their schematics, with junction
areas and estimated wire loads. signoff prints "on the schematic" for a row
whenever any block of it is a schematic. model_gain compares the Verilog-A
model with a whole-macro run at the same corner. The last row is the
quadrature row of the core configuration alone. The datasheet
(doc/datasheet.rst) gives every row with its typical figure.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| function_typical | at least 30 dBc | 54.48 dBc | tt | met on the schematic |
| function_corners | at least 30 dBc | 52.39 dBc | fast_hot | met on the schematic |
| divide_by_two | at least 1.999, at most 2.001 | 1.9998 | slow_cold fin=9500000000.0 | met on the schematic |
| quadrature_error | at most 4 deg | 0.466 deg | fast_hot fin=10500000000.0 sample 4 | met on the schematic |
| suppression_trimmed | at least 40 dBc | 49.31 dBc | tt sample 5 | met on the schematic |
| suppression_trimmed_stretch | at least 45 dBc | 49.31 dBc | tt sample 5 | met on the schematic (stretch) |
| suppression_ends | at least 35 dBc | 43.28 dBc | slow_cold sample 1 | met on the schematic |
| trim_phase_span | at least 5 deg | 6.277 deg | slow_cold | met on the schematic |
| trim_gain_span | at least 1 dB | 1.0879 dB | slow_cold | met on the schematic |
| compression | at most 1 dB | 0.605 dB | slow_cold | met on the schematic |
| wakeup | at most 50 ns | 19.396 ns | slow_cold temp=-20 | met on the schematic |
| supply_current | at most 36 mA | 31.925 mA | tt | met on the schematic |
| powerdown_current | at most 5 uA | 0.34632 uA | fast_hot | met on the schematic |
| hbt_vce | at most 1.5 V | 1.292 V | fast_hot temp=-20 | met on the schematic |
| floating_base | at most 10 Mohm | 0.10943 Mohm | slow_cold | met on the schematic |
| bias_startup | at least 0.95, at most 1.05 | 1 | tt | met on the schematic |
| bias_stability | at least 45 deg | 96.602 deg | slow_cold | met |
| model_gain | at most 1 dB | 0.005 dB | tt | met on the schematic |
| quadrature_error (core) | at most 4 deg | 0.466 deg | fast_hot fin=10500000000.0 sample 4 | met |

At typical the untrimmed suppression at mid codes was 37.1 to 41.2 dBc over
the five mismatch samples and 49.31 to 71.51 dBc after trim. The wanted tone
was 138.5 mV peak into 100 ohm (about -10.2 dBm) at 0.15 V peak baseband.
DRC found no violation in the drawn core, LVS matched 127 devices and 11
ports, and the core measures 63,297 um2 (doc/roamix_core_layout.png).
Fault q_carrier_swap failed function_typical, fault q_route_long failed the
core's quadrature_error, and fault trim_msb_weight (the trim DAC's most
significant bit with the weight of bit 3) failed trim_gain_span at every
corner, as planted. Under trim_msb_weight the phase span stays at 5.07 deg or
more, inside its limit, so that fault is caught by the gain span and not by
trim_phase_span as first planned (design note 1.43, review row 26).

The model agreed with the whole macro within 0.005 dB at every corner
(conversion gain -0.694, -2.505 and +0.532 dB at tt, slow_cold and
fast_hot). On the model, `make records` gave an output 1 dB compression
point of -5.70 dBm at typical (-8.89 dBm at slow_cold, -4.08 dBm at
fast_hot), and one trim step reached 40 dBc or more on all of 1,000 random
imbalances within +-4 deg and +-1 dB (least 46.2 dBc). Each record in
doc/records names the command and corner that made it and its comparison
with one whole-macro run.

## 2. Pins

The macro has the pins below. Logic inputs are static 2.5 V CMOS levels.

| Pin | Direction | Description |
|---|---|---|
| VCC, VSS | supply | 2.5 V +-5 %, ground |
| LOP, LON | input | 9.5 to 10.5 GHz, 0 dBm available from 100 ohm differential, AC-coupled, 100 ohm termination on chip |
| BBIP, BBIN, BBQP, BBQN | input | baseband, DC-coupled, common mode 1.30 V +-0.05 V, 0.15 V peak differential per channel nominal, 0.25 V full scale; 200 kohm to VSS on chip |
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
| benches/ | the sign-off benches (plain decks and Python command benches, the model bench among them), the whole-macro stimulus, the records, figure and datasheet-table scripts, the attribution script, the crossed-corner configuration and the block benches in benches/blocks/ |
| roamix/ | measurement code the benches call (spice.py, measure.py, netlist.py, model.py) and the production-trim procedure (trim.py) |
| model/ | the Verilog-A model of the macro (roamix.va) |
| signoff/ | the two sign-off configurations (roamix.toml for the macro, core.toml for the drawn core), the locked limits and the pending list |
| doc/ | the datasheet with its generated electrical table and its figures (doc/figures), the records on the model (doc/records), the npn13G2 current-density table, the design review table, the design notes and the layout picture |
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
| `make crossed` | runs each block's shortest bench at the four crossed corners of benches/crossed.toml |
| `make ft_table` | regenerates doc/ft_table.rst from ngspice runs |
| `make stationarity` | runs the typical whole-macro bench over two consecutive windows |
| `make floor` | runs the trim conditions to 20.2 ns at every corner, reads them from every window start and writes the settling floors to doc/floors.csv |
| `make floor_step` | runs the typical floor runs again at a 2 ps step and compares them with the 3 ps runs |

`.ci/run` installs requirements.txt and the Debian packages it lacks, calls
`make test`, prints its wall and CPU time and then signoff/pending.

## 5. Run time

One whole-macro run at typical (bench ssb, 10.4 ns of transient at 10.5 GHz
input, extracted core) took 44.2 s of CPU time, measured with `signoff sim
signoff/roamix.toml ssb --corner tt -j 1` on commit 03d8236 with nothing
else running. The whole of `.ci/run` on commit 3442f8f took 1,261 s (21.0
minutes) on 8 cores and 145.7 CPU minutes (8,667 s user and 76 s system,
from `/usr/bin/time` around it), on commit 3a06a54, with the same
benches, 1,308 s and 150.1 CPU minutes (8,926 s user and 77 s system), and
on commit 3779586, which only shares three bench helpers, 1,201 s and 140.4
CPU minutes (8,352 s user and 73 s system), with the same figures in all
three. The budget of 150 CPU minutes for all of CI is therefore met on two
runs and missed by 3 s on one, and the aim of 120 is not met. The runs before
them took 138.6 CPU minutes (commit 6a88391) and 159.7 (commit 03d8236)
with the same circuits and without the model bench, so the CPU time of one
run varies by up to about 15 % on this machine. Most of it is the
15 trim commands (about 5 CPU minutes each: the code-step replica at about
14 codes and six whole-macro runs of one baseband period), the six wake-up
runs (about 2.5 to 3 CPU minutes each at the 3 ps step) and the model bench
(about 2.5 CPU minutes a corner: the LO chain, three signal-path runs and
one whole-macro run). Each bench's time-out in the configurations is twice
its longest run in a whole sign-off run.
