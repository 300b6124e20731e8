* mux2_2 S fall
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "../sky130_fd_sc_hd__mux2_2.spice"
.temp 25
.option gmin=1e-15

* supplies
vpwr vpwr 0 1.8
vpb vpb 0 1.8
vgnd vgnd 0 0
vnb vnb 0 0

* inputs
va0 a0 0 0.0
va1 a1 0 0.0
vs s 0 pwl(0 1.8 1.0n 1.8 1.166667n 0.0)

* cell and loads
xcell a0 a1 s vgnd vnb vpb vpwr x sky130_fd_sc_hd__mux2_2
cload_x x 0 10f

.tran 2p 4.166667n 0 2p

* supply energy
.meas tran q_vpwr integ i(vpwr) from=1.0n to=4.166667n
.meas tran q_vpb integ i(vpb) from=1.0n to=4.166667n
.meas tran e_supply param='-1.8*(q_vpwr+q_vpb)'

* output checks
.meas tran t_input when v(s)=0.9 cross=1
.meas tran x_max max v(x) from=1.0n to=4.166667n
.meas tran x_min min v(x) from=1.0n to=4.166667n

.end
