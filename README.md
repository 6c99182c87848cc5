# kansa-tap

kansa-tap is an analog test-and-monitor buffer in SKY130 for a wearable biopotential chip. A production tester or a bench probe watches any one of four internal nodes on a single pad. The selected node passes through a 4:1 transmission-gate mux into a unity-gain buffer with rail-to-rail input, and the buffer drives the pad through a series resistor with clamps. The buffer settles to 0.1% into 10 pF at the pad within 1 us in fast mode and within 10 us in low-power mode.

The buffer's first stage is a folded cascode with complementary NMOS and PMOS input pairs (nfet_01v8_lvt and pfet_01v8_lvt). A current switch steers the PMOS tail current into a 1:1 NMOS mirror that feeds the NMOS pair's tail, with its reference Vref following vdd - Vsg of a pair-type diode. The total tail current is therefore constant through the handover, and since both pairs run in weak to moderate inversion the stage's Gm stays flat with it. A Miller-compensated common-source stage drives the output, with 6 pF in fast mode and a second 6 pF switched in for low-power mode. A beta multiplier with its start-up makes every bias line. Fast mode multiplies the reference current handed to the bias lines by 8, so no current source in the signal path is split or gated.

```
           ┌────────────────── tap_analog ───────────────────┐
 in0..in3 ─┤ tap_mux ─vin─► tap_core ─────────out─► tap_pad  ├─► pad
           │ 4 TGs, BBM     tap_bias            2 kOhm,      │
           │                tap_input_stage     clamps       │
           │                tap_output_stage                 │
           │                (vinn ◄─ out)                    │
           └────▲──────────────▲──────▲───────┬──────────────┘
                │ on0..on3     │ run, │ ch,   │ osc_bias
                │              │ boost│ chb   ▼
           tap_control (sel0, sel1, fast, pd, chop) ──en──► tap_osc
                ▲──────────────────── clk ◄────────────────────┘
```

With chop high in low-power mode, tap_control starts the ring oscillator tap_osc, divides its clock by 2 into the complementary phases ch and chb, and the input stage chops its pairs, folding sources and summing mirror at f_ch, about 8.4 MHz at tt ([Chopper mode](doc/chopper.rst)). The pad then carries a ripple at f_ch and is judged on its mean over whole chopper periods. Fast mode is never chopped.

## Results

The whole analog path is drawn with gdstk. Each drawn block is signed off on its own, and the assembled macro once more as a whole, each by `signoff run` on its configuration (zero errors in both DRC decks, an LVS match, and its row met at every corner on the extracted netlist).

| Cell | Layout | Configuration | Row of its own | Size |
|---|---|---|---|---|
| tap_core (tap_bias, tap_input_stage with its choppers, tap_output_stage) | layout/tap_core.py | signoff/tap_core.toml | core_phase_margin | 140.0 x 296.4 um |
| tap_mux | layout/tap_mux.py | signoff/tap_mux.toml | mux_leakage, fault mux_dummy_slip | 23.6 x 61.8 um |
| tap_pad | layout/tap_pad.py | signoff/tap_pad.toml | pad_phase_margin | 20.0 x 45.0 um |
| tap_analog (the three blocks and the wiring between them, with its LEF abstract) | layout/tap_analog.py | signoff/tap_analog.toml | macro_settle_fast | 171.6 x 302.4 um |

signoff/tap.toml lists the leaf cells tap_mux, tap_core and tap_pad with their layout keys, so every row there simulates the three blocks as extracted, joined by the wire loads that cir/tap_analog.spice takes from the macro's extraction. Only the decoder, tap_control, is simulated from its netlist of kit cells. The macro is never listed in tap.toml, because signoff follows a listed cell's instances no further and the rows name the leaf cells.

The extracted column comes from `signoff run signoff/tap.toml --only spec` on the committed design, the spec check of the CI run (`make test`), where the mux, core and pad are extracted; chop_gain_error and gain_error_mismatch come from the spec check of a CI run of this design, and the three chop_offset rows from `signoff sim signoff/tap.toml chop_offset --corner tt`, on the same extracted blocks, which the same CI run gives alike; and the rows of the other configurations from `signoff run signoff/CELL.toml --only spec` for tap_core, tap_mux, tap_pad and tap_analog; the decoder's rows (logic_bench and the flow) come from the same tap.toml run. The schematic column comes from `signoff sim signoff/tap.toml BENCH --schematic` for each bench, with every block simulated from cir/, in the drawn-macro stage before the choppers and the power-down clamp were added; it was not rerun. Corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, res and cap high) and ff_hot (ff, 1.98 V, 85 C, res and cap low). Worst is the worst value over the corners that the row runs at. signoff marks the rows of tap.toml "met on the schematic" because the decoder, which has no layout of its own in the project, is simulated from its netlist of kit cells. Every row that is not met is listed in signoff/pending with its value.

