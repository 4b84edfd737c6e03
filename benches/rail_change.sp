Polaris-ldo rail change at 1.2 V and 10 mA
.include cells/polaris_ldo.spice
.include cells/pass_array_33.spice
.include cells/pass_array_18.spice
.include benches/lib/harness.spice

* dir 0: from the 1.8 V array to the 3.3 V array, RAIL_SEL falls at 10 us
* dir 1: from the 3.3 V array to the 1.8 V array, RAIL_SEL rises at 10 us
* VSEL stays at code 2 (1.2 V), below VIN18 - 0.1 V, so the 1.8 V path may take over at once.
.param dir=0
.param rail={dir > 0.5 ? 3.3 : 1.8} code=2 vset={1 + 0.1*code}
.param b_rs_end={dir > 0.5 ? 1 : 0} tpin={tevent}
.csparam vset={vset}
VSENSE out sense 0
RLOAD out 0 {vset/10m}

* First-order gear with a 50 ns cap resolves the 10 ns pin edge and the break-before-make gap, and
* damps the switching of the rail driver, which stopped second-order runs. The peak comes within
* 1 us of the change and VOUT is back within a few mV of its new level by 5 us, so the run ends
* 30 us after the change.
.option method=gear maxord=1
.control
set num_threads=1
save v(out)
op
let vout = v(out)
let vout_err = 100*abs(vout - vset)/vset
echo "vout = $&vout"
echo "vout_err_pct = $&vout_err"

* the change at the board's 1 uF and 50 mOhm, and at 0.47 uF with 100 mOhm
foreach case 1 2
  if $case = 2
    alter COUT 0.47u
    alter RESR = 0.1
  end
  tran 10n 40u 0 50n
  meas tran vbefore avg v(out) from=5u to=10u
  let dev = abs(v(out) - vbefore)
  meas tran dev_peak max dev from=10u to=40u
  meas tran vafter avg v(out) from=30u to=40u
  let dev_mv = 1e3*dev_peak
  let after_err = 100*(vafter - vset)/vset
  echo "dev_peak_mv = $&dev_mv"
  echo "vafter_err_pct = $&after_err"
end
.endc
.end
