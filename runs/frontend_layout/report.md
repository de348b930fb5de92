# Front-End Layout

## 1 Floorplan

`thermal_frontend` is drawn whole by wimtherm/cells/thermal_frontend.py from the layouts of
bias_generator, unit_mirror, select_drivers and npn_array. The bias generator is placed
flipped, with its VDD rail at the bottom and its rppd_array at the top right. The unit
mirror stands 0.15 um above the VSS rail in the generator's free top left corner, with its
switch row up, and its VP line runs over every unit and both dummies. Where the corner is
too narrow, the mirror stands on the resistor instead. The select drivers are placed 0.21 um
over the mirror, drawn at its pitch and in its SELB and SEL order, with every pin on their
bottom edge exactly over the mirror's pin of the same name. Each SELBk and SELk is then
joined by one straight Metal2 line, and no two joins cross. SELk also leaves the drivers'
top through a Via2 and rises on Metal3 to its pin. The two gaps keep each NWell 0.24 um
from the substrate tap next to it (NW.f).

A routing column left of the bias generator carries the Metal3 straps of VSS, VDD and EN
and the Metal2 lines of VBE1, VBE2 and VP at a pitch of 0.46 um, and Metal2 bars join it to
the collector, base and emitter joiners of the HBT array. Every port is a Metal3 pin on the
top edge, and nothing above Metal3 is used. At the chosen sizing the mirror and the drivers
stay within the height of the bias generator, and the front end measures 66.965 um by
31.16 um. The narrower column and the lower mirror and drivers take 1.88 um off the width
and 2.615 um off the height of the previous layout (68.845 um by 33.775 um at commit
bbdbaae).

Two arrangements are drawn for every sizing, and the one with the smaller bounding box is
kept. In the beside arrangement the HBT array stands left of the column on the bias
generator's bottom line, with the bars above it. In the under arrangement it stands under
the bias generator, right of the column, with the bars between the two. The table below
gives both at four sizes, each drawn in a copy of the project and run through signoff's drc
and lvs by `python -m runs.frontend_layout.sizes` on the cells of commit c237732.

|  p | m | arrangement | area (um2) | drc                | lvs                                  |
|---:|--:|-------------|-----------:|--------------------|--------------------------------------|
|  3 | 2 | beside      |     2086.6 | pass: no violation | pass: 81 devices and 9 ports match   |
|  3 | 2 | under       |     2515.0 | pass: no violation | pass: 81 devices and 9 ports match   |
|  3 | 4 | beside      |     2448.1 | pass: no violation | pass: 89 devices and 9 ports match   |
|  3 | 4 | under       |     2515.0 | pass: no violation | pass: 89 devices and 9 ports match   |
|  7 | 2 | beside      |     2909.6 | pass: no violation | pass: 101 devices and 13 ports match |
|  7 | 2 | under       |     3039.8 | pass: no violation | pass: 101 devices and 13 ports match |
| 15 | 4 | beside      |     3413.6 | pass: no violation | pass: 149 devices and 21 ports match |
| 15 | 4 | under       |     3039.8 | pass: no violation | pass: 149 devices and 21 ports match |

The beside arrangement is kept for the chosen sizing (p = 3, m = 2) and wherever m = 2.
With four HBT devices per group the array is 35.7 um wide instead of 24.1 um, and the
beside arrangement still wins at p = 3, where the mirror (11.82 um wide) fits in the
corner. From p = 5 on the mirror stands on the resistor and the front end grows to
43.45 um in height, so at m = 4 the under arrangement is then the smaller (3039.8 um2
against 3413.6 um2 at p = 5, from thermal_frontend.draw alone). The pictures beside.png
and under.png show both arrangements at the chosen sizing (written by
`python -m runs.frontend_layout.render`).

## 2 Rows after extraction

The sign-off extracts the layout with Magic, with wire resistance (`parasitics = "rc"`), and
simulates every bench on that netlist at the five locked corners and in the Monte Carlo.
The extracted figures below come from `signoff run signoff/thermal_frontend.toml --only
drc,lvs,pex,spec` on the present layout, in a copy of the project whose cells, benches,
SPICE and design files are those of commit c237732. The schematic figures come from the
signoff run of commit bbdbaae with the front end's layout left out (`layout = ""` for
thermal_frontend, `--only spec`). The schematic netlist is the same file as at that commit,
and the benches differ from it only in deck comments and in how two of their checks are
written, so the schematic column stands. Both were tabulated by
`python -m runs.frontend_layout.summary EXTRACTED SCHEMATIC`. In the extracted run drc and
pex passed on every cell, and lvs on every cell but the two ring cells, which hold no device
and stand in signoff/pending. Each figure is in its row's unit (C, uA, um2, us, C rms, nA
or %).

