* Second simulation of sky130_fd_sc_hd__fa_1, A toggling with B high and CIN low, at tt_025C_1v80
* A rises at 1 ns and falls at 6 ns, with a slew of 0.1 ns from 20 to 80%, so each ramp
* lasts 0.1666667 ns. COUT and SUM carry 10 fF each. Each event runs for 5 ns from the
* start of its ramp. Leakage over such a stretch is below 0.05 fJ and is left out.
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "../sky130_fd_sc_hd__fa_1.spice"
.temp 25

vdd_core vpwr_node 0 1.8
vdd_well vpb_node 0 1.8
vss_core vgnd_node 0 0
vss_well vnb_node 0 0
va a 0 pwl(0 0 1n 0 1.1666667n 1.8 6n 1.8 6.1666667n 0)
vb b 0 1.8
vcin cin 0 0
x1 a b cin vgnd_node vnb_node vpb_node vpwr_node cout sum sky130_fd_sc_hd__fa_1
c1 cout 0 10f
c2 sum 0 10f

.control
option method=gear reltol=1e-4
tran 1p 11n 0 1p
let supply = -(v(vpwr_node)*i(vdd_core) + v(vpb_node)*i(vdd_well))
meas tran rise_energy integ supply from=1n to=6n
meas tran fall_energy integ supply from=6n to=11n
meas tran cout_before find v(cout) at=1n
meas tran cout_between find v(cout) at=6n
meas tran cout_after find v(cout) at=11n
meas tran sum_before find v(sum) at=1n
meas tran sum_between find v(sum) at=6n
meas tran sum_after find v(sum) at=11n
echo "TOGGLE $&rise_energy $&fall_energy $&cout_before $&cout_between $&cout_after $&sum_before $&sum_between $&sum_after"
.endc
.end
