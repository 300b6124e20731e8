* {tag}
{levels}
* KLU converges the cold, low-supply states where Sparse 1.3 falls back to a transient op
option gmin={gmin} reltol={reltol} itl1={itl1} klu
op
let power = -({power_terms})
echo "UXTC {tag} $&power"
destroy all
