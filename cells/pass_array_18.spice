* Pass array on the 1.8 V rail
.subckt pass_array_18 D G S B
* 20 slices, 4000 um: Vdsat under 0.27 V and gds/gm 0.02 at 10 mA, VDS 0.42 V, ss_cold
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
X10 D G S B pass_unit
X11 D G S B pass_unit
X12 D G S B pass_unit
X13 D G S B pass_unit
X14 D G S B pass_unit
X15 D G S B pass_unit
X16 D G S B pass_unit
X17 D G S B pass_unit
X18 D G S B pass_unit
X19 D G S B pass_unit
.ends pass_array_18
