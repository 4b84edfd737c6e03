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
clone) of commit c07cddc on 2026-12-24, which took 43 minutes on 8 cores and
ended in SIGNOFF FAIL, because rows that failed were not yet in
`signoff/pending`. They are the worst over the row's conditions at each corner.
A dash is a corner where a run gave no figure. Every row that is not met, or
has no figure somewhere, stands in `signoff/pending` with the reason.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| noise, 10 Hz to 100 kHz at 1.2 V, 10 mA | at most 60 uVrms | 36.9 | 32.3 (-) | 40.9 |
| psrr_10k from the active rail | at least 40 dB | 52.3 | 53.2 (-) | 47.9 |
| psrr_1meg (stretch) | at least 30 dB | 37.7 | 37.0 (-) | 38.6 |
| dropout, error at 250 mV headroom | at most 1 % | 0.147 | - | 0.207 |
| load_step at 1.2 V | at most 30 mV | 18.7 | 16.9 | 21.2 |
| load_step_top at 2.5 V and 1.3 V | at most 30 mV | 25.6 | 24.5 | 27.3 |
| phase_margin, both loads, every capacitor and ESR | at least 45 degrees | 52.7 | 48.4 (-) | 57.3 |
| phase_margin_codes, codes 4, 8 and 12 | at least 45 degrees | 56.1 | - | 57.9 |
| startup_settle | at most 2 ms | 0.83 | 1.23 (-) | 0.52 |
| startup_overshoot | at most 2 % | 0.14 | 0.02 (-) | 0.40 |
| startup_slow_rail | at most 2 % | 0.12 | - | 0.43 |
| startup_trim_settle, trim words 0 and 31 | at most 2 ms | | 1.21 | 0.49 |
| startup_bias_ok and startup_trim_bias_ok, rises of bias-ok | exactly 1 | 1 | 1 (-) | 1 |
| reverse_rail_change, peak into VIN18 | at most 10 uA | 1.41 | - | 0.29 |
| reverse_rail_loss, peak into VIN18 | at most 10 uA | 1.34 | 1.17 | 1.32 |
| rail_change, both directions, 1 uF and 0.47 uF | at most 30 mV | 29.4 | 41.3 | 11.2 |
| rail_order, peak into OUT while VIN33 is absent | at most 10 uA | 3.7 | 2.6 | 130000 |
| quiescent, no load | at most 150 uA | 102.9 | | |
| VOUT rows, error at each bench's operating point | at most 1 % | 0.18 | 0.37 | 0.24 |

In (-) cells some runs of that corner gave no figure. Every run without a
figure is at ss_cold on the 3.3 V rail, where the power-up stopped with
"timestep too small" at about 86 us, as VIN33 crossed the 2.6 V threshold of
the start-up cell's VIN33 comparator, and in the two slow-rail start-up runs at
ss_cold. Row rail_change misses at ss_cold at 0.47 uF (design-review fault
R25). Row rail_order misses at ff_hot because bias-ok now rises before the
end of the VIN33 ramp there, and the bench counts the selected array's
current from then on as current from VIN18 (see `signoff/pending`). The run
writes the whole table to
`build/signoff/polaris_ldo/spec/table.md`.

That run also showed two faults of the benches, mended after it and checked
in single-corner `signoff sim` runs: the regulation deck read a vector from
another plot (function_typical is now 0.154 % at tt), and the accuracy bench
still read from a plain operating point. The new accuracy bench met row
function_trimmed at tt, ss_cold and ff_hot with 0.28, 0.10 and 0.25 %
(trim words 15, 14 and 16), and 4 of 5 samples at tt (worst 0.38 %).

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

The slowest benches of the CI run of c07cddc, in core-minutes summed over
their runs from the times of their run folders, are listed below. The
accuracy bench of that run failed at once in every sample, and the new one
costs about 2.5 core-minutes a sample, so the next run is expected above the
240 core-minutes that a 2-core machine allows (item ci_time in
`signoff/pending`).

| Bench | Runs | Core-minutes |
|---|---|---|
| stability | 21 | 69.5 |
| startup | 34 | 57.6 |
| reverse | 6 | 56.1 |
| loadstep | 18 | 53.5 |
| rail_change | 6 | 41.8 |
| noise, psrr, dropout | 6 each | about 9 each |
| whole run | | 323 |

Six of the loadstep runs repeated others and are gone since. Three
single-bench runs shared the machine during part of that run, so these times
are somewhat high.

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
