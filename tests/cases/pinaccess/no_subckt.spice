* A netlist with no circuit in it.
R1 a b 1k
