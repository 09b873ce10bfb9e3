* =============================================================================
* roamix_bias.spice : PTAT bias, start-up, power-down and bias lines
* =============================================================================
* Junction areas: one diffusion 0.31 um deep along the whole width per side,
* an upper bound for multi-finger devices.

* -----------------------------------------------------------------------------
* PTAT loop: delta-Vbe core, loop amplifier, start-up, PD on the PMOS gate line
* The loop is broken between pga (amplifier output) and pgb (PMOS gate line)
* only in the loop-gain bench; roamix_bias ties them together.
* -----------------------------------------------------------------------------
.subckt roamix_bias_loop vcc vss pd pdb pga pgb ilo isig

* delta-Vbe core, 1:8, 50 uA a branch at 27 C
XP1   na   pgb  vcc  vcc  sg13_hv_pmos w=10u l=0.5u ng=2 as=3.1p ad=3.1p ps=20.6u pd=20.6u   ; 50 uA unit source, Vsd over 1 V
XP2   nb   pgb  vcc  vcc  sg13_hv_pmos w=10u l=0.5u ng=2 as=3.1p ad=3.1p ps=20.6u pd=20.6u   ; matched to XP1
XQ1   na   na   vss  vss  npn13G2 Nx=1                                                   ; 0.8 mA/um2, far below peak fT: a DC device
XR1   nb   nc   vss  rppd w=2u l=7.2u                                                    ; VT ln8 over 50 uA with the amplifier offset
XQ2a  nc   nc   vss  vss  npn13G2 Nx=1                                                   ; eight units against one
XQ2b  nc   nc   vss  vss  npn13G2 Nx=1
XQ2c  nc   nc   vss  vss  npn13G2 Nx=1
XQ2d  nc   nc   vss  vss  npn13G2 Nx=1
XQ2e  nc   nc   vss  vss  npn13G2 Nx=1
XQ2f  nc   nc   vss  vss  npn13G2 Nx=1
XQ2g  nc   nc   vss  vss  npn13G2 Nx=1
XQ2h  nc   nc   vss  vss  npn13G2 Nx=1

* loop amplifier: PMOS pair, output on the na side for negative feedback
XP3   ntail pgb vcc  vcc  sg13_hv_pmos w=40u l=0.5u ng=4 as=12.4p ad=12.4p ps=80.6u pd=80.6u ; 200 uA tail slews the gate line after the kick
XP4   nx   na   ntail vcc sg13_hv_pmos w=40u l=1u ng=4 as=12.4p ad=12.4p ps=80.6u pd=80.6u ; wide, low overdrive: inputs sit at one Vbe
XP5   nm   nb   ntail vcc sg13_hv_pmos w=40u l=1u ng=4 as=12.4p ad=12.4p ps=80.6u pd=80.6u ; matched to XP4
XN1   nm   nm   vss  vss  sg13_hv_nmos w=4u l=2u ng=1 as=1.24p ad=1.24p ps=8.6u pd=8.6u     ; mirror load, long for gain
XN2   nx   nm   vss  vss  sg13_hv_nmos w=4u l=2u ng=1 as=1.24p ad=1.24p ps=8.6u pd=8.6u
XP13  pga  pd   nx   vcc  sg13_hv_pmos w=4u l=0.5u ng=1 as=1.24p ad=1.24p ps=8.6u pd=8.6u     ; opens the output in power-down, where the pair would feed the mirror from pga
XC1   vcc  pgb  cap_cmim w=10u l=10u                                                     ; 0.15 pF, dominant pole on the gate line

* start-up: pulls the gate line down until the core carries current
XP6   nsu  pgb  vcc  vcc  sg13_hv_pmos w=10u l=0.5u ng=2 as=3.1p ad=3.1p ps=20.6u pd=20.6u   ; 50 uA sense copy
XN3   nsu  nsu  vss  vss  sg13_hv_nmos w=10u l=0.5u ng=2 as=3.1p ad=3.1p ps=20.6u pd=20.6u
XN4   nst  nsu  vss  vss  sg13_hv_nmos w=10u l=0.5u ng=2 as=3.1p ad=3.1p ps=20.6u pd=20.6u  ; sinks 50 uA against the 10 uA pull-up
XP7   nst  pd   vcc  vcc  sg13_hv_pmos w=1u l=2u ng=1 as=0.31p ad=0.31p ps=2.6u pd=2.6u      ; 10 uA pull-up, off in power-down
XN5   nkick nst vss  vss  sg13_hv_nmos w=4u l=0.5u ng=1 as=1.24p ad=1.24p ps=8.6u pd=8.6u
XR2   pgb  nkick vss rppd w=1u l=33u                                                     ; 9 kohm limits the kick, so the gate line does not overshoot

