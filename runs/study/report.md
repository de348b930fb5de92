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
