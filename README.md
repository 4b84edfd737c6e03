# Polaris-ldo

Polaris-ldo is a low-noise linear regulator on IHP SG13G2 for the synthesizer
and VCO of a radio transceiver. It delivers 1.0 to 2.5 V in 0.1 V steps at 0.1
to 10 mA into an external 0.47 to 2.2 uF capacitor, and it draws that current
from the chip's 3.3 V rail or, for outputs up to 1.3 V, from its 1.8 V rail. A
static pin selects the rail. Two sg13_hv PMOS pass arrays, one on each rail,
share one error amplifier and one reference, so a 1.2 V load served from
1.8 V does not burn 2.1 V in the pass device. The reference, amplifier and
drivers always run from the 3.3 V rail. VOUT is trimmed once in production at
27 C with a 5-bit word.

The design exists as hand-written SPICE subcircuits of kit devices, one block
a file in `cells/`. It is not drawn yet, and every figure below comes from the
schematic.

## Block diagram

```
 EN RAIL_SEL VSEL[3:0] TRIM[4:0]   (DVDD logic levels)
        |
   lvlshift x11 ------------------------------------------+
        | (VIN33 levels)                                  |
 startup --bok--> bandgap --VBG--> divider --> rhigh --+--> VREF (0.5 V)
   | kick, soft-start release          (5-bit trim)    = cap_cmim
   |                                                        |
   |                     +------------ error_amp <----------+
   |                     |   PMOS-input folded cascode  <--- FB <-- fb_string <-- SENSE
   |                     |   PMOS follower --> GATE33 --> pass_array_33 (VIN33) --+
   |                     |   NMOS follower --> GATE18 --> pass_array_18 (VIN18) --+--> OUT
   +---> rail_driver: off-gate pulls, follower enables, VMAX18 = max(VIN18, OUT),
                      break-before-make between the arrays
```

The amplifier has a fast path of about 34 dB, which sets the load-step
response and the supply rejection, and a slow integrating path that brings the
DC gain above 80 dB. The fast gain is gm of the PTAT-biased input pair times a
gain resistor of rppd, the type of the bandgap's PTAT resistor, so it holds
over the resistor corners and temperature. Each gate is its rail less I x R, with a matched replica
beside its follower, so the gate follows its rail and both paths behave alike.
The top VSEL bits shorten the 3.3 V path's gain resistor, which raises the
fast gain at the upper codes where the feedback factor is small.

## Ports

| Port | Type | Range | Function |
|---|---|---|---|
| VIN33 | supply | 3.0 to 3.6 V | Always-on rail. Feeds the reference, amplifier, drivers and the 3.3 V pass array |
| VIN18 | supply | 1.62 to 1.98 V, may be absent | Feeds the 1.8 V pass array |
| DVDD | supply | 1.08 to 1.32 V | Logic level of the digital inputs |
| VSS | ground | | Common ground |
| OUT | output | 1.0 to 2.5 V, 0.1 to 10 mA | Regulated output with 0.47 to 2.2 uF, 5 to 100 mOhm ESR |
| SENSE | input | | Feedback input, tied to OUT at the load |
| EN | DVDD input | | 1 enables. 0 holds both arrays off and restarts the soft-start |
| RAIL_SEL | DVDD input | | 0 selects the 3.3 V array, 1 the 1.8 V array |
| VSEL[3:0] | DVDD inputs | | VOUT = 1.0 V + 0.1 V x code. Codes 0 to 3 only on the 1.8 V rail |
| TRIM[4:0] | DVDD inputs | | Reference trim, 16 is nominal, about 0.28 % a step |

The selected rail counts as present above 2.6 V (VIN33) and 1.45 V (VIN18).
Below that both arrays are off and the soft-start waits. VIN18 may come up
before VIN33: until VIN33 is up and the reference runs, both arrays and the
VMAX18 selector stay off, and no current flows from VIN18 into OUT (row
rail_order).

## Results

