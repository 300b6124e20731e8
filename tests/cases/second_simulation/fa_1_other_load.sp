* Second simulation of sky130_fd_sc_hd__fa_1, A rising with B low and CIN high, at tt_025C_1v80
* The slew is 0.122474 ns from 20 to 80%, so the ramp lasts 0.2041233 ns. COUT rises and
* SUM falls, and this state sets both tables at this point. Each output's table runs with
* the other output at the smallest load of its index, 0.5 fF. The runs below take each
* table's reference load, 8.84774 fF for COUT and 8.82184 fF for SUM, first with the
* other output at 0.5 fF and then at the last load of its index, 155.6496 fF for SUM and
* 156.565 fF for COUT.
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "../sky130_fd_sc_hd__fa_1.spice"
.temp 25

vdd_core vpwr_node 0 1.8
vdd_well vpb_node 0 1.8
vss_core vgnd_node 0 0
vss_well vnb_node 0 0
va a 0 pwl(0 0 100p 0 304.1233p 1.8)
vb b 0 0
vcin cin 0 1.8
x1 a b cin vgnd_node vnb_node vpb_node vpwr_node cout sum sky130_fd_sc_hd__fa_1
c1 cout 0 8.84774f
c2 sum 0 0.5f

.control
option method=gear reltol=1e-4 trtol=1
tran 0.5p 4n 0 0.5p
meas tran cout_fixed trig v(a) val=0.9 rise=1 targ v(cout) val=0.9 rise=1
set carry = "$&cout_fixed"
alter c2 155.6496f
tran 0.5p 4n 0 0.5p
meas tran cout_heavy trig v(a) val=0.9 rise=1 targ v(cout) val=0.9 rise=1
set carry = "$carry $&cout_heavy"
alter c1 0.5f
alter c2 8.82184f
tran 0.5p 4n 0 0.5p
meas tran sum_fixed trig v(a) val=0.9 rise=1 targ v(sum) val=0.9 fall=1
set sum = "$&sum_fixed"
alter c1 156.565f
tran 0.5p 4n 0 0.5p
meas tran sum_heavy trig v(a) val=0.9 rise=1 targ v(sum) val=0.9 fall=1
echo "OTHER $carry $sum $&sum_heavy"
.endc
.end
