Noise
=====

The buffer's input-referred noise at 10 kHz in fast mode is set by flicker noise in the first stage. The summing mirror (xmir_a, xmir_b) carries the PMOS pair's current on top of the folding current, 1.75 I_T per side with the PMOS pair active, and every millivolt of its gate noise reaches the output with the gain gm_mirror/Gm. Together the two mirror halves give 93% of the noise power at 0.3 V. The folding sources give about 4%, the active pair about 3%, and the 2 kOhm series resistor, the mux switch and the NMOS cascodes the rest.

Contributions
-------------

The table comes from ``make noise-parts``, which runs bench/noise_parts.sp at tt in fast mode with 10 pF at 0.3, 0.9 and 1.3 V, on the schematic (``--schematic``), so that each device keeps its schematic name. It was run on the repaired core. Each row is one instance, with all of its noise generators added. Its density is referred to the input through the buffer's gain, and its share is its part of the total noise power. The source resistor is noiseless. The table is taken at 0.3 V, the level with the most noise.

====================================  ================  =======
Instance                              nV/rtHz at input  Share
====================================  ================  =======
xanalog.xcore.xinput.xmir_b           67.51             46.5 %
xanalog.xcore.xinput.xmir_a           67.45             46.4 %
xanalog.xcore.xinput.xfs_a            13.57             1.9 %
xanalog.xcore.xinput.xfs_b            13.48             1.9 %
xanalog.xcore.xinput.xpp_n            11.60             1.4 %
xanalog.xcore.xinput.xpp_p            11.60             1.4 %
xanalog.xpad.xrs                      5.76              0.3 %
xanalog.xmux.xswitchn0                3.62              0.1 %
xanalog.xcore.xinput.xnc_b            3.05              0.1 %
xanalog.xcore.xinput.xnc_a            2.97              0.1 %
total                                 99.0
====================================  ================  =======

At 0.9 V the total is 97.6 nV/rtHz with the same order, and at 1.3 V, where the NMOS pair carries the tail and the mirror only 0.75 I_T, it is 71.8 nV/rtHz, still 91% from the mirror.

The summing mirror was 80/4 before the output branch was repaired for its headroom (Design review, X3), and each half gave 46.8 nV/rtHz. At 160/2 it keeps the same gate area, but its W/L is four times larger for the lower Vdsat that the PMOS pair needs at 0.2 V, and its gm rises with it, so its noise referred to the input rose to 67.5 nV/rtHz and the total from 71.7 to 99.0 nV/rtHz.

The poly resistors make noise in .noise. The series resistor xrs (res_high_po, 2.0 kOhm at tt) gives 5.76 nV/rtHz, which is the thermal noise of 2.0 kOhm at 27 C, and its flicker part is listed apart by the kit's model. The nulling and bias resistors appear in the list below the tenth place.

The noise_10k row of ``signoff run signoff/tap.toml`` reads 99.0 nV/rtHz at tt and 105 nV/rtHz at ss_cold on the extracted blocks, against the stretch figure of 40. The contributions above were not rerun on the extracted blocks.

Sizing toward 40 nV/rtHz
------------------------

The mirror's input-referred noise power goes with gm_mirror squared over its gate area, and the pole at its gate node, x1, goes with gm_mirror over the same area. On the core before its headroom repair, a mirror of four times the area (w=160, l=8) cut its flicker power four times, which would have brought the total near 43 nV/rtHz, but its gate pole fell near the fast-mode unity-gain frequency and the phase margin dropped to 48.1 degrees at ff, 1.62 V (Design review, Gain error under mismatch, attempt 2). A mirror in stronger inversion lowers gm_mirror at the same area, but it needs more than the 0.23 V that the mirror's drains have in fast mode, and raising them takes the same amount from the PMOS pair at 0.2 V input, where the headroom is shortest at ss_cold. No size was found that lowers the noise without costing a binding row, so the stretch row stays unmet.
