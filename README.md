# roamix

roamix is a trimmed 5 GHz quadrature modulator macro in IHP SG13G2 for the IF
stage of a 60 GHz OFDM transmitter. A 9.5 to 10.5 GHz input is divided by two
in a static CML divider, which gives the I and Q carriers. Two limiting LO
buffers drive two Gilbert mixers whose currents sum in one shared load, and a
degenerated output stage with 50 ohm pull-ups drives 100 ohm differential. A
PTAT bias cell with power-down feeds every block. Phase and gain are trimmed
in the baseband by two 5-bit current-steering DACs that inject a signed share
of the Q baseband into each mixer.

```
 LOP/LON --> clock buffer --> latch A <--> latch B (divide by two)
                                 |I           |Q      (followers, MIM coupling)
                              LO buffer I   LO buffer Q
                                 |            |
 BBIP/BBIN ----------------> mixer I      mixer Q <--------- BBQP/BBQN
                    phase trim ^   \        / ^ gain trim       |
                 (Q into mixer I)   shared load   (Q into mixer Q)
                                        |
                                   output stage --> OUTP/OUTN (100 ohm)
 PD, PH[4:0], GN[4:0] --> PTAT bias, two 5-bit trim DACs --> every block
```

## 1. Results

The table gives each figure of the specification as the named run measured
it. Every figure here comes from the schematic (transistors with junction
areas and estimated wire loads); nothing has been drawn or extracted yet, and
the Verilog-A model does not exist yet.

RESULTS_TABLE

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
| benches/ | the sign-off benches (plain decks and Python command benches), the whole-macro stimulus, the block benches in benches/blocks/ |
| roamix/ | measurement code the benches call (spice.py, measure.py, netlist.py) and the production-trim procedure (trim.py) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the npn13G2 current-density table, the design review table and the design notes |
| tests/ | unit tests, their inputs (tests/cases) and the planted faults (tests/faults) |

## 4. Set-up and commands

The project needs the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk),
ngspice 45 with its OSDI models, Python 3 with numpy and pytest, and the
machine's sign-off command `signoff`. `signoff` is the project's sign-off: only
a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is on the pending list, signoff/pending, which CI prints.

| Command | What it does |
|---|---|
| `make` | checks the kit and tools, runs every block bench once at typical and the typical whole-macro bench |
| `make test` | runs the unit tests and `signoff run signoff/roamix.toml` |
| `make ft_table` | regenerates doc/ft_table.rst from ngspice runs |
| `make stationarity` | runs the typical whole-macro bench over two consecutive windows |

`.ci/run` installs what it uses, calls `make test` and prints signoff/pending.

## 5. Run time

RUN_TIME
