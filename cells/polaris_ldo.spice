* Polaris-ldo regulator
.subckt polaris_ldo VIN33 VIN18 DVDD VSS OUT SENSE EN RAIL_SEL VSEL0 VSEL1 VSEL2 VSEL3
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4

* input level shifters
XLEN EN ENL ENLB DVDD VIN33 VSS lvlshift
XLRS RAIL_SEL RSEL RSELB DVDD VIN33 VSS lvlshift
XLV0 VSEL0 S0 S0B DVDD VIN33 VSS lvlshift
XLV1 VSEL1 S1 S1B DVDD VIN33 VSS lvlshift
XLV2 VSEL2 S2 S2B DVDD VIN33 VSS lvlshift
XLV3 VSEL3 S3 S3B DVDD VIN33 VSS lvlshift
XLT0 TRIM0 T0 T0B DVDD VIN33 VSS lvlshift
XLT1 TRIM1 T1 T1B DVDD VIN33 VSS lvlshift
XLT2 TRIM2 T2 T2B DVDD VIN33 VSS lvlshift
XLT3 TRIM3 T3 T3B DVDD VIN33 VSS lvlshift
XLT4 TRIM4 T4 T4B DVDD VIN33 VSS lvlshift

* reference and start-up
XBG VIN33 VSS T0 T1 T2 T3 T4 T0B T1B T2B T3B T4B BOKB KICK VBG VREF IBAMP IBDRV IBSU bandgap
XSU VIN33 VIN18 VSS ENL RSEL RSELB VBG KICK IBSU BOK BOKB SELOK startup

* feedback and amplifier
XFB SENSE FB S0 S0B S1 S1B S2 S2B S3 S3B VSS fb_string
XEA VREF FB GATE33 GATE18 EN33 EN33B EN18 EN18B BOKB S2 S2B S3 S3B IBAMP VIN33 VIN18 VHIGH VSS error_amp

* rail selection and pass arrays
XRD RSEL RSELB BOK BOKB SELOK OUT GATE33 GATE18 VMAX18 VHIGH EN33 EN33B EN18 EN18B IBDRV VIN33 VIN18 VSS rail_driver
XP33 OUT GATE33 VIN33 VIN33 pass_array_33
XP18 OUT GATE18 VIN18 VMAX18 pass_array_18

* estimated wire loads
* Routing estimates, removed block by block as the core is drawn and extracted.
CW_GATE33 GATE33 VSS 300f
CW_GATE18 GATE18 VSS 400f
CW_FB FB VSS 50f
CW_VREF VREF VSS 50f
CW_OUT OUT VSS 1p
* Long nets between blocks, at about 0.15 fF/um for a minimum-width Metal2 or Metal3 route with its
* coupling, over route lengths estimated from the block sizes (design-review fault R17)
* level-shifter outputs, about 300 um from the shifter row to the switches they drive
CW_ENL ENL VSS 50f
CW_ENLB ENLB VSS 50f
CW_RSEL RSEL VSS 50f
CW_RSELB RSELB VSS 50f
CW_S0 S0 VSS 50f
CW_S0B S0B VSS 50f
CW_S1 S1 VSS 50f
CW_S1B S1B VSS 50f
CW_S2 S2 VSS 50f
CW_S2B S2B VSS 50f
CW_S3 S3 VSS 50f
CW_S3B S3B VSS 50f
CW_T0 T0 VSS 50f
CW_T0B T0B VSS 50f
CW_T1 T1 VSS 50f
CW_T1B T1B VSS 50f
CW_T2 T2 VSS 50f
CW_T2B T2B VSS 50f
CW_T3 T3 VSS 50f
CW_T3B T3B VSS 50f
CW_T4 T4 VSS 50f
CW_T4B T4B VSS 50f
* follower enables, about 250 um from rail_driver to error_amp
CW_EN33 EN33 VSS 40f
CW_EN33B EN33B VSS 40f
CW_EN18 EN18 VSS 40f
CW_EN18B EN18B VSS 40f
* bias-ok and selector enable, about 400 um from startup to the bandgap and rail_driver
CW_BOK BOK VSS 60f
CW_BOKB BOKB VSS 60f
CW_SELOK SELOK VSS 60f
* bias currents, about 300 um from the bandgap to error_amp and rail_driver
CW_IBAMP IBAMP VSS 50f
CW_IBDRV IBDRV VSS 50f
* VMAX18 runs along the 1.8 V array to its well taps, estimated at 1.3 mm of wide metal
CW_VMAX18 VMAX18 VSS 200f
* VHIGH, about 250 um from rail_driver to the GATE18 follower
CW_VHIGH VHIGH VSS 40f
.ends polaris_ldo
