* Pass array on the 3.3 V rail
.subckt pass_array_33 D G S B
* 10 slices, 2000 um: VDS under 0.15 V at 10 mA with VSG 1.45 V at the dropout point, half the gate load of the 1.8 V array
X0 D G S B pass_unit
X1 D G S B pass_unit
X2 D G S B pass_unit
X3 D G S B pass_unit
X4 D G S B pass_unit
X5 D G S B pass_unit
X6 D G S B pass_unit
X7 D G S B pass_unit
X8 D G S B pass_unit
X9 D G S B pass_unit
.ends pass_array_33
