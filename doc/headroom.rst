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

The folding nodes reach the cascodes through the straight switches of the top and bottom choppers (Chopper mode), whose drop comes out of the folding sources and the summing mirror. Each cascode bias leg holds an always-on replica of one switch unit (xd_pcas_switch beside xd_pcas_high, xd_ncas_switch beside xd_ncas_low, each on while the bias runs), so vbp_cas and vbn_cas move with the switches' drop and the folding sources and the mirror keep their drain voltage.

The table comes from ``make headroom-op`` (bench/headroom_op.sp through records/records.toml, on the schematic with the choppers at rest in their straight position, since device probes need the schematic's names), run once outside CI at tt, ss_cold, ff_hot and ff at 1.62 V and 85 C (ff_1v62). Device columns give Vds - Vdsat in mV (Vsd - Vdsat for PMOS devices). drive, fbot_b and the window's low and high bounds are in V.

=======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======
Corner   Mode     vin      xtail    xsteer   xnt_d    xnt_m    xpp_p    xpp_n    xnp_p    xnp_n    xfs_a    xfs_b    xpc_a    xpc_b    xnc_a    xnc_b    xmir_a   xmir_b   xdrv     xsink    drive    fbot_b   low      high
=======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======
tt       low      0.2      1309     384      -28      195      302      305      1381     1368     85       73       1071     281      358      1156     41       44       1517     152      1.317    0.093    0.900    1.550
tt       low      0.9      637      989      39       739      974      977      829      817      85       73       1071     296      358      1141     41       44       810      852      1.302    0.093    0.900    1.550
tt       low      1.4      171      991      492      839      1433     1436     707      694      95       82       1077     300      342      1128     51       53       306      1352     1.292    0.101    0.900    1.543
tt       fast     0.2      1174     482      -26      193      289      291      1284     1277     94       87       824      290      259      796      112      114      1412     120      1.147    0.197    0.442    1.405
tt       fast     0.9      507      899      225      613      961      963      859      852      94       88       825      306      259      780      112      114      700      820      1.131    0.197    0.442    1.405
tt       fast     1.4      110      870      575      678      1336     1338     660      653      123      115      849      308      223      767      156      158      192      1320     1.121    0.225    0.447    1.391
ss_cold  low      0.2      923      465      129      84       542      544      1362     1356     66       60       879      522      451      813      44       45       1363     164      0.943    0.082    0.900    1.417
ss_cold  low      0.9      244      834      437      461      1221     1222     980      974      66       60       880      537      451      797      44       45       658      864      0.928    0.082    0.900    1.416
ss_cold  low      1.4      92       825      587      765      1358     1360     638      631      86       80       891      531      413      777      62       64       153      1364     0.917    0.097    0.900    1.399
ss_cold  fast     0.2      814      544      134      81       551      552      1306     1304     57       55       707      549      394      553      96       97       1293     143      0.814    0.155    0.354    1.330
ss_cold  fast     0.9      148      731      597      322      1215     1216     1039     1037     61       59       711      563      388      537      102      102      583      843      0.799    0.158    0.355    1.328
ss_cold  fast     1.4      76       722      641      663      1269     1269     622      620      83       80       729      566      358      521      131      132      74       1343     0.787    0.178    0.361    1.315
ff_hot   low      0.2      1665     199      -47      207      92       96       1506     1485     104      83       1253     69       278      1475     38       43       1670     142      1.665    0.104    0.900    1.686
ff_hot   low      0.9      1005     858      -46      793      754      758      912      892      104      84       1254     83       278      1460     38       43       962      841      1.651    0.104    0.900    1.685
ff_hot   low      1.4      522      1154     142      1105     1238     1242     595      575      104      84       1254     92       277      1451     39       43       457      1341     1.641    0.104    0.900    1.685
ff_hot   fast     0.2      1503     316      -46      206      53       57       1367     1352     133      118      928      52       134      1014     128      131      1526     98       1.457    0.240    0.531    1.478
ff_hot   fast     0.9      848      966      -40      789      720      724      775      761      133      119      928      69       134      996      128      132      813      798      1.439    0.240    0.531    1.477
ff_hot   fast     1.4      368      1036     366      940      1203     1207     616      603      133      120      929      80       133      986      129      132      305      1298     1.429    0.240    0.531    1.477
ff_1v62  low      0.2      1312     194      -47      205      90       93       1155     1139     94       78       907      74       277      1120     37       41       1310     142      1.306    0.101    0.900    1.333
ff_1v62  low      0.9      652      806      1        766      752      755      584      569      94       79       907      88       277      1105     37       41       603      842      1.291    0.101    0.900    1.332
ff_1v62  low      1.4      197      807      438      868      1197     1200     450      434      106      91       916      93       256      1089     51       54       96       1341     1.280    0.111    0.900    1.325
ff_1v62  fast     0.2      1153     310      -46      204      58       61       1025     1015     117      107      585      60       141      669      121      124      1170     100      1.101    0.230    0.517    1.136
ff_1v62  fast     0.9      497      701      218      617      725      727      605      595      117      108      586      77       141      652      121      124      457      800      1.084    0.229    0.517    1.136
ff_1v62  fast     1.4      125      663      523      677      1072     1075     364      355      153      144      618      101      99       619      179      182      -68      1300     1.052    0.266    0.523    1.121
=======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======

The second table, from the same run, gives the drop across the straight switch of each half of the top and bottom choppers and across its replica in the bias leg, in mV. In fast mode the switches carry the whole folding current and drop 4.7 to 25 mV, in low-power mode at most 2.6 mV. Each replica is one finger of a switch unit at about a tenth of the unit's current and drops 0.71 to 1.6 times what the switches drop across the table, so the cascode lines take up most of the drop and what is left over is a few mV either way, inside the margins of the first table.

=======  =======  =======  =======  =======  ===========  ========  ========  ==============
Corner   Mode     vin      top a    top b    top replica  bottom a  bottom b  bottom replica
=======  =======  =======  =======  =======  ===========  ========  ========  ==============
tt       low      0.2      2.0      2.0      2.0          1.1       1.1       1.1
tt       low      0.9      2.0      2.0      2.0          1.1       1.1       1.1
tt       low      1.4      1.7      1.6      2.0          0.9       0.9       1.1
tt       fast     0.2      17.7     17.5     14.6         9.6       9.6       8.4
tt       fast     0.9      17.7     17.5     14.6         9.6       9.6       8.4
tt       fast     1.4      12.1     12.0     14.6         6.5       6.5       8.4
ss_cold  low      0.2      1.9      1.9      1.7          0.8       0.8       0.8
ss_cold  low      0.9      1.9      1.9      1.7          0.8       0.8       0.8
ss_cold  low      1.4      1.2      1.2      1.7          0.5       0.5       0.8
ss_cold  fast     0.2      16.9     16.8     13.0         7.2       7.2       6.4
ss_cold  fast     0.9      16.0     15.9     13.0         6.8       6.8       6.4
ss_cold  fast     1.4      11.2     11.2     13.0         4.7       4.7       6.4
ff_hot   low      0.2      2.1      2.1      2.2          1.4       1.4       1.3
ff_hot   low      0.9      2.1      2.1      2.2          1.4       1.4       1.3
ff_hot   low      1.4      2.1      2.1      2.2          1.4       1.4       1.3
ff_hot   fast     0.2      18.9     18.6     16.4         12.1      12.1      10.5
ff_hot   fast     0.9      18.9     18.6     16.4         12.1      12.1      10.5
ff_hot   fast     1.4      18.8     18.6     16.4         12.1      12.1      10.5
ff_1v62  low      0.2      2.6      2.6      2.4          1.6       1.6       1.4
ff_1v62  low      0.9      2.6      2.6      2.4          1.6       1.6       1.4
ff_1v62  low      1.4      2.1      2.1      2.4          1.3       1.3       1.4
ff_1v62  fast     0.2      25.4     24.9     18.1         14.9      15.0      11.5
ff_1v62  fast     0.9      25.4     25.0     18.1         14.9      15.0      11.5
ff_1v62  fast     1.4      17.5     17.2     18.1         10.2      10.3      11.5
=======  =======  =======  =======  =======  ===========  ========  ========  ==============

Every signal-path device that carries current keeps at least 30 mV of Vds - Vdsat at tt, ss_cold and ff_hot with the switches in: the least are xmir_a at 38.4 mV and xmir_b at 42.7 mV (ff_hot, low power, 0.2 V), xpc_b at 52.3 mV (ff_hot, fast, 0.2 V), xpp_p at 52.9 mV (ff_hot, fast, 0.2 V) and xfs_b at 54.9 mV (ss_cold, fast, 0.2 V). xnc_a and xnc_b are alike and the straight switches are alike, so the summing mirror's two drains sit level while the choppers rest; xd_ncas_low is 2.1 um long, which lifts both drains for the mirror's room in fast mode at the low supply. drive stays at 0.917 V or more in low-power mode at ss_cold and at least 0.42 V above its fast-mode floor. Two entries are negative. xnt_d, the diode of the tail mirror, reads negative only where the NMOS pair carries no current. xdrv is 68 mV into triode at ff, 1.62 V, fast mode, with the input at 1.4 V, where only 0.22 V is left across it; that case is a crossing and not one of the three corners, and the loop gain there is recorded in doc/crossings.rst.
