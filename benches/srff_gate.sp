ECRL ecrl_srff_1 between ecrl_buf_1 stages, set, reset and hold after each stored value at 100 MHz

.param period=10n
.param cload=40f

* supply and power clocks
VDD vdd 0 {vdd}
VCLK1 vclk1 0 PULSE(0 {vdd} {period/4} {period/4} {period/4} {period/4} {period})
VCLK2 vclk2 0 PULSE(0 {vdd} {period/2} {period/4} {period/4} {period/4} {period})
VCLK3 vclk3 0 PULSE(0 {vdd} {3*period/4} {period/4} {period/4} {period/4} {period})
VCLK4 vclk4 0 PULSE(0 {vdd} {period} {period/4} {period/4} {period/4} {period})

* input data, one pair (S, R) a period
* SR = 00 10 00 00 10 00 01 00 00 01 01 10 10 01 00 10 in periods 0 to 15. From period 2 on,
* each of set (10), reset (01) and hold (00) follows each of set, reset, a hold of a stored 0
* and a hold of a stored 1. The bits step in the middle of VCLK1's wait.
VBITS bit_s 0 PWL(0 0
+ {1.125*period} 0 {1.1875*period} 1 {2.125*period} 1 {2.1875*period} 0
+ {4.125*period} 0 {4.1875*period} 1 {5.125*period} 1 {5.1875*period} 0
+ {11.125*period} 0 {11.1875*period} 1 {13.125*period} 1 {13.1875*period} 0
+ {15.125*period} 0 {15.1875*period} 1 {16.125*period} 1 {16.1875*period} 0)
VBITR bit_r 0 PWL(0 0
+ {6.125*period} 0 {6.1875*period} 1 {7.125*period} 1 {7.1875*period} 0
+ {9.125*period} 0 {9.1875*period} 1 {11.125*period} 1 {11.1875*period} 0
+ {13.125*period} 0 {13.1875*period} 1 {14.125*period} 1 {14.1875*period} 0)

* ideal stage on VCLK1, whose true rail follows the clock while the other stays at 0 V
BS0 s0 0 V = v(bit_s) * v(vclk1)
BS0N s0_n 0 V = (1 - v(bit_s)) * v(vclk1)
BR0 r0 0 V = v(bit_r) * v(vclk1)
BR0N r0_n 0 V = (1 - v(bit_r)) * v(vclk1)

* stages
XS s0 s0_n s s_n vclk2 vdd 0 ecrl_buf_1
XR r0 r0_n r r_n vclk2 vdd 0 ecrl_buf_1
XF s r q q_n vclk3 vdd 0 ecrl_srff_1
XL q q_n z z_n vclk4 vdd 0 ecrl_buf_1

* load on the flip-flop
CQ q 0 {cload}
CQN q_n 0 {cload}

.tran {period/200} {17*period} 0 {period/200}

.control
set wr_singlescale
set wr_vecnames
run
wrdata srff_gate.txt v(vclk1) v(vclk2) v(vclk3) v(vclk4) v(s0) v(s0_n) v(r0) v(r0_n) v(s) v(r) v(q) v(q_n) v(z) v(z_n)
.endc

.end
