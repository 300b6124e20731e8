let supply_current = abs(i(vpwr) + i(vpb))
meas tran peak max supply_current from=0 to=$&end_time
let settled_level = {settled_fraction} * peak + {leakage_current}
let last_current = supply_current[points - 1]
if last_current lt settled_level
meas tran settled when supply_current=$&settled_level fall=last
if settled gt window
let window = settled
end
else
let reached = 0
end
