* ecrl_buf_1 A to Y with VCLK at the peak: A and A_N swap on a 2.5 ns segment, up at 2 ns and back at 10 ns; both outputs carry the load
.lib $models/cornerMOSlv.lib mos_$process
.temp $temp
.include $netlist
xdut a a_n y y_n vclk vdd vss ecrl_buf_1
vvdd vdd 0 $vdd
vvss vss 0 0
vvclk vclk 0 $vdd
va a 0 pwl(0 0 2n 0 4.5n $vdd 10n $vdd 12.5n 0)
va_n a_n 0 pwl(0 $vdd 2n $vdd 4.5n 0 10n 0 12.5n $vdd)
cload y 0 4f
cpartner y_n 0 4f
.control
tran 1p 16n 0 1p
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(a) v(a_n) v(y)
.endc
.end
