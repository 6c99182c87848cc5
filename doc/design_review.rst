Design review
=============

The plan was reviewed before design work by working concrete cases through it at the worst corner. The table keeps each fault that was shown, its severity, the fix, and the test or run that covers it. Findings S1 and S2 come from a second reading of the plan and the specification.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Gated source segments in low-power mode: one segment of eight sets the matching, so offset sigma reaches 4.7 to 6 mV at fast = 0, vin = 0.3 V.
     - serious
     - Fast mode multiplies the reference current of tap_bias by 8. No signal-path source is split or gated, and each is one device sized for matching at the low-power current.
     - offset_sigma at fast = 0 and 1
   * - R2
     - The offset budget added to 3.67 mV, so a 30-sample estimate reads above 4 mV for about one seed in five.
     - serious
     - Design target of 3.3 mV in each mode (pairs 2.2, sources and mirror 2.2, the rest 0.8 mV).
     - offset_sigma at fast = 0 and 1, and the 300-sample run ``make offset-300`` (below)
   * - R3
     - With the input held, the pad already sits within 10 mV when pd falls, so a bias that never restarts passes.
     - serious
     - The input moves from 0.3 to 1.3 V while pd is high, and t_start_us is the longer of the times from the ramp's end and from pd falling.
     - startup row, and the fault no_startup (the start-up device's gate tied to vss by a patch on a copy), which must fail it
   * - R4
     - A transient through the patterns reads about 2.4 uA of edge current against 1 nA.
     - serious
     - One operating point per pattern with pd high, nodes at 0.2 or 1.4 V through 10 kOhm, largest magnitude of any node's current.
     - leakage_pd at ff_hot
   * - R5
     - Folding sources of exactly I_T leave a cascode branch with no current while slewing.
     - minor
     - Folding sources of 1.25 I_T.
     - settle rows, whose 0.3 to 1.3 V steps slew fully
   * - R6
     - At gm/ID 14 the Gm peak at mid-handover is about 24%.
     - minor
     - Pairs at gm/ID about 18 in fast mode, and a design budget of 1.25 for ugb_ratio.
     - ugb_ratio, with the loop bench's 25 mV steps
   * - R7
     - One nulling resistor for both modes leaves a right-half-plane zero in low-power mode, and phase margin near 53 to 57 degrees at 30 pF, ff_hot.
     - minor
     - Cc of 6 pF in fast mode and 12 pF in low-power mode, Cc2 switched in with its own nulling resistor, each about 1/gm2 of its mode.
     - phase_margin at 10 and 30 pF in both modes
   * - R8
     - A mux on-resistance of 20 kOhm gives 18 nV/rtHz against a share of 6.
     - minor
     - On-resistance below 2.5 kOhm at tt and below 20 kOhm at every corner.
     - noise_10k (stretch) and the settle rows
   * - R9
     - Handover steps at fixed voltages miss the handover at other corners, since Vref moves from about 0.72 to 1.33 V.
     - minor
     - Settle steps end at 0.7, 1.0 and 1.3 V.
     - settle rows
   * - R10
     - Scaling the whole tt settling time by 1.59 gave 0.99 us at ss_cold.
     - minor
     - Slewing and linear settling scaled apart, with the pad and mux terms, and 6 pF of Cc in fast mode.
     - settle_fast at ss_cold
   * - R11
     - Switching segment gates onto a bias line could stop the beta multiplier at a mode change.
     - minor
     - Removed with R1, since a mode change moves only the reference current.
     - function rows, whose bench changes mode while running
   * - R12
     - A 0.5 mV offset step and 70 dB of loop gain leave no room in the 0.1% gain error.
     - minor
     - Loop gain above 80 dB over 0.2 to 1.4 V, and a systematic offset step below 0.3 mV across the handover.
     - gain_error
   * - R13
     - Gating the tail mirror 1:8 in low-power mode drops NMOS-region Gm eight times.
     - minor
     - Removed with R1, and the tail mirror stays 1:1.
     - ugb_ratio at fast = 0
   * - S1
     - The random offsets of the two pairs differ, so the offset steps at the handover by about 3.1 mV sigma. That moves the best-fit slope by about 0.34% sigma, while the gain bench runs without mismatch.
     - serious
     - A project row runs the gain bench under mismatch. The effect is smaller than the estimate, since three of 60 samples miss 0.1% (worst 0.157% at fast = 1), but it is real. Larger pairs are not built yet, so the row stays unmet and listed.
     - gain_error_mismatch (project row, 30 samples at tt)
   * - S2
     - A gain or model error defined as a signed difference passes a lone maximum whenever the error is negative, which finite loop gain always makes it.
     - minor
     - gain.error_pct is 100 |slope - 1|, and the model's settle_error_pct is to be a magnitude too.
     - tests of measure.gain with slopes of 0.995 and 1.005

Recorded runs
-------------

These runs stand outside CI. Each was run once on the schematic, and its result is kept here.

=============================  ===============================================  ============================================================
Run                            Command                                          Result
=============================  ===============================================  ============================================================
offset, 300 samples at tt      ``make offset-300``                              sigma 1.27 to 1.66 mV over both modes and 0.3, 0.9, 1.3 V;
                                                                                the worst is fast = 0 at 0.3 V, against 4 mV
start-up device disabled       tests/faults/no_startup.patch on a copy,         t_start_us 40.1 in both modes at tt (the pad never enters
                               ``signoff sim signoff/tap.toml startup``         10 mV in either window), against 20 us; CI repeats it at
                                                                                every corner as the fault no_startup
=============================  ===============================================  ============================================================
