ECRL chain of four ecrl_buf_1 at 100 MHz, one crossed link, fanout of one

.param period=10n
.include chain_ring.sp
.tran {period/200} {9*period} 0 {period/200}

.control
set wr_singlescale
set wr_vecnames
run
wrdata chain.txt v(vclk1) v(vclk2) v(vclk3) v(vclk4) v(y1) v(y1_n) v(y2) v(y2_n) v(y3) v(y3_n) v(y4) v(y4_n)
.endc

.end
