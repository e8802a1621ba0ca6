Design review
=============

This table keeps the faults found in the plan of the front end before any
design work (cases R1 to R8 and m1 to m3) with what covers each of them. A
second set of cases, read from the plan and the specification, was taken with
the first layout of the flash comparator (cases C1 to C3), and the first
schematic and extracted runs of the comparator added cases of their own (S1 to
S5). The checks of the gm/ID tables added G1 to G3 (and the second cut's models
G4), and the offset, trim and kickback benches added S6, S7, B1 and B2. Cases
T1, K1, D1 and D5 of the second reading of the plan came with those benches,
and N1, D2, D4 and D6 came with the noise bench (N2 with its study runs on the
second cut), which added B3, B4 and B5. Cases W1 to W3, w1 and w2 of the third
reading came with the tables at swept finger widths, and W4 and W5 with the
paired checks of the noise bench. Case G5, a check of the tables against
direct runs, and the tables' part of case X5 of the fourth reading came with
the capacitances of devices with several fingers. Cases X1, X2 and x1 came
with the history bench and the second cut's decision phases and kickback
edges, N3 with the noise bench's settled start, T4 with the offset bench's
settled reading, T5 with the redrawn trim DAC, and T6 with the hot bench.
Each row says whether a test or run covers the case now, or which later part
brings its test.

