* Second simulation of sky130_fd_sc_hd__mux2_2, S with A0 and A1 low, at tt_025C_1v80
* X stays low. The slew is 0.1224740 ns from 20 to 80%, so the rail-to-rail ramp is
* 0.2041233 ns. Energy runs to the characteriser's window for an edge that switches no
* output: the latest of the ramp's end, the last time the supply current falls through 1%
* of its peak, and 0.25 ns. Leakage over that window is below 1e-5 fJ and is left out.
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "../sky130_fd_sc_hd__mux2_2.spice"
.temp 25

vdd_core vpwr_node 0 1.8
vdd_well vpb_node 0 1.8
vss_core vgnd_node 0 0
vss_well vnb_node 0 0
va0 a0 0 0
va1 a1 0 0
vs s 0 pwl(0 1.8 100p 1.8 304.1233p 0)
x1 a0 a1 s vgnd_node vnb_node vpb_node vpwr_node x sky130_fd_sc_hd__mux2_2
c1 x 0 1f

.control
tran 0.5p 5n 0 0.5p
let supply = -(v(vpwr_node)*i(vdd_core) + v(vpb_node)*i(vdd_well))
let current = abs(i(vdd_core) + i(vdd_well))
meas tran peak max current
let level = 0.01 * peak
meas tran quiet when current=$&level fall=last
let window = quiet
if window lt 304.1233p
let window = 304.1233p
end
meas tran fall_energy integ supply from=0 to=$&window
meas tran fall_highest max v(x)
set falling = "$&fall_energy $&fall_highest"
alter @vs[pwl] = [ 0 0 100p 0 304.1233p 1.8 ]
tran 0.5p 5n 0 0.5p
let supply = -(v(vpwr_node)*i(vdd_core) + v(vpb_node)*i(vdd_well))
let current = abs(i(vdd_core) + i(vdd_well))
meas tran peak max current
let level = 0.01 * peak
meas tran quiet when current=$&level fall=last
let window = quiet
if window lt 304.1233p
let window = 304.1233p
end
meas tran rise_energy integ supply from=0 to=$&window
meas tran rise_highest max v(x)
echo "STILL $falling $&rise_energy $&rise_highest"
.endc
.end
