* Error amplifier with gate followers
.subckt error_amp VREF FB GATE33 GATE18 EN33 EN33B EN18 EN18B BOKB S2 S2B S3 S3B IBAMP VIN33 VIN18 VHIGH VSS

* Bias input and filtered NMOS line
* 5 uA at the sink density, L=24u for matching with the fold sinks
XMB0 IBAMP IBAMP VSS VSS sg13_hv_nmos w=15u l=24u ng=1
* 28 MOhm with 110 pF puts the line corner at 52 Hz, 87 Hz at ff_hot
XRF1 IBAMP nb VSS rhigh w=0.5u l=541u b=15
XCF1 nb VSS cap_cmim w=271u l=271u

* Bypass the filters while both paths are off
* Minimum size, only charges the filter capacitors
XSB1 IBAMP EN33B nbyp VSS sg13_hv_nmos w=1u l=0.5u ng=1
XSB2 nbyp EN18B nb VSS sg13_hv_nmos w=1u l=0.5u ng=1

* PMOS line
* 2.5 uA from the filtered NMOS line
XMB1 pb0 nb VSS VSS sg13_hv_nmos w=7.5u l=24u ng=1
* 0.1 uA per square keeps every PMOS source in weak inversion for headroom
XMB2 pb0 pb0 VIN33 VIN33 sg13_hv_pmos w=50u l=2u ng=2
* 56 MOhm with 55 pF to the rail, the same corners as the NMOS line
* Draw it over an n-well on VIN33, its body terminal. Over the substrate its 0.8 pF at the pb end
* left pb 1.7 % short of the VIN33 ripple, and the VIN33 rejection at fast_hot_low fell to 49 dB.
XRF2 pb0 pb VIN33 rhigh w=0.5u l=541u b=31
XCF2 pb VIN33 cap_cmim w=191u l=191u
* Minimum size, only charges the filter capacitor
XSB3 pb0 EN33 pbyp VIN33 sg13_hv_pmos w=1u l=0.5u ng=1
XSB4 pbyp EN18 pb VIN33 sg13_hv_pmos w=1u l=0.5u ng=1

* Cascode bias
* 2 uA into the cascode replica
XMB3 ncas pb VIN33 VIN33 sg13_hv_pmos w=40u l=2u ng=2
* Same density as the cascodes at 4 uA
XMB4 ncas ncas ncr VSS sg13_hv_nmos w=10u l=1u ng=1
* 2 uA x 220 kOhm sets the fold nodes near 0.45 V, above the sink Vdsat
XRB1 ncr VSS VSS rhigh w=1u l=78u b=1
* Holds the cascode gates still against the fold nodes
XCB1 ncas VSS cap_cmim w=60u l=60u

* Follower sink line for the 1.8 V path
* 2 uA into the weak-inversion diode
XMB5 nw pb VIN33 VIN33 sg13_hv_pmos w=40u l=2u ng=2
* 0.1 uA per square so the sink holds down to 0.1 V
XMB6 nw nw VSS VSS sg13_hv_nmos w=40u l=2u ng=4

* Input pair
* 10 uA tail
XMT tail pb VIN33 VIN33 sg13_hv_pmos w=200u l=2u ng=10
* 2000 um2 each for flicker noise, weak inversion for gm
XM1 foldb FB tail tail sg13_hv_pmos w=400u l=5u ng=20
XM2 folda VREF tail tail sg13_hv_pmos w=400u l=5u ng=20

* Fold sinks
* 8 uA each, 576 um2 and W/L of 1 for low flicker and thermal noise
XMSA folda nb VSS VSS sg13_hv_nmos w=24u l=24u ng=2
XMSB foldb nb VSS VSS sg13_hv_nmos w=24u l=24u ng=2

* Integrator output into the fold node
* Up to 5 uA below 0.9 V gate drive, within the integrator swing
XMI folda y VSS VSS sg13_hv_nmos w=10u l=4u ng=1

* Cascodes
* Weak inversion, low VGS keeps the fold nodes low
XMCB pmir ncas foldb VSS sg13_hv_nmos w=20u l=1u ng=2
XMC33 x33 cg33 folda VSS sg13_hv_nmos w=20u l=1u ng=2
XMC18 x18 cg18 folda VSS sg13_hv_nmos w=20u l=1u ng=2

