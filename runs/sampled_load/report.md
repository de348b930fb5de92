# Sampled 1 pF Load on the VBE Node

## 1 Bench

The testbench `sampled_load.spice` contains two diode-connected npn13G2 devices (le=0.9u, we=0.07u), each with the collector tied to the base and the emitter and bn at 0 V. The model is taken from the `hbt_typ` section of `cornerHBT.lib` at 35 C, with the kit's self-heating left on. Q1 is fed by an ideal DC unit current. Q2 is fed by p = 3 times that current through a current-controlled source, where p is the value of design/sizing.toml. Q2 carries no load, because VBE2 with p units settles within a microvolt, so VBE2 is read at DC only.

A 1 pF capacitor is reset to 0 V and then connected to the VBE1 node for a 5 us sampling phase every 10 us (100 kHz), for 12 cycles. Both switches are ngspice `sw` elements (Ron 100 Ω, Roff 1e15 Ω) driven by pulse sources with 1 ns edges and 100 ns of non-overlap. The ideal sources and switches make this a probe of the load alone, and no signed-off block contains them.

The transient starts from the DC operating point, with the reset switch closed and the sample switch open, and runs at a fixed 5 ns step. The DC values of VBE1 and VBE2 are read from that operating point, so they are the values without the capacitor. Gear integration is used because the trapezoidal rule rang by about 60 uV at the 5 ns step.

## 2 Conversion to a reading error

The reading error is computed by `reading_error.py` beside the deck, with the project's readout and the constants of design/sizing.toml (A = 694.06, B = -271.09). For each unit current, alpha is trimmed on the DC die (VBE = VBE1, dVBE = VBE2 - VBE1) so that it reads 35 C. The sampled die has VBE1 reduced by the deficit at the end of the phase and VBE2 at its DC value, so its dVBE grows by the same deficit. The error is the reading of the sampled die minus the reading of the DC die, both with the same alpha. The script fails on a missing, garbled or non-finite value, on a truncated log, on any error line of the log, when the deck's ratio of Q2 to Q1 current differs from p, and when the readout constants belong to another sizing.

Only VBE1 falls short, and the readout multiplies the resulting growth of dVBE by alpha. Near the floor the readout turns the deficit into 6.00 C per mV at p = 3, so the 0.1 C limit is a deficit of about 17 uV. The rate follows dT/dVBE1 = A·alpha·(VBE1 + dVBE)/(VBE1 + alpha·dVBE)², which grows as dVBE shrinks with p. An earlier run of this deck at p = 7, the sizing of that time, gave 3.49 C per mV and the same deficits.

## 3 Results

The table gives the DC values and the VBE1 deficit at the end of the twelfth sampling phase for each unit current, with the reading error from section 2. All figures come from the run of section 6. The first and the twelfth phase agree to every printed digit, because the reset removes the full charge in every cycle and no state carries over.

| Unit current | VBE1 DC (mV) | VBE2 DC (mV) | VBE1 deficit (uV) | Reading error (C) |
|-------------:|-------------:|-------------:|------------------:|------------------:|
| 50 nA        | 572.512      | 602.407      | 321291            | lost              |
| 100 nA       | 591.374      | 621.272      | 92001             | 243.7             |
| 140 nA       | 600.530      | 630.430      | 706.8             | 4.205             |
| 145 nA       | 601.485      | 631.386      | 295.5             | 1.768             |
| 150 nA       | 602.407      | 632.308      | 122.9             | 0.737             |
| 155 nA       | 603.300      | 633.201      | 50.9              | 0.305             |
| 160 nA       | 604.164      | 634.065      | 21.1              | 0.127             |
| 165 nA       | 605.001      | 634.903      | 8.7               | 0.052             |
| 250 nA       | 616.309      | 646.216      | < 0.1             | < 0.001           |
| 1 uA         | 654.051      | 684.003      | < 0.1             | < 0.001           |

