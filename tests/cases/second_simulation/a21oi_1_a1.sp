* Second simulation of sky130_fd_sc_hd__a21oi_1, A1 to Y with A2 high and B1 low, at tt_025C_1v80
* The slew is 0.1224740 ns from 20 to 80%, so the rail-to-rail ramp is 0.2041233 ns. The load is 6.08965 fF.
* Energy runs to the characteriser's window: the latest of the ramp's end, the last slew
* threshold plus three output edges, the last time the supply current falls through 1% of
* its peak, and 0.25 ns, which the ramp's end passes here. A rail-to-rail edge is the 20
* to 80% time over 0.6.
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "../sky130_fd_sc_hd__a21oi_1.spice"
.temp 25

vdd_core vpwr_node 0 1.8
vdd_well vpb_node 0 1.8
vss_core vgnd_node 0 0
vss_well vnb_node 0 0
va1 a1 0 pwl(0 0 100p 0 304.1233p 1.8)
va2 a2 0 1.8
vb1 b1 0 0
x1 a1 a2 b1 vgnd_node vnb_node vpb_node vpwr_node y sky130_fd_sc_hd__a21oi_1
c1 y 0 6.08965f

.control
* Each edge starts from its own operating point, as in the characterisation.
tran 0.5p 3n 0 0.5p
let supply = -(v(vpwr_node)*i(vdd_core) + v(vpb_node)*i(vdd_well))
meas tran fall_delay trig v(a1) val=0.9 rise=1 targ v(y) val=0.9 fall=1
meas tran upper when v(y)=1.44 fall=1
meas tran lower when v(y)=0.36 fall=1
let window = lower + 3 * (lower - upper) / 0.6
if window lt 304.1233p
let window = 304.1233p
end
let supply_current = abs(i(vdd_core) + i(vdd_well))
meas tran peak max supply_current
let quiet_level = 0.01 * peak
meas tran quiet when supply_current=$&quiet_level fall=last
if window lt quiet
let window = quiet
end
meas tran fall_energy integ supply from=0 to=$&window
meas tran rise_charge integ i(va1) from=0 to=$&window
set falling = "$&fall_delay $&fall_energy $&rise_charge"
alter @va1[pwl] = [ 0 1.8 100p 1.8 304.1233p 0 ]
tran 0.5p 3n 0 0.5p
let supply = -(v(vpwr_node)*i(vdd_core) + v(vpb_node)*i(vdd_well))
meas tran rise_delay trig v(a1) val=0.9 fall=1 targ v(y) val=0.9 rise=1
meas tran lower when v(y)=0.36 rise=1
meas tran upper when v(y)=1.44 rise=1
let window = upper + 3 * (upper - lower) / 0.6
if window lt 304.1233p
let window = 304.1233p
end
let supply_current = abs(i(vdd_core) + i(vdd_well))
meas tran peak max supply_current
let quiet_level = 0.01 * peak
meas tran quiet when supply_current=$&quiet_level fall=last
if window lt quiet
let window = quiet
end
meas tran rise_energy integ supply from=0 to=$&window
meas tran fall_charge integ i(va1) from=0 to=$&window
echo "SECOND $falling $&rise_delay $&rise_energy $&fall_charge"
.endc
.end
