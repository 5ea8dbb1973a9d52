ECRL ecrl_jkff_1 fed by ecrl_buf_1 stages, hold, set, reset and toggle after each stored value at 100 MHz

.param period=10n
.param cload=40f

* supply and power clocks
VDD vdd 0 {vdd}
VCLK1 vclk1 0 PULSE(0 {vdd} {period/4} {period/4} {period/4} {period/4} {period})
VCLK2 vclk2 0 PULSE(0 {vdd} {period/2} {period/4} {period/4} {period/4} {period})
VCLK3 vclk3 0 PULSE(0 {vdd} {3*period/4} {period/4} {period/4} {period/4} {period})
VCLK4 vclk4 0 PULSE(0 {vdd} {period} {period/4} {period/4} {period/4} {period})

* input data, one pair (J, K) a period
* JK = 10 01 00 11 00 11 01 10 10 11 11 11 in periods 1 to 12 of the flip-flop, whose basic cell
* sees 0/0 in period 0 and powers up to Q = 0. From period 2 on, each of hold (00), set (10),
* reset (01) and toggle (11) follows a stored 0 and a stored 1, and periods 10 to 12 toggle three
* times running, as flip-flop 0 of the counter does. The bits for period n step in the middle of
* VCLK3's wait in period n - 1, where the sources are at 0 V.
VBITJ bit_j 0 PWL(0 0
+ {0.625*period} 0 {0.6875*period} 1 {1.625*period} 1 {1.6875*period} 0
+ {3.625*period} 0 {3.6875*period} 1 {4.625*period} 1 {4.6875*period} 0
+ {5.625*period} 0 {5.6875*period} 1 {6.625*period} 1 {6.6875*period} 0
+ {7.625*period} 0 {7.6875*period} 1)
VBITK bit_k 0 PWL(0 0
+ {1.625*period} 0 {1.6875*period} 1 {2.625*period} 1 {2.6875*period} 0
+ {3.625*period} 0 {3.6875*period} 1 {4.625*period} 1 {4.6875*period} 0
+ {5.625*period} 0 {5.6875*period} 1 {7.625*period} 1 {7.6875*period} 0
+ {9.625*period} 0 {9.6875*period} 1)

* ideal stage on VCLK3, whose true rail follows the clock while the other stays at 0 V
BJ0 j0 0 V = v(bit_j) * v(vclk3)
BJ0N j0_n 0 V = (1 - v(bit_j)) * v(vclk3)
BK0 k0 0 V = v(bit_k) * v(vclk3)
BK0N k0_n 0 V = (1 - v(bit_k)) * v(vclk3)

* stages
XJ j0 j0_n j j_n vclk4 vdd 0 ecrl_buf_1
XK k0 k0_n k k_n vclk4 vdd 0 ecrl_buf_1
XF j j_n k k_n q q_n q1 q1_n q2 q2_n q3 q3_n vclk1 vclk2 vclk3 vclk4 vdd 0 ecrl_jkff_1

* load on Q2, which drives the and2 gates in the counter
CQ2 q2 0 {cload}
CQ2N q2_n 0 {cload}

.tran {period/200} {14*period} 0 {period/200}

.control
set wr_singlescale
set wr_vecnames
run
wrdata jkff.txt v(vclk1) v(vclk2) v(vclk3) v(vclk4) v(j0) v(j0_n) v(k0) v(k0_n) v(j) v(j_n) v(k) v(k_n) v(q) v(q_n) v(q1) v(q1_n) v(q2) v(q2_n) v(q3) v(q3_n)
.endc

.end
