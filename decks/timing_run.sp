* {tag}
{levels}
alter @vin_{pin}[pulse] = [ {from} {to} {start} {ramp} {ramp} {width} {period} ]
alter cload_{output} {load}
tran {step} {stop} 0 {step}
meas tran delay trig v({pin}) val={input_mid} {input_edge}=1 targ v({output}) val={output_mid} {output_edge}=1
meas tran slew_first when v({output})={first_level} {output_edge}=1
meas tran slew_last when v({output})={last_level} {output_edge}=1
meas tran charge_vpwr integ i(vpwr) from=0 to={stop}
meas tran charge_vpb integ i(vpb) from=0 to={stop}
let settled = v({output})[length(v({output})) - 1]
echo "UXTC {tag} $&delay $&slew_first $&slew_last $&charge_vpwr $&charge_vpb $&settled"
destroy all
