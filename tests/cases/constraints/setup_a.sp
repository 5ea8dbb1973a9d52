* ecrl_buf_1 fed by an ecrl_buf_1 one phase ahead, whose second pulse lags; A rises late into the evaluation of Y
.lib $models/cornerMOSlv.lib mos_$process
.temp $temp
.param vdd=$vdd lag=0
.include $netlist

* the stage before: A = 0 in its first pulse, A = 1 in its second, which starts lag late
xbefore in_a in_a_n a a_n clk_before vdd 0 ecrl_buf_1
vclk_before clk_before 0 pwl(0 0 2.5n {vdd} 5n {vdd} 7.5n 0 {10n+lag} 0 {12.5n+lag} {vdd} {15n+lag} {vdd} {17.5n+lag} 0)
vin_a in_a 0 pwl(0 0 8.75n 0 8.85n {vdd})
vin_a_n in_a_n 0 pwl(0 {vdd} 8.75n {vdd} 8.85n 0)

* the stage under test, one quarter of a 10 ns period later; its hold runs from 15 to 17.5 ns
xdut a a_n y y_n vclk vdd 0 ecrl_buf_1
vclk vclk 0 pulse(0 {vdd} 2.5n 2.5n 2.5n 2.5n 10n)
vvdd vdd 0 {vdd}
cy y 0 $load
cy_n y_n 0 $load

.control
* the unmoved run: where each output last enters its band before the end of the hold
alterparam lag=0
reset
tran $step 17.5n 0 $step
meas tran y_in when v(y)=$high cross=last
meas tran y_n_in when v(y_n)=$low cross=last
let y_from = max(15n, y_in + $resolution)
let y_n_from = max(15n, y_n_in + $resolution)
set y_from = "$$&y_from"
set y_n_from = "$$&y_n_from"
echo reference y_from = $$y_from y_n_from = $$y_n_from

foreach value $lags
  alterparam lag=$$value
  reset
  tran $step 17.5n 0 $step
  meas tran y_least min v(y) from=$$y_from to=17.5n
  meas tran y_n_most max v(y_n) from=$$y_n_from to=17.5n
  meas tran a_half when v(a)=$half rise=1 td=10n
  echo lag = $$value
end
.endc
.end
