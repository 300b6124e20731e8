meas tran middle_{node} when v({node})={middle} {edge}=1
meas tran first_{node} when v({node})={first_level} {edge}=1
meas tran last_{node} when v({node})={last_level} {edge}=1
let settled_{node} = v({node})[points - 1]
