kansa-tap datasheet
===================

kansa-tap is an analog test-and-monitor buffer for SKY130. It puts any one of four internal nodes of a biopotential chip on a single pad, where a production tester or a bench probe can watch it. The selected node passes through a 4:1 transmission-gate mux into a unity-gain buffer with rail-to-rail input, and the buffer drives the pad through a 2 kOhm series resistor with diode-connected MOS clamps. The buffer's first stage is a folded cascode with complementary NMOS and PMOS input pairs, and a current switch hands the tail current from one pair to the other, so the stage's Gm and the unity-gain bandwidth stay flat through the handover. A Miller-compensated common-source stage drives the output, and a beta multiplier with its start-up makes every bias line. A small decoder turns the static pins into switch and bias controls. The buffer settles to 0.1 % into 10 pF within 1 us in fast mode and within 10 us in low-power mode.

Pins
----

=======  =================  ===========================================================
Pin      Direction          Function
=======  =================  ===========================================================
vdd      supply             1.62 to 1.98 V
vss      supply             ground
in0      analog in          monitored node 0
in1      analog in          monitored node 1
in2      analog in          monitored node 2
in3      analog in          monitored node 3
pad      analog out         bond pad
sel0     static digital in  channel select, low bit
sel1     static digital in  channel select, high bit
fast     static digital in  1 selects fast mode, 0 low-power mode
pd       static digital in  1 powers everything down and opens every mux switch
chop     static digital in  1 chops the input stage in low-power mode (Chopper mode)
=======  =================  ===========================================================

====  ====  ================
sel1  sel0  Node on the pad
====  ====  ================
0     0     in0
0     1     in1
1     0     in2
1     1     in3
====  ====  ================

The mux is break-before-make, so two nodes are not shorted together during a change of channel.

Operating conditions
--------------------

========================================  =====  =====  =====  ====
Parameter                                 Min    Typ    Max    Unit
========================================  =====  =====  =====  ====
supply, vdd                               1.62   1.8    1.98   V
temperature                               -40    27     85     C
input level of the selected node          0.2           1.4    V
source impedance of a monitored node             10            kOhm
load at the pad                           10            30     pF
========================================  =====  =====  =====  ====

Modes
-----

Fast mode multiplies by 8 the reference current that the bias block hands to its bias lines. Low-power mode keeps the low current and switches a second 6 pF Miller capacitor in beside the first. No current source in the signal path is split or gated, and the beta multiplier runs the same in both modes, so the mode can be changed while the buffer runs. With pd high every bias line goes to its off rail, the start-up is disabled, every mux switch is open, and with the pad floating a clamp holds the buffer's inverting input at 0.62 to 0.93 V (tt, ss_cold and ff_hot, 1.62 and 1.98 V, leak bench) so that the input chopper's switches stay reverse biased.

==  ====  ==========  ==================  ======================  ===========================
pd  fast  Mode        Miller capacitance  Supply current at tt    Unity-gain bandwidth at tt
==  ====  ==========  ==================  ======================  ===========================
0   1     fast        6 pF                247 uA                  5.4 to 6.4 MHz
0   0     low power   12 pF               33.1 uA                 0.61 to 0.75 MHz
1   x     power-down  none                leakage only            none
==  ====  ==========  ==================  ======================  ===========================

The supply currents and bandwidths come from the sign-off run on the extracted blocks. A bandwidth is the range over inputs of 0.2 to 1.4 V at 10 pF.

Chopper mode
~~~~~~~~~~~~

