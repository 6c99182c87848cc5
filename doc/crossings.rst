Crossings
=========

The three corners of signoff/tap.toml pair slow devices with the cold end and the low supply, and fast devices with the hot end and the high supply. The crossings below take the other pairings that the specification's ranges allow (1.62 to 1.98 V, -40 to 85 C, every process corner, and the passives against the transistors), among them every pairing of the two supply ends and the two temperature ends with tt, ss and ff devices. Each block's shortest bench ran once at each crossing, outside CI, through records/crossings.toml:

::

    make crossings

That target runs ``signoff sim records/crossings.toml loop gain settle leak startup mux_ron --corner NAME`` for each crossing, on the extracted mux, core and pad with the decoder from its netlist of kit cells, and then the mux's on-resistance at the three corners of signoff/tap.toml. Its runs are of the design with xcb_xa, fbot_a's crossed chopper switch, drawn as one unit at l = 0.7 um; since then xcb_xa is four units at l = 0.9 um, a device that is off whenever the chopper rests, as it does in every run of this table. The gain bench was run again at every crossing on the committed design (``signoff sim records/crossings.toml gain --corner NAME,...``, extracted) and gave every value of the gain_error column to the digits shown; the other benches of the table were not run again.

================  =======  ======  =======  ====  ===========  =========  ==========  =========  ============  =========
Crossing          Process  vdd, V  temp, C  R, C  settle_fast  settle_lp  gain_error  ugb_ratio  phase margin  loop gain
================  =======  ======  =======  ====  ===========  =========  ==========  =========  ============  =========
ss_hot            ss       1.62    85       typ   0.349 us     4.35 us    0.0325 %    1.29       67.0 deg      79.9 dB
ff_low_hot        ff       1.62    85       typ   0.371 us     4.91 us    0.0337 %    1.25       67.5 deg      72.5 dB
ff_cold           ff       1.98    -40      typ   0.464 us     5.63 us    0.0172 %    1.16       67.5 deg      88.0 dB
sf_low            sf       1.62    27       typ   0.423 us     5.07 us    0.0436 %    1.26       66.6 deg      85.3 dB
sf_high           sf       1.98    27       typ   0.394 us     4.80 us    0.0155 %    1.21       68.0 deg      88.5 dB
fs_low            fs       1.62    27       typ   0.385 us     5.11 us    0.0233 %    1.28       66.3 deg      79.6 dB
fs_high           fs       1.98    27       typ   0.407 us     4.64 us    0.0219 %    1.12       67.2 deg      86.6 dB
ss_passives_low   ss       1.62    -40      low   0.372 us     4.42 us    0.0228 %    1.21       56.7 deg      88.1 dB
ff_passives_high  ff       1.98    85       high  0.471 us     5.76 us    0.0316 %    1.12       70.9 deg      80.2 dB
tt_low_cold       tt       1.62    -40      typ   0.488 us     6.04 us    0.0318 %    1.26       67.5 deg      87.5 dB
tt_low_hot        tt       1.62    85       typ   0.411 us     4.56 us    0.0330 %    1.28       66.5 deg      77.7 dB
tt_high_cold      tt       1.98    -40      typ   0.410 us     5.44 us    0.0138 %    1.25       67.7 deg      88.9 dB
tt_high_hot       tt       1.98    85       typ   0.375 us     4.33 us    0.0191 %    1.11       68.6 deg      86.7 dB
ss_high_cold      ss       1.98    -40      high  0.487 us     6.70 us    0.0152 %    1.26       70.0 deg      89.2 dB
ss_high_hot       ss       1.98    85       high  0.409 us     5.32 us    0.0146 %    1.16       71.3 deg      88.5 dB
ff_low_cold       ff       1.62    -40      low   0.390 us     4.69 us    0.0351 %    1.32       61.8 deg      87.2 dB
limit                                             1 us         10 us      0.1 %       1.5        55 deg        80 dB
================  =======  ======  =======  ====  ===========  =========  ==========  =========  ============  =========

Each figure is the worst of the bench's cases at that crossing: both modes for settling and gain, both modes at 10 and 30 pF for the loop. The loop gain is the least at 0.1 Hz over 0.2 to 1.4 V, and its 80 dB is the project row loop_gain, which signoff/tap.toml holds at the three corners. The same runs give the leakage, the start-up time and the mux's largest on-resistance over 0.2 to 1.4 V. The leakage row runs at 1.62 and 1.98 V whatever the crossing's supply, so its figure is the larger of the two at the crossing's process and temperature.

