* {tag}
{levels}
alter @vin_{pin}[pwl] = [ {ramp_points} ]
{loads}
option gmin={gmin} method={method} reltol={reltol} trtol={trtol} itl1={itl1} sparse
tran {step} {stop} 0 {step}
let points = length(time)
let end_time = time[points - 1]
let supply = abs(i(vpwr) + i(vpb))
meas tran peak max supply from=0 to=$&end_time
let quiet_level = {quiet_fraction} * peak
let last_supply = supply[points - 1]
if last_supply lt quiet_level
meas tran quiet when supply=$&quiet_level fall=last
let window = quiet
if window lt {ramp_end}
let window = {ramp_end}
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
{output_measures}
echo "UXTC {tag} $&quiet $&window $&charge_vpwr $&charge_vpb $&end_time $&points {output_values}"
else
echo "UXTC {tag}.busy $&end_time $&points"
end
destroy all
