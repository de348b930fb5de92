# Front-End Schematic at the Corner Crossings

## 1 Corners

The schematic of `thermal_frontend` with the sizing of design/sizing.toml (p = 7, m = 2) is signed off at three locked corners, and each of them moves the MOS corner and the resistor, capacitor and HBT corners in the same direction. The specification allows every supply from 1.08 V to 1.32 V and every temperature from 20 C to 50 C at any process corner, so the crossings that the locked corners never visit were run once outside CI (Design review of the architecture, DR-18). The locked corners are those of the wimtherm-cells architecture, section 4.1.

The corners of this characterisation are listed below. Crossing 1 is the locked ss corner itself, so it was run once and serves as both.

| corner      | role               | MOS | R, C, HBT | VDD (V) | temp (C) |
|-------------|--------------------|-----|-----------|--------:|---------:|
| tt          | locked             | tt  | typ       |    1.20 |       35 |
| ss          | locked, crossing 1 | ss  | wcs       |    1.08 |       20 |
| ff          | locked             | ff  | bcs       |    1.32 |       50 |
| ff_1v08     | crossing 2         | ff  | bcs       |    1.08 |       50 |
| ss_bcs_cold | crossing 3         | ss  | bcs       |    1.08 |       20 |
| ss_bcs_hot  | crossing 3         | ss  | bcs       |    1.32 |       50 |
| ff_wcs_cold | crossing 3         | ff  | wcs       |    1.08 |       20 |
| ff_wcs_hot  | crossing 3         | ff  | wcs       |    1.32 |       50 |

## 2 Test Conditions

Every corner runs the `measure` function of each bench once, which is the function that signoff calls, on the nominal die without the mismatch libraries. The model header is the project's own, with the cornerMOSlv, cornerRES, cornerCAP and cornerHBT sections of the table above. Each run has its own folder under build/crossings and one ngspice thread, and at most three runs are active at once. The accuracy bench is also run at 20 C, 35 C and 50 C at the supply of each corner, in one ngspice process per corner.

Two benches do not depend on every column of the corner. The vdd_shift bench sweeps the supply from 1.08 V to 1.32 V itself, so its figure is set by the libraries and the temperature, and ff and ff_1v08 give the same value. The sampled_load bench runs one transient on the rotation whose unit is the weakest of the nominal die, and the 30 mismatch samples of its sign-off row are not repeated here.

## 3 Results

The binding rows at every corner are given below. Every figure is within its limit.

| corner      | error_c (C) | current_ua (uA) | shift_c (C) | time_us (us) | sampled_load error_c (C) |
|-------------|------------:|----------------:|------------:|-------------:|-------------------------:|
| limit       |    +/-0.5   |         6       |    +/-0.5   |      50      |         +/-0.1           |
| tt          |      0.0000 |           3.968 |     -0.0093 |         2.05 |                 5.07e-06 |
| ss          |      0.1082 |           3.294 |     -0.0075 |         2.22 |                 2.74e-05 |
| ff          |      0.0148 |           4.846 |     -0.0161 |         1.89 |                 2.06e-06 |
| ff_1v08     |      0.0392 |           4.693 |     -0.0161 |         1.86 |                 1.89e-06 |
| ss_bcs_cold |     -0.0670 |           4.182 |     -0.0059 |         1.91 |                 8.55e-07 |
| ss_bcs_hot  |      0.0628 |           4.774 |     -0.0123 |         1.94 |                 1.54e-06 |
| ff_wcs_cold |      0.1320 |           3.342 |     -0.0080 |         2.19 |                 4.33e-05 |
| ff_wcs_hot  |     -0.1835 |           3.850 |     -0.0186 |         2.13 |                 1.15e-05 |

The stretch rows are given below. The leakage row is met at every corner, and the dvbe_error row is unmet at every corner.