The figures below come from the schematic, in the CI run (`.ci/run` on a clean
clone) of commit 0780643 on 2026-12-24, which ended in SIGNOFF OPEN after
59 minutes on 8 cores, with 15 of the 29 items of the specification passed.
They are the worst over the row's conditions at each corner. A dash is a
corner where a run gave no figure, and such rows stand in `signoff/pending`
with the reason.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| function_typical, VOUT error at 1.2 V, 10 mA | at most 1.5 % | 0.144 % | | |
| noise, 10 Hz to 100 kHz at 1.2 V, 10 mA | at most 60 uVrms | 36.9 | 32.6 | 40.9 |
| psrr_10k from the active rail | at least 40 dB | 52.3 | 53.2 | 47.9 |
| psrr_1meg (stretch) | at least 30 dB | 37.7 | 37.0 | 38.6 |
| dropout, error at 250 mV headroom | at most 1 % | 0.146 | 0.073 | 0.204 |
| load_step at 1.2 V | at most 30 mV | 22.2 | 20.6 | 25.3 |
| load_step_top at 2.5 V and 1.3 V | at most 30 mV | 21.5 | 20.0 | 24.7 |
| phase_margin, worst of the runs that gave a figure | at least 45 degrees | 52.7 (-) | 48.4 (-) | 54.3 (-) |
| startup_settle | at most 2 ms | 0.83 | 1.23 | 0.52 |
| startup_overshoot | at most 2 % | 0.14 | 0.02 | 0.44 |
| startup_slow_rail | at most 2 % | 0.11 | 0.00 | 0.43 |
| reverse_rail_change, peak into VIN18 | at most 10 uA | 2.13 | - | 0.93 |
| reverse_rail_loss, peak into VIN18 | at most 10 uA | 1.33 | 1.17 | 1.32 |
| rail_change, peak deviation of VOUT at 1.2 V, 10 mA, both directions | at most 30 mV | 11.0 | 13.4 | 11.4 |
| rail_order, peak from VIN18 into OUT with VIN33 absent | at most 10 uA | 3.12 | 2.74 | 1.57 |
| vout_noise and vout_psrr, VOUT error at the operating point | at most 1 % | 0.15 | 0.35 | 0.22 |
| quiescent, no load | at most 150 uA | 95.9 | | |

Row phase_margin gave no figure in 17 of its 96 runs, 8 at tt, 6 at ss_cold
and 3 at ff_hot, 16 of them at the top code (14 at 2.5 V on the 3.3 V rail) and
one at tt on the 1.8 V rail at code 0 and 0.1 mA, because the power-up before
the analysis stopped. Row vout_stability has the same gaps and holds VOUT
within 0.35 % in the other 79. Row reverse_rail_change gave no figure at
ss_cold: its transient stopped twice, and the third attempt had not finished
when the command reached its 30-minute limit. Rows accuracy and function_trimmed are
not measured, because the accuracy bench reads VOUT from an operating point
that does not converge by itself yet. The run writes the whole table to
`build/signoff/polaris_ldo/spec/table.md`.

The regulator has parts with two stable states by design (the bandgap with
its start-up, comparators with hysteresis, the selector latch), so ngspice
cannot find its DC operating point from zero. Every bench that needs an
operating point therefore powers the regulator up from its pins first
(`benches/from_power_up.py`): a 1.5 ms power-up with first-order gear, whose
end state becomes the nodesets of the bench's own operating point. Events
(a load step, a rail change, a lost rail) start from that operating point.
Each such bench prints VOUT's error there, held within 1 % by a row of its
own, so that no figure comes from a dead state. The start-up and rail-order
benches are plain decks, since their power-up is the event they measure.
No bench runs a stopped transient again. The record of the stops met is in
the failure note on them in `doc/failures/`.

The slowest benches of that run, in core-minutes summed over their runs from
the times of their run folders, were stability (150), reverse (88, with one
run stopped by the 30-minute limit), startup (82) and loadstep (29); the new
rail_change bench took 8. The whole run took about 400 core-minutes by that
measure, against 240. Two single-bench runs of the reverse bench shared the
machine during part of that run, so these times are somewhat high.

## Set-up and use

The project needs ngspice, GNU make, Python 3 with pytest, the IHP SG13G2 kit
under `$PDK_ROOT`, and `signoff`, the project's sign-off command, installed on
the machine. Only a last line of `SIGNOFF PASS` from `signoff run` is signed
off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`.

Run the regulator at the typical corner and print VOUT:

    make vout

Run the unit tests and the whole sign-off run, as CI does:

    make test

`make crossings` runs each block's shortest testbench at the crossings of the
specification's ranges, outside CI, as the sign-off configuration
`crossings/polaris_ldo_crossings.toml`. Its last results are on the corner
crossings page in `doc/`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | One subcircuit a file: the seven leaves, the two pass arrays and the top cell |
| `benches/` | Testbenches of the whole regulator, the harness they share, the runner that powers the regulator up before a bench (`from_power_up.py`), the accuracy bench and post scripts |
| `benches/blocks/` | Testbenches of single blocks |
| `trim/` | Production trim procedure |
| `measure/` | Measurements used by the post scripts |
| `signoff/` | Sign-off configuration, the copy of the specification limits, and the pending list |
| `crossings/` | Sign-off configuration of the block benches at the corner crossings, outside CI |
| `doc/` | Design review, corner crossings and notes on each design failure met |
| `tests/` | Unit tests of the Python code |
