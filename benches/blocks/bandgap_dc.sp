Bandgap DC figures over temperature

* Supply
VIN vin 0 {vdd}
VH hold 0 0

* Trim code 16 from the logic through 1 kOhm, shifted as in the top cell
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

* Bandgap with its startup port idle
XBG vin 0 t0 t1 t2 t3 t4 t0b t1b t2b t3b t4b hold kick vbg vref ibamp ibdrv ibsu bandgap

* Receiving diodes, with meters
VMA ibamp ibamp_l 0
VMD ibdrv ibdrv_l 0
VMS ibsu ibsu_l 0
XLA ibamp_l ibamp_l 0 0 sg13_hv_nmos w=10u l=2u
XLD ibdrv_l ibdrv_l 0 0 sg13_hv_nmos w=2u l=2u
XLS ibsu_l ibsu_l 0 0 sg13_hv_nmos w=2u l=2u
XLK kick 0 0 0 sg13_hv_nmos w=1u l=1u

* Seed the running state, as the zero-current state is also a solution
.nodeset v(xbg.vpg)={vdd-1.25} v(kick)=1.55 v(xbg.vcp)={vdd-1.75} v(vbg)=0.97

.include cells/bandgap.spice
.include cells/lvlshift.spice
.option method=gear reltol=1e-4

.control
set num_threads=1

* Report at the corner temperature
op
let iq=-i(VIN)
let iamp=i(VMA)
let idrv=i(VMD)
let isu=i(VMS)
echo "vbg = $&v(vbg)"
echo "vref = $&v(vref)"
echo "supply_current = $&iq"
echo "ibamp = $&iamp"
echo "ibdrv = $&idrv"
echo "ibsu = $&isu"

* Sweep temperature
set vbg_list = ( )
foreach t -40 27 85
  set temp=$t
  op
  echo "progress: op at $t C done"
  let t_iq = -i(VIN)
  echo "vbg_at_$t = $&v(vbg)"
  echo "vref_at_$t = $&v(vref)"
  echo "supply_current_at_$t = $&t_iq"
  let shift = 100*(v(vref)-v(xbg.tap))/v(xbg.tap)
  echo "hold_leak_shift_pct_at_$t = $&shift"
  set vbg_list = ( $vbg_list $&v(vbg) )
end
let vbgs = vector(3)
let k = 0
foreach v $vbg_list
  let vbgs[k] = $v
  let k = k + 1
end
let spread = 100*(vecmax(vbgs)-vecmin(vbgs))/mean(vbgs)
echo "vbg_temp_spread_pct = $&spread"
.endc
.end