With chop high, fast low and pd low, the decoder starts a ring oscillator and divides its clock by 2 into complementary phases at f_ch (8.39 MHz at tt on the schematic ring, 6.25 MHz at ss_cold and 9.75 MHz at ff_hot). The input stage then chops its pairs, folding sources and summing mirror, so their offset and the step between the pairs' offsets at the handover move to f_ch. The pad carries a ripple at f_ch (0.852 mV peak to peak at most at tt over 30 mismatch samples), so with chop high the 0.1 % settling band and the gain error are judged on the pad's mean over whole chopper periods. With the ring running, the gain error with chop high is at most 0.0199 % (ff_hot) at the three corners on the extracted blocks (chop_gain_error, 13 levels from 0.2 to 1.4 V) and at most 0.0548 % (ss, 1.62 V, 85 C) at the ten crossings of the supply ends and temperature ends with tt, ss and ff devices on the schematic (Crossings). Fast mode is never chopped, and with chop low, fast high or pd high the oscillator is stopped and every chopper switch rests in its straight position, where the specification's rows are met.

.. table:: Chopper mode at tt, low-power mode, chop high, sign-off run on the extracted blocks (project rows)

   ==================  ==================  ===========================================
   Row                 Limit               Extracted
   ==================  ==================  ===========================================
   chop_offset_sigma   at most 0.1 mV      0.791 mV (1.3 V), 0.664 and 0.736 at 0.3, 0.9 V
   chop_input_current  at most 1 nA        24.2 nA (1.3 V, sample 1)
   chop_ripple         at most 2 mV        0.852 mV (0.9 V, sample 23)
   chop_supply         at most 40 uA       42.5 uA (1.3 V), of which the chopper 9.4 uA
   chop_frequency      5 to 20 MHz         8.39 MHz (6.25 at ss_cold, 9.75 at ff_hot)
   chop_function       at most 5 mV        1.01 mV (0.260 at ss_cold, 2.74 at ff_hot)
   chop_gain_error     at most 0.1 %       0.0057 % (0.0080 at ss_cold, 0.0199 at ff_hot)
   ==================  ==================  ===========================================

chop_gain_error's figures come from the spec check of a CI run (``make test``), and the three chop_offset rows from ``signoff sim signoff/tap.toml chop_offset --corner tt``, on the same extracted blocks; the same CI run gives the three chop_offset rows alike.

How the mode works, its budgets and what it does not yet meet (offset sigma 0.791 mV against the project's 0.1 mV, 24.2 nA drawn from the node against 1 nA, and 42.5 uA of supply against 40 uA) are in the document Chopper mode.

Performance
-----------

Each table gives a sign-off row at the three corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 C, resistors and capacitors low). The title of each table gives the specification's limit, or the project's own where it says project row. A corner's value is the worst over the cases that the row runs there, and the case is named in parentheses. The pad carries 10 pF unless a table says otherwise.

The extracted column comes from the sign-off run, where the mux, the core (tap_bias, tap_input_stage and tap_output_stage) and the pad are each extracted from their layouts, joined by the wire loads taken from the extraction of the whole drawn macro, and the decoder is simulated from its netlist of kit cells. The schematic column comes from the schematic run of the drawn-macro stage, before the choppers and the power-down clamp were added, and was not rerun with them; it kept only the worst value over the corners, so that column is filled on the worst line and on rows that run at a single corner. The model column comes from the command bench model in the same sign-off run, whose parameters are measured by block runs on the extracted blocks at that corner (Model in doc/model.rst). A dash marks a value that no run gives. Every run is listed under Runs.

Settling
~~~~~~~~

.. table:: Settling to 0.1 % at the pad in fast mode, worst of the eight steps, us (at most 1 us)

   =======  =========  =====================  ===============
   Corner   Schematic  Extracted              Model
   =======  =========  =====================  ===============
   tt       –          0.372 (fast)           0.392
   ss_cold  –          0.564 (fast)           0.559
   ff_hot   –          0.324 (fast)           0.303
   worst    0.537      0.564 (ss_cold, fast)  0.559 (ss_cold)
   =======  =========  =====================  ===============

