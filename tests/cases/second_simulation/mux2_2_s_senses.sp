* Second simulation of sky130_fd_sc_hd__mux2_2, S to X in both senses, at tt_025C_1v80
* The slew is 0.1 ns from 20 to 80%, so the rail-to-rail ramp is 0.1666667 ns, and X
* carries 10 fF, as OpenSTA's one-instance run gives them.
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "../sky130_fd_sc_hd__mux2_2.spice"
.temp 25

vdd_core vpwr_node 0 1.8
vdd_well vpb_node 0 1.8
vss_core vgnd_node 0 0
vss_well vnb_node 0 0
va0 a0 0 0
va1 a1 0 1.8
vs s 0 pwl(0 0 10p 0 176.6667p 1.8)
x1 a0 a1 s vgnd_node vnb_node vpb_node vpwr_node x sky130_fd_sc_hd__mux2_2
c1 x 0 10f

.control
* positive sense, A0 low and A1 high
tran 0.2p 2n 0 0.2p
meas tran positive_rise trig v(s) val=0.9 rise=1 targ v(x) val=0.9 rise=1
set senses = "$&positive_rise"
alter @vs[pwl] = [ 0 1.8 10p 1.8 176.6667p 0 ]
tran 0.2p 2n 0 0.2p
meas tran positive_fall trig v(s) val=0.9 fall=1 targ v(x) val=0.9 fall=1
set senses = "$senses $&positive_fall"

* negative sense, A0 high and A1 low
alter va0 dc 1.8
alter va1 dc 0
alter @vs[pwl] = [ 0 0 10p 0 176.6667p 1.8 ]
tran 0.2p 2n 0 0.2p
meas tran negative_fall trig v(s) val=0.9 rise=1 targ v(x) val=0.9 fall=1
set senses = "$senses $&negative_fall"
alter @vs[pwl] = [ 0 1.8 10p 1.8 176.6667p 0 ]
tran 0.2p 2n 0 0.2p
meas tran negative_rise trig v(s) val=0.9 fall=1 targ v(x) val=0.9 rise=1
echo "SECOND $senses $&negative_rise"
.endc
.end
