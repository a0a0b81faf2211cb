* Duiren test case for tests/bar_noise.test: a cell netlist with no bar
.subckt bar a b
R1 a b 258k
.ends
