this is not an xschem file {{{
C {sky130_fd_pr/nfet_g5v0d10v5.sym