* Output mirror
* 3 uA, long for output resistance well above the gain resistor
XMPD pmir pmir VIN33 VIN33 sg13_hv_pmos w=12u l=4u ng=1
* Its gate stays on pmir, enabled or not. Switched off to VIN33 with the path, the gate was still
* slewing down when EN33 rose after a change to the 3.3 V rail, x33 fell to 0.4 V, and the array
* lifted VOUT by 41 mV at ss_cold into 0.47 uF. With the path disabled its cascode is off and x33
* sits at VIN33 with the mirror in triode.
XMP33 x33 pmir VIN33 VIN33 sg13_hv_pmos w=12u l=4u ng=1
XMP18 x18 mg18 VIN33 VIN33 sg13_hv_pmos w=12u l=4u ng=1

* Integrator
* 120 nA tail sets the integrator gm near 1.5 uS
XMYT ytail pb VIN33 VIN33 sg13_hv_pmos w=2.4u l=2u ng=1
* 800 um2 each for flicker noise below the integrator zero
XMY1 y FB ytail ytail sg13_hv_pmos w=80u l=10u ng=4
XMY2 yd VREF ytail ytail sg13_hv_pmos w=80u l=10u ng=4
* 640 um2 each, the mirror flicker dominates below the integrator zero
XMY3 yd yd VSS VSS sg13_hv_nmos w=16u l=40u ng=2
XMY4 y yd VSS VSS sg13_hv_nmos w=16u l=40u ng=2
* 60 pF puts the zero near 450 Hz
XCY y VSS cap_cmim w=200u l=200u

* Integrator reset level
* 1 uA into a copy of the integrator device
XMB7 yreset pb VIN33 VIN33 sg13_hv_pmos w=20u l=2u ng=1
XMB8 yreset yreset VSS VSS sg13_hv_nmos w=10u l=4u ng=1
* Ten times the current while bias-ok is low
* The 1 uA level alone needs some 40 us to charge CY after the bias comes up, which is after bok
* at a fast ramp. The integrator then starts from 0 V, below its working range, and settles late.
* Short, because its drain switch opens as bias-ok rises, and the channel charge that it then
* takes from pb, which the filter holds for milliseconds, grows with L squared at a given W/L
XMB7H yh1 pb VIN33 VIN33 sg13_hv_pmos w=50u l=0.5u ng=5
* Switch on the drain side, so the source copy stays at VIN33 and its drain has a DC path
XSH yreset BOKB yh1 VSS sg13_hv_nmos w=2u l=0.5u ng=1
XMB8H yreset yreset VSS VSS sg13_hv_nmos w=100u l=4u ng=10

* Hold the integrator while bias-ok is low
* 4 um so CY follows the reset level within a microsecond. The integrator keeps its level through
* the gap of a rail change, when both paths are off but bias-ok is high. Held whenever both paths
* were off, it was pulled towards the reset level in that gap, and VOUT sagged by 24 mV at ss_cold
* and took some 400 us to recover after a change to the 3.3 V rail.
XSY y BOKB yreset VSS sg13_hv_nmos w=4u l=0.5u ng=1

* Enables of the 3.3 V path
* Minimum size switches on bias gates
XSC33A ncas EN33 cg33 VSS sg13_hv_nmos w=1u l=0.5u ng=1
XSC33B cg33 EN33B VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
* Holds the follower off, 2 um for a firm pull against the cascode
XSX33 x33 EN33 VIN33 VIN33 sg13_hv_pmos w=2u l=0.5u ng=1

* Gate drive of the 3.3 V path
* Replica of the follower
XMR33 p33 p33 VIN33 VIN33 sg13_hv_pmos w=50u l=0.5u ng=5
* 10 uA replica sink
* It runs whether the path is enabled or not. Any switch here moves charge onto nb at the enable,
* which the line's filter takes milliseconds to restore. While the path is off, x33 is held at
* VIN33 and the replica carries the sink's current.
XMR33S p33 nb VSS VSS sg13_hv_nmos w=30u l=24u ng=2
* Gain resistor, 0.8 and 0.4 of the base segment added at the top codes
* rppd like the bandgap's PTAT resistor, so gm x R holds over the resistor corners and temperature
XR33C p33 s33a VSS rppd w=0.5u l=92u b=9
XR33B s33a s33b VSS rppd w=0.5u l=92u b=4
XR33A s33b x33 VSS rppd w=0.5u l=96u b=11
* Segment shorts, large VSG at the top of the resistor
XSS3 p33 S3 s33a VIN33 sg13_hv_pmos w=2u l=0.5u ng=1
XSS2 s33a S2 s33b VIN33 sg13_hv_pmos w=2u l=0.5u ng=1
* Bypass of the added segments
* 5 pF puts the corner at 45 kHz at code 12 and 134 kHz at code 4, above the 10 kHz where the fast
* gain sets the supply rejection. Past it the x33 node sees XR33A alone, so its pole stays near that
* of code 0. Bottom plate on the low-impedance p33.
XCS33 s33b p33 cap_cmim w=58u l=58u
* Follower, gm of 0.2 mS puts the GATE33 pole near 7 MHz
XMF33 VSS x33 GATE33 GATE33 sg13_hv_pmos w=50u l=0.5u ng=5
* 10 uA follower source
* Enabled on its drain side, so that the enable moves no gate charge onto pb
XMF33S fd33 pb VIN33 VIN33 sg13_hv_pmos w=200u l=2u ng=10
* 4 um drops about 20 mV at 10 uA
XSF33 GATE33 EN33B fd33 VIN33 sg13_hv_pmos w=4u l=0.5u ng=1

