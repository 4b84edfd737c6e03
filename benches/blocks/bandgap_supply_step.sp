Bandgap power-up and supply steps with the start-up cell

* VIN33 ramps in 20 us, then steps up and back by 0.3 V in 1 us once VREF has settled
VIN vin 0 PWL(0 0 20u {vdd} 1.5m {vdd} 1.501m {vdd+0.3} 1.8m {vdd+0.3} 1.801m {vdd})
VVIN18 vin18 0 {vin18}
RENL vin enl 10k
VRSEL rsel_s 0 0
RRSEL rsel_s rsel 10k
RRSELB vin rselb 10k

* Trim code 16 from the logic through 1 kOhm, shifted as in the top cell
VLOG dvdd 0 {dvdd}
VT0 trim0_d 0 0
VT1 trim1_d 0 0
VT2 trim2_d 0 0
VT3 trim3_d 0 0
VT4 trim4_d 0 {dvdd}
RT0 trim0_d trim0 1k
RT1 trim1_d trim1 1k
RT2 trim2_d trim2 1k
RT3 trim3_d trim3 1k
RT4 trim4_d trim4 1k
XLT0 trim0 t0 t0b dvdd vin 0 lvlshift
XLT1 trim1 t1 t1b dvdd vin 0 lvlshift
XLT2 trim2 t2 t2b dvdd vin 0 lvlshift
XLT3 trim3 t3 t3b dvdd vin 0 lvlshift
XLT4 trim4 t4 t4b dvdd vin 0 lvlshift
CW_T0 t0 0 50f
CW_T0B t0b 0 50f
CW_T1 t1 0 50f
CW_T1B t1b 0 50f
CW_T2 t2 0 50f
CW_T2B t2b 0 50f
CW_T3 t3 0 50f
CW_T3B t3b 0 50f
CW_T4 t4 0 50f
CW_T4B t4b 0 50f


XBG vin 0 t0 t1 t2 t3 t4 t0b t1b t2b t3b t4b bokb kick vbg vref ibamp ibdrv ibsu bandgap
XSU vin vin18 0 enl rsel rselb vbg kick ibsu bok bokb selok startup

* Receiving diodes as in the amplifier and rail driver
XLA ibamp ibamp 0 0 sg13_hv_nmos w=15u l=24u
XLD ibdrv ibdrv 0 0 sg13_hv_nmos w=2u l=4u
CBOK bok 0 50f
CBOKB bokb 0 50f

.include cells/bandgap.spice
.include cells/startup.spice
.include cells/lvlshift.spice

.control
set num_threads=1
save v(vin) v(bok) v(vref) v(vbg) v(kick) v(xbg.vcp) v(xbg.vpg) v(ibamp)
echo "bandgap_supply_step: power-up and steps"
tran 0.1u 2.1m
echo "progress: transient done"
meas tran bok_time when v(bok)=1.5 rise=1

* Measure the cascode line during the kick
let vsg_cascode_line = v(vin) - v(xbg.vcp)
let slew = abs(deriv(vsg_cascode_line))
meas tran cascode_slew_max max slew from=0 to=300u

* Measure the cascode line and VREF on the supply steps
meas tran vsg_before avg vsg_cascode_line from=1.45m to=1.5m
meas tran vsg_min_up min vsg_cascode_line from=1.5m to=1.55m
meas tran vsg_max_down max vsg_cascode_line from=1.8m to=1.85m
let dip = (vsg_before - vsg_min_up)*1e3
let rise = (vsg_max_down - vsg_before)*1e3
meas tran vref_before avg v(vref) from=1.45m to=1.5m
meas tran vref_max_up max v(vref) from=1.5m to=1.8m
meas tran vref_min_down min v(vref) from=1.8m to=2.1m
let vref_up = (vref_max_up - vref_before)*1e6
let vref_down = (vref_before - vref_min_down)*1e6
let slew_v_per_us = cascode_slew_max*1e-6
echo "bok_time = $&bok_time"
echo "cascode_slew_v_per_us = $&slew_v_per_us"
echo "cascode_vsg_dip_mv = $&dip"
echo "cascode_vsg_rise_mv = $&rise"
echo "vref_step_up_uv = $&vref_up"
echo "vref_step_down_uv = $&vref_down"
.endc
.end