At 50 nA the sampled VBE1 reaches only 0.251 V, which lies below the 0.3 V that the readout accepts, so the reading is lost. At 100 nA the error of 244 C only shows that the reading is lost as well. In a probe run at 1 uA the VBE1 node fell to about 1 mV when the sample switch closed and then rose at close to I/C. At low current the node is therefore slew-limited, and at 50 nA it climbs at about 50 mV/us to 0.25 V by the end of the phase.

## 4 Floor

A 5 us phase from a discharged 1 pF stays within 0.1 C from 165 nA upward (0.052 C), while 160 nA fails (0.127 C). Interpolating the logarithm of the error linearly between these two points puts the floor at 161.3 nA. The floor of this bench is therefore about 160 nA at tt and 35 C. At p = 7 the same deficits put it at 158 nA, and an earlier figure of about 145 nA came from converting the deficit at the rate of a common shift of VBE1 and VBE2 and is withdrawn.

Between 160 nA and 165 nA the error grows by about e^0.29 for every 1 % less current. The floor carries no margin for the effects in section 5.

## 5 Limitations

The following were not modelled:

- a sampling load on VBE2 (VBE2 is taken at DC)
- switch charge injection and clock feedthrough
- the output resistance and compliance of the current mirror (both sources are ideal)
- mismatch
- process corners other than typical and temperatures other than 35 C
- parasitic capacitance of the sampling capacitor and its routing

The readout constants are those fitted for the front end of design/sizing.toml, whose Q1 and Q2 each have two devices, while this bench has one device per branch. The trim on the DC die absorbs the difference at 35 C.

## 6 Reproduction

The figures of sections 2 to 4 come from a run of the deck at p = 3 with the commands below, run from a scratch copy of `runs/sampled_load`, and the table of section 3 is the output of the last command. The current sweep is a `foreach` loop that applies `alter` to the unit current source.

```
cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit .
echo 'set num_threads=1' >> .spiceinit
PDK=ihp-sg13g2 ngspice -b sampled_load.spice -o sampled_load.log
../../.venv/bin/python reading_error.py sampled_load.log
```

The log held no error, warning or aborted analysis. All ten operating points and ten transients completed, and all 40 values were present. The run took 8.5 s of CPU time in 9.1 s of wall time.

A second run of the same deck with the step and the maximum step set to 2 ns moved no deficit by more than 0.3 uV and no reading error by more than 0.002 C, and it gave the same floor bracket and estimate.

## 7 Bench on the front end

This section describes the bench as first written, on the starting sizing. Section 10
gives the present bench and its figures.

### 7.1 Bench

`wimtherm/benches/sampled_load.py` is the command bench of the project's own row sampled_load. It runs the front end `thermal_frontend` of the signoff netlist (or the schematic, in the scripts below) with its own bias generator, unit mirror and npn_array. It therefore covers four items that section 5 lists as not modelled: the load on VBE2, the mirror, mismatch and the corners. One run covers one die (a corner or one Monte Carlo sample) at one temperature in one ngspice process, so the choice of the rotation and the transient share one mismatch draw.

The run has three parts. Two operating points rank the p+1 unit currents while every unit feeds VBE2 (units 1 to p at rotation 0, unit 0 at rotation 1), because a unit on VBE1 carries about 0.16 % more and would otherwise be favoured. The control language picks the weakest unit, of equal currents the first, and alters the Vsel sources to its rotation. A third operating point, on that rotation, gives the DC values of VBE1 and VBE2, and the transient starts from it. The bench repeats the pick in Python from the printed currents and fails when the two picks disagree or when the select lines at the third operating point are not one-hot on the chosen rotation. The bench fails when the first transient point lies more than 1 uV from it.

The sampling network stands for the ADC and is listed below. No ideal element enters `thermal_frontend`.

| Quantity | Value |
|----------|-------|
| Sampling capacitors | 1 pF on VBE1 and 1 pF on VBE2, reset to 0 V between phases |
| Switches | ngspice `sw`, Ron 100 Ω, Roff 1e15 Ω, 1 ns control edges |
| Phase | 5 us (argument `phase`) |
| Period | 10 us (argument `period`) |
| Phases | 5 (argument `phases`) |
| Non-overlap | 100 ns between reset and sampling on both sides |
| Sample instant | end of each phase, with the sample switch still closed |
| Integration | gear, step at most 20 ns |