| row                    | schematic | at                                       | extracted | at                                       | verdict after extraction |
|------------------------|----------:|------------------------------------------|----------:|------------------------------------------|--------------------------|
| temp_error             |    -0.552 | ff_hbt_wcs temp=50, 3sigma of 30 samples |   -0.5096 | ff_hbt_wcs temp=50, 3sigma of 30 samples | fail                     |
| supply_current         |     5.688 | ff temp=50, 3sigma of 30 samples         |     5.914 | ff temp=50, 3sigma of 30 samples         | pass                     |
| area                   |           |                                          |      2087 | the bounding box of thermal_frontend     | pass                     |
| vdd_shift              |  -0.02523 | tt temp=50 sample 22                     |  -0.02808 | tt temp=50 sample 10                     | pass                     |
| settling               |     1.351 | tt temp=50 sample 22                     |     1.638 | tt temp=20 sample 10                     | pass                     |
| temp_error_corners     |   -0.3992 | ff_hbt_wcs temp=50                       |   -0.3976 | ff_hbt_wcs temp=50                       | pass                     |
| supply_current_corners |     4.872 | ff temp=50                               |     4.863 | ff temp=50                               | pass                     |
| vdd_shift_corners      |  -0.02406 | ss_hbt_bcs temp=50                       |  -0.02421 | ss_hbt_bcs temp=50                       | pass                     |
| settling_corners       |     1.618 | ss temp=20                               |     1.817 | ss temp=20                               | pass                     |
| sampled_load           | 3.227e-07 | ff temp=50 sample 17                     | 2.266e-06 | tt temp=20 sample 8                      | pass                     |
| reading_noise          |   0.06584 | ss_hbt_bcs                               |   0.06586 | ss_hbt_bcs                               | pass                     |
| leakage                |         2 | ff temp=50                               |     1.938 | ff temp=50                               | stretch, met             |
| dvbe_error             |     2.733 | ff_hbt_wcs temp=50                       |     2.733 | ff_hbt_wcs temp=50                       | stretch, missed          |

The nominal dies hardly see the new layout. Against the extracted run of the previous
layout (the CI run at commit bbdbaae), the four twin rows moved by at most 0.0001 in their
units (C, uA and us). Against the schematic the worst figures move by at most 0.002 C in the
reading, 0.01 uA in the supply current and 0.2 us in the settling time, and the worst
sampled-load error stays near 2e-6 C.

The rows with samples moved further, because ngspice draws the mismatch of each device in
netlist order and the extracted netlist of the present layout orders its devices
differently from the previous one. Their samples are therefore other dies. Note that
supply_current rose for that reason from 5.756 uA to 5.914 uA (3 sigma of 30 samples at ff
and 50 C), 0.086 uA below its 6 uA limit, while its nominal figure stayed at 4.863 uA.
Scored on 100 samples of the same extracted netlist at ff and 50 C (`signoff sim
signoff/thermal_frontend.toml supply --corner ff --samples 100 --at temp=50 -j 3`, at
commit a277188, whose cells are those of c237732), the row reads 5.748 uA at mean plus three sigma
(sigma 0.298 uA), and the highest sample draws 5.576 uA, so the 30-sample figure lies on
the high side of the spread. For
the same reason the schematic and extracted columns differ by sampling as well as by the
wiring.

Every row holds after extraction but temp_error, whose 3 sigma of 30 samples reaches
-0.510 C at ff_hbt_wcs and 50 C. The schematic misses there by more (-0.552 C), so the miss
is not the layout's. It is the tilt that the one-point trim leaves where the HBT corner
moves apart from the resistor corner (DR-42), and its mend is left to the work on the split
corners. No wire width, placement or shielding was changed for it. The 3 sigma of
temp_error at each corner is given below, from the same two runs.

| corner     | temp_error, worst temperature | mean - 3 sigma (C) | mean + 3 sigma (C) | on the schematic        |
|------------|------------------------------:|-------------------:|-------------------:|-------------------------|
| ff         |                          50 C |             -0.155 |             +0.087 | -0.204 / +0.142 at 50 C |
| ff_hbt_wcs |                          50 C |             -0.510 |             -0.279 | -0.552 / -0.232 at 50 C |
| ss         |                          20 C |             -0.038 |             +0.202 | -0.073 / +0.235 at 20 C |
| ss_hbt_bcs |                          50 C |             +0.176 |             +0.475 | +0.142 / +0.508 at 50 C |
| tt         |                          50 C |             -0.128 |             +0.135 | -0.169 / +0.176 at 50 C |

## 3 Wiring

