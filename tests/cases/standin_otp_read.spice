* Behavioural stand-in for otp_read, shaped by the standin_* parameters of the test
.subckt otp_read iin bit clk dout doutb vdd vss

* MIRROR AND REFERENCE
riin iin vss 10k
ibit bit vss 20u
iref ref vss 20u
rref vdd ref {standin_rref}

* LATCH
* After the clock edge one_n falls when bit lies below ref, zero_n when it lies above;
* standin_sense = -1 swaps the two, and standin_fire = 0 keeps both high.
bfire fire vss v = {standin_fire} * 0.5 * (1 + tanh(50 * (v(clk, vss) - 0.5 * v(vdd, vss))))
bone one_drive vss v = v(vdd, vss) * (1 - v(fire, vss) * 0.5 * (1 + tanh(1e6 * {standin_sense} * (v(ref) - v(bit)))))
bzero zero_drive vss v = v(vdd, vss) * (1 - v(fire, vss) * 0.5 * (1 + tanh(1e6 * {standin_sense} * (v(bit) - v(ref)))))
rone one_drive one_n 1k
cone one_n vss 0.1p
rzero zero_drive zero_n 1k
czero zero_n vss 0.1p

* OUTPUT LATCH
bout out_drive vss v = v(vdd, vss) * 0.5 * (1 + tanh(20 * (v(zero_n) - v(one_n))))
boutb outb_drive vss v = v(vdd, vss) - v(out_drive, vss)
rout out_drive dout 1k
cout dout vss 0.1p
routb outb_drive doutb 1k
coutb doutb vss 0.1p
.ends
