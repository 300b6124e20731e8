name = "sky130_fd_sc_hd"
pdk = "sky130A"
liberty = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
lef = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
models = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
mag = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/mag"
