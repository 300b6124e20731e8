* Second simulation of sky130_fd_sc_hd__mux2_2, X falling from A1 with S high, at tt_025C_1v80
* A1 falls in 0.01 ns from 20 to 80%, so the rail-to-rail ramp is 16.6667 ps. X carries
* 0.5 fF, the first load of the kit's index. The table entry is the mean of the two states
* of A0. Each run integrates the supply power until the supply current last falls through
* 0.1% of its peak, and takes off the mean of the supply power before and after the edge
* times that time. X falls, so no load energy comes off.
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "../sky130_fd_sc_hd__mux2_2.spice"
.temp 25

vdd_core vpwr_node 0 1.8
vdd_well vpb_node 0 1.8
vss_core vgnd_node 0 0
vss_well vnb_node 0 0
va0 a0 0 0
va1 a1 0 pwl(0 1.8 100p 1.8 116.6667p 0)
vs s 0 1.8
x1 a0 a1 s vgnd_node vnb_node vpb_node vpwr_node x sky130_fd_sc_hd__mux2_2
c1 x 0 0.5f

.control
option method=gear reltol=1e-4 trtol=1
set values = ""
foreach level 0 1.8
alter va0 dc = $level
tran 0.5p 20n 0 0.5p
let points = length(time)
let supply = -(v(vpwr_node)*i(vdd_core) + v(vpb_node)*i(vdd_well))
let current = abs(i(vdd_core) + i(vdd_well))
meas tran peak max current
let level = 0.001 * peak
meas tran settled when current=$&level fall=last
meas tran drawn integ supply from=0 to=$&settled
let leakage = 0.5 * (supply[0] + supply[points - 1])
let energy = drawn - leakage * settled
meas tran lowest min v(x) from=19n to=20n
set values = "$values $&energy $&settled $&lowest"
end
echo "SETTLED $values"
.endc
.end
