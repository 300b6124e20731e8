* uxtc power check of {cell} at {point}
.lib "{models}" {process}
.include "{netlist}"
.temp {temp}

* supplies
vpwr VPWR 0 dc {vdd}
vpb VPB 0 dc {vdd}
vgnd VGND 0 dc 0
vnb VNB 0 dc 0

* inputs
{sources}

xcell {ports} {cell}

* loads
{loads}
.end
