# kansa-tap

kansa-tap is an analog test-and-monitor buffer in SKY130 for a wearable biopotential chip. A production tester or a bench probe watches any one of four internal nodes on a single pad. The selected node passes through a 4:1 transmission-gate mux into a unity-gain buffer with rail-to-rail input, and the buffer drives the pad through a series resistor with clamps. The buffer settles to 0.1% into 10 pF at the pad within 1 us in fast mode and within 10 us in low-power mode.

The buffer's first stage is a folded cascode with complementary NMOS and PMOS input pairs (nfet_01v8_lvt and pfet_01v8_lvt). A current switch steers the PMOS tail current into a 1:1 NMOS mirror that feeds the NMOS pair's tail, with its reference Vref following vdd - Vsg of a pair-type diode. The total tail current is therefore constant through the handover, and since both pairs run in weak to moderate inversion the stage's Gm stays flat with it. A Miller-compensated common-source stage drives the output, with 6 pF in fast mode and a second 6 pF switched in for low-power mode. A beta multiplier with its start-up makes every bias line. Fast mode multiplies the reference current handed to the bias lines by 8, so no current source in the signal path is split or gated.

```
 in0 ─┐                 ┌───────────────────── tap_core ──────────────────────┐
 in1 ─┤   tap_mux       │ tap_bias ─► tap_input_stage ─► tap_output_stage      ├─ out ─► tap_pad ─► pad
 in2 ─┤  4 TGs, BBM ─vin┤ (+)                  (−) ◄──────────────────── out   │        2 kOhm + clamps
 in3 ─┘     ▲ on0..3    └──────────▲ run, boost ────────────────────────────────┘
            └───── tap_control (sel0, sel1, fast, pd) ─┘
```

## Results

All figures come from `signoff run signoff/tap.toml` on the schematic (first-cut transistors with junction areas and estimated wire loads), since the core is not drawn yet. Corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, res and cap high) and ff_hot (ff, 1.98 V, 85 C, res and cap low). Worst is the worst value over the corners the row runs at. Every row that is not met is listed in signoff/pending with its value.

| Row | Limit | tt | Worst | Worst at | Status | Source |
|---|---|---|---|---|---|---|
| settle_fast | at most 1 us | 0.382 | 0.538 | ss_cold fast=1 | met on the schematic | schematic |
| settle_lp | at most 10 us | 4.34 | 6.78 | ss_cold fast=0 | met on the schematic | schematic |
| gain_error | at most 0.1 % | 0.0218 | 0.0431 | ff_hot fast=0 | met on the schematic | schematic |
| ugb_ratio | at most 1.5 | 1.18 | 1.18 | tt cload=10p fast=0 | met on the schematic | schematic |
| phase_margin | at least 55 deg | 63.3 | 59.4 | ff_hot cload=30p fast=0 | met on the schematic | schematic |
| offset_sigma | at most 4 mV | 1.67 | 1.67 | tt fast=0 vin=0.3 | met on the schematic | schematic |
| supply_fast | at most 350 uA | 245 | 245 | tt fast=1 | met on the schematic | schematic |
| supply_lp | at most 40 uA | 32.6 | 32.6 | tt fast=0 | met on the schematic | schematic |
| leakage_pd | at most 1 nA | - | 0.00155 | ff_hot | met on the schematic | schematic |
| noise_10k | at most 40 nV/rtHz | 71.7 | 78.6 | ss_cold fast=1 | unmet, stretch | schematic |
| core_area | reported only | - | - | - | not built, pending | layout |
| function_tt | at most 5 mV | 1.19 | 1.19 | tt | met on the schematic | schematic |
| function | at most 5 mV | 1.19 | 2.09 | ff_hot | met on the schematic | schematic |
| startup | at most 20 us | 3.99 | 8.74 | ss_cold fast=0 | met on the schematic | schematic |
| model_settle | at most 15 % | - | - | - | not built, pending | - |
| logic_bench | at most 0 | - | - | - | not built, pending | - |
| flow_slack_slow | at least 0 ns | - | - | - | not built, pending | - |
| flow_slack_fast | at least 0 ns | - | - | - | not built, pending | - |
| flow_violations | at most 0 | - | - | - | not built, pending | - |
| gain_error_mismatch | at most 0.1 % | 0.157 | 0.157 | tt fast=1 sample 29 | unmet, pending | schematic |

