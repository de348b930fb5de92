# Sizing Study of the Thermal Front End

## 1 Study

The study (`python -m wimtherm.sizing.study`) sizes `thermal_frontend` for the least area
under every binding row and the project's own sampled_load row. It is an Optuna TPE study
with a fixed seed over the parameters below. Worker k of a study with seed s draws from
seed 1000 s + k, so two studies of neighbouring seeds never share a stream.

| parameter             | range                      | drawn as    |
|-----------------------|----------------------------|-------------|
| unit W                | 0.15 um to 20 um           | log-uniform |
| unit L                | 0.13 um to 20 um           | log-uniform |
| unit current          | 150 nA to 1 uA             | log-uniform |
| reference and diode L | 0.13 um to 20 um           | log-uniform |
| p                     | 3 to 15                    | integer     |
| m                     | 2 or 4                     | choice      |

The bias PMOS copies take the unit's W and L, so the reference current is the unit
current. The rppd segment length (eight segments of 0.5 um width) is tuned on a log-log
secant until the typical unit current at 35 C and 1.20 V lies within 2 % of the drawn
value, in two to six operating points. Every other device keeps the starting sizing.

A trial runs the four stages below and is pruned at the first stage it fails. A trial
whose bench output is missing, non-finite or garbled fails and never counts as feasible.

| stage       | content                                                                                                      |
|-------------|--------------------------------------------------------------------------------------------------------------|
| area        | resistor tuning and the area estimate; pruned unless it beats the best feasible area so far                |
| corners     | A and B fitted on the typical schematic (20 C to 50 C), then accuracy and supply at 20 C and 50 C and vdd_shift at 50 C, at tt, ss and ff |
| transients  | settling and sampled_load at ss, 20 C, and the nominal ss unit current times 1 - 3 sigma against 165 nA    |
| monte_carlo | 30 samples at tt (seeds 1 to 30), accuracy at 20 C and 50 C (3 sigma about the mean) and supply at 50 C     |

The stages call the same bench functions as the sign-off, on the schematic with the
project's own model header. The sigma of one unit comes from four ss Monte Carlo samples
(seeds 1 to 4). The stages use fewer temperatures than the rows, because 20 C and 50 C
gave the worst figure of every row in the sign-off runs so far. The chosen point is then
judged by the whole sign-off (section 5).

The area estimate is the drawn npn_array of the trial's m plus the bounding box of the
kit's PCell of every other device, each grown by 0.9 um on every side (half of the
NW.b1 spacing), packed into shelves tallest first at the shelf width that gives the least
bounding box. It stands in for signoff's area until the front-end layout exists.

## 2 Runs

Two studies of 60 trials each were run at commit ef7a602, at the same time, with four
workers each on the 8 cores of this machine. The trial count was set from the cost of a
trial measured in the short studies of CI (1 to 2 CPU minutes for a trial that reaches the
Monte Carlo with 3 samples), so that both studies end within ten minutes. The commands are
given below.

```
PYTHONPATH=. .venv/bin/python -m wimtherm.sizing.study --name seed1 --seed 1 --trials 60 --workers 4 --folder build/study --write design/sizing.toml
PYTHONPATH=. .venv/bin/python -m wimtherm.sizing.study --name seed2 --seed 2 --trials 60 --workers 4 --folder build/study
```

The cost of both studies is given below. CPU hours are the sum over trials of the time
each stage took in its worker, which runs one ngspice process at a time. Worker
processes of an aborted first start of the same studies still ran during the first
minutes and shared the cores, so these hours are upper bounds.

| study | trials | feasible | failed | pruned at area | at corners | at transients | at Monte Carlo | wall time | CPU h | trials per CPU h |
|-------|-------:|---------:|-------:|---------------:|-----------:|--------------:|---------------:|----------:|------:|-----------------:|
| seed1 |     60 |        4 |      0 |           73 % |       15 % |           3 % |            2 % |     420 s |  0.38 |              157 |
| seed2 |     60 |        6 |      0 |           70 % |       13 % |           7 % |            0 % |     476 s |  0.44 |              138 |

The share of the CPU time spent in each stage is given below.

| study | area | corners | transients | Monte Carlo |
|-------|-----:|--------:|-----------:|------------:|
| seed1 |  6 % |    47 % |        6 % |        41 % |
| seed2 |  6 % |    43 % |        8 % |        44 % |

