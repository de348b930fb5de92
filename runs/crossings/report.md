# Front End at the Corner Crossings

## 1 Corners

The front end `thermal_frontend` is signed off at the five locked corners of the
specification, on the extracted netlist of its layout (wimtherm-cells architecture, section
4.1). The specification allows every supply from 1.08 V to 1.32 V and every temperature from
20 C to 50 C at any process corner, so the crossings that the locked corners never visit are
run here outside CI (Design review of the architecture, DR-18). Every figure of this report
is at the sizing of design/sizing.toml (p = 3, m = 2, units 0.58/3.965 um, bias PMOS copies
1.245/5.67 um).

The corners are listed below. Crossing 1 is the locked ss corner itself, so it was run once
and serves as both.

| corner      | role               | MOS | R, C | HBT | VDD (V) | temp (C) |
|-------------|--------------------|-----|------|-----|--------:|---------:|
| tt          | locked             | tt  | typ  | typ |    1.20 |       35 |
| ss          | locked, crossing 1 | ss  | wcs  | wcs |    1.08 |       20 |
| ff          | locked             | ff  | bcs  | bcs |    1.32 |       50 |
| ff_hbt_wcs  | locked             | ff  | bcs  | wcs |    1.32 |       50 |
| ss_hbt_bcs  | locked             | ss  | wcs  | bcs |    1.08 |       20 |
| ff_1v08     | crossing 2         | ff  | bcs  | bcs |    1.08 |       50 |
| ss_bcs_cold | crossing 3         | ss  | bcs  | bcs |    1.08 |       20 |
| ss_bcs_hot  | crossing 3         | ss  | bcs  | bcs |    1.32 |       50 |
| ff_wcs_cold | crossing 3         | ff  | wcs  | wcs |    1.08 |       20 |
| ff_wcs_hot  | crossing 3         | ff  | wcs  | wcs |    1.32 |       50 |

## 2 Test Conditions

Every corner runs the `measure` function of each bench once on the nominal die, which is the
function that signoff calls. The netlist is the schematic, and the model header is the
project's own, with the cornerMOSlv, cornerRES, cornerCAP and cornerHBT sections of the table
above. Each run has its own folder under build/crossings and one ngspice thread, and at most
three runs are active at once. The accuracy bench is also run at 20 C, 35 C and 50 C at the
supply of each corner, in one ngspice process per corner, with the trim at 35 C and 1.20 V on
the same die.

Two benches do not depend on every column of the corner. The vdd_shift bench sweeps the
supply from 1.08 V to 1.32 V itself, so ff and ff_1v08 give the same value. The sampled_load
bench runs one transient on the rotation whose unit is the weakest of the nominal die, and
its figures of 3e-7 C or less lie at the numerical floor of the bench.

## 3 Results

The binding rows and the project's own rows at every corner are given below (run 1 of
section 7). Every figure of this section and of section 4 is on the schematic, and every
figure is within its limit.

| corner      | error_c (C) | current_ua (uA) | shift_c (C) | time_us (us) | sampled_load error_c (C) | reading_c (C) |
|-------------|------------:|----------------:|------------:|-------------:|-------------------------:|--------------:|
| limit       |    +/-0.5   |         6       |    +/-0.5   |      50      |         +/-0.1           |      0.1      |
| tt          |      0.0039 |           3.874 |     -0.0148 |         1.16 |                 9.65e-08 |        0.0615 |
| ss          |      0.0859 |           3.160 |     -0.0115 |         1.62 |                 2.00e-07 |        0.0658 |
| ff          |     -0.0316 |           4.872 |     -0.0194 |         1.05 |                -2.33e-08 |        0.0569 |
| ff_hbt_wcs  |     -0.3992 |           4.871 |     -0.0168 |         1.01 |                 2.83e-07 |        0.0568 |
| ss_hbt_bcs  |     -0.2502 |           3.160 |     -0.0133 |         1.56 |                 1.48e-07 |        0.0658 |
| ff_1v08     |     -0.0080 |           4.632 |     -0.0194 |         1.12 |                 1.66e-07 |        0.0571 |
| ss_bcs_cold |     -0.1088 |           3.894 |     -0.0130 |         1.39 |                 1.33e-07 |        0.0612 |
| ss_bcs_hot  |      0.0999 |           4.479 |     -0.0243 |         1.22 |                 8.84e-08 |        0.0608 |
| ff_wcs_cold |      0.1654 |           3.396 |     -0.0093 |         1.20 |                 1.17e-07 |        0.0614 |
| ff_wcs_hot  |     -0.2363 |           3.965 |     -0.0191 |         1.00 |                -3.17e-08 |        0.0608 |