| corner      | leakage_na (nA) | error_pct (%) |
|-------------|----------------:|--------------:|
| limit       |        10       |     +/-1      |
| tt          |           0.237 |         2.436 |
| ss          |           0.019 |         2.161 |
| ff          |           2.795 |         2.698 |
| ff_1v08     |           2.269 |         2.657 |
| ss_bcs_cold |           0.019 |         2.139 |
| ss_bcs_hot  |           0.086 |         2.711 |
| ff_wcs_cold |           0.722 |         2.156 |
| ff_wcs_hot  |           2.792 |         2.721 |

The reading error at three temperatures and the supply of each corner is given below, with the trim at 35 C and 1.20 V on the same die.

| corner      | 20 C (C) | 35 C (C) | 50 C (C) |
|-------------|---------:|---------:|---------:|
| tt          |   0.0002 |   0.0000 |  -0.0002 |
| ss          |   0.1082 |   0.0030 |  -0.1061 |
| ff          |  -0.0489 |  -0.0105 |   0.0148 |
| ff_1v08     |  -0.0477 |   0.0012 |   0.0392 |
| ss_bcs_cold |  -0.0670 |   0.0012 |   0.0814 |
| ss_bcs_hot  |  -0.0692 |  -0.0090 |   0.0628 |
| ff_wcs_cold |   0.1320 |   0.0035 |  -0.1541 |
| ff_wcs_hot  |   0.1266 |  -0.0127 |  -0.1835 |

The tilt of the reading error follows the HBT and resistor corner. With wcs the error is positive at 20 C and negative at 50 C, and with bcs the other way round. A MOS corner opposite to the passive corner enlarges the tilt. At 1.08 V, ff MOS with wcs reads 0.1320 C and -0.1541 C against 0.1082 C and -0.1061 C at ss, and ss MOS with bcs reads -0.0670 C and 0.0814 C against -0.0477 C and 0.0392 C at ff_1v08.

## 4 Worst Crossing

The worst figure of each row among the crossings is compared below with the worst of the locked corners. Crossing 1 is the locked ss corner, so it counts in both columns.

| row                    | figure                      | worst locked corner      | worst crossing                |
|------------------------|-----------------------------|--------------------------|-------------------------------|
| temp_error_corners     | accuracy.error_c (C)        | 0.1082 at ss             | -0.1835 at ff_wcs_hot         |
| temp_error_corners     | same, at 20 C to 50 C (C)   | 0.1082 at ss, 20 C       | -0.1835 at ff_wcs_hot, 50 C   |
| supply_current_corners | supply.current_ua (uA)      | 4.846 at ff              | 4.774 at ss_bcs_hot           |
| vdd_shift_corners      | vdd_shift.shift_c (C)       | -0.0161 at ff            | -0.0186 at ff_wcs_hot         |
| settling_corners       | settling.time_us (us)       | 2.22 at ss               | 2.22 at ss                    |
| sampled_load           | sampled_load.error_c (C)    | 2.74e-05 at ss           | 4.33e-05 at ff_wcs_cold       |
| leakage (stretch)      | powerdown.leakage_na (nA)   | 2.795 at ff              | 2.792 at ff_wcs_hot           |
| dvbe_error (stretch)   | dvbe.error_pct (%)          | 2.698 at ff              | 2.721 at ff_wcs_hot           |

The reading error is the only figure that the crossings move well beyond the locked corners. Its worst value of -0.1835 C at ff_wcs_hot is 1.7 times the locked worst and uses 37 % of the limit. The supply current follows the resistor corner more than the MOS corner (ss_bcs_cold draws 27 % more than ss), but the highest crossing stays below the locked ff corner. The settling time and the leakage at the crossings do not exceed their locked worst. The supply shift rises 16 % above its locked worst and the sampled-load error 1.6 times, which still leaves both far inside their limits (the sampled-load error stays more than 2000 times below its limit, at the numerical floor of its bench).

## 5 Misses

No binding row misses at any crossing, and every run completed. The dvbe_error stretch row is unmet at every corner with 2.14 % to 2.72 %, which is expected from the emission coefficient of 1.018 of the npn13G2 model (Design review of the architecture, DR-16). The figures lie 0.3 to 0.9 points above the 1.8 % that the emission coefficient alone would give, and the highest values are at 50 C.

