* Resistor models, written for the kit reading tests
.subckt  sky130_fd_pr__res_high_po r0 r1 b mult=1
.model resbody r tc1 = -2e-3 tc2 = 1e-6 tnom = 25
.model reshead r tc1 = -4e-4 tc2 = -1e-5 tnom = 25
.ends sky130_fd_pr__res_high_po
