Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it, and a second
set of cases was worked through the plan and the specification later, by reading only. Each
finding below has its failing case, its severity, the fix now in the design (or why there is
none) and the run that shows it. Runs named "pending" are not built yet and stand in the
pending list that CI prints.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - At the 1.95 V tap the ring, started at each window, draws about 220 uA from a few pF
       while the OTA slews the pass gate far too slowly, so the table comes out low and vring
       overshoots at the window end.
     - breaks calibration
     - The ring runs on vcal from regulator enable to the last store. Windows are formed by
       the kit clock gate (dlclkp) ahead of the first counter flop.
     - cal16 bench prints the mean of vcal minus the tap in each window
       (vcal_error_window1_mv to vcal_error_window4_mv), every corner.
   * - R2
     - At ss_cold the pass gate starts at vdda and the OTA saturates, so vcal overshoots with
       path B closed and recovers through the string alone, well past 500 ns.
     - blocks regulator_settling and cal16
     - Pass gate parked at a replica bias in power-down. The OTA reference ramps from zero
       through a res_high_po and a capacitor.
     - loop bench: start-up from 0 and from 1.95 V with tap 0 selected, settle_ns and
       peak_vring_v, every corner.
   * - R3
     - A kit mux in the aperture path stretches each pulse by 175 ps at tt, so a 64-pulse
       droop read comes out about 60 mV high.
     - blocks the droop rows in silicon
     - The aperture pin goes straight to a hand-made, edge-matched enable gate inside the
       ring core, combined there with static mode levels.
     - gating bench drives the aperture pin and prints pulse_error_ps, every corner.
   * - R4
     - At ff_hot a 40 ps per-pulse error, the vring recovery and quantization add up to about
       3.9 counts against the 3-count row.
     - blocks pulsed_vs_continuous
     - Per-pulse error held to 20 ps at every corner, with the recovery term budgeted.
     - gating bench prints count_difference and pulse_error_ps at 1.50 and 1.95 V, every
       corner. ``make phase-sweep`` runs the pulsed run's start phase over eight values at
       ff and -40 C, outside CI, and writes them to the phase sweep record under doc/.
   * - R5
     - The ring halts at an arbitrary phase, so a cleared counter errs by up to a count and
       the worst droop read reaches 31 mV.
     - erodes the droop margin
     - The ring is reset to a known phase with every counter clear and the host adds half a
       count.
     - droop bench prints the count and error at each delay (0, 5, 10 and 15 ns). The ring
       bench prints the measured start phase (C7). The model takes the start phase at each
       rail level from its own ring runs, less the count buffer's output delay, and scans the
       rail in 10 mV steps, which walks the read through every fraction of a count.
   * - R6
     - With apertures 25 us apart at ff_hot, leakage into the held nodes creeps about one
       count a gap.
     - breaks function in use
     - Hold nodes sized for leakage, creep budget 1/64 count a gap up to 10 us, and a limit
       of 300 us from count_clear to reading count (S1).
     - creep bench at ff_hot: rows hold_creep_gap (10 us gaps) and hold_creep_read (one
       300 us hold).
   * - R7
     - With vdda at 0 both rail switches conduct and the pass device back-powers vdda from
       the core rail.
     - reliability
     - Path A's gate driver runs from max(vdda, vmon). Once vdda is up, every level shifter
       defaults to off while vccd is absent.
     - power_sequence bench at ss_cold and ff_hot: currents into vmon and vdda, vring, and
       the level shifters left on without vccd. The planted fault fault_circuit (a level
       shifter's default pull-up on the wrong node) is caught by it.
   * - R8
     - short_window changing between taps mixes 16- and 64-cycle entries. Aperture held
       high through cal_done starts the ring on a counter that still holds the last tap.
     - corrupt table, wrong first read
     - short_window is sampled at reset release. The counter is cleared and the ring phase
       reset at cal_done. count_clear acts only while halted.
     - logic bench: short_window toggled at each tap and mid-window, aperture held high
       through cal_done, and count_clear released mid-pulse.
   * - R9
     - Taps over 20 samples at three corners, droop with a 7.2 us calibration and cal16 at
       every corner add up to over 1,000 core-minutes.
     - blocks CI
     - One run a sample for taps with 400 ns a tap, one droop run, and a ring-time budget
       for every bench.
     - The README records each bench's measured minutes.
   * - R10
     - At the 1.95 V tap the OTA offset times 1.625, a small NMOS mirror and a small string
       add up to 13 to 18 mV against 12 mV.
     - blocks tap_1v80 and tap_1v95
     - Input pair at least 400 um2 each, mirror at least 100 um2 at 0.2 V overdrive, string
       in 2p85 units with at least 2000 um2 of body.
     - taps bench, the four tap rows over 20 mismatch samples at every corner.
   * - R11
     - The slowest case is ss at -40 C, not hot, so holding 150 MHz at the slow end puts the
       fast end over the 500 MHz row.
     - blocks ring_frequency
     - Only the fast end is budgeted (450 MHz). The slow end is printed.
     - ring bench prints fmax_mhz and fmin_mhz at -40 and 125 C, every corner.

Second review
-------------

These cases were found by reading the plan and the specification, with nothing simulated.
Every one of them held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - Hold creep is budgeted per gap, but it adds up over a whole read and keeps adding
       counts while a halted count waits to be read. At the 1/64 count a 10 us gap of the
       budget, a 64-pulse read with 10 us gaps gains a count, about 16 mV at ff_hot.
     - erodes the static budget
     - The time from count_clear to reading count is limited to 300 us, which the static
       budget sets (the static budget of the first layout review, since replaced by the read model). For a 64-aperture read this allows apertures up
       to 4.6 us apart. The model adds the creep of one 300 us hold, from its own run at
       1.95 V, to every read.
     - creep bench at ff_hot (hold_creep_gap, hold_creep_read), and the model bench at every
       corner (creep_counts).
   * - S2
     - A read can end with the tapped node on the count buffer's threshold. The buffer
       then toggles on every later droop of vmon or vccd during the gap and clocks the
       counter with false counts.
     - wrong reads, rarely
     - The count buffer takes a held stage input and has a Schmitt input on vring. Its
       hysteresis is 0.62 V at tt and 1.50 V, against about 70 mV of hold disturbance.
     - threshold bench, every corner: 300 ps apertures step the held phase through the
       threshold while vmon droops 150 mV every 20 ns and vccd swings 90 mV. Row
       held_false_counts counts every second toggle after the first within a hold.
   * - S3
     - The static budget holds 2 mV for gating, but 20 ps a 4 ns pulse and the vring
       recovery allow about 13 mV at ff_hot, so a pulsed read can miss 25 mV while a model
       that uses one continuous window passes.
     - static_read_error passes falsely
     - The model takes every static read both as one 64-cycle aperture and as 64 pulses of
       4 ns, with the per-pulse error (aperture and vring recovery) of its own 12-pulse runs
       at 1.50, 1.65, 1.80 and 1.95 V, and prints the worse. The 13 ps a pulse is not held
       on the extracted core (C1).
     - gating bench at 1.50 and 1.95 V, every corner, and the model bench at every corner.
       The pulsed read misses 25 mV at every corner, and static_read_error stands in
       the pending list.
   * - S4
     - The aperture was armed at its first low after cal_done. A pulse train already
       running when calibration ends can keep the sequencer from arming, and a train that
       starts at cal_done loses its first pulses.
     - lost or missing reads
     - meas_armed now rises one cycle before cal_done, and only after aperture was seen low.
       The port table requires aperture to stay low from reset until cal_done.
     - logic bench (arming cases), droop bench (cal_done at 7.50 us, first aperture at
       8.0 us)
   * - S5
     - With vccd and clk up and vdda still absent, the sequencer calibrates an unpowered
       ring, stores zero counts and raises cal_done.
     - invalid table reported valid
     - A vdda-present detector in elast holds the logic in reset until vdda passes about two
       thresholds (1.6 to 2.2 V over the corners). The port rule stays, because vref and
       ibias are not watched.
     - late_vdda bench, every corner: cal_done_without_vdda and the static read after the
       late calibration.

Review of the first cut
-----------------------

The first cut was read as netlists and testbenches and its sign-off was run again on a clean
clone. These cases came out of that reading and of probes of the ring core at vring 1.50 and
1.95 V, tt.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - The per-pulse aperture error grows at the low end of the rail: +54.8 ps at vring
       1.50 V (tt) against +10.3 ps at 1.95 V, and about +80 ps at ss_cold. enable was high
       for 3973 ps while enable_b was low for 4022 ps.
     - erodes the static and droop budgets
     - Standard-threshold line drivers, which keep enable and enable_b within 9 ps of each
       other at tt. Most of the error is gained in the holds, because each stage output keeps
       moving while its held input is frozen, and on the drawn core (2.2 to 6.6 fF on each
       stage output) this gain reached +170 ps a pulse at 1.50 V, tt. The window start is
       delayed by a slightly long hvt pull-up in the enable gate (1.03/0.19 um), trimmed on
       the extracted core. The trims tried on that drawing left 80 to 100 ps between the
       corners, so the core was folded for small stage outputs (V3), which leaves ss_cold at
       both levels and ff_hot at 1.95 V open.
     - gating bench, rows gating_pulse_error_1v50 and gating_pulse_error_1v95, every corner,
       and the gating_mismatch copy (3 samples, 1.50 V, tt). Both open rows stand in the
       pending list.
   * - C2
     - When path B turns on with vring discharged, its gate edge couples through the path
       PMOS into the floating vring, which dips to about -0.25 V.
     - reliability
     - A clamp of two thick-oxide NMOS in series holds vring at vss while both paths are off.
       The edge before the clamp lets go still couples, so the dip is -0.16 V at ff_hot and
       the turn-off of path B lifts vring to 2.04 V at ss_cold. The sequencer now closes path B
       five cycles after the regulator starts and turns the regulator off a cycle before path B
       opens, so vring is held by a rail at both edges and stays within -0.057 V and 1.957 V
       (cal16, extracted ring core, sign-off of 5b72f3d). A reset during the 1.95 V tap
       with an immediate release took vring to -0.110 V when path B closed again, which the
       row "C2, restart" at the end of the table takes up.
     - cal16 bench, rows vring_min_modes and vring_peak_modes over power-up, path B on, path A
       on, a count clear and a reset, every corner.
   * - C3
     - A reset during the 1.95 V tap, released at once, leaves vcal near 1.95 V, and the
       1.50 V tap is not reached within the sequencer's 500 ns at tt or ss_cold.
     - breaks recalibration after a short reset
     - The vcal clear is widened to empty the decoupling within the shortest reset, and the
       first soft-start section gets its own clear.
     - loop bench: settle_ns is the worst of the start from zero, the three tap steps and the
       restart, every corner (row regulator_settling).
   * - C4
     - The taps bench loaded the ring tap with a 5 fF capacitor.
     - bench realism
     - The tap drives the count buffer and its clock gate, as in the IP.
     - taps rows, every corner.
   * - C5
     - cal16 and droop each carried the count and table read-out loops, and droop typed its
       read times twice.
     - maintenance
     - One read-out script (benches/read_bus.ctl) serves both benches, and each read time is
       one .param passed to the control section with .csparam.
     - droop and cal16 rows.
   * - C6
     - This table listed R8 as pending while the logic bench ran its cases.
     - documents untrue
     - The table now names the run behind every finding, and C1 to C7 and W1 to W5 are added.
     - this document
   * - C7
     - The first counted edge after the ring preset comes about 0.3 of a period in, while the
       host reader assumed a whole period, so every read came out about 0.7 count high.
     - every read biased high
     - The ring bench measures the start phase (0.32 to 0.37 over the corners, levels and
       both temperature ends), and the host corrects each read by the start phase less one
       half, with 0.34 as its default.
     - ring bench prints start_phase at each level and corner. The host's tests include a
       start phase other than the default.

Review of the plan for the drawn core, the model and the flow
-------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - W1
     - At ff_hot and 1.95 V one count of a 64-pulse read is about 10.5 mV, and tap, half
       count, curvature, a 20 ps aperture error, jitter and hold creep at 1/64 count a gap add
       up to about 31 mV against 25 mV.
     - static read error found only in the model
     - The static budget (the static budget of the first layout review, since replaced by the read model) sets the per-pulse limit at
       12 ps at 1.95 V and 20 ps at 1.50 V, and the read time at 300 us.
     - gating rows at both levels, creep rows at ff_hot, and the model bench's static error
       at every corner, which the model report under doc/ splits term by term.
   * - W2
     - Gating at more levels, a mismatch run, the extracted core, new benches, the model and
       faults would take CI to about 250 to 280 core-minutes.
     - blocks CI
     - Per-pulse rows at 1.50 and 1.95 V in CI and the middle levels in ``make crossings``,
       a short mismatch copy, faults aimed at short benches, and minutes = 15 on every bench.
     - the README records each bench's runs and minutes.
   * - W3
     - A circuit fault planted in the ring core no longer reaches any simulated netlist once
       the extracted core is simulated.
     - faults check
     - The circuit fault is planted in the level shifter, which stays schematic. A ring-core
       slip belongs to the layout script.
     - fault_circuit on the power_sequence bench, fault_circuit_model (a tap string
       resistor entered at a tenth of its length) on the model bench's tap error, and
       fault_layout (path B drawn with 18 fingers) in the ring core's configuration, caught
       by LVS.
   * - W4
     - The clock gate and counter bit 0 sit in no flow netlist, so the slack rows would pass
       without timing the stage that toggles at up to 500 MHz.
     - slack rows pass falsely
     - The flow's top wraps elast_logic with those two kit cells, marked dont_touch.
     - flow bench (rows flow_route to hold_slack_fast). Its worst setup path at the slow
       corner is counter bit 0's own toggle within the 2 ns ring period.
   * - W5
     - New measurement code (start phase, flow reports) had no tests.
     - wrong figures
     - Known-answer tests for the start phase, and for the threshold bench's false counts.
     - unit tests in CI, among them those of the flow reader and of the model.

Review of the third landing and of the plan for the phase read-out
-------------------------------------------------------------------

Commit e514778 was read as netlists, benches, model, logic and flow, and its CI was run again on
a clean clone. V1 to V4 below are the findings on the ring core, the read and the CI time. V5 to
V11 (model checks, logic timing, a quiet first run) and the restart case of C2 are taken up in
the rows at the end of the table. P1
to P6 were found in the plan for the phase read-out, and P6 by a probe of the held nodes
afterwards.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - The Makefile started both configurations side by side, each as wide as the machine, so up
       to 16 runs shared 8 cores and two gating runs passed their 15 minutes.
     - blocks CI
     - ``make signoff`` gives ring_core one core, for its three gating runs one at a time, and
       elast the other seven through ``signoff run -j``, and the flow runs on one thread. The
       five count buffers made the gating and whole-circuit runs about twice as long, so the
       gating decks now run at reltol 1e-3 and the whole-circuit decks at reltol 1e-2 with
       vntol 100 uV, and the ring, threshold, loop and creep decks take KLU, each change
       measured against the deck's earlier setting in its comment. The model runs each pulse
       train on a ring of its own, and the planted fault that must move a model figure runs
       the model's tap runs alone (bench model_taps) in place of the whole model. What was
       tried and dropped is in the failure note "Run time bought with looser simulation".
     - the README's bench minutes from the clean-clone sign-offs of 34bf20c and 1638fd2:
       27.1 and 26.5 minutes, never more than 8 runs; droop took 8.8 and 7.3 minutes and the
       model 6.6 and 7.5, so both sit at about half their limit. With the path B driver, the
       taps bench's longer first tap, row model_agreement_between (run on ring_core's core)
       and a third flow corner, the sign-offs of c91b797, afbf01f and 9cfcaf0 took 31.8, 33.8
       and 33.9 minutes and droop 8.4, 10.6 and 9.8, and the model at tt took 8.8 in the last,
       all over the mark (open); cal16's unchanged runs took a third longer in the second than
       in the first, so part of it is the machine's speed.
   * - V2
     - A 64-aperture read resolves whole counts only, 14 to 25 mV each.
     - blocks static_read_error
     - Every held node drives a count buffer with its own phase output, phase[4:0] are pins, and
       the host turns count and held state into cycles with one fixed set of state weights.
     - ring bench (state codes, shares, start offset at every level and corner), droop, cal16
       and late_vdda reads from fine counts, rows gating_unplaced_codes and
       gating_fine_count_error, host tests in tests/test_phase.py.
   * - V3
     - The per-pulse error is not smooth in the rail and follows the stage outputs'
       capacitance (2.3 to 6.6 fF on the drawn core).
     - blocks static_read_error and the per-pulse rows
     - The ring core is folded, with each stage's drains sharing a diffusion with the next hold
       gate: 0.56 to 0.97 fF on every stage output. The window start was trimmed again. Still
       open at ss_cold (+37 ps at 1.50 V, -67 ps at 1.95 V) and ff_hot at 1.95 V, with every
       attempt in the failure note on the folded ring core.
     - gating rows at every corner; ``make pulse-sweep`` at every 50 mV and ``make crossings``
       on the folded core, whose records show the levels between the trims worse (pending).
   * - V4
     - The model's per-pulse term multiplied a one-time start or stop offset by about six.
     - model figure wrong both ways
     - The per-pulse term is the slope between trains of 4 and 16 pulses at eight levels, and a
       read between two levels takes the worse neighbour.
     - model bench prints pulse_error_ps at all eight levels; tests/test_model.py has a
       one-time offset that cancels.
   * - P1
     - At ss_cold and 1.65 V a +162 ps per-pulse error alone costs 16.7 mV of a 64-pulse read.
     - budget does not close
     - The stage outputs carry about 1 fF (V3), and the model prices each term at its level and
       corner.
     - model bench, static_error_mv at every corner.
   * - P2
     - A hold-offset calibration through cal_run misses the aperture's trimmed path and ripples
       vcal with every pulse.
     - calibration wrong
     - Set aside. The error is removed at its cause, the stage outputs' capacitance.
     - none needed
   * - P3
     - 64-pulse trains at four levels would take one model run past its limit.
     - blocks CI
     - Short trains of 4 and 16 pulses (V4).
     - the README's model minutes.
   * - P4
     - count + (k_end - k_preset)/10 drops the time already spent in the last state and the
       measured start offset, so reads come out 1 to 3.5 mV low.
     - every read biased low
     - The host adds half of the last state's share and the measured start offset, as
       count - 1 + S + W(k) + w(k)/2. The states are timed at the buffers' Schmitt outputs, so
       a code read at the pins leads them by a Schmitt delay, which leaves the fine count up to
       0.13 count high at tt and 1.50 V.
     - row gating_fine_count_error at 1.50 and 1.95 V, every corner (pending), host tests.
   * - P5
     - phase[3] on a 100 fF host bus slows the counter's clock edges to about 1 ns at ss_cold.
     - counter misses edges
     - Each count buffer has a separate output stage for its phase pin, and the benches load
       every phase pin with 100 fF.
     - every bench that places the ring, and the ring frequency row.
   * - P6
     - Two adjacent stages are often in transition at once, and their buffers can read out of
       order, which gives a code with three equal neighbour pairs.
     - read refused or wrong
     - The host places such a code on the boundary between its two neighbouring states and
       refuses any other code.
     - row gating_unplaced_codes over all 128 holds at 1.50 and 1.95 V, every corner (pending),
       host tests of a placed and an invalid code.
   * - V5
     - agreement_pct compared the model with the core only at 1.50, 1.80 and 1.95 V, which are
       table points, where the model's count is the same ring run's period over 1280 ns, so
       the check could not fail.
     - model check that cannot fail
     - Bench model_between runs the model's ring runs and the core's own 1280 ns apertures at
       1.55, 1.65 and 1.85 V, where the model interpolates between its ring runs.
     - row model_agreement_between in the ring_core configuration, every corner: 0.24 % at tt,
       0.35 % at ss_cold and 0.27 % at ff_hot against 1 % (clean-clone sign-off of afbf01f,
       model against the extracted ring core); tests/test_model.py for the new bench (known
       answer, the worst level in both orders, missing, empty and garbled logs).
   * - V6
     - The model's tests passed with the creep sign negated, drift in one direction only and
       drift's worst taken as a signed minimum; the host's clock period was fixed at 20 ns.
     - model figure wrong both ways
     - Tests for each of the three, with unequal values in both orders; the host's clock period
       is a parameter with the 50 MHz default. The drift runs use the ring runs' eight levels.
     - tests/test_model.py (creep direction, drift both ways, worst of either sign) and
       tests/test_host.py (clock period).
   * - V7
     - The sequencer cleared the counter on the clock edge that stored the last table entry,
       a hold race that STA does not time.
     - wrong 1.95 V entry
     - The calibration tail enters the preset on the store edge, and the counter is cleared
       from the preset's first edge on, one cycle after the store.
     - logic bench: at every store the counter must still hold the stored count, and the
       count_reset_b level is checked cycle by cycle against the sequence.
   * - V8
     - The window-to-gate, counter-to-table and counter-reset crossings were full false paths,
       both timing runs read one nominal SPEF, bit 0 was timed at ss_100C_1v60 where
       ss_n40C_1v60 is slower, and no pulse-width, slew or capacitance check was reported.
     - timing sign-off incomplete
     - Each crossing has a maximum delay and no hold check, each with its written reason
       (5 ns to the gate, 20 ns from a ring edge to the table, 20 ns for the reset release).
       The flow repairs and times ss_100C_1v60, ss_n40C_1v60 and ff_n40C_1v95, the slow
       corners on OpenRCX's max rules and the fast one on its min rules. Every timing log
       reports minimum pulse width, max slew and max capacitance, and the report reader fails
       on a violation, a missing, empty or unparsed section, or a log of another design or
       corner.
     - flow rows, whose slow figures are now the worse of the two slow corners (setup 0.791 ns and hold 0.276 ns, both at ss_n40C_1v60,
       clean-clone sign-off of afbf01f); tests/test_flow_reports.py with cases of a violation, a garbled and a
       missing section and the worst check in either order.
   * - V9
     - After a count_clear the counter's reset was released on the edge that armed the
       aperture, 8 cycles after the clear where the datasheet implied 6, so an aperture inside
       the latency could be counted in part.
     - wrong first read
     - The counter is released with ring_run, a cycle before the aperture is armed. The
       datasheet and the logic's README give the latency (armed at most 8 cycles, 160 ns, after
       count_clear rises) and the rule that the first aperture waits 9 cycles (180 ns).
     - logic bench: the clear cases check the release a cycle before arming and the 160 ns, and
       a short aperture inside the latency and one held past the arming edge must count nothing
       and leave the preset phase, so the next read equals the first.
   * - V10
     - The flow's constraints named the wrapper's cells, so an integrator timing elast_logic
       on its own would find eleven unclocked ripple flops.
     - integration
     - rtl/elast_logic.sdc constrains elast_logic on its own ports: count_q0 as the clock of
       the ripple stages with a generated clock on each stage, the bounded crossings, and the
       host pins' delays. The elast_logic README gives the port timing, including that count[0]
       follows count_q0 and table_count follows table_select without a clock, and the budgets
       left to the chip.
     - flow bench: elast_logic is cut out of the routed top and timed with that file at the
       three corners, and its slacks count towards the flow rows (clean-clone sign-off of afbf01f).
   * - V11
     - A first ``make main`` printed two screens of compiler lines, then nothing for minutes.
     - first use
     - One line for each build step with what runs and roughly how long, the compiler's and
       Magic's output in logs under build/, one line on the droop run; ``make help`` lists the
       targets.
     - ``make main`` on a fresh copy of the tree, read as printed.
   * - C2, restart
     - A reset during the 1.95 V tap with an immediate release takes vring to -0.110 V when
       path B closes again.
     - junctions forward-biased
     - The reset opens path B with vring up, and the gate edge lifts the path's common well
       to near vdda. A fast close then dragged the well down and vring with it, while vring
       floated between the ring core's clamp letting go and the path conducting. Path B now
       closes through its own driver (path_b_driver), whose narrow, long NMOS takes 12 to
       41 ns from 2.5 to 0.5 V. The attempts are in the failure note "vring below ground when
       path B closes after a reset". The loop and taps benches take the sequencer's order from
       one include (benches/sequence.spice), so taps now closes path B five cycles after the
       regulator, as the sequencer does.
     - row vring_restart_min on the loop bench at every corner: -0.039 V at tt, -0.058 V at ss_cold and -0.016 V at ff_hot against -0.1 V
       (clean-clone sign-off of afbf01f, extracted ring core, other blocks schematic).
   * - V12
     - Idle loop gain at the 1.50 V tap, path B open: 40.6 deg at ff_hot.
     - margin below limit
     - Mirror cut to 16 um2, 57 kohm nulling resistor, 1.57 pF feed-forward.
     - loop rows over every tap and condition: 55.9 deg worst, ff_hot (5846ce9).
   * - V13
     - The datasheet said the shifters stay off while vdda ramps without vccd, and gave no
       rule for sampling count and phase after an aperture.
     - documents untrue
     - Pin rules and read steps say what holds.
     - none, documents only