The wiring capacitance of each net was summed from the extracted netlist by
wimtherm/extract/wiring.py, which adds every capacitor that touches a piece of the net and
leaves out those between two pieces of one net. The netlist is the one simulated in
section 2, and a fresh `signoff extract` of the present layout wrote the same file byte for
byte. The sum over all nets equals signoff's own figure thermal_frontend.wiring_fF
(187.56 fF), which the summary script checks. The figures of each net are given below.

| net      | wiring (fF) |
|----------|------------:|
| VBE1     |       15.09 |
| VBE2     |       13.40 |
| VP       |       29.63 |
| VPC      |       25.69 |
| all nets |      187.56 |

VBE1 couples 5.52 fF to VBE2, where the two bars run side by side over the HBT array and
the two lines side by side in the column, and 0.045 fF to all SEL and SELB lines together,
all of it to the four SELB lines. The 1 pF sampling capacitor of the ADC is 66 times VBE1's
whole wiring, and both outputs are sampled at once, so their coupling moves both alike. A
select edge of 1.2 V couples about 0.05 uV onto VBE1 under that load, far below the 20 uV
that costs 0.1 C, and the rotations change between conversions in any case. VBE1 is
therefore not shielded. On the previous layout the same figures were 15.44 fF of wiring,
5.72 fF to VBE2 and 0.050 fF to the select lines.

## 4 Faults

The faults bias_width_doubled and startup_removed patch the bias generator's device table,
so `make gds` in the faulted copy redraws the front end around the faulted generator, and
signoff extracts that layout before it runs their rows. The figures below are from the CI
job at commit 44afb98 (section 7). Both faults are caught on the extracted netlist, as the
table below gives, and the other ten faults, on the primitives, are caught as before.

| fault              | result                                                                                                                   |
|--------------------|--------------------------------------------------------------------------------------------------------------------------|
| bias_width_doubled | caught by spec:supply_current_corners: 7.775901 uA (at most 6) at ff temp=50; 10 values from 5.4424 to 7.7759, 6 outside |
| startup_removed    | caught by spec:settling_corners: 60 us (at most 50) at ss temp=20; 10 values from 3.8025 to 60, 2 outside                |

bias_width_doubled draws 7.78 uA at ff and 50 C, 1.78 uA (30 %) past the 6 uA limit, and is
over the limit at tt and at both ff corners, at 20 C and 50 C. At ss and ss_hbt_bcs it draws
5.44 uA to 5.86 uA, which would pass. startup_removed leaves the reference to start through
leakage. At ss and ss_hbt_bcs and 20 C it has not started by the end of the 60 us window, so
the bench prints the window as the figure, 10 us past the 50 us limit. Elsewhere it settles
in 3.8 us (ff, 50 C) to 37.6 us (ss, 50 C), and in 28.1 us at tt and 20 C. The figures
differ from those of the previous layout by at most 0.3 us and 0.0001 uA.

## 5 Area of the study

The study now takes the area of a trial from the layout that the generators draw for it,
in the smaller of the two arrangements, once every device's PCell has passed its check. A
drawing takes about 0.1 s. The first two rounds ran before the layout existed and packed
the devices' PCell boxes into shelves, which gave 2172.1 um2 for the chosen sizing against
the 2086.6 um2 of the present layout, so that estimate reads 4.1 % high.
`tests/test_frontend_layout.py::test_study_area_against_signoffs_area` runs signoff's lvs on
the committed sizing and holds the study's area within 5 % of thermal_frontend.area_um2.
The two are the same bounding box and agree exactly.

## 6 Cost

The CI job of section 7 took 45.5 minutes of wall time and 84.2 minutes of CPU on two cores
(4904 s user and 145 s system, from /usr/bin/time), against the 60 minutes and 90 CPU
minutes it may take. Of that, the tests took 3.5 minutes (1204 tests) and the two short
studies 20 s, and signoff reported 2327 s for the spec check and 133 s for the faults. The
previous layout's job, at commit bbdbaae, took 47.7 minutes and 89.2 CPU minutes, with
2508 s for the spec check. The signoff run on the schematic took 57 CPU minutes for the
same spec check, on six cores.

The cost of each bench is given below, as the median CPU time of nine runs repeated on the
header and netlist that signoff gave them in that job, times the number of runs
(`python -m runs.frontend_layout.cost build/signoff/thermal_frontend --runs 9`, run once
after the job on a machine with no other work, 239 s of CPU). The sum leaves out the 34 runs
that stalled once and were repeated with gmin at 1e-12, signoff's own work for each run and
the slowdown of two runs at a time.