The reset switch is closed in the operating point, so both capacitors start at 0 V, and the first phase starts 100 ns into the transient. The shortfall of VBE1 and VBE2 against the first transient point is measured at the end of every phase. The sampled die is the DC die less these shortfalls. The error of a phase is the reading of the sampled die minus the reading of the DC die, both through the readout with A and B of design/sizing.toml and the stored typical alpha (9.3586), not the die's own trim. The figure error_c is the phase error of largest magnitude, with its sign. A missing, non-finite or garbled value, a failed measurement, a sampled VBE1 below 0.3 V and any error line of the log end the run without a figure.

The truncation-error control of ngspice takes the VBE1 tail (time constant about 90 ns at tt) in steps of its own size and loses most of the shortfall, so the step is bounded. The table below compares the bound at tt, 35 C with a 2.4 us phase every 5 us, where the shortfall is large enough to measure. It was printed by `hand_comparison.py` (section 7.6).

| Step bound | VBE1 shortfall (uV) | VBE2 shortfall (uV) | Error (C) |
|-----------:|--------------------:|--------------------:|----------:|
| 20 ns      | 105.63              | 9.71                | 0.3374    |
| 5 ns       | 112.26              | 9.71                | 0.3605    |
| 1 ns       | 112.66              | 9.71                | 0.3619    |

The 20 ns bound reads the error 6.8 % low against 1 ns.

### 7.2 Hand comparison

At the point of section 7.1 the weakest unit carries I = 315.47 nA and VBE1 = 603.776 mV. With n = 1.018 and VT at 35 C, the shortfall n·VT·exp(-(I·T - C·VBE1)/(C·n·VT)) is 92.93 uV for T = 2.4 us and C = 1 pF, and dT/dVBE1 = A·alpha·(VBE1 + dVBE)/(VBE1 + alpha·dVBE)² is 3.491 C per mV. The bench's 0.3374 C lies 4.0 % above the hand error of 0.3245 C, and the 1 ns run lies 11.5 % above it. The formula leaves out the node capacitance of VBE1, which adds shortfall, and the 9.7 uV shortfall of VBE2, which the readout subtracts. The test test_error_against_the_shortfall_formula holds the bench within 30 % of the hand value, which catches a factor of 2 in either direction.

### 7.3 Figures at the corners

The bench was run at its default timing at the three corners at 20 C and 50 C, each corner at its own supply, and on the first six Monte Carlo samples at ss. The figures were printed by `bench_figures.py` (section 7.6).

| Corner | Temp (C) | Sample | Rotation | Unit (nA) | VBE1 (mV) | VBE1 shortfall (uV) | error_c (C) | CPU (s) |
|--------|---------:|-------:|---------:|----------:|----------:|--------------------:|------------:|--------:|
| tt | 20 | - | 0 | 299.06 | 626.08 | 0.0097 | +1.35e-05 | 6.05 |
| tt | 50 | - | 1 | 332.57 | 581.33 | -0.0011 | +5.79e-06 | 7.30 |
| ss | 20 | - | 0 | 265.00 | 630.70 | 0.0213 | +3.03e-05 | 6.28 |
| ss | 50 | - | 0 | 294.19 | 586.40 | 0.0098 | +1.25e-05 | 6.15 |
| ff | 20 | - | 0 | 340.96 | 623.52 | 0.0065 | +8.83e-06 | 5.69 |
| ff | 50 | - | 1 | 382.16 | 578.72 | 0.0003 | +5.36e-06 | 5.67 |
| ss | 20 | 1 | 6 | 266.44 | 629.04 | 0.0211 | +2.59e-05 | 5.26 |
| ss | 50 | 1 | 6 | 295.63 | 584.54 | 0.0046 | +9.33e-06 | 5.43 |
| ss | 20 | 2 | 6 | 253.11 | 631.28 | 0.0397 | +4.86e-05 | 5.20 |
| ss | 50 | 2 | 6 | 282.11 | 587.15 | 0.0133 | +1.67e-05 | 4.79 |
| ss | 20 | 3 | 3 | 265.82 | 630.49 | 0.0182 | +2.38e-05 | 4.92 |
| ss | 50 | 3 | 3 | 294.84 | 586.14 | 0.0060 | +9.00e-06 | 4.92 |
| ss | 20 | 4 | 6 | 249.09 | 633.68 | 0.0530 | +6.68e-05 | 6.25 |
| ss | 50 | 4 | 6 | 278.20 | 589.87 | 0.0178 | +2.16e-05 | 5.35 |
| ss | 20 | 5 | 7 | 258.35 | 633.13 | 0.0363 | +4.70e-05 | 5.21 |
| ss | 50 | 5 | 7 | 287.72 | 589.17 | 0.0085 | +1.53e-05 | 5.55 |
| ss | 20 | 6 | 2 | 252.81 | 632.58 | 0.0449 | +6.00e-05 | 5.87 |
| ss | 50 | 6 | 2 | 281.85 | 588.60 | 0.0145 | +1.90e-05 | 6.35 |

