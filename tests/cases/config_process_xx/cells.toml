[[cell]]
name = "sky130_fd_sc_hd__inv_1"
class = "simple inverting"
inputs = ["A"]
outputs = [{ name = "Y", function = "!A" }]
