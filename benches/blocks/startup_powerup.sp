Start-up and bandgap power-up from a VIN33 ramp

* VIN33 ramps from 0 in 100 us, ENL follows it, 3.3 V rail selected
VIN vin 0 PWL(0 0 100u {vdd})
VAS vin vin_su 0
VVIN18 vin18 0 {vin18}
RENL vin enl 10k
VRSEL rsel_s 0 0
RRSEL rsel_s rsel 10k
RRSELB vin rselb 10k

* Trim code 16
VT0 t0 0 0
VT1 t1 0 0
VT2 t2 0 0
VT3 t3 0 0
RT4 vin t4 10k
RT0B vin t0b 10k
RT1B vin t1b 10k
RT2B vin t2b 10k
RT3B vin t3b 10k
VT4B t4b 0 0

XBG vin 0 t0 t1 t2 t3 t4 t0b t1b t2b t3b t4b bokb kick vbg vref ibamp ibdrv ibsu bandgap
XSU vin_su vin18 0 enl rsel rselb vbg kick ibsu bok bokb selok startup

* Receiving diodes and gate loads on BOK
XLA ibamp ibamp 0 0 sg13_hv_nmos w=10u l=2u
XLD ibdrv ibdrv 0 0 sg13_hv_nmos w=2u l=2u
CBOK bok 0 50f
CBOKB bokb 0 50f

.include cells/bandgap.spice
.include cells/startup.spice
.option method=gear reltol=1e-4

.control
set num_threads=1
save v(vin) v(bok) v(bokb) v(vref) v(vbg) v(kick) i(VIN) i(VAS) v(ibsu)
tran 0.2u 2.5m
echo "progress: transient done"
meas tran bok_time when v(bok)=1.5 rise=1
meas tran vin_at_bok find v(vin) when v(bok)=1.5 rise=1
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
echo "bok_time = $&bok_time"
echo "vin_at_bok = $&vin_at_bok"
echo "vref_settle_time = $&vref_settle"
echo "vref_final = $&vref_final"
echo "vbg_final = $&vbg_final"
echo "startup_current = $&startup_current"
echo "total_current = $&total_current"
echo "bokb_max_after_bok = $&bok_low_after"
.endc
.end
