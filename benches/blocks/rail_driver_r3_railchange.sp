rail_driver reverse current on a change from 2.5 V on the 3.3 V array to the 1.8 V rail
.include cells/pass_unit.spice
.include cells/pass_array_33.spice
.include cells/pass_array_18.spice
.include cells/rail_driver.spice

* Supplies, bias and bias-ok
VSUP VIN33 0 dc {vdd}
V18 VIN18 0 dc {vin18}
IBD VIN33 IBDRV dc 1u
VBOK BOK 0 dc {vdd}
VBOKB BOKB 0 dc 0
* selector enable from startup, high while the core and VIN33 are up
VSELOK SELOK 0 dc {vdd}

* Switch RAIL_SEL to the 1.8 V rail at 20 us through a driver-like source impedance
VRS RSD 0 pwl(0 0 20u 0 20.01u {vdd})
VRSB RSBD 0 pwl(0 {vdd} 20u {vdd} 20.01u 0)
RRS RSD RSEL 1k
RRSB RSBD RSELB 1k

XDRV RSEL RSELB BOK BOKB SELOK OUT GATE33 GATE18 VMAX18 VHIGH EN33 EN33B EN18 EN18B IBDRV VIN33 VIN18 0 rail_driver
XP33 OUT GATE33 VIN33 VIN33 pass_array_33
XP18 OUT GATE18 VIN18 VMAX18 pass_array_18

* Stand in for the amplifier on the selected gate
* The 3.3 V level is found below for 10 mA at 2.5 V, the 1.8 V level is the typical 10 mA VSG.
VL33 L33 0 dc 2.2
VL18 L18 0 dc {vin18-0.87}
RA33 L33 A33 200k
RA18 L18 A18 200k
S33 A33 GATE33 RSELB 0 swmod
S18 A18 GATE18 RSEL 0 swmod
.model swmod sw vt=1.5 vh=0.1 ron=1 roff=1e12

* Load at 10 mA and 2.5 V
RLOAD OUT 0 250
CLOAD OUT CESR 1u
RESR CESR 0 20m

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(L33) v(OUT) v(GATE33) v(GATE18) v(VMAX18) v(EN33) v(EN18) v(VIN33) i(V18) v(RSEL)

* Find the 3.3 V gate level for OUT at 2.5 V
* Sweep down from the off state, so that OUT rises through 2.5 V on the branch the transient starts from.
echo "finding the 3.3 V stand-in level"
dc VL33 3.0 1.2 -0.01
meas dc level33 find v-sweep when v(OUT)=2.5 rise=1
alter VL33 dc = $&level33
echo "stand_in_level33_v = $&level33"
destroy all

echo "running the rail change"
tran 20n 400u
write r3a.raw v(OUT) v(GATE33) v(GATE18) v(VMAX18) v(EN33) v(EN18) i(V18)
let irev = (i(V18) + abs(i(V18)))/2
meas tran irev_peak max irev from=20u to=400u
meas tran qrev integ irev from=20u to=400u
meas tran out_before find v(OUT) at=19u
meas tran out_at_en18 find v(OUT) when v(EN18)=1.5 rise=1
meas tran t_en18 when v(EN18)=1.5 rise=1
meas tran vmax_out_gap min v(VMAX18) from=21u to=60u
let ua = irev_peak*1e6
let pc = qrev*1e12
let ten = (t_en18 - 20u)*1e6
echo "out_before_change_v = $&out_before"
echo "reverse_current_peak_ua = $&ua"
echo "reverse_charge_pc = $&pc"
echo "en18_delay_after_rsel_us = $&ten"
echo "out_when_en18_rises_v = $&out_at_en18"
.endc
.end
