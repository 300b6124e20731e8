* uxtc path {path} of {design} at {point}
.lib "{models}" {process}
{includes}
.temp {temp}
* The node shunt of the characteriser's circuit, so that both see the same nodes
.option noinit rshunt=1e18

* supplies
vpwr VPWR 0 dc {vdd}
vpb VPB 0 dc {vdd}
vgnd VGND 0 dc 0
vnb VNB 0 dc 0

* primary input
vin p0 0 pwl({ramp_points})

* path stages
{stages}

* other fanouts of the path nets
{fanouts}

* loads
{loads}
.end