Every figure lies below 1e-4 C, against the limit of 0.1 C. At 5 us the VBE1 tail has decayed far below a microvolt, and the printed shortfalls of a few tens of nanovolts are the numerical floor of the 20 ns step rather than a settling error. On the nominal dies the units differ only by numerical noise, so the rotation chosen there carries no meaning. A run took 4.8 s to 7.3 s of CPU (5.7 s on average) on a quiet machine, most of it in the transient. The 180 runs of the row therefore add about 2 minutes to a sign-off on 8 cores.

### 7.4 Highest clock at ss

The highest clock was found by bisection on the phase, with the phase half the period and five phases per run. Each die starts from a bracket of 1 us (fails) to 5 us (holds) and halves it eight times, so the phase is resolved to 15.6 ns. A phase holds when every one of its five errors lies within 0.1 C, and a reading lost below 0.3 V counts as failing. The dies are the ss corner at 20 C and 50 C and the 30 Monte Carlo samples at ss (seeds 1 to 30) at both temperatures. The results were printed by `highest_clock.py` (section 7.6), and the table below gives the nominal dies and the weakest and strongest samples.

| Die | Temp (C) | Rotation | Unit (nA) | VBE1 (mV) | Shortest phase (us) | Highest clock (kHz) | Error at that phase (C) | Error at 214 kHz (C) |
|-----|---------:|---------:|----------:|----------:|--------------------:|--------------------:|------------------------:|---------------------:|
| ss nominal | 20 | 0 | 265.00 | 630.70 | 3.0625 | 163.3 | +0.0895 | +70.53 |
| ss nominal | 50 | 0 | 294.19 | 586.40 | 2.6719 | 187.1 | +0.0965 | +2.761 |
| ss sample 11 (weakest) | 20 | 6 | 243.10 | 629.01 | 3.3281 | 150.2 | +0.0942 | +150.7 |
| ss sample 18 (strongest) | 20 | 4 | 275.71 | 631.10 | 2.9375 | 170.2 | +0.0961 | +38.33 |
| ss sample 11 (weakest) | 50 | 6 | 272.38 | 584.79 | 2.8906 | 173.0 | +0.0898 | +14.14 |
| ss sample 18 (strongest) | 50 | 4 | 304.76 | 586.72 | 2.5781 | 193.9 | +0.0986 | +1.205 |

The highest clock at ss is therefore 150 kHz, set by sample 11 at 20 C, whose weakest unit carries 243.1 nA. The nominal ss die reaches 163 kHz at 20 C. Across the 60 sampled dies the highest clock follows the weakest unit current closely, as the shortfall formula expects, and 20 C is always the worse temperature because the unit current is lower and VBE1 higher. The rule of the sampled_load row (5 us at 100 kHz) holds on every die with the phase 1.5 times longer than needed.

### 7.5 Comparison with the ADC of the reference

