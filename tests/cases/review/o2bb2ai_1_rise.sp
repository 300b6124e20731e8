* o2bb2ai_1 A1_N rise
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "../sky130_fd_sc_hd__o2bb2ai_1.spice"
.temp 25
.option gmin=1e-15

* supplies
vpwr vpwr 0 1.8
vpb vpb 0 1.8
vgnd vgnd 0 0
vnb vnb 0 0

* inputs
va2_n a2_n 0 1.8
vb1 b1 0 0.0
vb2 b2 0 0.0
va1_n a1_n 0 pwl(0 0.0 1.0n 0.0 1.166667n 1.8)

* cell and loads
xcell a1_n a2_n b1 b2 vgnd vnb vpb vpwr y sky130_fd_sc_hd__o2bb2ai_1
cload_y y 0 10f

.tran 2p 4.166667n 0 2p

* supply energy
.meas tran q_vpwr integ i(vpwr) from=1.0n to=4.166667n
.meas tran q_vpb integ i(vpb) from=1.0n to=4.166667n
.meas tran e_supply param='-1.8*(q_vpwr+q_vpb)'

* output checks
.meas tran t_input when v(a1_n)=0.9 cross=1
.meas tran y_max max v(y) from=1.0n to=4.166667n
.meas tran y_min min v(y) from=1.0n to=4.166667n

.end