* power-down: gate line to VCC, core bases and start-up node to VSS
XP8   pgb  pdb  vcc  vcc  sg13_hv_pmos w=4u l=0.5u ng=1 as=1.24p ad=1.24p ps=8.6u pd=8.6u
XN6   na   pd   vss  vss  sg13_hv_nmos w=1u l=0.5u ng=1 as=0.31p ad=0.31p ps=2.6u pd=2.6u   ; holds the core bases in power-down
XN7   nc   pd   vss  vss  sg13_hv_nmos w=1u l=0.5u ng=1 as=0.31p ad=0.31p ps=2.6u pd=2.6u
XN8   nst  pd   vss  vss  sg13_hv_nmos w=1u l=0.5u ng=1 as=0.31p ad=0.31p ps=2.6u pd=2.6u

* current outputs to the line generators
XP10  ilo  pgb  vcc  vcc  sg13_hv_pmos w=40u l=0.5u ng=8 as=12.4p ad=12.4p ps=80.6u pd=80.6u  ; 200 uA, four units
XP11  isig pgb  vcc  vcc  sg13_hv_pmos w=40u l=0.5u ng=8 as=12.4p ad=12.4p ps=80.6u pd=80.6u  ; 200 uA, four units
.ends roamix_bias_loop

* -----------------------------------------------------------------------------
* Bias lines: NMOS mirror references, released signal-path line, vcm, vlob
* Each line driver is broken between its follower source (nlf, nsf) and the
* reference gate (nlr, nsr) only in the loop-gain bench; roamix_bias ties them.
* -----------------------------------------------------------------------------
.subckt roamix_bias_lines vcc vss pd pdb pg ilo isig nlf nlr nsf nsr nlo nsig vcm vlob

* divider and LO buffer line: four-unit reference, a follower charges the tail gates
XN1   ilo  nlr  vss  vss  sg13_hv_nmos w=10u l=0.5u ng=2 m=4 as=3.1p ad=3.1p ps=20.6u pd=20.6u ; 200 uA reference
XN2   vcc  ilo  nlf  vss  sg13_hv_nmos w=20u l=0.5u ng=4 as=6.2p ad=6.2p ps=40.6u pd=40.6u     ; gate-charging follower
XR1   nlr  vss  vss  rppd w=0.5u l=40u                                                        ; 20 kohm keeps the follower on
XC1   ilo  vss  cap_cmim w=8u l=8u                                                            ; 0.1 pF on the follower gate, 84 deg of nlo margin at tt against 94 deg without
XR6   nlr  nlo  vss  rppd w=2u l=2u                                                           ; 300 ohm damps the follower loop against the tail gates
XN3   nlo  pd   vss  vss  sg13_hv_nmos w=2u l=0.5u ng=1 as=0.62p ad=0.62p ps=4.6u pd=4.6u      ; weaker than XN7, so the LO line stops after nsig
XN12  nlr  pd   vss  vss  sg13_hv_nmos w=2u l=0.5u ng=1 as=0.62p ad=0.62p ps=4.6u pd=4.6u
XN4   ilo  pd   vss  vss  sg13_hv_nmos w=1u l=0.5u ng=1 as=0.31p ad=0.31p ps=2.6u pd=2.6u

* signal-path line: held low until nlo has arrived, then driven by the follower
XN5   isig nsr  vss  vss  sg13_hv_nmos w=10u l=0.5u ng=2 m=4 as=3.1p ad=3.1p ps=20.6u pd=20.6u
XN6   vcc  isig nsf  vss  sg13_hv_nmos w=20u l=0.5u ng=4 as=6.2p ad=6.2p ps=40.6u pd=40.6u
XR2   nsr  vss  vss  rppd w=0.5u l=40u
XC2   isig vss  cap_cmim w=8u l=8u
XR3   nsr  nsig vss  rppd w=2u l=0.9u                                                         ; 150 ohm, 1.5 ns with the tail gates
XN7   nsig pd   vss  vss  sg13_hv_nmos w=40u l=0.5u ng=8 as=12.4p ad=12.4p ps=80.6u pd=80.6u     ; stops the signal path ahead of nlo
XN8   nsr  pd   vss  vss  sg13_hv_nmos w=8u l=0.5u ng=2 as=2.48p ad=2.48p ps=16.6u pd=16.6u
XN9   isig pd   vss  vss  sg13_hv_nmos w=1u l=0.5u ng=1 as=0.31p ad=0.31p ps=2.6u pd=2.6u