Most trials that reach the corner stage fail there on the supply current, because p + 4
copies of a large unit current exceed 6 uA. The transient stage pruned trials on the
weakest ss unit and, in one trial at 150 nA, on the sampled-load error (20.9 C).

## 3 Chosen points

The chosen point of each study is given below. Their areas differ by 0.3 %.

| study | trial | area estimate (um2) | p | m | unit W/L (um) | unit current (nA) | reference L (um) | rppd segment L (um) |
|-------|------:|--------------------:|--:|--:|---------------|------------------:|-----------------:|--------------------:|
| seed1 |    15 |                2418 | 4 | 2 | 0.175/1.19    |             485.1 |            3.595 |               27.71 |
| seed2 |    54 |                2411 | 3 | 2 | 2.895/0.85    |             353.9 |            0.405 |              29.055 |

The two points take different routes to nearly the same area. Seed 1 keeps the units at
the minimum width and raises the current, which the short units can carry. Seed 2 uses
wider units at a lower current and p = 3. In both, the eight rppd segments and the
start-up pull-up (0.15/40 um) dominate the area, so the unit sizing moves the area
little.

The figures of both chosen points in the study's own stages are given below. Every one
lies within its row.

| study | where                 | error_c (C)         | current_ua (uA) | shift_c (C) | time_us (us) | sampled error_c (C) |
|-------|-----------------------|---------------------|----------------:|------------:|-------------:|--------------------:|
| seed1 | tt                    | -0.0002             |           4.781 |     -0.0308 |              |                     |
| seed1 | ss                    | -0.1318             |           4.154 |     -0.0262 |              |                     |
| seed1 | ff                    | -0.0322             |           5.577 |     -0.0377 |              |                     |
| seed1 | ss, 20 C              |                     |                 |             |         1.27 |           +1.24e-07 |
| seed1 | tt, 30 samples        | -0.2221 (3 sigma)   |           5.602 |             |              |                     |
| seed2 | tt                    | -0.0007             |           3.241 |     -0.0445 |              |                     |
| seed2 | ss                    | +0.0822             |           2.716 |     -0.0318 |              |                     |
| seed2 | ff                    | -0.0985             |           3.931 |     -0.0519 |              |                     |
| seed2 | ss, 20 C              |                     |                 |             |         1.63 |           -2.65e-07 |
| seed2 | tt, 30 samples        | -0.1265 (3 sigma)   |           3.932 |             |              |                     |

The weakest ss unit, nominal current times 1 - 3 sigma, is 346.5 nA for seed 1 (one-unit
sigma 4.86 %) and 266.8 nA for seed 2 (3.05 %), against the 165 nA floor.

Both points therefore meet every binding row and the sampled_load row before layout, and
the second study's point lands within the same rows as the first. The seed 1 point draws
5.6 uA at ff and in the Monte Carlo, 7 % under the limit, while the seed 2 point draws
3.9 uA. The study minimises area only, so the supply margin is not a goal of its own.

## 4 Plots

The area of every feasible trial against its largest supply current, with the chosen
point ringed, is drawn by the study in area_supply_seed1.svg and area_supply_seed2.svg
beside this report (copies of build/study/NAME/area_supply.svg).

## 5 Sign-off of the chosen point

The seed 1 point was written to design/sizing.toml by the study, with its record and its
readout constants, and committed as 704a666. `signoff run signoff/thermal_frontend.toml`
on that commit gave the figures below, all on the schematic, because the front end has
no layout yet.

| row                    | worst                  | where                 | limit       |
|------------------------|------------------------|-----------------------|-------------|
| temp_error             | -0.222 C (3 sigma)     | tt, 50 C, 30 samples  | +/-0.5 C    |
| temp_error_corners     | -0.132 C               | ss, 50 C              | +/-0.5 C    |
| supply_current         | 5.60 uA                | tt, 50 C, sample 8    | 6 uA        |
| supply_current_corners | 5.58 uA                | ff, 50 C              | 6 uA        |
| vdd_shift              | -0.061 C               | tt, 20 C, sample 16   | +/-0.5 C    |
| vdd_shift_corners      | -0.049 C               | ff, 20 C              | +/-0.5 C    |
| settling               | 1.19 us                | tt, 20 C, sample 15   | 50 us       |
| settling_corners       | 1.27 us                | ss, 20 C              | 50 us       |
| sampled_load           | +3.0e-07 C             | ff, 20 C, sample 17   | +/-0.1 C    |
| leakage (stretch)      | 2.17 nA                | ff, 50 C              | 10 nA       |
| dvbe_error (stretch)   | +2.70 %                | ff, 50 C              | +/-1 %      |

