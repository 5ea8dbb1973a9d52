* ecrl_buf_1 VCLK to Y over one power-clock period with A = 1 and A_N = 0 held; both outputs carry the load
.lib $models/cornerMOSlv.lib mos_$process
.temp $temp
.param seg=$segment vdd=$vdd
.include $netlist
xdut a a_n y y_n vclk vdd vss ecrl_buf_1
vvdd vdd 0 {vdd}
vvss vss 0 0
vvclk vclk 0 pwl(0 0 {seg} 0 {2*seg} {vdd} {3*seg} {vdd} {4*seg} 0 {5*seg} 0)
va a 0 {vdd}
va_n a_n 0 0
cload y 0 $load
cpartner y_n 0 $load
.control
tran 1p $stop 0 1p
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(vclk) v(y) v(y_n)
.endc
.end
