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

**Phase margin at the low supply.** With ff devices at 1.62 V and 85 C the fast-mode margin at 10 pF was 57.7 degrees, and at ff_hot the low-power margin at 30 pF was 59.4 degrees, which left nothing for the wiring of the drawn core. Both nulling resistors were raised (xrz1 from 1.3 to 2.6 kOhm, xrz2 from 23 to 42 kOhm), which brought the least margin on the schematic to 64.3 degrees.

**Long summing mirror.** A summing mirror of w=160 l=8, tried for the offset step and for flicker noise, put a pole at x1 near the fast-mode unity-gain frequency, and the margin fell to 48.1 degrees at ff, 1.62 V. The mirror was kept at w=80 l=4.

**Offset step across the handover.** It was 0.75 mV in low-power mode, because the two sides of the summing circuit sit at different levels (0.56 against 1.31 V) and the cascodes had finite output resistance. NMOS cascodes of L = 1 um brought it to 0.3 mV.

**Mismatch seed ignored in scratch decks.** A second ``.option seed`` after the corner header did nothing, because the header's seed wins, so every scratch mismatch run gave a sigma of zero. Scratch decks now take a copy of the header with its seed replaced. The project's benches take their seed from signoff.

**Cascode bias alone did not restore the loop gain.** Correcting the folding-source drop (a wider xpc and a longer xd_pcas_high) took the PMOS cascode out of triode at ff_hot, but the loop gain at 0.2 V stayed near 75 dB in low-power mode and 72 dB in fast mode. The 0.2 V point was held back by xsink near its knee, by the PMOS pair squeezed between tailp and fbot, and by the short NMOS cascode. A wider xsink and summing mirror, NMOS cascodes of L = 3 um and a longer xdrv brought the least loop gain to 81.6 dB.

**Wide summing mirror at L = 4 um.** Widening xmir to 160/4 for its Vdsat put about 6 degrees of phase margin into the gate capacitance on x1. It is 160/2 instead, which keeps the gate area of the old 80/4.

**Sizing sweeps on other finger widths.** The kit's models change with finger width, and sweeps run with other fingers than the drawn ones gave 2 dB more loop gain at ff_hot than the drawing. The output sink's unit went from 3 to 6 um to recover it, and every size is now swept on its drawn unit.

**Leakage of narrow PMOS fingers.** In the kit's models a 2 um pfet_01v8_lvt finger leaks about four times more per um than one of 5 um or more, and the extracted mux simulates each finger apart. The mux's PMOS switches are drawn in 5 um fingers.

Layout
------

**Corners of a tap ring.** The four strips of a ring were drawn with their li1 and met1 inset from the tap's ends, which left notches of less than 0.17 um at each corner (li.3, m1.2). The side strips' li1 and met1 now run into the corners.

**Gate pads and rail ends.** The met1 pad on each gate strap was 0.067 um2, under the 0.083 um2 minimum (m1.6), and the met2 rails of a transistor row ended flush with the last via, which leaves less than the 0.085 um two-edge enclosure (m2.5). The pad is now 0.38 um tall and the rails run 0.1 um past the row.

**Wire loads in the macro's schematic.** The inter-block wire loads in cir/tap_analog.spice are capacitors that nothing draws, so LVS of the drawn macro refused the schematic ("ideal elements, which can't be drawn"), also with the loads moved into a subcircuit. The loads now sit in their own subcircuit (tap_analog_wires), and make writes build/lvs/tap_analog.spice, the same schematic without that subcircuit, for LVS. The macro's own extraction holds the wiring that the loads stand for.

Benches
-------

**ngspice control syntax.** In a ``let`` line ``<`` is read as an input redirection, and ``? :`` is not accepted, so the headroom deck printed nothing useful at first. It uses ``lt`` and arithmetic instead.

Sign-off configuration
----------------------

**Records of the out-of-reach attempts.** The out_of_reach key of gain_error_mismatch was first given the three attempts as lines of text, and the spec check stopped on it, because the key names the files that record each attempt. The records are now records/gain_error_mismatch/attempt_1.txt to attempt_3.txt.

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

**Gain sweep under signoff's compatibility mode.** signoff runs ngspice with ngbehavior=hsa, in which every point of the gain bench's dc sweep fell back to gmin stepping. A run took 2.5 minutes at ss_cold on the schematic and over 8 minutes on the extracted core, which put the 120 mismatch runs of gain_error_mismatch far beyond CI's half hour. The bench now ramps the source at 0.1 V/ms in a transient, which gives the same slope within 0.001% in about 5 seconds.

