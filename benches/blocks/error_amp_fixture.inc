* Error amplifier fixture

* Code bits, rail and divider
.param code={floor((vout-1.0)*10+0.5)}
.param s3={floor(code/8)} s2={floor(code/4)-2*floor(code/8)}
.param en18={rail > 2.5 ? 0 : 1}
.param rbot={60k*0.5/vout} rtop={60k-60k*0.5/vout}

* The leaf cells come from the configuration's netlist. The arrays are included relative to this
* file, because the power-up runner rewrites only the deck's own include paths.
.include ../../cells/pass_array_33.spice
.include ../../cells/pass_array_18.spice

* Supplies
* Give each source a breakpoint at 1 ns, as the board harness does, so that a power-up from 0 V
* takes its first step within 1 ns. From plain DC sources the first step was longer, and its Newton
* solve ended in NaN in the bandgap's mirror at 8 of the 10 crossing and rail conditions.
Vvin33 vin33 0 dc {vdd} pwl(0 {vdd} 1n {vdd}) ac {acvin33}
Vvin18 vin18 0 dc {vin18} pwl(0 {vin18} 1n {vin18}) ac {acvin18}
Vdvdd dvdd 0 dc {dvdd} pwl(0 {dvdd} 1n {dvdd})

* Reference and PTAT bias from the bandgap at trim code 16
XBG vin33 0 t0 t1 t2 t3 t4 t0b t1b t2b t3b t4b bokb kick vbg vref ibamp ibdrv ibsu bandgap
Rt0 t0 0 1k
Rt1 t1 0 1k
Rt2 t2 0 1k
Rt3 t3 0 1k
Rt4 t4 vin33 1k
Rt0b t0b vin33 1k
Rt1b t1b vin33 1k
Rt2b t2b vin33 1k
Rt3b t3b vin33 1k
Rt4b t4b 0 1k

* Enable, rail-select and code pins at DVDD levels through 1 kOhm
Ven ens 0 {dvdd}
Ren ens en 1k
Vrailsel railsels 0 {en18*dvdd}
Vvsel2 vsel2s 0 {s2*dvdd}
Vvsel3 vsel3s 0 {s3*dvdd}
Rrailsel railsels railsel 1k
Rvsel2 vsel2s vsel2 1k
Rvsel3 vsel3s vsel3 1k

* Level shifters as in the top cell
XLEN en enl enlb dvdd vin33 0 lvlshift
XLRS railsel rsel rselb dvdd vin33 0 lvlshift
XLV2 vsel2 s2 s2b dvdd vin33 0 lvlshift
XLV3 vsel3 s3 s3b dvdd vin33 0 lvlshift

* Start-up as in the top cell
* The bandgap has a zero-current state, and without the kick a power-up of the fixture stayed in it.
* Bias-ok, its complement and the selector enable come from here, high once the core is up.
XSU vin33 vin18 0 enl rsel rselb vbg kick ibsu bok bokb selok startup

* Rail driver as in the top cell
XRD rsel rselb bok bokb selok out gate33 gate18 vmax18 vhigh en33 en33b en18 en18b ibdrv vin33 vin18 0 rail_driver

* Amplifier and pass arrays
* Zero-volt meter at the reference pin, the input of the noise runs
Vnin vref vrefamp dc 0 ac 0
Xamp vrefamp fb gate33 gate18 en33 en33b en18 en18b bokb s2 s2b s3 s3b ibamp vin33 vin18 vhigh 0 error_amp
Xp33 out gate33 vin33 vin33 pass_array_33
Xp18 out gate18 vin18 vmax18 pass_array_18

* Wire loads as in the top cell
Cw_gate33 gate33 0 300f
Cw_gate18 gate18 0 400f
Cw_fb fb 0 50f
Cw_vref vref 0 50f
Cw_out out 0 1p
Cw_enl enl 0 50f
Cw_enlb enlb 0 50f
Cw_rsel rsel 0 50f
Cw_rselb rselb 0 50f
Cw_s2 s2 0 50f
Cw_s2b s2b 0 50f
Cw_s3 s3 0 50f
Cw_s3b s3b 0 50f
Cw_en33 en33 0 40f
Cw_en33b en33b 0 40f
Cw_en18 en18 0 40f
Cw_en18b en18b 0 40f
Cw_bok bok 0 60f
Cw_bokb bokb 0 60f
Cw_selok selok 0 60f
Cw_ibamp ibamp 0 50f
Cw_ibdrv ibdrv 0 50f
Cw_vmax18 vmax18 0 200f
Cw_vhigh vhigh 0 40f

* Loop break at the top of the divider
Vprobe out sense dc 0 ac {acprobe}
Iprobe 0 out dc 0 ac {acinj}

* Divider stand-in for fb_string
XRtop sense fb 0 rppd w=2u l={rtop/260*2u}
XRbot fb 0 0 rppd w=2u l={rbot/260*2u}

* Output capacitor
Cout out cesr {cout}
Resr cesr cesl {esr}
Lesl cesl 0 1n
