# One point just past the models' coldest temperature and one at it.

[[point]]
name = "tt_n41C_1v80"
process = "tt"
vdd = 1.8
temp = -41

[[point]]
name = "tt_n40C_1v80"
process = "tt"
vdd = 1.8
temp = -40
