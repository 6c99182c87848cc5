Design review
=============

The plan was reviewed before design work by working concrete cases through it at the worst corner. The table keeps each fault that was shown, its severity, the fix, and the test or run that covers it. Findings S1 and S2 come from a second reading of the plan and the specification. V1 to V4 come from running the first circuit's benches at the corners and at three crossings, W1 to W8 from a reading of the plan for the drawn core and the model against the built project, X1 to X4 from the drawn core run at the corners, Y1 to Y5 from a reading of the plan for the drawn macro and the chopper, Z1 to Z5 from a review of the drawn macro and of the chopper plan against it, C1 and C2 from the chopper's runs on the drawn core, C3 from the gain bench at the low supply and the hot end, and C4 from a gain run with chop high.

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
     - gain.error_pct is ``100 |slope - 1|``, and the model's settle_error_pct is to be a magnitude too.
     - tests of measure.gain with slopes of 0.995 and 1.005
   * - V1
     - Phase margin left for extraction: 57.7 degrees at ff, 1.62 V, 85 C in fast mode at 10 pF, and 59.4 degrees at ff_hot in low-power mode at 30 pF, on a schematic with no wiring inside the core.
     - serious
     - xrz1 raised from 1.3 to 2.6 kOhm and xrz2 from 23 to 42 kOhm, so both zeros sit nearer the load doublet. The least margin on the schematic is now 64.3 degrees (ff, 1.62 V, 85 C, low power, 30 pF). A project row holds the ff 1.62 V 85 C case.
     - phase_margin, phase_margin_low_supply (project row), core_phase_margin on the extracted core
   * - V2
     - Gain error under mismatch: 3 of 60 samples over 0.1% at tt (worst 0.157%).
     - serious
     - Three sizings recorded below. The larger NMOS pair is kept. The row stays out of reach, because the offset step between the pairs would have to shrink about four times.
     - gain_error_mismatch at tt and ss_cold, unmet and pending
   * - V3
     - Noise at 10 kHz of 67 to 79 nV/rtHz against the stretch 40, with no list of contributors.
     - minor
     - The contribution table (Noise, Contributions) puts 85% of the noise in the summing mirror. A mirror four times the area lowers its flicker noise, but its gate pole costs 16 degrees of phase margin (attempt 2 below), so no change was made.
     - noise_10k (stretch), ``make noise-parts``
   * - V4
     - ``make sim`` on a fresh machine needed a pip line first.
     - minor
     - ``make setup``, a prerequisite of every target, installs git and patch with apt where they are missing and the Python packages of requirements.txt with pip.
     - CI on a clean clone with an empty HOME
   * - W1
     - With the layout key in place a fault that patches cir/ alone no longer reaches the simulated core, so no_startup would pass.
     - serious
     - Every fault inside tap_core patches the schematic and the layout script alike and rebuilds with ``make layout``.
     - faults no_startup and handover_reference
   * - W2
     - Two whole fingers of a pair swapped (ABBA to AABB) stay parallel devices on the same nets, which LVS merges.
     - serious
     - The layout fault moves one unit's drain strap to the other half's node. A test reads the finger centres that the layout script records and checks that each pair's halves share their centroid.
     - fault layout_centroid (lvs), tests/test_layout_centroid.py
   * - W3
     - Process and passive crossings cannot run from tap.toml without running every locked row there in CI.
     - serious
     - records/crossings.toml, outside signoff/, holds the crossings, and ``make crossings`` runs the short benches there.
     - Crossings (``make crossings``)
   * - W4
     - The gain error under mismatch was judged at tt, where a millivolt of offset step tilts the slope by 0.042%. At ss_cold the handover sits near 0.94 V and the same step costs 0.118%.
     - serious
     - gain_error_mismatch runs at tt and ss_cold.
     - gain_error_mismatch
   * - W5
     - The handover reference tied to vdd kills the loop at ss_cold, so the loop measurement fails on a crash rather than a figure.
     - minor
     - The fault ties the reference to vss. On a copy at ss_cold all 49 levels still cross 0 dB, with ugb_ratio 58.7 to 62.5 (1.67 to 2.31 at tt).
     - fault handover_reference (ugb_ratio)
   * - W6
     - Dropping one of the four 1.5 pF fast-mode Cc units raises the slew rate and the unity-gain bandwidth, so settling gets faster and settle_fast cannot catch it. A fault reruns only its own row, so the model never ran under it either.
     - serious
     - The Cc fault aims at phase_margin, and the model prints its own t_settle_us and pm_deg. The project row model_phase_margin (at least 55 degrees) holds the model's least phase margin over 0.2 to 1.4 V, both modes and 10 and 30 pF, and a second fault entry with the same patch aims at it. With the nulling resistor at twice 1/gm2 the dropped unit leaves 67.9 degrees on the extracted core and 65.3 in the model at ff_hot, so neither entry can fail and both stand as listed misses. A strap across the fast-mode nulling resistor (nulling_short) is caught by phase_margin_low_supply and by model_phase_margin.
     - faults cc_slip and cc_slip_model (listed misses), nulling_short and nulling_short_model
   * - W7
     - A command bench whose decks include cir/tap_top.spice ahead of $SIGNOFF_NETLIST keeps the schematic tap_core, because ngspice keeps the first definition of a subcircuit, so the model would be compared with the schematic.
     - minor
     - The model's decks build the top level from the listed cells alone and include only $SIGNOFF_HEADER and $SIGNOFF_NETLIST. The model bench logs the origin that signoff gives tap_core in the netlist (extracted by Magic).
     - tests/test_model_netlist.py, and the line in each model run's command.log
   * - W8
     - With a free 10 ns period the decoder's longest path (0.86 ns at the slow corner) leaves about 9 ns of slack, so flow_slack_slow and flow_slack_fast cannot fail.
     - minor
     - The SDC period is the mux's least turn-on delay, 0.893 ns at ff_hot (1.726 ns at ss_cold) from bench/mux_bbm.sp (``make mux-bbm``), held at both Liberty corners with zero port delays and a 5% derate. The routed decoder keeps 0.037 ns at the slow corner and 0.62 ns at the fast one.
     - flow_slack_slow, flow_slack_fast, ``make mux-bbm``
   * - X1
     - Mirror references were drawn with other finger widths than their copies (xd_tail 5 um against 10 um in xtail, xd_fold 6 um against 15 um in xfs, xd_sink 1.5 um against 3 um in xsink). The narrow-width threshold shift moved every ratio, so the tail current on the extracted core was 14 to 21% low and low-power settling took 9.22 us at ss_cold. LVS merges parallel fingers and cannot see it.
     - serious
     - Every mirror is drawn from one unit, with the ratio set by the number of fingers (Mirror units, below). The schematic's w and nf follow the drawn units. Low-power settling at ss_cold is 7.49 us on the extracted core.
     - tests/test_layout_mirrors.py, which reads the units that the layout scripts record, and settle_lp
   * - X2
     - The powered-down mux leaked 0.91 nA at ff, 1.62 V, 85 C, because an off lvt PMOS switch had only 0.22 V of reverse gate drive against a node at 1.4 V. Two of 12 mismatch seeds read over 1 nA.
     - serious
     - The PMOS switch is now lvt at l = 0.6 um in 5 um fingers (w = 10 um), with its dummy and drivers scaled to match. The leakage is 0.046 nA at 1.62 V and 0.0028 nA at 1.98 V on the drawn mux, and the worst of 30 mismatch samples is 0.053 nA. The largest on-resistance is 1.75 kOhm at tt and 9.56 kOhm at ss_cold.
     - leakage_pd at both supply ends, mux_leakage (signoff/tap_mux.toml), ``make mux-leak-mismatch``, the mux_ron runs of ``make crossings``
   * - X3
     - The output branch's PMOS cascode xpc_b was in triode at ff_hot (0.09 to 0.11 V across it against a Vdsat of 0.21 V), so the loop gain was 67 dB at 0.2 V in fast mode.
     - serious
     - The folding-source drop now tracks xfs (xd_pcas_high lvt w=6 l=4), so the folding sources get 1.5 to 2.1 times their own Vdsat at every corner. The cascodes are wider (xpc 160/1) and the NMOS cascodes longer (xnc 40/3), and xsink and the summing mirror were widened for the output at 0.2 V. The least loop gain is 81.6 dB at ff_hot.
     - loop_gain (project row, at least 80 dB), ``make headroom-op`` (Headroom)
   * - X4
     - Every row of tap.toml simulated the mux, the pad and the wires between the blocks from schematics and estimates.
     - minor
     - tap_mux and tap_pad are drawn, each signed off alone, and listed in tap.toml with their layout keys. The wire loads between the blocks come from the drawn macro's extraction.
     - signoff/tap_mux.toml, signoff/tap_pad.toml, the netlist column of every row in tap.toml
   * - Y1
     - Listing the assembled macro in tap.toml would hide its blocks, so every row whose cell is tap_core or tap_mux would find no such cell, and the loop bench would lose vinn.
     - serious
     - tap.toml keeps listing the leaf cells, each drawn one with its layout key. tap_analog is judged alone in signoff/tap_analog.toml, and its schematic holds the wire loads between the blocks for the runs of tap.toml.
     - signoff/tap.toml, signoff/tap_analog.toml (macro_settle_fast)
   * - Y4
     - Moving drive up at ff_hot by a change of xdrv's type moves it at every corner, down to about 0.70 V at ss_cold in low-power mode, where xcc2_sw needs about 0.9 V to conduct.
     - serious
     - The fix of X3 leaves xdrv an lvt device and moves the folding-source drop instead. drive stays at or above 0.917 V in low-power mode at ss_cold and at least 0.43 V above fbot + Vdsat(xnc) + 0.1 V in fast mode.
     - ``make headroom-op`` (Headroom), phase_margin in low-power mode
   * - Y2
     - Chopper-mode rows at the corners do not fit in CI: a transient resolving the ring takes about 20 points every 50 ns, and gain error under mismatch on the 13.5 ms ramp would take some 135 CPU-hours.
     - serious
     - One short chopper row in CI at tt: bench/chop_offset.sp, 30 samples of a 3 us transient at 0.3, 0.9 and 1.3 V with ch and chb from kit buffers at 7.5 MHz, from which offset sigma, input current and ripple are read. The fault chop_static aims at chop_function_tt, the chopped window at tt, rather than at the offset row, since that row is out of reach in the built design and a fault on it would prove nothing. The records over corners and mismatch are later work.
     - chop_offset_sigma, chop_input_current, chop_ripple (tt, in CI); the fault chop_static on chop_function_tt
   * - Y3
     - The low-power supply with the chopper did not close: about 42 uA against 40.
     - serious
     - The ring biased from tap_bias, and a project row holding the whole buffer at 40 uA with chop high, with the chopper's own current printed beside it.
     - chop_supply at tt, unmet: 42.5 uA at 1.3 V on the extracted blocks in the CI run, the chopper's own 9.4 uA (Chopper mode, Budgets and figures)
   * - Y5
     - A low-power chopper cannot clear the fast-mode misses: gain_error_mismatch's worst and noise_10k are fast-mode rows.
     - serious (scope)
     - The chopper runs in low-power mode only (en = chop and not fast and not pd), and the fast-mode rows keep their figures; Chopper mode and the README say why.
     - gain_error_mismatch and noise_10k in signoff/pending with their figures; the logic bench (chopping stops with fast high)
   * - Z1
     - The macro's LEF wrote each drawn shape as an obstruction, leaving 82 to 95 % of every layer open to a router over vin, the pair gates and drive.
     - serious
     - layout/lef.py obstructs the whole macro on li1, met1, met2, met3 and met4, cut back only at the pins, each of which reaches the macro's edge, and met5 over the mux and the input stage.
     - tests/test_layout_lef.py, which reads build/lef/tap_analog.lef layer by layer; the lef check of signoff/tap_analog.toml
   * - Z2
     - The decoder's timing rows were computed on about half the real load, and mux_bbm timed only the NMOS switch of each channel.
     - serious
     - flow/tap_control.sdc takes each control net's load from ``make control-loads`` (the extracted macro, wiring and gates) with the run named beside it. mux_bbm measures the gap between the later of the old channel's two switches turning off and the earlier of the new channel's two turning on; a capacitor of about 40 fF on each channel's off line (xoffcap) lengthens the turn-on, and the budget is the least gap, 1.30 ns.
     - flow_slack_slow, flow_slack_fast, flow_violations; ``make mux-bbm`` (Recorded runs)
   * - Z3
     - The input chopper sits in the feedback loop in every mode: a series 5 kOhm takes the phase margin at ss_cold, fast mode, 1.0 V, 10 pF from 77.8 to 71.0 degrees.
     - serious
     - CMOS lvt switches at the least length (NMOS w=5 l=0.15, PMOS w=5 l=0.35, two fingers each), below 5 kOhm over 0.2 to 1.4 V at ss_cold and at ff 1.62 V. The phase-margin rows run with chop low and the switches straight.
     - phase_margin, phase_margin_low_supply, core_phase_margin, pad_phase_margin; chop_input_current
   * - Z4
     - The folding-node choppers take the headroom of the folding sources and the summing mirror, whose cascode bias legs hold no switch.
     - serious
     - An always-on replica of one switch unit in each cascode bias leg (xd_pcas_switch, xd_ncas_switch, on while the bias runs), the switches sized from the fast-mode current at ss_cold, and ``make headroom-op`` rerun with them in: at least 33.1 mV of Vds - Vdsat on every device that carries current at tt, ss_cold and ff_hot.
     - loop_gain, gain_error; ``make headroom-op`` (Headroom)
   * - Z5
     - One xbm_n1 unit in the ring's bias leg runs the ring near 5.6 MHz, so f_ch would be about 2.8 MHz at tt.
     - serious
     - A leg of four xbm_n1 units (xosc_u1 to xosc_u4 in tap_bias); f_ch is 8.40 MHz at tt on the schematic ring.
     - chop_frequency at every corner; chop_supply
   * - C1
     - The folding choppers move their inner nodes' capacitance between the two cascode sources twice a period, which carries 2 f_ch C between the sides; with x1 0.8 V under drive the sources differ by 12.6 mV (top) and 2.9 mV (bottom) at tt, and the residual offset was 6.23 mV at tt on the extracted blocks.
     - serious
     - xcb_xa, fbot_a's crossed switch, drawn as four units at l = 0.9 um, so that its gate charge and its drop in the crossed phase carry the residual back at every corner (C4). The sigma left from the cascodes' mismatch stays out of reach (Chopper mode).
     - chop_function at every corner; chop_offset_sigma and chop_input_current (pending, records/chop_offset/); the mirror test's check that xcb_xa is long
   * - C2
     - With pd high the input chopper joins vin to vinn, which the output devices' leakage pulls to a rail, so the mux's off switches lose their reverse gate drive and the monitored nodes leak up to 15.4 nA at ff_hot.
     - serious
     - A power-down clamp on vinn in tap_core (xpd_sw on run, xpd_d1 and xpd_d2) holds it at 0.62 to 0.93 V (tt, ss_cold and ff_hot, 1.62 and 1.98 V, leak bench) on the leakage alone, so every chopper switch is reverse biased and vin floats as the mux sets it.
     - leakage_pd and mux_leakage at ff_hot, 1.62 and 1.98 V
   * - C3
     - xnc_b drawn longer than xnc_a left the summing mirror's halves at unequal drains: fast-mode gain error 0.155 % at ff, 1.62 V, 85 C.
     - serious
     - xnc_a and xnc_b alike; xcb_xa balances the residual.
     - gain_error_low_supply; make crossings
   * - C4
     - xcb_xa's drop, which follows the branch current, balanced the residual: with chop high the gain error reached 0.217 % at ss_cold.
     - serious
     - xcb_xa four units at l = 0.9 um: more gate charge, less drop.
     - chop_gain_error; make chop-gain-crossings

