cascode_quad operating point at Vout = 1.55 V for the hand calculation of Rout
vdd vdd 0 {vdd}
iin vdd iin 20u
vout iout 0 1.55
xdut iin iout vdd 0 cascode_quad

.control
op
let gm4 = @m.xdut.xm4.msky130_fd_pr__nfet_g5v0d10v5[gm]
let gds4 = @m.xdut.xm4.msky130_fd_pr__nfet_g5v0d10v5[gds]
let gds2 = @m.xdut.xm2.msky130_fd_pr__nfet_g5v0d10v5[gds] + @m.xdut.xm2p.msky130_fd_pr__nfet_g5v0d10v5[gds]
print gm4 gds4 gds2
.endc
.end