.. table:: Settling to 0.1 % at the pad in low-power mode, worst of the eight steps, us (at most 10 us)

   =======  =========  =========================  =====
   Corner   Schematic  Extracted                  Model
   =======  =========  =========================  =====
   tt       –          4.94 (low power)           –
   ss_cold  –          7.48 (low power)           –
   ff_hot   –          3.41 (low power)           –
   worst    7.19       7.48 (ss_cold, low power)  –
   =======  =========  =========================  =====

.. table:: Settling of the whole drawn macro to 0.1 % at the pad in fast mode, worst of the eight steps, us (at most 1 us, macro sign-off run)

   =======  =========  =====================  =====
   Corner   Schematic  Extracted              Model
   =======  =========  =====================  =====
   tt       –          0.372 (fast)           –
   ss_cold  –          0.564 (fast)           –
   ff_hot   –          0.324 (fast)           –
   worst    –          0.564 (ss_cold, fast)  –
   =======  =========  =====================  =====

The eight steps are 0.3 to 1.3 V and back, then 0.3 V up through 0.7, 1.0 and 1.3 V and back down through 1.0 and 0.7 to 0.3 V, each from a 10 kOhm source with a 10 ns edge. Each step has a window of 3 us in fast mode and 30 us in low-power mode. Settling is timed from the start of the source's edge to the pad's last entry into a band of 0.1 % of the step around its settled value.

Accuracy
~~~~~~~~

.. table:: Gain error, 100 abs(slope - 1) of the best-fit line of pad against source over 0.2 to 1.4 V, % (at most 0.1 %)

   =======  =========  ==========================  ===============
   Corner   Schematic  Extracted                   Model
   =======  =========  ==========================  ===============
   tt       –          0.0185 (low power)          0.0248
   ss_cold  –          0.0263 (low power)          0.0250
   ff_hot   –          0.0285 (low power)          0.0386
   worst    0.0282     0.0285 (ff_hot, low power)  0.0386 (ff_hot)
   =======  =========  ==========================  ===============

.. table:: Input offset sigma of 30 mismatch samples, untrimmed, at 0.3, 0.9 and 1.3 V, mV (at most 4 mV)

   =============  =========  =======================  =======================
   Corner         Schematic  Extracted                Model
   =============  =========  =======================  =======================
   tt, fast       –          1.58 (0.3 V)             1.68 (0.3 V)
   tt, low power  –          1.67 (0.3 V)             1.75 (0.3 V)
   worst          1.73       1.67 (low power, 0.3 V)  1.75 (low power, 0.3 V)
   =============  =========  =======================  =======================

.. table:: Gain error under mismatch, every one of 30 samples in each mode, % (at most 0.1 %, project row)

   =======  =========  ======================================  =====
   Corner   Schematic  Extracted                               Model
   =======  =========  ======================================  =====
   tt       –          0.122 (fast, sample 18), 2 of 60 over   –
   ss_cold  –          0.363 (fast, sample 25), 26 of 60 over  –
   worst    0.331      0.363 (ss_cold, fast, sample 25)        –
   =======  =========  ======================================  =====

.. table:: Function, worst pad error against the selected node at a window's end, every channel and both modes, mV (at most 5 mV)

   =======  =========  ==============  =====
   Corner   Schematic  Extracted       Model
   =======  =========  ==============  =====
   tt       0.858      1.01            –
   ss_cold  –          0.260           –
   ff_hot   –          2.74            –
   worst    1.29       2.74 (ff_hot)   –
   =======  =========  ==============  =====

The function bench runs the whole IP from a 10 us supply ramp through every channel in fast mode, a change to low-power mode with a window of chop high on in3, back to fast mode, a power-down and a return to another channel. The chopped window is judged on the pad's mean over each chopper period: 1.01 mV at tt, 0.260 mV at ss_cold and 2.74 mV at ff_hot (chop_function); it is the worst window at every corner.

Stability
~~~~~~~~~

