meas tran first_{name} when v({output})={first_level} {output_edge}=1
meas tran last_{name} when v({output})={last_level} {output_edge}=1
let transition_{name} = last_{name} - first_{name}
let reach_{name} = last_{name} + {window_edges} * transition_{name} / {slew_span}
if reach_{name} gt window
let window = reach_{name}
end
