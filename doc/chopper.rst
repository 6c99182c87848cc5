Chopper mode
============

With chop high in low-power mode the buffer chops its input pairs, its folding sources and its summing mirror, so that their offset, and the step between the two pairs' offsets at the handover, move up to the chopper frequency f_ch and leave the pad's mean. The pad then carries a ripple at f_ch, and the buffer is judged on the pad's mean over whole chopper periods. Fast mode is never chopped: its unity-gain bandwidth (4.1 to 7.1 MHz at 10 pF in the loop bench on the extracted blocks) lies at the chopper frequency that the low-power budget allows, so the fast-mode rows, the gain error under mismatch in fast mode and the noise stretch row among them, keep their figures (Design review, Y5).

Figures below name their run. "Extracted" means the mux, core and pad from their layouts through signoff; tap_control and tap_osc are schematics in every run.

How it works
------------

::

                 chop, fast, pd                       tap_input_stage
                      │                     ┌──────────────────────────────────────────────┐
   tap_control ───────┤ en                  │   input chopper        pairs      top and     │
   en = chop·!fast·!pd│                     │  vinp ─┐ ┌─► gate_p ─► xnp, xpp ─► bottom ─┐   │
                      ▼                     │        ╳                         choppers │   │
   tap_osc ──clk (2 f_ch)──► toggle flops ──┼─ vinn ─┘ └─► gate_n ─► xnp, xpp ─►  ╳    ─┼─► cascodes ─► drive
   (ring on osc_bias)        ch, chb ───────┼─► drivers: straight, crossed (input, top)  │   (xpc, xnc)
                                            │            straight_bottom, crossed_bottom │
                                            │   xfs (top) and xmir (bottom) inside the   │
                                            │   folding choppers                         │
                                            └──────────────────────────────────────────────┘

- tap_control (rtl/tap_control.sv) sets en = chop · !fast · !pd. Two toggle flops held reset while en is low divide the ring's clock by 2, and each phase leaves through its own inverter, so ch and chb are complementary with equal delays. With en low they rest with ch low and chb high, which is the straight position of every chopper.
- tap_osc (cir/tap_osc.spice, a schematic) is a three-stage current-starved ring biased from a leg of four xbm_n1 units in tap_bias (osc_bias). en starts and stops it.
- tap_input_stage (cir/tap_input_stage.spice) holds three choppers and their drivers. Each driver is one inverter from ch or chb, so ch and chb each see the same gates and both phases arrive with one delay:

  - the input chopper puts vinp and vinn onto the gates of both pairs (gate_p, gate_n), straight with ch low and crossed with ch high, through CMOS lvt switches;
  - the top chopper joins the folding nodes ftop_a and ftop_b to the sources of the PMOS cascodes (pcas_a, pcas_b), with PMOS switches, since ftop sits about 0.3 V under vdd;
  - the bottom chopper joins fbot_a and fbot_b to the sources of the NMOS cascodes (ncas_a, ncas_b), with NMOS switches, from drivers of their own.

  The pairs, the folding sources and the summing mirror lie between the input chopper and the folding choppers, so their offsets are modulated to f_ch and demodulated again only as signal. The cascodes and the output stage lie outside, where their offsets are divided by the first stage's gain.
- In their straight position the switches carry the fast-mode folding currents and sit in the loop in every mode. The cascode bias legs in tap_bias hold an always-on replica of one unit of each folding switch (xd_pcas_switch beside xd_pcas_high, xd_ncas_switch beside xd_ncas_low), on while the bias runs, so vbp_cas and vbn_cas move with the switches' drop and the folding sources and the mirror keep their drain voltage.

- With pd high the chopper rests straight, and its switches would join vin to vinn, which the output devices' leakage pulls to a rail while the buffer is off; the mux's off switches would then lose their reverse gate drive (15.4 nA from a node at ff_hot). A clamp on vinn in tap_core, a PMOS switch on run and two diode-connected NMOS, holds vinn at 0.62 to 0.93 V (tt, ss_cold and ff_hot, 1.62 and 1.98 V, leak bench) on that leakage alone, so every chopper switch is reverse biased and vin floats as the mux sets it (0.059 nA at ff_hot and 1.62 V, ``signoff sim signoff/tap.toml leak --corner ff_hot``).

Phase timing
------------

