Noise
=====

The buffer's input-referred noise at 10 kHz in fast mode is set by flicker noise in the first stage. The summing mirror (xmir_a, xmir_b) carries the PMOS pair's current on top of the folding current, 1.75 I_T per side with the PMOS pair active, and every millivolt of its gate noise reaches the output with the gain gm_mirror/Gm. Together the two mirror halves give 85% of the noise power at every input level. The folding sources give about 8%, the active pair about 5%, and the 2 kOhm series resistor, the mux switch and the NMOS cascodes the rest.

Contributions
-------------

The table comes from ``make noise-parts``, which runs bench/noise_parts.sp at tt in fast mode with 10 pF at 0.3, 0.9 and 1.3 V, on the schematic (``--schematic``), so that each device keeps its schematic name. Each row is one instance, with all of its noise generators added. Its density is referred to the input through the buffer's gain, and its share is its part of the total noise power. The source resistor is noiseless. The table is taken at 0.3 V, the level with the most noise.

==============================  ================  =======
Instance                        nV/rtHz at input  Share
==============================  ================  =======
xcore.xinput.xmir_b             46.85             42.7 %
xcore.xinput.xmir_a             46.78             42.5 %
xcore.xinput.xfs_a              14.16             3.9 %
xcore.xinput.xfs_b              14.12             3.9 %
xcore.xinput.xpp_n              11.65             2.6 %
xcore.xinput.xpp_p              11.65             2.6 %
xpad.xrs                        5.76              0.6 %
xcore.xinput.xnc_b              4.61              0.4 %
xcore.xinput.xnc_a              4.58              0.4 %
xmux.xswitchn0                  3.55              0.2 %
total                           71.7
==============================  ================  =======

At 0.9 V the total is 70.6 nV/rtHz with the same order, and at 1.3 V, where the NMOS pair carries the tail and the mirror only 0.75 I_T, it is 53.5 nV/rtHz, still 82% from the mirror.

The poly resistors make noise in .noise. The series resistor xrs (res_high_po, 2.0 kOhm at tt) gives 5.76 nV/rtHz, which is the thermal noise of 2.0 kOhm at 27 C, and its flicker part is listed apart by the kit's model. The nulling and bias resistors appear in the list below the tenth place.

On the extracted core the same run gives 78.7, 77.3 and 60.2 nV/rtHz at 0.3, 0.9 and 1.3 V (``make noise-parts`` without ``--schematic``). There the mirror is sixteen extracted fingers of 5.4% each, which add to the same 86%. The noise_10k row of ``signoff run signoff/tap.toml`` reads 78.7 nV/rtHz at tt and 87.5 nV/rtHz at ss_cold, against the stretch figure of 40.

Sizing toward 40 nV/rtHz
------------------------

The mirror's input-referred noise power goes with gm_mirror squared over its gate area, and the pole at its gate node, x1, goes with gm_mirror over the same area. A mirror of four times the area (w=160, l=8) cuts its flicker power four times, which would bring the total near 43 nV/rtHz, but its gate pole falls near the fast-mode unity-gain frequency and the phase margin drops to 48.1 degrees at ff, 1.62 V (Design review, Gain error under mismatch, attempt 2). A mirror in stronger inversion lowers gm_mirror at the same area, but it needs more than the 0.23 V that the mirror's drains have in fast mode, and raising them takes the same amount from the PMOS pair at 0.2 V input, where the headroom is shortest at ss_cold. No size was found that lowers the noise without costing a binding row, so the stretch row stays unmet.
