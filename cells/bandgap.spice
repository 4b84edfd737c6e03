* Bandgap reference and bias
.subckt bandgap VIN33 VSS T0 T1 T2 T3 T4 T0B T1B T2B T3B T4B HOLD KICK VBG VREF IBAMP IBDRV IBSU

* PMOS mirror, one unit is 1 uA
* 8u/40u per unit puts the mirror at about 0.3 V overdrive for matching and low flicker
XPA  pa  vpg VIN33 VIN33 sg13_hv_pmos w=24u l=40u ng=3
XPB  pb  vpg VIN33 VIN33 sg13_hv_pmos w=24u l=40u ng=3
XPC  pc  vpg VIN33 VIN33 sg13_hv_pmos w=48u l=40u ng=6
XPAM pam vpg VIN33 VIN33 sg13_hv_pmos w=40u l=40u ng=5
XPDR pdr vpg VIN33 VIN33 sg13_hv_pmos w=8u l=40u ng=1
XPSU psu vpg VIN33 VIN33 sg13_hv_pmos w=8u l=40u ng=1

* Cascodes
* 8u/2u per unit keeps the cascode VSG low so the mirror keeps its headroom at 2.75 V
XCA  KICK vcp pa  VIN33 sg13_hv_pmos w=24u l=2u ng=3
XCB  vpg  vcp pb  VIN33 sg13_hv_pmos w=24u l=2u ng=3
XCC  VBG  vcp pc  VIN33 sg13_hv_pmos w=48u l=2u ng=6
XCAM IBAMP vcp pam VIN33 sg13_hv_pmos w=40u l=2u ng=5
XCDR IBDRV vcp pdr VIN33 sg13_hv_pmos w=8u l=2u ng=1
XCSU IBSU vcp psu VIN33 sg13_hv_pmos w=8u l=2u ng=1

* Mirror gate filter
* 1.9 pF holds VSG against supply ripple and sets the dominant pole of the core
XCG VIN33 vpg cap_cmim w=36u l=36u

* Cascode bias
* 2u/30u diode sits about 0.4 V above the cascode VSG, which is the mirror VSD
XPBI vcp vcp VIN33 VIN33 sg13_hv_pmos w=2u l=30u ng=1
* 1.9 pF to VIN33 keeps the six cascode gates on their VSG through supply and kick edges
XCP VIN33 vcp cap_cmim w=36u l=36u
* Quarter of N1 on its own npn
XNBI vcp KICK qb VSS sg13_hv_nmos w=30u l=20u ng=3
XQB qb qb VSS VSS npn13G2 Nx=1 selft=0

* NMOS pair
* 2400 um2 each keeps offset and flicker low, as both are gained by R2/R1
XN1 KICK KICK q1 VSS sg13_hv_nmos w=120u l=20u ng=12
XN2 vpg  KICK r1t VSS sg13_hv_nmos w=120u l=20u ng=12

* Unit npn
XQ1 q1 q1 VSS VSS npn13G2 Nx=1 selft=0

* Eight npn for delta VBE
XQ8A q8 q8 VSS VSS npn13G2 Nx=1 selft=0
XQ8B q8 q8 VSS VSS npn13G2 Nx=1 selft=0
XQ8C q8 q8 VSS VSS npn13G2 Nx=1 selft=0
XQ8D q8 q8 VSS VSS npn13G2 Nx=1 selft=0
XQ8E q8 q8 VSS VSS npn13G2 Nx=1 selft=0
XQ8F q8 q8 VSS VSS npn13G2 Nx=1 selft=0
XQ8G q8 q8 VSS VSS npn13G2 Nx=1 selft=0
XQ8H q8 q8 VSS VSS npn13G2 Nx=1 selft=0

* PTAT resistor
* 15.9 kOhm fixed part, 2u wide like R2 for ratio matching
XR1 r1t tr4 VSS rppd w=2u l=123u

* Trim segments, binary in body length from a 148 Ohm step, 165 Ohm with the heads
* each set bit shorts its segment, so a higher code gives a higher VBG
XRT4 tr4 tr3 VSS rppd w=4u l=36.2u
XRT3 tr3 tr2 VSS rppd w=4u l=18.1u
XRT2 tr2 tr1 VSS rppd w=4u l=9.06u
XRT1 tr1 tr0 VSS rppd w=4u l=4.54u
XRT0 tr0 q8 VSS rppd w=4u l=2.28u

* Trim switches
* 100u/0.5u gives about 20 Ohm, small against the smallest segment
XST4 tr4 T4 tr3 VSS sg13_hv_nmos w=100u l=0.5u ng=10
XST3 tr3 T3 tr2 VSS sg13_hv_nmos w=100u l=0.5u ng=10
XST2 tr2 T2 tr1 VSS sg13_hv_nmos w=100u l=0.5u ng=10
XST1 tr1 T1 tr0 VSS sg13_hv_nmos w=100u l=0.5u ng=10
XST0 tr0 T0 q8 VSS sg13_hv_nmos w=100u l=0.5u ng=10

* Output branch
XR2A VBG r2a VSS rppd w=2u l=100u
XR2B r2a r2b VSS rppd w=2u l=100u
XR2C r2b r2c VSS rppd w=2u l=100u
XR2D r2c r2d VSS rppd w=2u l=100u
XR2E r2d q3 VSS rppd w=2u l=19u
XQ3 q3 q3 VSS VSS npn13G2 Nx=1 selft=0

* Divider to 0.5 V
XRA VBG tap VSS rppd w=1u l=94u b=15
XRB tap VSS VSS rppd w=1u l=100u b=15

* Reference filter
XRF tap VREF VSS rhigh w=1u l=87u b=9
XCF1 VREF VSS cap_cmim w=74u l=74u
XCF2 VREF VSS cap_cmim w=74u l=74u
XCF3 VREF VSS cap_cmim w=74u l=74u
XCF4 VREF VSS cap_cmim w=74u l=74u
XCF5 VREF VSS cap_cmim w=74u l=74u
XCF6 VREF VSS cap_cmim w=74u l=74u
XCF7 VREF VSS cap_cmim w=74u l=74u
XCF8 VREF VSS cap_cmim w=74u l=74u
XCF9 VREF VSS cap_cmim w=74u l=74u
XCF10 VREF VSS cap_cmim w=74u l=74u
XCF11 VREF VSS cap_cmim w=74u l=74u
XCF12 VREF VSS cap_cmim w=74u l=74u

* Soft-start hold
XNH VREF HOLD VSS VSS sg13_hv_nmos w=1u l=1u ng=1
.ends bandgap
