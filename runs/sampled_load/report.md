# Sampled 1 pF Load on the VBE Node

## 1 Bench

The testbench `sampled_load.spice` contains two diode-connected npn13G2 devices (le=0.9u, we=0.07u), each with the collector tied to the base and the emitter and bn at 0 V. The model is taken from the `hbt_typ` section of `cornerHBT.lib` at 35 C, with the kit's self-heating left on. Q1 is fed by an ideal DC unit current. Q2 is fed by p = 7 times that current through a current-controlled source, where p is the value of design/sizing.toml. Q2 carries no load, because VBE2 with p units settles within a microvolt, so VBE2 is read at DC only.

A 1 pF capacitor is reset to 0 V and then connected to the VBE1 node for a 5 us sampling phase every 10 us (100 kHz), for 12 cycles. Both switches are ngspice `sw` elements (Ron 100 Ω, Roff 1e15 Ω) driven by pulse sources with 1 ns edges and 100 ns of non-overlap.

The transient starts from the DC operating point, with the reset switch closed and the sample switch open, and runs at a fixed 5 ns step. The DC values of VBE1 and VBE2 are read from that operating point, so they are the values without the capacitor. Gear integration is used because the trapezoidal rule rang by about 60 uV at the 5 ns step.

## 2 Conversion to a reading error

The reading error is computed by `reading_error.py` beside the deck, with the project's readout and the constants of design/sizing.toml (A = 685.59, B = -275.98). For each unit current, alpha is trimmed on the DC die (VBE = VBE1, dVBE = VBE2 - VBE1) so that it reads 35 C. The sampled die has VBE1 reduced by the deficit at the end of the phase and VBE2 at its DC value, so its dVBE grows by the same deficit. The error is the reading of the sampled die minus the reading of the DC die, both with the same alpha. The script fails on a missing, garbled or non-finite value, on a truncated log, on any error line of the log, when the deck's ratio of Q2 to Q1 current differs from p, and when the readout constants belong to another sizing.

An earlier version of this report converted the deficit at 0.23 C per mV, which is the rate for a common shift of VBE1 and VBE2. Only VBE1 falls short, however, and the readout multiplies the resulting growth of dVBE by alpha (about 9.5). Near the floor the readout turns the deficit into 3.49 C per mV, 15 times the earlier rate, so the 0.1 C limit is a deficit of about 29 uV. A hand calculation of dT/dVBE1 = A·alpha·(VBE1 + dVBE)/(VBE1 + alpha·dVBE)² at 160 nA gives the same 3.49 C per mV. The deficits themselves are unchanged, and this run reproduces those of the earlier run to every printed digit.

## 3 Results

The table gives the DC values and the VBE1 deficit at the end of the twelfth sampling phase for each unit current, with the reading error from section 2. All figures come from the run of section 6. The first and the twelfth phase agree to every printed digit, because the reset removes the full charge in every cycle and no state carries over.

| Unit current | VBE1 DC (mV) | VBE2 DC (mV) | VBE1 deficit (uV) | Reading error (C) |
|-------------:|-------------:|-------------:|------------------:|------------------:|
| 50 nA        | 572.512      | 625.468      | 321291            | lost              |
| 100 nA       | 591.374      | 644.338      | 92001             | 188.9             |
| 140 nA       | 600.530      | 653.501      | 706.8             | 2.454             |
| 145 nA       | 601.485      | 654.457      | 295.5             | 1.029             |
| 150 nA       | 602.407      | 655.380      | 122.9             | 0.428             |
| 155 nA       | 603.300      | 656.273      | 50.9              | 0.178             |
| 160 nA       | 604.164      | 657.138      | 21.1              | 0.074             |
| 165 nA       | 605.001      | 657.977      | 8.7               | 0.030             |
| 250 nA       | 616.309      | 669.300      | < 0.1             | < 0.001           |
| 1 uA         | 654.051      | 707.175      | < 0.1             | < 0.001           |

At 50 nA the sampled VBE1 reaches only 0.251 V, which lies below the 0.3 V that the readout accepts, so the reading is lost. At 100 nA the error of 189 C only shows that the reading is lost as well. In a probe run at 1 uA the VBE1 node fell to about 1 mV when the sample switch closed and then rose at close to I/C. At low current the node is therefore slew-limited, and at 50 nA it climbs at about 50 mV/us to 0.25 V by the end of the phase.

## 4 Floor

A 5 us phase from a discharged 1 pF stays within 0.1 C from 160 nA upward (0.074 C), while 155 nA fails (0.178 C). Interpolating the logarithm of the error linearly between these two points puts the floor at 158 nA. The floor of this bench is therefore about 160 nA at tt and 35 C. The earlier figure of about 145 nA came from the common-shift rate of section 2 and is withdrawn.

Between 155 nA and 160 nA the error grows by about e^0.27 for every 1 % less current. The floor carries no margin for the effects in section 5.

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

The figures come from a run of the deck from `runs/sampled_load` with the commands below, and the table of section 3 is the output of the last command. Repeated runs gave identical values. The current sweep is a `foreach` loop that applies `alter` to the unit current source.

```
cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit .
echo 'set num_threads=1' >> .spiceinit
PDK=ihp-sg13g2 ngspice -b sampled_load.spice -o sampled_load.log
../../.venv/bin/python reading_error.py sampled_load.log
```

The log held no error, warning or aborted analysis. All ten operating points and ten transients completed, and all 40 values were present. The run took 8.8 s of CPU time in 8.9 s of wall time.

A second run of the same deck with the step and the maximum step set to 2 ns moved no deficit by more than 0.3 uV and no reading error by more than 0.001 C, and it gave the same floor bracket. The `.spiceinit` copy and both logs were deleted afterwards.
