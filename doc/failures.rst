Design failures
===============

Each entry gives what failed, its cause and its fix.

Decoder synthesis
-----------------

**Liberty path in the Yosys script.** Yosys scripts do not expand environment variables, so synth.ys could not name the kit's Liberty file under $PDK_ROOT. The make rule now links the file into build/tap_control/ and the script reads it there.

**Outputs reported undriven.** ``check -assert`` failed after abc because the mapped cells were unknown black boxes. The script now reads the Liberty file with ``read_liberty -lib`` first.

**A buffer on every port.** ``insbuf`` buffered every port, since abc leaves port assignments behind. ``opt_clean -purge`` now runs before ``insbuf``.

**A power-gating cell on boost.** abc chose lpflow_isobufsrc for boost. The lpflow, probe, clock and delay cells are excluded with ``-dont_use``.

Mux
---

**Driver node below vss.** The gate charge of the long-L pull-down in each switch driver pushed its output to -0.72 V, which forward-biases the drain junction. Moving the long device out of the switched path pushed the node to +2.75 V instead. A 20 fF MIM capacitor on the node now holds it within -0.13 to 1.85 V.

**Half-size dummies.** Half-size dummies left -7 mV held on vin after a switch change, because the 10 kOhm source sends more than half of the released channel charge to vin. The dummies are now 3/4 of the switch and each switches one stage after its switch, which holds the kick to 3 mV or less at tt.

Measurements
------------

**Window ends of the function bench.** measure.func found the start of each pin edge by walking back while the pin moved by more than 1 uV between samples. A simulated pin wanders by more than that on its rail, so a window end walked back to the previous pin change and was judged against the wrong channel (400 mV at tt). An edge now starts where the pin leaves a band of 1% of vdd around its rail, and a test with noisy pins keeps it so. measure.startup shares the fix.
