* ecrl_jkff_1: J to Q and Q_N with VCLK1 and VCLK4 held at the peak after a stored 0, a second
* simulation written apart from the characteriser's data decks. One period of four trapezoid
* phases of a 2.5 ns segment resets the cell, then VCLK2 and VCLK3 stay low. J and J_N swap over
* one segment, first with K = 0 and then with K = 1, and Q follows J since Q3 holds 0.
.lib $models/cornerMOSlv.lib mos_$process
.temp $temp
.include $netlist
xdut j j_n k k_n q q_n q1 q1_n q2 q2_n q3 q3_n vclk1 vclk2 vclk3 vclk4 vdd vss ecrl_jkff_1
vvdd vdd 0 $vdd
vvss vss 0 0
vvclk1 vclk1 0 pwl(0 0 2.5n 0 5n $vdd 7.5n $vdd 10n 0 12.5n 0 15n $vdd)
vvclk2 vclk2 0 pwl(0 0 5n 0 7.5n $vdd 10n $vdd 12.5n 0)
vvclk3 vclk3 0 pwl(0 0 7.5n 0 10n $vdd 12.5n $vdd 15n 0)
vvclk4 vclk4 0 pwl(0 0 10n 0 12.5n $vdd)
vj j 0 pwl(0 0 20n 0 22.5n $vdd 30n $vdd 32.5n 0 45n 0 47.5n $vdd 55n $vdd 57.5n 0)
vj_n j_n 0 pwl(0 $vdd 20n $vdd 22.5n 0 30n 0 32.5n $vdd 45n $vdd 47.5n 0 55n 0 57.5n $vdd)
vk k 0 pwl(0 $vdd 11n $vdd 11.1n 0 40n 0 40.1n $vdd)
vk_n k_n 0 pwl(0 0 11n 0 11.1n $vdd 40n $vdd 40.1n 0)
cq q 0 $load
cq_n q_n 0 $load
.control
tran 1p 65n 0 5p
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(j) v(j_n) v(q) v(q_n) v(q3) v(q3_n)
.endc
.end