Recorded runs
-------------

These runs stand outside CI. Each was run once, on the schematic unless the command says otherwise, and its result is kept here.

=============================  ===============================================  ============================================================
Run                            Command                                          Result
=============================  ===============================================  ============================================================
offset, 300 samples at tt      ``make offset-300``                              sigma 1.27 to 1.66 mV over both modes and 0.3, 0.9, 1.3 V;
                                                                                the worst is fast = 0 at 0.3 V, against 4 mV
start-up device disabled       tests/faults/no_startup.patch on a copy,         t_start_us 40.1 in both modes at tt (the pad never enters
                               ``signoff sim signoff/tap.toml startup``         10 mV in either window), against 20 us; CI repeats it at
                                                                                every corner as the fault no_startup
handover reference on vss      tests/faults/handover_reference.patch on a copy  ugb_ratio 58.7 (fast = 0) and 62.5 (fast = 1) at ss_cold,
                               before the layout key, ``signoff sim             every one of the 49 levels crossing 0 dB; 1.67 to 2.31 at tt;
                               signoff/tap.toml loop --corner ss_cold``         1.22 to 1.32 at ff_hot, where the row still holds
loop under mismatch, ss_cold   ``make loop-mismatch`` (10 samples, extracted    least phase margin 76.3 degrees (low power, 30 pF, sample 7)
                               core, both modes, 10 and 30 pF)                  and largest ugb_ratio 1.22 (low power, sample 6), against 55
                                                                                degrees and 1.5
