* Second simulation of sky130_fd_sc_hd__mux2_2, A0 to X with S low, in both states of A1, at tt_025C_1v80
* The point is the fourth slew and load of the kit's index of X. The slew is 0.1224740 ns
* from 20 to 80%, so the rail-to-rail ramp is 0.2041233 ns, and it starts at 10 ps as in
* the characterisation. The load is 12.1975 fF. Energy and input charge run to the
* characteriser's window: the latest of the ramp's end, the last slew threshold plus three
* output edges, the last time the supply current falls through 1% of its peak, and 0.25 ns,
* where the ramp's end at 0.214 ns never counts. Leakage with S low is at most 5.6 pW,
* below 1e-5 fJ over the window, and is left out.
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "../sky130_fd_sc_hd__mux2_2.spice"
.temp 25

vdd_core vpwr_node 0 1.8
vdd_well vpb_node 0 1.8
vss_core vgnd_node 0 0
vss_well vnb_node 0 0
va0 a0 0 pwl(0 0 10p 0 214.1233p 1.8)
va1 a1 0 0
vs s 0 0
x1 a0 a1 s vgnd_node vnb_node vpb_node vpwr_node x sky130_fd_sc_hd__mux2_2
c1 x 0 12.1975f

.control
* A1 low, A0 rising
alter va1 dc 0
alter @va0[pwl] = [ 0 0 10p 0 214.1233p 1.8 ]
tran 0.5p 3n 0 0.5p
let supply = -(v(vpwr_node)*i(vdd_core) + v(vpb_node)*i(vdd_well))
meas tran lower when v(x)=0.36 rise=1
meas tran upper when v(x)=1.44 rise=1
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
meas tran energy integ supply from=0 to=$&window
meas tran charge integ i(va0) from=0 to=$&window
set low_rise = "$&energy $&charge"
destroy all

* A1 low, A0 falling
alter @va0[pwl] = [ 0 1.8 10p 1.8 214.1233p 0 ]
tran 0.5p 3n 0 0.5p
let supply = -(v(vpwr_node)*i(vdd_core) + v(vpb_node)*i(vdd_well))
meas tran upper when v(x)=1.44 fall=1
meas tran lower when v(x)=0.36 fall=1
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
meas tran energy integ supply from=0 to=$&window
meas tran charge integ i(va0) from=0 to=$&window
set low_fall = "$&energy $&charge"
destroy all

* A1 high, A0 rising
alter va1 dc 1.8
alter @va0[pwl] = [ 0 0 10p 0 214.1233p 1.8 ]
tran 0.5p 3n 0 0.5p
let supply = -(v(vpwr_node)*i(vdd_core) + v(vpb_node)*i(vdd_well))
meas tran lower when v(x)=0.36 rise=1
meas tran upper when v(x)=1.44 rise=1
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
meas tran energy integ supply from=0 to=$&window
meas tran charge integ i(va0) from=0 to=$&window
set high_rise = "$&energy $&charge"
destroy all

* A1 high, A0 falling
alter @va0[pwl] = [ 0 1.8 10p 1.8 214.1233p 0 ]
tran 0.5p 3n 0 0.5p
let supply = -(v(vpwr_node)*i(vdd_core) + v(vpb_node)*i(vdd_well))
meas tran upper when v(x)=1.44 fall=1
meas tran lower when v(x)=0.36 fall=1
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
meas tran energy integ supply from=0 to=$&window
meas tran charge integ i(va0) from=0 to=$&window
set high_fall = "$&energy $&charge"
destroy all

echo "STATES $low_rise $low_fall $high_rise $high_fall"
.endc
.end
