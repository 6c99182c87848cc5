Design failures
===============

Each entry gives what failed, its cause and its fix.

Buffer core
-----------

**Floating compensation plate.** In fast mode the idle low-power capacitor's free plate rose above vdd on upward output steps and leaked back into the first-stage output through the off switch, so fast settling took 1.24 us at tt. That capacitor is now held at zero volts in fast mode (xcc2_hold), and fast settling takes 0.38 us.

**Low-power switch off at ss_cold.** A standard-Vt switch for the low-power capacitor does not conduct at ss_cold, where its source sits near 0.94 V against a threshold near 1.1 V, and low-power settling took 11 us there. An lvt switch brought it to 6.8 us.

**Vref drop error.** A constant current through the Vref resistor, with seven PMOS units topping up the diode in fast mode, turned a 0.25 uA unit error into 75 mV of drop error. The mode-scaled current now flows through the resistor, and seven eighths of the resistor are shorted in fast mode, so the drop stays at 0.16 V in both modes.

**NMOS cascode gate from a single diode.** The diode's voltage moved too far with the 8x current change, so the summing mirror's drains sat at 0.40 V in fast mode and 0.14 V in low-power mode, which squeezed the PMOS pair at 0.2 V input. A replica of the cascode stacked on a device in triode now gives 0.23 and 0.11 V.

**Loop gain of only 80 dB.** The PMOS cascodes were barely in saturation and the output device was 0.5 um long. A triode-stack bias for the PMOS cascodes and L = 1 um for both raised the loop gain to 88 to 98 dB.

**Offset step across the handover.** It was 0.75 mV in low-power mode, because the two sides of the summing circuit sit at different levels (0.56 against 1.31 V) and the cascodes had finite output resistance. NMOS cascodes of L = 1 um brought it to 0.3 mV.

**Mismatch seed ignored in scratch decks.** A second ``.option seed`` after the corner header did nothing, because the header's seed wins, so every scratch mismatch run gave a sigma of zero. Scratch decks now take a copy of the header with its seed replaced. The project's benches take their seed from signoff.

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

**Skewed select pins.** When sel0 and sel1 change together, their drivers cross mid-rail a fraction of a nanosecond apart at ss_cold, so for a moment the pins name a third channel. measure.func judged that moment against the third channel and reported 600 mV. A pin change that began before the previous one ended now belongs to the same event, and a test with skewed select pins keeps it so.