.. table:: Highest over lowest unity-gain bandwidth over 0.2 to 1.4 V (at most 1.5)

   =======  =========  ===========================  =====
   Corner   Schematic  Extracted                    Model
   =======  =========  ===========================  =====
   tt       –          1.24 (low power, 10 pF)      –
   ss_cold  –          1.21 (low power, 10 pF)      –
   ff_hot   –          1.13 (fast, 10 pF)           –
   worst    1.24       1.24 (tt, low power, 10 pF)  –
   =======  =========  ===========================  =====

.. table:: Least phase margin over 0.2 to 1.4 V, both modes, 10 and 30 pF, degrees (at least 55)

   =======  =========  ===============================  =============
   Corner   Schematic  Extracted                        Model
   =======  =========  ===============================  =============
   tt       –          67.4 (low power, 30 pF)          63.4
   ss_cold  –          69.9 (fast, 10 pF)               69.0
   ff_hot   –          65.4 (low power, 30 pF)          61.8
   worst    65.3       65.4 (ff_hot, low power, 30 pF)  61.8 (ff_hot)
   =======  =========  ===============================  =============

.. table:: Least phase margin with ff devices at 1.62 V and 85 C, both modes, 10 and 30 pF, degrees (at least 55, project row)

   ================  =========  ==================  =====
   Corner            Schematic  Extracted           Model
   ================  =========  ==================  =====
   ff, 1.62 V, 85 C  64.3       61.1 (fast, 10 pF)  –
   ================  =========  ==================  =====

.. table:: Least low-frequency loop gain over 0.2 to 1.4 V at 0.1 Hz, 10 pF, dB (at least 80, project row)

   =======  =========  ==========================  =====
   Corner   Schematic  Extracted                   Model
   =======  =========  ==========================  =====
   tt       –          88.4 (low power, 10 pF)     –
   ss_cold  –          87.7 (low power, 10 pF)     –
   ff_hot   –          80.2 (fast, 10 pF)          –
   worst    81.6       80.2 (ff_hot, fast, 10 pF)  –
   =======  =========  ==========================  =====

.. table:: Least phase margin of the core alone into the pad cell, both modes, 10 and 30 pF, degrees (at least 55, core sign-off run)

   =======  =========  ===============================  =====
   Corner   Schematic  Extracted                        Model
   =======  =========  ===============================  =====
   tt       –          67.4 (low power, 30 pF)          –
   ss_cold  –          70.8 (low power, 30 pF)          –
   ff_hot   –          65.4 (low power, 30 pF)          –
   worst    –          65.4 (ff_hot, low power, 30 pF)  –
   =======  =========  ===============================  =====

.. table:: Least phase margin with the drawn pad cell between out and the load, both modes, 10 and 30 pF, degrees (at least 55, pad sign-off run)

   =======  =========  ===============================  =====
   Corner   Schematic  Extracted                        Model
   =======  =========  ===============================  =====
   tt       –          67.7 (low power, 30 pF)          –
   ss_cold  –          71.4 (low power, 30 pF)          –
   ff_hot   –          65.2 (low power, 30 pF)          –
   worst    –          65.2 (ff_hot, low power, 30 pF)  –
   =======  =========  ===============================  =====

The loop is opened at vinn, the buffer's inverting input, and the loop gain is taken at 34 input levels, in 100 mV steps up to 0.7 V and 25 mV steps from there through the handover to 1.4 V, from 0.1 Hz, below the dominant pole. The core's own loop bench takes 49 levels in 25 mV steps. The pad's bench is the loop bench with the drawn pad cell and the other blocks from their schematics.

Supply, leakage and start-up
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. table:: Supply current at tt, largest over idle windows at 0.3, 0.9 and 1.3 V, uA (at most 350 uA fast, 40 uA low power)

   =============  =========  =========  =====
   Mode           Schematic  Extracted  Model
   =============  =========  =========  =====
   fast           247        247        – 
   low power      33.1       33.1       – 
   =============  =========  =========  =====