The stretch rows are given below (run 1). The leakage row is met at every corner. The
dvbe_error row is unmet at every corner, as expected from the emission coefficient of the
npn13G2 model (Design review of the architecture, DR-16).

| corner      | leakage_na (nA) | error_pct (%) |
|-------------|----------------:|--------------:|
| limit       |        10       |     +/-1      |
| tt          |           0.164 |         2.436 |
| ss          |           0.012 |         2.157 |
| ff          |           2.000 |         2.701 |
| ff_hbt_wcs  |           2.000 |         2.733 |
| ss_hbt_bcs  |           0.012 |         2.135 |
| ff_1v08     |           1.598 |         2.655 |
| ss_bcs_cold |           0.012 |         2.138 |
| ss_bcs_hot  |           0.056 |         2.710 |
| ff_wcs_cold |           0.517 |         2.154 |
| ff_wcs_hot  |           1.999 |         2.720 |

The reading error at three temperatures is given below (run 1), at the supply of each corner
and with the trim at 35 C and 1.20 V on the same die.

| corner      | 20 C (C) | 35 C (C) | 50 C (C) |
|-------------|---------:|---------:|---------:|
| tt          |   0.0044 |   0.0039 |   0.0033 |
| ss          |   0.0859 |   0.0061 |  -0.0596 |
| ff          |  -0.0034 |  -0.0097 |  -0.0316 |
| ff_hbt_wcs  |   0.3219 |  -0.0146 |  -0.3992 |
| ss_hbt_bcs  |  -0.2502 |   0.0110 |   0.3226 |
| ff_1v08     |  -0.0061 |   0.0001 |  -0.0080 |
| ss_bcs_cold |  -0.1088 |  -0.0007 |   0.1366 |
| ss_bcs_hot  |  -0.1185 |  -0.0234 |   0.0999 |
| ff_wcs_cold |   0.1654 |  -0.0070 |  -0.2112 |
| ff_wcs_hot  |   0.1672 |  -0.0179 |  -0.2363 |

The tilt of the reading follows mainly the HBT corner. A wcs HBT reads high at 20 C and low
at 50 C, a bcs HBT the other way round, and a bcs resistor tilts the reading in the same
direction as a wcs HBT. The two locked split corners, where the HBT and resistor corners add
up, give the largest errors (-0.3992 C at ff_hbt_wcs and +0.3226 C at ss_hbt_bcs, both at
50 C). Where the two oppose, as at ff and ff_1v08, the error stays within 0.04 C. Among the
crossings ff MOS with wcs passives tilts most, -0.2363 C at ff_wcs_hot and 50 C, because the
ff MOS corner adds about -0.1 C at 50 C to the tilt of the wcs HBT (DR-42).

The same sizing was run at commit 44e1c61 with the benches of that commit. Its reading
errors, supply currents, supply shifts and reading noise agree with the tables above within
one unit of the last digit, and its settling times within 0.08 us.

## 4 Worst Crossing

The worst figure of each row among the crossings is compared below with the worst of the
locked corners (run 1). Crossing 1 is the locked ss corner, so it counts in both columns.

| row                    | figure                      | worst locked corner      | worst crossing          |
|------------------------|-----------------------------|--------------------------|-------------------------|
| temp_error_corners     | accuracy.error_c (C)        | -0.3992 at ff_hbt_wcs    | -0.2363 at ff_wcs_hot   |
| supply_current_corners | supply.current_ua (uA)      | 4.872 at ff              | 4.632 at ff_1v08        |
| vdd_shift_corners      | vdd_shift.shift_c (C)       | -0.0194 at ff            | -0.0243 at ss_bcs_hot   |
| settling_corners       | settling.time_us (us)       | 1.62 at ss               | 1.62 at ss              |
| sampled_load           | sampled_load.error_c (C)    | 2.83e-07 at ff_hbt_wcs   | 2.00e-07 at ss          |
| reading_noise          | noise.reading_c (C)         | 0.0658 at ss_hbt_bcs     | 0.0658 at ss            |
| leakage (stretch)      | powerdown.leakage_na (nA)   | 2.000 at ff              | 1.999 at ff_wcs_hot     |
| dvbe_error (stretch)   | dvbe.error_pct (%)          | 2.733 at ff_hbt_wcs      | 2.720 at ff_wcs_hot     |

With the split corners in the lock, the largest nominal reading error lies at a locked
corner, and the worst crossing reaches 59 % of it. A crossing exceeds the locked corners only
in the supply shift, with -0.0243 C at ss_bcs_hot against -0.0194 C at ff, which is 5 % of
the limit. The supply current stays below the locked ff corner at every crossing.

