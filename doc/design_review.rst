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
     - gating bench at ff_hot prints count_difference. The start-phase sweep at ff -40 C is
       pending.
   * - R5
     - The ring halts at an arbitrary phase, so a cleared counter errs by up to a count and
       the worst droop read reaches 31 mV.
     - erodes the droop margin
     - The ring is reset to a known phase with every counter clear and the host adds half a
       count.
     - droop bench prints the count and error at each delay (0, 5, 10 and 15 ns). The model's
       start-phase sweep is pending with the model.
   * - R6
     - With apertures 25 us apart at ff_hot, leakage into the held nodes creeps about one
       count a gap.
     - breaks function in use
     - Hold nodes sized for leakage, creep budget 1/64 count a gap up to 10 us.
     - pending: gating bench long-gap case at ff_hot.
   * - R7
     - With vdda at 0 both rail switches conduct and the pass device back-powers vdda from
       the core rail.
     - reliability
     - Path A's gate driver runs from max(vdda, vmon). Every level shifter defaults to off
       while vccd is absent.
     - pending: power_sequence bench at ss_cold and ff_hot.
   * - R8
     - short_window changing between taps mixes 16- and 64-cycle entries. Aperture held
       high through cal_done starts the ring on a counter that still holds the last tap.
     - corrupt table, wrong first read
     - short_window is sampled at reset release. The counter is cleared and the ring phase
       reset at cal_done. count_clear acts only while halted.
     - pending: logic bench mode-change cases.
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
     - Still open. One limit is needed on the time from count_clear to reading count, with
       the creep budgeted over that time and added to the model's static error. A hand run
       of held-node drift at ff_hot gave about 0.009 count a 10 us gap.
     - pending (read_time_limit, hold_creep)
   * - S2
     - A read can end with the tapped node on the count buffer's threshold. The buffer
       then toggles on every later droop of vmon or vccd during the gap and clocks the
       counter with false counts.
     - wrong reads, rarely
     - The count buffer takes a held stage input and has a Schmitt input on vring. Its
       hysteresis is 0.62 V at tt and 1.50 V, against about 70 mV of hold disturbance.
     - pending: a bench that steps the held phase through the threshold while vmon and
       vccd move (count_buffer_threshold)
   * - S3
     - The static budget holds 2 mV for gating, but 20 ps a 4 ns pulse and the vring
       recovery allow about 13 mV at ff_hot, so a pulsed read can miss 25 mV while a model
       that uses one continuous window passes.
     - static_read_error passes falsely
     - The model's static read will be a train of 4 ns pulses, with aperture error plus
       recovery held to about 13 ps a pulse at ff_hot. The measured per-pulse error is
       +10 ps at 1.95 V but +55 ps at 1.50 V (tt), so the gating bench must cover the low
       levels too.
     - pending (model_pulse_train, gating_levels)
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
     - The port table requires rst_n to stay low until vdda, vref and ibias are valid.
     - pending: a bench case with vdda arriving after reset release (late_vdda)
