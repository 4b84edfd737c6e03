Bandgap DC figures over temperature

* Supply and trim code 16
VIN vin 0 {vdd}
VT0 t0 0 0
VT1 t1 0 0
VT2 t2 0 0
VT3 t3 0 0
VT4 t4 0 {vdd}
VT0B t0b 0 {vdd}
VT1B t1b 0 {vdd}
VT2B t2b 0 {vdd}
VT3B t3b 0 {vdd}
VT4B t4b 0 0
VH hold 0 0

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
