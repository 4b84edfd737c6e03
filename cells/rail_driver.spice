* Rail-select driver and VMAX18 selector
.subckt rail_driver RSEL RSELB BOK BOKB SELOK OUT GATE33 GATE18 VMAX18 VHIGH EN33 EN33B EN18 EN18B IBDRV VIN33 VIN18 VSS

* Bias from IBDRV
* long devices for a clean 1 uA mirror in weak inversion
XMB1 IBDRV IBDRV VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XMB2 NP IBDRV VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XMB3 NP NP VIN33 VIN33 sg13_hv_pmos w=2u l=4u ng=1

* Divide OUT and VIN18 by two
* 1 MOhm each side keeps the load on OUT and VIN18 near 1 uA and the input common mode
* below 1.25 V, where the PMOS pair has headroom at VIN33 3.0 V
XRA1 OUT VA VSS rhigh w=0.5u l=40u b=7
XRA2 VA VSS VSS rhigh w=0.5u l=40u b=7
XRB1 VIN18 VB VSS rhigh w=0.5u l=40u b=7
XRB2 VB VSS VSS rhigh w=0.5u l=40u b=7

* Compare OUT with VIN18 - 0.1 V
* The VB side is three times wider, so the pair balances with VA about 60 mV (n Ut ln 3) below VB.
* This gives the 0.1 V margin at the inputs, and OUT = VIN18 = 0 reads as OUT high.
XMT CS NP VIN33 VIN33 sg13_hv_pmos w=2u l=4u ng=1
XMI1 D1 VA CS CS sg13_hv_pmos w=4u l=1u ng=1
XMI2 D2 VB CS CS sg13_hv_pmos w=4u l=1u ng=1
XMI3 D2 VB CS CS sg13_hv_pmos w=4u l=1u ng=1
XMI4 D2 VB CS CS sg13_hv_pmos w=4u l=1u ng=1
* Add about 0.1 uA to the diode side while OUT reads low
* gives about 30 mV of hysteresis at the inputs, so a slow OUT does not chatter at the threshold
XMY1 NY NP VIN33 VIN33 sg13_hv_pmos w=0.5u l=10u ng=1
XMY2 D1 OLB NY VIN33 sg13_hv_pmos w=0.5u l=0.45u ng=1
* mirror load, long for matching
XML1 D1 D1 VSS VSS sg13_hv_nmos w=2u l=2u ng=1
XML2 D2 D1 VSS VSS sg13_hv_nmos w=2u l=2u ng=1

* Gain stage and buffers
* half the bias current is enough to drive one inverter
XMS1 CO NP VIN33 VIN33 sg13_hv_pmos w=1u l=4u ng=1
XMS2 CO D2 VSS VSS sg13_hv_nmos w=2u l=2u ng=1
* minimum inverters
XMS3 OLB CO VIN33 VIN33 sg13_hv_pmos w=1u l=0.45u ng=1
XMS4 OLB CO VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
* About 150 fF slows the edge that closes the hysteresis loop through XMY2 to some 100 ns, as in the
* start-up comparators, where a regenerative flip within picoseconds stopped power-ups.
XCOL OLB VSS cap_cmim w=10u l=10u
XMS5 OL OLB VIN33 VIN33 sg13_hv_pmos w=1u l=0.45u ng=1
XMS6 OL OLB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1

* Sense that GATE33 is off
* The sense reads the gate off below 5 uA of array current while the path is enabled, under a
* third of the array current with no load (the feedback string alone). At 1/500 against 0.25 uA it
* tripped near 125 uA, where the lightest load sits, and Newton failed there. So wide a sense
* discharges D33 slowly, so a second sink is switched in while the path is disabled: the threshold
* is then 50 uA, and a gate that XMP33 has pulled off reads off within some 50 ns.
* 1/20 of the array
XMD33 D33 GATE33 VIN33 VIN33 sg13_hv_pmos w=100u l=0.45u ng=10
* 0.25 uA, the same density as XMB1
XMK33 D33 IBDRV VSS VSS sg13_hv_nmos w=0.5u l=4u ng=1
* 2.25 uA more while EN33 is low, through a minimum switch
XMKS33 D33 EN33B NK33 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMKB33 NK33 IBDRV VSS VSS sg13_hv_nmos w=4.5u l=4u ng=1
* minimum inverter
XMK34 G33OFF D33 VIN33 VIN33 sg13_hv_pmos w=1u l=0.45u ng=1
XMK35 G33OFF D33 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1

