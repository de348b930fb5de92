# Review table

The design review of the architecture lists thirteen serious findings, DR-1 to DR-13.
For each of them the table below names the test or run of this project that covers it,
or states plainly that it is not built yet.

## 1 Design review

The findings and their coverage are listed below. Where a finding is not built yet, the
part that it waits for is given in parentheses.

| id    | finding                                      | covered by |
|-------|----------------------------------------------|------------|
| DR-1  | readout constants fit one sizing only        | not built yet (readout, sizing study) |
| DR-2  | plain decks cannot follow p                  | not built yet (benches) |
| DR-3  | no common centroid for odd or single m       | npn_array is drawn only for m = 2 and m = 4, and grid() refuses every other value (tests/test_npn_array.py). The matching check compares the centroids of Q1 and Q2 with a limit of one database unit (tests/test_matching.py). The fault swapped_devices (tests/faults/swapped_devices.patch) must fail `make check-matching` in every `signoff run`. |
| DR-4  | planted faults judged on stale builds        | Every [[fault]] in signoff/thermal_frontend.toml has build = "make gds", which rebuilds the GDS and schematics inside signoff's copy with relative paths. The faults emitter_open (lvs), guard_ring_removed, dummy_removed and swapped_devices (matching check) run in every `signoff run`. The own extraction, which the build step must also cover, is not built yet. |
| DR-5  | supply fault may not fail its row            | not built yet (bias generator) |
| DR-6  | datasheet written before sign-off            | not built yet (datasheet) |
| DR-7  | dead reference passes settling               | not built yet (settling bench, bias generator) |
| DR-8  | mismatch draw not shared or not repeatable   | not built yet (readout, benches) |
| DR-9  | ngspice fails silently                       | not built yet (readout) |
| DR-10 | study far beyond a work unit                 | not built yet (sizing study) |
| DR-11 | settling cost breaks CI                      | not built yet (settling bench) |
| DR-12 | bias supply sensitivity eats vdd_shift       | not built yet (bias generator) |
| DR-13 | ngspice takes two cores                      | Partly. The [spice] init of signoff/thermal_frontend.toml sets `set num_threads=1`. The test of CPU time over wall time is not built yet, because it needs a front-end bench. |

## 2 Second review

The cases of the second review of the architecture are answered below.

### 2.1 Case 1, sampled load

A 1 pF load that stays connected to VBE1 and VBE2 does not test the repeated sampling of
the ADC, because the sampling capacitor is discharged and connected again in every cycle.
The front end must therefore meet the following rule. With the ADC's sampling capacitor
connected discharged for every sampling phase, at the conditions listed in the table
below, every sampled reading must lie within 0.1 C of its DC value.

| quantity                             | value   |
|--------------------------------------|---------|
| sampling capacitor of the ADC        | 1 pF    |
| capacitor voltage at connection      | 0 V     |
| sampling phase                       | 5 us    |
| sampling rate                        | 100 kHz |

The phase, the rate and the starting voltage are taken from the case and stand as the
working assumption until the ADC's own specification is written. The sampled-load bench
is not built yet and is listed in signoff/pending as wimtherm:bench:sampled_load.

The shortest simulation that could decide the case is kept in runs/sampled_load. It
shows that the case holds within the unit-current range of the architecture (50 nA to
1 uA). At 50 nA the sampled VBE reaches only about 0.25 V against 0.57 V at DC, and the
same deficit repeats in every cycle. In that probe a 5 us phase settles within 0.1 C only
from roughly 145 nA upward. The probe has a single branch fed by an ideal source at the
typical corner and 35 C, so this bracket carries no margin for the second branch, switch
charge injection, the mirror's output resistance, mismatch or the other corners.