## 5 Monte Carlo at ff_wcs_hot

ff_wcs_hot (ff MOS, wcs resistor, capacitor and HBT, 1.32 V) gives the largest nominal
reading error of the crossings, so its mismatch was run as the temp_error row is judged at
the locked corners. Each sample is one die drawn by the kit's mismatch libraries with
`.option seed=N` in the project's model header, for seeds 1 to 30 and then 1 to 100. One
ngspice process per sample runs every rotation at the trim point (35 C, 1.20 V) and at 20 C
and 50 C at 1.32 V, as the accuracy bench does, so each sample is the same die at both
temperatures and at its trim. Seeds 1 and 2, run again with one process per temperature, gave
the same errors to the last digit. A figure is judged by mean plus and minus three sample
sigma, and the bound farther from zero counts.

Each figure is given for two views. The schematic is the netlist that the project writes for
the sizing. The extracted view is the netlist that `signoff extract` writes from the drawn
layout with wire resistance, which is the netlist that the sign-off simulates. The project's
path reproduces signoff on both views. At ff_hbt_wcs and 50 C the nominal die reads -0.3992 C
on the schematic and -0.3976 C after extraction, and seeds 1 and 2 read -0.3831 C and
-0.4163 C on the schematic and -0.3844 C and -0.4057 C after extraction, and `signoff sim`
printed the same values (runs 8 to 11). One seed draws a different die on each view,
because ngspice draws the mismatch of each device in netlist order and the extracted netlist
orders its devices differently (Front-End Layout, section 2). The two views therefore differ
by sampling as well as by wiring.

The figures of 30 samples are given below (runs 4 and 5).

| view      | temp (C) | nominal (C) | mean (C) | sigma (C) | mean - 3 sigma (C) | mean + 3 sigma (C) | 3 sigma, worse side (C) |
|-----------|---------:|------------:|---------:|----------:|-------------------:|-------------------:|------------------------:|
| schematic |       20 |     +0.1672 |  +0.1692 |    0.0525 |            +0.0118 |            +0.3266 |                 +0.3266 |
| schematic |       50 |     -0.2363 |  -0.2286 |    0.0554 |            -0.3947 |            -0.0624 |                 -0.3947 |
| extracted |       20 |     +0.1745 |  +0.1695 |    0.0394 |            +0.0512 |            +0.2879 |                 +0.2879 |
| extracted |       50 |     -0.2268 |  -0.2316 |    0.0390 |            -0.3484 |            -0.1147 |                 -0.3484 |

The review run of DR-42 gave a nominal -0.236 C and a 3 sigma of -0.395 C at 50 C on the
schematic. This run gives -0.2363 C and -0.3947 C there, which reproduces the review. After
extraction the nominal die reads -0.2268 C and the 3 sigma of 30 samples is -0.3484 C. The
worse side lies at 50 C in both views, with 0.105 C of margin on the schematic and 0.152 C
after extraction. The errors of one die at 20 C and 50 C correlate at -0.98 on the schematic
and -0.96 after extraction, because the trim at 35 C leaves each die tilted about that point.

The same point scored on 100 samples is given below (runs 6 and 7). Seeds 1 to 30 of these
runs gave the same values as the runs of 30 samples.

| view      | temp (C) | mean (C) | sigma (C) | mean - 3 sigma (C) | mean + 3 sigma (C) | 3 sigma, worse side (C) | lowest sample (C) | past -0.5 C |
|-----------|---------:|---------:|----------:|-------------------:|-------------------:|------------------------:|------------------:|------------:|
| schematic |       20 |  +0.1698 |    0.0515 |            +0.0153 |            +0.3243 |                 +0.3243 |           +0.0071 |    0 of 100 |
| schematic |       50 |  -0.2299 |    0.0538 |            -0.3914 |            -0.0684 |                 -0.3914 |           -0.3417 |    0 of 100 |
| extracted |       20 |  +0.1723 |    0.0424 |            +0.0452 |            +0.2993 |                 +0.2993 |           +0.0572 |    0 of 100 |
| extracted |       50 |  -0.2316 |    0.0461 |            -0.3698 |            -0.0935 |                 -0.3698 |           -0.3245 |    0 of 100 |

None of the 100 samples lies past -0.5 C on either view. The lowest error at 50 C is
-0.3417 C (seed 61) on the schematic and -0.3245 C (seed 58) after extraction, and no sample
exceeds +0.5 C at 20 C. One extracted sample (seed 3) stalled once and converged on the
bench's retry with gmin at 1e-12. The crossing
therefore holds temp_error with about 0.1 C to spare. The binding case of DR-42 remains the
locked split corner ff_hbt_wcs, whose 3 sigma in the sign-off reaches -0.552 C on the
schematic and -0.510 C after extraction (Front-End Layout, section 2).