## 6 Earlier Run

The same script was first run on commit b73d1a6, before commit 05066cb added power-down switches to the bias generator and changed the sizing. That run lost three results, which the run of section 7 no longer loses. They are listed below because both are numerical failures at an isolated point and can come back with another sizing. Both also run on the tree of b73d1a6 once `.option gmin=1e-13` is added to its testbench, and commit 8d3aa5a keeps that option in every bench.

| corner      | bench          | failure |
|-------------|----------------|---------|
| ss_bcs_cold | settling       | the transient stops at 42 ns after EN rises with "timestep too small" at Q1 (xdut.xhbt.xq1_1), and the log reports a NaN in the temperature limiting function, the symptom of DR-17 |
| ff_wcs_hot  | vdd_shift      | the operating point at 1.08 V, 50 C, rotation 1 fails in gmin and source stepping with "timestep too small" at the dummy HBT xdut.xhbt.xd1 |
| ff_wcs_cold | accuracy sweep | the same operating point (1.08 V, 50 C, rotation 1) fails in the same way, so no value is left at any of the three temperatures |

At b73d1a6, single operating points of rotation 1 at ff MOS with wcs converged at 1.08 V with 20, 35, 40, 45 and 55 C, and at 50 C with 1.14, 1.20 and 1.32 V, while the other seven rotations converged at 1.08 V and 50 C. The settling bench converged at ss MOS with bcs at 1.32 V and 20 C, at 1.08 V with 35 C and 50 C, and at 1.08 V and 20 C with tt MOS and bcs or with ss MOS and typ. At a828220 all eight rotations converge at ff MOS, wcs, 1.08 V and 50 C.

## 7 Reproduction

Every figure of sections 3 to 5 was printed by the command below, run from the project root at commit 8d3aa5a. Runs at a496f7f and at a828220 (with an uncommitted draft of the sampled-load bench) printed the same tables except the sampled-load column, which sits at the numerical floor of its bench and moved with the gmin of 8d3aa5a, and a last digit of two settling and three dVBE figures. The run made 64 ngspice runs and took 97 s on the shared 8 cores. Repeated runs printed identical tables.

```
PYTHONPATH=. .venv/bin/python runs/crossings/crossings.py
```

The failures of section 6 were printed by the same script on an export of commit b73d1a6 (`git archive b73d1a6`), where sampled_load, powerdown and dvbe did not yet exist and were not run. The single operating points of section 6 were run with `common.operating_point(setup, {"vbe1": "v(VBE1)"}, selected=1)` and the settling checks with `settling.measure(setup)`, each on `common.own_setup(Corner(...), folder)` with the corner named in the text, on the working tree of b73d1a6 and, for the last sentence, of a828220.

## 8 Chosen Sizing

After the sizing study wrote its chosen point into design/sizing.toml (p = 4, unit
0.175/1.19 um at 485 nA, see the study report), the same command was run again at commit
88ace38. No binding row misses at any crossing. The results are given below.

| corner      | error_c (C) | current_ua (uA) | shift_c (C) | time_us (us) | sampled_load error_c (C) | leakage_na (nA) | error_pct (%) |
|-------------|------------:|----------------:|------------:|-------------:|-------------------------:|----------------:|--------------:|
| limit       |    +/-0.5   |         6       |    +/-0.5   |      50      |         +/-0.1           |   10 (stretch)  | +/-1 (stretch)|
| tt          |      0.0000 |           4.546 |     -0.0363 |         1.04 |                 1.90e-07 |           0.175 |         2.431 |
| ss          |      0.0653 |           3.760 |     -0.0378 |         1.27 |                 1.24e-07 |           0.013 |         2.133 |
| ff          |      0.0277 |           5.577 |     -0.0377 |         0.82 |                 2.48e-07 |           2.175 |         2.700 |
| ff_1v08     |     -0.0085 |           5.400 |     -0.0377 |         0.92 |                 1.61e-07 |           1.748 |         2.624 |
| ss_bcs_cold |     -0.1082 |           4.803 |     -0.0495 |         1.09 |                 1.40e-07 |           0.013 |         2.105 |
| ss_bcs_hot  |      0.0670 |           5.508 |     -0.0382 |         0.96 |                 1.77e-07 |           0.058 |         2.715 |
| ff_wcs_cold |      0.0854 |           3.808 |     -0.0385 |         1.06 |                 1.76e-07 |           0.563 |         2.129 |
| ff_wcs_hot  |     -0.1526 |           4.389 |     -0.0259 |         0.97 |                 2.31e-07 |           2.174 |         2.723 |

