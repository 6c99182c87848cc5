Input-pair headroom
===================

The complementary pairs must overlap at ss_cold (ss, 1.62 V, -40 C), or the input stage has a dead band. The overlap was taken from ngspice with ``make headroom`` (gmid/headroom.py), on the schematic level of one pair half: each device is fed by an ideal current of I_T/2, the NMOS body is at vss, the PMOS body at its common source. A pair counts as working while its tail node leaves 0.15 V across the tail source. Both pairs are sized at tt for gm/ID 18 in fast mode at L = 0.5 um from the gm/ID tables, and keep that size in low-power mode. The bias current follows the corner as the beta multiplier's estimate does (0.7 of typical at ss_cold, 1.15 at ff_hot).

=========  ========  =====================  =====================  ===========
Mode       Corner    NMOS pair works above  PMOS pair works below  Overlap
=========  ========  =====================  =====================  ===========
fast       tt        0.734 V                1.332 V                0.598 V
fast       ss_cold   0.782 V                0.927 V                0.145 V
fast       ff_hot    0.687 V                1.720 V                1.033 V
low power  tt        0.636 V                1.433 V                0.797 V
low power  ss_cold   0.701 V                1.014 V                0.313 V
low power  ff_hot    0.574 V                1.834 V                1.260 V
=========  ========  =====================  =====================  ===========

The overlap at ss_cold is 145 mV in fast mode and 313 mV in low-power mode, against the estimate of about 100 mV from the e-test thresholds, so no change of device or density was needed. The sizes behind the table are W = 9.49 um for the NMOS half and W = 304 um for the PMOS half. The pfet_01v8_lvt carries about a twentieth of the nfet_01v8_lvt's current density at gm/ID 18, so the PMOS pair is far wider.

The handover must fall inside the overlap at every corner. Fast mode at ss_cold is the narrow case, where the reference Vref must switch the tail between about 0.78 and 0.93 V.

In the built core the reference sits higher than this estimate, because the lvt PMOS pair runs in weak inversion with a small Vsg (about 0.31 V at tt). An operating point of tap_top at 0.9 V input, run once with ngspice outside CI on the core before its mirror units were made equal (Design review, X1), gives these values of Vref.

=========  ===========  ===========
Corner     Fast mode    Low power
=========  ===========  ===========
tt         1.29 V       1.40 V
ss_cold    0.94 V       1.03 V
ff_hot     1.62 V       1.73 V
=========  ===========  ===========

At ss_cold in fast mode the handover lies just above the overlap in the table above, yet the loop bench, which steps through it in 25 mV, finds ugb_ratio 1.14 there and no dead band. At ff_hot the reference lies above the input range, so the PMOS pair carries the whole tail from 0.2 to 1.4 V, which the overlap table allows (the PMOS pair works up to 1.72 V there).

Output-branch headroom
----------------------

Every signal-path device must stay in saturation at every corner, and drive, the gate of the output device, must stay in a window. Its floor is 0.9 V in low-power mode, where xcc2_sw (lvt, body on vdd) must still conduct from drive to switch in Cc2, and fbot_b + Vdsat(xnc_b) + 0.1 V in fast mode, so that the NMOS cascode of the output branch keeps its own margin. Its ceiling is ftop_b - Vdsat(xpc_b) - 0.05 V, which keeps the PMOS cascode in saturation. The folding sources take their drain voltage from a drop that tracks them (xd_pcas_high, lvt w=6 l=4), which gives them 1.5 to 2.1 times their own Vdsat at every corner and leaves drive where the output device puts it.