handover step, ss_cold         ``make handover-step`` (30 samples, extracted    sigma of the step 1.41 mV (low power) and 1.37 mV (fast),
                               core, both modes)                                largest 2.94 mV, against the 0.85 mV that every sample of
                                                                                gain_error_mismatch needs at ss_cold
mux turn-on and turn-off       ``make mux-bbm`` (bench/mux_bbm.sp at ss_cold    the gap between the later of the old channel's two switches
                               and ff_hot, extracted mux)                       turning off and the earlier of the new channel's two turning
                                                                                on: 1.303 ns at ff_hot and 2.200 ns at ss_cold (turn-on
                                                                                1.78 and 3.40 ns), with xoffcap lengthening the turn-on;
                                                                                1.30 ns is the decoder's budget in flow/tap_control.sdc
mux leakage under mismatch     ``make mux-leak-mismatch`` (30 samples, ff_hot   worst sample 0.053 nA (samples from 0.042 to 0.053 nA),
                               at 1.62 V, drawn mux in tap.toml)                against 1 nA; before X2, 9 of 30 samples were over 1 nA
low-power settling, ss_cold    ``signoff sim signoff/tap.toml settle --corner   9.22 us before the mirror units of X1, 7.49 us after, on the
                               ss_cold --at fast=0`` (extracted core)           extracted core, against 10 us and the 8 us target