.. table:: Leakage drawn from any monitored node with pd high and the pad floating (10 pF), nodes at 0.2 or 1.4 V in all 16 patterns, nA (at most 1 nA)

   ==============  =========  =========  =====
   Corner          Schematic  Extracted  Model
   ==============  =========  =========  =====
   ff_hot, 1.62 V  0.0467     0.0592     –
   ff_hot, 1.98 V  0.00136    0.00277    –
   ==============  =========  =========  =====

The figure holds with the pad floating or held low. With the pad held near vdd while pd is high, a node at 0.2 V sources more than 1 nA, because vinn then follows the pad onto vin.

The mux's own sign-off run gives the same figures on the drawn mux alone (mux_leakage, 0.0589 nA at 1.62 V), and 30 mismatch samples at ff, 1.62 V, 85 C read 0.053 nA at most (``make mux-leak-mismatch``).

.. table:: Start-up, the longer of the times from the end of a 100 us supply ramp and from pd falling to the pad's last entry into 10 mV of the input, us (at most 20 us)

   =======  =========  =========================  =====
   Corner   Schematic  Extracted                  Model
   =======  =========  =========================  =====
   tt       –          3.81 (low power)           –
   ss_cold  –          9.19 (low power)           –
   ff_hot   –          1.51 (low power)           –
   worst    9.29       9.19 (ss_cold, low power)  –
   =======  =========  =========================  =====

Noise
~~~~~

.. table:: Input-referred noise at 10 kHz in fast mode, largest of the three input levels, nV/rtHz (stretch goal, at most 40)

   =======  =========  ===================  ============
   Corner   Schematic  Extracted            Model
   =======  =========  ===================  ============
   tt       –          99.2 (fast)          97.8 (0.9 V)
   ss_cold  –          105 (fast)           90.2 (0.9 V)
   ff_hot   –          96.0 (fast)          96.0 (0.9 V)
   worst    105        105 (ss_cold, fast)  97.8 (tt)
   =======  =========  ===================  ============

The source resistor is noiseless in the noise bench, so the figure is the IP's own. The model's figure is its follower run's density at 0.9 V, interpolated at 10 kHz.

Model agreement
~~~~~~~~~~~~~~~

The Python model must match the transistors' fast-mode settling time within 15 %, and a project row holds the phase margin that the model predicts to at least 55 degrees.

==================  ======================  =================  =======  =======  =======
Row                 Figure                  Limit              tt       ss_cold  ff_hot
==================  ======================  =================  =======  =======  =======
model_settle        model.settle_error_pct  at most 15 %       5.36     0.834    6.43
model_phase_margin  model.pm_deg            at least 55 deg    63.4     69.0     61.8
==================  ======================  =================  =======  =======  =======

The model's offset sigma comes from its offset record (1,000 dice from the block sigmas, on the schematic core at tt), and the other model figures come from the sign-off run. The transistors' settling time that model_settle compares with is simulated by the model bench itself on the settle bench's fast-mode steps.

Decoder
~~~~~~~

The decoder tap_control is synthesised to sky130_fd_sc_hd cells and checked in two ways. Its self-checking Icarus testbench runs every ordered change between the input combinations, pd forcing every output off, at most one channel on at any time, the chopper clock divided into ch and chb (their order and duty cycle, and their stop in the straight position whenever chop, fast or pd ends chopping), and a reset test that drives every input but pd unknown with pd high. The stock ORFS flow places and routes it at the slow (ss, -40 C, 1.60 V) and fast (ff, 100 C, 1.95 V) Liberty corners with a 5 % derate. The static pins are timed against a budget of 1.30 ns, the mux's least gap between the old channel's two switches turning off and the new channel's two turning on (1.303 ns at ff_hot on the extracted mux, ``make mux-bbm``), since a pin change must settle the switch drivers before the mux closes the new channel. clk is timed at 50 ns, under the ring's shortest period (19.64 MHz at ff_hot on the schematic). Each control net carries the load that the extracted macro puts on it (``make control-loads``).

