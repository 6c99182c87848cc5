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

In the built core the reference sits higher than this estimate, because the lvt PMOS pair runs in weak inversion with a small Vsg (about 0.31 V at tt). An operating point of tap_top at 0.9 V input, run once with ngspice outside CI, gives these values of Vref.

=========  ===========  ===========
Corner     Fast mode    Low power
=========  ===========  ===========
tt         1.29 V       1.40 V
ss_cold    0.94 V       1.03 V
ff_hot     1.62 V       1.73 V
=========  ===========  ===========

At ss_cold in fast mode the handover lies just above the overlap in the table above, yet the loop bench, which steps through it in 25 mV, finds ugb_ratio 1.14 there and no dead band. At ff_hot the reference lies above the input range, so the PMOS pair carries the whole tail from 0.2 to 1.4 V, which the overlap table allows (the PMOS pair works up to 1.72 V there).
