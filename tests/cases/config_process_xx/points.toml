# A process that the kit's combined models do not hold, which ngspice refuses when it
# sources the circuit.

[[point]]
name = "xx_025C_1v80"
process = "xx"
vdd = 1.8
temp = 25