**Noise total check.** measure.noise_parts compared the sum of the contributions with the total through numpy's isclose, whose default absolute tolerance of 1e-8 accepts any two densities in V/rtHz. A test with a doubled total found it, and the comparison is now relative alone.

**Window ends of the function bench.** measure.func found the start of each pin edge by walking back while the pin moved by more than 1 uV between samples. A simulated pin wanders by more than that on its rail, so a window end walked back to the previous pin change and was judged against the wrong channel (400 mV at tt). An edge now starts where the pin leaves a band of 1% of vdd around its rail, and a test with noisy pins keeps it so. measure.startup shares the fix.

**Skewed select pins.** When sel0 and sel1 change together, their drivers cross mid-rail a fraction of a nanosecond apart at ss_cold, so for a moment the pins name a third channel. measure.func judged that moment against the third channel and reported 600 mV. A pin change that began before the previous one ended now belongs to the same event, and a test with skewed select pins keeps it so.

**Noise levels.** The noise bench stepped its source by 0.5 V from 0.3 V, so its middle spectrum was taken at 0.8 V rather than at 0.9 V as the bench's title and its table state. The deck now reads its three levels from a list. noise_10k was not changed by it, because its largest value is at 0.3 V.

Model
-----

**Op before each ac.** Every operating point of the extracted core goes through gmin stepping, about a second each, and each ac analysis computes its own. The stage runs therefore take ten input levels rather than the 25 mV grid of the loop bench, and run in one deck a mode.

**A single pole for the first stage.** The first cut took the folding nodes' pole from the phase of gm1 measured from vinp, at twice the crossover. Its phase margin came out 4 to 9 degrees above the loop bench in fast mode. The loop opens at vinn, and the pairs couple part of that signal onto vinp through its 10 kOhm source, which adds phase lag. gm1 is now measured from vinn with vinp behind its own source, and the pole is fitted at the crossover itself. The model's phase margin agrees with the loop bench within 0.4 degrees at every level at tt.

**Control variables in file names.** ``wrdata op_$tag.dat`` inside a ``while`` loop made ngspice look up a variable named ``tag.dat``. The decks now write ``op_{$tag}.dat``.

**Values across analyses.** A vector made with ``let`` after one ``op`` is gone from the current plot after the next, so the slew run's currents could not be combined in the deck. Each figure is printed right after its own analysis and combined in Python.

**The Cc fault could not fail.** One of the four fast-mode units dropped, in the schematic and the layout, leaves 67.9 degrees at ff_hot on the extracted core, and 62.2 degrees with one low-power unit dropped instead. The nulling resistors of twice 1/gm2 (V1) keep their zeros near the crossover whatever Cc is. Both entries of cc_slip stay listed as misses, and nulling_short, a strap across the fast-mode nulling resistor, gives 45.5 degrees on the extracted core and 45.3 degrees in the model at ff_hot.

Decoder bench and flow
----------------------

**A measure named like a node.** In mux_bbm, ``meas tran on0`` made a vector on0, so the later ``v(on0)`` read that one-point vector and the turn-off measures failed with "trig out of interval". The measures are named rise0 to rise3 and fall0 to fall3.

**Icarus 13 and $countones.** ``$countones`` of a concatenation returned wrong counts (11, or 6 for one channel on), so every check reported more than one channel on. The bench counts a plain vector variable.

**Icarus 13 and $isunknown.** ``$isunknown`` of a function call returned 1 with every output known, so the reset test failed seven times on a correct decoder. The outputs are read into a variable first.

**Icarus 12.** Debian's Icarus 12 cannot elaborate an unpacked-array assignment, and the runner failed with no summary line, as it must. A packed array runs on both versions.

**No slack for each corner.** ``report_worst_slack -max -corner NAME`` fails in the installed OpenROAD (STA-0562), and the stock reports give one worst slack over both corners. flow/corner_slack.tcl, run as the final report's hook, takes each corner's worst path with ``find_timing_paths -scenes``, and flow/results.py checks that the lesser one equals the stock metric.

**Port buffers.** With buf_2 on every port the slow corner missed the budget by 0.129 ns (an input buffer, and3b_1 and an output buffer), and the flow's repair could not close it. The ports are left unbuffered, which gives 0.037 ns of slack.

**MATCH_CELL_FOOTPRINT.** The platform's config.mk is read after the design's and sets it back, so the design's line had no effect and was removed.

**Slack after global routing.** The repair after global routing ends at -0.130 ns, while the final extracted slack is +0.037 ns, so only the final step's figure is read.