The ring runs at 2 f_ch and the flops give ch and chb a duty cycle of one half. ``make divider-skew`` (cir/tap_control.spice at tt, a 15 MHz clock, 30 fF on each phase) puts the phases' edges within 20.1 ps of each other. The Icarus bench (bench/logic/) checks the phases' order and duty cycle and that they stop straight whenever en falls, by chop, fast or pd, at either phase and clock level. The flow times clk at 50 ns, below the ring's shortest period (19.64 MHz at ff_hot on the schematic, bench/osc.sp).

The chopper frequency from bench/osc.sp on the schematic ring, through tap_control, is 8.40 MHz at tt (run of this document: ``signoff sim signoff/tap.toml osc --corner tt``), and 6.23 MHz at ss_cold and 9.82 MHz at ff_hot from the ring's own runs; the row chop_frequency holds it between 5 and 20 MHz at every corner.

Switch sizes
------------

=================  ================================  =============================================================
Switch             Size                              Sized for
=================  ================================  =============================================================
input, NMOS        nfet_01v8_lvt w=5 l=0.15 nf=2     with its PMOS, below 5 kOhm from 0.2 to 1.4 V at ss_cold and at
                                                     ff 1.62 V, at the least length (Design review, Z3)
input, PMOS        pfet_01v8_lvt w=5 l=0.35 nf=2     conducts near 0.85 V at ss_cold where the NMOS fades
top                pfet_01v8 w=10 l=0.15 nf=10       ten replica units; 17 to 25 mV with the fast-mode current
bottom             nfet_01v8 w=4.5 l=0.15 nf=10      xcb_sa, xcb_sb and xcb_xb: ten replica units; 5 to 15 mV with
                                                     the fast-mode current
bottom, xcb_xa     nfet_01v8 w=3.6 l=0.9 nf=8        fbot_a's crossed switch: its gate charge and its drop in the
                                                     crossed phase balance the residual offset (below)
=================  ================================  =============================================================

Phase margin with the input switches in their straight position, on the extracted blocks (``signoff run signoff/tap.toml --only spec`` and the same for tap_core.toml and tap_pad.toml): least phase_margin 65.4 degrees (ff_hot, low power, 30 pF; 65.6 before the choppers, fast mode, 10 pF), least phase_margin_low_supply 61.1 degrees (ff_hot at 1.62 V, fast mode, 10 pF; 64.4 before), core_phase_margin 65.4 and pad_phase_margin 65.2 degrees. loop_gain keeps 80.2 dB at ff_hot in fast mode at 0.2 V (81.6 dB before, at ff_hot in low-power mode), and the gain error is at most 0.0285 % at the three corners (ff_hot, low power) and 0.0342 % at 1.62 V and 85 C (gain_error_low_supply).

Headroom with the switches in is tabulated in doc/headroom.rst (``make headroom-op``, schematic): every signal-path device that carries current keeps at least 38.4 mV of Vds - Vdsat at tt, ss_cold and ff_hot, the least being xmir_a at ff_hot in low-power mode.

The residual offset of the folding choppers
-------------------------------------------

Each inner node of a folding chopper (ftop_a, ftop_b, fbot_a, fbot_b) is joined to one cascode source for half a period and to the other for the next half. At each change its capacitance C, mostly the drains of the pairs, the folding sources and the mirror, takes the charge C (V_new - V_old), where each level is the cascode source that the node is joined to, less the drop of the switch that joins them while the folding current flows through it. Over a whole period the two inner nodes of the bottom chopper carry C (2 (V_b - V_a) - (d_xa - d_xb) + (d_sa - d_sb)) from the drive side to the x1 side, where V_a and V_b are the sources of xnc_a and xnc_b, d_sa and d_sb the drops of the straight switches and d_xa and d_xb those of the crossed switches of fbot_a and fbot_b; the top chopper carries charge in the same way. That is a current of f_ch times the charge between the sides, which the loop cancels with an offset at the input, and which grows with f_ch.

The two sides are not alike: x1, the summing mirror's gate, lies about 0.8 V under drive, so the cascodes' drains differ, and their sources with them (pcas_b 12.6 mV over pcas_a, ncas_b 2.9 mV over ncas_a at tt, from an operating point of the schematic deck in a standalone ngspice run). With xnc_a and xnc_b alike the residual offset was 6.23 mV at tt on the extracted blocks, and the chopped window of the function bench read 7.08 mV against 5 mV. Probes at tt and 0.9 V gave its makings, each a standalone ngspice run of a copy of the schematic deck that signoff had written, without signoff's own settings, so they show the proportions rather than figures to quote: 1 mV on xnc_a's gate moves the offset by 0.53 mV and 1 mV on xpc_a's by 0.137 mV, while 1 mV on a pair, a folding source or the mirror moves it by 0.003 to 0.036 mV; 300 fF more on ftop raised it by 3.2 mV, on fbot by 1.1 mV; at half the chopper frequency it fell from 4.23 to 2.22 mV.

