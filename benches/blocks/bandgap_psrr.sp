Bandgap supply rejection to VREF

* Supply with the AC stimulus
VIN vin 0 {vdd} ac 1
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
.option method=gear reltol=1e-4

.control
set num_threads=1
op
echo "progress: op vref $&v(vref)"
ac dec 20 1 10meg
let rej_vref = db(v(vref))
let rej_vbg = db(v(vbg))
meas ac vref_rejection_db_1hz find rej_vref at=1
meas ac vref_rejection_db_10khz find rej_vref at=10k
meas ac vref_rejection_db_100khz find rej_vref at=100k
meas ac vref_rejection_db_1mhz find rej_vref at=1meg
meas ac vbg_rejection_db_1hz find rej_vbg at=1
meas ac vbg_rejection_db_10khz find rej_vbg at=10k
meas ac vref_rejection_db_worst max rej_vref from=1 to=10meg
echo "vref_rejection_db_1hz = $&vref_rejection_db_1hz"
echo "vref_rejection_db_10khz = $&vref_rejection_db_10khz"
echo "vref_rejection_db_100khz = $&vref_rejection_db_100khz"
echo "vref_rejection_db_1mhz = $&vref_rejection_db_1mhz"
echo "vref_rejection_db_worst = $&vref_rejection_db_worst"
echo "vbg_rejection_db_1hz = $&vbg_rejection_db_1hz"
echo "vbg_rejection_db_10khz = $&vbg_rejection_db_10khz"
.endc
.end