| Row | Limit | tt, extracted | Worst, extracted | Worst at | Worst, schematic (before the choppers) | Status |
|---|---|---|---|---|---|---|
| settle_fast | at most 1 us | 0.372 | 0.564 | ss_cold fast=1 | 0.537 | met |
| settle_lp | at most 10 us | 4.94 | 7.48 | ss_cold fast=0 | 7.19 | met |
| gain_error | at most 0.1 % | 0.0185 | 0.0285 | ff_hot fast=0 | 0.0282 | met |
| gain_error_low_supply (project) | at most 0.1 % | 0.0330 | 0.0342 | ss 1.62 V 85 C fast=0 | - | met |
| ugb_ratio | at most 1.5 | 1.24 | 1.24 | tt cload=10p fast=0 | 1.24 | met |
| phase_margin | at least 55 deg | 67.4 | 65.4 | ff_hot cload=30p fast=0 | 65.3 | met |
| phase_margin_low_supply (project) | at least 55 deg | - | 61.1 | ff 1.62 V 85 C cload=10p fast=1 | 64.3 | met |
| loop_gain (project) | at least 80 dB | 88.4 | 80.2 | ff_hot cload=10p fast=1 | 81.6 | met |
| offset_sigma | at most 4 mV | 1.67 | 1.67 | tt fast=0 vin=0.3 | 1.73 | met |
| supply_fast | at most 350 uA | 247 | 247 | tt fast=1 | 247 | met |
| supply_lp | at most 40 uA | 33.1 | 33.1 | tt fast=0 | 33.1 | met |
| leakage_pd | at most 1 nA | - | 0.0592 | ff_hot vdd=1.62 | 0.0467 | met |
| noise_10k (stretch) | at most 40 nV/rtHz | 99.2 | 105 | ss_cold fast=1 | 105 | unmet, stretch |
| core_area | reported only | - | 41,489 um2 | drawn core | - | reported |
| function_tt | at most 5 mV | 1.01 | 1.01 | tt | 0.858 | met |
| function | at most 5 mV | 1.01 | 2.74 | ff_hot | 1.29 | met |
| startup | at most 20 us | 3.81 | 9.19 | ss_cold fast=0 | 9.29 | met |
| gain_error_mismatch (project) | at most 0.1 %, every sample | 0.122 | 0.363 | ss_cold fast=1 sample 25 | 0.331 | unmet, out of reach after three attempts |
| model_settle | at most 15 % | 5.36 | 6.43 | ff_hot | - | met |
| model_phase_margin (project) | at least 55 deg | 63.4 | 61.8 | ff_hot | - | met |
| logic_bench | 0 failed checks | - | 0 | Icarus, 23,223 checks | - | met |
| flow_slack_slow | at least 0 ns | - | 0.207 | ss_n40C_1v60 Liberty, budget 1.30 ns, clk 50 ns, loads from the macro's extraction | - | met |
| flow_slack_fast | at least 0 ns | - | 0.946 | ff_100C_1v95 Liberty | - | met |
| flow_violations | 0 | - | 0 | routed decoder | - | met |
| chop_supply (project) | at most 40 uA | 42.5 | 42.5 | tt vin=1.3, chopper's own 9.4 uA | - | unmet, pending |
| chop_frequency (project) | 5 to 20 MHz | 8.39 | 6.25 | ss_cold (9.75 at ff_hot) | - | met |
| chop_offset_sigma (project) | at most 0.1 mV | 0.791 | 0.791 | tt vin=1.3 | - | unmet, out of reach after five attempts |
| chop_input_current (project) | at most 1 nA | 24.2 | 24.2 | tt vin=1.3 sample 1 | - | unmet, out of reach after five attempts |
| chop_ripple (project) | at most 2 mV | 0.852 | 0.852 | tt vin=0.9 sample 23 | - | met |
| chop_function_tt (project) | at most 5 mV | 1.01 | 1.01 | tt | - | met |
| chop_function (project) | at most 5 mV | 1.01 | 2.74 | ff_hot | - | met |
| chop_gain_error (project) | at most 0.1 % | 0.0057 | 0.0199 | ff_hot | - | met |
| core_phase_margin (tap_core.toml) | at least 55 deg | 67.4 | 65.4 | ff_hot cload=30p fast=0 | - | met |
| mux_leakage (tap_mux.toml) | at most 1 nA | - | 0.0589 | ff_hot vdd=1.62 | - | met |
| pad_phase_margin (tap_pad.toml) | at least 55 deg | 67.7 | 65.2 | ff_hot cload=30p fast=0 | - | met |
| macro_settle_fast (tap_analog.toml) | at most 1 us | 0.372 | 0.564 | ss_cold | - | met |