xnc_a and xnc_b are alike, and so are the straight switches, so the summing mirror's two drains sit level whenever the chopper rests, as it does in fast mode, and the gain error holds at the low supply and the hot end (gain_error_low_supply). The residual is balanced in the bottom chopper's crossed phase alone, through xcb_xa, the switch from fbot_a to ncas_b: four units of the switch finger at l = 0.9 um (w = 3.6 um, eight fingers), 7.5 times xcb_xb's length over width. It works in two ways. The charge that its gate moves at each edge of the phases does not follow the folding current: a unit of four times the gate area at the same on-resistance moved the pad's period mean by a further -2.2 mV at ff_hot, -2.8 to -3.2 mV at tt and -3.7 to -4.8 mV at ss_cold, the same below and above the handover within 0.4 mV at tt and ff_hot and 1.1 mV at ss_cold (chop_offset bench at 13 levels on the schematic). Its drop in the crossed phase does follow it: fbot_a lies under ncas_b by 3.8 mV at ss_cold, 5.6 mV at tt and 7.6 mV at ff_hot at 0.9 V, against 0.8 to 1.4 mV across the other switches (operating points of the schematic chop_offset deck with each phase held, standalone ngspice runs), and the effect of such a drop on the period mean falls by about four fifths where the tail hands over to the NMOS pair (at ss_cold, for one unit at l = 0.7 um, from -3.5 mV below the handover to -0.6 mV above it), more than the branch current, which falls from 3.35 to 2.06 uA there (operating points at 0.5 and 1.3 V). The drop tracks the residual over the corners and the gradual change of fbot's capacitance with the input level, the gate charge keeps the balance the same on both sides of the handover, and the four units at l = 0.9 um set the two against each other (Gain error with chop high, below). The crossed units of fbot_a's row are drawn and held off (gate on drain), and a held-off twin of xcb_xa lies beside fbot_b's row, so both halves are drawn alike and carry the same diffusion. The nominal residual on the extracted blocks is 0.02 to -0.37 mV at tt, -1.93 to -2.71 mV at ss_cold and 0.95 to 1.59 mV at ff_hot over 0.3, 0.9 and 1.3 V (``signoff sim signoff/tap.toml chop_offset --corner tt,ss_cold,ff_hot --samples 0 --at vin=0.3,0.9,1.3``). xmir_a stays in saturation in that phase: fbot_a falls 1.5 to 2.0 mV under its straight level, inside the 38 mV or more of Vds - Vdsat that the mirror keeps in low-power mode (Headroom).

What is left under mismatch comes from the cascodes' own thresholds, which no chopper removes, through the same switched capacitance. The five recorded attempts are in records/chop_offset/:

=======  ===================================================  =============  ==============  ============  ===============================
Attempt  Change                                               Offset sigma   Input current   Ripple        Other
=======  ===================================================  =============  ==============  ============  ===============================
1        choppers as first drawn, xnc_a and xnc_b alike       0.686 to       68.7 to         0.74 mV       nominal offset 6.23 mV
                                                              0.761 mV       91.1 nA
2        xnc_a shortened to 1.9 um                            0.485 to       21.2 to         0.40 mV       loop_gain 79.4 dB at ff_hot
                                                              0.506 mV       24.5 nA
3        xnc_b lengthened to 3.9 um, xd_ncas_low to 2.1 um    0.439 to       13.5 to         0.53 mV       gain error 0.155 % at ff,
                                                              0.460 mV       22.2 nA                       1.62 V, 85 C, fast mode
4        xnc_a and xnc_b alike, xcb_xa one unit at l = 0.7    0.606 to       25.0 to         0.51 mV       new mismatch draws; gain
         um, xd_ncas_low 2.1 um                               0.637 mV       29.7 nA                       error with chop high 0.217 %
5        xcb_xa four units at l = 0.9 um (built)              0.664 to       14.3 to         0.85 mV       gain error with chop high
                                                              0.791 mV       24.2 nA                       at most 0.0199 %
=======  ===================================================  =============  ==============  ============  ===============================

