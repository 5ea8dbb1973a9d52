* ecrl_srff_1 S to Q and Q_N with VCLK at the peak: R resets it by 3 ns, both drop to 0 and it holds, then S rises on a 2.5 ns segment from 6 ns; both outputs carry the load
.lib $models/cornerMOSlv.lib mos_$process
.temp $temp
.include $netlist
xdut s r q q_n vclk vdd vss ecrl_srff_1
vvdd vdd 0 $vdd
vvss vss 0 0
vvclk vclk 0 $vdd
vr r 0 pwl(0 0 0.5n 0 0.6n $vdd 3n $vdd 3.1n 0)
vs s 0 pwl(0 0 6n 0 8.5n $vdd 14n $vdd 16.5n 0)
cload q 0 4f
cpartner q_n 0 4f
.control
tran 1p 18n 0 1p
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(s) v(q) v(q_n)
.endc
.end
