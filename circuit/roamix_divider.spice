* ============================================================================
* roamix_divider.spice
* Static CML divide-by-two with clock buffer
* ============================================================================

* HBT emitter sizes cite the ft table at the collector current per Nx unit.
* MOS junctions: one 0.31 um diffusion strip per finger edge, strips shared
* between fingers and split evenly between source and drain, so for w/ng per
* finger as = ad = (ng+1)/2 * (w/ng) * 0.31u and ps = pd = (ng+1)/2 * 2 * (w/ng + 0.31u).
* Every tail and sink is m copies of the 50 uA unit device on nlo.

.subckt roamix_divider vcc vss lop lon vcm nlo ip in qp qn

* ----------------------------------------------------------------------------
* Input termination and coupling
* ----------------------------------------------------------------------------

* 0.6 pF, 4 % loss at 9.5 GHz against 50 ohm source and termination per side
XCinp   lop     termp   cap_cmim w=20u l=20u
XCinn   lon     termn   cap_cmim w=20u l=20u

* Each 50 ohm half of the 100 ohm termination is split, and the buffer base
* taps its middle. Half of the 0 dBm swing still switches the pair, and the
* emitter dip at each crossing stays small enough for 1.3 V Vce at -20 C.
XRtp1   termp   cbp     vss rppd w=8u l=0.5u
XRtp2   cbp     tcent   vss rppd w=8u l=0.5u
XRtn1   termn   cbn     vss rppd w=8u l=0.5u
XRtn2   cbn     tcent   vss rppd w=8u l=0.5u
* 100 ohm, so the CM time constant of both capacitors is set by vcm
XRtc    tcent   vcm     vss rppd w=2u l=0.51u

* ----------------------------------------------------------------------------
* Clock buffer
* ----------------------------------------------------------------------------

* ft table, 0.2 mA per unit at the crossing, sized up to lower Vbe and Vce
XQkp    bufn    cbp     bufe    vss npn13G2 Nx=2
XQkn    bufp    cbn     bufe    vss npn13G2 Nx=2
* 238 ohm, 0.2 V swing
XRkp    buftop  bufp    vss rppd w=2u l=1.58u
XRkn    buftop  bufn    vss rppd w=2u l=1.58u
* The collector of the turning-on device still sits at the high level when
* its base crosses, so the 262 ohm CM drop is what holds Vce under 1.3 V.
XRkc    vcc     buftop  vss rppd w=4u l=3.8u
* 400 ohm keeps the NMOS drain capacitance off the emitter node
XRkt    bufe    bufs    vss rppd w=1u l=1.28u
* 0.8 mA
XMkt    bufs    nlo     vss vss sg13_hv_nmos w=10u l=0.5u ng=2 m=16 as=2.325p ad=2.325p ps=15.93u pd=15.93u

* ----------------------------------------------------------------------------
* Clock followers
* ----------------------------------------------------------------------------

* ft table, 0.6 mA per unit, each drives two clock pairs
XQfp    vcc     bufp    clkp    vss npn13G2 Nx=1
XQfn    vcc     bufn    clkn    vss npn13G2 Nx=1
* 400 ohm keeps the sink drain capacitance off the clock line
XRsfp   clkp    clksp   vss rppd w=1u l=1.28u
XRsfn   clkn    clksn   vss rppd w=1u l=1.28u
XMfp    clksp   nlo     vss vss sg13_hv_nmos w=10u l=0.5u ng=2 m=12 as=2.325p ad=2.325p ps=15.93u pd=15.93u
XMfn    clksn   nlo     vss vss sg13_hv_nmos w=10u l=0.5u ng=2 m=12 as=2.325p ad=2.325p ps=15.93u pd=15.93u
* 100 kohm pull-ups hold the clock pair bases in power-down
XRfp    vcc     clkp    vss rppd w=0.5u l=194u
XRfn    vcc     clkn    vss rppd w=0.5u l=194u

* clock routes to both latches
XCwcp   clkp    vss     cparasitic c=20f
XCwcn   clkn    vss     cparasitic c=20f

* ----------------------------------------------------------------------------
* Latch A (I), transparent while clkp is high
* ----------------------------------------------------------------------------