Each attempt was run with ``signoff sim signoff/tap.toml chop_offset --corner tt`` on the extracted blocks (30 samples at 0.3, 0.9 and 1.3 V); the ranges are over the three levels, the ripple the largest sample. On the schematic at tt and 0.9 V the sigma halves with f_ch (0.446 mV at 7.5 MHz, 0.246 mV at 3.75 MHz), and four times the area of xnc and xpc brings it from 0.335 to 0.201 mV. Reaching 0.1 mV would take some sixteen times the cascodes' area, which neither the input stage's 103 um width nor the poles at pcas and ncas allow, or a fully differential first stage whose cascodes see equal drains. chop_offset_sigma and chop_input_current therefore stand in signoff/pending as out of reach, with their best figures.

Gain error with chop high
-------------------------

The specification's gain error names no mode, so it holds with chop high as well, on the pad's period mean. The project row chop_gain_error takes it at tt, ss_cold and ff_hot with the ring running. bench/chop_gain.sp holds tap_top in low-power mode on in0 (in1 to in3 at 0.9 V, all through 10 kOhm, 10 pF at the pad) at one level; the bench's command, ``python3 -m measure.chop_gain --run``, runs that deck at 13 levels from 0.2 to 1.4 V, 0.1 V apart, four at once at the lowest priority, each in its own folder on one thread, on the cells that signoff gives it in $SIGNOFF_NETLIST, and fits the least-squares slope of the pad's mean over the last six whole chopper periods before 2 us against the source. The measurement refuses a level whose ch and chb do not run in opposite phases.

chop is high at the operating point too, so the oscillator's bias leg already draws on the beta multiplier there and the bias starts settled. The ring's first node and the divider's two slave latches are held by ``.ic`` for the operating point alone: the ring would otherwise sit at its balanced state, and at ff_hot the latches took the same state, so that ch and chb were both low and the pad sat near the upper rail. The chopper starts in its straight position, where chop rising leaves it, and the ring runs from the first step. Started with chop low and chop rising after the operating point, the period mean took some 8 us to settle while the bias did, and moved by about 5 mV on the way (tt, 0.8 V, extracted: -3.55 mV over the period ending at 0.46 us, +1.43 mV at 2.16 us, +0.40 mV from 8 us on); from the operating point with chop high the same level reads +0.57 mV over the first period and +0.41 mV over the last six before 2 us. What is left is the loop's settling from the straight phase's offset to the chopped one, slowest at ss_cold: run to 8 us there, 0.8 and 1.2 V had 0.23 and 0.15 mV left to go at 2 us, and over the 13 levels the slope at 2 us is +0.0080 %, as at 3 us, since the rest of the settling is nearly the same at every level. At ff_hot the slope at 2 us is -0.0208 % against -0.0204 % at 3 us. Each level therefore stops at 2 us. These runs were single-level copies of the deck on the extracted blocks, run by hand outside any make target: the 13 levels at ss_cold and at ff_hot to 3 us, two levels at ss_cold to 8 us, and 0.8 V at tt to 10 us from chop low and to 2 us from chop high.

On the extracted blocks the row reads 0.0057 % at tt, 0.0080 % at ss_cold and 0.0199 % at ff_hot in the spec check of a CI run (``make test``); ``signoff sim signoff/tap.toml chop_gain --corner tt`` gives the same at tt, and the 3 us runs above, read at 2 us, 0.0080 % at ss_cold and 0.0208 % at ff_hot. The period-mean offsets at 2 us span 0.38 to 0.57 mV at tt, -1.35 to -0.97 mV at ss_cold and 2.52 to 3.07 mV at ff_hot.

Where the tail hands over from one pair to the other, the balance of the folding choppers' residual changes, since the drop of xcb_xa follows the branch current (The residual offset of the folding choppers, above). With xcb_xa as one unit at l = 0.7 um the period mean stepped by 2.3 mV at ss_cold (schematic, chop_offset bench at 7.5 MHz) and a run of the whole tap_top on the extracted blocks, 13 levels of 10 us each, read 0.217 % there. Four units at l = 0.9 um give the balance mostly through the switch's gate charge, which does not change at the handover, and keep a smaller drop, which follows the gradual change of the residual with the input level; the step that is left and the rise of the period mean at the low end of the input range at the high supply and the cold end pull the slope opposite ways.

Input current
-------------

The input chopper moves the pairs' gate capacitance (about 0.54 pF on each gate node, from a standalone probe with 300 fF more on both gates) between vinp and vinn twice a period, which draws 2 f_ch C_g (vinp - vinn) from the monitored node. The current therefore follows the residual offset: 5.4 mV drew 52.7 nA at tt on the extracted blocks before the residual was balanced, and 1 nA needs every sample's offset within about 0.12 mV, so chop_input_current shares chop_offset_sigma's limit. The nominal runs of the balanced residual above, whose offsets lie within 2.7 mV, draw 2.2 to 35.3 nA over the corners and levels, the largest at ss_cold, where the residual is largest.

