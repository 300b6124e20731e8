* Second simulation of the comparator path from a[3] rising to eq rising, at tt_025C_1v80
* The slew at a[3] is 0.1 ns from 20 to 80%, so the rail-to-rail ramp is 0.1666667 ns, and
* eq carries 10 fF, as in OpenSTA's path report.
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "../sky130_fd_sc_hd__inv_1.spice"
.include "../sky130_fd_sc_hd__nand2_1.spice"
.include "../sky130_fd_sc_hd__a21oi_1.spice"
.include "../sky130_fd_sc_hd__o2bb2ai_1.spice"
.temp 25
.option noinit rshunt=1e18

vdd_core vpwr_node 0 1.8
vdd_well vpb_node 0 1.8
vss_core vgnd_node 0 0
vss_well vnb_node 0 0

* primary input
va3 a3 0 pwl(0 0 10p 0 176.6667p 1.8)

* side inputs of the path stages
* These follow the sidecar state of each stage's arc, not the design's logic, so _70_/A2
* sits high although _68_ would hold _28_ low with b[3] low.
v02 n02 0 0
va4 a4 0 0
vb3 b3 0 0
v28 n28 0 1.8
v29 n29 0 0
v36 n36 0 1.8
v15 n15 0 1.8
v12 n12 0 0
v33 n33 0 1.8

* path stages
x44 a3 vgnd_node vnb_node vpb_node vpwr_node n04 sky130_fd_sc_hd__inv_1
x63 n02 a4 n04 b3 vgnd_node vnb_node vpb_node vpwr_node n23 sky130_fd_sc_hd__o2bb2ai_1
x64 n23 vgnd_node vnb_node vpb_node vpwr_node n24 sky130_fd_sc_hd__inv_1
x70 n24 n28 n29 vgnd_node vnb_node vpb_node vpwr_node n30 sky130_fd_sc_hd__a21oi_1
x78 n30 n36 vgnd_node vnb_node vpb_node vpwr_node n37 sky130_fd_sc_hd__nand2_1
x79 n15 n37 n12 vgnd_node vnb_node vpb_node vpwr_node n38 sky130_fd_sc_hd__a21oi_1
x81 n33 n38 vgnd_node vnb_node vpb_node vpwr_node n39 sky130_fd_sc_hd__nand2_1
x82 n39 vgnd_node vnb_node vpb_node vpwr_node eq sky130_fd_sc_hd__inv_1
c_eq eq 0 10f

* fanout ties
v26 n26 0 0
va2 a2 0 1.8
v09 n09 0 1.8
v00 n00 0 1.8
va7 a7 0 1.8

* fanout cells on the path nets
x67 n04 b3 vgnd_node vnb_node vpb_node vpwr_node n27 sky130_fd_sc_hd__nand2_1
x65 a2 n09 n23 vgnd_node vnb_node vpb_node vpwr_node n25 sky130_fd_sc_hd__a21oi_1
x71 n26 n30 vgnd_node vnb_node vpb_node vpwr_node n31 sky130_fd_sc_hd__nand2_1
x80 n00 a7 n38 vgnd_node vnb_node vpb_node vpwr_node lt sky130_fd_sc_hd__a21oi_1

* fanout loads
* The loads are the mean pin capacitances of _68_/A on _27_, _77_/A and _66_/B on _25_
* and _72_/A2 on _31_. Nothing in the design reads lt, so it carries only the port's 10 fF.
c_27 n27 0 2.4230389f
c_25 n25 0 4.8971861f
c_31 n31 0 2.3631917f
c_lt lt 0 10f

.control
option gmin=1e-12 method=gear reltol=1e-4 trtol=1 itl1=1000
tran 0.5p 2n 0 0.5p

meas tran delay trig v(a3) val=0.9 rise=1 targ v(eq) val=0.9 rise=1

meas tran cross_44 when v(n04)=0.9 fall=1
meas tran cross_63 when v(n23)=0.9 rise=1
meas tran cross_64 when v(n24)=0.9 fall=1
meas tran cross_70 when v(n30)=0.9 rise=1
meas tran cross_78 when v(n37)=0.9 fall=1
meas tran cross_79 when v(n38)=0.9 rise=1
meas tran cross_81 when v(n39)=0.9 fall=1
meas tran cross_82 when v(eq)=0.9 rise=1

echo "path_delay $&delay $&cross_44 $&cross_63 $&cross_64 $&cross_70 $&cross_78 $&cross_79 $&cross_81 $&cross_82"
.endc
.end
