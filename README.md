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
| RAIL_SEL | DVDD input | | 0 selects the 3.3 V array, 1 the 1.8 V array once OUT is below VIN18 - 0.1 V |
| VSEL[3:0] | DVDD inputs | | VOUT = 1.0 V + 0.1 V x code. Codes 0 to 3 only on the 1.8 V rail |
| TRIM[4:0] | DVDD inputs | | Reference trim, 16 is nominal, about 0.28 % a step |

The selected rail counts as present above 2.6 V (VIN33) and 1.45 V (VIN18).
Below that both arrays are off and the soft-start waits. VIN18 may come up
before VIN33: until VIN33 is up and the reference runs, both arrays and the
VMAX18 selector stay off, and no current flows from VIN18 into OUT (row
rail_order).

The 1.8 V array takes over only while OUT is below VIN18 - 0.1 V. If you raise
RAIL_SEL with VSEL above code 3, the 3.3 V array keeps OUT at its level, and
the change completes once you step VSEL down to code 3 or lower and OUT has
fallen below that level. No current flows into VIN18 meanwhile (row
reverse_rail_change).

## Results

The figures below come from the schematic, in the CI run (`.ci/run` on a clean
clone) of commit 4bd3984 on 2026-12-25, which took 39 minutes on 8 cores and
ended in SIGNOFF FAIL, because the row of a stopped rail-order run was not yet
in `signoff/pending`; it is there now. They are the worst over the row's conditions at each corner. A dash is a corner
where no run gave a figure, and (-) marks a corner where some runs gave none.
Every row that is not met, or has no figure somewhere, stands in
`signoff/pending` with the reason.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| noise, 10 Hz to 100 kHz at 1.2 V, 10 mA | at most 60 uVrms | 36.8 | 32.5 | 40.7 |
| psrr_10k from the active rail | at least 40 dB | 54.9 | 53.2 | 54.4 |
| psrr_1meg (stretch) | at least 30 dB | 38.6 | 36.9 | 40.2 |
| dropout, error at 250 mV headroom | at most 1 % | 0.147 | 0.000 (-) | 0.207 |
| load_step at 1.2 V | at most 30 mV | 18.7 | 16.9 | 21.0 |
| load_step_top at 2.5 V and 1.3 V | at most 30 mV | 25.6 | 24.5 | 27.1 |
| load_step_after_power_up, at 1 and 2 ms after a 10 us ramp, 1.2 V and the top codes | at most 30 mV | 25.6 | 24.5 | 27.3 |
| phase_margin, both loads, every capacitor and ESR | at least 45 degrees | 51.9 | 47.5 | 56.5 |
| phase_margin_codes, codes 4, 8 and 12 | at least 45 degrees | 56.2 | 54.3 | 57.9 |
| startup_settle, from the start of a 100 us ramp of every supply | at most 2 ms | 0.82 | 1.23 (-) | 0.51 |
| startup_overshoot | at most 2 % | 0.09 | 0.01 (-) | 0.29 |
| startup_slow_rail | at most 2 % | 0.044 (-) | 0.00001 (-) | 0.098 (-) |
| startup_trim_settle, trim words 0 and 31 | at most 2 ms | | 1.22 | 0.50 |
| startup_bias_ok and startup_trim_bias_ok, rises of bias-ok | exactly 1 | 1 | 1 (-) | 1 |
| reverse_rail_change, peak into VIN18 | at most 10 uA | 0 | 0 | 0 |
| reverse_rail_loss, peak into VIN18 | at most 10 uA | 1.23 | 1.21 | 1.19 |
| rail_change, both directions, 1 uF and 0.47 uF | at most 30 mV | 7.3 | 10.3 | 9.3 |
| rail_order, peak into OUT while VIN33 is absent | at most 10 uA | 2.49 | 2.83 (-) | 1.61 |
| accuracy after trim, 40 samples | at most 1.5 % | 0.536 | | |
| untrimmed_spread, 40 samples (reported) | | 3.91 | | |
| function_typical | at most 1.5 % | 0.154 | | |
| function_trimmed | at most 1.5 % | 0.281 | 0.099 | 0.249 |
| quiescent, no load | at most 150 uA | 114.4 | | |
| VOUT rows, error at each bench's operating point | at most 1 % | 0.18 | 0.37 | 0.24 |

The 40 mismatch samples trimmed to words 2 to 29, so at least one word of
range is left at each end. At ss_cold on the 3.3 V rail
the dropout bench's operating point at the headroom fell back to ngspice's
transient operating point, and the run was failed (see the note on the dropout
sweep). Three of the 24 start-up runs, all at ss_cold, three of the six
slow-rail runs and the rail-order run at ss_cold on the 1.8 V rail stopped
with "timestep too small" in the bandgap's npn13G2 (see the note on the npn
stops). The quiescent current is highest on the 1.8 V rail, where the
3.3 V path's replica sink keeps its 10 uA. The run writes the whole table to
`build/signoff/polaris_ldo/spec/table.md`.

The regulator has parts with two stable states by design (the bandgap with
its start-up, comparators with hysteresis, the selector latch), so ngspice
cannot find its DC operating point from zero. Every bench that needs an
operating point therefore powers the regulator up from its pins first
(`benches/from_power_up.py`): every source at its end value from the first
step and every node at 0 V, 1.5 ms with first-order gear, whose end state
becomes the nodesets of the bench's own operating point. A deck with two
states (two loads, two codes, or a rail and its dropout headroom) takes both
from one power-up. Events (a load step, a rail change, a lost rail) start from
that operating point. Each such bench prints VOUT's error there, held within
1 % by a row of its own, so that no figure comes from a dead state. The
start-up and rail-order benches are plain decks, since their power-up is the
event they measure. So is the bench of row load_step_after_power_up
(`benches/loadstep_power_up.sp`), which ramps every supply and pin from 0 V in
10 us and steps the load at 1 ms and at 2 ms in the same run, because an
operating point would put the amplifier's bias-line filters at their final
level. No bench runs a stopped transient again.

The benches of the CI run of 4bd3984, in core-minutes summed over their runs
from the times of their run folders, are listed below. The whole run took
313 core-minutes, above the 240 that a 2-core machine allows in CI's time
(item ci_time in `signoff/pending`). A power-up at tt took about 1.6 minutes
in a run beside one other, nearly all of it in its switching events.

| Bench | Runs | Core-minutes |
|---|---|---|
| accuracy | 43 | 82.3 |
| loadstep_power_up | 24 | 53.0 |
| startup | 34 | 51.2 |
| stability | 21 | 32.4 |
| rail_change | 6 | 30.9 |
| reverse | 6 | 18.1 |
| loadstep | 6 | 15.3 |
| dropout, noise, psrr | 6 each | 8.4, 6.6 and 6.3 |
| rail_order, iq, regulation | 6, 2 and 2 | 4.1, 2.3 and 2.2 |
| whole run | | 313 |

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
