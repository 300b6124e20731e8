* {tag}
{levels}
alter @vin_{pin}[pwl] = [ {ramp_points} ]
{loads}
option gmin={gmin} method={method} reltol={reltol} trtol={trtol} itl1={itl1} sparse
tran {step} {stop} 0 {step}
let points = length(time)
let end_time = time[points - 1]
let crossed = 1
{crossings}
if crossed eq 1
let supply = abs(i(vpwr) + i(vpb))
meas tran peak max supply from=0 to=$&end_time
let quiet_level = {quiet_fraction} * peak
let last_supply = supply[points - 1]
if last_supply lt quiet_level
meas tran delay trig v({pin}) val={input_mid} {input_edge}=1 targ v({output}) val={output_mid} {output_edge}=1
meas tran quiet when supply=$&quiet_level fall=last
let window = {ramp_end}
{edges}
if window lt quiet
let window = quiet
end
if window lt {minimum_window}
let window = {minimum_window}
end
let window_end = window
if window_end gt end_time
let window_end = end_time
end
meas tran charge_vpwr integ i(vpwr) from=0 to=$&window_end
meas tran charge_vpb integ i(vpb) from=0 to=$&window_end
meas tran charge_input integ i(vin_{pin}) from=0 to=$&window_end
meas tran total_vpwr integ i(vpwr) from=0 to=$&end_time
meas tran total_vpb integ i(vpb) from=0 to=$&end_time
echo "UXTC {tag} $&delay $&window $&quiet $&charge_vpwr $&charge_vpb $&charge_input $&total_vpwr $&total_vpb $&end_time $&points {edge_values}"
else
echo "UXTC {tag}.busy $&end_time $&points"
end
else
echo "UXTC {tag}.still $&end_time $&points {settled_values}"
end
destroy all
