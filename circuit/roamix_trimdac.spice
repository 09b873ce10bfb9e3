* ============================================================================
* roamix_trimdac.spice   5-bit current-steering trim DAC
* ============================================================================
*
* MOS junctions: as = ad = 0.31u * w / ng, ps = pd = 2 * (w / ng + 0.31u)

* unit_w sets the unit current against the 50 uA bias unit (w=10u ng=2).
* At tt and 27 C the 31 units carry 0.57 mA at 4.05u (phase trim) and 0.80 mA
* at 6.3u (gain trim). A 6.3u unit carries 1.4 times a 4.05u unit, not the
* width ratio of 1.56, so a new unit_w is checked at the operating point.
.subckt roamix_trimdac vcc vss nsig b4 b3 b2 b1 b0 outa outb unit_w=4.05u

* ----------------------------------------------------------------------------
* Bit 4, 16 units
* ----------------------------------------------------------------------------

* pin inverters
XMI4N  bn4  b4   vss  vss  sg13_hv_nmos  w=1u l=0.5u ng=1 as=0.31p ad=0.31p ps=2.62u pd=2.62u   $ static pin, minimum size
XMI4P  bn4  b4   vcc  vcc  sg13_hv_pmos  w=2u l=0.5u ng=1 as=0.62p ad=0.62p ps=4.62u pd=4.62u   $ twice the NMOS width for a mid-rail threshold
XMB4N  bp4  bn4  vss  vss  sg13_hv_nmos  w=1u l=0.5u ng=1 as=0.31p ad=0.31p ps=2.62u pd=2.62u   $ static pin, minimum size
XMB4P  bp4  bn4  vcc  vcc  sg13_hv_pmos  w=2u l=0.5u ng=1 as=0.62p ad=0.62p ps=4.62u pd=4.62u   $ twice the NMOS width for a mid-rail threshold

* gate switches
* Switching the unit gates instead of the drains leaves no switch in series
* with the outputs, which sit only 0.36 V above vss at -20 C.
XMSA4  nsig  bp4  ga4  vss  sg13_hv_nmos  w=1u l=0.5u ng=1 as=0.31p ad=0.31p ps=2.62u pd=2.62u   $ carries no DC current
XMDA4  ga4  bn4  vss   vss  sg13_hv_nmos  w=1u l=0.5u ng=1 as=0.31p ad=0.31p ps=2.62u pd=2.62u   $ carries no DC current
XMSB4  nsig  bn4  gb4  vss  sg13_hv_nmos  w=1u l=0.5u ng=1 as=0.31p ad=0.31p ps=2.62u pd=2.62u   $ carries no DC current
XMDB4  gb4  bp4  vss   vss  sg13_hv_nmos  w=1u l=0.5u ng=1 as=0.31p ad=0.31p ps=2.62u pd=2.62u   $ carries no DC current

* unit currents
XMUA4  outa  ga4  vss  vss  sg13_hv_nmos  w={unit_w} l=0.5u ng=1 as={unit_w*0.31u} ad={unit_w*0.31u} ps={2*unit_w+0.62u} pd={2*unit_w+0.62u} m=16   $ 16 units
XMUB4  outb  gb4  vss  vss  sg13_hv_nmos  w={unit_w} l=0.5u ng=1 as={unit_w*0.31u} ad={unit_w*0.31u} ps={2*unit_w+0.62u} pd={2*unit_w+0.62u} m=16   $ 16 units

* ----------------------------------------------------------------------------
* Bit 3, 8 units
* ----------------------------------------------------------------------------

* pin inverters
XMI3N  bn3  b3   vss  vss  sg13_hv_nmos  w=1u l=0.5u ng=1 as=0.31p ad=0.31p ps=2.62u pd=2.62u   $ static pin, minimum size
XMI3P  bn3  b3   vcc  vcc  sg13_hv_pmos  w=2u l=0.5u ng=1 as=0.62p ad=0.62p ps=4.62u pd=4.62u   $ twice the NMOS width for a mid-rail threshold
XMB3N  bp3  bn3  vss  vss  sg13_hv_nmos  w=1u l=0.5u ng=1 as=0.31p ad=0.31p ps=2.62u pd=2.62u   $ static pin, minimum size
XMB3P  bp3  bn3  vcc  vcc  sg13_hv_pmos  w=2u l=0.5u ng=1 as=0.62p ad=0.62p ps=4.62u pd=4.62u   $ twice the NMOS width for a mid-rail threshold

