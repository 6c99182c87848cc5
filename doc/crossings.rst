Crossings
=========

The three corners of signoff/tap.toml pair slow devices with the cold end and the low supply, and fast devices with the hot end and the high supply. The crossings below take the other pairings that the specification's ranges allow (1.62 to 1.98 V, -40 to 85 C, every process corner, and the passives against the transistors). Each block's shortest bench ran once at each crossing, outside CI, through records/crossings.toml:

::

    make crossings

That target runs ``signoff sim records/crossings.toml loop gain settle leak startup mux_ron --corner NAME`` for each crossing, on the extracted mux, core and pad with the decoder from its netlist of kit cells, and then the mux's on-resistance at the three corners of signoff/tap.toml. The runs are those of the committed design, and every figure below is from them.

================  =======  ======  =======  ====  ===========  =========  ==========  =========  ============  =========
Crossing          Process  vdd, V  temp, C  R, C  settle_fast  settle_lp  gain_error  ugb_ratio  phase margin  loop gain
================  =======  ======  =======  ====  ===========  =========  ==========  =========  ============  =========
ss_hot            ss       1.62    85       typ   0.349 us     4.36 us    0.0331 %    1.31       67.5 deg      79.8 dB
ff_low_hot        ff       1.62    85       typ   0.375 us     4.92 us    0.0341 %    1.25       68.1 deg      73.4 dB
ff_cold           ff       1.98    -40      typ   0.464 us     5.64 us    0.0174 %    1.16       67.6 deg      87.9 dB
sf_low            sf       1.62    27       typ   0.422 us     5.09 us    0.0453 %    1.26       67.1 deg      85.0 dB
sf_high           sf       1.98    27       typ   0.381 us     4.81 us    0.0159 %    1.23       68.6 deg      88.3 dB
fs_low            fs       1.62    27       typ   0.385 us     5.12 us    0.0236 %    1.28       66.7 deg      80.0 dB
fs_high           fs       1.98    27       typ   0.408 us     4.65 us    0.0219 %    1.14       67.3 deg      86.5 dB
ss_passives_low   ss       1.62    -40      low   0.372 us     4.43 us    0.0229 %    1.24       63.3 deg      87.9 dB
ff_passives_high  ff       1.98    85       high  0.471 us     5.78 us    0.0314 %    1.11       71.1 deg      80.3 dB
limit                                             1 us         10 us      0.1 %       1.5        55 deg        80 dB
================  =======  ======  =======  ====  ===========  =========  ==========  =========  ============  =========

Each figure is the worst of the bench's cases at that crossing: both modes for settling and gain, both modes at 10 and 30 pF for the loop. The loop gain is the least at 0.1 Hz over 0.2 to 1.4 V, and its 80 dB is the project row loop_gain, which signoff/tap.toml holds at the three corners. The same runs give the leakage, the start-up time and the mux's largest on-resistance over 0.2 to 1.4 V. The leakage row runs at 1.62 and 1.98 V whatever the crossing's supply, so its figure is the larger of the two at the crossing's process and temperature.

=================  ===========  ==========  =================
Crossing           leakage_pd   startup     mux on-resistance
=================  ===========  ==========  =================
ss_hot             0.0039 nA    4.36 us     3.29 kOhm
ff_low_hot         0.0464 nA    4.04 us     1.84 kOhm
ff_cold            0.00316 nA   5.12 us     0.96 kOhm
sf_low             0.00316 nA   6.36 us     3.70 kOhm
sf_high            0.00316 nA   4.05 us     1.47 kOhm
fs_low             0.00634 nA   5.14 us     2.22 kOhm
fs_high            0.00634 nA   2.94 us     1.14 kOhm
ss_passives_low    0.00316 nA   7.12 us     9.56 kOhm
ff_passives_high   0.0464 nA    2.51 us     1.10 kOhm
limit              1 nA         20 us       20 kOhm
=================  ===========  ==========  =================

At the corners the mux's largest on-resistance is 1.75 kOhm at tt (against the 2.5 kOhm that the noise budget allows), 9.56 kOhm at ss_cold and 1.10 kOhm at ff_hot.

Every block works at every crossing and every row of the specification holds. The loop gain misses the project's 80 dB at three crossings with the low supply, all in fast mode: 79.8 dB at ss_hot, 73.4 dB at ff_low_hot and 79.97 dB at fs_low. There the output device has only about 0.22 V across it with the output at 1.4 V, and a fast-mode Vdsat near 0.29 V (Headroom, Output-branch headroom). The gain error, which the 80 dB budget serves, holds there with 0.034 % at most. The design is not changed for it, because a wider output device raises drive at ff_hot, where it already sits within 21 mV of the PMOS cascode's limit in low-power mode. The case is listed in signoff/pending (loop_gain_crossings).
