* fa_1 A rise
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "../sky130_fd_sc_hd__fa_1.spice"
.temp 25
.option gmin=1e-15

* supplies
vpwr vpwr 0 1.8
vpb vpb 0 1.8
vgnd vgnd 0 0
vnb vnb 0 0

* inputs
vb b 0 1.8
vcin cin 0 0.0
va a 0 pwl(0 0.0 1.0n 0.0 1.166667n 1.8)

* cell and loads
xcell a b cin vgnd vnb vpb vpwr cout sum sky130_fd_sc_hd__fa_1
cload_cout cout 0 10f
cload_sum sum 0 10f

.tran 2p 4.166667n 0 2p

* supply energy
.meas tran q_vpwr integ i(vpwr) from=1.0n to=4.166667n
.meas tran q_vpb integ i(vpb) from=1.0n to=4.166667n
.meas tran e_supply param='-1.8*(q_vpwr+q_vpb)'

* output checks
.meas tran t_input when v(a)=0.9 cross=1
.meas tran cout_max max v(cout) from=1.0n to=4.166667n
.meas tran cout_min min v(cout) from=1.0n to=4.166667n
.meas tran t_cout when v(cout)=0.9 cross=1
.meas tran sum_max max v(sum) from=1.0n to=4.166667n
.meas tran sum_min min v(sum) from=1.0n to=4.166667n
.meas tran t_sum when v(sum)=0.9 cross=1

.end