The macro takes 51,883 um2, 1.18 times the 43,847 um2 of its three blocks (budget 1.3). The wiring that vin gains between the mux and the core is 0.39 fF (budget 30 fF), from `make wire-loads`. The whole vin net carries 32.7 fF of wiring in the macro's extraction (`make wire-loads`); the pairs' gate buses, 80 and 86 fF, now lie behind the input chopper's switches on gate_p and gate_n.

The model rows compare the Python model, whose parameters come from block runs on the extracted blocks at each corner, with the transistors in the same run: model_settle is the difference between the model's fast-mode settling time and the transistors' as a percentage of the latter, and model_phase_margin is the model's least phase margin over 0.2 to 1.4 V, both modes and 10 and 30 pF. The model and its records are described in [doc/model.rst](doc/model.rst). The logic bench and the flow judge the decoder, and their rows run once, since no analog corner applies to them. The full tables over corners, with schematic, extracted and model columns and the main curves, are in the [datasheet](doc/datasheet.rst).

offset_sigma is the sigma of 30 fixed-seed mismatch samples at tt, in both modes at 0.3, 0.9 and 1.3 V. gain_error_mismatch runs the gain bench under the same 30-sample mismatch at tt and ss_cold, and every sample must hold 0.1%. It misses in 41 of 120 samples (40 of them at ss_cold), because the two pairs' random offsets differ and the offset steps at the handover. Three sizings and the reason the row is out of reach are in doc/design_review.rst (Gain error under mismatch), and the row's out_of_reach key names their records in records/gain_error_mismatch/. The samples are drawn per device, so a netlist that gains devices draws new ones: the two held-off bottom switches of the input stage did so, and on the schematic at tt, 0.3 V and low power the offset sigma reads 1.75 mV with the device list before them and 1.37 mV with it after, where the two circuits are alike with the choppers at rest (`signoff sim signoff/tap.toml offset --schematic --corner tt --at fast=0 --at vin=0.3`). The noise contributors are in doc/noise.rst and the crossings in doc/crossings.rst.

