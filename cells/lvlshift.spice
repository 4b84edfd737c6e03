* DVDD to VIN33 level shifter
.subckt lvlshift A Y YB DVDD VIN33 VSS

* Invert the input on DVDD
* minimum lv inverter, it drives only one hv gate
XMI1 AB A DVDD DVDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMI2 AB A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* Pull-downs driven from DVDD
* wide so that 1.08 V of gate drive at ss, -40 C still overpowers the weak pull-ups
XMN1 X1 A VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2
XMN2 X2 AB VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2

* Cross-coupled pull-ups
* long and narrow to keep the contest with the pull-downs short
XMP1 X1 X2 VIN33 VIN33 sg13_hv_pmos w=0.3u l=1u ng=1
XMP2 X2 X1 VIN33 VIN33 sg13_hv_pmos w=0.3u l=1u ng=1

* Set the latch to Y = 0 while DVDD is absent
* The capacitor lifts X1 with a rising VIN33, and the keeper then holds X2 low. With DVDD at 0 V
* both pull-downs are off, so this state is held without static current. The keeper is weak
* so that X1 falling well below its threshold releases it.
XC1 VIN33 X1 cap_cmim w=5u l=5u
XMN3 X2 X1 VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1
* Holds X2 low against the rising VIN33 as XC1 lifts X1, and gives the latch node a capacitance of
* its own. Without it a power-up at ss_cold stopped with "timestep too small" at X1.
XC2 X2 VSS cap_cmim w=5u l=5u

* Buffer the outputs on VIN33
* small inverters, the next stage is a few switch gates
XMO1 Y X1 VIN33 VIN33 sg13_hv_pmos w=2u l=0.45u ng=1
XMO2 Y X1 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMO3 YB X2 VIN33 VIN33 sg13_hv_pmos w=2u l=0.45u ng=1
XMO4 YB X2 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
.ends lvlshift
