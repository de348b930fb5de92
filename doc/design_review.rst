=============
Design review
=============

The design review of the thermal front end found 36 faults in its architecture, DR-1 to
DR-36 (Design review of the architecture, sections 1 to 8). This table gives for each of
them the failing case, its severity, the fix or the reason for none, and the test or run
that covers it. Where nothing covers a finding yet, it says not built yet and
names the part that it waits for.

1 Findings
==========

Twenty findings are serious (DR-1 to DR-13, DR-19 to DR-21 and DR-29 to DR-32), and each of
them must be covered by a test or a run. DR-27 was found while the sign-off configuration
was checked, and DR-28 and DR-36 at the review of the chosen sizing. The findings are
listed below in the order of their numbers.

.. list-table::
   :header-rows: 1
   :widths: 6 9 14 25 25 21

   * - id
     - severity
     - finding
     - failing case
     - fix
     - covered by
   * - DR-1
     - serious
     - readout constants fit one sizing only
     - A and B fitted at 100 nA and used for a trial at 500 nA read +0.9 C at 20 C and
       -1.0 C at 50 C after the 35 C trim. A fresh clone has no constants at all.
     - ``make constants`` fits A and B on the typical schematic of the sizing at 20 C to
       50 C and writes them to the [readout] table of design/sizing.toml with the digest
       of that sizing. The readout refuses constants whose digest differs.
     - ``tests/test_readout.py::test_constants_of_another_sizing_are_refused``. The
       accuracy bench refuses constants whose sizing digest differs.
   * - DR-2
     - serious
     - plain decks cannot follow p
     - p moves from 5 to 7, the instance line of a fixed deck has the wrong node count,
       and the run is voided.
     - Every bench is a command bench in wimtherm/benches/ that reads p from
       design/sizing.toml and writes its deck for that p.
     - ``tests/test_benches.py::test_bench_follows_a_changed_p``
   * - DR-3
     - serious
     - no common centroid for odd or single m
     - m = 1 gives "A B", which the matching check passed.
     - npn_array is drawn only for m = 2 and m = 4, and grid() refuses every other value.
       The matching check compares the centroids of Q1 and Q2 with a limit of one
       database unit.
     - tests/test_npn_array.py and tests/test_matching.py. The fault swapped_devices
       (tests/faults/swapped_devices.patch) must fail ``make check-matching`` in every
       signoff run.
   * - DR-4
     - serious
     - planted faults judged on stale builds
     - A patch to a generator without a build step leaves the copied GDS and extracted
       netlist unchanged, so nothing fails.
     - Every [[fault]] of signoff/thermal_frontend.toml has build = "make gds", which
       rebuilds the GDS and schematics inside the copy that signoff makes, with relative
       paths.
     - The faults emitter_open (lvs), guard_ring_removed, dummy_removed and
       swapped_devices (matching check) run in every signoff run. The faults
       bias_width_doubled and startup_removed also have build = "make gds", which redraws
       the front end's layout around the faulted bias generator, and signoff extracts that
       layout in the copy before it runs their rows. The own extraction, which the build
       step must also cover, is not built yet.
   * - DR-5
     - serious
     - supply fault may not fail its row
     - Doubling the width of the degenerated NMOS raises the current about 1.5 times
       (5.59 uA from 3.69 uA at ff in a probe of the review), still under 6 uA.
     - The reference device is named in the bias generator, and its faulted current is
       calculated for the chosen sizing. A miss is listed with its figure, and the design
       is not changed to catch it.
     - The fault bias_width_doubled (tests/faults/bias_width_doubled.patch) must fail
       spec:supply_current_corners, and it does in every signoff run. On the chosen sizing
       the extracted faulted layout draws 5.44 uA to 7.78 uA over the five corners, over
       6 uA at six of ten points and 1.78 uA past the limit at ff, 50 C
       (runs/frontend_layout/report.md). At the starting sizing the faulted schematic drew
       5.79 uA to 7.94 uA (runs/frontend_schematic/report.md).
   * - DR-6
     - serious
     - datasheet written before sign-off
     - ``make`` on a fresh clone reads a report.json that does not exist yet, or one from
       an earlier run.
     - The views are built first, then the sign-off runs, then the datasheet is written.
       The datasheet fails on a missing verdict or row.
     - Not built yet (datasheet).
   * - DR-7
     - serious
     - dead reference passes settling
     - At ss, 1.08 V and 20 C the start-up never fires, the reading is flat and "settles"
       in 0 us against its own last point. The supply row has only a maximum.
     - The settling target is the DC reading of the same die, and the bench fails unless
       the last reading and the last supply current match their DC values. The fault
       startup_removed must fail settling_corners.
     - wimtherm/benches/settling.py prints the whole 60 us window unless the last reading
       lies within 0.1 C of the DC reading and the last supply current within 2 % of its
       DC value (DR-32).
       ``tests/test_settling.py::test_reference_without_start_up_prints_the_window``
       (starting sizing at ss, 20 C, VP kick dropped, exit 0) and the band and supply
       cases of that file. The fault startup_removed (tests/faults/startup_removed.patch)
       removes both kick devices and must fail spec:settling_corners in every signoff
       run. On the extracted layout of the chosen sizing the reference then starts through
       leakage alone. At ss and ss_hbt_bcs, 20 C it has not started by the end of the
       60 us window (0.0006 uA against 3.16 uA at DC), so the window is the figure, 10 us
       past the 50 us limit, and at tt, 20 C it settles in 28.3 us
       (runs/frontend_layout/report.md). On the schematic it settled in 59.2 us at ss,
       20 C. With the VP kick alone
       removed the VPC kick still starts it, in 1.3 us to 3.3 us at tt, ss and ff, so
       that fault would not be caught and both devices stay removed.
   * - DR-8
     - serious
     - mismatch draw not shared or not repeatable
     - ``reset`` and ``alterparam`` draw the mismatch again, and ``reset`` restores 27 C,
       so the trim and the reading come from different dies.
     - Rotations change by ``alter`` or by a DC sweep of the rotation source ROT,
       temperatures by ``option temp`` and samples by ``.option seed=N``. The accuracy
       bench runs its rotations and temperatures in one ngspice process.
     - ``tests/test_benches.py::test_same_seed_repeats_and_seeds_differ``,
       ``::test_alter_and_option_temp_keep_the_draw`` and
       ``::test_rotation_sweep_gives_each_rotations_operating_point`` (the sweep against
       one operating point per rotation on a die whose units differ)
   * - DR-9
     - serious
     - ngspice fails silently
     - ngspice exits with 0 after "simulation(s) aborted", a missing vector or a 1e32
       value, and the readout averages what is left.
     - Every value is echoed on a labelled line. The readout requires exactly 2(p+1)
       finite values within 0.3 V to 0.9 V, and the log is scanned for errors whatever
       the exit code.
     - tests/test_runner.py (truncated log, "simulation(s) aborted", error lines, missing
       vector, garbled and non-finite values) and
       ``tests/test_readout.py::test_readout_limits`` (count 2(p+1)-1 and 2(p+1)+1,
       0.299 V and 0.901 V, 1e32, nan, missing rotation label). A value of 1e30 or more
       is ngspice's mark of a failed computation and fails the run, while a finite value
       outside 0.3 V to 0.9 V is a circuit that gives no reading and prints a failing
       figure (DR-32).
   * - DR-10
     - serious
     - study far beyond a work unit
     - Three corners and 30 samples each, with p+1 settling transients, cost about
       4.6 CPU-h per trial.
     - Trials are staged (area, corners, one settling and one sampled-load run at ss,
       30 samples at tt) and pruned at the first failing stage. The trial count is set
       from the measured cost.
     - wimtherm/sizing/ (stages.py, study.py). ``tests/test_study.py`` checks the stage
       order and that a trial failing the corner stage never reaches the Monte Carlo.
       runs/study/report.md gives 138 to 157 trials per CPU hour, with 70 % of the trials
       pruned at the area stage.
   * - DR-11
     - serious
     - settling cost breaks CI
     - p+1 transients per run give 92 to 185 CPU-min for the settling row alone.
     - One transient per run with one rotation held, a 60 us window and a bounded step.
     - wimtherm/benches/settling.py runs one transient of 60 us with a 50 ns step bound
       and rotation 0 held. On the extracted netlist one run takes about 7 s of CPU, and the
       settling rows cost 70 runs in a signoff run (runs/frontend_layout/report.md).
   * - DR-12
     - serious
     - bias supply sensitivity eats vdd_shift
     - A plain reference at ss changes its current by +7 % to +9 % from 1.08 V to 1.32 V,
       which shifts the reading by -0.44 C to -0.55 C.
     - The bias generator is cascoded, and the unit current may change by at most 6 %
       from 1.20 V to either end of the supply range (DR-33).
     - ``tests/test_benches.py::test_unit_current_change_at_ss_within_budget`` (unit
       current change from 1.20 V to 1.08 V and to 1.32 V at ss and 20 C, each at most
       6 %) and the rows vdd_shift and vdd_shift_corners in every signoff run.
       ``tests/test_vdd_shift.py::test_shift_against_unit_current_change`` compares the
       bench with the unit-current change times the reading's slopes.
   * - DR-13
     - serious
     - ngspice takes two cores
     - A 100 us transient used 15.8 CPU-s in 8.4 s of wall time, and only
       ``set num_threads=1`` brought it to one core.
     - The [spice] init of signoff/thermal_frontend.toml sets num_threads=1. The
       project's runner (wimtherm/spice/runner.py) appends ``set num_threads=1`` to the
       kit's .spiceinit.
     - ``tests/test_benches.py::test_one_run_uses_one_core`` (CPU time over wall time at
       most 1.2)
   * - DR-14
     - smaller
     - single-pole estimate of the bias node
     - With zero decoupling one unit current charges the 1 pF load, and a single-pole
       estimate of the bias node does not describe settling.
     - The hand comparison models the slowest node of the chosen sizing. With the
       starting sizing this is the reference loop, whose VP node carries every unit
       gate, and not the VBE1 load, which the start-up current charges in well under
       1 us.
     - ``tests/test_settling.py::test_settling_tail_against_loop_time_constant`` fits
       the exponential tail of the settling bench at ss and compares it with the slower
       eigenvalue of a two-node model (VP and VN) built from the operating point's gm
       and cgg, within 20 %, on the starting sizing (tests/cases/starting_sizing.toml).
       Both give about 0.33 us to 0.36 us at ss. The chosen sizing has 0.2 um2 unit gates,
       so its slowest node is VBE1 itself, and
       ``::test_chosen_sizing_settles_as_its_vbe1_slews`` compares the bench with the
       slew of the 1 pF load by one unit current and the following VBE1 tail, within
       30 %.
   * - DR-15
     - smaller
     - TPE order not repeatable
     - TPE with several workers does not repeat its order of trials.
     - A chosen point is reproduced by evaluating its sizing again.
     - The study writes its chosen point with its figures into design/sizing.toml.
       ``tests/test_study.py::test_chosen_point_repeats_outside_the_study`` evaluates the
       tt figures again and requires them equal.
   * - DR-16
     - smaller
     - dVBE above (kT/q)ln(p)
     - The emission coefficient of 1.018 in the npn13G2 model puts dVBE about 1.8 % above
       (kT/q)ln(p).
     - None, because the offset belongs to the kit's model. The dvbe_error stretch row is
       printed unmet with its figure. The model's tnf = 1.5e-4 raises n to 1.0215 at
       50 C, and its reverse Early term (VER = 5.3 V) adds about 0.5 %, so the offset is
       +2.16 % to +2.70 % rather than 1.8 %.
     - The dvbe bench (wimtherm/benches/dvbe.py) in every signoff run.
       ``tests/test_stretch_benches.py`` compares it with n(T) VT ln(p) and the
       reverse Early term, both read from the kit's model, within 0.2 %.
   * - DR-17
     - smaller
     - start-up transient does not converge
     - One start-up transient failed with "timestep too small" and a NaN on the
       self-heating node of the npn13G2.
     - A start-up that converges with the kit's model as it is. Any instance parameter
       that is used must also be in the schematic and the extracted netlist.
     - The settling bench with the trapezoidal rule failed the same way at ss, 20 C,
       86 ns after EN rose. With ``.option method=gear`` in the testbench it runs at
       every corner, and no instance parameter of the npn13G2 is changed, so the
       schematic and an extracted netlist see the same model. The corner crossings of
       runs/crossings/report.md found one more start-up transient and one operating point
       of an earlier bias generator that stalled the same way, and the sizing study and a
       signoff run found more (a start-up at ss with another sizing, an operating point at
       ff, 40 C on a dummy HBT). Each passes with a slightly different iteration. The
       common testbench uses ``.option gmin=1e-13``, and a run that stalls ("timestep too
       small", gmin or source stepping failed) is repeated with reltol=1e-4, then
       gmin=1e-12, then abstol=1e-14 with trtol=1. A run that stalls with every set
       fails. ``tests/test_benches.py`` holds the three retry cases. The runner voids every
       run whose log reports "timestep too small". In operating points the model prints
       "The temperature limiting function received NaN" in its first iteration and gmin
       stepping then converges.
   * - DR-18
     - smaller
     - corner crossings not in the locked corners
     - Crossings such as ss MOS with bcs resistors are not among the locked corners.
     - A characterisation run outside CI covers them and reports its figures.
     - runs/crossings/report.md: every bench at ss MOS with bcs passives, ff MOS with wcs
       passives (each at 1.08 V, 20 C and 1.32 V, 50 C) and ff at 1.08 V, 50 C. No
       binding row misses. The worst reading error is -0.18 C at ff MOS with wcs,
       1.32 V, 50 C, against 0.11 C at the locked ss corner.
   * - DR-19
     - serious
     - a permanent 1 pF load does not test repeated sampling
     - At 50 nA unit current, with 1 pF reconnected at 0 V for 5 us at 100 kHz, the
       sampled VBE1 reaches 0.25 V against 0.57 V at DC, in every cycle.
     - The project's own binding row sampled_load, its bench at every corner, and the row
       as a study stage (section 2).
     - The row sampled_load of signoff/thermal_frontend.toml runs
       wimtherm/benches/sampled_load.py for 30 samples at 20 C and 50 C at tt, ss and ff
       (180 runs) in every signoff run. runs/sampled_load/report.md section 7 finds the
       highest clock at which the rule holds at ss (150 kHz on the weakest of 30 samples)
       and compares it with the 214 kHz of the ADC in An Implantable RFID Sensor Tag
       toward Continuous Glucose Monitoring, Section III.H.
   * - DR-20
     - serious
     - VBE1 shortfall converted at the common-shift rate
     - Only VBE1 falls short, so dVBE grows by the same amount and alpha multiplies it,
       which costs 2.3 C to 5.4 C per mV instead of 0.23 C per mV.
     - The error is computed only through the readout, from the sampled VBE1 and VBE2.
       The floor is about 160 nA at tt and 35 C, and the review puts it at about 165 nA
       at ss and 20 C.
     - The sampled_load bench computes each phase's error through the readout from the
       sampled VBE1 and VBE2. ``tests/test_sampled_load.py::test_error_against_the_shortfall_formula``
       compares the bench at tt, 35 C with a 2.4 us phase (0.337 C) with the shortfall
       formula times dT/dVBE1 (0.325 C) within 30 %.
   * - DR-21
     - serious
     - mismatch of the branch-1 unit not seen
     - The shortfall grows about e^0.28 for every 1 % less current. With 0.5/1 um units
       (one-unit sigma 4.8 %) a 2-sigma weak unit at ss gives 1.3 C in its rotation on
       about 17 % of dies, while DEM and the trim cancel unit mismatch in temp_error.
     - The sampled_load row runs 30 samples, each on the rotation whose branch-1 unit is
       weakest. The ss unit current times 1 - 3 sigma of one unit must meet the ss floor.
     - ``tests/test_benches.py::test_weakest_ss_unit_above_floor`` (ss unit current times
       1 - 3 sigma, sigma from a short Monte Carlo at ss, against 165 nA). The sampled_load
       row runs each of its 30 samples on the rotation whose unit is the weakest, each unit
       ranked in its own rotation, where it feeds VBE1 as it does when held.
       ``tests/test_sampled_load.py`` checks the pick in both orders and on a drawn die.
       The study's transient stage checks the ss unit current times 1 - 3 sigma of one
       unit against 165 nA in every trial and pruned trials on it. Sigma is taken against
       the nominal current, because the die mean spreads too (10.2 % at ss for the first
       chosen point, whose bias copies shared the unit's size);
       ``tests/test_study.py::test_weakest_unit_counts_the_spread_of_the_die_mean``. The
       second round's point gives 250.5 nA with a sigma of 6.63 %.
   * - DR-22
     - smaller
     - NMOS switch starved at VBE1
     - An NMOS switch with its source at VBE1 has about 0.42 V of gate drive.
     - unit_mirror uses PMOS switches (wimtherm/cells/unit_mirror.py).
     - Done in the schematic and the layout of unit_mirror, whose two switches of a unit are
       one two-finger PMOS PCell with a gate of its own on each finger.
   * - DR-23
     - smaller
     - SEL change late in a phase
     - A SEL change 0.2 us before the end of a phase moved VBE1 by 11 uV (0.035 C). At
       0.5 us and more the move was under 1 uV.
     - Rotations change between conversions.
     - Not built yet (rotation control, which comes with the ADC).
   * - DR-24
     - smaller
     - plain beta multiplier too supply-sensitive
     - A plain beta multiplier changed its current by 11.4 % from 1.08 V to 1.32 V at ss
       and 20 C (4/1 um NMOS), and by 5.7 % with 40/10 um. The unit current at ss was 20 %
       under tt.
     - The bias generator is cascoded (wimtherm/cells/bias_generator.py), and the tt
       current is sized so that the weakest ss unit meets the floor.
     - The tests of DR-12 and DR-21.
   * - DR-25
     - smaller
     - gate current of large unit gates
     - At about 1.6 pA per um2 and 0.56 V, 16 units of 400 um2 took 10 nA from the bias
       node and cut the unit current by 11 %.
     - The simulation models carry gate current, so every bench includes it. The unit
       gates are 0.21 um2 each on the chosen sizing (8 um2 on the starting sizing).
     - Included in every run of the schematic benches. The powerdown bench
       (wimtherm/benches/powerdown.py) prints the leakage row, and
       ``tests/test_stretch_benches.py::test_leakage_against_the_off_currents`` sums the
       channel currents of every device whose source is VDD. With EN low, VP and VPC sit at VDD, so the
       bias generator opens the reference branch and the footer of n4 and the start-up
       devices with EN. This brought the leakage at ff, 1.32 V, 50 C from 13.7 nA to
       2.8 nA.
   * - DR-26
     - smaller
     - unit-current range starts too low
     - From 100 nA about 30 % of a log-uniform draw fails stage 3 after paying for stages
       1 and 2.
     - The range starts at 150 nA.
     - wimtherm/sizing/space.py, and ``tests/test_study.py`` refuses 100 nA.
   * - DR-27
     - found while checking the sign-off configuration
     - rows with samples judged only at tt
     - A toy row with samples = 5 ran five tt samples and no ss or ff run, so the faulted
       supply current at ff would go unjudged.
     - The locked file gives temp_error, supply_current, vdd_shift and settling a twin
       without samples at tt, ss and ff. The sampled_load row lists all three corners
       beside its samples.
     - The twins are in signoff/thermal_frontend.limits.toml and are judged by every
       signoff run. The fault bias_width_doubled must fail supply_current_corners.
   * - DR-28
     - found at the review of the chosen sizing
     - supply current spreads with the bias core's offset
     - With the bias PMOS copies at the unit's size, the supply current spread by 9.4 %
       (one sigma) over 300 samples at ff and 50 C, 65 of them drew more than 6 uA, and
       mean plus three sigma of 30 samples at ff is 6.91 uA.
     - The locked supply_current row runs its Monte Carlo at tt, ss and ff and is judged
       as mean plus three sigma, and temp_error runs its Monte Carlo at every corner. The
       bias PMOS copies have their own W and L (bias_core), which the study sizes. The
       study's Monte Carlo stage runs the supply at ff and tt and the reading at ss and
       tt, each with its row's statistic at sigma's 95 % upper confidence limit, because
       a point chosen for least area sits on the edge of its rows.
     - The locked rows in every signoff run. The second sizing round (runs/study/report.md,
       section 7) chose bias_core 1.245/5.67 um. Over samples 1 to 300 at ff, 50 C its
       supply current is 5.83 uA as mean plus three sigma, with no sample over 6 uA, and
       its reading at ss, 50 C lies within -0.224 C to +0.106 C (three sigma). The point
       that the same round chose before the guard band drew 6.02 uA over 300 samples
       against 5.93 uA over the first 30. ``tests/test_study.py`` holds the first chosen
       sizing (tests/cases/first_chosen_sizing.toml) rejected by the Monte Carlo stage on
       its ff supply with eight real samples, the guard factor against the chi-square
       table, the statistics in both orders and a sample with missing output.
   * - DR-29
     - serious
     - PCell without contacts
     - The chosen unit and bias PMOS were 0.175 um wide, where the kit's PCell draws no
       contact, so source and drain float and LVS must fail. The study's widths stepped by
       5 nm.
     - The netlist writer (wimtherm/cells/devices.py) refuses a width under 0.3 um off
       the 10 nm grid. The area stage checks every drawn MOS PCell for a contact on
       source and drain (kit.check_contacts) and prunes a trial without. The study's
       widths under 0.3 um step by 10 nm. ``python -m wimtherm.sizing.legal`` moved the
       committed 0.175 um to 0.18 um and says so in design/sizing.toml's header.
     - tests/test_devices.py: widths just past each limit and off the grid, the PCell at
       0.175, 0.185 and 0.295 um and with one side's contacts removed, the area estimate,
       the study's widths and the committed sizing's record of its changes.
   * - DR-30
     - serious
     - one rotation judged against the DEM average
     - With p = 4 a +1 sigma unit moves its own rotation's reading by about -8 C against
       the average, and filling the other rotations with DC values dilutes a 20 uV VBE1
       shortfall from 0.10 C to 0.02 C.
     - The settling and sampled_load benches compare the held rotation with its own DC
       values, read with the die's trimmed alpha. The sampled_load bench trims each die
       in its own run at 35 C and 1.20 V, as the settling bench does.
     - ``tests/test_sampled_load.py::test_shortfall_of_one_rotation_is_not_diluted``
       (20 uV on VBE1 of the held rotation reads within 2 % of the readout's slope times
       20 uV, about 0.10 C, and more than three times the diluted value).
   * - DR-31
     - serious
     - every sample reads the trim value
     - The closed-form trim makes every sample's error at tt, 35 C and 1.20 V zero, and
       signoff refuses a statistic over samples that all gave the same value.
     - alpha is rounded to an unsigned 16-bit trim code with a step of 1/1024
       (readout.trim), and the reading uses the rounded value.
     - tests/test_readout.py: the hand trim and its code, the rounding within half a step
       times dT/dalpha at six dies (the slope against a finite difference), six distinct
       errors, codes at both ends of the range and just past them, and no number.
       ``tests/test_benches.py::test_trim_point_gives_each_sample_its_own_error`` (four tt
       samples at 35 C, distinct errors, each under 0.01 C).
   * - DR-32
     - serious
     - a failing circuit ends its bench with a non-zero exit
     - signoff counts a non-zero exit as a crash, which is never a catch, so a dead
       reference could only be a 'tool:' row.
     - A circuit that does not work raises common.CircuitFailure with a figure that fails
       its row, and the bench prints it, says why on stderr and exits 0. A die without a
       reading is read as absolute zero (accuracy, vdd_shift, sampled_load), settling
       prints its 60 us window, dvbe prints -100 % and powerdown prints a current into VDD
       as the negative figure that signoff fails. A failed simulation still exits
       non-zero.
     - ``tests/test_settling.py::test_reference_without_start_up_prints_the_window`` and
       ``::test_truncated_log_still_exits_non_zero``, the failing-figure cases of
       tests/test_benches.py, tests/test_vdd_shift.py, tests/test_sampled_load.py and
       tests/test_stretch_benches.py, and the fault startup_removed in every signoff run.
   * - DR-33
     - smaller
     - supply budget too wide
     - The reading moves 0.07 C to 0.08 C per 1 % of unit current, so an 8 % budget
       could reach 0.65 C.
     - At most 6 % from 1.20 V to either end of the supply range.
     - The test of DR-12.
   * - DR-34
     - smaller
     - devices outside the model's range
     - The start-up pull-up was 0.15/40 um against the models' 10 um, and the study's
       ranges reached 20 um.
     - The netlist writer refuses a MOS outside W 0.15 um to 10 um and L 0.13 um to
       10 um per finger, the pull-up is four 0.15/10 um devices in series
       (startup.pullup_stack), and the study's ranges end at 10 um.
     - tests/test_devices.py (each limit just within and just past, the stack, the
       40 um pull-up refused, both committed sizings written).
   * - DR-35
     - smaller
     - a fault must rebuild every view its row reads
     - A patch to a generator must rebuild the GDS, the netlists and, once it exists, the
       own extraction.
     - Every [[fault]] has build = "make gds", which writes every GDS and schematic. The
       bias generator's schematic and layout are drawn from one device table, so
       bias_width_doubled and startup_removed change both.
     - The faults in every signoff run. Both bias faults were also built in a copy and
       their faulted bias_generator layouts ran clean in drc and lvs. Their rows simulate
       signoff's extraction of the redrawn front end (runs/frontend_layout/report.md). The
       own extraction is not built yet.
   * - DR-36
     - found at the review of the chosen sizing
     - nothing judges the 0.1 C resolution
     - The flicker noise of the one branch-1 unit gives 0.167 C rms from 1 Hz to 100 Hz at
       tt on the first chosen sizing.
     - The project's own row reading_noise, at most 0.1 C rms from 1 Hz to 100 Hz at tt,
       ss and ff, with its noise bench (wimtherm/benches/noise.py) on the linearised
       reading of every rotation. The study is to run it in its corner stage.
     - The row in every signoff run. On the first chosen sizing it gave 0.165 C at tt,
       0.176 C at ss and 0.154 C at ff, 81 % of the power at 10 Hz from the branch-1 unit
       (runs/reading_noise/report.md). The study's corner stage runs the bench at tt, ss
       and ff, and the second round's point (units 0.58/3.965 um) gives 0.062 C, 0.066 C
       and 0.057 C. tests/test_noise.py compares the band integral with
       S(10 Hz) x 10 Hz x ln(100) and the density at 10 Hz with the branch-1 unit's
       drain-current noise simulated alone, turned into the reading through VT/I and k1,
       and checks k1 and k2 against a finite difference of the readout, the band edges,
       damaged noise output and a figure just past 0.1 C as printed.

2 Sampled load
==============

A 1 pF load that stays connected to VBE1 and VBE2 does not test the repeated sampling of
the ADC, because the sampling capacitor is discharged and connected again in every cycle
(DR-19). With the capacitor connected discharged for every sampling phase, every sampled
reading must therefore lie within 0.1 C of the DC reading of the same die. The conditions
are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - quantity
     - value
   * - sampling capacitor of the ADC
     - 1 pF
   * - capacitor voltage at connection
     - 0 V
   * - sampling phase
     - 5 us
   * - sampling rate
     - 100 kHz

The phase, the rate and the starting voltage stand as the working assumption until the
ADC's own specification is written. The sampled_load row of signoff/thermal_frontend.toml
holds them, and its bench is wimtherm/benches/sampled_load.py.

The shortest simulation that decides the case is kept in runs/sampled_load. It feeds Q1
with an ideal unit current and Q2 with p = 7 times that current, and it converts the
VBE1 deficit at the end of each phase into a reading error through the project's readout.
At 50 nA the sampled VBE1 reaches only 0.251 V against 0.573 V at DC, and the same
deficit repeats in every cycle. A 5 us phase stays within 0.1 C only from about 160 nA
upward at tt and 35 C. In the run of its report 155 nA gave 0.178 C and 160 nA gave
0.074 C. Near the floor a VBE1 deficit costs 3.49 C per mV.

The floor given earlier (about 145 nA) came from converting the deficit at 0.23 C per mV,
which is the rate for a common shift of both outputs (DR-20). The probe has ideal sources,
one device per branch and no load on VBE2, at the typical corner and 35 C only. Its floor
therefore carries no margin for switch charge injection, the output resistance of the
mirror, mismatch or the other corners.
