* ============================================================================
* roamix_divider.spice : static CML divide-by-two, unit-cell clock path
* ============================================================================

* Every HBT is one npn13G2 unit (Nx=1) and one instance, because the kit
* draws mismatch once per instance and the layout draws each unit cell.
* Unit groups carry an end dummy at each side with base and collector on VCC
* and the emitter open. HBT comments cite the ft table per unit.
* MOS junctions: one 0.31 um diffusion strip per finger edge, strips shared
* between fingers and split evenly between source and drain, so for w/ng per
* finger as = ad = (ng+1)/2 * (w/ng) * 0.31u and ps = pd = (ng+1)/2 * 2 * (w/ng + 0.31u).
* Every tail and sink is m copies of the 50 uA unit device on nlo.

* The latch outputs are ports as well, so that the level above gives them
* names that the flat extracted core keeps.
.subckt roamix_divider vcc vss lop lon vcm nlo ip in qp qn a_p a_n b_p b_n

* ----------------------------------------------------------------------------
* Input termination and coupling
* ----------------------------------------------------------------------------

* 0.6 pF, 4 % loss at 9.5 GHz against 50 ohm source and termination per side
XCinp   lop     termp   cap_cmim w=20u l=20u
XCinn   lon     termn   cap_cmim w=20u l=20u

* 50 ohm a side
XRtp    termp   tcent   vss rppd w=8u l=1.29u
XRtn    termn   tcent   vss rppd w=8u l=1.29u
* 100 ohm, so the CM time constant of both capacitors is set by vcm
XRtc    tcent   vcm     vss rppd w=2u l=0.51u

* ----------------------------------------------------------------------------
* Clock followers
* ----------------------------------------------------------------------------

* The followers take the clock straight from the termination. A limiting
* buffer in front of them turned its own device mismatch into duty-cycle
* error, while the source sine at 0.45 V differential peak already crosses
* at 30 V/ns. vcm sits at VCC-0.25, so the clock CM is VCC-1.1.

* ft table, 0.2 mA per unit, eight units a side, each side drives eight
* clock pair units. Eight units halved the followers' share of the phase
* error against four at the same current.
XQfp1   vcc     termp   clkp    vss npn13G2 Nx=1
XQfn1   vcc     termn   clkn    vss npn13G2 Nx=1
XQfp2   vcc     termp   clkp    vss npn13G2 Nx=1
XQfn2   vcc     termn   clkn    vss npn13G2 Nx=1
XQfp3   vcc     termp   clkp    vss npn13G2 Nx=1
XQfn3   vcc     termn   clkn    vss npn13G2 Nx=1
XQfp4   vcc     termp   clkp    vss npn13G2 Nx=1
XQfn4   vcc     termn   clkn    vss npn13G2 Nx=1
XQfp5   vcc     termp   clkp    vss npn13G2 Nx=1
XQfn5   vcc     termn   clkn    vss npn13G2 Nx=1
XQfp6   vcc     termp   clkp    vss npn13G2 Nx=1
XQfn6   vcc     termn   clkn    vss npn13G2 Nx=1
XQfp7   vcc     termp   clkp    vss npn13G2 Nx=1
XQfn7   vcc     termn   clkn    vss npn13G2 Nx=1
XQfp8   vcc     termp   clkp    vss npn13G2 Nx=1
XQfn8   vcc     termn   clkn    vss npn13G2 Nx=1
XQfd1   vcc     vcc     fdum1   vss npn13G2 Nx=1
XQfd2   vcc     vcc     fdum2   vss npn13G2 Nx=1
* 150 ohm keeps the sink drain capacitance off the clock line
XRsfp   clkp    clksp   vss rppd w=2u l=0.91u
XRsfn   clkn    clksn   vss rppd w=2u l=0.91u
* 1.6 mA a side
XMfp    clksp   nlo     vss vss sg13_hv_nmos w=10u l=0.5u ng=2 m=32 as=2.325p ad=2.325p ps=15.93u pd=15.93u
XMfn    clksn   nlo     vss vss sg13_hv_nmos w=10u l=0.5u ng=2 m=32 as=2.325p ad=2.325p ps=15.93u pd=15.93u
* 100 kohm pull-ups hold the clock pair bases in power-down
XRfp    vcc     clkp    vss rppd w=0.5u l=194u
XRfn    vcc     clkn    vss rppd w=0.5u l=194u

* ----------------------------------------------------------------------------
* Latch A (I), transparent while clkp is high
* ----------------------------------------------------------------------------