* Enables of the 1.8 V path
* Minimum size switches on bias gates
XSC18A ncas EN18 cg18 VSS sg13_hv_nmos w=1u l=0.5u ng=1
XSC18B cg18 EN18B VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XSM18A pmir EN18B mg18 VIN33 sg13_hv_pmos w=2u l=0.5u ng=1
XSM18B mg18 EN18 VIN33 VIN33 sg13_hv_pmos w=1u l=0.5u ng=1
* Parks the replica node on VIN18 so the follower is off and no body diode conducts
XSX18 q18 EN18B VIN18 VSS sg13_hv_nmos w=2u l=0.5u ng=1

* Release the replica's p-well from VIN18 while the path is off
* With the p-well on VIN18 and VIN33 absent, VIN18 fed 0.4 to 0.8 mA into VIN33 through the
* p-well's diode to q18 and the drain diode of XMQ18. The switch carries no DC current, so q18
* keeps its level and rejection. Its gate runs on VHIGH to stay high while VIN33 is absent.
* Minimum inverter, it drives only the switch gate
XSC18P cut18 EN18 VHIGH VHIGH sg13_hv_pmos w=1u l=0.5u ng=1
XSC18N cut18 EN18 VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
* Minimum size, only charges the p-well
XSW18 pwell18 cut18 VIN18 VIN18 sg13_hv_pmos w=2u l=0.5u ng=1

* Gate drive of the 1.8 V path
* 12 uA, weak inversion leaves the node 0.15 V below VIN33
XMQ18 qd18 pb VIN33 VIN33 sg13_hv_pmos w=240u l=2u ng=12
* Enabled on its drain side, as the 3.3 V follower source
* 8 um drops about 15 mV at 12 uA, small against the node's headroom
XSQ18 q18 EN18B qd18 VIN33 sg13_hv_pmos w=8u l=0.5u ng=1
* Replica of the follower
XMR18 q18 q18 VIN18 pwell18 sg13_hv_nmos w=25u l=0.5u ng=5
* Isolated p-well of the replica, 12 x 10 um estimated around the device
* Its ring is on VHIGH, never on VIN33, which would take the p-well's current while VIN33 is
* absent. With the ring on VIN18 the power-up at fast_hot_low stopped at 1.3 ps.
XIR18 pwell18 VHIGH VSS isolbox w=12u l=10u
* Gain resistor, same segment as XR33A
XR18 q18 x18 VSS rppd w=0.5u l=96u b=11
* Follower, gm of 0.2 mS puts the GATE18 pole near 5 MHz
* Drain on VHIGH, the higher of VIN33 and VMAX18 from rail_driver. On VIN33 the body diode to the
* drain held GATE18 near 0.56 V while VIN33 was absent, and the 1.8 V array drove OUT from VIN18.
XMF18 VHIGH x18 GATE18 GATE18 sg13_hv_nmos w=25u l=0.5u ng=5
* Isolated p-well of the follower, the same estimate, ring on VHIGH at the top of the GATE18 swing
XIF18 GATE18 VHIGH VSS isolbox w=12u l=10u
* 30 uA follower sink, so the gate slews down from its off level at VHIGH within about 1 us of
* the enable at ss_cold. At 10 uA the gap in a change to the 1.8 V rail dipped VOUT by 34 mV.
* Its gate stays on the bias line and a switch on the drain side enables it. A switch on its gate
* had to charge 6 pF from the 2 uA line and held the sink off for about 1 us after the enable.
XSS18 GATE18 EN18 sd18 VSS sg13_hv_nmos w=20u l=0.5u ng=2
XMF18S sd18 nw VSS VSS sg13_hv_nmos w=600u l=2u ng=60
.ends error_amp