Severity is *serious* for a case that fails a row of the specification or
stops a flow, and *minor* otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The gm/ID grid stopped at VSB = 0.6 V, but the latch NMOS conducts
       with its source near 0.72 to 0.85 V and the sampling switch's source
       reaches 0.78 V. A switch at VDS near zero has no gm/ID.
     - serious
     - VSB up to 1.2 V, lengths up to 3 um, a 0.3 um sweep width, gm/ID
       lookups only at VDS of 50 mV or more, and a VGS-keyed on-conductance
       lookup for switches.
     - The tables reach VSB = 1.2 V and L = 3 um. In ``tests/test_lut.py``,
       test_latch_nmos_at_vsb_of_0_75 and
       test_switch_at_vgs_of_1_2_and_vsb_of_0_78 compare the lookups with
       direct ngspice operating points, within 2 %. The grid edges and the
       50 mV rule are tested in ``tests/test_lut_input.py``.
   * - R2
     - The sampling switch's stress row measured any two terminals, and the
       bootstrapped gate sits about 1.83 V above the bulk, so it failed
       whatever the sizing.
     - serious
     - The row measures abs(VGS), abs(VGD) and abs(VDS) over the supply. The
       largest junction reverse bias goes into the datasheet.
     - Comes with the sampling switch: the stress measurement on a deck with
       known voltages, one device driven past 1.1 times the supply.
   * - R3
     - The noise model counted two of the four input devices and assumed a
       hard tail, where the input devices integrate at gm/ID near 5 and
       0.6 mV costs over 300 fJ.
     - serious
     - Four-device model 16 k T gamma / ((gm/ID) Q_int), noise and energy
       sized together, input devices at gm/ID of 15 or more through a
       starved tail, and dahgm size fails when both cannot be met.
     - The second cut's noise model (``dahgm/second_cut.py``) counts all four
       input devices, and test_noise_against_the_four_device_formula in
       ``tests/test_second_cut.py`` checks it against the formula worked by
       hand. ``dahgm size`` sizes noise and energy together and fails when no
       candidate meets both, which it does for the drawn topology (datasheet,
       section Second-cut sizing run); test_infeasible_targets_fail_with_the_best_point
       and test_infeasible_targets_write_nothing_without_best in
       ``tests/test_size.py`` cover the failure. ``make`` draws the best point
       that ``dahgm size --best`` writes, marked as not meeting its targets,
       and ``dahgm report`` fails unless ``signoff/pending`` then lists
       ``unbuilt:dahgm:size`` (test_sizing_verdict_against_the_pending_row in
       ``tests/test_report.py``). Against the noise figures of the sign-off
       of 41eab34 (80 MHz decisions) the noise model is still 30 to 65 %
       optimistic at tt and at ss, tap 31, and the points past 30 % (tt,
       tap 31 and ss, tap 31) stand in ``signoff/pending``. Against the
       sign-off of cbe25ac the energy model holds within 6 %.
   * - R4
     - Trim devices sharing the input gates lost one direction at tap 31,
       and a 20 mV range left the residual row failing for most seed sets.
     - serious
     - Trim gates driven by the code, a range of at least 3.2 times the raw
       offset sigma, six magnitude bits and a nearest-code search. Case C2
       extends the range rule to both taps, and case S2 shows that the
       drawn trim cannot give a fine enough step.
     - The trim bench measures both directions at taps 0 and 31 at every
       corner, and the offset bench the 40 samples at both taps, in CI
       (``benches/flash_comparator/trim.sp`` and ``offset.sp``, tested in
       ``tests/test_trim_bench.py`` and ``tests/test_offset_bench.py``). The
       first cut meets the trim rows but fails the offset row (case T1).
   * - R5
     - The report looked for per-corner figures in report.json, which keeps
       only the worst value of each row.
     - serious
     - Read spec/values.csv by row and point, predict mismatch rows at tt as
       the pair of mean - 3 sigma and mean + 3 sigma, and fail on a
       prediction with no signed-off point.
     - ``dahgm report`` reads spec/values.csv by row and point. In
       ``tests/test_report.py``, committed values.csv cases check a point
       missing, predictions 29.9 % and 30.1 % off above and below the figure,
       the offset pair matched by sign, an unlisted miss and a listed point
       that no longer misses.
   * - R6
     - The decision-time model left out the clock buffer, the charge sharing
       at the isolation devices and the output buffer, and missed by about
       100 %.
     - serious
     - The model follows the drawn phases, and the energy model adds the
       crowbar charge of slow edges.
     - The second cut's decision-time model follows the drawn phases (clock
       buffer, tail driver, integration, latch-source fall, regeneration and
       output buffer), and test_integration_time_within_the_decision_time in
       ``tests/test_second_cut.py`` checks its integration phase by hand. CI's
       ``make report`` compares it with the decision bench: against the
       sign-off of cbe25ac it is 14 to 26 % short at tt and ff and 30 and
       36 % short at ss, where the two points stand in ``signoff/pending``.
       The crowbar charge of slow edges is not in the energy model, which
       holds within 6 % without it.
   * - R7
     - About 11,000 decisions at 0.5 s each would take the CI run past its
       60 minutes.
     - serious
     - At most 15 decisions per mismatch run and the cost per decision
       measured on the first extracted netlist. Case C3 removes the
       fall-back to fewer decisions.
     - The offset bench makes exactly 15 decisions per run, one warm-up,
       seven for the code and seven for the thresholds, and prints the count
       (test_search_stays_within_15_decisions). CI prints the time of the
       sign-off's spec and faults checks. The cost per decision is in the
       datasheet.
   * - R8
     - Halving the vin or vrn device is trimmed out at tap 0 and does not act
       at tap 31, so the fault would go uncaught.
     - serious
     - The halved_input_device fault halves the vip device.
     - The fault runs in CI. It cannot be caught while the first cut fails
       the offset row without it, so it stands in signoff/pending.
   * - m1
     - The noise fit's error was 5.1 % at 1,000 decisions.
     - minor
     - At least 1,500 decisions at about 1.5 sigma, and a design predicted
       at 540 uV or less.
     - ``tests/test_probit.py``: at 1,500 decisions of known sigma the fit
       lies within twice its stated error, and over 200 fixed seeds 58 % to
       78 % of the fits lie within one stated error, which is 3 % to 5 % of
       sigma. The 540 uV target comes with the sizing tool.
   * - m2
     - A fall-back from Hdl21 to Jinja2 could happen silently.
     - minor
     - The netlist path is the Makefile setting NETLIST_PATH, printed by
       every netlist build, and CI fails when that path fails.
     - The netlist step of the CI log prints the path.
   * - m3
     - The trim LSB was narrower than the kit allows at the input's length.
     - minor
     - Long LSB devices and table lengths up to 3 um. Case S2 shows that
       a long device on the summing node acts mostly as a capacitor.
     - The tables reach L = 3 um, and ``tests/test_lut_input.py`` looks up
       at its edge. The trim itself comes with the trim bench.
   * - C1
     - A .noise analysis uses the DC point, where the comparator is not
       integrating. At ss, 125 C and tap 31 the vip device of the first cut
       carries 0.04 nA with the clock low and 0.29 nA with it high, against
       8.6 uA averaged from 0.3 ns to 1.1 ns after the clock edge, so sources sized
       at the DC point would be far too small.
     - serious
     - The noise bench takes every device's terminal voltages from an 80 MHz
       transient at mid-integration (halfway between the summing nodes' peak
       and the latch nodes parting by a tenth of VDD), and reads each
       device's noise density from an operating point at those voltages, at
       every corner and tap.
     - ``benches/flash_comparator/noise.py`` in CI at every corner and tap; it
       prints the instant and the largest densities with each device's gm.
       test_density_of_one_source_against_4_k_t_gamma_gm in
       ``tests/test_noise_bench.py`` compares one density with 4 k T gamma gm,
       gamma from the gm/ID tables. The operating points above came from
       single ngspice runs of the schematic.
   * - C2
     - A range of 3.2 sigma at tap 31 can leave tap 0 short, where the plan
       expects half the step but 7.6 mV of raw sigma.
     - serious
     - The range is required at each tap: at least 3.2 times the raw offset
       sigma at tap 0 and at tap 31 (about 24 mV and 35 mV with 4 um by
       0.26 um input devices).
     - Comes with the trim bench, which measures both taps at every corner.
       For the drawn trim, the step at tap 0 is not half the step at tap 31
       (case S2), so the range at tap 0 must be measured, not scaled.
   * - C3
     - The plan allowed fewer noise decisions when simulation is slow, which
       doubles the noise fit's error and can pass a failing comparator.
     - serious
     - The noise bench never takes fewer than 1,500 decisions per run. Time
       is recovered by a faster noise clock with a full reset, or by a
       netlist reduction shown to be equivalent.
     - The noise bench fits 1,500 decisions after a pilot of 100 and prints
       the counts (fitted_decisions, noisy_decisions). Given fewer, or any
       study option, it prints its figure as vn_study_uv, which signoff does
       not read. Its cost per decision and its clock are in the datasheet.
       Since 41eab34 it decides at 80 MHz, because paired runs read the
       faster noise clock 5.6 to 13.6 % high at tt and ff (case W5).
   * - T1
     - Trim devices driven by the code and hung on the summing nodes act
       mostly through their channel charge. In the first cut, code 1 moved the
       threshold by 25 to 28 mV, and the transfer was not monotonic.
     - serious
     - None in the first cut. The trim must add whole numbers of identical
       units to one side, each worth about 1 mV, with a range of at least the
       systematic offset plus 3.2 raw sigma at each tap. This is the same case
       as S2 below.
     - The trim bench and the offset bench in CI, and the code-by-code
       transfer of ``benches/flash_comparator/trim_transfer.py`` in the
       datasheet, run on the CI sign-off of commit 07156a8: code 1 moves the
       threshold by -23.0 mV at tap 0 and -24.5 mV at tap 31, and the
       transfer moves back at 17 (tap 0) and 31 (tap 31) of 63 steps in each
       direction. The first cut fails the offset row. The second cut's DAC of
       63 identical units meets the trim rows, and its offset row fails
       (case T4). Its transfer, read while the bias settles, is in the
       datasheet (case T2).
   * - T2
     - The second cut's trim DAC has one output node, about 38 fF with its
       wiring, that the sign bit steers to one side. That side's summing node
       takes its charge once it falls below the cascode's source late in the
       evaluation, so the threshold moves when the sign changes and the
       transfer steps back between codes 0 and 1.
     - serious
     - The DAC node now joins a cascode's source, and a pass device and a
       clamp keep the cascode drain off the summing node (case T5), so each
       summing node carries one pass device whatever the code.
     - Found on the extraction of commit d09c737 by the trim deck at codes -4
       to 4 (codes 0 and 1 at 1.08 and 3.77 mV at tt, tap 0), and shown by
       the transfer in the datasheet. The offset row still passes in that
       sign-off run.
   * - T3
     - The trim DAC's units are switched at their sources, so a code change
       pulls the shared unit gate node through the units' gate capacitance,
       and the weak bias (about 0.3 uA) takes about 200 ns to restore it.
       Every bench that changes the code inside one transient (trim, offset
       and the transfer) measures the DAC while it settles.
     - serious
     - The units are now switched at their drains (case T5), so their gates
       and sources stay still when the code changes.
     - Found on the extraction of commit d09c737: a code step from 0 to 49
       took vb from 0.243 V to 0.123 V, back to 0.275 V after about 200 ns.
       The transfer in the datasheet steps back at every run start and at
       codes 16, 32 and 48. ``benches/flash_comparator/code_wait.py``
       (``tests/test_code_wait.py``) measures the wait on the present DAC.
   * - T4
     - The offset bench judged each code one period after changing it, while
       the bias settled (case T3).
     - serious
     - Wait eight periods; refuse readings that a second one moves by 0.1 mV.
     - ``tests/test_offset_bench.py``, ``tests/test_offset_corners.py``.
       The row fails, pending.
   * - T5
     - The settled trim step, 1.5 to 3.3 mV and uneven, missed +-1.5 mV at
       tt, ss and ff, where only tt was measured.
     - serious
     - Drain-switched units behind pass devices, a replica bias, and the DAC
       node routed clear of outp.
     - ``make offset-corners``, ``make history``.
   * - T6
     - The clamp held each cascode drain above vp plus a PMOS threshold,
       feeding the low summing node after decisions; ff, 1.32 V, 125 C lost
       decisions.
     - serious
     - Clamp gate at vc; a longer pass diode.
     - ``make hot``, ``tests/test_hot.py``.
   * - K1
     - The first cut kicks its inputs through 1 kOhm by far more than 5 mV,
       with the same sign on all four pins about 0.25 ns after the rising
       clock edge, when the summing nodes jump while the input devices are in
       triode.
     - serious
     - None in the first cut. The input stage must keep the summing nodes
       from moving fast while the input devices are in triode.
     - The kickback bench in CI prints 21.8 mV at tt, 10.2 mV at ss and
       38.4 mV at ff at tap 0, and 43.4 mV at ff, tap 31. The row stands in
       signoff/pending. The second cut precharges the summing nodes and stops
       the tail after each decision. Extracted, its first sizing kicked
       10.0 mV and the drawn design 17.7 mV at ff, tap 31 (sign-off runs of
       commits 8eb6c67 and d09c737), still above 5 mV. The kick now comes
       when the tail turns on and when the summing nodes fall below the common
       source node before the latch regenerates, and it grows with the tail.
   * - D1
     - A trim range sized from the random spread alone ignores the systematic
       offset, so clipped samples fail the residual row.
     - serious
     - The range in each direction must cover the systematic offset as well
       as 3.2 raw sigma, and the trim bench prints the zero-code threshold.
     - The trim bench prints the systematic offset at every corner and tap in
       CI (-4.5 to -20.0 mV for the first cut). The second cut's range is 34
       to 117 mV in each direction against a zero-code offset of 1.1 to
       3.0 mV, and no sample of the offset run of commit d09c737 was
       clipped, because the residual row is met.
   * - D5
     - A trim bench that measures only the end codes cannot decide whether the
       transfer is monotonic.
     - minor
     - The whole transfer is measured code by code at tt at both taps for the
       datasheet. The signed-off rows stay at the end codes.
     - ``benches/flash_comparator/trim_transfer.py``, with its tests in
       ``tests/test_trim_bench.py`` (planted steps back at codes 31 to 32 and
       -31 to -32). It runs outside CI. Its run on the second cut is in the
       datasheet, section Trim transfer: not monotonic, because of cases T2
       and T3.
   * - N1
     - A trnoise source does not repeat under a fixed seed in ngspice 45, so
       a noise figure made with it cannot be rerun.
     - serious
     - The noise sources are drawn from a seeded generator in the bench and
       written into the netlist; trnoise appears only in the one-off check
       of their density.
     - test_rerun_of_one_noise_point_repeats_digit_for_digit and
       test_source_lines_repeat_under_a_seed_and_differ_across_seeds in
       ``tests/test_noise_bench.py``. The trnoise check is in the datasheet.
   * - N2
     - On the second cut at tap 31 the isolation devices and the latch NMOS
       give about as much input-referred noise as the input devices at tt
       (966 against 1002 uV) and more at ss (1704 against 1427 uV), so the
       noise row cannot be met by more charge on the summing nodes alone.
       The tail stack's and clock buffer's 0.85 mV each at ss came from the
       bench's start (case N3), and these part runs predate the settled
       start.
     - serious
     - None yet. The next cut must raise the gain ahead of the latch at
       tap 31 (the input devices integrate through a larger swing or at a
       higher gm/ID before the isolation devices open), and the noise model
       must count the latch's share.
     - The study runs of the datasheet, section Second-cut noise by part
       (``noise.py --only``, tested by test_each_device_falls_in_one_group and
       test_one_group_keeps_its_devices_that_get_a_source in
       ``tests/test_noise_bench.py``). They run outside CI.
   * - N3
     - The common-mode parts' 0.84 to 0.88 mV at ss, tap 31 (case N2) came
       from the noise bench's method. Each chunk of 25 decisions started
       from the DC point with one warm-up period, while the trim DAC's bias
       settles over about 40 clock periods (its nodes moved by up to 0.18 V,
       and the threshold by about 4 mV over the first periods, at ss, tap
       31 of the extracted second cut). In every chunk the second to fourth
       decisions at +1 mV went the other way. With every source's current
       scaled to zero the bench read 786 uV (fit error 31 uV) at ss, tap 31,
       and that floor adds in quadrature to every figure.
     - serious
     - The bench first runs the comparator without noise, 40 periods at a
       time, each run from where the last ended, until no internal net moves
       by more than 0.2 mV between two periods at the same input, and every
       deck (the threshold search, the operating point and each chunk)
       starts from that state through ``.ic``. ``--from-dc`` keeps the old
       start for studies.
     - The scaled-source runs of the datasheet, section Second-cut noise by
       part (with every current scaled to zero the settled bench's 600
       pilot decisions split cleanly at the threshold), and
       test_scaled_sources_follow_the_same_draws in
       ``tests/test_noise_bench.py``. The signed-off noise figures come from
       the settled start since this change.
   * - D2
     - Noise sources that set a breakpoint every sample interval make every
       decision two to four times dearer, and a noise run at 80 MHz would
       pass signoff's 30 minutes.
     - serious
     - Sources with their points only in the evaluation windows, held at
       zero between them. A piecewise-linear current source still sets a
       breakpoint at every point: on the first cut at ss, tap 31, with 38
       sources and a 50 ps step limit, a decision cost 1.12 s of one core with
       such sources against 0.46 s with behavioural sources, which set none,
       at 80 MHz (1.07 s and 0.26 s on a 7 ns clock; runs of 40 decisions
       outside the repository). Each source now drives its
       seeded charge through a capacitor and copies the capacitor's current
       across the channel, so the charge delivered is exact at every time
       step, and the noisy runs step by up to 200 ps (case B5). With a
       129 MHz noise clock that keeps the 80 MHz evaluation phase and tied
       dummies left out, a noisy decision costs 0.24 to 0.28 s of one core.
     - The datasheet records the cost per decision and the wall time of every
       noise run in the two-core CI run, and the checks of the step limit at
       ff (case B5).
       test_variance_of_a_windowed_source_over_its_window checks the charge
       a window delivers against density x time / 2.
   * - D3
     - A trim of identical units hung on the summing nodes adds 12 to 30 fF to
       each of them, which brings back the slow decision of case S5.
     - serious
     - The second cut's trim is a current DAC away from the summing nodes. Its
       units are switched at their sources by the static code, its output is
       dumped to VDD in reset and steered through one cascode per side in
       evaluation, so each summing node sees one cascode drain at every code.
       The design file states a limit of 25 fF on each summing node.
     - ``dahgm nodecap``, run by ``make report`` in CI after ``signoff
       extract``, fails when a summing node carries more than the design
       file's limit (tests in ``tests/test_nodecap.py``, with the device part
       checked against an AC run). On the extraction of commit d09c737, s1
       carries 24.50 fF (15.10 fF of wiring and 9.40 fF of devices) and s2
       24.05 fF.
   * - D4
     - Sources kept at their integration density through reset would add
       charge wander that the circuit does not have.
     - serious
     - The sources deliver charge only from each clock edge to 0.2 ns past
       the slowest regeneration, rounded up to the 50 ps sample grid.
     - test_variance_of_a_windowed_source_over_its_window checks that no
       charge moves between windows. The noise bench prints the window.
   * - D6
     - The budget line of the flash comparator was tight at the plan's own
       costs, and a later machine may have only 2 cores.
     - minor
     - The budget is in core-minutes on 2 cores, and CI prints the sign-off's
       core-minutes beside its wall time.
     - The CI run of dad7bd2 held to two cores (``taskset -c 0,1``) took
       3746 s, 2.4 minutes past the 60 minutes allowed, with 93.7
       core-minutes in sign-off, of which the noise runs took 43.6. The run
       of dbea108, with the same benches, took 3413 s (81.1 core-minutes in
       sign-off), within the limit but with little to spare, since sign-off
       times spread by up to 30 % between runs. The datasheet gives both
       breakdowns. The clean-clone run of 0d85706 (the second cut) held to
       two cores was stopped after 65 minutes, still in sign-off
       (environments 123 s, tables 364 s, tests 264 s), so
       ``signoff/pending`` holds a ``ci:two_core_run`` row. Since cbe25ac the
       noise bench runs three chunks side by side, and on six cores its
       slowest run took 815 s (0.39 to 0.51 s of one core per decision).
       The clean-clone run of cbe25ac held to two cores took 4643 s, 17
       minutes past the limit, with 129.4 core-minutes in sign-off. Since
       41eab34 the noise bench decides at 80 MHz (case W5), and the run of
       503338f held to two cores took 5607 s, 33 minutes past the limit,
       with 157.6 core-minutes in sign-off (datasheet, section Second-cut
       noise figures), so the row stays.
   * - S1
     - With the input-pair drains left near 0 V by the previous evaluation,
       the isolation devices share the latch's charge with them. In the
       first schematic runs the latch nodes fell from 1.2 V to 0.78 V within
       50 ps and the latch decided on capacitance mismatch, wrongly at 1 mV.
     - serious
     - A MOS capacitor on each latch source node (source_cap) holds enough
       charge that the summing nodes settle near 0.45 V and the input
       devices integrate in saturation.
     - The decision bench, which needs a correct decision at 1 mV of either
       sign, at every corner and tap.
   * - S2
     - The summing nodes start each evaluation near 0 V, so the threshold
       moves by 6.9 mV (tap 0) and 10.3 mV (tap 31) per fF on a summing node.
       A code-driven trim device with its gate at VDD carries microamps and
       adds its channel capacitance. In the drawn trim, code 1 moves the
       threshold by 25 mV at tap 0 and 28 mV at tap 31, against the 0.4 to
       0.8 mV step that the residual row needs, and the transfer is not
       monotonic at tap 31 (codes 1 and 2 give -27.8 mV and -21.6 mV).
       Devices on a summing node act mostly through their channel charge:
       an added 0.15 um by 1.5 um device with its gate on vip moves the
       threshold by 9.4 mV at tap 0, a 0.15 um by 0.26 um one by 5.0 mV,
       and the long one with its gate at vss by 1.1 mV.
     - serious
     - None yet. The drawn trim follows the plan and gives a range far above
       the limit but no usable step. The trim must be redrawn with the trim
       and offset benches.
     - Schematic bisections of the threshold at tt, taps 0 and 31, run
       outside the repository. The trim bench will repeat them. The offset
       row stands in signoff/pending with this reason.
   * - S3
     - The first cut integrates little charge before the latch regenerates.
       One fF on a latch output moves the threshold by 16 mV at tap 0 and
       75 mV at tap 31 (19 mV and 71 mV on a latch source), which implies
       about 2 fC of integrated charge per side against the 10 to 14 fC that
       540 uV needs at gm/ID of 15.
     - serious
     - None yet. The sizing tool must raise the integrated charge, within
       the energy limit.
     - Comes with the noise bench and the sizing tool.
   * - S4
     - The starved tail gives the input devices a gm/ID of 16 to 20 at tap 0,
       but at tap 31 the conducting devices carry the whole tail current and
       reach only 7 to 9, averaged from 0.3 ns to 1.1 ns after the clock
       edge at the three corners.
     - serious
     - None yet. A weaker tail or wider input devices, within the
       decision-time limit, are for the sizing tool.
     - Comes with the sizing tool, which sizes noise at ss, 125 C and tap 31.
   * - S5
     - The first layout puts 12.9 fF and 12.5 fF of wiring on the summing
       nodes, 18.3 fF on the common source node and 10.7 fF on the internal
       clock. Extracted, the decision takes 4.18 ns at ss (2.37 ns on the
       schematic) and 166 fJ at ff (111 fJ), and unequal coupling between the
       two sides leaves a systematic offset of -4.6 to -19.8 mV. Crossing o1
       and o2 symmetrically in the gate channel had cut it, with the first
       sizes, from -15.9 mV and -44.3 mV at tt.
     - serious
     - None yet. The trim rows must move beside the input quads so that the
       summing nodes are short, and dahgm size must size the tail and the
       reservoir with the layout's capacitance. A trial with a stronger tail
       (0.6 um by 0.8 um) and a smaller reservoir (0.3 um by 0.6 um) met both
       rows (2.93 ns and 146 fJ) but dropped the input devices' gm/ID to
       about 3 to 7 on the schematic (measured as in case S4), so it was not
       taken.
     - The decision bench prints the systematic offset, the decision time
       and the energy at every corner and tap in CI. The trial ran outside
       the repository with the same flow.
   * - S6
     - The first cut's threshold at a code depends on the codes tried before
       it, because a trim node floats while its bit is off. For 8 mismatch
       samples, the threshold at the code that the offset bench kept was
       measured again by the decision bench's search, which starts each
       transient from the operating point. Four agreed within the offset
       bench's bracket or within 0.01 mV of it. Four did not: at tap 0,
       sample 2 (code -2) gave -3.5 +- 1.5 mV against -0.34 mV and sample 4
       (code 4) +3.5 +- 1.5 mV against -1.1 mV, and at tap 31, sample 3
       (code 63) gave -0.26 +- 0.01 mV against +4.0 mV and sample 15 (code 0)
       -0.24 +- 0.01 mV against -0.69 mV.
       With the code held, the previous decision did not move the zero-code
       threshold at tt, tap 0 (-4.663 mV after outp and after outn).
     - serious
     - None in the first cut. The second cut's trim must leave no node
       floating when a bit is off, so that the threshold at a code does not
       depend on the codes before it.
     - The comparison ran outside the repository on the sign-off decks of the
       first offset run. No test covers it yet.
   * - S7
     - The first cut's raw offset at the zero code has a sigma of 26.7 mV at
       tap 0 and 137 mV at tap 31 over the 40 samples, against 7.7 mV and
       10.9 mV from the mismatch of the four input devices. With about 2 fC
       integrated per side (case S3), the latch and isolation devices'
       mismatch dominates, so a trim range of 3.2 raw sigma would have to
       reach about 85 mV at tap 0 and 440 mV at tap 31.
     - serious
     - None in the first cut. The second cut must integrate enough charge
       that the input devices' mismatch dominates, and the offset model must
       count the latch and isolation devices.
     - ``benches/flash_comparator/plot_offset.py`` on the CI sign-off run of
       commit 07156a8, which measured each sample's raw offset again. The
       offset row in CI fails with these samples.
   * - B1
     - ngspice can ignore a ``stop`` that a control loop sets and run the
       transient to its end, so a continuous search goes on judging windows
       in which nothing was changed. It happened once with a 20 ps step limit
       on the first cut at tt, where the search then gave -80 mV.
     - serious
     - The offset and trim benches check after every pause that the
       transient stopped at the time the search set, and print no figure
       otherwise.
     - test_transient_that_does_not_pause_gives_no_figure in
       ``tests/test_offset_bench.py`` and ``tests/test_trim_bench.py``.
   * - B2
     - A 50 ps step limit reads the first cut's kick 14 % low at ff
       (33.0 mV against 38.4 mV at 20 ps and at 5 ps).
     - minor
     - The kickback bench limits its step to 20 ps.
     - Runs of the kickback bench outside the repository at ff, tap 0.
   * - B3
     - A noise clock with a shorter evaluation phase leaves the first cut's
       summing nodes elsewhere at the end of reset: they float through
       reset and keep discharging through the whole evaluation. With a 4 ns
       evaluation they ended their reset 30 mV from the 80 MHz run at tt,
       tap 0, while the reset length (1 to 4 ns) changed nothing.
     - serious
     - The noise clock keeps the 6.25 ns evaluation phase and shortens only
       the reset, to 1.5 ns (129 MHz). The bench fails unless the latch and
       output nodes end their reset within 5 mV of the 80 MHz run's, the
       summing nodes within 15 mV and their difference within 1 mV. With a
       1 ns reset the latch sources at ss ended 5.6 mV short.
     - The noise bench at every corner and tap, and
       test_reset_comparison_just_inside_and_past_each_limit in
       ``tests/test_noise_bench.py``. The datasheet records a run at the
       80 MHz clock at ss, tap 31, where the summing nodes differ most. The
       second cut's noise clock (a 4.5 ns reset) passed this check and still
       read 5.6 to 13.6 % high in paired runs at tt and ff, so the check of
       the reset is not enough, and the bench decides at 80 MHz (case W5).
   * - B4
     - With the trapezoidal rule, the capacitor currents that drive the noise
       sources ring after a cut in the time step. On the schematic, whose
       clock buffer carries no wiring capacitance, a run stopped with a time
       step too small on the buffer's output. With Gear's method one chunk
       of about 10,000 decisions stopped the same way at ff, tap 31, on a
       latch node, in the first CI run of the bench.
     - minor
     - The noisy runs integrate with Gear's method. A chunk that stops with a
       time step too small is run again with the same sources by the
       trapezoidal rule, then by Gear's method at a 50 ps step limit, and the
       bench fails if all three stop. The same sources keep the noise
       unchanged, so the rerun selects nothing.
     - test_rerun_of_one_noise_point_repeats_digit_for_digit runs the
       schematic's noise point, which stopped before, and
       test_stalled_chunk_runs_again_by_the_trapezoidal_rule and
       test_chunk_that_stalls_three_times_fails in
       ``tests/test_noise_bench.py`` run the rule on a stand-in for ngspice.
   * - B5
     - With charge-driven noise sources the noisy runs may step past several
       samples, and the circuit then sees each step's noise charge spread over
       the step. At ff, tap 31, where integration lasts 0.79 ns, a 200 ps step
       limit read 2420 +- 85 uV against 2096 +- 70 uV at 50 ps (2.9 times
       their combined error, each with its own seed); at tt, tap 0 (1.6 ns)
       the 200 ps run agreed with trnoise sources, which step at every sample.
     - serious
     - The step limit is the largest of 200, 100 and 50 ps that leaves six
       steps in the integration and at which a noiseless chunk at +-540 uV
       decides every time with its input (200 ps at ff, tap 0 of the present
       DAC turned such decisions the wrong way).
     - Runs outside CI with ``benches/flash_comparator/noise_study.py`` at
       ff, taps 0 and 31, with 50 ps and 100 ps limits, in the datasheet, and
       test_step_limit_leaves_six_steps_in_the_integration and the step-limit
       check's tests in ``tests/test_noise_bench.py``. Open: the signed-off 100 ps run at ff,
       tap 31 (2350.88 +- 79.59 uV) lies 2.4 combined errors above the 50 ps
       check and 1.9 above another 100 ps run with its own seed, so the runs
       there spread more than their fit errors say.
   * - G4
     - Below the first VDS step of the tables (60 mV), the bias lookup
       interpolated ln ID towards the zero current at VDS = 0, and gave a
       0.5 um NMOS switch at VGS = 1.1 V and VDS = 20 mV 4e-22 A/um where it
       carries 2.2e-5 A/um. The second cut's tail stack, whose switches sit in
       triode, came out 29 % short against an operating point.
     - serious
     - Below the first step the lookup follows a cubic in VDS through zero
       and the first step's ID, with the stored gds at both ends as slopes.
     - test_current_below_the_first_vds_step_against_a_direct_run in
       ``tests/test_lut.py`` (three devices within 5 %, found within 0.2 %)
       and test_tail_stack_and_trim_bias_against_an_operating_point in
       ``tests/test_second_cut.py``.
   * - G1
     - The kit's model gives a multi-finger device less gate overlap
       capacitance per um than one finger of the same width. At gm/ID = 15
       and L = 0.26 um, an NMOS of four 5 um fingers has 14 % less Cgg per
       um than the one-finger table, while ID/W and gm agree within 0.01 %.
     - minor
     - Mended with case G5: every capacitance lookup takes the finger count.
     - test_lookup_cgg_of_a_four_finger_device in ``tests/test_lut.py``,
       now a plain test (1.887 against 1.888 fF/um, limit 2 %).
   * - G5
     - Capacitances of devices with several fingers. The kit's subcircuit
       gives the gate overlaps a part per device beside the part per finger,
       and its drain and source areas share diffusions between fingers, so
       the one-finger table times the finger count gave six 0.3 um NMOS
       fingers at tt, L = 0.18 um 18.4 % more gate capacitance than an AC
       run (the check of 24 random table points that found the case also
       gave 14.7 % for two 0.5 um fingers at fs and 5.9 % for five 0.15 um
       fingers at ss), and at that point 80 % more drain junction
       capacitance than the model's operating point.
     - serious
     - Each table holds the part per device of every capacitance from a
       second sweep of the capacitances alone with three fingers on a coarser
       grid. A device of n fingers has n P + D, with the junctions' parity
       rule at an even n (``doc/gmid.rst``, section Stored quantities), and a
       capacitance lookup without a finger count fails. Capacitances are
       interpolated linearly in L. The models pass each device's finger
       count.
     - ``tests/test_lut_fingers.py``: test_six_fingers_at_the_reported_point
       (Cgg 3.154 against 3.153 fF), test_minimum_length_device_of_one_and_four_fingers,
       and test_every_capacitance_within_3_percent at 1, 2 and 6 fingers and
       three points per device, with one listed miss (the source's
       capacitance with its junction, 3.21 % at fs with six fingers, from
       the model's operating-point Css against AC); parity, one-finger,
       missing finger count and bad finger count tests beside them.
   * - G2
     - The kit sets the PMOS thermal-noise coefficient fnto to 1.85, so the
       PMOS gamma is 1.03 to 2.18 over the saturated grid, against 0.56 to
       1.31 for the NMOS. It exceeds 2 at L = 0.13 um in strong inversion.
     - minor
     - None needed. The lookup returns the model's gamma, so noise
       predictions of PMOS devices carry the factor.
     - test_gamma_over_the_saturated_grid and
       test_gamma_at_the_weak_inversion_peak in ``tests/test_lut.py``. The
       5 um PMOS case is a strict expected failure listed in
       ``doc/gmid.rst``.
   * - G3
     - At a fixed bias a 4 um one-finger NMOS carries about 6 % less current
       per um than the 5 um table gives (VGS = 0.45 V, VDS = 0.31 V,
       VSB = 0.15 V, L = 0.26 um).
     - minor
     - Every finger is drawn at a swept width (0.15, 0.3, 0.5, 1, 2 or
       5 um), and a lookup, a design file or a netlist at another width
       fails (case W2).
     - test_bias_lookup_of_a_4_um_finger_in_the_5_um_table in
       ``tests/test_lut.py`` stays a strict expected failure listed in
       ``doc/gmid.rst``, and test_width_that_is_not_swept_fails in
       ``tests/test_lut_input.py`` shows that a 4 um finger is refused.
   * - W1
     - A looped sweep with a misspelt ``alterparam`` repeated the previous
       length's slice, and an aborted point left the previous data, both
       with exit status 0.
     - serious
     - Each slice records its instance's length and width and its bulk
       voltage, which the build checks against the grid. A log line with
       ``error``, ``abort`` or ``skipped`` fails the table, and so does a
       missing or short slice.
     - test_skipped_alterparam_fails_the_table,
       test_aborted_point_fails_the_table,
       test_abort_line_in_the_log_fails_the_table and
       test_missing_slice_fails_the_table in ``tests/test_lut_sweep.py``.
   * - W2
     - The first cut drew trim devices at 0.15 um and a clock device at
       0.25 um, which the 0.3 um table served with 0.8 to 2.3 times the
       wrong current per um.
     - serious
     - The tables sweep 0.15 um to 5 um, and every device of the flash
       comparator is drawn at a swept width. The first cut's other widths
       moved to the nearest swept width (0.25 to 0.3 um, 0.4 and 0.45 to
       0.5 um, 0.55 and 0.7 to 0.5 um, 0.8 to 1 um, and the 1.5 um by
       0.8 um reservoir to 2 um by 0.6 um).
     - test_device_at_a_width_that_is_not_swept_fails in
       ``tests/test_design.py`` and the unswept cases of
       ``tests/test_netcheck.py``; the design file and the committed
       schematic pass both checks in CI.
   * - W3
     - Interpolating across widths needs 10 to 12 widths for 5 %, past the
       CI budget, and linear interpolation in L missed by 3.2 % at
       L = 0.625 um.
     - serious
     - A short list of swept widths with no interpolation across widths,
       and lengths interpolated in 1/L.
     - test_lookup_at_a_swept_width_against_a_direct_run and
       test_each_swept_width_against_a_direct_run in ``tests/test_lut.py``
       (within 5 % at a bias and 3 % at a gm/ID), and
       test_length_between_swept_lengths_takes_its_neighbours.
   * - W4
     - A two-core time row that an 8-core CI can neither prove nor disprove,
       because core-minutes of a run on all cores do not give the time of a
       run held to two.
     - serious
     - The two-core time is a measured figure. Every issue that changes what
       CI runs ends with a clean-clone run held to two cores, and
       ``signoff/pending`` holds a ``ci:two_core_run`` row with that run's
       time and commit while it exceeds 60 minutes (case D6).
     - The clean-clone runs held to two cores that the datasheet gives step
       by step (section Second-cut noise figures), and the
       ``ci:two_core_run`` row with the last one's time.
   * - W5
     - Independent noise runs of 1,500 decisions differ by about 5.7 % at one
       sigma, so they cannot show that a time-saving change of the noise
       bench is harmless.
     - serious
     - A change is accepted only on paired runs with the same source
       sequences that resolve 2 % at every corner and tap
       (``benches/flash_comparator/noise_pair.py``).
     - test_a_five_percent_change_reads_five_percent,
       test_the_same_run_agrees_within_a_thousandth, test_other_sequences_fail
       and test_a_missing_or_garbled_decision_file_fails in
       ``tests/test_noise_pair.py``, on a behavioural comparator. The paired
       runs at every corner and tap (datasheet, section Paired checks of the
       noise bench's savings) read the faster noise clock 5.6 to 13.6 % above
       80 MHz at tt and ff, so the bench now decides at 80 MHz, and show that
       leaving out the tied dummies moves sigma by at most 0.036 %.
   * - X1
     - The decision-time budget was smaller than the model's known error:
       the second cut's model gave 2.50 and 2.27 ns at ss against 3.57 and
       3.56 ns signed off.
     - serious
     - The model is a chain of seven phases with the marks by which the
       extracted second cut's decision decks were timed (clock buffer, tail
       driver, the tail stack's turn-on, integration, charge sharing with the
       latch-source fall, regeneration, output buffer). The inverters count
       their own gate-drain capacitance twice, the tail driver waits one
       clock-buffer delay for its gate's full drive, the tail current grows
       with clkt's rise, and regeneration slews the latch output and the
       nodes under it at the side current. It now gives 3.03 and 2.63 ns at
       ss (15 % and 26 % short). 13 of the 21 phase points lie within 10 %;
       charge sharing (43 to 49 % short) and regeneration at ss (27 and 50 %
       short) do not, so the case stays open.
     - test_each_phase_within_10_percent_of_the_extracted_second_cut in
       ``tests/test_second_cut.py``, with the eight misses listed there and
       in the datasheet, section Second-cut decision phases.
   * - X2
     - The kickback budget left out the mechanism that failed: the model
       gave 11.7 mV at ff, tap 31 against 17.7 mV signed off.
     - serious
     - Open. The extracted second cut's kick was split by edge and node at
       all six points (datasheet, section Second-cut kickback by edge): the
       largest kick at ff and at tt, tap 0 comes at the reset edge, as the
       precharge devices pull the summing nodes (1.5 to 2.4 V/ns) and the
       common source node back up, which the model does not count. A model of
       that edge needs the summing and common-source levels where the tail
       stops, which no model gives yet.
     - The edge study of the datasheet; the ``predict:`` rows of kickback at
       ff stay in ``signoff/pending``.
   * - x1
     - A history figure resolved to 0.02 mV meets undecided evaluations: at
       ss the second cut had not decided 5.25 ns after the edge within
       0.02 mV of its threshold.
     - minor
     - The history bench reads each decision over the whole evaluation phase
       and fails on an evaluation with neither output past VDD/2, never
       counting it as a decision. On the second cut's sign-off decks no
       evaluation was undecided, from the settled state, at any corner.
     - test_undecided_comparator_fails in ``tests/test_history_bench.py``
       and the CI step ``make history`` (datasheet, section Threshold
       history).
   * - X5
     - The CI time had no credible way back under 60 minutes: a second finger
       count for the whole grid would double the tables' build, and the noise
       runs alone take 84 to 116 core-minutes.
     - serious
     - Tables: the second finger count is swept for the capacitances alone on
       a grid of 60 mV in VGS and 120 mV in VDS, 276 points per slice against
       1541, one run of about 1.0 s per table against 4.6 s. The budgets of
       the benches and the third cut's cost per decision come with the third
       cut.
     - The table build times on eight and on two cores in ``doc/gmid.rst``,
       section Building the tables, each with the run that gave it. The rest
       of the case is open until the third cut; ``ci:two_core_run`` stands in
       ``signoff/pending``.
   * - w1
     - The plan's width sentence had its signs reversed.
     - minor
     - Fixed in the plan. ``doc/gmid.rst`` says that the 5 um table gave a
       2 um finger up to 28 % more current than it carries and a 9 um finger
       up to 14 % less.
     - None needed.
   * - w2
     - "Equal within the raw file's precision" cannot pass, because a looped
       run differs from separate runs in the last bits.
     - minor
     - The looped build must equal the per-run build within 1e-9 relative.
     - test_batched_build_equals_per_run_build in
       ``tests/test_lut_sweep.py``, and the comparison of the 5 um NMOS
       table at tt with the build of 4522e88 in ``doc/gmid.rst``.
