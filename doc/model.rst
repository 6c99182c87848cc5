Model
=====

The model in model/ describes the buffer with the equations of a two-stage Miller amplifier, a first-order input network, the pad's series resistor and load, and the mux's released charge. Its parameters are measured at the corner being judged by block runs on the netlist that signoff hands to the bench, which holds the extracted core. No parameter is typed in. ``signoff run signoff/tap.toml`` runs it as the command bench ``model`` (``python3 -m model.bench``) at tt, ss_cold and ff_hot, and the same bench runs the transistors' own settling, so the model's settling time is compared with a simulation made in the same run.

Block runs
----------

Every deck is written by model/decks.py and includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST and nothing else. The top level (decoder, mux, core, pad and the top level's wire estimates) is built from the listed cells in the deck itself, because a deck that included cir/tap_top.spice first would keep the schematic core. Each run's command.log names the origin that signoff gives tap_core.

==============  ======================================================  ===============================================
Run             What it does                                            Parameters
==============  ======================================================  ===============================================
stage           loop opened at vinn as in the loop bench, with large    gm1 and the folding nodes' pole, g1 and c1 at
                capacitors that hold drive or out at ac ground, at ten  drive, Cc and Rz, gm2, g2 and c2 at out, the pad
                input levels from 0.2 to 1.4 V in each mode             branch (Rs and the load behind it), the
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

and the loop gain is -vo/vinn. pm_deg is the least phase margin over the ten levels, both modes and 10 and 30 pF (Cpad from the runs at 10 pF plus 20 pF).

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

The table comes from the CI run of ``signoff run signoff/tap.toml`` on the extracted core (see the datasheet's Runs). model_settle holds settle_error_pct to 15% at every corner, and model_phase_margin holds pm_deg to 55 degrees.

.. include:: model_agreement.rst

Records
-------

The records below are too long for CI. Each comes from ``make model-records``, which runs the commands in the table, and the results are those of the run named there. Their files stand in the run folder under build/signoff/records.sim.*.

.. include:: model_records.rst
