* mux2_2 A1 rise to X with A0 low and S high at tt_n40C_1v80, 0.01 ns and 0.297556 pF
* The internal energy to the characteriser's window at three maximum steps, first at
* ngspice's default truncation error control and then at reltol 1e-4 and trtol 1.
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "../sky130_fd_sc_hd__mux2_2.spice"
.temp -40

vpwr vpwr 0 1.8
vpb vpb 0 1.8
vgnd vgnd 0 0
vnb vnb 0 0
va0 a0 0 0
vs s 0 1.8
va1 a1 0 pwl(0 0 10p 0 26.6667p 1.8)
x1 a0 a1 s vgnd vnb vpb vpwr x sky130_fd_sc_hd__mux2_2
c1 x 0 0.297556p

.control
option method=gear gmin=1e-12
foreach tolerances 0 1
if $tolerances eq 1
option reltol=1e-4 trtol=1
end
foreach step 37p 18.5p 9p
tran $step 12n 0 $step
meas tran lower when v(x)=0.36 rise=1
meas tran upper when v(x)=1.44 rise=1
let window = upper + 3 * (upper - lower) / 0.6
meas tran q_vpwr integ i(vpwr) from=0 to=$&window
meas tran q_vpb integ i(vpb) from=0 to=$&window
let internal = (-1.8 * (q_vpwr + q_vpb) - 0.297556e-12 * 1.8 * 1.8) * 1e15
let points = length(time)
echo "TRUNCATION $tolerances $step $&internal $&points"
destroy all
end
end
.endc
.end
