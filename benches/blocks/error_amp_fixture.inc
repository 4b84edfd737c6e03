* Error amplifier fixture

* Code bits, enables and divider
.param code={floor((vout-1.0)*10+0.5)}
.param s3={floor(code/8)} s2={floor(code/4)-2*floor(code/8)}
.param en33={rail > 2.5 ? 1 : 0} en18={1-en33}
.param rbot={60k*0.5/vout} rtop={60k-60k*0.5/vout}

.include cells/pass_unit.spice
.include cells/pass_array_33.spice
.include cells/pass_array_18.spice
.include cells/error_amp.spice
.include cells/bandgap.spice

* Supplies
Vvin33 vin33 0 dc {vdd} ac {acvin33}
Vvin18 vin18 0 dc {vin18} ac {acvin18}

* VMAX18 selector stand-in, tied to the higher of VIN18 and OUT
Rvmax18 vmax18 vin18 {vin18 >= vout ? 1 : 1e12}
Rvmaxout vmax18 out {vin18 >= vout ? 1e12 : 1}

* Reference and PTAT bias from the bandgap at trim code 16, soft-start released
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
* bias-ok high: BOKB low, so neither the reference nor the integrator is held
Rhold bokb 0 1k

* Loads of the driver and start-up bias lines
XLD ibdrv ibdrv 0 0 sg13_hv_nmos w=2u l=4u ng=1
XLS ibsu ibsu 0 0 sg13_hv_nmos w=2u l=2u ng=1
XLK kick 0 0 0 sg13_hv_nmos w=1u l=1u ng=1

* Control lines through 1 kOhm
Ven33 en33s 0 {en33*vdd}
Ven33b en33bs 0 {(1-en33)*vdd}
Ven18 en18s 0 {en18*vdd}
Ven18b en18bs 0 {(1-en18)*vdd}
Vs2 s2s 0 {s2*vdd}
Vs2b s2bs 0 {(1-s2)*vdd}
Vs3 s3s 0 {s3*vdd}
Vs3b s3bs 0 {(1-s3)*vdd}
Ren33 en33s en33 1k
Ren33b en33bs en33b 1k
Ren18 en18s en18 1k
Ren18b en18bs en18b 1k
Rs2 s2s s2 1k
Rs2b s2bs s2b 1k
Rs3 s3s s3 1k
Rs3b s3bs s3b 1k

* Off-gate pulls of rail_driver
Rg33off gate33 vin33 {en33 > 0.5 ? 1e12 : 100k}
Rg18off gate18 vmax18 {en18 > 0.5 ? 1e12 : 100k}

* Amplifier and pass arrays
* Zero-volt meter at the reference pin, the input of the noise runs
Vnin vref vrefamp dc 0 ac 0
* VHIGH, the drain of the GATE18 follower, is VIN33 here, as in rail_driver while VIN33 is present
Xamp vrefamp fb gate33 gate18 en33 en33b en18 en18b bokb s2 s2b s3 s3b ibamp vin33 vin18 vin33 0 error_amp
Xp33 out gate33 vin33 vin33 pass_array_33
Xp18 out gate18 vin18 vmax18 pass_array_18

* Wire loads as in the top cell
Cw_gate33 gate33 0 300f
Cw_gate18 gate18 0 400f
Cw_fb fb 0 50f
Cw_vref vref 0 50f
Cw_out out 0 1p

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

* Start the operating point near regulation with the core running
* The core's gate and cascode lines are seeded from the corner supply, which moves with the corner
* temperature. Newton fails at ss_cold from the tt values and falls to the zero-current state.
.nodeset v(out)={vout} v(sense)={vout} v(fb)=0.5 v(vref)=0.5 v(vbg)=0.975
+ v(kick)={1.716-0.6*(vdd-3.0)} v(xbg.vpg)={vdd-1.25} v(xbg.vcp)={1.379+0.4*(vdd-3.0)}
+ v(ibamp)=1.05 v(xamp.nb)=1.05 v(xamp.pb0)={vdd-0.8} v(xamp.pb)={vdd-0.8} v(xamp.tail)=1.3
+ v(xamp.folda)=0.75 v(xamp.foldb)=0.75 v(xamp.ncas)=1.65 v(xamp.pmir)={vdd-1.0}
+ v(xamp.y)=0.7 v(xamp.yd)=0.7 v(xamp.yreset)=0.65 v(xamp.nw)=0.7
+ v(xamp.q18)={en18 > 0.5 ? vin18+0.75 : vin18} v(xamp.x18)={en18 > 0.5 ? vin18-0.25 : vin18}
+ v(xamp.p33)={en33 > 0.5 ? vdd-0.77 : vdd} v(xamp.x33)={en33 > 0.5 ? vdd-1.8 : vdd}
+ v(gate18)={en18 > 0.5 ? vin18-0.9 : max(vin18,vout)} v(gate33)={en33 > 0.5 ? vdd-1.02 : vdd}
