* two-level test netlist, known device list
.subckt netlist_pair vcc vss inp inn outp outn
XQ1  outp inp tail vss  npn13G2 Nx=2   ; left device
XQ2  outn inn
+    tail vss npn13G2
+    Nx = 2
XR1  vcc outp vss rppd w=1u l=2u
XMT  tail bias vss vss sg13_hv_nmos w=10u l=0.5u
.ends netlist_pair

.subckt NETLIST_TOP vcc vss inp inn outp outn
Xa   vcc vss inp inn mid_p mid_n netlist_pair
XB   vcc vss mid_p mid_n outp outn netlist_pair
XQf  vcc mid_p 0 vss npn13G2 Nx=1
.ends netlist_top
