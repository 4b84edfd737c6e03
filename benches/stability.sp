Polaris-ldo loop gain by Tian probe
.include cells/polaris_ldo.spice
.include cells/pass_array_33.spice
.include cells/pass_array_18.spice
.include benches/lib/harness.spice

* top or bottom code of the rail, or a code that the row sets
.param codebase={top > 0.5 ? (rail < 2.5 ? 3 : 15) : 0}
.param code={codebase} vset={1 + 0.1*code}

* electronic load, 10 mA in state 1 and 0.1 mA in state 2, down to 0.1 V and falling to zero at 0 V
* so that the power-up cannot pull OUT below ground
* The power-up holds state 1 and moves to state 2 at tcarry, in 1 us, so that both loads come from
* one power-up: an operating point at 0.1 mA from the 10 mA state alone fell into the bandgap's dead
* state. The move is a pwl source, whose corners are breakpoints of the transient.
.param state=1 tcarry=1 heavy=1e-2 light=1e-4
.param load={state > 1.5 ? light : heavy}
BLOAD out 0 i={load}*v(out)/sqrt(v(out)*v(out) + 4e-4)
IMOVE out 0 dc 0 pwl(0 0 {tcarry} 0 {tcarry + 1u} {light - heavy})

* probe between OUT and SENSE
VPROBE out sense dc 0 ac 1
IPROBE 0 out dc 0 ac 0

.csparam vset={vset} load={load}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set loadname = "$&load"

* every capacitor and ESR case at this load's operating point
* 20 points a decade from 1 Hz read the margin within 0.04 degrees of 40 from 0.01 Hz, over the
* 136 cases of the CI run of c07cddc, and the loop's phase at 1 Hz lay between -22 and -66 degrees.
op
let vout = v(out)
let vout_err = 100*abs(vout - vset)/vset
echo "vout = $&vout"
echo "vout_err_pct = $&vout_err"
foreach cap 0.47u 2.2u
  foreach esr 0.005 0.1
    alter COUT $cap
    alter RESR = $esr
    alter VPROBE acmag=1
    alter IPROBE acmag=0
    ac dec 20 1 100meg
    let vx1 = v(out)
    let ix1 = i(VPROBE)
    set first = $curplot
    alter VPROBE acmag=0
    alter IPROBE acmag=1
    ac dec 20 1 100meg
    let vx1 = {$first}.vx1
    let ix1 = {$first}.ix1
    let vx2 = v(out)
    let ix2 = i(VPROBE)
    wrdata tian_{$loadname}_{$cap}_{$esr}.txt vx1 ix1 vx2 ix2
  end
end
.endc
.end