With the bias reference transistor doubled in width (fault bias_width_doubled) the chosen
point draws 9.17 uA at ff, 50 C, so supply_current_corners catches it.

The study's own figures agree with the sign-off where both ran the same case (5.577 uA
against 5.5765 uA at ff, 50 C, and 1.27 us at ss, 20 C). The repeat of the tt figures from
design/sizing.toml is held by `tests/test_study.py::test_chosen_point_repeats_outside_the_study`.

## 6 Limitations

- The area is an estimate from PCell boxes and a packing rule, not a layout.
- Sixty trials per study is a short search. Both studies found their best point late
  (trials 15 and 54) with few feasible trials (4 and 6), so a longer study may find a
  smaller area.
- The stages use 20 C and 50 C only and run the Monte Carlo at tt. The sign-off of section
  5 covers every temperature of the rows and the Monte Carlo of sampled_load at every
  corner for the chosen point only.
- The studies took the sigma of one unit from four ss samples, each unit against its own
  die's mean. For the chosen point that gave 4.86 % and a weakest unit of 346.5 nA. The
  mean of a die moves as well (10.2 % at ss over 30 samples, because the bias PMOS copies
  share the unit's 0.2 um2 size), and the weakest unit of 30 ss samples is 294 nA. The
  check now takes every unit against the nominal current, which gives 6.6 % and 325 nA
  for the chosen point, still far above the 165 nA floor (runs/sampled_load/report.md,
  section 8). The studies of this report ran with the earlier form.

## 7 Second round

### 7.1 Changes

The second round answers two findings of the review of the first chosen sizing. Its
supply current spread with the offset of the bias PMOS copies, which shared the unit's
0.2 um2, so that mean plus three sigma of 30 samples at ff, 50 C reached 6.86 uA (DR-28).
Its reading noise was 0.165 C to 0.176 C rms against the 0.1 C resolution target (DR-36).
The study was changed as listed below, and every device now lies inside the model range
(widths under 0.3 um on 10 nm, lengths up to 10 um, the start-up pull-up a stack of four).

| part        | first round                                          | second round |
|-------------|------------------------------------------------------|--------------|
| parameters  | unit W and L, p, unit current, m, reference L        | the same, and the W and L of the bias PMOS copies (bias_core), 0.15 um to 10 um and 0.13 um to 10 um |
| corners     | accuracy, supply and vdd_shift at tt, ss and ff      | supply first, then the reading noise of rotation 0, then accuracy and vdd_shift |
| monte_carlo | 30 samples at tt, reading and supply                 | 30 samples, supply at ff and tt and reading at ss and tt, each with its row's statistic at sigma's 95 % upper confidence limit |
| pruning     | a pruned trial reports nothing                       | a pruned trial reports the checks it passed and the excess of the figure it missed |
| sampler     | TPE                                                  | multivariate TPE |

The reasons for the last three changes come from the two attempts that preceded the
recorded run, both on commits of this round.

1. At 2ca383d, with the new parameters, stages and the plain three-sigma statistic, seed 1
   ran 80 trials and found no feasible sizing. 30 of its trials failed on the reading
   noise and 27 on the tt supply. TPE ranks a pruned trial that reports no value after
   every completed one, so before the first feasible trial it has nothing to learn from.
   Commit 40599dc ordered the corner stage by cost and made the sampler multivariate, and
   606b4a9 lets a pruned trial report the checks it passed as its step and the relative
   excess of the missed figure as its value, by which TPE ranks pruned trials.
2. At 606b4a9, seed 2 ran 200 trials and chose 2192 um2 (p = 3, units 0.475/6.64 um at
   283 nA). Its supply current at ff, 50 C was 5.93 uA as mean plus three sigma of samples
   1 to 30 and 6.02 uA over samples 1 to 300, so the point failed a larger Monte Carlo.
   A point chosen for least area sits on the edge of its rows, and 30 samples estimate
   sigma only to about 13 %. Commit 1306f51 takes sigma at its 95 % upper confidence
   limit from the chi-square distribution, 1.28 times the sample sigma for 30 samples.
   Seed 1 of this attempt had found 3251 um2 after 117 trials and was stopped.

### 7.2 Runs

Two studies of 200 trials each were run at commit 1306f51, at the same time, with four
workers each on the 8 cores of this machine. The commands are given below.

```
.venv/bin/python -m wimtherm.sizing.study --name round2_seed1 --seed 1 --trials 200 --workers 4 --folder build/study
.venv/bin/python -m wimtherm.sizing.study --name round2_seed2 --seed 2 --trials 200 --workers 4 --folder build/study
```

The chosen point was then written by the second command with
`--write design/sizing.toml`, which ran no further trial. The cost of both studies,
printed by `PYTHONPATH=. .venv/bin/python runs/study/summary.py round2_seed1 round2_seed2`,
is given below. CPU hours are the sum over trials of the time each stage took in its
worker.

| study        | trials | feasible | failed | pruned at area | at corners | at transients | at Monte Carlo | wall time | CPU h | trials per CPU h |
|--------------|-------:|---------:|-------:|---------------:|-----------:|--------------:|---------------:|----------:|------:|-----------------:|
| round2_seed1 |    200 |        2 |      0 |           46 % |       26 % |          12 % |           14 % |    1761 s |  1.90 |              105 |
| round2_seed2 |    200 |       13 |      0 |           59 % |       22 % |           0 % |           12 % |    1936 s |  2.09 |               96 |

The share of the CPU time spent in each stage is given below.

| study        | area | corners | transients | Monte Carlo |
|--------------|-----:|--------:|-----------:|------------:|
| round2_seed1 |  7 % |    45 % |       20 % |        29 % |
| round2_seed2 |  5 % |    26 % |       10 % |        59 % |

A trial costs 34 CPU seconds on average against 23 in the first round. The reading noise
adds about 10 CPU seconds to a trial that reaches the corner stage, and the Monte Carlo
stage, which now runs 120 bench runs, about 250 CPU seconds to one that reaches it, less
when it fails early. At this cost 200 trials per seed took half an hour on 8 cores, which
set the count.

### 7.3 Chosen points

The chosen point of each study is given below.

| study        | trial | area estimate (um2) | p | m | unit W/L (um) | bias core W/L (um) | unit current (nA) | reference L (um) | rppd segment L (um) |
|--------------|------:|--------------------:|--:|--:|---------------|--------------------|------------------:|-----------------:|--------------------:|
| round2_seed1 |    25 |                2454 | 4 | 2 | 5.055/0.885   | 4.875/0.475        |             280.8 |             0.65 |              27.595 |
| round2_seed2 |    86 |                2172 | 3 | 2 | 0.58/3.965    | 1.245/5.67         |             380.7 |            0.925 |                20.7 |

The figures of both points in the study's own stages are given below. Every one lies
within its row, and the guarded figures within the limits.

| study        | where           | error_c (C)                        | current_ua (uA)                           | shift_c (C) | noise_c (C rms) | time_us (us) | sampled error_c (C) |
|--------------|-----------------|------------------------------------|-------------------------------------------|------------:|----------------:|-------------:|--------------------:|
| round2_seed1 | tt              | -0.0046                            | 3.312                                     |     -0.0432 |          0.0875 |              |                     |
| round2_seed1 | ss              | +0.0868                            | 2.802                                     |     -0.0332 |          0.0927 |              |                     |
| round2_seed1 | ff              | -0.0767                            | 4.000                                     |     -0.0493 |          0.0818 |              |                     |
| round2_seed1 | ss, 20 C        |                                    |                                           |             |                 |         2.09 |           +2.11e-07 |
| round2_seed1 | ss, 30 samples  | +0.2741 (3 sigma), +0.3240 guarded |                                           |             |                 |              |                     |
| round2_seed1 | tt, 30 samples  | -0.1992 (3 sigma), -0.2540 guarded |                                           |             |                 |              |                     |
| round2_seed1 | ff, 30 samples  |                                    | 5.166 (mean + 3 sigma), 5.488 guarded     |             |                 |              |                     |
| round2_seed1 | tt, 30 samples  |                                    | 4.303 (mean + 3 sigma), 4.576 guarded     |             |                 |              |                     |
| round2_seed2 | tt              | +0.0045                            | 4.052                                     |     -0.0202 |          0.0615 |              |                     |
| round2_seed2 | ss              | +0.0860                            | 3.431                                     |     -0.0220 |          0.0658 |              |                     |
| round2_seed2 | ff              | -0.0315                            | 4.872                                     |     -0.0194 |          0.0569 |              |                     |
| round2_seed2 | ss, 20 C        |                                    |                                           |             |                 |         1.60 |           +2.06e-07 |
| round2_seed2 | ss, 30 samples  | +0.2093 (3 sigma), +0.2460 guarded |                                           |             |                 |              |                     |
| round2_seed2 | tt, 30 samples  | +0.1585 (3 sigma), +0.2006 guarded |                                           |             |                 |              |                     |
| round2_seed2 | ff, 30 samples  |                                    | 5.727 (mean + 3 sigma), 5.974 guarded     |             |                 |              |                     |
| round2_seed2 | tt, 30 samples  |                                    | 4.789 (mean + 3 sigma), 5.002 guarded     |             |                 |              |                     |

The weakest ss unit, nominal current times 1 - 3 sigma, is 182.4 nA for seed 1 (one-unit
sigma 8.01 %) and 250.5 nA for seed 2 (6.63 %), against the 165 nA floor.

The two seeds take different routes. Seed 1 keeps p = 4 and wide, short units (4.5 um2)
at a low current, and its reading noise sits near 0.09 C. Seed 2 takes p = 3 and long,
narrow units (2.3 um2) at a higher current. A unit in strong inversion turns less of its
gate noise into current noise for the same area, so seed 2 reaches 0.06 C with half the
gate area. Its guarded ff supply lies 0.4 % under 6 uA, which is where the least area
puts it.

### 7.4 Why the area moved

The seed 2 point (2172 um2) was written to design/sizing.toml. Its estimate is smaller
than that of the first chosen sizing, which the same estimate gives as 2334 um2 with its
legal widths and the pull-up stack (2418 um2 in the first round, with the pull-up as one
0.15/40 um box). The device boxes, each grown by 0.9 um a side, add up as below.

| group                                    | first chosen (um2) | second round (um2) |
|------------------------------------------|-------------------:|-------------------:|
| eight rppd segments                      |                664 |                512 |
| diode and reference NMOS (six of 2 um)   |                152 |                 85 |
| unit-sized PMOS                          |          118 (ten) |          127 (six) |
| bias PMOS copies sized apart             |                    |         96 (three) |
| switches and drivers                     |                180 |                150 |
| other devices and the npn array          |               1056 |               1050 |
| sum of the boxes                         |               2170 |               2020 |

The unit-sized PMOS are the p + 1 units and two dummies, and in the first sizing also the
three bias copies. The bias copies, now of their own size, carry 523 nA against the unit's
381 nA at tt (an operating point at 35 C), and with the shorter reference pair (0.925 um)
the tuning settled on rppd segments of 20.7 um instead of 27.7 um. The shorter pair itself
saves 67 um2, and p = 3 drops one unit with its two switches and one driver. The larger units and the bias copies of their own size
cost less than these save.

### 7.5 Score on 300 samples

The chosen point was scored outside CI on samples 1 to 300 (270 of them new to the
design) with the commands below, at commit 44e1c61.

```
signoff sim signoff/thermal_frontend.toml supply --corner ff --schematic --samples 300 --at temp=50
signoff sim signoff/thermal_frontend.toml accuracy --corner ss --schematic --samples 300 --at temp=50
```

| row            | corner and temperature | statistic over 300 samples        | samples outside the row | largest sample |
|----------------|------------------------|-----------------------------------|------------------------:|---------------:|
| supply_current | ff, 50 C               | 5.833 uA (mean plus three sigma)  |                       0 |      5.830 uA  |
| temp_error     | ss, 50 C               | -0.224 C to +0.106 C (three sigma) |                      0 |     -0.245 C   |

Both rows hold over the 300 samples. The supply's sigma is 0.325 uA (6.7 % of the 4.87 uA
nominal) against 0.52 uA (9.4 %) for the first chosen sizing.

### 7.6 Limitations

- The area is still an estimate from PCell boxes, not a layout.
- Seed 1 found only two feasible trials in 200, so its point is far from the least area
  that its route allows.
- The guard band makes the Monte Carlo stage stricter than the row, so a point that the
  row would accept at 30 samples may be pruned. That is the intended margin.
- The corner and Monte Carlo stages use 20 C and 50 C only. The sign-off covers every
  temperature of the rows for the chosen point.