* release sense: nlo against the PTAT gate line
* XN13 is half a tail unit on nlo and XP14 sources 40 % of that from pg, so
* lok falls once the LO tails carry about 40 % of what the loop asks for,
* whatever the corner. Steady state leaves lok near 0.2 V.
XP14  lok  pg   vcc  vcc  sg13_hv_pmos w=2u l=0.5u ng=1 as=0.62p ad=0.62p ps=4.6u pd=4.6u
XN13  lok  nlo  vss  vss  sg13_hv_nmos w=5u l=0.5u ng=1 as=1.55p ad=1.55p ps=10.6u pd=10.6u
XP15  lok  pdb  vcc  vcc  sg13_hv_pmos w=1u l=0.5u ng=1 as=0.31p ad=0.31p ps=2.6u pd=2.6u     ; lok high in power-down
XP16  run  lok  vcc  vcc  sg13_hv_pmos w=2u l=0.5u ng=1 as=0.62p ad=0.62p ps=4.6u pd=4.6u
XN16  run  lok  vss  vss  sg13_hv_nmos w=1u l=0.5u ng=1 as=0.31p ad=0.31p ps=2.6u pd=2.6u
XP17  hold run  vcc  vcc  sg13_hv_pmos w=4u l=0.5u ng=1 as=1.24p ad=1.24p ps=8.6u pd=8.6u
XN17  hold run  vss  vss  sg13_hv_nmos w=2u l=0.5u ng=1 as=0.62p ad=0.62p ps=4.6u pd=4.6u
XN14  isig hold vss  vss  sg13_hv_nmos w=2u l=0.5u ng=1 as=0.62p ad=0.62p ps=4.6u pd=4.6u    ; takes the 200 uA of isig while held
XN15  nsig hold vss  vss  sg13_hv_nmos w=2u l=0.5u ng=1 as=0.62p ad=0.62p ps=4.6u pd=4.6u

* clock-input CM reference at VCC-0.25 V: PTAT drop over rppd
XR4   vcc  vcm  vss  rppd w=4u l=15.06u                                                       ; 1.0 kohm, 0.25 V at 250 uA: clock CM at VCC-1.1 through the followers
XN10  vcm  nlo  vss  vss  sg13_hv_nmos w=10u l=0.5u ng=2 m=5 as=3.1p ad=3.1p ps=20.6u pd=20.6u ; five units, 250 uA

* LO buffer bias line, VCC-0.57 V at typical
* The divider followers drop by 1 V at release and pull vlob down through the
* LO coupling capacitors, which put the LO buffers at 1.44 V Vce at -20 C.
* XC3 holds vlob near VCC through that kick.
XR5   vcc  vlob vss  rppd w=4u l=30u                                                          ; 2.0 kohm
XN11  vlob nlo  vss  vss  sg13_hv_nmos w=10u l=0.5u ng=2 m=5 as=3.1p ad=3.1p ps=20.6u pd=20.6u
XC3   vcc  vlob cap_cmim w=37u l=37u                                                          ; 2 pF, 5 ns with XR5
.ends roamix_bias_lines

* -----------------------------------------------------------------------------
* roamix_bias
* -----------------------------------------------------------------------------
.subckt roamix_bias vcc vss pd nlo nsig vcm vlob

* PD inverter
XP1   pdb  pd   vcc  vcc  sg13_hv_pmos w=2u l=0.5u ng=1 as=0.62p ad=0.62p ps=4.6u pd=4.6u
XN1   pdb  pd   vss  vss  sg13_hv_nmos w=1u l=0.5u ng=1 as=0.31p ad=0.31p ps=2.6u pd=2.6u

Xloop  vcc vss pd pdb pg pg ilo isig roamix_bias_loop
Xlines vcc vss pd pdb pg ilo isig nlr nlr nsr nsr nlo nsig vcm vlob roamix_bias_lines
.ends roamix_bias