* data input is latch B inverted, which closes the divide-by-two loop
* ft table, 1.0 mA per unit in the data and hold pairs, two units a side
XQadp1  a_n     b_n     a_d     vss npn13G2 Nx=1
XQadn1  a_p     b_p     a_d     vss npn13G2 Nx=1
XQadp2  a_n     b_n     a_d     vss npn13G2 Nx=1
XQadn2  a_p     b_p     a_d     vss npn13G2 Nx=1
XQarp1  a_n     a_p     a_r     vss npn13G2 Nx=1
XQarn1  a_p     a_n     a_r     vss npn13G2 Nx=1
XQarp2  a_n     a_p     a_r     vss npn13G2 Nx=1
XQarn2  a_p     a_n     a_r     vss npn13G2 Nx=1
XQadd1  vcc     vcc     adum1   vss npn13G2 Nx=1
XQadd2  vcc     vcc     adum2   vss npn13G2 Nx=1
* ft table, 0.5 mA per unit in the clock pair, four units a side, interleaved
XQacp1  a_d     clkp    a_e     vss npn13G2 Nx=1
XQacn1  a_r     clkn    a_e     vss npn13G2 Nx=1
XQacp2  a_d     clkp    a_e     vss npn13G2 Nx=1
XQacn2  a_r     clkn    a_e     vss npn13G2 Nx=1
XQacp3  a_d     clkp    a_e     vss npn13G2 Nx=1
XQacn3  a_r     clkn    a_e     vss npn13G2 Nx=1
XQacp4  a_d     clkp    a_e     vss npn13G2 Nx=1
XQacn4  a_r     clkn    a_e     vss npn13G2 Nx=1
XQacd1  vcc     vcc     acdum1  vss npn13G2 Nx=1
XQacd2  vcc     vcc     acdum2  vss npn13G2 Nx=1
* 115 ohm, 0.23 V swing at 27 C, so the data pair Vbc stays under 0.35 V at
* 85 C with the ripple of the clock edges
XRalp   a_top   a_p     vss rppd w=4u l=1.52u
XRaln   a_top   a_n     vss rppd w=4u l=1.52u
* 25 ohm CM drop sets the high level at VCC-0.05
XRac    vcc     a_top   vss rppd w=8u l=0.53u
* 75 ohm keeps the tail capacitance off the clock pair emitters, which dip
* at every clock crossing
XRat    a_e     a_s     vss rppd w=8u l=2.06u
* 2.0 mA
XMat    a_s     nlo     vss vss sg13_hv_nmos w=10u l=0.5u ng=2 m=40 as=2.325p ad=2.325p ps=15.93u pd=15.93u

* ----------------------------------------------------------------------------
* Latch B (Q), transparent while clkn is high
* ----------------------------------------------------------------------------

XQbdp1  b_n     a_p     b_d     vss npn13G2 Nx=1
XQbdn1  b_p     a_n     b_d     vss npn13G2 Nx=1
XQbdp2  b_n     a_p     b_d     vss npn13G2 Nx=1
XQbdn2  b_p     a_n     b_d     vss npn13G2 Nx=1
XQbrp1  b_n     b_p     b_r     vss npn13G2 Nx=1
XQbrn1  b_p     b_n     b_r     vss npn13G2 Nx=1
XQbrp2  b_n     b_p     b_r     vss npn13G2 Nx=1
XQbrn2  b_p     b_n     b_r     vss npn13G2 Nx=1
XQbdd1  vcc     vcc     bdum1   vss npn13G2 Nx=1
XQbdd2  vcc     vcc     bdum2   vss npn13G2 Nx=1
XQbcp1  b_d     clkn    b_e     vss npn13G2 Nx=1
XQbcn1  b_r     clkp    b_e     vss npn13G2 Nx=1
XQbcp2  b_d     clkn    b_e     vss npn13G2 Nx=1
XQbcn2  b_r     clkp    b_e     vss npn13G2 Nx=1
XQbcp3  b_d     clkn    b_e     vss npn13G2 Nx=1
XQbcn3  b_r     clkp    b_e     vss npn13G2 Nx=1
XQbcp4  b_d     clkn    b_e     vss npn13G2 Nx=1
XQbcn4  b_r     clkp    b_e     vss npn13G2 Nx=1
XQbcd1  vcc     vcc     bcdum1  vss npn13G2 Nx=1
XQbcd2  vcc     vcc     bcdum2  vss npn13G2 Nx=1
XRblp   b_top   b_p     vss rppd w=4u l=1.52u
XRbln   b_top   b_n     vss rppd w=4u l=1.52u
XRbc    vcc     b_top   vss rppd w=8u l=0.53u
XRbt    b_e     b_s     vss rppd w=8u l=2.06u
XMbt    b_s     nlo     vss vss sg13_hv_nmos w=10u l=0.5u ng=2 m=40 as=2.325p ad=2.325p ps=15.93u pd=15.93u

* ----------------------------------------------------------------------------
* Output followers
* ----------------------------------------------------------------------------

* ft table, 0.6 mA per unit, each drives one LO buffer coupling capacitor.
* At 0.3 mA the falling edge was slew-limited, so sink mismatch moved it.
XQoip   vcc     a_p     ip      vss npn13G2 Nx=1
XQoin   vcc     a_n     in      vss npn13G2 Nx=1
XQoqp   vcc     b_p     qp      vss npn13G2 Nx=1
XQoqn   vcc     b_n     qn      vss npn13G2 Nx=1
XQod1   vcc     vcc     odum1   vss npn13G2 Nx=1
XQod2   vcc     vcc     odum2   vss npn13G2 Nx=1
* 1 kohm keeps the sink drain capacitance off the output
XRsip   ip      sink_ip vss rppd w=1u l=3.62u
XRsin   in      sink_in vss rppd w=1u l=3.62u
XRsqp   qp      sink_qp vss rppd w=1u l=3.62u
XRsqn   qn      sink_qn vss rppd w=1u l=3.62u
XMoip   sink_ip nlo     vss vss sg13_hv_nmos w=10u l=0.5u ng=2 m=12 as=2.325p ad=2.325p ps=15.93u pd=15.93u
XMoin   sink_in nlo     vss vss sg13_hv_nmos w=10u l=0.5u ng=2 m=12 as=2.325p ad=2.325p ps=15.93u pd=15.93u
XMoqp   sink_qp nlo     vss vss sg13_hv_nmos w=10u l=0.5u ng=2 m=12 as=2.325p ad=2.325p ps=15.93u pd=15.93u
XMoqn   sink_qn nlo     vss vss sg13_hv_nmos w=10u l=0.5u ng=2 m=12 as=2.325p ad=2.325p ps=15.93u pd=15.93u
XRoip   vcc     ip      vss rppd w=0.5u l=194u
XRoin   vcc     in      vss rppd w=0.5u l=194u
XRoqp   vcc     qp      vss rppd w=0.5u l=194u
XRoqn   vcc     qn      vss rppd w=0.5u l=194u

.ends roamix_divider
