Bandgap trim step and range

* Supply
VIN vin 0 {vdd}
VH hold 0 0

* Trim bits from the logic through 1 kOhm, shifted as in the top cell
VLOG dvdd 0 {dvdd}
VT0 trim0_d 0 0
VT1 trim1_d 0 0
VT2 trim2_d 0 0
VT3 trim3_d 0 0
VT4 trim4_d 0 {dvdd}
RT0 trim0_d trim0 1k
RT1 trim1_d trim1 1k
RT2 trim2_d trim2 1k
RT3 trim3_d trim3 1k
RT4 trim4_d trim4 1k
XLT0 trim0 t0 t0b dvdd vin 0 lvlshift
XLT1 trim1 t1 t1b dvdd vin 0 lvlshift
XLT2 trim2 t2 t2b dvdd vin 0 lvlshift
XLT3 trim3 t3 t3b dvdd vin 0 lvlshift
XLT4 trim4 t4 t4b dvdd vin 0 lvlshift
CW_T0 t0 0 50f
CW_T0B t0b 0 50f
CW_T1 t1 0 50f
CW_T1B t1b 0 50f
CW_T2 t2 0 50f
CW_T2B t2b 0 50f
CW_T3 t3 0 50f
CW_T3B t3b 0 50f
CW_T4 t4 0 50f
CW_T4B t4b 0 50f


XBG vin 0 t0 t1 t2 t3 t4 t0b t1b t2b t3b t4b hold kick vbg vref ibamp ibdrv ibsu bandgap

* Receiving diodes
XLA ibamp ibamp 0 0 sg13_hv_nmos w=10u l=2u
XLD ibdrv ibdrv 0 0 sg13_hv_nmos w=2u l=2u
XLS ibsu ibsu 0 0 sg13_hv_nmos w=2u l=2u
XLK kick 0 0 0 sg13_hv_nmos w=1u l=1u

* Seed the running state
.nodeset v(xbg.vpg)={vdd-1.25} v(kick)=1.55 v(xbg.vcp)={vdd-1.75} v(vbg)=0.97

.include cells/bandgap.spice
.include cells/lvlshift.spice
.csparam dvdd_level={dvdd}
.option method=gear reltol=1e-4

.control
set num_threads=1
op
set vref_list = ( )

* Step through all 32 codes
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let c = $code
  let lv0 = (c - 2*floor(c/2))*dvdd_level
  let lv1 = (floor(c/2) - 2*floor(c/4))*dvdd_level
  let lv2 = (floor(c/4) - 2*floor(c/8))*dvdd_level
  let lv3 = (floor(c/8) - 2*floor(c/16))*dvdd_level
  let lv4 = floor(c/16)*dvdd_level
  alter VT0 dc = $&lv0
  alter VT1 dc = $&lv1
  alter VT2 dc = $&lv2
  alter VT3 dc = $&lv3
  alter VT4 dc = $&lv4
  op
  echo "progress: code $code vref $&v(vref)"
  set vref_list = ( $vref_list $&v(vref) )
end

* Summarise steps against the code 16 value
let vrefs = vector(32)
let k = 0
foreach v $vref_list
  let vrefs[k] = $v
  let k = k + 1
end
let nominal = vrefs[16]
let steps = 100*(vrefs[1,31] - vrefs[0,30])/nominal
let low = 100*(vrefs[0]/nominal - 1)
let high = 100*(vrefs[31]/nominal - 1)
let vref_code0 = vrefs[0]
let vref_code31 = vrefs[31]
let step_min = vecmin(steps)
let step_max = vecmax(steps)
let step_mean = mean(steps)
echo "vref_code0 = $&vref_code0"
echo "vref_code16 = $&nominal"
echo "vref_code31 = $&vref_code31"
echo "trim_low_pct = $&low"
echo "trim_high_pct = $&high"
echo "trim_step_min_pct = $&step_min"
echo "trim_step_max_pct = $&step_max"
echo "trim_step_mean_pct = $&step_mean"
.endc
.end
