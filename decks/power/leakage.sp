* {tag}
{levels}
* KLU converges the cold, low-supply states where Sparse 1.3 does not. The switch from
* the operating point to the transient disturbs the first 0.2 ns, so we average the
* second half only.
option gmin={gmin} reltol={reltol} itl1={itl1} method=gear klu
tran {step} {stop} 0 {step}
let power = -({power_terms})
meas tran average avg power from={settled} to={stop}
echo "UXTC {tag} $&average"
destroy all
