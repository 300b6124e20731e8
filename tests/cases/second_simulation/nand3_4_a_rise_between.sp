* Second simulation of sky130_fd_sc_hd__nand3_4, Y falling from A with B and C high, at tt_125C_1v80
* A rises in 1.245 ns from 20 to 80%, 0.7 of the way into the kit's last slew interval, so
* the rail-to-rail ramp is 2.075 ns. Y carries 246 fF, inside the last load interval. The
* run integrates the supply power until the supply current last falls through 0.1% of its
* peak, and takes off the mean of the supply power before and after the edge times that
* time. Y falls, so no load energy comes off.
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "../sky130_fd_sc_hd__nand3_4.spice"
.temp 125

vdd_core vpwr_node 0 1.8
vdd_well vpb_node 0 1.8
vss_core vgnd_node 0 0
vss_well vnb_node 0 0
va a 0 pwl(0 0 100p 0 2.175n 1.8)
vb b 0 1.8
vc c 0 1.8
x1 a b c vgnd_node vnb_node vpb_node vpwr_node y sky130_fd_sc_hd__nand3_4
c1 y 0 246f

.control
option method=gear reltol=1e-4 trtol=1
tran 2p 10n 0 2p
let points = length(time)
let supply = -(v(vpwr_node)*i(vdd_core) + v(vpb_node)*i(vdd_well))
let current = abs(i(vdd_core) + i(vdd_well))
meas tran peak max current
let level = 0.001 * peak
meas tran settled when current=$&level fall=last
meas tran drawn integ supply from=0 to=$&settled
let leakage = 0.5 * (supply[0] + supply[points - 1])
let energy = drawn - leakage * settled
meas tran lowest min v(y) from=9n to=10n
let end_time = time[points - 1]
echo "BETWEEN $&energy $&settled $&lowest $&end_time"
.endc
.end
