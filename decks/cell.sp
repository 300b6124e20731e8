* uxtc circuit of {cell} at {point}
.lib "{models}" {process}
.include "{netlist}"
.temp {temp}
* A 1e-18 S shunt from every node to ground gives the nodes between off stacked devices a
* DC path, which the leakage operating point at gmin 1e-18 needs. It sits far below the
* transients' gmin of 1e-12.
.option noinit rshunt=1e18

* supplies
vpwr VPWR 0 dc {vdd}
vpb VPB 0 dc {vdd}
vgnd VGND 0 dc 0
vnb VNB 0 dc 0

* inputs
{sources}

xdut {ports} {cell}

* loads
{loads}
.end
