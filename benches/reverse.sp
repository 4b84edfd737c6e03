Polaris-ldo reverse current into VIN18
.include cells/polaris_ldo.spice
.include cells/pass_array_33.spice
.include cells/pass_array_18.spice
.include benches/lib/harness.spice

* event 0: 2.5 V and 10 mA on the 3.3 V array, RAIL_SEL rises at 10 us with VSEL still at 2.5 V
* event 1: 1.3 V and 10 mA on the 1.8 V array, VIN18 falls to 0 in 10 us from 10 us
.param event=0
.param rail={event > 0.5 ? 1.8 : 3.3} code={event > 0.5 ? 3 : 15} vset={1 + 0.1*code}
.param b_rs_end=1 tpin={event > 0.5 ? 1 : tevent}
.param tstep={event > 0.5 ? tevent : 1} v18end={event > 0.5 ? 0 : vin18}
.csparam vset={vset}
VSENSE out sense 0
RLOAD out 0 {vset/10m}

* First-order gear with a 50 ns cap resolves the 10 ns pin edge and the break-before-make of the
* rail driver, and damps its switching, which stopped second-order runs. In event 0 the 3.3 V array
* keeps OUT, and only RAIL_SEL moves. In event 1 the current into VIN18 peaks as VIN18 crosses OUT
* near 12 us and is gone by 30 us, so both events end 30 us after their start.
.option method=gear maxord=1
.control
set num_threads=1
save v(out) i(VS18)
op
let vout = v(out)
let vout_err = 100*abs(vout - vset)/vset
echo "vout = $&vout"
echo "vout_err_pct = $&vout_err"

* the event from the operating point
tran 10n 40u 0 50n
let irev = i(VS18)
let irev_pos = (irev + abs(irev))/2
meas tran irev_peak max irev_pos from=10u to=40u
meas tran qrev integ irev_pos from=10u to=40u
let peak_ua = 1e6*irev_peak
let charge_nc = 1e9*qrev
echo "irev_peak_ua = $&peak_ua"
echo "qrev_nc = $&charge_nc"
.endc
.end