* data input is latch B inverted, which closes the divide-by-two loop
* ft table, 1 mA per unit in every switching device
XQadp   a_n     b_n     a_d     vss npn13G2 Nx=1
XQadn   a_p     b_p     a_d     vss npn13G2 Nx=1
XQarp   a_n     a_p     a_r     vss npn13G2 Nx=1
XQarn   a_p     a_n     a_r     vss npn13G2 Nx=1
XQacp   a_d     clkp    a_e     vss npn13G2 Nx=1
XQacn   a_r     clkn    a_e     vss npn13G2 Nx=1
* 255 ohm, 0.26 V swing at 27 C, so the data pair Vbc stays under 0.35 V at 85 C
XRalp   a_top   a_p     vss rppd w=2u l=1.71u
XRaln   a_top   a_n     vss rppd w=2u l=1.71u
* 50 ohm CM drop sets the high level at VCC-0.05
XRac    vcc     a_top   vss rppd w=4u l=0.5u
* 50 ohm isolates the tail capacitance from the clock pair emitters
XRat    a_e     a_s     vss rppd w=4u l=0.5u
* 1.0 mA
XMat    a_s     nlo     vss vss sg13_hv_nmos w=10u l=0.5u ng=2 m=20 as=2.325p ad=2.325p ps=15.93u pd=15.93u

* ----------------------------------------------------------------------------
* Latch B (Q), transparent while clkn is high
* ----------------------------------------------------------------------------

XQbdp   b_n     a_p     b_d     vss npn13G2 Nx=1
XQbdn   b_p     a_n     b_d     vss npn13G2 Nx=1
XQbrp   b_n     b_p     b_r     vss npn13G2 Nx=1
XQbrn   b_p     b_n     b_r     vss npn13G2 Nx=1
XQbcp   b_d     clkn    b_e     vss npn13G2 Nx=1
XQbcn   b_r     clkp    b_e     vss npn13G2 Nx=1
XRblp   b_top   b_p     vss rppd w=2u l=1.71u
XRbln   b_top   b_n     vss rppd w=2u l=1.71u
XRbc    vcc     b_top   vss rppd w=4u l=0.5u
XRbt    b_e     b_s     vss rppd w=4u l=0.5u
XMbt    b_s     nlo     vss vss sg13_hv_nmos w=10u l=0.5u ng=2 m=20 as=2.325p ad=2.325p ps=15.93u pd=15.93u

* latch outputs, cross-wired between the latches
XCwap   a_p     vss     cparasitic c=10f
XCwan   a_n     vss     cparasitic c=10f
XCwbp   b_p     vss     cparasitic c=10f
XCwbn   b_n     vss     cparasitic c=10f

* ----------------------------------------------------------------------------
* Output followers
* ----------------------------------------------------------------------------

* ft table, 0.3 mA per unit, each drives one LO buffer coupling capacitor
XQoip   vcc     a_p     ip      vss npn13G2 Nx=1
XQoin   vcc     a_n     in      vss npn13G2 Nx=1
XQoqp   vcc     b_p     qp      vss npn13G2 Nx=1
XQoqn   vcc     b_n     qn      vss npn13G2 Nx=1
* 1 kohm keeps the sink drain capacitance off the output
XRsip   ip      sink_ip vss rppd w=1u l=3.62u
XRsin   in      sink_in vss rppd w=1u l=3.62u
XRsqp   qp      sink_qp vss rppd w=1u l=3.62u
XRsqn   qn      sink_qn vss rppd w=1u l=3.62u
XMoip   sink_ip nlo     vss vss sg13_hv_nmos w=10u l=0.5u ng=2 m=6 as=2.325p ad=2.325p ps=15.93u pd=15.93u
XMoin   sink_in nlo     vss vss sg13_hv_nmos w=10u l=0.5u ng=2 m=6 as=2.325p ad=2.325p ps=15.93u pd=15.93u
XMoqp   sink_qp nlo     vss vss sg13_hv_nmos w=10u l=0.5u ng=2 m=6 as=2.325p ad=2.325p ps=15.93u pd=15.93u
XMoqn   sink_qn nlo     vss vss sg13_hv_nmos w=10u l=0.5u ng=2 m=6 as=2.325p ad=2.325p ps=15.93u pd=15.93u
XRoip   vcc     ip      vss rppd w=0.5u l=194u
XRoin   vcc     in      vss rppd w=0.5u l=194u
XRoqp   vcc     qp      vss rppd w=0.5u l=194u
XRoqn   vcc     qn      vss rppd w=0.5u l=194u

.ends roamix_divider
