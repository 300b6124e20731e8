* {tag}
{levels}
alter @vin_{pin}[pwl] = [ {ramp} ]
{loads}
option gmin={gmin} method=gear reltol={reltol} trtol={trtol} itl1={itl1} sparse
tran {step} {stop} 0 {step}
let points = length(time)
let end_time = time[points - 1]
let supply_power = -(v(VPWR)*i(vpwr) + v(VPB)*i(vpb))
let window = {ramp_end}
let reached = 1
{window_rule}
if window lt {minimum_window}
let window = {minimum_window}
end
if window gt end_time
let reached = 0
end
if reached eq 1
meas tran energy integ supply_power from=0 to=$&window
echo "UXTC {tag} $&energy $&window"
else
echo "UXTC {tag}.short $&end_time"
end
destroy all
