* first cut of cascode_quad at the slowest corner, one operating point
* The corner header (models, .temp, .param vdd) is put in front by first_cut.py.

.param iin=20u
.param wh=10 lh=10 wc=30 lc=2 nfc=3

vdd vdd 0 {vdd}
iin vdd iin {iin}
vout iout 0 {vdd}

* QUAD HALVES
xm1a bias bias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={wh} l={lh} nf=1
xm1b bias bias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={wh} l={lh} nf=1
xm2a mid bias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={wh} l={lh} nf=1
xm2b mid bias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={wh} l={lh} nf=1

* CASCODES, BODY ON OWN SOURCE
xm3 iin iin bias bias sky130_fd_pr__nfet_g5v0d10v5 w={wc} l={lc} nf={nfc}
xm4 iout iin mid mid sky130_fd_pr__nfet_g5v0d10v5 w={wc} l={lc} nf={nfc}

.control
op
let id1 = @m.xm1a.msky130_fd_pr__nfet_g5v0d10v5[id]
let id3 = @m.xm3.msky130_fd_pr__nfet_g5v0d10v5[id]
let half_gm_id = @m.xm1a.msky130_fd_pr__nfet_g5v0d10v5[gm] / id1
let cascode_gm_id = @m.xm3.msky130_fd_pr__nfet_g5v0d10v5[gm] / id3
let half_vgs = v(bias)
let cascode_vgs = v(iin) - v(bias)
let half_vth = @m.xm1a.msky130_fd_pr__nfet_g5v0d10v5[vth]
let v_iin = v(iin)
let headroom = {vdd} - v(iin)
let iout_ua = -i(vout) * 1e6
print half_gm_id cascode_gm_id half_vgs cascode_vgs half_vth v_iin headroom iout_ua
.endc
.end
