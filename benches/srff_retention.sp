ECRL ecrl_srff_1 retention at 10 MHz, each stored value held for 12 periods with S = R = 0

.param period=100n
.param cload=40f

* supply and power clocks
VDD vdd 0 {vdd}
VCLK1 vclk1 0 PULSE(0 {vdd} {period/4} {period/4} {period/4} {period/4} {period})
VCLK2 vclk2 0 PULSE(0 {vdd} {period/2} {period/4} {period/4} {period/4} {period})
VCLK3 vclk3 0 PULSE(0 {vdd} {3*period/4} {period/4} {period/4} {period/4} {period})
VCLK4 vclk4 0 PULSE(0 {vdd} {period} {period/4} {period/4} {period/4} {period})

* input data, one pair (S, R) a period
* S = 1 in period 1 and R = 1 in period 14, and S = R = 0 in every other period from 0 to 26, so
* the set and the reset are each followed by 12 holds. The bits step in the middle of VCLK1's wait.
VBITS bit_s 0 PWL(0 0 {1.125*period} 0 {1.1875*period} 1 {2.125*period} 1 {2.1875*period} 0)
VBITR bit_r 0 PWL(0 0 {14.125*period} 0 {14.1875*period} 1 {15.125*period} 1 {15.1875*period} 0)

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

.tran {period/200} {28*period} 0 {period/200}

.control
set wr_singlescale
set wr_vecnames
run
wrdata srff_retention.txt v(vclk1) v(vclk2) v(vclk3) v(vclk4) v(s0) v(s0_n) v(r0) v(r0_n) v(s) v(r) v(q) v(q_n) v(z) v(z_n)
.endc

.end
