* Second simulation of sky130_fd_sc_hd__a21oi_1 leakage with A1 and A2 low and B1 high, at tt_025C_1v80
* Y is low, so the well tie VPB leaks through the off PMOS stack while VPWR carries almost nothing.
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "../sky130_fd_sc_hd__a21oi_1.spice"
.temp 25
.option gmin=1e-15

vdd_core vpwr_node 0 1.8
vdd_well vpb_node 0 1.8
vss_core vgnd_node 0 0
vss_well vnb_node 0 0
va1 a1 0 0
va2 a2 0 0
vb1 b1 0 1.8
x1 a1 a2 b1 vgnd_node vnb_node vpb_node vpwr_node y sky130_fd_sc_hd__a21oi_1

.control
* A static transient averaged over time, not the characteriser's operating point.
tran 1n 100n 0 1n
let core = -v(vpwr_node)*i(vdd_core)
let well = -v(vpb_node)*i(vdd_well)
let total = -(v(vpwr_node)*i(vdd_core) + v(vpb_node)*i(vdd_well) + v(vgnd_node)*i(vss_core) + v(vnb_node)*i(vss_well) + v(a1)*i(va1) + v(a2)*i(va2) + v(b1)*i(vb1))
meas tran core_power avg core from=50n to=100n
meas tran well_power avg well from=50n to=100n
meas tran total_power avg total from=50n to=100n
echo "LEAKAGE $&core_power $&well_power $&total_power"
.endc
.end