The table comes from ``make headroom-op`` (bench/headroom_op.sp through records/records.toml, on the schematic, since device probes need the schematic's names), run once outside CI at tt, ss_cold, ff_hot and ff at 1.62 V and 85 C (ff_1v62). Device columns give Vds - Vdsat in mV (Vsd - Vdsat for PMOS devices). drive, fbot_b and the window's low and high bounds are in V.

=======  ====  ===  =====  ======  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  ======  ======  ====  =====  =====  ======  =====  =====
Corner   Mode  vin  xtail  xsteer  xnt_d  xnt_m  xpp_p  xpp_n  xnp_p  xnp_n  xfs_a  xfs_b  xpc_a  xpc_b  xnc_a  xnc_b  xmir_a  xmir_b  xdrv  xsink  drive  fbot_b  low    high
=======  ====  ===  =====  ======  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  ======  ======  ====  =====  =====  ======  =====  =====
tt       low   0.2  1309   384     -28    195    303    306    1381   1368   86     73     1073   283    361    1159   39      42      1517  152    1.317  0.092   0.900  1.550
tt       low   0.9  637    989     39     739    976    979    829    817    86     73     1073   298    361    1144   39      42      810   852    1.302  0.091   0.900  1.550
tt       low   1.4  171    991     492    839    1435   1438   707    695    94     81     1079   302    345    1131   49      52      306   1352   1.292  0.099   0.900  1.543
tt       fast  0.2  1174   482     -26    193    293    295    1280   1273   98     91     838    304    274    810    107     109     1412  120    1.147  0.192   0.437  1.401
tt       fast  0.9  507    899     225    613    965    967    855    848    98     91     839    320    273    794    107     109     700   820    1.131  0.192   0.437  1.401
tt       fast  1.4  110    870     575    678    1344   1346   662    654    121    114    863    322    238    781    148     150     192   1320   1.121  0.217   0.439  1.393
ss_cold  low   0.2  923    465     129    84     543    545    1361   1355   66     60     881    523    453    815    43      44      1363  164    0.943  0.081   0.900  1.417
ss_cold  low   0.9  244    834     437    461    1222   1223   980    974    66     60     881    539    453    799    43      44      658   864    0.928  0.081   0.900  1.416
ss_cold  low   1.4  92     825     587    765    1360   1361   638    632    86     79     892    533    415    779    61      62      153   1364   0.917  0.096   0.900  1.400
ss_cold  fast  0.2  814    544     134    81     554    555    1302   1300   61     59     720    562    404    563    92      93      1293  143    0.814  0.151   0.351  1.326
ss_cold  fast  0.9  148    731     596    322    1219   1219   1036   1034   64     62     723    575    399    548    98      98      583   843    0.799  0.154   0.351  1.325
ss_cold  fast  1.4  76     722     641    663    1275   1275   623    621    82     79     741    579    369    532    126     126     74    1343   0.787  0.172   0.355  1.316
ff_hot   low   0.2  1665   199     -47    207    94     99     1506   1485   104    83     1255   71     282    1479   36      40      1669  142    1.665  0.102   0.900  1.686
ff_hot   low   0.9  1005   858     -46    793    757    761    912    892    104    84     1256   85     282    1464   36      40      962   841    1.651  0.102   0.900  1.685
ff_hot   low   1.4  522    1154    142    1105   1240   1245   595    575    104    84     1256   94     281    1455   36      40      457   1341   1.641  0.102   0.900  1.685
ff_hot   fast  0.2  1504   315     -46    206    59     63     1363   1348   136    122    943    67     153    1033   121     125     1526  98     1.457  0.233   0.524  1.474
ff_hot   fast  0.9  848    965     -40    789    726    730    771    757    136    123    944    85     153    1015   121     125     813   798    1.439  0.233   0.524  1.474
ff_hot   fast  1.4  368    1036    366    940    1209   1213   612    599    137    124    944    95     152    1005   122     126     305   1298   1.429  0.234   0.524  1.474
ff_1v62  low   0.2  1312   193     -47    205    92     95     1154   1138   95     79     909    77     282    1124   35      38      1310  142    1.306  0.099   0.900  1.333
ff_1v62  low   0.9  652    806     0      766    754    757    584    569    95     80     909    91     281    1109   35      38      603   842    1.291  0.099   0.900  1.332
ff_1v62  low   1.4  198    807     438    868    1199   1203   450    434    106    90     918    95     260    1093   48      51      97    1341   1.280  0.109   0.900  1.325
ff_1v62  fast  0.2  1154   309     -46    204    62     65     1016   1006   125    115    602    77     161    689    117     119     1170  100    1.101  0.225   0.512  1.128
ff_1v62  fast  0.9  498    701     218    617    729    732    596    587    125    116    603    94     160    671    117     120     457   800    1.084  0.225   0.512  1.128
ff_1v62  fast  1.4  126    663     523    677    1081   1084   363    354    153    144    635    118    118    638    170     173     -68   1299   1.052  0.256   0.514  1.120
=======  ====  ===  =====  ======  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  ======  ======  ====  =====  =====  ======  =====  =====

Every output-branch device keeps a positive margin at tt, ss_cold and ff_hot, and xpc_b keeps at least 67 mV at ff_hot. drive stays at 0.917 V or more in low-power mode at ss_cold and at least 0.43 V above its fast-mode floor. Two entries are negative. xnt_d, the diode of the tail mirror, reads negative only where the NMOS pair carries no current. xdrv is 68 mV into triode at ff, 1.62 V, fast mode, with the input at 1.4 V, where only 0.22 V is left across it; that case is a crossing and not one of the three corners, and the loop gain there is recorded in doc/crossings.rst.
