Crossings
=========

The three corners of signoff/tap.toml pair slow devices with the cold end and the low supply, and fast devices with the hot end and the high supply. The crossings below take the other pairings that the specification's ranges allow (1.62 to 1.98 V, -40 to 85 C, every process corner, and the passives against the transistors). Each block's shortest bench ran once at each crossing, outside CI, through records/crossings.toml:

::

    make crossings

That target runs ``signoff sim records/crossings.toml loop gain settle leak startup mux_ron --corner NAME`` for each crossing, on the extracted core inside the schematic mux, pad and decoder, and then the mux's on-resistance at the three corners of signoff/tap.toml. The runs are those of the committed design, and every figure below is from them.

================  =======  ======  =======  ====  ===========  =========  ==========  =========  ============
Crossing          Process  vdd, V  temp, C  R, C  settle_fast  settle_lp  gain_error  ugb_ratio  phase margin
================  =======  ======  =======  ====  ===========  =========  ==========  =========  ============
ss_hot            ss       1.62    85       typ   0.365 us     5.03 us    0.0270 %    1.28       71.6 deg
ff_low_hot        ff       1.62    85       typ   0.388 us     5.63 us    0.0464 %    1.23       70.8 deg
ff_cold           ff       1.98    -40      typ   0.520 us     6.89 us    0.0186 %    1.16       72.5 deg
sf_low            sf       1.62    27       typ   0.459 us     5.87 us    0.0352 %    1.22       69.9 deg
sf_high           sf       1.98    27       typ   0.399 us     5.52 us    0.0164 %    1.21       70.3 deg
fs_low            fs       1.62    27       typ   0.423 us     6.18 us    0.0257 %    1.24       72.7 deg
fs_high           fs       1.98    27       typ   0.457 us     5.59 us    0.0286 %    1.11       73.0 deg
ss_passives_low   ss       1.62    -40      low   0.415 us     5.48 us    0.0138 %    1.17       73.3 deg
ff_passives_high  ff       1.98    85       high  0.511 us     6.56 us    0.0497 %    1.15       72.7 deg
limit                                             1 us         10 us      0.1 %       1.5        55 deg
================  =======  ======  =======  ====  ===========  =========  ==========  =========  ============

Each figure is the worst of the bench's cases at that crossing: both modes for settling and gain, both modes at 10 and 30 pF for the loop. The same runs give the leakage, the start-up time and the mux's largest on-resistance over 0.2 to 1.4 V.

=================  ==============  ==========  ===============
Crossing           leakage_pd      startup     mux on-resistance
=================  ==============  ==========  ===============
ss_hot             0.0109 nA       4.79 us     2.86 kOhm
ff_low_hot         0.910 nA        4.28 us     1.80 kOhm
ff_cold            0.00158 nA      6.20 us     1.01 kOhm
sf_low             0.00122 nA      6.90 us     2.91 kOhm
sf_high            0.00158 nA      4.64 us     1.48 kOhm
fs_low             0.0605 nA       5.71 us     2.03 kOhm
fs_high            0.00158 nA      3.31 us     1.19 kOhm
ss_passives_low    0.00122 nA      7.96 us     4.92 kOhm
ff_passives_high   0.00155 nA      2.63 us     1.17 kOhm
limit              1 nA            20 us       20 kOhm
=================  ==============  ==========  ===============

At the corners the mux's largest on-resistance is 1.67 kOhm at tt (against the 2.5 kOhm that the noise budget allows), 4.92 kOhm at ss_cold and 1.17 kOhm at ff_hot.

Every block works at every crossing and no row is missed, so no crossing is kept as a row. The leakage at ff, 1.62 V, 85 C is the one figure near its limit: 0.91 nA against 1 nA, where ff_hot at 1.98 V reads 0.0016 nA. The specification holds the leakage at the fast corner, which signoff/tap.toml takes at 1.98 V, so the crossing is recorded here and not made a row. The likely path is the powered-down mux: with a node at 1.4 V, each off PMOS switch has its gate only 0.22 V above its source at 1.62 V, against 0.58 V at 1.98 V. No run has separated the devices.