Budgets and figures
-------------------

Each row below runs in CI at tt, low-power mode, chop high, except chop_frequency, chop_function and chop_gain_error, which run at every corner. The figures are from the committed design on the extracted mux, core and pad: chop_supply, chop_frequency and the chop_function rows from the spec check of a CI run (``signoff run signoff/tap.toml``), the three chop_offset rows from ``signoff sim signoff/tap.toml chop_offset --corner tt``, and chop_gain_error from the spec check of a CI run (Gain error with chop high, above).

=====================  ==================  ===================================================  ============================
Row                    Limit               Figure                                               Status
=====================  ==================  ===================================================  ============================
chop_offset_sigma      0.1 mV              0.791 mV at 1.3 V; 0.664 and 0.736 at 0.3 and 0.9 V  pending, out of reach
chop_input_current     1 nA                24.2 nA (1.3 V, sample 1); 83 of 90 over             pending, out of reach
chop_ripple            2 mV peak to peak   0.852 mV (0.9 V, sample 23)                          met
chop_supply            40 uA               42.5 uA at 1.3 V (40.2, 41.5 at 0.3, 0.9 V);         pending, unmet
                                           the chopper's own 9.2 to 9.4 uA
chop_frequency         5 to 20 MHz         8.39 MHz at tt, 6.25 at ss_cold, 9.75 at ff_hot      met
chop_function_tt       5 mV                1.01 mV at tt                                        met
chop_function          5 mV                2.74 mV at ff_hot, 0.260 at ss_cold                  met
chop_gain_error        0.1 %               0.0057 % at tt, 0.0080 at ss_cold, 0.0199 at ff_hot  met
=====================  ==================  ===================================================  ============================

The fault chop_static, the bottom chopper's drivers fed from the rails, reads 28.9 mV on chop_function_tt in the faults check (``signoff run signoff/tap.toml --only faults``), and is caught.

The chop_offset bench drives ch and chb from kit buffers at a fixed 7.5 MHz so that each sample is a 3 us transient; the figures are taken over the last six whole chopper periods. The ripple follows the estimate pi f_u V_os / f_ch for the offset that the pairs, sources and mirror carry, and stays under 0.86 mV on every sample, against a budget of 2 mV; the gate charge that xcb_xa moves at each edge adds to it, since it enters the pad as a pulse at f_ch.

Supply. chop_supply holds the whole buffer with the oscillator and divider running; the bench prints the chopper's own current as the difference from a window with chop low, and takes the mean from 2.5 us after chop rises, about 0.2 uA over the settled value. In that run it reads 40.2, 41.5 and 42.5 uA at 0.3, 0.9 and 1.3 V, of which 9.2 to 9.4 uA are the chopper's. In runs of ``signoff sim signoff/tap.toml chop_supply --corner tt --schematic --at vin=1.3`` the chopper takes 6.3 uA on the schematic: 4.3 uA for the ring, its bias leg and the divider (with the drivers' inputs held), 2.0 uA for the drivers and the switch gates; the extraction adds about 2.7 uA, mostly the phase lines (17 to 24 fF each in tap_core) and ch and chb (20 fF each in the core, 10.5 fF more in the macro). Of the ring's 2.66 uA (bench/osc.sp), the four-unit bias leg burns about 2 uA in the diodes that it mirrors from. The row stands in signoff/pending; a smaller leg with a larger mirror ratio into the ring, and shorter phase lines, are where the current can come from.

Settling with chop high
-----------------------

The pad's instantaneous value carries the ripple, so with chop high the 0.1% settling band is judged on the pad's mean over whole chopper periods. The function bench (bench/func.sp) has a low-power window on in3 (1.3 V) with chop high from 62 to 66 us, and measure/func.py judges it on the mean over each chopper period (chop_error_mv); the rows function_tt and function include it, so the function rows cover the mode at every corner.

Not yet done
------------

These stand in signoff/pending: chop_offset_sigma and chop_input_current (out of reach, above), chop_supply (unmet). The records of the mode over corners and mismatch (gain error of every mismatch sample at tt and ss_cold with chop high, period-mean settling within 10 us at every corner, the ripple under mismatch at the corners), its noise (ngspice has no periodic noise analysis, so only an estimate of the flicker-free floor from .noise is possible) and the model of the mode follow in later work, with the oscillator and the decoder drawn.
