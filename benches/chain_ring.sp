* ring of four ecrl_buf_1 on four phases, stage 1 fed crossed
* The deck that includes this file sets period.

.param cload=0

* supply and power clocks
VDD vdd 0 {vdd}
VCLK1 vclk1 0 PULSE(0 {vdd} {period/4} {period/4} {period/4} {period/4} {period})
VCLK2 vclk2 0 PULSE(0 {vdd} {period/2} {period/4} {period/4} {period/4} {period})
VCLK3 vclk3 0 PULSE(0 {vdd} {3*period/4} {period/4} {period/4} {period/4} {period})
VCLK4 vclk4 0 PULSE(0 {vdd} {period} {period/4} {period/4} {period/4} {period})

* stages
X1 y4_n y4 y1 y1_n vclk1 vdd 0 ecrl_buf_1
X2 y1 y1_n y2 y2_n vclk2 vdd 0 ecrl_buf_1
X3 y2 y2_n y3 y3_n vclk3 vdd 0 ecrl_buf_1
X4 y3 y3_n y4 y4_n vclk4 vdd 0 ecrl_buf_1

* loads
C1 y1 0 {cload}
C1N y1_n 0 {cload}
C2 y2 0 {cload}
C2N y2_n 0 {cload}
C3 y3 0 {cload}
C3N y3_n 0 {cload}
C4 y4 0 {cload}
C4N y4_n 0 {cload}
