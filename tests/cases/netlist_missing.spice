* a cell that names an undefined subckt
.subckt netlist_broken a b
Xin a b netlist_nowhere
.ends netlist_broken
Xdut n1 n2 netlist_broken