**A nulling resistor fitted below zero.** Under the fault nulling_short the compensation branch has no resistance, and its fit at the crossover gave a few ohms of either sign. A negative resistance made the settling equations unstable, and the model bench stopped at ss_cold with a numpy error, which counts as no catch. The fit now keeps at least 1 ohm, and a test settles a step with it.

**The model bench's time.** Run one deck after another, the model bench took about five minutes a corner, and the two fault entries that rerun it set CI at 34 minutes. Its six decks now run three at a time, each ngspice run on one thread in its own folder, the stage runs take seven levels rather than ten, and the charge run is 35 ns long. A run takes about two minutes. signoff runs a fault's corners and loads two at a time, so the twelve loop runs of a fault on phase_margin take six rounds, and two such faults set the end of CI. nulling_short now aims at phase_margin_low_supply, which runs four times at ff_hot.

**A noise band below the spectrum.** The noise record integrated over 0.5 to 150 Hz, below the follower run's first point at 1 Hz, and stopped. The band is 1 to 150 Hz.

**CI over its half hour.** With the model and the new faults CI took 30.4 minutes on 8 cores. The cc_slip fault reruns phase_margin, twelve loop runs of 49 operating points each, in six rounds of two. The loop bench now takes 100 mV steps below 0.7 V, where the unity-gain bandwidth changes smoothly, and keeps 25 mV steps from 0.7 V up through the handover at every corner, 34 levels in all.

Chopper
-------

**Residual offset of the folding choppers.** Drawn with xnc_a and xnc_b alike, the chopped buffer kept 6.23 mV of offset at tt on the extracted blocks, 0.69 to 0.76 mV of sigma over 30 samples and up to 91 nA drawn from the node, and the chopped window of the function bench read 7.08 mV against 5 mV. Each folding chopper's inner nodes move their capacitance between the two cascode sources twice a period, which carries 2 f_ch C between the sides, and x1 lying 0.8 V under drive sets the cascode sources apart (pcas_b 12.6 mV over pcas_a). xnc_b is drawn longer than xnc_a (3.9 against 3 um), so that the bottom chopper's residual cancels the top one's at every corner, and the nominal residual is under 1 mV. The sigma left comes from the cascodes' own mismatch and stays out of reach (Chopper mode).

**Loop gain lost to a shorter x1 cascode.** The first correction shortened xnc_a to 1.9 um, which lifted ncas_a, and fbot_a with it, by 29 mV at ff_hot in fast mode; the PMOS pair kept 35 mV of Vds - Vdsat at 0.2 V and loop_gain fell to 79.4 dB. The correction moved to xnc_b, on the drive side, and xd_ncas_low went from 2 to 2.1 um to give the summing mirror back its room, which gives 80.3 dB and at least 33.1 mV on every device.

**Gain error at the low supply from unequal cascodes.** The residual was first balanced by drawing xnc_b longer than xnc_a (3.9 against 3 um), which set ncas_b, and fbot_b with it, under their twins. In fast mode at the low supply the summing mirror's halves keep only tens of millivolts above Vdsat, so at unequal drains their currents part by an amount that changes with the output level and through the handover, and the fast-mode gain error on the extracted blocks reached 0.138 % at tt, 0.134 % at ss and 0.155 % at ff, all at 1.62 V and 85 C (``signoff sim signoff/tap.toml gain --corner tt,ss_cold,ff_hot --at vdd=1.62 --at temp=85 --at fast=0,1``), a pairing that none of the three corners makes and that the crossings had last run before the choppers. The project row gain_error_low_supply now runs there. xnc_a and xnc_b are alike again, and the residual is balanced in the bottom chopper's crossed phase alone (Chopper mode). Tried on the schematic at tt, ss_cold and ff_hot with the chop_offset bench at 7.5 MHz: moving the balance to the PMOS cascodes (xpc_b at l = 0.8 or 0.9 um or w = 200 um, or xpc_a at l = 1.3 um) left -2.2 to -3.7 mV at ss_cold against +2.4 to +2.8 mV at ff_hot, because the same shift of pcas_b moved the residual nearly twice as far at ss_cold as at tt (-5.9 against -3.2 mV for xpc_b at l = 0.8 um); a weaker xcb_xb moved the residual the wrong way (+0.7 mV at tt), and one unit of xcb_xa at the least length moved it by only 0.5 mV. One unit of xcb_xa at l = 0.7 um follows the corners as the residual does, and leaves -0.57 to -0.83 mV at tt, -1.96 to 1.50 mV at ss_cold and -0.67 to -0.73 mV at ff_hot on the extracted blocks (``signoff sim signoff/tap.toml chop_offset --corner tt,ss_cold,ff_hot --samples 0 --at vin=0.3,0.9,1.3``), while the gain error at 1.62 V and 85 C is 0.015 to 0.024 % in fast mode and 0.032 to 0.034 % in low-power mode at tt, ss and ff (the gain run above). With xnc_b as short as xnc_a the fast-mode phase margin at ff_hot rose from 63.8 to 66.4 degrees at 10 pF; under the cc_slip patch the model's least margin rose with it from 54.2 to 57.7 degrees, so cc_slip_model no longer fails model_phase_margin and stands in signoff/pending as a listed miss beside cc_slip.

