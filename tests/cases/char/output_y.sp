* ecrl_buf_1 charge into Y for a 0.1 V step through 1 kohm, every other pin low
* 0.1 V is far below either PMOS threshold, so both channels stay off as in the AC probe
.lib $models/cornerMOSlv.lib mos_$process
.temp $temp
.include $netlist
xdut a a_n y y_n vclk vdd vss ecrl_buf_1
vvdd vdd 0 $vdd
vvss vss 0 0
vvclk vclk 0 0
va a 0 0
va_n a_n 0 0
vstep step 0 pwl(0 0 1n 0 1.01n 0.1)
rstep step y 1k
.control
tran 0.1p 3n 0 0.5p
set wr_singlescale
set wr_vecnames
wrdata wave.txt i(vstep) v(y)
.endc
.end
