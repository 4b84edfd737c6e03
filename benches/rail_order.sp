Polaris-ldo VIN18 up before VIN33
.include cells/polaris_ldo.spice
.include cells/pass_array_33.spice
.include cells/pass_array_18.spice
.include benches/lib/harness.spice

* VIN18 up from the operating point on, VIN33 at 0 V until t33 and then ramped, 1.2 V into 120 Ohm
* Until VIN33 is up and bias-ok has risen only VIN18 can drive OUT, so the current into the load
* and the output capacitor is the current from VIN18 to OUT.
.param code=2 vset={1 + 0.1*code} t33=1m
.param twin={t33 + tramp} tstop={t33 + tramp + 20u}
.csparam vdd={vdd} vin18={vin18} t33={t33} twin={twin} tstop={tstop} rload={vset/10m}
VSENSE out sense 0
RLOAD out 0 {vset/10m}

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(out) i(VS18) i(LESL)

* Start from VIN18 alone and hold VIN33 at 0 V until t33
let v33 = vdd
let v18 = vin18
let t33a = t33
let t33b = twin
alter vs33 dc = 0
alter @vs33[pwl] = [ 0 0 $&t33a 0 $&t33b $&v33 ]
alter @vs18[pwl] = [ 0 $&v18 $&t33b $&v18 ]
echo "VIN18 at $&v18 V, VIN33 at 0 V until $&t33a s and at $&v33 V from $&t33b s"
let tend = tstop
tran 1u $&tend

* Peak currents until VIN33 is up
let iout = abs(v(out)/rload + i(LESL))
let i18 = abs(i(VS18))
meas tran iout_peak max iout from=0 to=$&t33b
meas tran i18_peak max i18 from=0 to=$&t33b
meas tran out_peak max v(out) from=0 to=$&t33b
let peak_ua = 1e6*iout_peak
let i18_ua = 1e6*i18_peak
let out_mv = 1e3*out_peak
echo "iorder_peak_ua = $&peak_ua"
echo "ivin18_peak_ua = $&i18_ua"
echo "out_peak_mv = $&out_mv"
.endc
.end
