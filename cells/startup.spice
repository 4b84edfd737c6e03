* Bandgap start-up and bias-ok detector
.subckt startup VIN33 VIN18 VSS ENL RSEL RSELB VBG KICK IBSU BOK BOKB SELOK

* Core current sense
* 1.87 MOhm puts the IBSU voltage at 1.34 VBG or more, least at trim word 0 and -40 C. At word 31 and
* 85 C it reaches 2.7 V, and at VIN33 3.0 V the IBSU cascode clips it near 2.55 V. Keep it rppd like
* the PTAT resistor, so the ratio holds over the resistor corners.
XRS1 IBSU rs1 VSS rppd w=0.5u l=90u b=9
XRS2 rs1 rs2 VSS rppd w=0.5u l=90u b=9
XRS3 rs2 rs3 VSS rppd w=0.5u l=90u b=9
XRS4 rs3 rs4 VSS rppd w=0.5u l=90u b=9

* Hysteresis of the current check
* 117 kOhm adds 6 % to the sense voltage once curok is high, so the core current must fall about 7 %
* below its trip point before the check clears
XRS5 rs4 VSS VSS rppd w=0.5u l=22u b=9
* shorts the hysteresis segment while curok is low, a few kOhm at full gate drive
XNHS rs4 curb VSS VSS sg13_hv_nmos w=1u l=1u ng=1

* Comparator bias, present before the core runs
* 0.5u/200u with its gate at VSS gives about 0.25 uA at 3.3 V
XPW nb VSS VIN33 VIN33 sg13_hv_pmos w=0.5u l=200u ng=1
XNW nb nb VSS VSS sg13_hv_nmos w=2u l=8u ng=1
XNTS tails nb VSS VSS sg13_hv_nmos w=1u l=8u ng=1
XNT33 tail33 nb VSS VSS sg13_hv_nmos w=1u l=8u ng=1
XNT18 tail18 nb VSS VSS sg13_hv_nmos w=1u l=8u ng=1

* Core current comparator, IBSU voltage against VBG
XNAS das IBSU tails VSS sg13_hv_nmos w=4u l=2u ng=1
XNBS os VBG tails VSS sg13_hv_nmos w=4u l=2u ng=1
XPAS das das VIN33 VIN33 sg13_hv_pmos w=2u l=4u ng=1
XPBS os das VIN33 VIN33 sg13_hv_pmos w=2u l=4u ng=1
* tenth of the tail holds the output low while both inputs sit at zero
XNPS os nb VSS VSS sg13_hv_nmos w=1u l=80u ng=1
XPI0 curb os VIN33 VIN33 sg13_hv_pmos w=1u l=1u ng=1
XNI0 curb os VSS VSS sg13_hv_nmos w=1u l=4u ng=1
* same edge on the hysteresis loop of the current check
XCBC curb VSS cap_cmim w=10u l=10u
XPI1 curok curb VIN33 VIN33 sg13_hv_pmos w=1u l=1u ng=1
XNI1 curok curb VSS VSS sg13_hv_nmos w=1u l=1u ng=1

* Kick
* 0.5u/10u limits the kick to a few uA at full VIN33
XPK KICK curok VIN33 VIN33 sg13_hv_pmos w=0.5u l=10u ng=1

* VIN33 divider, 2.6 V rising and 2.5 V falling against VBG
XR33T1 VIN33 d33a VSS rhigh w=1u l=100u b=9
XR33T2 d33a d33b VSS rhigh w=1u l=100u b=9
XR33T3 d33b d33c VSS rhigh w=1u l=100u b=9
XR33T4 d33c tap33 VSS rhigh w=1u l=100u b=9
XR33B1 tap33 d33d VSS rhigh w=1u l=100u b=9
XR33B2 d33d d33e VSS rhigh w=1u l=100u b=9
XR33B3 d33e hys33 VSS rhigh w=1u l=38u b=9
XR33H hys33 VSS VSS rhigh w=1u l=15u b=9
* shorts the hysteresis segment while VIN33 is low
XNH33 hys33 v33b VSS VSS sg13_hv_nmos w=1u l=1u ng=1

* VIN18 divider, 1.45 V rising and 1.40 V falling, on only when RSEL is high
XR18T1 VIN18 tap18 VSS rhigh w=1u l=134u b=9
XR18B1 tap18 d18a VSS rhigh w=1u l=100u b=9
XR18B2 d18a d18b VSS rhigh w=1u l=100u b=9
XR18B3 d18b hys18 VSS rhigh w=1u l=72u b=9
XR18H hys18 en18 VSS rhigh w=1u l=31u b=9
XNH18 hys18 v18b en18 VSS sg13_hv_nmos w=1u l=1u ng=1
XNE18 en18 RSEL VSS VSS sg13_hv_nmos w=1u l=1u ng=1

* VIN33 comparator
* 4u/2u pair in weak inversion keeps the offset near 3 mV
XNA33 da33 tap33 tail33 VSS sg13_hv_nmos w=4u l=2u ng=1
XNB33 o33 VBG tail33 VSS sg13_hv_nmos w=4u l=2u ng=1
XPA33 da33 da33 VIN33 VIN33 sg13_hv_pmos w=2u l=4u ng=1
XPB33 o33 da33 VIN33 VIN33 sg13_hv_pmos w=2u l=4u ng=1
* Holds the output at "VIN33 low" while the core current check is low, so that the comparator
* reads VIN33 only against a VBG in range. Without it the comparator reads VIN33 ok from 1.7 V at
* ss_cold against a VBG still on its way up, and clears some 50 ns after curok rises, a runt on
* SELOK that sets the VMAX18 selector. Minimum size, it overpowers the sub-uA output.
XNG33 o33 curb VSS VSS sg13_hv_nmos w=1u l=1u ng=1

