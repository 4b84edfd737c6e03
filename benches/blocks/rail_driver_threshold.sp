rail_driver comparator threshold
.include cells/rail_driver.spice
.include cells/bandgap.spice
.include cells/startup.spice
.include cells/lvlshift.spice

* Supplies
* VIN33 ramps in 20 us so that each start-up cell kicks its bandgap, and the sweeps start at 300 us,
* after bias-ok has risen at every corner.
VSUP VIN33 0 pwl(0 0 20u {vdd})
VLOG DVDD 0 dc {dvdd}

* EN and RAIL_SEL high and trim code 16 from the logic through 1 kOhm
VEN END 0 dc {dvdd}
VRS RSD 0 dc {dvdd}
VT0 T0D 0 dc 0
VT1 T1D 0 dc 0
VT2 T2D 0 dc 0
VT3 T3D 0 dc 0
VT4 T4D 0 dc {dvdd}
REN END EN 1k
RRS RSD RAIL_SEL 1k
RT0 T0D TRIM0 1k
RT1 T1D TRIM1 1k
RT2 T2D TRIM2 1k
RT3 T3D TRIM3 1k
RT4 T4D TRIM4 1k

* Level shifters as in the top cell
XLEN EN ENL ENLB DVDD VIN33 0 lvlshift
XLRS RAIL_SEL RSEL RSELB DVDD VIN33 0 lvlshift
XLT0 TRIM0 T0 T0B DVDD VIN33 0 lvlshift
XLT1 TRIM1 T1 T1B DVDD VIN33 0 lvlshift
XLT2 TRIM2 T2 T2B DVDD VIN33 0 lvlshift
XLT3 TRIM3 T3 T3B DVDD VIN33 0 lvlshift
XLT4 TRIM4 T4 T4B DVDD VIN33 0 lvlshift

* Sweep OUT up and down across VIN18 at three VIN18 levels and with VIN18 absent
VR1 VIN18_1 0 dc 1.55
VR2 VIN18_2 0 dc {vin18}
VR3 VIN18_3 0 dc 1.98
VR4 VIN18_4 0 dc 0
VO1 OUT1 0 pwl(0 1.2 300u 1.2 500u 1.7 700u 1.2)
VO2 OUT2 0 pwl(0 {vin18-0.35} 300u {vin18-0.35} 500u {vin18+0.15} 700u {vin18-0.35})
VO3 OUT3 0 pwl(0 1.63 300u 1.63 500u 2.13 700u 1.63)
VO4 OUT4 0 pwl(0 0 300u 0 500u 1.5 700u 0)

* Bias of each driver from its own bandgap and start-up
* The cell has one IBDRV output, so each driver gets a bandgap. Every start-up cell sees the corner's
* VIN18, so that bias-ok rises for all four drivers and the comparator alone decides EN18.
XBG1 VIN33 0 T0 T1 T2 T3 T4 T0B T1B T2B T3B T4B BOKB1 KICK1 VBG1 VREF1 IBAMP1 IB1 IBSU1 bandgap
XBG2 VIN33 0 T0 T1 T2 T3 T4 T0B T1B T2B T3B T4B BOKB2 KICK2 VBG2 VREF2 IBAMP2 IB2 IBSU2 bandgap
XBG3 VIN33 0 T0 T1 T2 T3 T4 T0B T1B T2B T3B T4B BOKB3 KICK3 VBG3 VREF3 IBAMP3 IB3 IBSU3 bandgap
XBG4 VIN33 0 T0 T1 T2 T3 T4 T0B T1B T2B T3B T4B BOKB4 KICK4 VBG4 VREF4 IBAMP4 IB4 IBSU4 bandgap
XSU1 VIN33 VIN18_2 0 ENL RSEL RSELB VBG1 KICK1 IBSU1 BOK1 BOKB1 SELOK1 startup
XSU2 VIN33 VIN18_2 0 ENL RSEL RSELB VBG2 KICK2 IBSU2 BOK2 BOKB2 SELOK2 startup
XSU3 VIN33 VIN18_2 0 ENL RSEL RSELB VBG3 KICK3 IBSU3 BOK3 BOKB3 SELOK3 startup
XSU4 VIN33 VIN18_2 0 ENL RSEL RSELB VBG4 KICK4 IBSU4 BOK4 BOKB4 SELOK4 startup

* Amplifier bias lines, received as in error_amp
XLA1 IBAMP1 IBAMP1 0 0 sg13_hv_nmos w=15u l=24u
XLA2 IBAMP2 IBAMP2 0 0 sg13_hv_nmos w=15u l=24u
XLA3 IBAMP3 IBAMP3 0 0 sg13_hv_nmos w=15u l=24u
XLA4 IBAMP4 IBAMP4 0 0 sg13_hv_nmos w=15u l=24u

