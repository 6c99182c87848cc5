Model
=====

The model in model/ describes the buffer with the equations of a two-stage Miller amplifier, a first-order input network, the pad's series resistor and load, and the mux's released charge. Its parameters are measured at the corner being judged by block runs on the netlist that signoff hands to the bench, which holds the extracted mux, core and pad. No parameter is typed in. ``signoff run signoff/tap.toml`` runs it as the command bench ``model`` (``python3 -m model.bench``) at tt, ss_cold and ff_hot, and the same bench runs the transistors' own settling, so the model's settling time is compared with a simulation made in the same run.

Block runs
----------

Every deck is written by model/decks.py and includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST and nothing else. The top level (decoder, mux, core, pad and the wire loads between the blocks) is built from the listed cells in the deck itself, because a deck that included cir/tap_top.spice first would keep the schematic blocks. The wire loads are read from the wiring subcircuit of cir/tap_analog.spice, so the model and the benches share one set of values. Each run's command.log names the origin that signoff gives tap_core.

==============  ======================================================  ===============================================
Run             What it does                                            Parameters
==============  ======================================================  ===============================================
stage           loop opened at vinn as in the loop bench, with large    gm1 and the folding nodes' pole, g1 and c1 at
                capacitors that hold drive or out at ac ground, at      drive, Cc and Rz, gm2, g2 and c2 at out, the pad
                seven input levels from 0.2 to 1.4 V in each mode       branch (Rs and the load behind it), the
                                                                        operating point
slew            drive and out held at their balanced levels, input      rise and fall currents of the first stage, the
                0.3 V above and below out, then drive at vdd            output stage's sink current
follower        closed loop, ac from the source, and .noise with a      input time constant of source, mux and input
                noiseless source resistor                               capacitance, input-referred noise density
charge          channel 0 opened with no other channel on               step that the released charge leaves on vin
settle          the settle bench's eight fast-mode steps on the         the transistors' settling time
                transistors
==============  ======================================================  ===============================================

The first stage's gm is measured from vinn, with vinp behind its real source, because the pairs carry part of the loop's signal onto vinp. Cc, Rz and the first stage's pole are fitted at the loop's crossover frequency, where the phase margin is made, and the fit is repeated as the crossover moves.

Equations
---------

Loop gain (model/loop.py). With vinp at ac ground and a unit signal at vinn, the node equations are

.. code-block:: text

   drive:  (g1 + s c1) vd + (vd - vz)/Rz           = gm1(s) vinn,  gm1(s) = gm1 / (1 + s/p1)
   zero:   (vz - vd)/Rz + s Cc (vz - vo)           = 0
   out:    (g2 + s c2) vo + s Cc (vo - vz) + (vo - vp)/Rs + gm2 vd = 0
   pad:    (vp - vo)/Rs + s Cpad vp                 = 0

and the loop gain is -vo/vinn. pm_deg is the least phase margin over the seven levels, both modes and 10 and 30 pF (Cpad from the runs at 10 pF plus 20 pF).

Settling (model/settling.py). The state is vin, drive, the voltage across Cc, out, pad and the first stage's current i1:

.. code-block:: text

   dvin/dt  = (vsrc - vin) / tau_in
   c1 dvd/dt = i1 - g1 (vd - vd0) - icc,            icc = (vd - vz)/Rz
   Cc dvq/dt = icc
   c2 dvo/dt = iout + icc - g2 (vo - vo0) - (vo - vp)/Rs
   Cpad dvp/dt = (vo - vp)/Rs
   di1/dt   = (-I tanh(gm1 (vin - vo)/I) - i1) p1

I is the rise current when vin is above out and the fall current otherwise, so the first stage slews at I/Cc and then settles linearly. The output device follows a square law about its operating point against a fixed sink, iout = Isink ((1 + (vd0 - vd)/Vov)^2 - 1) with Vov = 2 Isink/gm2, and cannot go below -Isink. Each step starts from the steady state at its first level and runs on the parameters of its last level. The waveform is judged by measure/settle.py exactly as the settle bench's.

Gain error (model/gain_error.py). The follower's output at each level is v A0/(1 + A0) plus its systematic offset, with A0 = gm1 gm2/(g1 g2), and the error is 100 abs(slope - 1) of the least-squares line. An offset step D at a fraction h of the 0.2 to 1.4 V range tilts that slope by 6 D h (1 - h)/1.2 V.

