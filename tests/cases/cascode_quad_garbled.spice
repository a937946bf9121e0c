* cascode_quad with its device lines cut short and its end card lost
.subckt cascode_quad iin iout vdd vss
XM3 iin iin bias bias sky130_fd_pr__nfet_g5v0d10v5 L=2 W=
XM4 iout iin mid
XM1 bias bias vss vss sky130_fd_pr__nfet_g5v0d10v5 L=10 W=10 nf=1 ad='int((nf+1)/2
