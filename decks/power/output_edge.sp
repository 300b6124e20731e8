let final_{name} = v({output})[points - 1]
if final_{name} {short_of} {last_level}
let reached = 0
else
meas tran first_{name} when v({output})={first_level} {edge}=1
meas tran last_{name} when v({output})={last_level} {edge}=1
let reach_{name} = last_{name} + {window_edges} * (last_{name} - first_{name}) / {slew_span}
if reach_{name} gt window
let window = reach_{name}
end
end
