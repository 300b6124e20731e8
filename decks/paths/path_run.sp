* {tag}
option gmin={gmin} method={method} reltol={reltol} trtol={trtol} itl1={itl1} sparse
tran {step} {stop} 0 {step}
let points = length(time)
let end_time = time[points - 1]
{crossings}
echo "UXTC {tag} $&end_time {values}"
destroy all
