let supply_current = abs(i(vpwr) + i(vpb))
meas tran peak max supply_current from=0 to=$&end_time
let quiet_level = {quiet_fraction} * peak
let last_current = supply_current[points - 1]
if last_current lt quiet_level
meas tran quiet when supply_current=$&quiet_level fall=last
if quiet gt window
let window = quiet
end
else
let reached = 0
end
