* Second simulation of sky130_fd_sc_hd__inv_1 leakage and internal energy at tt_025C_1v80
* Leakage comes from operating points at gmin 1e-15, where the power check averages a
* static transient. The energy is the rise_power place of the power check's first cell, at
* the geometric centres of its first intervals. The slew is sqrt(0.01 x 0.0230506) =
* 0.01518242 ns from 20 to 80%, so the rail-to-rail ramp is 0.02530404 ns, and the load is
* sqrt(0.0005 x 0.00133517) = 0.817059 fF.
* A falls from 10 ps for a rising Y. The energy runs to the power check's end of the
* event, the latest of the ramp's end, the 80% crossing of Y plus three times its 20 to
* 80% time over 0.6, 0.25 ns, and the last time the supply current falls through the
* leakage current of A low plus 0.1% of its peak.
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "../sky130_fd_sc_hd__inv_1.spice"
.temp 25
.option gmin=1e-15

vdd_core vpwr_node 0 1.8
vdd_well vpb_node 0 1.8
vss_core vgnd_node 0 0
vss_well vnb_node 0 0
va a 0 pwl(0 0 1 0)
x1 a vgnd_node vnb_node vpb_node vpwr_node y sky130_fd_sc_hd__inv_1
c1 y 0 0.817059f

.control
* leakage of A low and A high
op
let low = -(v(vpwr_node)*i(vdd_core) + v(vpb_node)*i(vdd_well) + v(vgnd_node)*i(vss_core) + v(vnb_node)*i(vss_well) + v(a)*i(va))
set leakage_low = "$&low"
alter @va[pwl] = [ 0 1.8 1 1.8 ]
op
let high = -(v(vpwr_node)*i(vdd_core) + v(vpb_node)*i(vdd_well) + v(vgnd_node)*i(vss_core) + v(vnb_node)*i(vss_well) + v(a)*i(va))
set leakage_high = "$&high"

* falling A
alter @va[pwl] = [ 0 1.8 10p 1.8 35.30404p 0 ]
tran 0.2p 2n 0 0.2p
let supply_current = -(i(vdd_core) + i(vdd_well))
let magnitude = abs(supply_current)
meas tran peak max magnitude
let settled_level = 0.001 * peak + $leakage_low / 1.8
meas tran settled when magnitude=$&settled_level fall=last
meas tran lower when v(y)=0.36 rise=1
meas tran upper when v(y)=1.44 rise=1
let window = upper + 3 * (upper - lower) / 0.6
if window lt 35.30404p
let window = 35.30404p
end
if window lt 250p
let window = 250p
end
if window lt settled
let window = settled
end
meas tran charge integ supply_current from=0 to=$&window

* internal energy
let leakage_mean = 0.5 * ($leakage_low + $leakage_high)
let internal = charge * 1.8 - leakage_mean * window - 0.817059f * 1.8 * 1.8
echo "POWER $leakage_low $leakage_high $&internal $&window"
.endc
.end
