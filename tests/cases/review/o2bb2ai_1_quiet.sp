* o2bb2ai_1 A1_N fall with A2_N high and B1 and B2 low at tt_n40C_1v20, 0.01 ns
* Y stays high. The supply energy up to the last time the supply current falls through
* 1% and 0.1% of its peak.
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "../sky130_fd_sc_hd__o2bb2ai_1.spice"
.temp -40

vpwr vpwr 0 1.2
vpb vpb 0 1.2
vgnd vgnd 0 0
vnb vnb 0 0
va2_n a2_n 0 1.2
vb1 b1 0 0
vb2 b2 0 0
va1_n a1_n 0 pwl(0 1.2 10p 1.2 26.6667p 0)
x1 a1_n a2_n b1 b2 vgnd vnb vpb vpwr y sky130_fd_sc_hd__o2bb2ai_1
c1 y 0 1f

.control
option method=gear
tran 1p 20n 0 1p
let supply = abs(i(vpwr) + i(vpb))
meas tran peak max supply
foreach share 0.01 0.001
let level = $share * peak
meas tran quiet when supply=$&level fall=last
meas tran q_vpwr integ i(vpwr) from=0 to=$&quiet
meas tran q_vpb integ i(vpb) from=0 to=$&quiet
let energy = -1.2 * (q_vpwr + q_vpb) * 1e15
echo "QUIET $share $&quiet $&energy"
end
.endc
.end