* Sense that GATE18 is off
* The thresholds of the GATE33 sense. D18 only reaches VMAX18, so a current-source-loaded inverter
* with a threshold near one NMOS VT lifts it to VIN33.
* 1/20 of the array
XMD18 D18 GATE18 VMAX18 VMAX18 sg13_hv_pmos w=200u l=0.45u ng=20
XMK18 D18 IBDRV VSS VSS sg13_hv_nmos w=0.5u l=4u ng=1
XMKS18 D18 EN18B NK18 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMKB18 NK18 IBDRV VSS VSS sg13_hv_nmos w=4.5u l=4u ng=1
* 1 uA, so G18OFF rises within some 30 ns
XMK19 G18OFF NP VIN33 VIN33 sg13_hv_pmos w=2u l=4u ng=1
XMK20 G18OFF D18 VSS VSS sg13_hv_nmos w=2u l=1u ng=1

* Enable the 3.3 V follower: EN33B = NAND(BOK, G18OFF, RSELB + OLB)
* With RAIL_SEL at 1 the 3.3 V path keeps OUT while the comparator holds the 1.8 V path off, and
* hands over once OUT falls below VIN18 - 0.1 V. With both paths off, VSEL above the 1.8 V rail's
* range let OUT fall to the comparator, the 1.8 V path drove it back up and was cut again, a
* relaxation oscillation of some 45 mV every 8 us at 10 mA.
* minimum gates on VIN33
XMG1 EN33B BOK VIN33 VIN33 sg13_hv_pmos w=1u l=0.45u ng=1
XMG2 EN33B RSELB NG33 VIN33 sg13_hv_pmos w=1u l=0.45u ng=1
XMG9 NG33 OLB VIN33 VIN33 sg13_hv_pmos w=1u l=0.45u ng=1
XMG3 EN33B G18OFF VIN33 VIN33 sg13_hv_pmos w=1u l=0.45u ng=1
XMG4 EN33B BOK N331 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMG5 N331 RSELB N332 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMG10 N331 OLB N332 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMG6 N332 G18OFF VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
* Slow the enable edges to some 20 ns: a sharp edge couples through the off pull into the
* gate and on into the rail through the array's gate capacitance.
XMG7 EN33 EN33B VIN33 VIN33 sg13_hv_pmos w=1u l=4u ng=1
XMG8 EN33 EN33B VSS VSS sg13_hv_nmos w=0.5u l=4u ng=1

* Enable the 1.8 V follower: EN18B = NAND(BOK, RSEL, OL, G33OFF)
* The comparator term acts whatever the state of BOK.
XMH1 EN18B BOK VIN33 VIN33 sg13_hv_pmos w=1u l=0.45u ng=1
XMH2 EN18B RSEL VIN33 VIN33 sg13_hv_pmos w=1u l=0.45u ng=1
XMH3 EN18B OL VIN33 VIN33 sg13_hv_pmos w=1u l=0.45u ng=1
XMH4 EN18B G33OFF VIN33 VIN33 sg13_hv_pmos w=1u l=0.45u ng=1
XMH5 EN18B BOK N181 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMH6 N181 RSEL N182 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMH7 N182 OL N183 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMH8 N183 G33OFF VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
* slow edges as for EN33
XMH9 EN18 EN18B VIN33 VIN33 sg13_hv_pmos w=1u l=4u ng=1
XMH10 EN18 EN18B VSS VSS sg13_hv_nmos w=0.5u l=4u ng=1

* Pull GATE33 off
* swings 3 pF to VIN33 within 100 ns, and holds against the follower's residual drive
XMP33 GATE33 EN33 VIN33 VIN33 sg13_hv_pmos w=4u l=0.45u ng=1

* Supply the VMAX18 domain: VHIGH = max(VIN33, VMAX18)
* Bias-free pair. While VIN33 is present it sits at least 0.5 V above VMAX18 and VHIGH is VIN33.
* While VIN33 is absent or ramping, VHIGH follows VMAX18 and nothing conducts into VIN33.
* 4u for the GATE18 pull at 1 V of gate drive, VIN33 3.0 V against VIN18 1.98 V
XMWA VHIGH VMAX18 VIN33 VHIGH sg13_hv_pmos w=4u l=0.45u ng=1
* only charges the wells of VHIGH
XMWB VHIGH VIN33 VMAX18 VHIGH sg13_hv_pmos w=1u l=0.45u ng=1