offset_sigma is the sigma of 30 fixed-seed mismatch samples at tt, in both modes at 0.3, 0.9 and 1.3 V. gain_error_mismatch is a row of the project's own: the gain bench under the same 30-sample mismatch, where every sample must hold 0.1%. Three samples of 60 miss it, because the two pairs' random offsets differ and the offset steps at the handover (doc/design_review.rst, S1). The specification holds settling, the Gm flatness and phase margin to the extracted core. Those rows are met on the schematic only, and the drawn and extracted core stands in signoff/pending as core_layout.

## Running

The project needs ngspice, Yosys, the SKY130 kit under $PDK_ROOT and signoff on the PATH, and Python 3 with numpy, scipy, matplotlib, gdstk and pytest. On a fresh machine:

```
python3 -m pip install numpy scipy matplotlib gdstk pytest
make sim     # function and settling benches at tt, with their figures
make test    # rebuild generated files, pytest, signoff run signoff/tap.toml, every row's values, signoff/pending
```

`bash .ci/run` does the same as CI: it installs the Python packages and calls `make test`.

`make headroom` prints the input pairs' overlap at each corner (doc/headroom.rst), and `make tables` regenerates the gm/ID tables.

signoff is the project's sign-off tool and is needed to run the benches (`signoff help` describes it). Its last line is its verdict, and only SIGNOFF PASS is signed off. While any row or part stands in signoff/pending the verdict is at best SIGNOFF OPEN.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| in0 to in3 | analog in | monitored nodes, 0.2 to 1.4 V, each behind about 10 kOhm |
| pad | analog out | bond pad, 10 to 30 pF outside |
| sel0, sel1 | static digital in | channel select, in0 for 00 and in3 for 11 (sel1 is the high bit) |
| fast | static digital in | 1 selects fast mode, 0 low-power mode |
| pd | static digital in | 1 powers everything down and opens every switch |

## Contents

| Path | What it holds |
|---|---|
| cir/ | one SPICE subcircuit a file: tap_bias, tap_input_stage, tap_output_stage, tap_core, tap_mux, tap_pad, tap_control (generated), tap_top |
| rtl/ | tap_control.sv, its Yosys script, and netlist_to_spice.py, which writes cir/tap_control.spice |
| bench/ | the ngspice testbenches, one deck a bench |
| measure/ | the figures computed from the benches' waveforms (settling band, best-fit slope, loop gain and others) |
| gmid/ | the gm/ID sweep deck generator and its tables, and the pair headroom check |
| signoff/ | tap.toml, the locked limits tap.limits.toml, and pending |
| doc/ | headroom, design review, design failures |
| tests/ | pytest tests of the measurements and the netlist writer, with their inputs in tests/cases/ |

## Benches

Every bench feeds the nodes through 10 kOhm, drives the pins through kit buffers from a separate bench supply (so the supply current counts the IP alone), and loads the pad with `cload` (10 pF unless a row sets it).

| Bench | What it does | Figure |
|---|---|---|
| settle | steps 0.3 to 1.3 V, 1.3 to 0.3 V and steps ending at 0.7, 1.0 and 1.3 V from either side, 3 us windows in fast mode and 30 us in low-power mode | t_settle_us, worst step, from the start of the source's edge to the pad's last entry into 0.1% of the step around its settled value |
| gain | dc sweep of the selected node from 0.15 to 1.45 V in 10 mV steps | error_pct = 100 abs(slope - 1) of the least-squares line over 0.2 to 1.4 V |
| loop | loop opened at vinn (1 GH to out, 1 F to the ac source), 49 input levels in 25 mV steps from 0.2 to 1.4 V | ugb_ratio, pm_deg (least), ugb_min_mhz, ugb_max_mhz |
| offset | one operating point at vin | vos_mv, pad minus source |
| supply | transient with idle windows at 0.3, 0.9 and 1.3 V | idd_ua, the largest mean over the second half of a window |
| leak | pd high, each node at 0.2 or 1.4 V in all 16 patterns, one operating point each | ileak_na, the largest magnitude of any node's current |
| noise | .noise at 0.3, 0.9 and 1.3 V with noiseless source resistors | vn_nv at 10 kHz, the largest |
| func | tap_top from a 10 us supply ramp through every channel in fast mode, a change to low-power mode and back, a power-down and a return to another channel | error_mv, the worst pad error at a window's end |
| startup | 100 us supply ramp with the input at 0.3 V, then pd high for 20 us while the input moves to 1.3 V, then pd low | t_start_us, the longer of the times from the ramp's end and from pd falling to the pad's last entry into 10 mV of the input |