The reading error at 20 C, 35 C and 50 C reaches -0.1742 C at ff_wcs_cold, 50 C, against
-0.1318 C at the locked ss corner, 50 C. The supply current at ss MOS with bcs passives,
1.32 V, 50 C is 5.508 uA, close to the 5.577 uA of the locked ff corner, so both sit about
8 % under the 6 uA limit. Two settling runs stalled once on the npn13G2 and passed on the
first repeat of the bench's retry ladder.

## 9 Second Sizing Round

The second sizing round chose p = 3, units 0.58/3.965 um at 381 nA and bias PMOS copies
of their own size, 1.245/5.67 um (study report, section 7). The same command, with the
noise bench added to its list, was run again at commit 44e1c61. No binding row and
neither own row misses at any crossing, and every run completed. The results are given
below.

| corner      | error_c (C) | current_ua (uA) | shift_c (C) | time_us (us) | sampled_load error_c (C) | reading_c (C) | leakage_na (nA) | error_pct (%) |
|-------------|------------:|----------------:|------------:|-------------:|-------------------------:|--------------:|----------------:|--------------:|
| limit       |    +/-0.5   |         6       |    +/-0.5   |      50      |         +/-0.1           |     0.1       |   10 (stretch)  | +/-1 (stretch)|
| tt          |      0.0039 |           3.874 |     -0.0148 |         1.21 |                 7.98e-08 |        0.0615 |           0.164 |         2.436 |
| ss          |      0.0860 |           3.160 |     -0.0115 |         1.60 |                 2.06e-07 |        0.0658 |           0.012 |         2.157 |
| ff          |     -0.0315 |           4.872 |     -0.0194 |         1.02 |                 1.30e-07 |        0.0569 |           2.000 |         2.701 |
| ff_1v08     |     -0.0080 |           4.632 |     -0.0194 |         1.20 |                 8.05e-08 |        0.0571 |           1.598 |         2.655 |
| ss_bcs_cold |     -0.1087 |           3.894 |     -0.0130 |         1.41 |                 4.00e-08 |        0.0612 |           0.012 |         2.138 |
| ss_bcs_hot  |      0.0999 |           4.479 |     -0.0243 |         1.24 |                 7.46e-08 |        0.0608 |           0.056 |         2.710 |
| ff_wcs_cold |      0.1655 |           3.396 |     -0.0093 |         1.24 |                 1.48e-07 |        0.0614 |           0.517 |         2.154 |
| ff_wcs_hot  |     -0.2362 |           3.965 |     -0.0191 |         1.07 |                 2.67e-07 |        0.0608 |           1.999 |         2.720 |

The reading error at 20 C, 35 C and 50 C reaches -0.2362 C at ff_wcs_hot, 50 C, and
+0.1672 C at ff_wcs_hot, 20 C, against 0.0860 C at the locked ss corner, 20 C. It uses
47 % of the limit, where the first chosen sizing used 35 %. With p = 3 the dVBE is smaller
and alpha larger (16.2 against 12.7), so a change of dVBE with the corner moves the reading
more. The supply current stays below the locked ff corner at
every crossing (4.632 uA at ff_1v08 against 4.872 uA), with 19 % of margin on the nominal
die. The reading noise moves by at most 16 % over the crossings, because it is set by the
unit's flicker noise, which follows the MOS corner and the temperature little. Three
settling runs stalled once on the npn13G2 and passed on the first repeat of the bench's
retry ladder. The run took 131 s on the shared 8 cores.
