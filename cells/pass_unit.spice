* Pass device slice
.subckt pass_unit D G S B
* 200 um in 20 fingers of 10 um: one slice of the array, short L for low Cgg per mA
XM1 D G S B sg13_hv_pmos w=200u l=0.45u ng=20
.ends pass_unit
