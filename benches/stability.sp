Polaris-ldo loop gain by Tian probe
.include cells/polaris_ldo.spice
.include cells/pass_array_33.spice
.include cells/pass_array_18.spice
.include benches/lib/harness.spice

* top or bottom code of the rail
.param code={top > 0.5 ? (rail < 2.5 ? 3 : 15) : 0}
.param vset={1 + 0.1*code}
* electronic load: iload down to 0.1 V, falling to zero at 0 V so that the power-up cannot pull OUT
* below ground; its small-signal conductance is 4 uS at 1.0 V and 10 mA
BLOAD out 0 i={iload}*v(out)/sqrt(v(out)*v(out) + 4e-4)

* probe between OUT and SENSE
VPROBE out sense dc 0 ac 1
IPROBE 0 out dc 0 ac 0

.csparam vset={vset}
.control
set num_threads=1
op
let vout = v(out)
let vout_err = 100*abs(vout - vset)/vset
echo "vout = $&vout"
echo "vout_err_pct = $&vout_err"
ac dec 40 0.01 100meg
let vx1 = v(out)
let ix1 = i(VPROBE)
alter VPROBE acmag=0
alter IPROBE acmag=1
ac dec 40 0.01 100meg
let vx2 = v(out)
let ix2 = i(VPROBE)
set wr_singlescale
set wr_vecnames
wrdata tian.txt ac1.vx1 ac1.ix1 vx2 ix2
.endc
.end
