=============
Design review
=============

The design review of the thermal front end found 60 faults, DR-1 to DR-60 (Design review
of the architecture, sections 1 to 10). DR-1 to DR-36 concern the architecture and the
chosen sizing, DR-37 to DR-45 the drawn primitives, and DR-46 to DR-60 the plan of the
readout tile. This table gives for each of them the failing case, its severity, the fix or
the reason for none, and the test or run that covers it. Where nothing covers a finding
yet, it says not built yet and names the part that it waits for.

1 Findings
==========

Thirty-five findings are serious (DR-1 to DR-13, DR-19 to DR-21, DR-29 to DR-32, DR-37 to
DR-42, DR-46 to DR-49 and DR-53 to DR-57), and each of them must be covered by a test or a
run. DR-27 was found while the sign-off configuration was checked, and DR-28 and DR-36 at
the review of the chosen sizing. The fifteen findings of the readout-tile plan wait for
the tile, which signoff/pending lists as not built. The findings are listed below in the
order of their numbers.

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
   * - DR-37
     - serious
     - the matching check does not judge the arrays inside other cells
     - 14 of 172 must-reject mutants survived, all on the rppd_array inside bias_generator:
       a dummy segment deleted, a dummy head untied, its ring cut in pSD, Activ or Metal1
       alone. Deleting the middle bias copy passed as "copies=2" at twice the pitch.
     - Every rppd_array and cmim_array instance is judged by the rule of the standalone
       cell wherever it is placed, on the parent's shapes inside its box taken into its own
       frame, and its faults are named with the place of the array. The check takes the
       numbers of mirror units (p + 1) and references (k) from design/sizing.toml (option
       --sizing), and the bias generator must hold three copies and one rppd_array.
       In thermal_frontend the placed npn_array, unit_mirror and bias_generator with its
       rppd_array are each judged by their own rule in the same way, and the front end must
       hold one of each for the m, p and k of the sizing.
     - tests/test_matching_bias.py: ``test_resistor_dummy_removed_is_named``,
       ``test_resistor_dummy_head_untied_is_named``,
       ``test_resistor_ring_cut_in_one_layer_is_named`` (pSD, Activ and Metal1, each in the
       array and in the generator), ``test_resistor_flattened_into_the_generator_fails``,
       ``test_middle_copy_removed_fails`` and ``test_reference_count_off_the_sizing_fails``.
       ``tests/test_matching_mirror.py::test_unit_count_off_the_sizing_fails`` and
       ``tests/test_matching_arrays.py::test_placed_cmim_dummy_removed_is_named``. A Metal1
       cut under the generator's rail tie is bridged by the rail and passes
       (``test_resistor_ring_cut_under_the_rail_tie``).
       tests/test_matching_frontend.py removes a dummy, cuts a ring or a route in each block
       of a drawn front end, and ``make check-matching`` judges thermal_frontend in every
       CI run.
   * - DR-38
     - serious
     - the VP line covers units 1 to 3 only
     - The Metal2 VP line of the drawn mirror ran over units 1 to 3 but not over unit 0 or
       the dummies, and DEM cancels the difference only to first order.
     - The VP line runs over both dummies to the outer edges of their gate pads, so every
       unit and dummy has the same overlap with its Activ, gate and cell box and the same
       run across it.
     - ``tests/test_unit_mirror.py::test_vp_line_crosses_every_unit_and_dummy_alike`` at
       p = 3, 7 and 15.
   * - DR-39
     - serious
     - driver pins do not meet the mirror's
     - The drivers gave SEL at the top and SELB at the bottom at 1.02 um pitch, SEL left of
       SELB, where the mirror takes SELB left of SEL at 1.56 um pitch, so the front end
       needed a channel with crossings.
     - select_drivers is drawn at the mirror's pitch and SELB-to-SEL spacing with SELBk and
       SELk on its bottom edge in the mirror's order, and the front end joins each pair of
       pins by one straight Metal2 line. A pitch or spacing below the inverter's own least
       is refused.
     - tests/test_frontend_layout.py: ``test_driver_pins_line_up_with_the_mirror_pins``
       and ``test_selection_routes_are_single_metal2_shapes_that_do_not_cross`` at four
       sizings in both arrangements, and the pin cases of tests/test_select_drivers.py.
   * - DR-40
     - serious
     - the planned floorplan is not the smallest
     - Two placements of the drawn cells gave 2682 um2 and 2313 um2 against the study's
       estimate of 2366 um2.
     - thermal_frontend draws two arrangements and keeps the smaller, and the study
       measures the same drawn layout.
     - ``tests/test_frontend_layout.py::test_the_smaller_arrangement_is_kept`` and
       ``::test_least_area_in_both_orders``, ``::test_study_area_against_signoffs_area``,
       and the area row in every signoff run. The chosen sizing measures 2086.6 um2 in the
       beside arrangement (runs/frontend_layout/report.md).
   * - DR-41
     - serious
     - the primitives take Metal3
     - npn_array joins C and B and combs E on Metal3, and bias_generator runs PMOS lanes on
       Metal3, where the architecture put the front end's supply straps.
     - The front end routes on Metal3 only where no primitive does, and Metal4 and above
       stay free for the tile.
     - ``tests/test_frontend_layout.py::test_top_level_leaves_metal4_and_above_free``, and
       drc and lvs of thermal_frontend in every signoff run.
   * - DR-42
     - serious
     - reading error at the split corners
     - ff MOS with bcs R and C and wcs HBT, 1.32 V, 50 C: 3 sigma of 30 samples -0.553 C
       on the schematic. ff MOS with wcs R, C and HBT: nominal -0.236 C, 3 sigma -0.395 C.
     - Not mended yet. The levers are a reference whose current and its temperature
       coefficient follow neither the MOS corner nor the supply, and more HBT instances.
     - The temp_error row in every signoff run, unmet at ff_hbt_wcs and listed in
       signoff/pending. runs/crossings/report.md, section 5, gives the crossing of ff MOS
       with wcs R, C and HBT: 3 sigma of 30 samples -0.395 C on the schematic and -0.348 C
       after extraction at 50 C, and none of 100 samples past -0.5 C on either view.
   * - DR-43
     - smaller
     - LVS passes a common size error under 1 %
     - LVS compares sizes within 1 %, so the same small error on every device passes LVS
       and the matching check.
     - The generators draw from the sizing table only, and a size test compares the drawn
       W and L of every device with the table exactly.
     - tests/test_sizes.py, for every primitive and the whole front end. With the unit's
       L drawn at 3.985 um in place of 3.965 um, lvs and the matching check pass and six
       cases of the size test fail.
   * - DR-44
     - smaller
     - no fill-blocking marker, no antenna rule
     - No primitive carries a fill-blocking marker, and signoff runs no antenna rule. The
       SEL gates total about 0.21 um2.
     - Both belong to the tile. A SEL route over about 200 um on one layer needs a diode.
     - Not built yet. Waits for the readout tile (architecture, section 9.5).
   * - DR-45
     - smaller
     - three messages name the wrong device
     - A moved reference was called "right dummy of the reference row", a moved switch pair
       renamed unit 3 as a dummy, and a moved diode stopped the check with an error.
     - A moved reference is named as that reference, a moved switch pair renames no unit
       or dummy, and a moved or missing diode is a fault. A GDS with other than one top
       cell is an error, as the README states.
     - tests/test_matching_bias.py: ``test_reference_moved_off_its_nets_is_named``,
       ``test_diode_moved_off_its_nets_is_named`` and
       ``test_diode_gone_from_the_row_is_a_fault``.
       ``tests/test_matching_mirror.py::test_switch_pair_moved_along_the_row_leaves_the_units_named``
       and ``tests/test_matching.py::test_gds_without_exactly_one_top_cell_fails``.
   * - DR-46
     - serious, readout-tile plan
     - glucose full scale clipped at bcs
     - A 10 um x 10 um cap_cmim is 151.6 fF at typ and 136.6 fF at bcs, so the full scale
       at ff is 36.1 nA and 36 nA to 40 nA clip.
     - 40 nA at y = 0.85 or less at bcs, about 52 nA nominal full scale (architecture 9.2).
     - Not built yet. Waits for the readout tile.
   * - DR-47
     - serious, readout-tile plan
     - transistor-level conversions do not fit CI
     - 204 conversions of 256 cycles at 0.32 to 0.78 CPU-s per cycle need about 11 CPU-h.
     - Few-cycle transistor runs per packet, a behavioural loop for the conversions, full
       transistor conversions at tt and ss outside CI as the second simulation (9.5).
     - Not built yet. Waits for the readout tile.
   * - DR-48
     - serious, readout-tile plan
     - inverter amplifiers follow the MOS corner
     - Four unbiased inverter amplifiers draw 2.90 uA at ff against 2.5 uA.
     - The inverters are biased from a current that does not follow the MOS corner, and
       their headroom is checked at ss and 1.08 V (9.2).
     - Not built yet. Waits for the readout tile.
   * - DR-49
     - serious, readout-tile plan
     - potentiostat rows judged at corners only
     - A single-stage follower over 30 mismatch samples has an offset sigma of 2.55 mV
       with a 2/2 um pair, against +/-2 mV on the cell potential.
     - vcell_error and glucose_error run 30 mismatch samples at tt, ss and ff on a DC
       bench, and A1 is autozeroed or sized for it (9.3, 9.4).
     - Not built yet. Waits for the readout tile.
   * - DR-50
     - smaller, readout-tile plan
     - N = 256 leaves too much residue
     - 0.028 C of residue against the 0.02 C temp_resolution limit.
     - Readings use N = 1024, and no bench runs fewer than 384 cycles (9.2).
     - Not built yet. Waits for the readout tile.
   * - DR-51
     - smaller, readout-tile plan
     - integrator gain judged by a gain figure
     - A leak below the residue of N cycles needs over 100 dB of gain, while 80 dB
       leaves under 0.01 C after the trim.
     - Finite gain is judged by its effect on the reading (9.2).
     - Not built yet. Waits for the readout tile.
   * - DR-52
     - smaller, readout-tile plan
     - drift of the glucose reference
     - VBE1 + 16 dVBE drifts +0.15 mV/K at tt, not -0.2 mV/K.
     - The readout corrects the drift measured in the bench (9.2).
     - Not built yet. Waits for the readout tile.
   * - DR-53
     - serious, readout-tile plan
     - no share of the limit left for the modulator at the split corners
     - The front end alone reads -0.553 C at ff_hbt_wcs and +0.508 C at ss_hbt_bcs, 50 C
       (3 sigma of 30 samples).
     - The tile's temperature rows hold at both split corners, adc_error is judged there
       too, and the tile is built after the mend of DR-42 (9.4).
     - Not built yet. Waits for the readout tile and the mend of DR-42.
   * - DR-54
     - serious, readout-tile plan
     - glucose reference differs between rotations
     - VBE1 + 16 dVBE spreads 1.33 % across the four rotations of a die on average, so
       40 nA calibrated in one rotation reads +/-1.07 nA at 3 sigma in another.
     - SEL stays at the rotation of the calibration in glucose mode (9.2, 9.4).
     - Not built yet. Waits for the readout tile.
   * - DR-55
     - serious, readout-tile plan
     - few-cycle runs for every sample still exceed CI
     - 1050 runs of about 48 cycles for temp_error_tile take 2.8 h to 3.4 h on 2 cores.
     - Per-sample figures from operating points, packet dynamics from transients of each
       corner's nominal die only, and a measured CPU cost per row (9.5).
     - Not built yet. Waits for the readout tile.
   * - DR-56
     - serious, readout-tile plan
     - one drift figure for the reference leaves the glucose row unmet
     - With the nominal die's drift removed, 3 sigma is +/-0.24 nA at every corner.
     - The readout removes each die's drift from its own temperature-mode ratio (9.2).
     - Not built yet. Waits for the readout tile.
   * - DR-57
     - serious, readout-tile plan
     - the alpha that reads each path is not named
     - A 1-sigma mismatch of the C to 16 C ratio reads about 0.64 C at 3 sigma when the
       modulator's reading borrows the DC trim.
     - Each reading is trimmed at 35 C on its own path (9.2, 9.4).
     - Not built yet. Waits for the readout tile.
   * - DR-58
     - smaller, readout-tile plan
     - glucose_inl names no LSB
     - Rounding to 10 bits alone uses 0.5 of the 0.6 LSB.
     - INL of the decimated reading, not rounded, in units of 40 nA / 1024, with the
       current copy's DC transfer in the behavioural loop (9.4).
     - Not built yet. Waits for the readout tile.
   * - DR-59
     - smaller, readout-tile plan
     - temp_resolution can't fail
     - The row depended only on N.
     - The row is the rms of one reading from quantisation, the front end's reading noise
       and the decimated kT/C, at most 0.1 C (9.4).
     - Not built yet. Waits for the readout tile.
   * - DR-60
     - smaller, readout-tile plan
     - no row judges the A1 loop
     - A DC bench of vcell_error leaves the double layer open.
     - a1_phase_margin, at least 45 degrees with the electrode at its extremes (9.3, 9.4).
     - Not built yet. Waits for the readout tile.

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
with an ideal unit current and Q2 with p = 3 times that current, and it converts the
VBE1 deficit at the end of each phase into a reading error through the project's readout.
At 50 nA the sampled VBE1 reaches only 0.251 V against 0.573 V at DC, and the same
deficit repeats in every cycle. A 5 us phase stays within 0.1 C only from about 161 nA
upward at tt and 35 C. In the run of its report 160 nA gave 0.127 C and 165 nA gave
0.052 C. Near the floor a VBE1 deficit costs 6.00 C per mV (3.49 C per mV at the earlier
p = 7, where dVBE was larger).

