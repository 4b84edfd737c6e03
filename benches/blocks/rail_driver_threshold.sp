rail_driver comparator threshold
.include cells/rail_driver.spice

* Shared supply, bias and select lines
VSUP VIN33 0 dc {vdd}
VBOK BOK 0 dc {vdd}
VBOKB BOKB 0 dc 0
* selector enable from startup, high while the core and VIN33 are up
VSELOK SELOK 0 dc {vdd}
VRSEL RSEL 0 dc {vdd}
VRSELB RSELB 0 dc 0

* Sweep OUT up and down across VIN18 at three VIN18 levels and with VIN18 absent
VR1 VIN18_1 0 dc 1.55
VR2 VIN18_2 0 dc {vin18}
VR3 VIN18_3 0 dc 1.98
VR4 VIN18_4 0 dc 0
VO1 OUT1 0 pwl(0 1.2 200u 1.7 400u 1.2)
VO2 OUT2 0 pwl(0 {vin18-0.35} 200u {vin18+0.15} 400u {vin18-0.35})
VO3 OUT3 0 pwl(0 1.63 200u 2.13 400u 1.63)
VO4 OUT4 0 pwl(0 0 200u 1.5 400u 0)

* One driver per VIN18 level, gates loaded like the arrays
XD1 RSEL RSELB BOK BOKB SELOK OUT1 G33_1 G18_1 VM1 VH1 E33_1 E33B_1 E18_1 E18B_1 IB1 VIN33 VIN18_1 0 rail_driver
XD2 RSEL RSELB BOK BOKB SELOK OUT2 G33_2 G18_2 VM2 VH2 E33_2 E33B_2 E18_2 E18B_2 IB2 VIN33 VIN18_2 0 rail_driver
XD3 RSEL RSELB BOK BOKB SELOK OUT3 G33_3 G18_3 VM3 VH3 E33_3 E33B_3 E18_3 E18B_3 IB3 VIN33 VIN18_3 0 rail_driver
XD4 RSEL RSELB BOK BOKB SELOK OUT4 G33_4 G18_4 VM4 VH4 E33_4 E33B_4 E18_4 E18B_4 IB4 VIN33 VIN18_4 0 rail_driver
IB1 VIN33 IB1 dc 1u
IB2 VIN33 IB2 dc 1u
IB3 VIN33 IB3 dc 1u
IB4 VIN33 IB4 dc 1u
CG33_1 G33_1 0 3p
CG33_2 G33_2 0 3p
CG33_3 G33_3 0 3p
CG33_4 G33_4 0 3p
CG18_1 G18_1 0 6p
CG18_2 G18_2 0 6p
CG18_3 G18_3 0 6p
CG18_4 G18_4 0 6p

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(OUT1) v(OUT2) v(OUT3) v(OUT4) v(E18_1) v(E18_2) v(E18_3) v(E18_4) v(VIN33) v(VIN18_2) v(VM2) v(VM4) i(VSUP)
echo "sweeping OUT across VIN18 at 1.55 V, the corner value and 1.98 V"
tran 100n 400u
let half = vecmax(v(VIN33))/2
let vin18_nom = v(VIN18_2)[0]
meas tran out_off1 find v(OUT1) when v(E18_1)=$&half fall=1
meas tran out_on1 find v(OUT1) when v(E18_1)=$&half rise=1
meas tran out_off2 find v(OUT2) when v(E18_2)=$&half fall=1
meas tran out_on2 find v(OUT2) when v(E18_2)=$&half rise=1
meas tran out_off3 find v(OUT3) when v(E18_3)=$&half fall=1
meas tran out_on3 find v(OUT3) when v(E18_3)=$&half rise=1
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
let en18_absent = vecmax(v(E18_4))
echo "en18_max_vin18_absent_v = $&en18_absent"
meas tran vmax_out_1v5 find v(VM4) at=200u
let vmax_absent_min = vmax_out_1v5 - 1.5
echo "vmax18_minus_out_v_vin18_absent_out_1v5 = $&vmax_absent_min"
meas tran ivin33 avg i(VSUP) from=10u to=50u
let idrv = -ivin33*1e6/4 - 1
echo "driver_current_vin33_ua = $&idrv"
.endc
.end