* Pull GATE18 off to VHIGH with 8 uA
* The off level lies above VIN18 and OUT whatever the selector does. The array returns its gate
* charge to VIN18, so a mirror from IBDRV limits the pull and with it the spike there.
* 1 uA reference of its own, so that the pull's edges do not reach the comparator bias NP
XMB4 NG IBDRV VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XMB5 NG NG VIN33 VIN33 sg13_hv_pmos w=2u l=4u ng=1
* 8 times the reference
XMPU PU NG VHIGH VHIGH sg13_hv_pmos w=16u l=4u ng=2
* switch, on while EN18 is low
XMPS GATE18 EN18 PU VHIGH sg13_hv_pmos w=2u l=0.45u ng=1
* bias-free keeper that holds the array off before IBDRV is up and while VIN33 is absent
XMRK GATE18 EN18 VHIGH VHIGH sg13_hv_pmos w=0.5u l=10u ng=1

* Pull GATE18 to VMAX18 at once while the array still conducts
* On a change to the 3.3 V rail the 8 uA pull alone took GATE18 up over hundreds of ns. These
* switches close while EN18 is low and the sense still reads the array on, and open once it reads
* off, so the off state stays at VHIGH whatever the selector does. The gate charge circulates
* through VMAX18 and the array's own source, so no spike reaches VIN18.
* 4u each swing the array's 6 pF by 1 V within some 50 ns
XMQ1 GATE18 G18OFF NQ VHIGH sg13_hv_pmos w=4u l=0.45u ng=1
XMQ2 NQ EN18 VMAX18 VHIGH sg13_hv_pmos w=4u l=0.45u ng=1

* Pick the VMAX18 source: GA = NAND(OL, GB, SELOK), GB = NAND(OLB, GA, SELOK)
* Cross-coupled NANDs give break-before-make, so OUT and VIN18 are never joined. Long devices
* slow the switch edges, which would otherwise kick VMAX18 and through the array's junctions VIN18.
* The choice follows the comparator alone. Gated by BOK it let VMAX18 float down with a
* collapsing VIN18 once bok fell, and the array then conducted from OUT into VIN18.
* The NANDs run on VHIGH, so with VIN33 absent both outputs sit at VMAX18 and both switches are off.
* SELOK from startup (core current in range and VIN33 up) holds both switches off while the
* comparator has no bias. During a VIN33 ramp with VIN18 up, OL and OLB were undefined, GB fell,
* and VIN18 fed OUT through the wells of the 1.8 V array. The bias-free pair then holds VMAX18.
XMV1 GA OL VHIGH VHIGH sg13_hv_pmos w=1u l=4u ng=1
XMV3 GA GB VHIGH VHIGH sg13_hv_pmos w=1u l=4u ng=1
XMV4 GA OL NA2 VSS sg13_hv_nmos w=1u l=4u ng=1
XMV6 NA2 GB NA3 VSS sg13_hv_nmos w=1u l=4u ng=1
XMV2 GA SELOK VHIGH VHIGH sg13_hv_pmos w=1u l=4u ng=1
XMV5 NA3 SELOK VSS VSS sg13_hv_nmos w=1u l=4u ng=1
XMV7 GB OLB VHIGH VHIGH sg13_hv_pmos w=1u l=4u ng=1
XMV9 GB GA VHIGH VHIGH sg13_hv_pmos w=1u l=4u ng=1
XMV10 GB OLB NB2 VSS sg13_hv_nmos w=1u l=4u ng=1
XMV12 NB2 GA NB3 VSS sg13_hv_nmos w=1u l=4u ng=1
XMV8 GB SELOK VHIGH VHIGH sg13_hv_pmos w=1u l=4u ng=1
XMV11 NB3 SELOK VSS VSS sg13_hv_nmos w=1u l=4u ng=1

* Switch VMAX18 to VIN18 or OUT
* full gate drive, to hold VMAX18 at its rail while the array's gate swings
XMSA VMAX18 GA VIN18 VMAX18 sg13_hv_pmos w=10u l=0.45u ng=2
XMSB VMAX18 GB OUT VMAX18 sg13_hv_pmos w=10u l=0.45u ng=2

* Hold VMAX18 near the higher rail while the bias is down
* small cross-coupled pair, it only carries n-well leakage
XMSC VMAX18 OUT VIN18 VMAX18 sg13_hv_pmos w=2u l=0.45u ng=1
XMSD VMAX18 VIN18 OUT VMAX18 sg13_hv_pmos w=2u l=0.45u ng=1
* holds VMAX18 against the gate swing during the break-before-make gap
XCV VMAX18 VSS cap_cmim w=20u l=20u
.ends rail_driver