output-branch headroom         ``make headroom-op`` (schematic, tt, ss_cold,    every output-branch device in saturation at the three
                               ff_hot and ff at 1.62 V, 85 C, choppers at rest  corners with the choppers' switches in, at least 38.4 mV
                               straight)                                        (Headroom); xdrv 68 mV into triode at ff, 1.62 V, fast
                                                                                mode, 1.4 V input
wiring between the blocks      ``make wire-loads`` (Magic extraction of the     vin 0.39 fF, out 21.6 fF, run 8.9 fF, boost 14.7 fF, on0 to
                               drawn macro less each block's own)               on3 10.9 to 14.9 fF, ch and chb 10.5 fF, osc_bias 11.0 fF;
                                                                                the values in cir/tap_analog.spice
control-net loads              ``make control-loads`` (extracted tap_analog,    on0 to on3 22.9 to 31.3 fF, run 55.6 fF, boost 95.5 fF, ch
                               each net swung from a buf_2 at tt)               38.6 fF, chb 38.3 fF; the set_load values of
                                                                                flow/tap_control.sdc
chopper residual at corners    ``signoff sim signoff/tap.toml chop_offset       nominal offset with chop high 0.02 to -0.37 mV at tt, 
                               --corner tt,ss_cold,ff_hot --samples 0 --at      -1.93 to -2.71 mV at ss_cold and 0.95 to 1.59 mV at
                               vin=0.3,0.9,1.3`` (extracted)                    ff_hot (Chopper mode)
model records                  ``make model-records`` (offset on the            offset sigma of 1,000 dice 1.06 to 1.72 mV; loop gain under
                               schematic at tt, the rest on the extracted       80 dB below 0.5 V at ff_hot (67 dB at 0.2 V in fast mode);
                               core at tt, ss_cold and ff_hot)                  pad error from released charge 0.48 mV at most (Model,
                                                                                Records)
=============================  ===============================================  ============================================================

Mirror units
------------

Each mirror is drawn from one unit, so the reference and its copies share finger width and length and the ratio is a count of fingers. The layout scripts record every device's unit, and tests/test_layout_mirrors.py checks each mirror below against the records and every schematic device against its drawing.

==========================================  =================  ======================
Mirror (reference, then copies)             Unit, W x L (um)   Fingers
==========================================  =================  ======================
xd_tail, xtail                              10 x 1             2, 16
xd_fold, xcp_sink, xcp_ncas, xfs_a, xfs_b   6 x 3              2, 2, 2, 20, 20
xd_sink, xcn_tail, xcn_pcas, xsink          6 x 1              1, 1, 1, 28
xd_pcas, xpc_a, xpc_b                       10 x 1 (lvt)       1, 16, 16
xd_ncas, xnc_a, xnc_b                       4 x 3              1, 10, 10
xbm_n1, xbm_n2, xref_u, xvr_u               5 x 4              2 each
==========================================  =================  ======================

xd_vref is not on the pair's unit. It is a copy of the PMOS pair's Vsg rather than a current mirror, and it keeps 5 um fingers against the pair's 12.5 um, which would need a 12.5 um row in tap_bias.

Gain error under mismatch
-------------------------

The row gain_error_mismatch asks every one of 30 mismatch samples, in both modes, to hold the gain error within 0.1% at tt and at ss_cold. The error comes from the step in offset where the tail moves from one pair to the other. A step of size D at a fraction h of the 0.2 to 1.4 V range tilts the best-fit slope by 6 D h (1 - h) / 1.2 V, which is 0.118% per mV at ss_cold, where the handover sits near 0.94 V. Every sample must therefore keep D below about 0.85 mV, which asks for a sigma of D near 0.35 mV over 60 samples.

The handover step was taken apart with ``make handover-step`` (the offset at 1.35 V less the offset at 0.3 V, 30 samples at ss_cold), by enlarging one device group at a time four times in area. Its sigma was 1.75 mV. The NMOS pair gives about 1.3 mV of it, the PMOS pair about 1.1 mV and the summing mirror about 0.5 mV. The folding sources give nothing, because they carry the same current in both regimes.

Each attempt below was run on the schematic with ``signoff sim signoff/tap.toml gain --corner tt`` and ``--corner ss_cold`` (30 samples in each mode), with the loop bench at ss_cold, ff_hot and ff at 1.62 V. The base design's figures come from the dc-sweep gain bench, which agrees with the ramp bench within 0.001% on the same sample.

=======  =====================================================  ======================  ======================  ============  ===============================================
Attempt  Change                                                 tt, worst (over 0.1%)   ss_cold, worst (over)   step sigma    Other rows
=======  =====================================================  ======================  ======================  ============  ===============================================
base     NMOS pair w=24 l=1                                     0.157% (3 of 60)        0.508% (37 of 60)       1.75 mV       least phase margin 57.7 deg (V1)
1        NMOS pair w=48 l=2, four times the area                0.105% (2 of 60)        0.328% (29 of 60)       1.30 mV       least phase margin 64.3 deg, ugb_ratio 1.26
2        as 1, and the summing mirror w=160 l=8                 0.093% (none)           0.330% (30 of 60)       1.24 mV       phase margin 48.1 deg at ff 1.62 V, fast, 10 pF
3        as 1, and the PMOS pair w=600 l=1                      0.124% (1 of 60)        0.255% (23 of 60)       0.90 mV       phase margin 59.6 deg, ugb_ratio 1.37
=======  =====================================================  ======================  ======================  ============  ===============================================

With the mux, core and pad extracted, the sign-off run (``signoff run signoff/tap.toml --only spec``) gives 0.363 % at ss_cold in fast mode (sample 25), with 26 of 60 samples over 0.1 % at ss_cold and 2 of 60 at tt (0.122 %), on the design with xcb_xa and its held-off twin as four units at l = 0.9 um (the spec check of a CI run, ``make test``). The row carries the out_of_reach key, which names the three attempts' records in records/gain_error_mismatch/, and it stays printed as unmet with this figure.

Attempt 1 is built, because it keeps every binding row with the margin that extraction needs. Attempt 2 loses the phase margin to the mirror's gate pole, and attempt 3 gives up the 60 degrees kept for extraction and a third of the Gm flatness budget for a row that it still misses in a third of the samples. Closing the row needs about four times less step, that is about 16 times the area of both pairs and the mirror, with gate capacitance that neither the folding nodes nor the input source can carry. The row stays unmet and listed with the figure of the built design.