* gate switches
XMSA3  nsig  bp3  ga3  vss  sg13_hv_nmos  w=1u l=0.5u ng=1 as=0.31p ad=0.31p ps=2.62u pd=2.62u   $ carries no DC current
XMDA3  ga3  bn3  vss   vss  sg13_hv_nmos  w=1u l=0.5u ng=1 as=0.31p ad=0.31p ps=2.62u pd=2.62u   $ carries no DC current
XMSB3  nsig  bn3  gb3  vss  sg13_hv_nmos  w=1u l=0.5u ng=1 as=0.31p ad=0.31p ps=2.62u pd=2.62u   $ carries no DC current
XMDB3  gb3  bp3  vss   vss  sg13_hv_nmos  w=1u l=0.5u ng=1 as=0.31p ad=0.31p ps=2.62u pd=2.62u   $ carries no DC current

* unit currents
XMUA3  outa  ga3  vss  vss  sg13_hv_nmos  w={unit_w} l=0.5u ng=1 as={unit_w*0.31u} ad={unit_w*0.31u} ps={2*unit_w+0.62u} pd={2*unit_w+0.62u} m=8   $ 8 units
XMUB3  outb  gb3  vss  vss  sg13_hv_nmos  w={unit_w} l=0.5u ng=1 as={unit_w*0.31u} ad={unit_w*0.31u} ps={2*unit_w+0.62u} pd={2*unit_w+0.62u} m=8   $ 8 units

* ----------------------------------------------------------------------------
* Bit 2, 4 units
* ----------------------------------------------------------------------------

* pin inverters
XMI2N  bn2  b2   vss  vss  sg13_hv_nmos  w=1u l=0.5u ng=1 as=0.31p ad=0.31p ps=2.62u pd=2.62u   $ static pin, minimum size
XMI2P  bn2  b2   vcc  vcc  sg13_hv_pmos  w=2u l=0.5u ng=1 as=0.62p ad=0.62p ps=4.62u pd=4.62u   $ twice the NMOS width for a mid-rail threshold
XMB2N  bp2  bn2  vss  vss  sg13_hv_nmos  w=1u l=0.5u ng=1 as=0.31p ad=0.31p ps=2.62u pd=2.62u   $ static pin, minimum size
XMB2P  bp2  bn2  vcc  vcc  sg13_hv_pmos  w=2u l=0.5u ng=1 as=0.62p ad=0.62p ps=4.62u pd=4.62u   $ twice the NMOS width for a mid-rail threshold

* gate switches
XMSA2  nsig  bp2  ga2  vss  sg13_hv_nmos  w=1u l=0.5u ng=1 as=0.31p ad=0.31p ps=2.62u pd=2.62u   $ carries no DC current
XMDA2  ga2  bn2  vss   vss  sg13_hv_nmos  w=1u l=0.5u ng=1 as=0.31p ad=0.31p ps=2.62u pd=2.62u   $ carries no DC current
XMSB2  nsig  bn2  gb2  vss  sg13_hv_nmos  w=1u l=0.5u ng=1 as=0.31p ad=0.31p ps=2.62u pd=2.62u   $ carries no DC current
XMDB2  gb2  bp2  vss   vss  sg13_hv_nmos  w=1u l=0.5u ng=1 as=0.31p ad=0.31p ps=2.62u pd=2.62u   $ carries no DC current

* unit currents
XMUA2  outa  ga2  vss  vss  sg13_hv_nmos  w={unit_w} l=0.5u ng=1 as={unit_w*0.31u} ad={unit_w*0.31u} ps={2*unit_w+0.62u} pd={2*unit_w+0.62u} m=4   $ 4 units
XMUB2  outb  gb2  vss  vss  sg13_hv_nmos  w={unit_w} l=0.5u ng=1 as={unit_w*0.31u} ad={unit_w*0.31u} ps={2*unit_w+0.62u} pd={2*unit_w+0.62u} m=4   $ 4 units

* ----------------------------------------------------------------------------
* Bit 1, 2 units
* ----------------------------------------------------------------------------

* pin inverters
XMI1N  bn1  b1   vss  vss  sg13_hv_nmos  w=1u l=0.5u ng=1 as=0.31p ad=0.31p ps=2.62u pd=2.62u   $ static pin, minimum size
XMI1P  bn1  b1   vcc  vcc  sg13_hv_pmos  w=2u l=0.5u ng=1 as=0.62p ad=0.62p ps=4.62u pd=4.62u   $ twice the NMOS width for a mid-rail threshold
XMB1N  bp1  bn1  vss  vss  sg13_hv_nmos  w=1u l=0.5u ng=1 as=0.31p ad=0.31p ps=2.62u pd=2.62u   $ static pin, minimum size
XMB1P  bp1  bn1  vcc  vcc  sg13_hv_pmos  w=2u l=0.5u ng=1 as=0.62p ad=0.62p ps=4.62u pd=4.62u   $ twice the NMOS width for a mid-rail threshold

