* Second simulation of the supply sweep's arc of sky130_fd_sc_hd__inv_1, A to Y at tt_025C_1v20
* The input ramp takes 0.1 ns from rail to rail and Y carries 10 fF.
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "../sky130_fd_sc_hd__inv_1.spice"
.temp 25

vdd_core vpwr_node 0 1.2
vdd_well vpb_node 0 1.2
vss_core vgnd_node 0 0
vss_well vnb_node 0 0
va a 0 pwl(0 0 100p 0 200p 1.2)
x1 a vgnd_node vnb_node vpb_node vpwr_node y sky130_fd_sc_hd__inv_1
c1 y 0 10f

.control
* Each edge starts from its own operating point, as in the sweep.
tran 0.2p 3n 0 0.2p
meas tran fall_delay trig v(a) val=0.6 rise=1 targ v(y) val=0.6 fall=1
set falling = "$&fall_delay"
alter @va[pwl] = [ 0 1.2 100p 1.2 200p 0 ]
tran 0.2p 3n 0 0.2p
meas tran rise_delay trig v(a) val=0.6 fall=1 targ v(y) val=0.6 rise=1
echo "SECOND $&rise_delay $falling"
.endc
.end