==================  ===================  ==========
Row                 Limit                Value
==================  ===================  ==========
logic_bench         0 failed checks      0 of 23,223
flow_slack_slow     at least 0 ns        0.207 ns
flow_slack_fast     at least 0 ns        0.946 ns
flow_violations     0                    0
==================  ===================  ==========

Area
~~~~

Area is reported and has no limit. Each figure is the bounding box of the drawn cell.

==========  =================  ===========
Cell        Size (um)          Area (um2)
==========  =================  ===========
tap_core    140.0 x 296.4      41,489
tap_mux     23.6 x 61.8        1,458
tap_pad     20.0 x 45.0        900
tap_analog  171.6 x 302.4      51,883
==========  =================  ===========

The macro takes 1.18 times the area of its three blocks. It is placed as one block with its LEF abstract (build/lef/tap_analog.lef), which obstructs the whole macro on li1 to met4 except where a pin is reached, and met5 over the mux and the input stage. The inputs in0 to in3 are on met2 at the left edge, on0 to on3 (met2), run, boost, ch, chb and osc_bias (met3) at the top edge, pad on wide met4 at the right edge, vss on a met3 strap along the bottom and vdd on a met4 bar along the top.

Figures
-------

.. figure:: plots/ugb_flatness.png

   Unity-gain bandwidth against input level at 10 pF in both modes, at tt, ss_cold and ff_hot, from the sign-off run on the extracted mux, core and pad. The bump near 1.3 V at tt and near 1.0 V at ss_cold is the handover between the pairs. At ff_hot the switch's reference lies above the input range, so the PMOS pair carries the whole tail and the ratio is set by the fall toward 0.2 V.

.. figure:: plots/settling.png

   The 0.3 to 1.3 V step and the step back at tt in both modes, from the sign-off run on the extracted mux, core and pad, with the time of each step's last entry into the 0.1 % band marked.

.. figure:: plots/bode.png

   Loop gain and phase at tt with the input at 0.9 V, in both modes at 10 and 30 pF, from the sign-off run on the extracted mux, core and pad. The legend gives each case's unity-gain frequency and phase margin.

.. figure:: plots/noise.png

   Input-referred noise density in fast mode at tt and ss_cold, at 0.3, 0.9 and 1.3 V, from the sign-off run on the extracted mux, core and pad. The 0.3 and 0.9 V curves lie almost on top of each other.

.. figure:: plots/offset_histogram.png

   Input offset (pad minus source) of the 30 mismatch samples at tt, at each input level in both modes, from the sign-off run on the extracted mux, core and pad.

.. figure:: layout/tap_analog.png

   The drawn macro tap_analog: tap_mux at the left, joined to the core by a 2 um vin wire on met2, the core in the middle with tap_bias at the top, the input stage in the middle and the output stage with its MIM capacitors at the bottom, and tap_pad in the corner right of the output stage (layout picture).

Unmet and open rows
-------------------

Five rows are not met. Each is printed by every sign-off run with its value, and each stands in the pending list (signoff/pending).

====================  ============================  ================================================  ========================================
Row                   Limit                         Value on the extracted blocks                     Status
====================  ============================  ================================================  ========================================
gain_error_mismatch   at most 0.1 %, every sample   0.363 % at ss_cold in fast mode, 26 of 60         unmet, out of reach after three recorded
                                                    samples over 0.1 % at ss_cold, worst 0.122 %      attempts (project row)
                                                    and 2 of 60 over at tt
noise_10k             at most 40 nV/rtHz            105 nV/rtHz at ss_cold and 99.2 at tt,            unmet, stretch row that gates nothing
                                                    fast mode
chop_offset_sigma     at most 0.1 mV                0.791 mV at tt, 1.3 V, chop high                  unmet, out of reach after five recorded
                                                                                                      attempts (project row)