**Gain error with chop high from a balance that steps at the handover.** One unit of xcb_xa at l = 0.7 um balanced the folding choppers' residual mostly through its drop, which follows the current of fbot_a's cascode branch, and the effect of that drop on the pad's period mean fell by about four fifths where the tail handed over to the NMOS pair (at ss_cold on the schematic, from -3.5 mV below the handover to -0.6 mV above it, chop_offset bench at 7.5 MHz). No row held the slope with chop high. A run of the whole tap_top at ss_cold on the extracted mux, core and pad, 13 levels of 10 us each with the ring running, read 0.217 % against 0.1 %, and the chop_offset bench at 13 levels on the schematic gave 0.189 % at ss_cold, 0.486 % at ss, 1.62 V, 85 C and 0.306 % at tt, 1.62 V, 85 C. The project row chop_gain_error now holds the slope, with the ring running (bench/chop_gain.sp); its own bench was not completed on that design. The gate charge of the switch, which its edges move at f_ch whatever the current, balances alike on both sides of the handover: a unit of four times the gate area at the same on-resistance (w = 1.8, l = 1.4 um) moved the period mean by a further -2.2 mV at ff_hot, -2.8 to -3.2 mV at tt and -3.7 to -4.8 mV at ss_cold, the same below and above the handover within 0.4 mV at tt and ff_hot and 1.1 mV at ss_cold. The attempts, each on the schematic with the chop_offset bench at 7.5 MHz at 13 levels from 0.2 to 1.4 V, at tt, ss_cold and ff_hot and at the ten crossings of the supply ends and temperature ends with tt, ss and ff devices (largest slope of the period mean, in percent): xcb_xa of two units at l = 0.7 um, 0.035 at the corners and 0.162 at ss, 1.62 V, 85 C; of two and a half units, 0.037 and 0.105 at the same crossing; of three units, 0.044 at the corners (ff_hot) and 0.079 at the crossings (ss, 1.98 V, -40 C); of three units at l = 1.0 um, 0.150 at ss, 1.62 V, 85 C; of four units at l = 0.9 um, 0.047 at the corners and 0.093 at the crossings (ss, 1.98 V, -40 C). More drop raises the step at the handover at the hot end, more gate charge the gradual slope at the low end of the input range that the high supply and the cold end raise. Also tried: the balance on the PMOS cascodes (xpc_b at l = 0.8 um: flat through the handover at ss_cold, -0.018, but -0.057 at tt and -0.079 at ff_hot, since that shift does not follow the corners), a weak crossed switch in the top chopper (0.069 at ss_cold, -0.098 at ff_hot), and more room for the summing mirror (xd_ncas_low at l = 5 um, 0.118 at ss_cold). Three units at l = 0.7 um were drawn first, but on the extracted blocks their gate charge balanced about 1.4 mV less than on the schematic at every corner, and the nominal residual there rose to 2.3 to 2.5 mV at tt and 3.4 to 3.9 mV at ff_hot, where the chopped window of the function bench would have come near its 5 mV at 9.8 MHz. xcb_xa is drawn as four units at l = 0.9 um (w = 3.6 um, eight fingers), with its held-off twin alike, and the row reads 0.0057 % at tt, 0.0080 % at ss_cold and 0.0199 % at ff_hot on the extracted blocks (Chopper mode, Gain error with chop high).

