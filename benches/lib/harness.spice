* Polaris-ldo board harness

* board defaults
.param tramp=100u rail=3.3 top=0 iload=10m cout=1u esr=0.05 trim=16
.param code=2 ac33=0 ac18=0 tramp18={tramp} tdvdd=20u
.param tstep=1 v33end={vdd} v18end={vin18} tpin=1 b_rs_end={b_rs}
.param rail18={rail < 2.5 ? 1 : 0}
* powered=1 starts every source at its end value, for a run from the operating point, and leaves
* the ramps 1 ns long so that an event may follow from 10 ns on
.param powered=1
* a bench's event (pin, rail or load step) comes at tevent; the power-up before it sets tevent past its end
.param tevent=10u
.param tup={powered > 0.5 ? 1n : tramp} tup18={powered > 0.5 ? 1n : tramp18}
.param tupd={powered > 0.5 ? 1n : tdvdd}

* supplies
* The dc value serves .op, .ac and .noise. With powered=0 the pwl ramps up from zero, and it moves
* to its end value at tstep.
VS33 vin33 0 dc {vdd} pwl(0 {vdd*powered} {tup} {vdd} {tstep} {vdd} {tstep + 10u} {v33end}) ac {ac33}
VS18 vin18 0 dc {vin18} pwl(0 {vin18*powered} {tup18} {vin18} {tstep} {vin18} {tstep + 10u} {v18end}) ac {ac18}
VSD dvdd 0 dc {dvdd} pwl(0 {dvdd*powered} {tupd} {dvdd})

* digital pins from DVDD-level drivers
* DVDD and the pins are up in 20 us, ahead of the rails, as on a chip whose core supply comes up
* first. With both ramping together ngspice stopped at 16 us at ss_cold on the 1.8 V rail.
.param b_en=1 b_rs={rail18}
.param b_v0={floor(code/1) - 2*floor(code/2)} b_v1={floor(code/2) - 2*floor(code/4)}
.param b_v2={floor(code/4) - 2*floor(code/8)} b_v3={floor(code/8) - 2*floor(code/16)}
* VSEL may move to code_end at tcode
.param code_end={code} tcode=1
.param e_v0={floor(code_end/1) - 2*floor(code_end/2)} e_v1={floor(code_end/2) - 2*floor(code_end/4)}
.param e_v2={floor(code_end/4) - 2*floor(code_end/8)} e_v3={floor(code_end/8) - 2*floor(code_end/16)}
.param b_t0={floor(trim/1) - 2*floor(trim/2)} b_t1={floor(trim/2) - 2*floor(trim/4)}
.param b_t2={floor(trim/4) - 2*floor(trim/8)} b_t3={floor(trim/8) - 2*floor(trim/16)}
.param b_t4={floor(trim/16) - 2*floor(trim/32)}
VPEN pen 0 dc {b_en*dvdd} pwl(0 {b_en*dvdd*powered} {tupd} {b_en*dvdd})
VPRS prs 0 dc {b_rs*dvdd} pwl(0 {b_rs*dvdd*powered} {tupd} {b_rs*dvdd} {tpin} {b_rs*dvdd} {tpin + 10n} {b_rs_end*dvdd})
VPV0 pv0 0 dc {b_v0*dvdd} pwl(0 {b_v0*dvdd*powered} {tupd} {b_v0*dvdd} {tcode} {b_v0*dvdd} {tcode + 10n} {e_v0*dvdd})
VPV1 pv1 0 dc {b_v1*dvdd} pwl(0 {b_v1*dvdd*powered} {tupd} {b_v1*dvdd} {tcode} {b_v1*dvdd} {tcode + 10n} {e_v1*dvdd})
VPV2 pv2 0 dc {b_v2*dvdd} pwl(0 {b_v2*dvdd*powered} {tupd} {b_v2*dvdd} {tcode} {b_v2*dvdd} {tcode + 10n} {e_v2*dvdd})
VPV3 pv3 0 dc {b_v3*dvdd} pwl(0 {b_v3*dvdd*powered} {tupd} {b_v3*dvdd} {tcode} {b_v3*dvdd} {tcode + 10n} {e_v3*dvdd})
VPT0 pt0 0 dc {b_t0*dvdd} pwl(0 {b_t0*dvdd*powered} {tupd} {b_t0*dvdd})
VPT1 pt1 0 dc {b_t1*dvdd} pwl(0 {b_t1*dvdd*powered} {tupd} {b_t1*dvdd})
VPT2 pt2 0 dc {b_t2*dvdd} pwl(0 {b_t2*dvdd*powered} {tupd} {b_t2*dvdd})
VPT3 pt3 0 dc {b_t3*dvdd} pwl(0 {b_t3*dvdd*powered} {tupd} {b_t3*dvdd})
VPT4 pt4 0 dc {b_t4*dvdd} pwl(0 {b_t4*dvdd*powered} {tupd} {b_t4*dvdd})

* pin source resistance
RPEN pen en 1k
RPRS prs rail_sel 1k
RPV0 pv0 vsel0 1k
RPV1 pv1 vsel1 1k
RPV2 pv2 vsel2 1k
RPV3 pv3 vsel3 1k
RPT0 pt0 trim0 1k
RPT1 pt1 trim1 1k
RPT2 pt2 trim2 1k
RPT3 pt3 trim3 1k
RPT4 pt4 trim4 1k

* regulator
XDUT vin33 vin18 dvdd 0 out sense en rail_sel vsel0 vsel1 vsel2 vsel3
+ trim0 trim1 trim2 trim3 trim4 polaris_ldo

* output capacitor with ESR and ESL
RESR out cesr {esr}
LESL cesr cesl 1n
COUT cesl 0 {cout}