The summing mirror's two halves sit at one drain voltage while the choppers rest, since the NMOS cascodes xnc_a and xnc_b are alike and so are the straight switches, and the gain error holds 0.1 % with the low supply at the hot end, a pairing that none of the three corners makes (gain_error_low_supply, at most 0.0342 % at tt, ss and ff at 1.62 V and 85 C). The folding choppers' residual is balanced in the bottom chopper's crossed phase, through the gate charge and the drop of the switch from fbot_a to ncas_b, so that the balance is nearly the same on both sides of the handover and the gain error holds with chop high (chop_gain_error, Chopper mode). The chopper rows, their four recorded attempts and why two of them are out of reach are in [Chopper mode](doc/chopper.rst). CI takes longer than the 30 minutes set for it: its spec check alone took 1,582 s on 7 cores in the run behind these figures, and whole runs of CI on 8 cores took 2,257 to 2,431 s before the row gain_error_low_supply was added. The chopper's runs add about 4,300 CPU-seconds (90 extracted transients for the offset rows, the supply and oscillator benches, and the function bench's tight truncation control through its chopped window), and the item stands in signoff/pending.

![drawn macro](doc/layout/tap_analog.png)

## Running

The project needs ngspice, Yosys, Magic, netgen, KLayout, the SKY130 kit under $PDK_ROOT and signoff on the PATH, all of which come with the machine. The decoder's bench and flow need Icarus Verilog, OpenROAD and the ORFS flow under $FLOW_HOME, which come with the machine too. Everything else is installed by make itself (`make setup`, a prerequisite of every target): git, patch, iverilog and time with apt where they are missing, and the Python packages of requirements.txt with pip. On a fresh machine:

```
make sim     # function and settling benches at tt, with their figures
make test    # build, pytest, signoff run on every configuration in signoff/, every row's values, signoff/pending
```

`bash .ci/run` does the same as CI: it calls `make test` and prints its wall time.

`make layout` writes build/gds/tap_core.gds, tap_mux.gds, tap_pad.gds and tap_analog.gds from the scripts in layout/, the macro's LEF abstract build/lef/tap_analog.lef, and build/lvs/tap_analog.spice, the macro's schematic without its wire loads, which LVS compares with the drawing. `make wire-loads` extracts the four cells and prints the wiring between the blocks that cir/tap_analog.spice holds, and `make layout-png` redraws doc/layout/tap_core.png and doc/layout/tap_analog.png. `make headroom` prints the input pairs' overlap at each corner (doc/headroom.rst), and `make tables` regenerates the gm/ID tables. The runs that stand outside CI are make targets too: `make crossings` and `make chop-gain-crossings` (doc/crossings.rst), `make noise-parts` (doc/noise.rst), `make loop-mismatch`, `make handover-step` and `make offset-300` (doc/design_review.rst), `make headroom-op` (doc/headroom.rst), `make mux-leak-mismatch` (doc/design_review.rst), `make model-records` (doc/model.rst) and `make mux-bbm`, which measures the mux's turn-on delay behind the decoder's timing budget in flow/tap_control.sdc. `make logic` and `make flow` run the decoder's bench and flow outside signoff, `make divider-skew` prints the skew between the chopper phases ch and chb of cir/tap_control.spice, `make control-loads` the load that each control net of the extracted macro puts on the decoder (the set_load values of flow/tap_control.sdc), and `make datasheet-plots` redraws doc/plots/ from a finished run of signoff/tap.toml.

flow/run.sh stops after the flow's final report. The flow's own `make lvs` fails as installed, so it is not called, and the decoder's netlist is checked by the logic bench and by signoff's simulation of cir/tap_control.spice in the function bench.

signoff is the project's sign-off tool and is needed to run the benches (`signoff help` describes it). Its last line is its verdict, and only SIGNOFF PASS is signed off. While any row or part stands in signoff/pending the verdict of signoff/tap.toml is at best SIGNOFF OPEN.

Planted faults are [[fault]] entries that signoff applies to a copy of the project. Each patch in tests/faults/ says in its first lines that it is a deliberate test bug.

| Fault | Slip | Must fail |
|---|---|---|
| no_startup | the start-up device's gate on vss, in cir/tap_bias.spice and layout/tap_bias.py | startup |
| handover_reference | the current switch's reference on vss, in cir/tap_core.spice and layout/tap_core.py | ugb_ratio |
| layout_centroid | one unit of the NMOS pair with its drain strap on the other half's node, in layout/tap_input_stage.py | lvs |
| decoder_slip | the sel0 terms of on1 and on2 swapped in rtl/tap_control.sv | logic_bench |
| cc_slip | one of the four fast-mode Cc units left out, in cir/tap_output_stage.spice and layout/tap_output_stage.py | phase_margin (listed miss, see below) |
| cc_slip_model | the same patch | model_phase_margin (listed miss, see below) |
| nulling_short | a strap across the fast-mode nulling resistor, in cir/tap_output_stage.spice and layout/tap_output_stage.py | phase_margin_low_supply |
| mux_dummy_slip | one channel's PMOS dummy gate on the switch's own phase, in layout/tap_mux.py (signoff/tap_mux.toml) | lvs |
| nulling_short_model | the same patch | model_phase_margin |
| chop_static | the bottom folding chopper's drivers fed from the rails instead of ch and chb, in cir/tap_input_stage.spice and layout/tap_input_stage.py, so that chopper rests straight | chop_function_tt |

With its nulling resistor at twice 1/gm2 the design keeps 59.2 degrees at ff_hot (fast mode, 10 pF) on the extracted blocks with one Cc unit dropped, and the model 57.7 degrees, so neither cc_slip nor cc_slip_model can fail its phase-margin row, and both stay in signoff/pending as listed misses; under the same slip phase_margin_low_supply reads 53.1 degrees. nulling_short shows a phase-margin row failing on a compensation slip (33.1 degrees), and nulling_short_model the model's (37.2 degrees). These figures come from the patched copies run with ``signoff sim signoff/tap.toml loop model``. nulling_short aims at phase_margin_low_supply, whose four runs at ff_hot cost CI a third of the time that phase_margin's twelve would. chop_static aims at chop_function_tt, the chopped window at tt (28.9 mV in the faults check against 5 mV), so that it reruns one function bench rather than three.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| in0 to in3 | analog in | monitored nodes, 0.2 to 1.4 V, each behind about 10 kOhm |
| pad | analog out | bond pad, 10 to 30 pF outside |
| sel0, sel1 | static digital in | channel select, in0 for 00 and in3 for 11 (sel1 is the high bit) |
| fast | static digital in | 1 selects fast mode, 0 low-power mode |
| pd | static digital in | 1 powers everything down and opens every mux switch |
| chop | static digital in | 1 chops the input stage in low-power mode; ignored in fast mode and while pd is high, when the oscillator is stopped and every chopper switch rests straight |

## Contents

| Path | What it holds |
|---|---|
| cir/ | one SPICE subcircuit a file: tap_bias, tap_input_stage, tap_output_stage, tap_core, tap_mux, tap_pad, tap_analog (with the wire loads between the blocks), tap_control (generated), tap_osc, tap_top |
| layout/ | the gdstk drawings: unit devices, one file a block, the tap_core and tap_analog top cells, the macro's LEF writer and LVS netlist, the centroid and mirror-unit checks and the picture script |
| rtl/ | tap_control.sv, its Yosys script, and netlist_to_spice.py, which writes cir/tap_control.spice |
| bench/ | the ngspice testbenches, one deck a bench, and the decoder's Icarus testbench in bench/logic/ with the decks of make divider-skew and make control-loads |
| measure/ | the figures computed from the benches' waveforms (settling band, best-fit slope, loop gain, noise contributions and others) and the wiring between the blocks from the extractions |
| model/ | the Python model: block decks, the loop, settling, gain error, offset, charge injection and noise, the command bench and the records |
| flow/ | run.sh, the ORFS configuration and SDC of tap_control, the per-corner slack hook and the report reader |
| gmid/ | the gm/ID sweep deck generator and its tables, and the pair headroom check |
| signoff/ | tap.toml, tap_core.toml, tap_mux.toml, tap_pad.toml and tap_analog.toml, their locked limits, and pending |
| records/ | the configurations of the runs kept outside CI, crossings.toml and records.toml, and the records of the attempts behind each out_of_reach key (gain_error_mismatch/, chop_offset/) |
| doc/ | the datasheet and its plots, the chopper mode, the model, headroom, design review, design failures, noise, crossings, and the layout picture |
| tests/ | pytest tests of the measurements, the model, the flow's report reader, the logic runner, the netlist writer and the layouts (centroids, mirror units, the pad's and the macro's floorplans, the LEF writer), with their inputs in tests/cases/, and the planted faults in tests/faults/ |

## Benches

Every bench feeds the nodes through 10 kOhm, drives the pins through kit buffers from a separate bench supply (so the supply current counts the IP alone), and loads the pad with `cload` (10 pF unless a row sets it).

| Bench | What it does | Figure |
|---|---|---|
| settle | steps 0.3 to 1.3 V, 1.3 to 0.3 V and steps ending at 0.7, 1.0 and 1.3 V from either side, 3 us windows in fast mode and 30 us in low-power mode | t_settle_us, worst step, from the start of the source's edge to the pad's last entry into 0.1% of the step around its settled value |
| gain | the selected node ramped from 0.15 to 1.45 V at 0.1 V/ms, slow enough to stand for a dc sweep | error_pct = 100 abs(slope - 1) of the least-squares line of pad against source over 0.2 to 1.4 V |
| loop | loop opened at vinn (1 GH to out, 1 F to the ac source), 34 input levels from 0.2 to 1.4 V, 100 mV steps up to 0.7 V and 25 mV steps through the handover above it, swept from 0.1 Hz | ugb_ratio, pm_deg (least), ugb_min_mhz, ugb_max_mhz, gain_db (least loop gain at 0.1 Hz, below the dominant pole) |
| offset | one operating point at vin | vos_mv, pad minus source |
| supply | transient with idle windows at 0.3, 0.9 and 1.3 V | idd_ua, the largest mean over the second half of a window |
| leak | pd high, pad floating, 10 pF, each node at 0.2 or 1.4 V in all 16 patterns, one operating point each | ileak_na, the largest magnitude of any node's current |
| noise | .noise at 0.3, 0.9 and 1.3 V with noiseless source resistors | vn_nv at 10 kHz, the largest |
| func | tap_top from a 10 us supply ramp through every channel in fast mode, a change to low-power mode with a window of chop high on in3 (62 to 66 us, the oscillator running) and back, a power-down and a return to another channel | error_mv, the worst pad error at a window's end, and chop_error_mv, the chopped window's, on the mean over each chopper period |
| chop_offset | tap_analog in low-power mode on in0, ch and chb from kit buffers at 7.5 MHz from 100 ns, 3 us transient | vos_mv (the pad's mean over the last six whole chopper periods minus the source), iin_na (the mean current from the source over the same periods), ripple_mv (peak to peak) and f_ch_mhz |
| chop_gain | tap_top in low-power mode on in0, one deck a level, which `python3 -m measure.chop_gain --run` runs at 13 levels from 0.2 to 1.4 V, 0.1 V apart, four at once at the lowest priority; each level starts from its operating point with chop high, the ring and the divider's latches held there alone, and runs for 2 us with the oscillator and divider running | error_pct (the best-fit slope of the pad's mean over the last six whole chopper periods against the source, less one), slope, offset_least_mv and offset_most_mv (the least and largest period-mean offset at 2 us) |
| chop_supply | tap_top in low-power mode, chop low for 1 us and then high for 5 us, the oscillator and divider running | idd_ua (the mean over the second half of the chopped window, from 2.5 us after chop rises), chop_ua (what chopping adds to the first window's second half) and unchopped_ua |
| osc | tap_top's decoder and tap_osc on the core's bias leg, chop rising at 300 ns | f_ch_mhz, half the ring's frequency over 15 periods once the bias has settled |
| startup | 100 us supply ramp with the input at 0.3 V, then pd high for 20 us while the input moves to 1.3 V, then pd low | t_start_us, the longer of the times from the ramp's end and from pd falling to the pad's last entry into 10 mV of the input |
| model | command: the block runs of doc/model.rst on the listed cells, the model, and the transistors' own fast-mode settling on the settle bench's steps | settle_error_pct, t_settle_us, transistor_t_settle_us, pm_deg, and the model's gain error, noise and charge figures |
| logic | command: bench/logic/run.sh, the self-checking Icarus bench of rtl/tap_control.sv against a reference function, with every ordered change between input combinations, the chopper clock divided into ch and chb (order, duty cycle, stops by chop, fast and pd and restarts) and a reset test with every input but pd unknown | failures |
| flow | command: flow/run.sh, the stock ORFS flow on sky130hd at the slow and fast Liberty corners, the static pins against the break-before-make budget and clk at the oscillator's highest frequency | slack_slow_ns, slack_fast_ns, violations |
| core_loop | tap_core alone in unity gain, opened at vinn as in loop, out driving tap_pad into cload, 49 levels from 0.2 to 1.4 V (signoff/tap_core.toml) | pm_deg (least), ugb_ratio |
| mux_leak | tap_mux alone with pd high through the decoder, vin loaded by the core's schematic powered down, each node at 0.2 or 1.4 V through 10 kOhm in all 16 patterns, one operating point each (signoff/tap_mux.toml) | ileak_na, the largest magnitude of any node's current |
| pad_loop | the loop bench with the drawn pad between out and cload and the other blocks from their schematics (signoff/tap_pad.toml) | pm_deg (least), ugb_ratio |
| macro_settle | the settle bench's fast-mode steps on tap_top, with the whole macro extracted (signoff/tap_analog.toml) | t_settle_us |

The runs outside CI use five more decks: headroom_op (each signal-path device's Vds - Vdsat, drive and its window), noise_parts (each device's share of the noise at 10 kHz), handover_step (the offset at 1.35 V less the offset at 0.3 V), mux_ron (the on-resistance of channel 0 from 0.2 to 1.4 V, with 10 mV across the switch) and mux_bbm (each channel's turn-on and turn-off delay from its on pin to its switch gates).