Offset (model/offset.py). Each transistor's threshold has the kit's sigma, its mismatch coefficient over the root of W L. The offset record raises each transistor's threshold in turn by 5 mV and takes the change at out as its sensitivity. A block's sigma is the root sum of the squares of its transistors' sigmas times their sensitivities, and 1,000 dice draw each block independently.

Charge injection (model/charge_injection.py). The opened switch leaves its released charge on vin as a step, which vin holds through the break-before-make gap of 1 ns. The new switch then takes its own channel charge, and the sum decays with the input time constant. The pad follows through one pole at the unity-gain bandwidth.

Noise (model/noise.py). The input-referred density of the follower run is interpolated in log-log, and its rms value over a band is the root of the integral of the power density.

Agreement with the transistors
------------------------------

The table comes from ``signoff run signoff/tap.toml --only spec``, the spec check of CI, on the extracted mux, core and pad (see the datasheet's Runs). model_settle holds settle_error_pct to 15% at every corner, and model_phase_margin holds pm_deg to 55 degrees.

======================================  ==========  ==========  ==========
Figure                                  tt          ss_cold     ff_hot
======================================  ==========  ==========  ==========
settling time, model (us)               0.392       0.559       0.303
settling time, transistors (us)         0.372       0.564       0.324
settle_error_pct (at most 15)           5.36        0.83        6.43
pm_deg, model (at least 55)             63.4        69.0        61.8
least phase margin, loop bench (deg)    67.4        69.9        65.4
gain error, model (%)                   0.0248      0.0250      0.0386
noise at 10 kHz and 0.9 V (nV/rtHz)     97.8        90.2        96.0
noise, 10 Hz to 1 MHz (uV rms)          46.1        44.1        45.4
released charge, step on vin (mV)       4.34        2.14        4.74
released charge, pad peak (mV)          0.73        0.39        0.74
======================================  ==========  ==========  ==========

The model's least phase margin lies 0.9 to 4.0 degrees below the loop bench's at each corner, and both fall in low-power mode at 30 pF, except the loop bench's at ss_cold, which falls in fast mode at 10 pF. The model's gain error rests on seven operating points, where the gain bench fits a slow ramp, so it reads higher than the bench at ff_hot. The step that the released charge leaves on vin is larger on the drawn mux than on its schematic (4.5 against 1.3 mV at tt, from the model bench on each), and the pad's peak stays under 1 mV at every corner.

Under the planted faults the model moves with the transistors. With a strap across the fast-mode nulling resistor (nulling_short) its phase margin falls to 37.2 degrees at ff_hot, and the transistors' to 33.1 degrees at ff_hot and 1.62 V (phase_margin_low_supply). With one fast-mode Cc unit left out (cc_slip) the model keeps 57.7 degrees at ff_hot and the transistors 59.2 degrees, so neither row can catch that slip (runs of the patched copies with ``signoff sim signoff/tap.toml loop model``).

Records
-------

The records below are too long for CI. Each was run once with the command in its row of the table below, and ``make model-records`` runs them all. Their files stand in the run folder under build/signoff/records.sim.*.

The offset record runs on the schematic core, because the extracted devices carry no block names. The others run on the extracted mux, core and pad at each corner. Each record's full table is written to the run folder (offset_record.txt, linearity_record.txt, noise_record.txt and charge_record.txt).

====================  =================================================================  ==========================
Record                Command                                                            Run
====================  =================================================================  ==========================
offset                ``signoff sim records/records.toml model_offset --corner tt        tt, schematic core
                      --schematic``
linearity, noise,     ``signoff sim records/records.toml model_records --corner C``      tt, ss_cold and ff_hot,
charge injection                                                                         extracted blocks
====================  =================================================================  ==========================

Offset
~~~~~~

1,000 dice at each level and mode, from the block sigmas of tap_core's three blocks. The input stage carries almost all of it, the bias block 0.06 mV at most and the output stage 0.001 mV. The 300-sample transistor run (``make offset-300``, Design review, Recorded runs) gave 1.27 to 1.66 mV over the same cases on the core before its mirror units were made equal, and the 30-sample offset_sigma row of the spec check of a CI run (``make test``) gives 1.13 to 1.67 mV on the design with xcb_xa as four units at l = 0.9 um.

=====  ===========  ===============  ===============  ==========  ==========  ===============
Level  Mode         Systematic (mV)  Input stage      Sigma (mV)  Worst of    Dice beyond
                                     sigma (mV)                   1,000 (mV)  4 mV
=====  ===========  ===============  ===============  ==========  ==========  ===============
0.3    fast         0.35             1.64             1.68        5.60        2.0 %
0.9    fast         0.30             1.63             1.67        5.51        2.1 %
1.3    fast         0.22             1.15             1.18        3.90        0
0.3    low power    0.99             1.71             1.75        6.50        4.8 %
0.9    low power    0.89             1.69             1.74        6.35        4.5 %
1.3    low power    0.81             1.59             1.64        5.96        3.2 %
=====  ===========  ===============  ===============  ==========  ==========  ===============

Every sigma is within the specification's 4 mV. Single dice beyond 4 mV are expected at 2.3 sigma and are not what the row judges.

Linearity
~~~~~~~~~

The follower's transfer from 0.05 V to vdd - 0.05 V in 50 mV steps, from the loop gain and the systematic offset at each level. The deviation from the best-fit line and the gain error are taken over 0.2 to 1.4 V.

=======  =========  ====================  ================  =================  ==============
Corner   Mode       Loop gain above       Deviation,        Gain error (%)     Systematic
                    80 dB (V)             0.2 to 1.4 V                         offset (mV)
                                          (mV)
=======  =========  ====================  ================  =================  ==============
tt       fast       0.15 to 1.60          0.035             0.012              0.20 to 0.38
tt       low power  0.10 to 1.65          0.181             0.021              0.61 to 1.03
ss_cold  fast       0.10 to 1.45          0.011             0.006              0.10 to 0.16
ss_cold  low power  0.10 to 1.50          0.074             0.027              0.28 to 0.54
ff_hot   fast       0.20 to 1.65          0.275             0.025              0.46 to 0.98
ff_hot   low power  0.20 to 1.75          0.191             0.030              1.31 to 1.78
=======  =========  ====================  ================  =================  ==============

The plan asks for a loop gain above 80 dB over 0.2 to 1.4 V at every corner, and the record meets it everywhere. ff_hot is the closest case, with 81.7 dB in fast mode and 81.6 dB in low-power mode at 0.2 V, as the loop bench's loop_gain row also reads. Before the headroom repair (Design review, X3) it fell to 67 dB there. Toward either rail the loop gain falls below 80 dB within 0.2 V of vss and within 0.17 to 0.33 V of vdd.

Noise spectrum
~~~~~~~~~~~~~~

Input-referred density of the follower in fast mode at 0.9 V, with a noiseless source resistor. The flicker corner lies near 100 kHz.

Densities are in nV/rtHz and the integrals in uV rms.

=======  ======  ======  ======  ======  ======  ========  ============  =============
Corner   1 Hz    100 Hz  10 kHz  1 MHz   10 MHz  1-150 Hz  10 Hz-1 MHz   1 Hz-10 MHz
=======  ======  ======  ======  ======  ======  ========  ============  =============
tt       4602    648     97.6    38.6    75.4    12.5      46.1          182
ss_cold  4235    594     89.6    37.7    79.2    11.5      43.6          186
ff_hot   4527    635     95.8    37.9    74.0    12.3      45.4          174
=======  ======  ======  ======  ======  ======  ========  ============  =============

At tt the density at 0.3 V is 99.0 nV/rtHz at 10 kHz, as the noise bench gives for noise_10k, and the summing mirror gives 93% of it (Noise). The rise above 1 MHz is the loop's peaking near its unity-gain frequency.

Charge injection
~~~~~~~~~~~~~~~~

Four channels held at 0.3, 0.7, 1.0 and 1.3 V, and every one of the 12 changes between them. The released step is what the opened switch leaves on vin, and the pad's peak follows through the buffer's bandwidth.

=======  ===========================  ======================  =================================
Corner   Released step (mV)           Largest pad peak (mV)   Longest time to 10 uV (ns)
=======  ===========================  ======================  =================================
tt       -4.54 to -1.35               0.640 (1.0 to 0.7 V)    115
ss_cold  -1.99 to -0.28               0.328 (0.7 to 1.0 V)    130
ff_hot   -6.40 to -2.75               0.946 (1.0 to 0.3 V)    94
=======  ===========================  ======================  =================================

The pad's error from the released charge is under 1 mV and is gone within 0.13 us, well inside the settling time of any channel change. The drawn mux leaves a larger step on vin than its schematic, and the step is larger than before the mux's PMOS switches were lengthened for the leakage (0.95 mV at tt on the schematic mux of that time).
