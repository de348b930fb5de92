# Reading noise of the chosen sizing

## 1 Bench

The reading_noise row holds the rms noise of one reading from 1 Hz to 100 Hz to at most
0.1 C at tt, ss and ff. A 10-bit incremental conversion of the reference ADC at 214 kHz
takes about 4.8 ms (An Implantable RFID Sensor Tag toward Continuous Glucose Monitoring,
Section III.H), so a reading sees the noise below about 100 Hz, and readings repeated over
a second reach down to 1 Hz.

The bench (wimtherm/benches/noise.py) runs two ngspice processes on one die. The first
trims alpha at 35 C and 1.20 V from the p+1 rotations and solves the operating point of
every rotation at the corner. The second places one linearised reading per rotation,
T = k1 VBE1 + k2 VBE2, as a voltage-controlled source beside the front end with its 1 pF
loads, and runs a noise sweep of each reading from 1 Hz to 100 Hz with 20 points a decade.
The band is integrated on a power law between points, which is exact for a 1/f density.
The figure is the noisiest rotation's, and stderr names it.

## 2 Figures

The figures below were printed by `python runs/reading_noise/reading_noise.py` at commit
56f3629, on the sizing of design/sizing.toml (units 0.18/1.19 um). The rotations of the nominal die differ only in
the last digits, so each corner's figure is that of every rotation.

| corner | temperature | VDD    | k1         | k2         | reading noise |
|--------|-------------|--------|------------|------------|---------------|
| tt     | 35 C        | 1.20 V | -4.88 C/mV | +4.60 C/mV | 0.165 C rms   |
| ss     | 20 C        | 1.08 V | -5.05 C/mV | +4.79 C/mV | 0.176 C rms   |
| ff     | 50 C        | 1.32 V | -4.71 C/mV | +4.41 C/mV | 0.154 C rms   |

The sizing misses the 0.1 C row at every corner, by 54 % to 76 %, and the row stays in
signoff/pending. The first chosen sizing (0.175/1.19 um units) gave 0.167 C at tt and
0.171 C at ss in the review's run (DR-36).

## 3 Density

The density of the noisiest tt rotation from 10 mHz to 10 MHz is plotted in
density_tt.svg, written by the same script, with the band's edges dashed. Its values at a
few frequencies are listed below.

| frequency | density          |
|-----------|------------------|
| 1 Hz      | 0.0770 C/sqrt(Hz) |
| 10 Hz     | 0.0244 C/sqrt(Hz) |
| 100 Hz    | 0.0077 C/sqrt(Hz) |
| 1 MHz     | 0.00018 C/sqrt(Hz) |

The density falls as 1/sqrt(f) through the band and beyond 10 kHz, so the band integral
equals S(10 Hz) times sqrt(10 Hz ln(100)) to 0.003 %. The white floor and the 1 pF loads
shape it only above about 100 kHz.

## 4 Contributors at 10 Hz

ngspice gives each device's noise only integrated over a sweep, so the contributors were
taken from a 0.1 Hz sweep around 10 Hz of the tt reading of rotation 1 and divided by the
square root of its width. The five largest are listed below. Their sum over all 112
devices, 0.0244 C/sqrt(Hz), equals the density of the wide sweep.

| device                     | density at 10 Hz   | share of the power |
|----------------------------|--------------------|--------------------|
| xmirror.xunit1 (branch 1)  | 0.0219 C/sqrt(Hz)  | 80.6 %             |
| xmirror.xunit0 (branch 2)  | 0.0052 C/sqrt(Hz)  | 4.5 %              |
| xmirror.xunit2 (branch 2)  | 0.0052 C/sqrt(Hz)  | 4.5 %              |
| xmirror.xunit3 (branch 2)  | 0.0052 C/sqrt(Hz)  | 4.5 %              |
| xmirror.xunit4 (branch 2)  | 0.0052 C/sqrt(Hz)  | 4.5 %              |

Nearly all of it is the flicker noise of the unit PMOS, and four fifths is the one unit in
branch 1, whose current noise enters VBE1 alone and is weighted by k1. The four branch-2
units each enter VBE2 through a quarter of their current ratio and add a fifth of the
power. The bias core's shared noise moves VBE1 and VBE2 together, where k1 and k2 nearly
cancel. Only a larger unit gate lowers the figure, which the next sizing round must take
into account.

## 5 Hand comparisons

tests/test_noise.py compares the bench twice with values found another way. The band
integral lies within 20 % of S(10 Hz) x 10 Hz x ln(100), the value for a pure 1/f density
(it lies within 0.003 %). The density at 10 Hz lies within 25 % of a hand value from a
second simulation, the branch-1 unit alone at its operating point with its drain current
read through a noiseless current-controlled source, turned into VBE1 through VT/I and
into the reading through k1. That hand value is 0.0214 C/sqrt(Hz), 0.88 of the bench's
0.0244, which agrees with the unit's 80.6 % of the power.

## 6 Cost

The row runs the bench at three corners. One run takes 2 s to 4 s of CPU (two ngspice
processes and five noise sweeps), so the row adds about 10 CPU seconds to a signoff run.