The incremental sigma-delta ADC of An Implantable RFID Sensor Tag toward Continuous Glucose Monitoring, Section III.H, runs at a 214 kHz switching frequency. With two equal phases that leaves 2.34 us to sample, which is shorter than the 3.33 us that the weakest ss die needs and the 3.06 us of the nominal ss die. At 214 kHz the nominal ss die reads 70.5 C off at 20 C and 2.8 C off at 50 C, and sample 11 reads 151 C off at 20 C, because VBE1 is still slewing at the end of the phase. Every one of the 62 dies fails at 214 kHz, even the strongest at 50 C (1.2 C).

The front end of this sizing can therefore not feed a 1 pF capacitor reset to 0 V at the reference's clock. Because the shortest phase scales nearly as 1/I, a 214 kHz clock would need the weakest ss unit about 1.45 times stronger (about 350 nA), or a smaller capacitor, a capacitor that is not reset to 0 V, or a buffer. Note that the reference does not give the size of its sampling capacitor, and its ADC samples the output of the readout circuit rather than VBE directly, so the comparison holds only for the conditions of this bench.

### 7.6 Reproduction

The figures of this section were printed by the commands below, run from the project's root. The highest clock was found at commit 05066cb and the other figures at commit a828220, in both cases with this change's `wimtherm/benches/sampled_load.py` not yet committed. wimtherm/ and design/ are identical in the two commits. The highest-clock run made 682 bench runs at 4.78 s of CPU each on average, with two runs at a time, and took about 38 minutes.

```
.venv/bin/python runs/sampled_load/hand_comparison.py
.venv/bin/python runs/sampled_load/bench_figures.py
.venv/bin/python runs/sampled_load/highest_clock.py --workers 2
```

The runs write their decks and logs under build/, which is not committed. The following were not run: the bench under `signoff run`, the Monte Carlo at tt and ff, the extracted netlist (the front end has no layout), and switch charge injection, which the ideal switches leave out.

## 8 Chosen sizing

The sizing study replaced the starting sizing with p = 4 and 0.175/1.19 um units at
485 nA (typical). The highest-clock search of section 7.4 was run again on it, with 30
Monte Carlo samples at ss, and printed the table below for the nominal dies and the
weakest and strongest samples.

| Die                     | Temp (C) | Unit (nA) | Shortest phase (us) | Highest clock (kHz) | Error at 214 kHz (C) |
|-------------------------|---------:|----------:|--------------------:|--------------------:|---------------------:|
| ss nominal              |       20 |    406.32 |              2.0313 |               246.2 |              +0.0006 |
| ss nominal              |       50 |    452.24 |              1.7812 |               280.7 |              +0.0000 |
| ss sample 15 (weakest)  |       20 |    294.70 |              2.7969 |               178.8 |             +15.70   |
| ss sample 15            |       50 |    333.62 |              2.4062 |               207.8 |              +0.2044 |
| ss sample 16 (strongest)|       20 |    476.19 |              1.7344 |               288.3 |              +0.0000 |

The highest clock at ss is 178.8 kHz, set by sample 15 at 20 C. At the 214 kHz of An
Implantable RFID Sensor Tag toward Continuous Glucose Monitoring, Section III.H, 53 of the
60 sampled dies and both nominal dies stay within 0.1 C. Six dies at 20 C and sample 15
at 50 C do not. The rule of the sampled_load row (5 us at 100 kHz) holds on every die with
the phase 1.8 times longer than needed.

Sample 15 is weak as a whole die. Its mean unit current at ss is 325 nA against 406 nA
nominal, because the bias PMOS copies of the chosen sizing are as small as the units
(0.2 um2), and their mismatch moves every unit of a die together. Over the 30 samples the
die mean spreads by 10.2 % (one sigma) and the units of one die by 4.4 % about their mean.
The weakest unit of the 150 is 294 nA, 27 % under nominal.

The run was `.venv/bin/python runs/sampled_load/highest_clock.py --samples 30 --workers 6`
at commit 78fa70b. It made 682 bench runs at 3.17 s of CPU each and took 6.4 minutes. The
spread figures come from the unit currents of the same 30 ss samples.