| bench        | runs | CPU s per run (median of repeated) | CPU min |
|--------------|-----:|-----------------------------------:|--------:|
| accuracy     | 1085 |                               2.02 |    36.5 |
| dvbe         |   15 |                               1.23 |     0.3 |
| noise        |    5 |                               4.03 |     0.3 |
| powerdown    |   10 |                               0.99 |     0.2 |
| sampled_load |  180 |                               5.21 |    15.6 |
| settling     |   70 |                               7.16 |     8.3 |
| supply       |  190 |                               1.37 |     4.3 |
| vdd_shift    |  105 |                               3.29 |     5.8 |
| all benches  |      |                                    |    71.4 |

The per-run figures lie 3 % to 17 % above those that the same script gave for the previous
layout's job (66.3 CPU minutes in all), although the spec check of the present job took
181 s less. The two measurements were made in separate sessions, and the difference was not
traced further. The extracted netlist of the present layout holds 629
wire resistors, 468 of them on VDD and VSS, and 730 capacitors.

The extracted netlist of the previous layout held 683 wire resistors. Its matrix took about twice the time per Newton iteration of the
schematic's, and the first signoff run on it (commit f13dc77 with the layout added and the
benches of that commit) took 210 CPU minutes on eight cores, with other work on the
machine. Three changes of the benches brought that down, each checked against the method it
replaced, as listed below.

| change                                                                                                                        | reason                                                                                                                                                                                                        | check                                                                                                                       |
|-------------------------------------------------------------------------------------------------------------------------------|---------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------|-----------------------------------------------------------------------------------------------------------------------------|
| the select lines follow one rotation voltage ROT, and one DC sweep of ROT (of ROT and VDD for vdd_shift) gives every rotation | only the sweep's first point needs gmin stepping                                                                                                                                                              | the sweep against one operating point per rotation and per supply, within 10 nV (tests/test_benches.py)                     |
| sampled_load stops 1 us after the first phase and ends there where VBE1 and VBE2 are back within 10 nV of their start         | the front end is then at its DC point again, so every later phase repeats the first                                                                                                                           | a die near the floor read through three phases and through one, equal within 0.1 % (tests/test_sampled_load.py)             |
| reltol = 1e-5 in every bench, and ngspice's transient operating point switched off                                            | a sweep point started from its neighbour's solution stopped 23.5 uV short on one extracted die (tt, 50 C, sample 19) at the default 1e-3, and a failed operating point ran the fallback transient for minutes | the same die at 1e-5 within 0.1 nV of separate operating points, and 60 other extracted accuracy runs moved by at most 5 nV |

KLU, ngspice's other solver, halved a run but stalled in gmin stepping with a singular
matrix on nodes that the extraction ties to ground only through 1e15 ohm (tt, 35 C,
sample 27) and, with gshunt added, left one sweep without values and without an error, so
it is not used.

## 7 Reproduction

The CI job of sections 4 and 6 ran at commit 44afb98, whose cells, benches and design files
are those of commit c237732. It was run on a clean clone with the shared folder beside it
and an empty HOME, pinned to two cores. The schematic run of section 2 used a clone of
commit bbdbaae whose configuration gives thermal_frontend `layout = ""` and no parasitics. The extracted run of
section 2 was made in a copy of the project whose cells, benches, SPICE and design files are
those of commit c237732, and the CI job gave the same row figures to every digit. sizes.py, render.py and the extraction of section 3 ran on the
cells of commit c237732. Every command was run from the project's root with
PDK=ihp-sg13g2.

```
taskset -c 6,7 bash .ci/run                                          # CI job, commit 44afb98
signoff run signoff/thermal_frontend.toml --only spec                # schematic clone
signoff run signoff/thermal_frontend.toml --only drc,lvs,pex,spec    # present layout
.venv/bin/python -m runs.frontend_layout.summary build/signoff/thermal_frontend SCHEMATIC
.venv/bin/python -m runs.frontend_layout.cost build/signoff/thermal_frontend --runs 9
.venv/bin/python -m runs.frontend_layout.sizes
.venv/bin/python -m runs.frontend_layout.render
make gds
signoff extract signoff/thermal_frontend.toml thermal_frontend --to EXTRACT
.venv/bin/python -c 'import sys
from wimtherm.extract import wiring
caps = wiring.capacitors(open(sys.argv[1]).read())
def to_vbe1(test):
    found = [v for a, b, v in caps if a != b and "VBE1" in (a, b)
             and test(b if a == "VBE1" else a)]
    return 1e15 * sum(found)
print("%.3f fF to VBE2" % to_vbe1(lambda net: net == "VBE2"))
print("%.4f fF to SEL and SELB" % to_vbe1(lambda net: net.startswith("SEL")))
' EXTRACT/thermal_frontend.spice
```