chop_input_current    at most 1 nA                  24.2 nA at tt, 1.3 V, chop high                   unmet, out of reach after the same five
                                                                                                      attempts (project row)
chop_supply           at most 40 uA                 42.5 uA at tt, 1.3 V, chop high                   unmet (project row)
====================  ============================  ================================================  ========================================

The gain error under mismatch comes from the step in offset where the tail moves from one pair to the other. Its samples, like every mismatch row's, are drawn per device, and they were drawn anew when the input stage gained two held-off switches. The two pairs' random offsets differ, so the offset steps at the handover by about 1.3 mV sigma, and closing the row needs about a quarter of that. The attempts and the reason the row is out of reach are given in Design review, Gain error under mismatch.

Most of the noise at 10 kHz is the flicker noise of the summing mirror. It rose from 79 to 99 nV/rtHz at tt when the mirror went from W/L 20 to 80, which the output at 0.2 V needs for its loop gain (Design review, X3).

Two planted faults, cc_slip and cc_slip_model (one of the four fast-mode Miller capacitor units left out), are not caught. The design keeps 59.2 degrees at ff_hot with the unit missing, and the model 57.7, so neither phase-margin row can fail on that slip. Both stand in the pending list as listed misses. The project's loop-gain target of 80 dB is missed at four crossings with the low supply in fast mode, down to 72.5 dB at ff, 1.62 V, 85 C, while the gain error there holds (Crossings). The least phase margin of any crossing is 56.7 degrees, at ss, 1.62 V, -40 C with low passives in fast mode (Crossings). The gain error with chop high has not been run with its own bench at the crossings of the high supply, where a faster bench at a fixed chopper rate gives down to -0.093 % (Crossings); the item stands in the pending list.

Runs
----

Every measured value and every plot in this datasheet comes from one of the runs below.

==============  ==================================================  ======================================================  ====================================
Run             Netlist                                             Command                                                 Gives
==============  ==================================================  ======================================================  ====================================
sign-off        mux, core and pad extracted by Magic, joined by     ``signoff run signoff/tap.toml --only spec``, the       the extracted column and every plot
                the macro's wire loads, decoder from its netlist    spec check of CI (``make test``), then
                                                                    ``make datasheet-plots``
core sign-off   core extracted by Magic, alone with the pad cell    ``signoff run signoff/tap_core.toml --only spec``,      the core's phase margin
                                                                    the spec check of CI
mux sign-off    mux extracted by Magic, core from its schematic     ``signoff run signoff/tap_mux.toml --only spec``,       the drawn mux's leakage
                                                                    the spec check of CI
pad sign-off    pad extracted by Magic, the other blocks from       ``signoff run signoff/tap_pad.toml --only spec``,       the drawn pad's phase margin
                their schematics                                    the spec check of CI
macro sign-off  the whole macro extracted by Magic, decoder from    ``signoff run signoff/tap_analog.toml --only spec``,    the macro's settling
                its netlist                                         the spec check of CI
faults          as the sign-off run, with each fault's patch        ``signoff run signoff/tap.toml --only faults``,         the figures under the planted faults
                applied to a copy of the project                    the faults check of CI
schematic       every cell from its schematic                       ``signoff sim signoff/tap.toml BENCH --schematic``      the schematic column
                                                                    for each bench
layout picture  build/gds/tap_analog.gds from layout/tap_analog.py  ``make layout-png``                                     the picture of the drawn macro
model           block runs on the extracted mux, core and pad       the command bench model in the sign-off run             the model column, offset aside
model offset    every cell from its schematic                       ``make model-records`` (records/records.toml,           the model's offset sigma
                                                                    model_offset at tt)
decoder         rtl/tap_control.sv, and the flow's routed netlist   the command benches logic and flow in the sign-off run  the decoder's rows
==============  ==================================================  ======================================================  ====================================
