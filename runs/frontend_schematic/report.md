# Front-End Schematic in Sign-Off

## 1 Circuit

The schematic of `thermal_frontend` joins the cascoded bias generator, the unit mirror of p+1 PMOS sources with their PMOS switch pairs, the select drivers and npn_array_m2. The starting sizing of design/sizing.toml has p = 7 and m = 2. The units are 2/4 um PMOS devices (8 um2 of gate each), and the reference PMOS devices copy the same geometry, so one unit carries the reference current. The degenerated NMOS (`Xreference`, k = 4 times the 2/4 um diode) sits on eight rppd segments of 0.5/40 um. NMOS and PMOS cascodes hold the drains of the reference pair, and their gate voltages come from two diode-connected bias branches. A static start-up (a 0.15/40 um PMOS pull-up against a sense NMOS on VN) pulls VP and VPC down until VN rises.

The operating points below were printed by `python runs/frontend_schematic/operating_point.py` (rotation 0, no mismatch, each corner at its own temperature). The start-up pull-up is the largest current outside the reference and the units.

| corner | VDD (V) | unit (nA) | VP (V) | VPC (V) | VN (V) | VNC (V) | VBE1 (V) | VBE2 (V) | start-up (nA) | IDD (uA) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| tt | 1.08 | 313.3 | 0.638 | 0.401 | 0.241 | 0.368 | 0.6036 | 0.6566 | 104.9 | 3.901 |
| tt | 1.20 | 315.3 | 0.758 | 0.512 | 0.241 | 0.368 | 0.6038 | 0.6567 | 139.6 | 3.973 |
| tt | 1.32 | 316.9 | 0.878 | 0.623 | 0.241 | 0.368 | 0.6039 | 0.6569 | 178.4 | 4.045 |
| ss | 1.08 | 264.9 | 0.595 | 0.374 | 0.282 | 0.402 | 0.6307 | 0.6810 | 89.5 | 3.300 |
| ss | 1.20 | 266.8 | 0.715 | 0.485 | 0.282 | 0.402 | 0.6309 | 0.6812 | 123.3 | 3.370 |
| ss | 1.32 | 268.4 | 0.834 | 0.596 | 0.282 | 0.403 | 0.6311 | 0.6813 | 161.9 | 3.440 |
| ff | 1.08 | 377.6 | 0.682 | 0.426 | 0.203 | 0.338 | 0.5784 | 0.6341 | 121.4 | 4.699 |
| ff | 1.20 | 380.0 | 0.802 | 0.537 | 0.203 | 0.338 | 0.5786 | 0.6342 | 155.9 | 4.777 |
| ff | 1.32 | 382.0 | 0.922 | 0.648 | 0.203 | 0.338 | 0.5787 | 0.6344 | 193.5 | 4.852 |

The unit current changes by +1.16 % at tt, +1.31 % at ss and +1.16 % at ff from 1.08 V to 1.32 V, against the budget of 8 %. At ss, 1.08 V and 20 C the unit carries 264.9 nA. Eight mismatch samples at ss gave a one-unit sigma of 0.99 %, so the ss unit current times (1 - 3 sigma) is 257.1 nA, well above the sampled-load floor of about 165 nA. The weakest unit drawn in those samples carried 251.4 nA.

## 2 Sign-off figures

All figures of this section come from one `bash .ci/run` on a clean clone of commit 1360ff8, which ran `signoff run signoff/thermal_frontend.toml` whole. The run ended SIGNOFF OPEN with every failing item on signoff/pending, and the whole CI job took 4.0 min on this machine (8 cores). The tables were printed by `python runs/frontend_schematic/summary.py` from that run's folder.

Both rows are judged on the schematic, because thermal_frontend has no layout yet. The rows and their items are listed below.

| row | item | worst | limit | status |
|---|---|---:|---|---|
| temp_error | Monte Carlo, 30 samples at tt, 3 sigma about the mean | -0.188 C at 50 C | +/-0.5 C | met on the schematic |
| temp_error_corners | tt, ss and ff, 20 C to 50 C | -0.109 C at ss, 50 C | +/-0.5 C | met on the schematic |
| supply_current | Monte Carlo, 30 samples at tt | 4.401 uA at 50 C | 6 uA | met on the schematic |
| supply_current_corners | tt, ss and ff, 20 C and 50 C | 4.852 uA at ff, 50 C | 6 uA | met on the schematic |

The reading error at the three corners is given below. Each corner runs at its own supply, and the trim is taken at 35 C and 1.20 V on the same die, so the ss and ff columns also contain the supply shift.

