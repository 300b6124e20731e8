* {tag}
{levels}
option gmin={gmin}
op
let power = -({power_terms})
echo "UXTC {tag} $&power"
destroy all
