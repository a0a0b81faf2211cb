v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {Test input for tests/netlist.test: a subcircuit symbol with no schematic beside it.} -80 30 0 0 0.1 0.1 {}
L 4 -80 -20 80 -20 {}
L 4 80 -20 80 20 {}
L 4 80 20 -80 20 {}
L 4 -80 20 -80 -20 {}
L 7 100 0 80 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=a dir=inout}
