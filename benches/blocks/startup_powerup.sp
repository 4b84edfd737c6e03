Start-up and bandgap power-up from a VIN33 ramp

.param trim=16

* Trim bits
.param bit0={trim - 2*floor(trim/2)}
.param bit1={floor(trim/2) - 2*floor(trim/4)}
.param bit2={floor(trim/4) - 2*floor(trim/8)}
.param bit3={floor(trim/8) - 2*floor(trim/16)}
.param bit4={floor(trim/16) - 2*floor(trim/32)}

* VIN33 ramps from 0 in 100 us, ENL follows it, 3.3 V rail selected
VIN vin 0 PWL(0 0 100u {vdd})
VAS vin vin_su 0
VVIN18 vin18 0 {vin18}
RENL vin enl 10k
VRSEL rsel_s 0 0
RRSEL rsel_s rsel 10k
RRSELB vin rselb 10k

* Trim word from the logic through 1 kOhm, shifted as in the top cell
VLOG dvdd 0 {dvdd}
VT0 trim0_d 0 {bit0*dvdd}
VT1 trim1_d 0 {bit1*dvdd}
VT2 trim2_d 0 {bit2*dvdd}
VT3 trim3_d 0 {bit3*dvdd}
VT4 trim4_d 0 {bit4*dvdd}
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
XSU vin_su vin18 0 enl rsel rselb vbg kick ibsu bok bokb selok startup

* Receiving diodes and gate loads on BOK
XLA ibamp ibamp 0 0 sg13_hv_nmos w=10u l=2u
XLD ibdrv ibdrv 0 0 sg13_hv_nmos w=2u l=2u
CBOK bok 0 50f
CBOKB bokb 0 50f

.include cells/bandgap.spice
.include cells/startup.spice
.include cells/lvlshift.spice
.option method=gear reltol=1e-4

.control
set num_threads=1
save v(vin) v(bok) v(bokb) v(vref) v(vbg) v(kick) i(VIN) i(VAS) v(ibsu) v(xsu.curok) v(xsu.v33ok) v(xsu.rs4) v(t0) v(t1) v(t2) v(t3) v(t4)
echo "progress: power-up transient"
tran 0.2u 2.5m
echo "progress: transient done"

* Read back the trim word from the pins
let points = length(time)
let last = points - 1
let trim_word = floor((v(t0)[last] + 2*v(t1)[last] + 4*v(t2)[last] + 8*v(t3)[last] + 16*v(t4)[last])/v(vin)[last] + 0.5)
echo "trim_word = $&trim_word"

* Find the rising edges of BOK, curok and v33ok across 1.5 V
let later = time[1,points - 1]
let bok_high = v(bok) gt 1.5
let bok_steps = bok_high[1,points - 1] - bok_high[0,points - 2]
let bok_rises = mean(bok_steps gt 0.5)*(points - 1)
let curok_high = v(xsu.curok) gt 1.5
let curok_steps = curok_high[1,points - 1] - curok_high[0,points - 2]
let curok_rises = mean(curok_steps gt 0.5)*(points - 1)
let curok_time = vecmax(later*(curok_steps gt 0.5))
let v33ok_high = v(xsu.v33ok) gt 1.5
let v33ok_steps = v33ok_high[1,points - 1] - v33ok_high[0,points - 2]
let v33ok_time = vecmax(later*(v33ok_steps gt 0.5))
echo "bok_rises = $&bok_rises"
echo "curok_rises = $&curok_rises"

* Margin of the current check at the end of the run
let curok_margin = v(ibsu)[last]/v(vbg)[last]
let curok_rise_margin = (v(ibsu)[last] - v(xsu.rs4)[last])/v(vbg)[last]
echo "curok_margin = $&curok_margin"
echo "curok_rise_margin = $&curok_rise_margin"

* Time BOK from the last of its inputs
meas tran bok_time when v(bok)=1.5 rise=1
meas tran vin_at_bok find v(vin) when v(bok)=1.5 rise=1
let bok_delay = bok_time - max(curok_time, v33ok_time)

* Settling and supply current
meas tran vref_final find v(vref) at=2.5m
let vref_err = abs(v(vref)/vref_final - 1)
meas tran vref_settle when vref_err=0.01 fall=last
meas tran vbg_final find v(vbg) at=2.5m
let isu = i(VAS)
let iall = -i(VIN)
meas tran startup_current avg isu from=2.3m to=2.5m
meas tran total_current avg iall from=2.3m to=2.5m
meas tran kick_peak max v(kick) from=0 to=100u
let after = bok_time + 5u
meas tran bok_low_after max v(bokb) from=$&after to=2.5m

echo "curok_time = $&curok_time"
echo "v33ok_time = $&v33ok_time"
echo "bok_time = $&bok_time"
echo "bok_delay = $&bok_delay"
echo "vin_at_bok = $&vin_at_bok"
echo "vref_settle_time = $&vref_settle"
echo "vref_final = $&vref_final"
echo "vbg_final = $&vbg_final"
echo "startup_current = $&startup_current"
echo "total_current = $&total_current"
echo "bokb_max_after_bok = $&bok_low_after"
.endc
.end