* gate switches
XMSA1  nsig  bp1  ga1  vss  sg13_hv_nmos  w=1u l=0.5u ng=1 as=0.31p ad=0.31p ps=2.62u pd=2.62u   $ carries no DC current
XMDA1  ga1  bn1  vss   vss  sg13_hv_nmos  w=1u l=0.5u ng=1 as=0.31p ad=0.31p ps=2.62u pd=2.62u   $ carries no DC current
XMSB1  nsig  bn1  gb1  vss  sg13_hv_nmos  w=1u l=0.5u ng=1 as=0.31p ad=0.31p ps=2.62u pd=2.62u   $ carries no DC current
XMDB1  gb1  bp1  vss   vss  sg13_hv_nmos  w=1u l=0.5u ng=1 as=0.31p ad=0.31p ps=2.62u pd=2.62u   $ carries no DC current

* unit currents
XMUA1  outa  ga1  vss  vss  sg13_hv_nmos  w={unit_w} l=0.5u ng=1 as={unit_w*0.31u} ad={unit_w*0.31u} ps={2*unit_w+0.62u} pd={2*unit_w+0.62u} m=2   $ 2 units
XMUB1  outb  gb1  vss  vss  sg13_hv_nmos  w={unit_w} l=0.5u ng=1 as={unit_w*0.31u} ad={unit_w*0.31u} ps={2*unit_w+0.62u} pd={2*unit_w+0.62u} m=2   $ 2 units

* ----------------------------------------------------------------------------
* Bit 0, 1 unit
* ----------------------------------------------------------------------------

* pin inverters
XMI0N  bn0  b0   vss  vss  sg13_hv_nmos  w=1u l=0.5u ng=1 as=0.31p ad=0.31p ps=2.62u pd=2.62u   $ static pin, minimum size
XMI0P  bn0  b0   vcc  vcc  sg13_hv_pmos  w=2u l=0.5u ng=1 as=0.62p ad=0.62p ps=4.62u pd=4.62u   $ twice the NMOS width for a mid-rail threshold
XMB0N  bp0  bn0  vss  vss  sg13_hv_nmos  w=1u l=0.5u ng=1 as=0.31p ad=0.31p ps=2.62u pd=2.62u   $ static pin, minimum size
XMB0P  bp0  bn0  vcc  vcc  sg13_hv_pmos  w=2u l=0.5u ng=1 as=0.62p ad=0.62p ps=4.62u pd=4.62u   $ twice the NMOS width for a mid-rail threshold

* gate switches
XMSA0  nsig  bp0  ga0  vss  sg13_hv_nmos  w=1u l=0.5u ng=1 as=0.31p ad=0.31p ps=2.62u pd=2.62u   $ carries no DC current
XMDA0  ga0  bn0  vss   vss  sg13_hv_nmos  w=1u l=0.5u ng=1 as=0.31p ad=0.31p ps=2.62u pd=2.62u   $ carries no DC current
XMSB0  nsig  bn0  gb0  vss  sg13_hv_nmos  w=1u l=0.5u ng=1 as=0.31p ad=0.31p ps=2.62u pd=2.62u   $ carries no DC current
XMDB0  gb0  bp0  vss   vss  sg13_hv_nmos  w=1u l=0.5u ng=1 as=0.31p ad=0.31p ps=2.62u pd=2.62u   $ carries no DC current

* unit currents
XMUA0  outa  ga0  vss  vss  sg13_hv_nmos  w={unit_w} l=0.5u ng=1 as={unit_w*0.31u} ad={unit_w*0.31u} ps={2*unit_w+0.62u} pd={2*unit_w+0.62u} m=1   $ 1 unit
XMUB0  outb  gb0  vss  vss  sg13_hv_nmos  w={unit_w} l=0.5u ng=1 as={unit_w*0.31u} ad={unit_w*0.31u} ps={2*unit_w+0.62u} pd={2*unit_w+0.62u} m=1   $ 1 unit

* wiring
XCW1  outa  vss  cparasitic  c=20f
XCW2  outb  vss  cparasitic  c=20f
.ends roamix_trimdac
