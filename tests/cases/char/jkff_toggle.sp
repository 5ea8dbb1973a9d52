* ecrl_jkff_1 toggling with J = K = 1 on four trapezoid phases of a 2.5 ns segment, the same load on every output
.lib $models/cornerMOSlv.lib mos_$process
.temp $temp
.include $netlist
xdut j j_n k k_n q q_n q1 q1_n q2 q2_n q3 q3_n vclk1 vclk2 vclk3 vclk4 vdd vss ecrl_jkff_1
vvdd vdd 0 $vdd
vvss vss 0 0
vj j 0 $vdd
vj_n j_n 0 0
vk k 0 $vdd
vk_n k_n 0 0
vvclk1 vclk1 0 pulse(0 $vdd 2.5n 2.5n 2.5n 2.5n 10n)
vvclk2 vclk2 0 pulse(0 $vdd 5n 2.5n 2.5n 2.5n 10n)
vvclk3 vclk3 0 pulse(0 $vdd 7.5n 2.5n 2.5n 2.5n 10n)
vvclk4 vclk4 0 pulse(0 $vdd 10n 2.5n 2.5n 2.5n 10n)
cq q 0 $load
cq_n q_n 0 $load
cq1 q1 0 $load
cq1_n q1_n 0 $load
cq2 q2 0 $load
cq2_n q2_n 0 $load
cq3 q3 0 $load
cq3_n q3_n 0 $load
.control
tran 1p 80n 0 5p
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(vclk2) v(q1) v(q1_n) i(vvclk1) i(vvclk2) i(vvclk3) i(vvclk4)
.endc
.end
