* Error amplifier fixture

* Code bits, rail and divider
.param code={floor((vout-1.0)*10+0.5)}
.param s3={floor(code/8)} s2={floor(code/4)-2*floor(code/8)}
.param en33={rail > 2.5 ? 1 : 0} en18={1-en33}
.param rbot={60k*0.5/vout} rtop={60k-60k*0.5/vout}

.include cells/pass_unit.spice
.include cells/pass_array_33.spice
.include cells/pass_array_18.spice
.include cells/error_amp.spice
.include cells/lvlshift.spice
.include cells/bandgap.spice

* Supplies
Vvin33 vin33 0 dc {vdd} ac {acvin33}
Vvin18 vin18 0 dc {vin18} ac {acvin18}
Vdvdd dvdd 0 dc {dvdd}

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

* Bias-ok high, so neither the reference nor the integrator is held
Rbokb bokb 0 1k

* Load of the start-up bias line and the kick
XLS ibsu ibsu 0 0 sg13_hv_nmos w=2u l=2u ng=1
XLK kick 0 0 0 sg13_hv_nmos w=1u l=1u ng=1

* Rail-select and code pins at DVDD levels through 1 kOhm
Vrailsel railsels 0 {en18*dvdd}
Vvsel2 vsel2s 0 {s2*dvdd}
Vvsel3 vsel3s 0 {s3*dvdd}
Rrailsel railsels railsel 1k
Rvsel2 vsel2s vsel2 1k
Rvsel3 vsel3s vsel3 1k

* Level shifters as in the top cell
XLRS railsel rsel rselb dvdd vin33 0 lvlshift
XLV2 vsel2 s2 s2b dvdd vin33 0 lvlshift
XLV3 vsel3 s3 s3b dvdd vin33 0 lvlshift

* Rail-driver stand-in: enables, off-gate pulls, VMAX18 and VHIGH
* Drive the rail driver's outputs from their logic levels. With the real rail_driver here the
* operating point failed by Newton, gmin and source stepping on the 1.8 V rail and fell to the
* bandgap's zero-current state.
Ven33 en33s 0 {en33*vdd}
Ven33b en33bs 0 {(1-en33)*vdd}
Ven18 en18s 0 {en18*vdd}
Ven18b en18bs 0 {(1-en18)*vdd}
Ren33 en33s en33 1k
Ren33b en33bs en33b 1k
Ren18 en18s en18 1k
Ren18b en18bs en18b 1k
Rg33off gate33 vin33 {en33 > 0.5 ? 1e12 : 100k}
Rg18off gate18 vhigh {en18 > 0.5 ? 1e12 : 100k}
Rvmax18 vmax18 vin18 {vout < vin18-0.1 ? 1 : 1e12}
Rvmaxout vmax18 out {vout < vin18-0.1 ? 1e12 : 1}
Rvhigh vhigh vin33 1
XLD ibdrv ibdrv 0 0 sg13_hv_nmos w=2u l=4u ng=1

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
Cw_bokb bokb 0 60f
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
+ v(gate18)={en18 > 0.5 ? vin18-0.9 : vdd} v(gate33)={en33 > 0.5 ? vdd-1.02 : vdd}
+ v(rsel)={en18*vdd} v(rselb)={en33*vdd} v(xlrs.x1)={en33*vdd} v(xlrs.x2)={en18*vdd}
+ v(s2)={s2*vdd} v(s2b)={(1-s2)*vdd} v(xlv2.x1)={(1-s2)*vdd} v(xlv2.x2)={s2*vdd}
+ v(s3)={s3*vdd} v(s3b)={(1-s3)*vdd} v(xlv3.x1)={(1-s3)*vdd} v(xlv3.x2)={s3*vdd}
+ v(en33)={en33*vdd} v(en33b)={en18*vdd} v(en18)={en18*vdd} v(en18b)={en33*vdd}
+ v(xlrs.ab)={en33*dvdd} v(xlv2.ab)={(1-s2)*dvdd} v(xlv3.ab)={(1-s3)*dvdd}
