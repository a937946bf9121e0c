* A net split into three pieces by the wiring, with one transistor on it
.subckt small a vss
X0 a__label0xt1 a__label0xt2 vss__label1xt0 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10
R0 vss vss__label1xn0 10
R1 vss__label1xn0 vss__label1xt0 20
R2 vss vss__label1xt0 30
R3 a a__label0xt1 5
R4 a a__label0xt2 7
C0 a vss 1f
.ends small
