Polaris-ldo rail change while enabled
.include cells/polaris_ldo.spice
.include cells/pass_array_33.spice
.include cells/pass_array_18.spice
.include benches/lib/harness.spice

* 1.2 V and 10 mA into 1 uF, RAIL_SEL moves at 20 us
* to18=1 goes from the 3.3 V array to the 1.8 V array, to18=0 back
.param to18=1 code=2 vset=1.2 cout=1u
.param rail={to18 > 0.5 ? 3.3 : 1.8} b_rs_end={to18 > 0.5 ? 1 : 0} tpin=20u
VSENSE out sense 0
RLOAD out 0 {vset/10m}

.control
set num_threads=1
save v(out) i(VS18)
tran 0.1u 320u 0 1u
meas tran vbefore avg v(out) from=10u to=20u
meas tran vlow min v(out) from=20u to=320u
meas tran vhigh max v(out) from=20u to=320u
meas tran vafter avg v(out) from=300u to=320u
let dip = 1000*(vbefore - vlow)
let peak = 1000*(vhigh - vbefore)
let deviation = dip > peak ? dip : peak
echo "dip_mv = $&dip"
echo "peak_mv = $&peak"
echo "deviation_mv = $&deviation"
.endc
.end
