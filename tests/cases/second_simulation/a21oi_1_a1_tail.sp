* Second simulation of sky130_fd_sc_hd__a21oi_1, the energy tail of A1 rising to Y falling with A2 high and B1 low, at tt_025C_1v80
* The point is the fourth slew and load of the kit's index of Y. The slew is 0.1224740 ns
* from 20 to 80%, so the rail-to-rail ramp is 0.2041233 ns, and it starts at 10 ps as in
* the characterisation, since the window is a time from zero. The load is 6.08965 fF.
* The window W is the latest of the ramp's end, the last slew threshold plus three output
* edges, the last time the supply current falls through 1% of its peak, and 0.25 ns,
* where the ramp's end at 0.214 ns never counts. The tail is the
* supply energy between W and 10 W. ngspice ends an integral at the stop time without a
* word, so the deck prints the stop time too. Leakage in this state is 0.23 pW, below
* 2e-6 fJ over the tail, and is left out.
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "../sky130_fd_sc_hd__a21oi_1.spice"
.temp 25

vdd_core vpwr_node 0 1.8
vdd_well vpb_node 0 1.8
vss_core vgnd_node 0 0
vss_well vnb_node 0 0
va1 a1 0 pwl(0 0 10p 0 214.1233p 1.8)
va2 a2 0 1.8
vb1 b1 0 0
x1 a1 a2 b1 vgnd_node vnb_node vpb_node vpwr_node y sky130_fd_sc_hd__a21oi_1
c1 y 0 6.08965f

.control
tran 0.5p 7n 0 0.5p
let supply = -(v(vpwr_node)*i(vdd_core) + v(vpb_node)*i(vdd_well))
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
let extended = 10 * window
let end_time = time[length(time) - 1]
meas tran energy integ supply from=0 to=$&window
meas tran tail integ supply from=$&window to=$&extended
echo "TAIL $&window $&extended $&end_time $&energy $&tail"
.endc
.end
