ECRL ecrl_and2_1 between ecrl_buf_1 stages, input pairs 00 01 10 11 in de Bruijn order at 100 MHz

.param period=10n
.param cload=40f

* supply and power clocks
VDD vdd 0 {vdd}
VCLK1 vclk1 0 PULSE(0 {vdd} {period/4} {period/4} {period/4} {period/4} {period})
VCLK2 vclk2 0 PULSE(0 {vdd} {period/2} {period/4} {period/4} {period/4} {period})
VCLK3 vclk3 0 PULSE(0 {vdd} {3*period/4} {period/4} {period/4} {period/4} {period})
VCLK4 vclk4 0 PULSE(0 {vdd} {period} {period/4} {period/4} {period/4} {period})

* input data, one pair (A, B) a period
* AB = 00 00 01 00 10 00 11 01 01 10 01 11 10 10 11 11 00 in periods 0 to 16, which holds every
* pair after every pair. The bits step in the middle of VCLK1's wait, where the sources are at 0 V.
VBITA bit_a 0 PWL(0 0
+ {4.125*period} 0 {4.1875*period} 1 {5.125*period} 1 {5.1875*period} 0
+ {6.125*period} 0 {6.1875*period} 1 {7.125*period} 1 {7.1875*period} 0
+ {9.125*period} 0 {9.1875*period} 1 {10.125*period} 1 {10.1875*period} 0
+ {11.125*period} 0 {11.1875*period} 1 {16.125*period} 1 {16.1875*period} 0)
VBITB bit_b 0 PWL(0 0
+ {2.125*period} 0 {2.1875*period} 1 {3.125*period} 1 {3.1875*period} 0
+ {6.125*period} 0 {6.1875*period} 1 {9.125*period} 1 {9.1875*period} 0
+ {10.125*period} 0 {10.1875*period} 1 {12.125*period} 1 {12.1875*period} 0
+ {14.125*period} 0 {14.1875*period} 1 {16.125*period} 1 {16.1875*period} 0)

* ideal stage on VCLK1: the true rail follows the clock, the other stays at 0 V
BA0 a0 0 V = v(bit_a) * v(vclk1)
BA0N a0_n 0 V = (1 - v(bit_a)) * v(vclk1)
BB0 b0 0 V = v(bit_b) * v(vclk1)
BB0N b0_n 0 V = (1 - v(bit_b)) * v(vclk1)

* stages
XA a0 a0_n a a_n vclk2 vdd 0 ecrl_buf_1
XB b0 b0_n b b_n vclk2 vdd 0 ecrl_buf_1
XG a a_n b b_n y y_n vclk3 vdd 0 ecrl_and2_1
XL y y_n z z_n vclk4 vdd 0 ecrl_buf_1

* load on the gate
CY y 0 {cload}
CYN y_n 0 {cload}

.tran {period/200} {18*period} 0 {period/200}

.control
set wr_singlescale
set wr_vecnames
run
wrdata gate.txt v(vclk1) v(vclk2) v(vclk3) v(vclk4) v(a0) v(a0_n) v(b0) v(b0_n) v(a) v(a_n) v(b) v(b_n) v(y) v(y_n) v(z) v(z_n)
.endc

.end
