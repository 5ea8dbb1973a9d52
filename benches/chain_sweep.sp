ECRL chain of four ecrl_buf_1 swept from 100 to 500 MHz, one crossed link, fanout of one

.param period=10n
.include chain_ring.sp

.control
set wr_singlescale
set wr_vecnames
foreach mhz 100 150 200 250 300 350 400 450 500
  let period = 1e-6 / $mhz
  let step = period / 200
  let stop = 9 * period
  alterparam period = $&period
  reset
  tran $&step $&stop 0 $&step
  wrdata chain_sweep_$mhz v(vclk1) v(vclk2) v(vclk3) v(vclk4) v(y1) v(y1_n) v(y2) v(y2_n) v(y3) v(y3_n) v(y4) v(y4_n)
end
.endc

.end