**CI past its time limit with the gain bench with chop high.** The first chop_gain bench started each level from an operating point with chop low, raised chop at 50 ns and ran for 3 us, the 13 levels one after another in a single ngspice run. A level took 6 minutes at tt on the extracted blocks with the machine otherwise idle and up to 13 minutes beside the rest of CI, so a corner took well over an hour and CI did not finish within 7,200 s. The start was also slow to settle: turning the oscillator's bias leg on moved the period mean by about 5 mV over some 8 us, so at 3 us the slope rested on that drift being alike at every level. The bench now starts from an operating point with chop high, the ring and the divider's latches held for the operating point alone, so that the bias starts settled and 2 us suffices, and its command runs the 13 levels four at once. signoff counts that command as one core, so at first the four levels at each of the three corners slowed CI's other runs to about half speed, and the func runs at tt and ss_cold and the three chop_supply runs passed their 20-minute time-outs; the levels now run under nice 19 and take only the cores that the counted runs leave.

**Chopper supply over its budget.** With the oscillator and divider running the buffer draws 42.1 uA at tt and 1.3 V on the extracted blocks against 40, the chopper's own share 9.0 uA against the plan's 5.4. The ring's four-unit bias leg burns about 2 uA in the diodes it mirrors from, the divider and the drivers take about 2 uA more than planned, and the extracted phase lines and ch and chb add 2.7 uA. It stands in signoff/pending.

**Leakage through the input chopper when powered down.** With the chopper drawn, mux_leakage read 15.4 nA at ff_hot and 1.62 V against 1 nA, and the nodes leaked 4 to 15 nA in every pattern. With pd high the output devices' leakage pulls out, and vinn with it, to a rail, and the input chopper's lvt switches, on in their straight position or off but at zero gate drive, carry that level on to vin; the mux's off switches then lose the reverse gate drive that kept their leakage at 0.05 nA. A clamp on vinn in the core, a PMOS switch on run and two diode-connected NMOS, holds vinn at 0.62 to 0.93 V (tt, ss_cold and ff_hot, 1.62 and 1.98 V, leak bench) on the leakage alone while powered down, which reverse biases every chopper switch, and the rows read 0.059 nA.

**Supply window too short.** In the chop_supply bench the current with chop high was still falling 4 us after chop rose (44.7 uA in the first microsecond, 41.7 in the fourth on the extracted blocks), since the oscillator's bias leg draws on the beta multiplier when it turns on. The chopped window is now 5 us long after 1 us with chop low, so its second half starts 2.5 us after chop rises; a run with 10 us windows settles at 41.7 uA from 3 us after the edge on the extracted blocks at 1.3 V, and the shorter window reads about 0.2 uA over that.

**False chopper edges.** With ngspice's default tolerances and time steps of half a nanosecond or more, the divider's flops toggled on the wrong clock edges, and ch showed edges where none belonged. The func, chop_supply and osc decks set ``.option trtol=1 reltol=1e-4``.

**One pin change seen as several.** With the finer steps of the chopper window, the 2 ns edges of pins that change together fell at different time points, and measure/func.py opened a window at each, some of them a few nanoseconds long. Pin changes within 10 ns count as one event, and a test holds it.

**CI over its half hour again.** With the chopper, CI takes 2,359 s on 8 cores, even with the chopper rows listed first so that their long runs start first, chop_static rerunning one function bench instead of three, and the supply bench's windows shortened. The offset rows' 90 transients on the extracted blocks, the supply and oscillator benches and the function bench's tight truncation control through its chopped window add about 4,300 CPU-seconds, and the larger extracted core slows every other bench. A shorter offset transient or a coarser time step moved the ripple and the input current by up to three times, so neither was taken. The item stands in signoff/pending.

**Ring stalled at its balanced point.** With the starving devices at the rails the three stages lost their gain at the balanced state and the ring could sit there. The enable switches sit at the rails and the starvers at the outputs.

**Leg switch of the oscillator.** A PMOS switch in the bias leg did not conduct at ss_cold, and an lvt one leaked with the ring stopped. xb_sw is a regular-Vt NMOS, 6 um long, which leaks only nA at ff_hot and holds the sink near xbm_n1's Vds.

**Crowbar current in the clock buffer.** The ring's slow edges drove the buffer through its threshold for a long time. A C-element on s1 and s3 switches each stack while s1, a third of a period ahead, holds the other off; on s1 and s2 it had no such lead. Its keeper fought the stacks until it was starved to one unit.

**Frequency read too early.** The first periods after en rose, while the bias leg settled, ran faster (8.95 against 8.40 MHz at tt); bench/osc.sp reads f_ch over 15 periods once the bias has settled.

**An edge lost to rounding in a test fixture.** The control-load test put an edge at 13 us as 1.3000000000000001e-05 s, while the time axis was rounded to the picosecond, so the sample at the edge fell before it and the capacitance read 6% low. The fixture rounds its edges as it rounds the axis.