## 9 Second sizing round

Two repairs were made to the bench before the second sizing round. Each unit is now ranked
in its own rotation, where it feeds VBE1 as it does when held, instead of while it feeds
VBE2. The step bound is now 10 ns instead of 20 ns. `hand_comparison.py`, now on the
starting sizing (tests/cases/starting_sizing.toml) at tt, 35 C with a 2.4 us phase every
5 us, printed the table below. Each row's alpha is the die's own trim.

| Step bound | VBE1 shortfall (uV) | VBE2 shortfall (uV) | Error (C) | Against 1 ns |
|-----------:|--------------------:|--------------------:|----------:|-------------:|
| 20 ns      | 105.62              | 9.71                | 0.3373    | -6.2 %       |
| 10 ns      | 110.99              | 9.71                | 0.3561    | -1.5 %       |
| 5 ns       | 112.24              | 9.71                | 0.3604    | -0.4 %       |
| 1 ns       | 112.64              | 9.71                | 0.3618    |              |

The 10 ns bound reads the shortfall 1.5 % low against 1 ns, and
`tests/test_sampled_load.py::test_step_bound_reads_the_shortfall_of_a_1_ns_run` holds it
within 2 %. A bench run at the default timing takes about 8 s of CPU instead of 6 s.

The second round chose p = 3 and 0.58/3.965 um units at 381 nA (typical). The
highest-clock search of section 7.4 was run on it with 30 Monte Carlo samples at ss, and
printed the table below for the nominal dies and the weakest and strongest samples.

| Die                      | Temp (C) | Unit (nA) | Shortest phase (us) | Highest clock (kHz) | Error at 214 kHz (C) |
|--------------------------|---------:|----------:|--------------------:|--------------------:|---------------------:|
| ss nominal               |       20 |    313.01 |              2.6406 |               189.3 |              +3.6964 |
| ss nominal               |       50 |    343.95 |              2.3437 |               213.3 |              +0.1025 |
| ss sample 22 (weakest)   |       20 |    251.87 |              3.2344 |               154.6 |            +146.72   |
| ss sample 22             |       50 |    282.95 |              2.7969 |               178.8 |              +8.4125 |
| ss sample 13 (strongest) |       50 |    373.22 |              2.1562 |               231.9 |              +0.0088 |

The highest clock at ss is 154.6 kHz, set by sample 22 at 20 C, against 178.8 kHz for the
first chosen sizing. At the 214 kHz of An Implantable RFID Sensor Tag toward Continuous
Glucose Monitoring, Section III.H, 10 of the 60 sampled dies stay within 0.1 C, all of them
at 50 C, and neither nominal die does. The rule of the sampled_load row (5 us at 100 kHz)
holds on every die with the phase 1.55 times longer than needed. The lower clock follows
the lower unit current, which the study chose for area, because the sampled_load row is
judged at 100 kHz and not at the reference paper's 214 kHz. The ADC's own specification
will set the clock that the unit current must carry.

The run was `.venv/bin/python runs/sampled_load/highest_clock.py --samples 30 --workers 4`
at commit 44e1c61. It made 682 bench runs at 6.44 s of CPU each and took 24 minutes on a
machine shared with other runs.

## 10 Bench ranked by VBE1

### 10.1 Bench

The bench now ranks the units by VBE1. One DC sweep of ROT solves every rotation, and the
unit whose own rotation gives the lowest VBE1 carries the least current and is held. Each
sweep point starts from the solution of the point before, and such a start can stop short
of the solution at the default reltol. Every bench therefore runs at reltol 1e-5. The
transient ends 1 us after the first phase when VBE1 and VBE2 are then back within 10 nV of
their start, and the first phase gives the figure. Otherwise every phase is read.

