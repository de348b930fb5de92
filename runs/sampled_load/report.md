# Sampled 1 pF Load on the VBE Node

## 1 Bench

The testbench `sampled_load.spice` contains one diode-connected npn13G2 (le=0.9u, we=0.07u) with the collector tied to the base and the emitter and bn at 0 V. The model is taken from the `hbt_typ` section of `cornerHBT.lib` at 35 C, with the kit's self-heating left on. The VBE node is fed by an ideal DC current source. A 1 pF capacitor is reset to 0 V and then connected to the VBE node for a 5 us sampling phase every 10 us (100 kHz), for 12 cycles. Both switches are ngspice `sw` elements (Ron 100 Ω, Roff 1e15 Ω) driven by pulse sources with 1 ns edges and 100 ns of non-overlap.

The transient starts from the DC operating point, with the reset switch closed and the sample switch open, and runs at a fixed 5 ns step. The DC VBE is read from that operating point, so it is the VBE without the capacitor. Gear integration is used because the trapezoidal rule rang by about 60 uV at the 5 ns step. A rerun at a 2 ns step moved no deficit by more than 0.3 uV.

## 2 Results

The table gives the VBE at the end of the first and of the twelfth sampling phase against the DC value for each unit current. The reading error is a first-order conversion at 0.23 C per mV (a 0.26 mV move of VBE1 for 0.06 C), which is only meaningful for small deficits. At 50 nA and 100 nA it indicates that the reading is lost and nothing more.

| Unit current | DC VBE (mV) | VBE end of phase 1 (mV) | VBE end of phase 12 (mV) | Deficit (mV) | Approx. reading error (C) |
|-------------:|------------:|------------------------:|-------------------------:|-------------:|--------------------------:|
| 50 nA        | 572.512     | 251.221                 | 251.221                  | 321.29       | 73.9                      |
| 100 nA       | 591.374     | 499.373                 | 499.373                  | 92.00        | 21.2                      |
| 140 nA       | 600.530     | 599.823                 | 599.823                  | 0.707        | 0.163                     |
| 145 nA       | 601.485     | 601.189                 | 601.189                  | 0.295        | 0.068                     |
| 150 nA       | 602.407     | 602.285                 | 602.285                  | 0.123        | 0.028                     |
| 250 nA       | 616.309     | 616.310                 | 616.310                  | < 0.001      | < 0.001                   |
| 1 uA         | 654.051     | 654.051                 | 654.051                  | < 0.001      | < 0.001                   |

The first and last phases agree to within the printed resolution, because the reset removes the full charge in every cycle and no state carries over. In a probe run at 1 uA the VBE node fell to about 1 mV when the sample switch closed and then rose at close to I/C. At low current the node is therefore slew-limited, and at 50 nA it climbs at about 50 mV/us to 0.25 V by the end of the phase.

## 3 Conclusion

The case holds at 50 nA. The sampled VBE reaches only 0.251 V against a DC value of 0.573 V, and the same deficit of 321 mV repeats in every cycle. A 5 us phase from a discharged 1 pF settles within 0.1 C (0.43 mV) only for a unit current between 140 nA (0.71 mV, fails) and 145 nA (0.30 mV, passes) on this bench. Above that the deficit falls steeply and is below 1 uV at 250 nA and 1 uA. Note that the bracket carries no margin for the effects in section 4.

## 4 Limitations

The following were not modelled:

- the second branch with p unit currents and its own sampled node (VBE2)
- switch charge injection and clock feedthrough
- the output resistance and compliance of the current mirror (the source is ideal)
- mismatch
- process corners other than typical and temperatures other than 35 C
- parasitic capacitance of the sampling capacitor and its routing

## 5 Reproduction

The deck was run once from `runs/sampled_load` with the commands below. The current sweep is a `foreach` loop that applies `alter` to the current source.

```
cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit .
echo 'set num_threads=1' >> .spiceinit
PDK=ihp-sg13g2 ngspice -b sampled_load.spice -o sampled_load.log
grep RESULT sampled_load.log
```

The log held no error, warning or aborted analysis. All seven operating points and seven transients completed, and all 14 measurements were present. The `.spiceinit` copy and the log were deleted afterwards.
