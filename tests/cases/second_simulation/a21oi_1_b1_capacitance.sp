* Second simulation of sky130_fd_sc_hd__a21oi_1, B1 input charge in each side state, at tt_025C_1v80
* The point is the fourth slew and load of the kit's index of Y. The slew is 0.1224740 ns
* from 20 to 80%, so the rail-to-rail ramp is 0.2041233 ns, and it starts at 10 ps as in
* the characterisation. The load is 6.08965 fF. The charge runs to the characteriser's
* window: the latest of the ramp's end, the last slew threshold plus three output edges,
* the last time the supply current falls through 1% of its peak, and 0.25 ns, where the
* ramp's end at 0.214 ns never counts.
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "../sky130_fd_sc_hd__a21oi_1.spice"
.temp 25

vdd_core vpwr_node 0 1.8
vdd_well vpb_node 0 1.8
vss_core vgnd_node 0 0
vss_well vnb_node 0 0
va1 a1 0 0
va2 a2 0 0
vb1 b1 0 pwl(0 0 10p 0 214.1233p 1.8)
x1 a1 a2 b1 vgnd_node vnb_node vpb_node vpwr_node y sky130_fd_sc_hd__a21oi_1
c1 y 0 6.08965f

.control
* A1 low, A2 low, B1 rising
alter va1 dc 0
alter va2 dc 0
alter @vb1[pwl] = [ 0 0 10p 0 214.1233p 1.8 ]
tran 0.5p 3n 0 0.5p
meas tran upper when v(y)=1.44 fall=1
meas tran lower when v(y)=0.36 fall=1
let window = lower + 3 * (lower - upper) / 0.6
if window lt 250p
let window = 250p
end
let supply_current = abs(i(vdd_core) + i(vdd_well))
meas tran peak max supply_current
let quiet_level = 0.01 * peak
meas tran quiet when supply_current=$&quiet_level fall=last
if window lt quiet
let window = quiet
end
meas tran charge integ i(vb1) from=0 to=$&window
set a1_0_a2_0_rise = "$&charge"
destroy all

* A1 low, A2 low, B1 falling
alter @vb1[pwl] = [ 0 1.8 10p 1.8 214.1233p 0 ]
tran 0.5p 3n 0 0.5p
meas tran lower when v(y)=0.36 rise=1
meas tran upper when v(y)=1.44 rise=1
let window = upper + 3 * (upper - lower) / 0.6
if window lt 250p
let window = 250p
end
let supply_current = abs(i(vdd_core) + i(vdd_well))
meas tran peak max supply_current
let quiet_level = 0.01 * peak
meas tran quiet when supply_current=$&quiet_level fall=last
if window lt quiet
let window = quiet
end
meas tran charge integ i(vb1) from=0 to=$&window
set a1_0_a2_0_fall = "$&charge"
destroy all

* A1 low, A2 high, B1 rising
alter va1 dc 0
alter va2 dc 1.8
alter @vb1[pwl] = [ 0 0 10p 0 214.1233p 1.8 ]
tran 0.5p 3n 0 0.5p
meas tran upper when v(y)=1.44 fall=1
meas tran lower when v(y)=0.36 fall=1
let window = lower + 3 * (lower - upper) / 0.6
if window lt 250p
let window = 250p
end
let supply_current = abs(i(vdd_core) + i(vdd_well))
meas tran peak max supply_current
let quiet_level = 0.01 * peak
meas tran quiet when supply_current=$&quiet_level fall=last
if window lt quiet
let window = quiet
end
meas tran charge integ i(vb1) from=0 to=$&window
set a1_0_a2_1_rise = "$&charge"
destroy all

* A1 low, A2 high, B1 falling
alter @vb1[pwl] = [ 0 1.8 10p 1.8 214.1233p 0 ]
tran 0.5p 3n 0 0.5p
meas tran lower when v(y)=0.36 rise=1
meas tran upper when v(y)=1.44 rise=1
let window = upper + 3 * (upper - lower) / 0.6
if window lt 250p
let window = 250p
end
let supply_current = abs(i(vdd_core) + i(vdd_well))
meas tran peak max supply_current
let quiet_level = 0.01 * peak
meas tran quiet when supply_current=$&quiet_level fall=last
if window lt quiet
let window = quiet
end
meas tran charge integ i(vb1) from=0 to=$&window
set a1_0_a2_1_fall = "$&charge"
destroy all

* A1 high, A2 low, B1 rising
alter va1 dc 1.8
alter va2 dc 0
alter @vb1[pwl] = [ 0 0 10p 0 214.1233p 1.8 ]
tran 0.5p 3n 0 0.5p
meas tran upper when v(y)=1.44 fall=1
meas tran lower when v(y)=0.36 fall=1
let window = lower + 3 * (lower - upper) / 0.6
if window lt 250p
let window = 250p
end
let supply_current = abs(i(vdd_core) + i(vdd_well))
meas tran peak max supply_current
let quiet_level = 0.01 * peak
meas tran quiet when supply_current=$&quiet_level fall=last
if window lt quiet
let window = quiet
end
meas tran charge integ i(vb1) from=0 to=$&window
set a1_1_a2_0_rise = "$&charge"
destroy all

* A1 high, A2 low, B1 falling
alter @vb1[pwl] = [ 0 1.8 10p 1.8 214.1233p 0 ]
tran 0.5p 3n 0 0.5p
meas tran lower when v(y)=0.36 rise=1
meas tran upper when v(y)=1.44 rise=1
let window = upper + 3 * (upper - lower) / 0.6
if window lt 250p
let window = 250p
end
let supply_current = abs(i(vdd_core) + i(vdd_well))
meas tran peak max supply_current
let quiet_level = 0.01 * peak
meas tran quiet when supply_current=$&quiet_level fall=last
if window lt quiet
let window = quiet
end
meas tran charge integ i(vb1) from=0 to=$&window
set a1_1_a2_0_fall = "$&charge"
destroy all

echo "CHARGE $a1_0_a2_0_rise $a1_0_a2_0_fall $a1_0_a2_1_rise $a1_0_a2_1_fall $a1_1_a2_0_rise $a1_1_a2_0_fall"
.endc
.end