The floor given earlier (about 145 nA) came from converting the deficit at 0.23 C per mV,
which is the rate for a common shift of both outputs (DR-20). The probe has ideal sources,
one device per branch and no load on VBE2, at the typical corner and 35 C only. Its floor
therefore carries no margin for switch charge injection, the output resistance of the
mirror, mismatch or the other corners.

3 Tests added at the review of the drawn primitives
===================================================

A reading of the tests of the drawn primitives found product changes that the whole suite
passed. Each case below was written and shown to fail on its product change in a copy of
the project, and each passes on the product as it stands.

.. list-table::
   :header-rows: 1
   :widths: 32 28 40

   * - case
     - product change that it catches
     - test
   * - reading side of the Monte Carlo stage with samples that spread
     - plain 3 sigma in place of the guarded sigma, first temperature in place of the worst
     - ``tests/test_study.py::test_monte_carlo_figures_at_the_guarded_sigma_and_the_worst_temperature``
       and ``::test_monte_carlo_spread_past_the_limit_only_at_the_guarded_sigma``
   * - greatest supply current over rotations, in both orders
     - last rotation taken
     - ``tests/test_benches.py::test_supply_figure_is_the_greatest_rotation_in_both_orders``,
       ``tests/test_study.py::test_corner_current_is_the_greatest_rotation_in_both_orders``
       and ``::test_sample_current_is_the_greatest_rotation_in_both_orders``
   * - worst reading error over temperatures in the corner stage, in both orders
     - first temperature taken
     - ``tests/test_study.py::test_corner_figures_take_the_worst_in_both_orders`` and
       ``::test_corner_stage_prunes_on_either_temperature``
   * - switch pairs off VBE1 or VBE2, without the shared middle diffusion, off their unit's
       drain
     - each of the three checks switched off
     - tests/test_matching_roles.py: ``test_pair_off_its_bus_is_named``,
       ``test_buses_swapped_name_every_pair``, ``test_pair_without_a_shared_middle_is_named``
       and ``test_pair_off_its_unit_drain_is_named``
   * - bias copy-row dummy at two pitches and just past
     - DUMMY_REACH set to 3
     - tests/test_matching_roles.py: ``test_copy_dummy_at_two_pitches_passes`` and
       ``test_copy_dummy_just_past_two_pitches_fails``
   * - two candidates for the diode, the reference set and the nearest dummy
     - farthest or fewest picked, and the first or the last in the list
     - tests/test_matching_roles.py: ``test_diode_is_the_candidate_nearest_the_references``,
       ``test_diode_is_taken_before_a_reference_on_vss``,
       ``test_larger_set_on_the_resistor_net_is_taken``,
       ``test_tied_dummy_is_taken_before_a_stray_farther_out`` and
       ``test_stray_is_taken_before_a_tied_dummy_farther_out``
   * - noise spectrum of each rotation on a die whose rotations differ, k1 and k2 against
       hand values at one die
     - every rotation read from rotation 0's plot, k1 and k2 exchanged
     - ``tests/test_noise.py::test_each_rotation_is_read_from_its_own_noise_plot`` and
       ``::test_slopes_against_hand_values_at_one_die``
   * - rppd resistance against the squares of the sizing table and the kit's sheet figures
     - one segment fewer, a segment 1 % long
     - ``tests/test_arrays.py::test_rppd_array_resistance_against_squares`` and
       ``::test_kit_rppd_figures``
   * - sampled-load error against the shortfall formula with the sizing's fitted alpha
     - the bench's alpha doubled, dT/dVBE1 taken with VBE2
     - ``tests/test_sampled_load.py::test_error_against_the_shortfall_formula`` and
       ``::test_shortfall_of_one_rotation_is_not_diluted``