The bench's result no longer carries the current of the held unit. The three scripts below
read it from an operating point of the held rotation, probed on the unit's own device of
the schematic (`held_unit.py`, the same probe as the project's sampled-load test).

### 10.2 Step bound and hand comparison

`hand_comparison.py` printed the table below on the starting sizing at tt, 35 C with a
2.4 us phase every 5 us. The held unit carries 315.47 nA at VBE1 = 603.776 mV, as in
sections 7.2 and 9. The die has not recovered 1 us after the first phase, so both phases
are read.

| Step bound | VBE1 shortfall (uV) | VBE2 shortfall (uV) | Error (C) | Shortfall against 1 ns |
|-----------:|--------------------:|--------------------:|----------:|-----------------------:|
|      20 ns |              105.61 |                9.71 |    0.3373 |                -6.24 % |
|      10 ns |              111.01 |                9.71 |    0.3561 |                -1.45 % |
|       5 ns |              112.25 |                9.71 |    0.3605 |                -0.34 % |
|       1 ns |              112.64 |                9.71 |    0.3618 |                        |

The hand error of section 7.2 is unchanged at 0.3245 C (92.93 uV at 3.491 C per mV). The
bench reads 9.7 % above it at the 10 ns bound and 11.5 % above it at 1 ns.

Against section 9 the VBE1 shortfalls moved by 0.01 uV to 0.02 uV, the error at 5 ns from
0.3604 C to 0.3605 C, and the 10 ns bound now reads 1.45 % low instead of 1.5 %. The held
unit's current and DC point are the same, and the shifts lie within the scatter of the
earlier reltol of 1e-3. At reltol 1e-5 the two phases of a run agree within 1.3 nV. A
repeat in a scratch copy with reltol set back to 1e-3 left them up to 54 nV apart and
printed 105.62 uV, 111.00 uV, 112.25 uV and 112.65 uV.

### 10.3 Figures at the corners

`bench_figures.py` ran the bench at its default timing (5 us phases at 100 kHz) on the
present sizing, at the three corners at 20 C and 50 C and on the first six Monte Carlo
samples at ss. It printed the table below. A second run gave the same figures, and the CPU
column is taken from it.

| Corner | Temp (C) | Sample | Rotation | Unit (nA) | VBE1 (mV) | VBE1 shortfall (uV) | error_c (C) | Phases read | CPU (s) |
|--------|---------:|-------:|---------:|----------:|----------:|--------------------:|------------:|------------:|--------:|
| tt     |       20 |      - |        3 |    362.65 |    631.06 |              0.0002 |   +1.54e-07 |           1 |    3.01 |
| tt     |       50 |      - |        0 |    400.74 |    586.67 |              0.0001 |   +7.51e-08 |           1 |    2.75 |
| ss     |       20 |      - |        2 |    313.01 |    635.00 |              0.0004 |   +2.00e-07 |           1 |    2.31 |
| ss     |       50 |      - |        2 |    343.95 |    590.87 |              0.0002 |   +7.56e-08 |           1 |    2.61 |
| ff     |       20 |      - |        3 |    427.64 |    629.36 |             -0.0004 |   +4.46e-08 |           1 |    2.03 |
| ff     |       50 |      - |        2 |    478.87 |    585.17 |             -0.0005 |   -2.33e-08 |           1 |    1.92 |
| ss     |       20 |      1 |        3 |    321.50 |    634.63 |             -0.0000 |   +4.69e-08 |           1 |    1.86 |
| ss     |       50 |      1 |        3 |    352.13 |    590.36 |              0.0003 |   +1.56e-07 |           1 |    1.93 |
| ss     |       20 |      2 |        2 |    292.27 |    634.21 |              0.0002 |   +1.04e-07 |           1 |    2.75 |
| ss     |       50 |      2 |        2 |    323.42 |    590.20 |              0.0001 |   +1.20e-07 |           1 |    2.45 |
| ss     |       20 |      3 |        2 |    324.31 |    637.79 |              0.0001 |   +1.31e-07 |           1 |    2.15 |
| ss     |       50 |      3 |        1 |    354.99 |    593.85 |              0.0001 |   +1.37e-07 |           1 |    1.98 |
| ss     |       20 |      4 |        3 |    277.52 |    629.63 |             -0.0004 |   -1.27e-08 |           1 |    1.96 |
| ss     |       50 |      4 |        3 |    308.57 |    585.25 |              0.0000 |   +7.71e-08 |           1 |    1.92 |
| ss     |       20 |      5 |        3 |    295.17 |    630.56 |             -0.0002 |   -3.08e-08 |           1 |    2.00 |
| ss     |       50 |      5 |        3 |    326.46 |    586.13 |             -0.0001 |   +9.66e-09 |           1 |    2.58 |
| ss     |       20 |      6 |        0 |    306.94 |    633.49 |              0.0002 |   +1.07e-07 |           1 |    2.07 |
| ss     |       50 |      6 |        0 |    337.99 |    589.25 |             -0.0002 |   -1.44e-08 |           1 |    2.37 |

Every figure lies within 2.0e-7 C of DC, against the limit of 0.1 C. The table replaces
that of section 7.3, which was taken on the starting sizing at a 20 ns step and reltol
1e-3 and read up to 53 nV of shortfall. The shortfalls are now within 0.5 nV and change
sign, which is the numerical floor of the 10 ns step at reltol 1e-5. Every die was back
within 10 nV 1 us after the first phase, so each run read one phase and took 1.9 s to
3.0 s of CPU (2.3 s on average). The units of a nominal die are equal, and their VBE1
values at ss, 20 C lie within 0.4 nV of each other. The rotation held on a nominal die
therefore carries no meaning.

### 10.4 Highest clock at ss

The whole search of section 9 (62 dies, 682 bench runs) was not run again. The nominal
dies took 2.7 s of CPU per bench run, and at that rate the whole search would take about
31 CPU minutes. `highest_clock.py --samples 0` ran the two nominal ss dies only and
printed the rows below.

| Die        | Temp (C) | Rotation | Unit (nA) | VBE1 (mV) | Shortest phase (us) | Highest clock (kHz) | Error at that phase (C) | Error at 214 kHz (C) |
|------------|---------:|---------:|----------:|----------:|--------------------:|--------------------:|------------------------:|---------------------:|
| ss nominal |       20 |        2 |    313.01 |    635.00 |              2.6406 |               189.3 |                 +0.0986 |              +3.6961 |
| ss nominal |       50 |        2 |    343.95 |    590.87 |              2.3437 |               213.3 |                 +0.0940 |              +0.1025 |

The unit currents, shortest phases and clocks equal those of section 9. The error at
214 kHz at 20 C moved from +3.6964 C to +3.6961 C, because the die is back within 10 nV
1 us after the first phase and the bench now reads that phase only. Read through all five
phases, the same die gave +3.6961 C, +3.6962 C, +3.6965 C, +3.6965 C and +3.6965 C, so the
later phases read up to 0.0004 C more than the first. The sampled dies of section 9, with
the highest clock of 154.6 kHz (sample 22 at 20 C) and the count of dies within 0.1 C at
214 kHz, come from the earlier bench and were not run again.

### 10.5 Reproduction

The figures of this section were printed by the commands below, run from the project's
root on commit 11f9681 with the present sizing and benches. The layout generators of
select_drivers, thermal_frontend and unit_mirror and the matching check held changes not
yet committed. These leave the schematic netlist that the scripts simulate unchanged at
both sizings.

```
PDK=ihp-sg13g2 .venv/bin/python runs/sampled_load/hand_comparison.py
PDK=ihp-sg13g2 .venv/bin/python runs/sampled_load/bench_figures.py
PDK=ihp-sg13g2 .venv/bin/python runs/sampled_load/highest_clock.py --samples 0 --workers 1
```

The three took 31 s, 49 s and 60 s of CPU. The runs write their decks and logs under
build/, which is not committed.

The reproduction of section 6 no longer runs. `reading_error.py` stops at the first value
of the deck's log, because the deck prints `result name = value` where the project's
runner now reads `result_name = value`. The deck also still sets p = 7, while
design/sizing.toml gives p = 3, which the script checks as well. Sections 1 to 6 therefore
describe the starting sizing (p = 7) only.
