lvlshift switching delay and static current
.include cells/lvlshift.spice
.include cells/fb_string.spice

* Supplies and input edges
VSUP VIN33 0 dc {vdd}
VLOG DVDD 0 dc {dvdd}
VA AD 0 pulse(0 {dvdd} 2u 1n 1n 4u 10u)
RA AD A 1k

* Shift one code bit and load it with the tap selector
XLS A Y YB DVDD VIN33 0 lvlshift
VSENSE SENSE 0 dc 1.2
XSTR SENSE FB Y YB 0 VIN33 0 VIN33 0 VIN33 0 fb_string
CFB FB 0 4p

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(A) v(Y) v(YB) v(DVDD) v(VIN33) i(VSUP) i(VLOG)
tran 2n 10u

* Measure delays from the input midpoint to the output midpoint
let half_in = vecmax(v(DVDD))/2
let half_out = vecmax(v(VIN33))/2
meas tran rise_delay trig v(A) val=$&half_in rise=1 targ v(Y) val=$&half_out rise=1
meas tran fall_delay trig v(A) val=$&half_in fall=1 targ v(Y) val=$&half_out fall=1
meas tran yb_fall_delay trig v(A) val=$&half_in rise=1 targ v(YB) val=$&half_out fall=1
meas tran yb_rise_delay trig v(A) val=$&half_in fall=1 targ v(YB) val=$&half_out rise=1

* Measure static currents between edges
meas tran i33_low_na avg i(VSUP) from=1u to=1.9u
meas tran i33_high_na avg i(VSUP) from=5u to=5.9u
meas tran idvdd_high_na avg i(VLOG) from=5u to=5.9u
meas tran y_high min v(Y) from=5u to=5.9u
meas tran y_low max v(Y) from=8u to=9.9u
let scale = 1e9
let rd = rise_delay*scale
let fd = fall_delay*scale
let ybf = yb_fall_delay*scale
let ybr = yb_rise_delay*scale
let il = -i33_low_na*scale
let ih = -i33_high_na*scale
let id = -idvdd_high_na*scale
echo "lvlshift_rise_delay_ns = $&rd"
echo "lvlshift_fall_delay_ns = $&fd"
echo "lvlshift_yb_fall_delay_ns = $&ybf"
echo "lvlshift_yb_rise_delay_ns = $&ybr"
echo "lvlshift_ivin33_static_low_na = $&il"
echo "lvlshift_ivin33_static_high_na = $&ih"
echo "lvlshift_idvdd_static_high_na = $&id"
let y_high_drop = abs(vecmax(v(VIN33)) - y_high)
echo "lvlshift_y_high_v = $&y_high"
echo "lvlshift_y_high_drop_v = $&y_high_drop"
echo "lvlshift_y_low_v = $&y_low"
.endc
.end
