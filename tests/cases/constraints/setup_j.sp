* ecrl_jkff_1 with J from an ecrl_buf_1 one phase ahead, whose third pulse lags, and K = 1 held; J rises late into the evaluation of Q
.lib $models/cornerMOSlv.lib mos_$process
.temp $temp
.param vdd=$vdd lag=0
.include $netlist

* the stage before: J = 0 in its first two pulses and J = 1 in the third, which starts lag late
xbefore in_j in_j_n j j_n clk_before vdd 0 ecrl_buf_1
vclk_before clk_before 0 pwl(0 0 2.5n {vdd} 5n {vdd} 7.5n 0 10n 0 12.5n {vdd} 15n {vdd} 17.5n 0
+ {20n+lag} 0 {22.5n+lag} {vdd} {25n+lag} {vdd} {27.5n+lag} 0)
vin_j in_j 0 pwl(0 0 18.75n 0 18.85n {vdd})
vin_j_n in_j_n 0 pwl(0 {vdd} 18.75n {vdd} 18.85n 0)
vk k 0 {vdd}
vk_n k_n 0 0

* the flip-flop on four phases of a 10 ns period; two resets store 0, and the hold of VCLK1's
* third pulse runs from 25 to 27.5 ns. Q3 and Q3_N carry the other end of the loads, as in the search.
xdut j j_n k k_n q q_n q1 q1_n q2 q2_n q3 q3_n vclk1 vclk2 vclk3 vclk4 vdd 0 ecrl_jkff_1
vvclk1 vclk1 0 pulse(0 {vdd} 2.5n 2.5n 2.5n 2.5n 10n)
vvclk2 vclk2 0 pulse(0 {vdd} 5n 2.5n 2.5n 2.5n 10n)
vvclk3 vclk3 0 pulse(0 {vdd} 7.5n 2.5n 2.5n 2.5n 10n)
vvclk4 vclk4 0 pulse(0 {vdd} 0 2.5n 2.5n 2.5n 10n)
vvdd vdd 0 {vdd}
cq q 0 $load
cq_n q_n 0 $load
cq1 q1 0 $load
cq1_n q1_n 0 $load
cq2 q2 0 $load
cq2_n q2_n 0 $load
cq3 q3 0 $fed
cq3_n q3_n 0 $fed

.control
* the unmoved run: where each output last enters its band before the end of the hold
alterparam lag=0
reset
tran $step 27.5n 0 $step
meas tran q_in when v(q)=$high cross=last
meas tran q_n_in when v(q_n)=$low cross=last
let q_from = max(25n, q_in + $resolution)
let q_n_from = max(25n, q_n_in + $resolution)
set q_from = "$$&q_from"
set q_n_from = "$$&q_n_from"
echo reference q_from = $$q_from q_n_from = $$q_n_from

foreach value $lags
  alterparam lag=$$value
  reset
  tran $step 27.5n 0 $step
  meas tran q_least min v(q) from=$$q_from to=27.5n
  meas tran q_n_most max v(q_n) from=$$q_n_from to=27.5n
  meas tran j_half when v(j)=$half rise=1 td=20n
  echo lag = $$value
end
.endc
.end
