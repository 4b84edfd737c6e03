lvlshift with DVDD absent while VIN33 ramps
.include cells/lvlshift.spice

* Ramp VIN33 in 1 us, 10 us, 100 us and 1 ms with DVDD and the input at 0 V
* DVDD follows at 2 ms with the input still low.
VSUP1 V1 0 pwl(0 0 1u {vdd})
VSUP2 V2 0 pwl(0 0 10u {vdd})
VSUP3 V3 0 pwl(0 0 100u {vdd})
VSUP4 V4 0 pwl(0 0 1m {vdd})
VLOG DVDD 0 pwl(0 0 2m 0 2.1m {dvdd})
VA AD 0 dc 0
RA AD A 1k

* Shift the input once per ramp, each output loaded with a few switch gates
XLS1 A Y1 YB1 DVDD V1 0 lvlshift
XLS2 A Y2 YB2 DVDD V2 0 lvlshift
XLS3 A Y3 YB3 DVDD V3 0 lvlshift
XLS4 A Y4 YB4 DVDD V4 0 lvlshift
CY1 Y1 0 60f
CY2 Y2 0 60f
CY3 Y3 0 60f
CY4 Y4 0 60f
CYB1 YB1 0 60f
CYB2 YB2 0 60f
CYB3 YB3 0 60f
CYB4 YB4 0 60f

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(Y1) v(Y2) v(Y3) v(Y4) v(YB1) v(YB2) v(YB3) v(YB4)
echo "running the four VIN33 ramps, DVDD at 2 ms"
tran 100n 3m
let worst = 0
foreach n 1 2 3 4
  let ymax = vecmax(v(Y$n))
  let yend = v(Y$n)[length(v(Y$n))-1]
  let ybend = v(YB$n)[length(v(YB$n))-1]
  echo "y_max_ramp$n = $&ymax"
  echo "y_final_ramp$n = $&yend"
  echo "yb_final_ramp$n = $&ybend"
  if ymax > worst
    let worst = ymax
  end
end
echo "y_max_worst = $&worst"
.endc
.end