| temp (C) | tt (C) | ss (C) | ff (C) |
|---:|---:|---:|---:|
| 20 | -0.0022 | 0.1006 | -0.0542 |
| 25 | -0.0004 | 0.0702 | -0.0381 |
| 30 | -0.0007 | 0.0368 | -0.0249 |
| 35 | 0.0000 | 0.0007 | -0.0119 |
| 40 | -0.0015 | -0.0351 | -0.0028 |
| 45 | 0.0008 | -0.0736 | 0.0085 |
| 50 | -0.0027 | -0.1087 | 0.0085 |

The Monte Carlo of the reading error at tt is summarised below. sigma is the sample standard deviation of the 30 samples, which reproduces signoff's 3 sigma bounds.

| temp (C) | samples | mean (C) | sigma (C) | mean - 3 sigma | mean + 3 sigma | least | greatest |
|---:|---:|---:|---:|---:|---:|---:|---:|
| 20 | 30 | 0.0023 | 0.0534 | -0.1578 | 0.1625 | -0.0928 | 0.1723 |
| 25 | 30 | 0.0022 | 0.0360 | -0.1059 | 0.1103 | -0.0621 | 0.1162 |
| 30 | 30 | 0.0015 | 0.0184 | -0.0536 | 0.0566 | -0.0306 | 0.0585 |
| 35 | 30 | -0.0000 | 0.0000 | -0.0000 | 0.0000 | -0.0000 | 0.0000 |
| 40 | 30 | -0.0027 | 0.0192 | -0.0602 | 0.0548 | -0.0631 | 0.0319 |
| 45 | 30 | -0.0061 | 0.0389 | -0.1228 | 0.1106 | -0.1304 | 0.0634 |
| 50 | 30 | -0.0111 | 0.0590 | -0.1881 | 0.1658 | -0.1985 | 0.0945 |

The error is zero at 35 C by construction, because every die is trimmed there. The spread grows with the distance from the trim point, as expected from a PTAT gain error left by the one-point trim.

The supply current at the corners and in the Monte Carlo is given below.

| temp (C) | tt (uA) | ss (uA) | ff (uA) |
|---:|---:|---:|---:|
| 20 | 3.7857 | 3.3001 | 4.3772 |
| 50 | 4.1701 | 3.6371 | 4.8524 |

| temp (C) | samples | mean (uA) | sigma (uA) | mean - 3 sigma | mean + 3 sigma | least | greatest |
|---:|---:|---:|---:|---:|---:|---:|---:|
| 20 | 30 | 3.7831 | 0.1418 | 3.3577 | 4.2085 | 3.5191 | 4.0111 |
| 50 | 30 | 4.1673 | 0.1420 | 3.7412 | 4.5933 | 3.9052 | 4.4015 |

The run made 303 ngspice runs: 231 of the accuracy bench (210 in the Monte Carlo and 21 at the corners), 66 of the supply bench, and 6 supply runs of the fault bias_width_doubled. The spec check took 152 s.

## 3 Fault bias_width_doubled

The patch tests/faults/bias_width_doubled.patch doubles the width of the bias reference transistor. In the same run signoff caught it on supply_current_corners, with 7.941 uA at ff and 50 C, and five of the six corner points over 6 uA. The faulted current at every corner was printed by `python runs/frontend_schematic/faulted_supply.py`, which applies the patch to a copy of the package and runs the supply bench there.

| corner | temp (C) | clean (uA) | faulted (uA) | ratio |
|---|---:|---:|---:|---:|
| tt | 20 | 3.786 | 6.435 | 1.700 |
| tt | 50 | 4.170 | 7.037 | 1.687 |
| ss | 20 | 3.300 | 5.786 | 1.753 |
| ss | 50 | 3.637 | 6.315 | 1.736 |
| ff | 20 | 4.377 | 7.213 | 1.648 |
| ff | 50 | 4.852 | 7.941 | 1.636 |

The current rises 1.64 to 1.75 times. A reference pair in weak inversion would give ln(8)/ln(4) = 1.5 times, and the square law gives (1 - 1/sqrt(8))^2/(1 - 1/sqrt(4))^2 = 1.67 times, so the pair of this sizing does not run in weak inversion.

## 4 Reproduction

The figures of sections 1 and 3 were printed at commit ad2ae1e. Between 1360ff8 and ad2ae1e neither the cells (wimtherm/cells/) nor the sizing (design/sizing.toml) changed, and the benches changed only in helper functions. The commands below were run from the project's root.

```
bash .ci/run
.venv/bin/python runs/frontend_schematic/summary.py
.venv/bin/python runs/frontend_schematic/operating_point.py
.venv/bin/python runs/frontend_schematic/faulted_supply.py
```
