Polaris-ldo power-up with soft-start
.include cells/polaris_ldo.spice
.include cells/pass_array_33.spice
.include cells/pass_array_18.spice
.include benches/lib/harness.spice

* top or bottom code of the rail, 0.1 mA load
.param code={top > 0.5 ? (rail < 2.5 ? 3 : 15) : 0}
* DVDD and the pins ramp with the rails
.param vset={1 + 0.1*code} tstop=4m tdvdd={tramp}
VSENSE out sense 0
RLIGHT out 0 {vset/0.1m}

.option method=gear reltol=1e-4
* the step control resolves the soft-start, so the cap is 5 us
.tran 5u {tstop}
.control
set num_threads=1
save v(out)
run
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(out)
.endc
.end