* One driver per VIN18 level, gates loaded like the arrays
* Meter the drivers' own VIN33 current
VMD VIN33 VDRV 0
XD1 RSEL RSELB BOK1 BOKB1 SELOK1 OUT1 G33_1 G18_1 VM1 VH1 E33_1 E33B_1 E18_1 E18B_1 IB1 VDRV VIN18_1 0 rail_driver
XD2 RSEL RSELB BOK2 BOKB2 SELOK2 OUT2 G33_2 G18_2 VM2 VH2 E33_2 E33B_2 E18_2 E18B_2 IB2 VDRV VIN18_2 0 rail_driver
XD3 RSEL RSELB BOK3 BOKB3 SELOK3 OUT3 G33_3 G18_3 VM3 VH3 E33_3 E33B_3 E18_3 E18B_3 IB3 VDRV VIN18_3 0 rail_driver
XD4 RSEL RSELB BOK4 BOKB4 SELOK4 OUT4 G33_4 G18_4 VM4 VH4 E33_4 E33B_4 E18_4 E18B_4 IB4 VDRV VIN18_4 0 rail_driver
CG33_1 G33_1 0 3p
CG33_2 G33_2 0 3p
CG33_3 G33_3 0 3p
CG33_4 G33_4 0 3p
CG18_1 G18_1 0 6p
CG18_2 G18_2 0 6p
CG18_3 G18_3 0 6p
CG18_4 G18_4 0 6p

* Wire loads of the long nets, as in the top cell
CW_RSEL RSEL 0 50f
CW_RSELB RSELB 0 50f
CW_ENL ENL 0 50f
CW_BOK1 BOK1 0 60f
CW_BOK2 BOK2 0 60f
CW_BOK3 BOK3 0 60f
CW_BOK4 BOK4 0 60f
CW_BOKB1 BOKB1 0 60f
CW_BOKB2 BOKB2 0 60f
CW_BOKB3 BOKB3 0 60f
CW_BOKB4 BOKB4 0 60f
CW_SELOK1 SELOK1 0 60f
CW_SELOK2 SELOK2 0 60f
CW_SELOK3 SELOK3 0 60f
CW_SELOK4 SELOK4 0 60f
CW_IB1 IB1 0 50f
CW_IB2 IB2 0 50f
CW_IB3 IB3 0 50f
CW_IB4 IB4 0 50f
CW_VM1 VM1 0 200f
CW_VM2 VM2 0 200f
CW_VM3 VM3 0 200f
CW_VM4 VM4 0 200f

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(OUT1) v(OUT2) v(OUT3) v(OUT4) v(E18_1) v(E18_2) v(E18_3) v(E18_4) v(VIN33) v(VIN18_2) v(VM2) v(VM4) i(VMD)
save v(BOK1) v(BOK2) v(BOK3) v(BOK4)
echo "powering up, then sweeping OUT across VIN18 at 1.55 V, the corner value and 1.98 V"
tran 100n 700u
echo "progress: transient done"

* Check that bias-ok is high before the sweeps
let half = vecmax(v(VIN33))/2
foreach n 1 2 3 4
  meas tran bok_min_sweep min v(BOK$n) from=290u to=700u
  echo "bok_min_during_sweeps_v = $&bok_min_sweep"
end

* Thresholds on the sweeps
let vin18_nom = v(VIN18_2)[0]
meas tran out_off1 find v(OUT1) when v(E18_1)=$&half fall=1 from=300u
meas tran out_on1 find v(OUT1) when v(E18_1)=$&half rise=1 from=500u
meas tran out_off2 find v(OUT2) when v(E18_2)=$&half fall=1 from=300u
meas tran out_on2 find v(OUT2) when v(E18_2)=$&half rise=1 from=500u
meas tran out_off3 find v(OUT3) when v(E18_3)=$&half fall=1 from=300u
meas tran out_on3 find v(OUT3) when v(E18_3)=$&half rise=1 from=500u
let margin_off1 = 1.55 - out_off1
let margin_on1 = 1.55 - out_on1
let margin_off2 = vin18_nom - out_off2
let margin_on2 = vin18_nom - out_on2
let margin_off3 = 1.98 - out_off3
let margin_on3 = 1.98 - out_on3
echo "threshold_off_margin_v_vin18_1v55 = $&margin_off1"
echo "threshold_on_margin_v_vin18_1v55 = $&margin_on1"
echo "threshold_off_margin_v_vin18_nom = $&margin_off2"
echo "threshold_on_margin_v_vin18_nom = $&margin_on2"
echo "threshold_off_margin_v_vin18_1v98 = $&margin_off3"
echo "threshold_on_margin_v_vin18_1v98 = $&margin_on3"

* VIN18 absent
let en18_absent = vecmax(v(E18_4))
echo "en18_max_vin18_absent_v = $&en18_absent"
meas tran vmax_out_1v5 find v(VM4) at=500u
let vmax_absent_min = vmax_out_1v5 - 1.5
echo "vmax18_minus_out_v_vin18_absent_out_1v5 = $&vmax_absent_min"

* Driver current while OUT is low
meas tran ivin33 avg i(VMD) from=250u to=290u
let idrv = ivin33*1e6/4
echo "driver_current_vin33_ua = $&idrv"
.endc
.end
