* {tag}
{levels}
alter @vin_{pin}[pulse] = [ {from} {to} {start} {ramp} {ramp} {width} {period} ]
alter cload_{output} {load}
tran {step} {stop} 0 {step}
meas tran charge_input integ i(vin_{pin}) from=0 to={stop}
echo "UXTC {tag} $&charge_input"
destroy all
