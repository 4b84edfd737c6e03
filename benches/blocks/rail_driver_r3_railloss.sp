rail_driver reverse current when VIN18 collapses under the active 1.8 V array
.include cells/pass_unit.spice
.include cells/pass_array_33.spice
.include cells/pass_array_18.spice
.include cells/rail_driver.spice

* Supplies, bias and bias-ok
* BOK stays high throughout, so only the comparator turns the path off.
VSUP VIN33 0 dc {vdd}
V18 VIN18 0 pwl(0 {vin18} 20u {vin18} 30u 0)
IBD VIN33 IBDRV dc 1u
VBOK BOK 0 dc {vdd}
VBOKB BOKB 0 dc 0
* selector enable from startup, high while the core and VIN33 are up
VSELOK SELOK 0 dc {vdd}
VRS RSD 0 dc {vdd}
VRSB RSBD 0 dc 0
RRS RSD RSEL 1k
RRSB RSBD RSELB 1k

XDRV RSEL RSELB BOK BOKB SELOK OUT GATE33 GATE18 VMAX18 VHIGH EN33 EN33B EN18 EN18B IBDRV VIN33 VIN18 0 rail_driver
XP33 OUT GATE33 VIN33 VIN33 pass_array_33
XP18 OUT GATE18 VIN18 VMAX18 pass_array_18

* Stand in for the amplifier on the 1.8 V gate
* The level is found below for OUT at 1.3 V with 10 mA.
VL18 L18 0 dc 0.9
RA18 L18 A18 200k
S18 A18 GATE18 RSEL 0 swmod
.model swmod sw vt=1.5 vh=0.1 ron=1 roff=1e12

* Load at 10 mA and 1.3 V
RLOAD OUT 0 130
CLOAD OUT CESR 1u
RESR CESR 0 20m

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(OUT) v(GATE18) v(VMAX18) v(EN18) v(VIN18) i(V18)

* Find the 1.8 V gate level for OUT at 1.3 V
* Sweep down from the off state. Below some 0.8 V the stand-in pulls OUT up to the comparator
* threshold, where EN18 falls and the off pull takes the gate over from the 200 kOhm stand-in.
echo "finding the 1.8 V stand-in level"
dc VL18 1.5 0.6 -0.005
meas dc level18 find v-sweep when v(OUT)=1.3 rise=1
alter VL18 dc = $&level18
echo "stand_in_level18_v = $&level18"
destroy all

echo "running the VIN18 collapse"
tran 5n 100u
write r3b.raw v(OUT) v(GATE18) v(VMAX18) v(EN18) v(VIN18) i(V18)
let irev = (i(V18) + abs(i(V18)))/2
meas tran irev_peak max irev from=20u to=100u
meas tran qrev integ irev from=20u to=100u
meas tran out_before find v(OUT) at=19u
meas tran t_en18_off when v(EN18)=1.5 fall=1
meas tran vin18_at_off find v(VIN18) when v(EN18)=1.5 fall=1
meas tran out_at_off find v(OUT) when v(EN18)=1.5 fall=1
let ua = irev_peak*1e6
let pc = qrev*1e12
echo "out_before_collapse_v = $&out_before"
echo "vin18_when_en18_falls_v = $&vin18_at_off"
echo "out_when_en18_falls_v = $&out_at_off"
echo "reverse_current_peak_ua = $&ua"
echo "reverse_charge_pc = $&pc"
.endc
.end