* VIN18 comparator
XNA18 da18 tap18 tail18 VSS sg13_hv_nmos w=4u l=2u ng=1
XNB18 o18 VBG tail18 VSS sg13_hv_nmos w=4u l=2u ng=1
XPA18 da18 da18 VIN33 VIN33 sg13_hv_pmos w=2u l=4u ng=1
XPB18 o18 da18 VIN33 VIN33 sg13_hv_pmos w=2u l=4u ng=1

* Comparator buffers
* long NMOS keeps leakage low from the comparator low level near 0.4 V
XPI2 v33b o33 VIN33 VIN33 sg13_hv_pmos w=1u l=1u ng=1
XNI2 v33b o33 VSS VSS sg13_hv_nmos w=1u l=4u ng=1
* About 150 fF slows the edge that closes each hysteresis loop to some 100 ns. Without it the
* regenerative flip at ss_cold stopped a power-up with "timestep too small" as VIN33 crossed 2.6 V.
XCB33 v33b VSS cap_cmim w=10u l=10u
XPI3 v33ok v33b VIN33 VIN33 sg13_hv_pmos w=1u l=1u ng=1
XNI3 v33ok v33b VSS VSS sg13_hv_nmos w=1u l=1u ng=1
XPI4 v18b o18 VIN33 VIN33 sg13_hv_pmos w=1u l=1u ng=1
XNI4 v18b o18 VSS VSS sg13_hv_nmos w=1u l=4u ng=1
* same edge on the VIN18 hysteresis loop
XCB18 v18b VSS cap_cmim w=10u l=10u
XPI5 v18ok v18b VIN33 VIN33 sg13_hv_pmos w=1u l=1u ng=1
XNI5 v18ok v18b VSS VSS sg13_hv_nmos w=1u l=1u ng=1

* Rail term, VIN18 ok or 3.3 V rail selected
XPO1 nor18a v18ok VIN33 VIN33 sg13_hv_pmos w=2u l=1u ng=1
XPO2 nor18 RSELB nor18a VIN33 sg13_hv_pmos w=2u l=1u ng=1
XNO1 nor18 v18ok VSS VSS sg13_hv_nmos w=1u l=1u ng=1
XNO2 nor18 RSELB VSS VSS sg13_hv_nmos w=1u l=1u ng=1
XPI6 railok nor18 VIN33 VIN33 sg13_hv_pmos w=1u l=1u ng=1
XNI6 railok nor18 VSS VSS sg13_hv_nmos w=1u l=1u ng=1

* Bias-ok gate
XPN1 nandb ENL VIN33 VIN33 sg13_hv_pmos w=1u l=1u ng=1
XPN2 nandb curok VIN33 VIN33 sg13_hv_pmos w=1u l=1u ng=1
XPN3 nandb v33ok VIN33 VIN33 sg13_hv_pmos w=1u l=1u ng=1
XPN4 nandb railok VIN33 VIN33 sg13_hv_pmos w=1u l=1u ng=1
XNN1 nandb ENL nn1 VSS sg13_hv_nmos w=2u l=1u ng=1
XNN2 nn1 curok nn2 VSS sg13_hv_nmos w=2u l=1u ng=1
XNN3 nn2 v33ok nn3 VSS sg13_hv_nmos w=2u l=1u ng=1
XNN4 nn3 railok nn4 VSS sg13_hv_nmos w=2u l=1u ng=1

* Rise delay of bias ok
* Delay the rise of BOK by about 40 us with a tail-sized sink into 4.7 pF. The VIN33 comparator
* is slower than the current check while VBG comes up, and the amplifier's filtered bias and
* integrator reset level need that long to settle once the core current is in range.
XNDL nn4 nb VSS VSS sg13_hv_nmos w=1u l=8u ng=1
XCDL nandb VSS cap_cmim w=56u l=56u

* Selector enable: SELOK = AND(curok, v33ok)
* The VMAX18 selector in rail_driver may act only once its comparator has bias and headroom.
* Neither the rail term nor the enable enters, so the selector keeps working while VIN18 collapses.
* minimum gates on VIN33
XPS1 selb curok VIN33 VIN33 sg13_hv_pmos w=1u l=1u ng=1
XPS2 selb v33ok VIN33 VIN33 sg13_hv_pmos w=1u l=1u ng=1
XNS1 selb curok ns1 VSS sg13_hv_nmos w=1u l=1u ng=1
XNS2 ns1 v33ok VSS VSS sg13_hv_nmos w=1u l=1u ng=1
XPS3 SELOK selb VIN33 VIN33 sg13_hv_pmos w=1u l=1u ng=1
XNS3 SELOK selb VSS VSS sg13_hv_nmos w=1u l=1u ng=1

* Output buffers
XPI7 BOK nandb VIN33 VIN33 sg13_hv_pmos w=2u l=1u ng=1
XNI7 BOK nandb VSS VSS sg13_hv_nmos w=2u l=1u ng=1
XPI8 BOKB BOK VIN33 VIN33 sg13_hv_pmos w=2u l=1u ng=1
XNI8 BOKB BOK VSS VSS sg13_hv_nmos w=2u l=1u ng=1
.ends startup
