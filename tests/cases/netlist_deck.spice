netlist test deck
.include netlist_two_level.spice
Vcc vcc 0 2.5
XDUT vcc 0 bbp bbn op on netlist_top
