Polaris-ldo power-up with soft-start
.include cells/polaris_ldo.spice
.include cells/pass_array_33.spice
.include cells/pass_array_18.spice
.include benches/lib/harness.spice

* top or bottom code of the rail, 0.1 mA load
.param code={top > 0.5 ? (rail < 2.5 ? 3 : 15) : 0}
* the supplies, DVDD and the pins ramp up from zero together
.param vset={1 + 0.1*code} tstop=4m powered=0 tdvdd={tramp}
* the VIN18 ramp of the slow-rail row
.param tup18={tramp18}
VSENSE out sense 0
RLIGHT out 0 {vset/0.1m}

* First-order gear with a 2 us cap. The soft-start takes about a millisecond, so the cap resolves
* VOUT's rise and overshoot, and first-order gear damps the switching events of the ramp, which
* stopped second-order runs. The looser tolerances keep the ramp's events to about 3000 steps.
.option method=gear maxord=1 reltol=1e-3 abstol=1e-12 chgtol=1e-15
.tran 2u {tstop}
.control
set num_threads=1
save v(out) v(xdut.bok)
run
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(out) v(xdut.bok)
.endc
.end
