Error amplifier load step
.param rail=1.8 vout=1.2 iload=10m cout=1u esr=10m
.param acvin33=0 acvin18=0 acprobe=0 acinj=0
.param ilight=0.1m tevent=20u
.include benches/blocks/error_amp_fixture.inc

* 0.1 mA, and the rest of the load in 100 ns at tevent
* The power-up sets tevent past its end, so that it holds the light load throughout.
Rlight out 0 {vout/ilight}
Iload out 0 dc 0 pwl(0 0 {tevent} 0 {tevent+100n} {iload-ilight})
* Use second-order gear with a loose truncation check, because the default stops on a too small timestep at the first step.
.option method=gear maxord=2 trtol=7 chgtol=1e-15 reltol=1e-4
.save v(out) v(gate33) v(gate18)

.control
set num_threads=1
echo "error_amp_step: 0.1 mA to full load in 100 ns"
tran 2n 300u 0 50n
meas tran v_before avg v(out) from=15u to=20u
meas tran v_min min v(out) from=20u to=300u
meas tran v_end avg v(out) from=290u to=300u
let undershoot = (v_before - v_min)*1e3
let settled = (v_before - v_end)*1e3
echo "undershoot_mv = $&undershoot"
echo "drop_at_300us_mv = $&settled"
.endc
.end
