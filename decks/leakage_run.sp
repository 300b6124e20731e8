* {tag}
{levels}
option gmin={gmin} reltol={reltol} itl1={itl1}
op
let power = -({power_terms})
echo "UXTC {tag} $&power"
destroy all