================  ==========  =======  =================
Crossing          leakage_pd  startup  mux on-resistance
================  ==========  =======  =================
ss_hot            0.00393 nA  3.92 us  3.29 kOhm
ff_low_hot        0.0592 nA   3.42 us  1.84 kOhm
ff_cold           0.00316 nA  4.24 us  0.959 kOhm
sf_low            0.00316 nA  5.89 us  3.70 kOhm
sf_high           0.00316 nA  3.37 us  1.47 kOhm
fs_low            0.00641 nA  4.48 us  2.22 kOhm
fs_high           0.00641 nA  2.36 us  1.14 kOhm
ss_passives_low   0.00316 nA  6.53 us  9.56 kOhm
ff_passives_high  0.0592 nA   1.99 us  1.10 kOhm
tt_low_cold       0.00316 nA  7.81 us  4.00 kOhm
tt_low_hot        0.0117 nA   3.79 us  2.36 kOhm
tt_high_cold      0.00316 nA  4.41 us  1.23 kOhm
tt_high_hot       0.0117 nA   2.05 us  1.32 kOhm
ss_high_cold      0.00316 nA  5.40 us  1.77 kOhm
ss_high_hot       0.00393 nA  2.47 us  1.66 kOhm
ff_low_cold       0.00316 nA  6.37 us  2.30 kOhm
limit             1 nA        20 us    20 kOhm
================  ==========  =======  =================

At the corners the mux's largest on-resistance is 1.75 kOhm at tt (against the 2.5 kOhm that the noise budget allows), 9.56 kOhm at ss_cold and 1.10 kOhm at ff_hot.

Every block works at every crossing and every row of the specification holds. The gain error holds 0.1 % in both modes at every crossing in the table, at most 0.0436 % (sf_low), so with the three corners it holds at every pairing of the supply ends and the temperature ends with tt, ss and ff devices; the pairing of the low supply with the hot end also runs in CI as the project row gain_error_low_supply at tt, ss and ff. The least phase margin is 56.7 degrees at ss_passives_low, in fast mode at 10 pF, where the low capacitors shrink the Miller capacitor and the fast-mode unity-gain bandwidth reaches 6.1 to 6.8 MHz. The loop gain misses the project's 80 dB at four crossings with the low supply, all in fast mode: 79.9 dB at ss_hot, 72.5 dB at ff_low_hot, 79.6 dB at fs_low and 77.7 dB at tt_low_hot. There the output device has only about 0.22 V across it with the output at 1.4 V, and a fast-mode Vdsat near 0.29 V (Headroom, Output-branch headroom). The gain error, which the 80 dB budget serves, holds there with 0.0337 % at most. The design is not changed for it, because a wider output device raises drive at ff_hot, where it already sits within 21 mV of the PMOS cascode's limit in low-power mode. The case is listed in signoff/pending (loop_gain_crossings).

Gain error with chop high
-------------------------

The project row chop_gain_error holds the gain error with chop high at the three corners in CI (Chopper mode). ``make chop-gain-crossings`` runs its bench, the ring running, at the ten crossings of the supply ends and temperature ends with tt, ss and ff devices, on the schematic (13 levels from 0.2 to 1.4 V, each 2 us from an operating point with chop high):

================  =======  ======  =======  ==========  =========================
Crossing          Process  vdd, V  temp, C  gain error  period-mean offset at 2 us
================  =======  ======  =======  ==========  =========================
tt_low_cold       tt       1.62    -40      0.0253 %    -2.80 to -2.26 mV
tt_low_hot        tt       1.62    85       0.0134 %    -4.10 to -2.54 mV
tt_high_cold      tt       1.98    -40      0.0436 %    -1.56 to -1.03 mV
tt_high_hot       tt       1.98    85       0.0386 %    -2.09 to -1.57 mV
ss_hot            ss       1.62    85       0.0548 %    -5.30 to -3.04 mV
ss_high_cold      ss       1.98    -40      0.0446 %    -1.84 to -1.31 mV
ss_high_hot       ss       1.98    85       0.0390 %    -2.35 to -1.85 mV
ff_low_hot        ff       1.62    85       0.0468 %    -2.69 to -1.84 mV
ff_low_cold       ff       1.62    -40      0.0338 %    -2.73 to -2.11 mV
ff_cold           ff       1.98    -40      0.0435 %    -1.07 to -0.53 mV
limit                                       0.1 %
================  =======  ======  =======  ==========  =========================

The gain error with chop high holds at every crossing, at most 0.0548 % at ss, 1.62 V, 85 C, where the tail hands over near 1.2 V; with the three corners in CI it holds at every pairing of the supply ends and the temperature ends with tt, ss and ff devices. At the high supply the slope is negative (0.9995 to 0.9996), from the rise of the period mean at the low end of the input range that the high supply and the cold end raise; the chop_offset bench at a fixed 7.5 MHz had put it near -0.09 % at the cold end (Design failures, Chopper), twice what the row's own bench reads with the ring running.