## 6 Earlier Runs

The failures below were found at an earlier sizing (p = 7, commit b73d1a6), before the bias
generator gained its power-down switches. They are kept because all three are numerical
failures at an isolated point that can come back with another sizing. All three ran once
`.option gmin=1e-13` was added to the testbench, which every bench has carried since commit
8d3aa5a.

| corner      | bench          | failure |
|-------------|----------------|---------|
| ss_bcs_cold | settling       | the transient stops at 42 ns after EN rises with "timestep too small" at Q1 (xdut.xhbt.xq1_1), and the log reports a NaN in the temperature limiting function (DR-17) |
| ff_wcs_hot  | vdd_shift      | the operating point at 1.08 V, 50 C, rotation 1 fails in gmin and source stepping with "timestep too small" at the dummy HBT xdut.xhbt.xd1 |
| ff_wcs_cold | accuracy sweep | the same operating point fails in the same way, so no value is left at any of the three temperatures |

The tables of that sizing, of the first chosen sizing (p = 4, commit 88ace38) and of the
present sizing at commit 44e1c61 are superseded by section 3 and remain in the history of
this file.

## 7 Runs

Every figure was printed by one of the commands below, run from the project root with
PDK=ihp-sg13g2 at the commits given after the table and with the scripts of this folder. Commands marked (module)
start with `.venv/bin/python -m`. The times were taken with /usr/bin/time on 8 cores shared
with other work, and the CPU time is user plus system time of the command and its children.

| run | command                                                                                                                                                        | ngspice runs | wall (s) | CPU (s) |
|----:|----------------------------------------------------------------------------------------------------------------------------------------------------------------|-------------:|---------:|--------:|
|   1 | (module) `runs.crossings.crossings`                                                                                                                            |           90 |     52.0 |   149.7 |
|   2 | `make gds`                                                                                                                                                     |            0 |      1.8 |     1.8 |
|   3 | `signoff extract signoff/thermal_frontend.toml thermal_frontend --to build/crossings/extracted --out build/crossings/extract_run -j 1`                         |            0 |      4.3 |     4.5 |
|   4 | (module) `runs.crossings.monte_carlo --view schematic --samples 30`                                                                                            |           35 |     21.8 |    52.0 |
|   5 | (module) `runs.crossings.monte_carlo --view extracted --samples 30`                                                                                            |           35 |     38.3 |    89.6 |
|   6 | (module) `runs.crossings.monte_carlo --view schematic --samples 100`                                                                                           |          105 |     60.2 |   164.0 |
|   7 | (module) `runs.crossings.monte_carlo --view extracted --samples 100`                                                                                           |          105 |    103.5 |   261.2 |
|   8 | (module) `runs.crossings.monte_carlo --view schematic --corner ff_hbt_wcs --samples 2 --split 0`                                                               |            3 |      4.7 |     7.5 |
|   9 | (module) `runs.crossings.monte_carlo --view extracted --corner ff_hbt_wcs --samples 2 --split 0`                                                               |            3 |      6.3 |    10.5 |
|  10 | `signoff sim signoff/thermal_frontend.toml accuracy --corner ff_hbt_wcs --schematic --samples 2 --at temp=50 --out build/crossings/signoff_sim_schematic -j 1` |            3 |      6.5 |     6.4 |
|  11 | `signoff sim signoff/thermal_frontend.toml accuracy --corner ff_hbt_wcs --samples 2 --at temp=50 --out build/crossings/signoff_sim -j 1`                       |            3 |     12.3 |    12.2 |

Run 1 was repeated and printed identical tables in 57.3 s of wall time and 158.6 s of CPU.
Runs 2 and 3 give the extracted netlist of runs 5, 7 and 9, and run 11 extracts the same
layout again on its own and simulated a front-end subcircuit identical to that of run 3. Every run of monte_carlo
includes the nominal die and writes every sample's errors to values.csv in its folder under
build/crossings/monte_carlo, and runs 4 to 7 run seeds 1 and 2 again with one process per
temperature.

Runs 1, 4, 6, 8 and 10 ran at commit 11f9681. The schematic netlist of the front end is the
same at commit a277188, whose layout has the straight select lines and the full VP line of
the Front-End Layout report, so the schematic figures stand for both. Runs 2, 3, 5, 7, 9
and 11 drew, extracted and simulated the layout of commit a277188. The tests of the
scripts run with
`PDK=ihp-sg13g2 .venv/bin/python -m pytest -q -p no:cacheprovider tests/test_crossings_monte_carlo.py`.
