# Cisora

Cisora is the first integrator of a second-order, one-bit switched-capacitor delta-sigma ADC for a sensor-interface chip, in SKY130. It is a fully differential, bottom-plate sampled integrator with 2 pF sampling and 4 pF integrating MIM capacitors per side, driving 20 pF per side. The amplifier is a folded cascode followed by a class-AB common-source stage whose pull-down is a nonlinear current mirror with its mirror device in triode, so the pull-down current grows with the square of the sensed current while slewing. Each stage has its own common-mode loop. A bias generator with start-up sets two speeds (fast at a 1 MHz clock, slow at 250 kHz) from a 10 uA reference and powers everything down between bursts. A SystemVerilog sequencer releases the bias, holds the integrator reset and the common-mode preset for one counted clock edge, then raises ready. The amplifier core is drawn by a klayout.db script and is simulated from its extraction in every sign-off row.

The datasheet is doc/datasheet.md.

## 1 Block diagram

The blocks and the signals between them are shown below. Every block is a hand-written SPICE subcircuit in cells/. The amplifier core (first_stage, second_stage, Cc, Rz and the power-down clamps) is also drawn, by layout/ota_core.py. The sequencer is in rtl/ and runs with the transistors through d_cosim and Verilator.

```
                 clk, en
                    |
                    v
 inp, inn ---> sc_network ---------------------------------> outp, outn
               phase generator, bootstrapped               (20 pF each)
               transmission gates, Cs, Ci, reset                ^
                    |  sump, sumn                               |
                    v                                           |
               first_stage ----- o1p, o1n -----> second_stage --+
               folded cascode                    class AB, Cc and triode Rz,
                    ^                            nonlinear mirror pull-down
                    |                                  ^
                  cmfb1 (differential-difference)    cmfb2 (resistive sense)
                    ^                                  ^
                    |  vbn, vbp, vref1, vtri, vrz, vcm |
 iref ---------> bias_generator -----------------------+---> vcm
                    ^  bias_en, mode        | bias_ok
                    |                       v
 clk, en, fast ---> wake_sequencer ---> rst, preset, ready
```

The top cell `cisora` has these pins.

| Pin        | Direction | Level                                                           | Function                                              |
|------------|-----------|-----------------------------------------------------------------|-------------------------------------------------------|
| vdd, vss   | supply    | 1.62 V to 1.98 V                                                | Single supply                                         |
| iref       | input     | 10 uA into the pin                                              | Reference current, opened in power-down               |
| clk        | input     | CMOS, 50 % duty                                                 | 1 MHz fast, 250 kHz slow; high samples, low integrates |
| en         | input     | CMOS, asynchronous                                              | High enables, low powers down                         |
| fast       | input     | CMOS                                                            | High selects fast mode; a change restarts the wake-up |
| inp, inn   | input     | common mode vcm +-0.1 V                                         | Sampled inputs                                        |
| outp, outn | output    | common mode 31 to 41 mV below vcm (datasheet, 2)                | Integrator outputs                                    |
| vcm        | output    | 0.566 vdd at ss_cold and tt, 0.568 vdd at ff_hot (datasheet, 2) | Common-mode reference for the driving stage           |
| ready      | output    | CMOS                                                            | High once the next sample is valid                    |

## 2 Results

The figures below come from one run of `make signoff` on commit bdfe61f, which ran `signoff run signoff/cisora.toml` (23.1 minutes of checks on 8 cores, SIGNOFF PASS) and `signoff run signoff/ota_core.toml` (SIGNOFF PASS). Its circuit is that of commit e099963, and every figure that the earlier run of e099963 gave came out the same. In that run the amplifier core is simulated from its extracted layout (Magic, capacitance only), and the bias generator, both common-mode loops, the switch network and the kit cells from their schematics with junction areas and estimated wire loads. The rows that read op_fast and op_slow (headroom and mirror share) use the core's own schematic, because a capacitance-only extraction leaves the operating point where the schematic puts it. signoff labels each row of this configuration "schematic" because it holds schematic blocks; its notes list every block that was not extracted, and ota_core is not among them. The rows model_settle and model_sqnr come from the model, fitted in the same run (2.5).

The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C), ff_cold (1.98 V, -40 C) and ff_hot (1.98 V, 85 C), with passives high at ss and low at ff, and 10 fixed-seed mismatch samples at tt (30 for offset). The table gives the figure at tt and the worst figure with its corner.

| Row                          | Limit            | tt              | Worst, corner                    | Met  |
|------------------------------|------------------|-----------------|----------------------------------|------|
| function_tt, function (gain error of the whole integrator) | at most 1 % | 0.00078 % | 0.0015 %, ff_hot | yes |
| settle_fast (0.1 %)          | at most 200 ns   | 82.5 ns         | 117.6 ns, ss_hot                 | yes  |
| settle_fast_mismatch         | at most 200 ns   | 67.8 to 90.0 ns | 90.0 ns, tt sample 6             | yes  |
| settle_slow (0.1 %)          | at most 800 ns   | 220.1 ns        | 358.2 ns, ff_hot                 | yes  |
| gain_fast                    | at least 80 dB   | 108.5 dB        | 105.6 dB, ff_hot                 | yes  |
| gain_fast_mismatch           | at least 80 dB   | 108.3 to 108.8 dB | 108.3 dB, tt sample 5          | yes  |
| gain_slow                    | at least 80 dB   | 101.6 dB        | 99.0 dB, ff_hot                  | yes  |
| pm_fast                      | at least 55 deg  | 67.5 deg        | 61.5 deg, ff_hot                 | yes  |
| pm_slow                      | at least 55 deg  | 70.6 deg        | 63.4 deg, ff_hot                 | yes  |
| cm1_pm_fast, cm2_pm_fast     | at least 45 deg  | 79.2, 88.7 deg  | 74.6, 84.4 deg, ss_cold          | yes  |
| cm1_pm_slow, cm2_pm_slow     | at least 45 deg  | 84.8, 94.1 deg  | 80.1, 88.8 deg, ss_cold          | yes  |
| cm_step_fast (overshoot)     | at most 25 %     | 7.7 %           | 9.1 %, ff_cold                   | yes  |
| cm_step_slow (overshoot)     | at most 25 %     | 10.6 %          | 11.2 %, ff_cold                  | yes  |
| startup (bias to 5 % of final) | at most 2 us   | 0.40 us         | 0.40 us, ff_cold                 | yes  |
| wake_fast                    | at most 4 cycles | 2.48 cycles     | 2.52 cycles, ss_hot              | yes  |
| wake_fast_mismatch           | at most 4 cycles | 1.52 to 2.48 cycles | 2.48 cycles, tt sample 9     | yes  |
| wake_slow                    | at most 4 cycles | 2.49 cycles     | 2.49 cycles, every corner        | yes  |
| power_fast (tt only)         | at most 3 mW     | 1.26 mW         |                                  | yes  |
| powerdown (ff_hot only)      | at most 2 uA     |                 | 0.118 uA, ff_hot                 | yes  |
| power_slow (stretch, tt only) | at most 0.8 mW  | 0.326 mW        |                                  | yes  |
| noise_fast (stretch, estimate from .noise at 100 kHz) | at most 60 nV/rtHz | 29.9 nV/rtHz | 33.4 nV/rtHz, ss_hot | yes |
| noise_slow (stretch, estimate from .noise at 100 kHz) | at most 60 nV/rtHz | 44.7 nV/rtHz | 51.8 nV/rtHz, ss_hot | yes |
| offset (untrimmed, 30 samples) | no limit       | 3 sigma -3.07 mV and 2.27 mV about the mean |          |      |
| seq_bench, seq_reset (Icarus) | no failure, no unknown output | 0, 0 |                      | yes  |
| model_settle (model against transistors, fast, tt only) | at most 10 % | 8.9 % (75.2 against 82.5 ns) | | yes |
| model_sqnr (stretch, model, tt only) | no limit | 83.7 dB at -6.0 dBFS | | |
| seq_setup, seq_hold (routed sequencer, worst of slow and fast Liberty) | at least 0 | 47.924, 0.158 ns | | yes |
| seq_drc, seq_antenna (routed sequencer) | at most 0 | 0, 0 | | yes |

The project adds rows of its own, which come from the design review and are held in CI like the others.

| Row                          | Limit            | tt              | Worst, corner                    | Met  |
|------------------------------|------------------|-----------------|----------------------------------|------|
| headroom_fast (smallest Vds minus Vdsat, core schematic) | at least 50 mV | 168.5 mV | 122.1 mV, ss_cold | yes |
| headroom_slow (core schematic) | at least 50 mV | 96.2 mV         | 82.0 mV, ff_cold                 | yes  |
| mirror_share_fast (mirror's share of the quiescent pull-down, core schematic) | at most 20 % | 13.0 % | 14.6 %, ff_hot | yes |
| mirror_share_slow (core schematic) | at most 20 % | 13.9 %        | 15.6 %, ff_cold                  | yes  |
| mirror_share_fast_mismatch (core schematic) | at most 20 % | 10.4 % to 17.0 % | 17.0 %, tt sample 7 | yes |
| cm_step_fast_mismatch        | at most 25 %     | 7.2 % to 8.9 %  | 8.9 %, tt sample 10              | yes  |
| settle_fast_input_cm (input common mode vcm -0.1 V and +0.1 V, ss_cold and ss_hot) | at most 200 ns | | 119.8 ns, ss_hot, vcm + 0.1 V | yes |
| wake_fast_alignment (en at eight points of a clock period) | at most 4 cycles | 1.60 to 2.48 cycles | 2.48 cycles, every corner | yes |
| switch_ron_c (worst switch Ron times its capacitor, ss_cold only) | at most 5 ns | | 3.10 ns, ss_cold (reset switch) | yes |

The wake figures judge each released sample by the level that it reaches against the same instance's later levels, fitted as a start level plus the running sum of gain times input plus offset, with the 0.8 V input of the settling rows and a band of 0.4 mV. Before this figure was repaired, the CI run of commit e8b959c read wake_fast as 2.48 cycles at tt and 3.48 at ss_hot, wake_fast_mismatch as 1.52 to 3.48 cycles and wake_fast_alignment as 3.48 cycles at ss_hot, one cycle late (design notes, 2.15). When ready rises in fast mode the first stage's tail current (release_tail_pct, printed by every wake run) is at 98 % or more at tt (97.5 % or more in the mismatch samples), ff_cold and ff_hot, at least 96.8 % at ss_hot and 93.0 % to 100 % at ss_cold. In every case the first released level lies within 0.02 mV of its fit against the 0.4 mV band, so the first sample is settled on the rising bias.

### 2.1 Drawn core

The drawn core is held in its own configuration, signoff/ota_core.toml, of kind analog. `signoff run signoff/ota_core.toml` on commit bdfe61f ended SIGNOFF PASS: zero errors in KLayout's deck and in Magic's full rules, an LVS match in netgen, capacitance-only extraction (16,444 um2), and the row pm_fast on the extracted core at every corner (tt 67.5, ss_cold 66.3, ss_hot 73.2, ff_cold 61.8, ff_hot 61.5 degrees, at least 55). The planted layout fault is caught by LVS there.

![Drawn amplifier core](doc/ota_core_layout.png)

The input pair is cross-coupled in two rows of finger pairs with dummies on the tail, the folding sources are interdigitated with dummies in one n-well row beside their cascodes, and each nonlinear mirror's triode and mirror devices sit side by side. The Miller capacitors are at the outer edges with Rz beside them, and both halves are mirror images. Every finger of a device wider than 7 um is more than 7 um wide, because the kit's models are binned on the finger's width (design notes, 3.5).

The shift from schematic to extracted core was read on the same circuit (commit e099963). The schematic figures come from `signoff sim ... --schematic` without mismatch samples, and the extracted ones from the full run above.

| Row         | Schematic, tt | Extracted, tt | Schematic, worst     | Extracted, worst     |
|-------------|---------------|---------------|----------------------|----------------------|
| settle_fast | 72.8 ns       | 82.5 ns       | 107.1 ns, ss_hot     | 117.6 ns, ss_hot     |
| gain_fast   | 109.6 dB      | 108.5 dB      | 106.7 dB, ff_hot     | 105.6 dB, ff_hot     |
| pm_fast     | 70.2 deg      | 67.5 deg      | 65.2 deg, ff_cold    | 61.5 deg, ff_hot     |

### 2.2 Crossings

Each block's shortest bench was run once at three crossings of the ranges by `make crossings` on commit e099963, outside CI: ss at 1.62 V and -40 C with low passives, ff at 1.98 V and -40 C with high passives, and ff at 85 C and 1.62 V. Every row held (SIGNOFF PASS of benches/crossings.toml), and the closest figure was pm_fast at 57.3 degrees with low passives at ss. The figures are in the design notes, section 4.

### 2.3 Planted faults

Four planted faults are entries of the sign-off, each a patch that signoff applies to a copy, and all four were caught in the run above.

| Fault                   | Patch                                     | Caught by                    |
|-------------------------|-------------------------------------------|------------------------------|
| reference_switch_closed | The power-down switch of the reference diode has its gate on vdd | powerdown (10.2 uA at ff_hot) |
| mode_units_inverted     | The bias generator's slow-mode units take their gates from mode instead of slow, so fast mode runs at a quarter of its current | settle_fast (165.3 to 324.6 ns, worst at ff_hot) |
| sense_same_side         | The sense PMOS of the drawn core takes its gate from its own side's o1 | lvs of ota_core |
| restart_from_zero       | The sequencer's hold counter restarts from zero, so ready rises a cycle late after a change of fast | seq_bench (32 failures) |

mode_units_inverted also moves the model. The model bench at tt on a patched copy of commit 0852051 refitted the fast-mode time constant from 9.40 to 19.63 ns and the slew rate from 20.1 to 5.05 V/us, and read 174.6 ns for the model against 231.8 ns for the transistors, so model_settle missed there too (24.7 %).

### 2.4 Sequencer flow

The sequencer is synthesised, placed and routed by the kit's stock OpenROAD flow (ORFS, platform sky130hd) from flow/run.sh, on a die of 60 um by 60 um. The clock is inputs[3] at 1 MHz. The flow times and repairs two Liberty corners, slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V), with a 5 % early and late derate and a hold margin of 0.1 ns. en, fast and bias_ok are asynchronous and are synchronised inside the sequencer, so their paths carry a bound of 50 ns and no hold check, and the outputs have the same bound. After the flow the script times the final layout again in OpenROAD with both corners' Liberty and parasitics extracted afresh, runs the antenna check on it, and counts the entries of the detailed router's DRC report.

`make seq` runs the Icarus testbench and then the flow into build/flow, and prints the four figures as `name = number`. The table gives them for the run of `make seq` on commit dc38822, from the routed layout (60 s wall time, of which the flow took 56 s). The seq_flow bench of the run above, on commit bdfe61f, read the same figures.

| Figure             | Row         | Limit      | Slow      | Fast      | Reported  |
|--------------------|-------------|------------|-----------|-----------|-----------|
| setup_slack_ns     | seq_setup   | at least 0 | 47.924 ns | 49.337 ns | 47.924 ns |
| hold_slack_ns      | seq_hold    | at least 0 | 0.692 ns  | 0.158 ns  | 0.158 ns  |
| drc_violations     | seq_drc     | at most 0  |           |           | 0         |
| antenna_violations | seq_antenna | at most 0  |           |           | 0         |

Each slack is the worst over both corners. The worst setup path is a port path against its 50 ns bound, while paths between registers, which are clocked on opposite edges, have about 498 ns. The drc figure is the router's own check. The flow's `make lvs` and KLayout's and Magic's rule decks were not run on the sequencer's GDS.

### 2.5 Model

model/cisora_model.sv is a real-number model of the integrator for system simulation. In each mode it carries the DC gain, the closed-loop time constant, the slew rate, the delay t0 from clk's falling edge to phi2e, the bias start-up and the hold, and it raises ready as the sequencer does. The model bench (`make model`, bench model in signoff/cisora.toml) fits these from block runs at the corner through the sign-off's header and netlist: ac_fast and ac_slow, the amplifier closed around the switch network for one 0.8 V step (benches/model_step.sp), the phase generator alone (benches/model_phase.sp) and the start-up bench. It then runs the model's settling in Icarus and the transistors' settle_fast deck, each in its own run, and a one-bit second-order loop with the model as its first integrator. The figures of the run above at tt are given below.

| Figure                                      | Fast mode  | Slow mode  |
|---------------------------------------------|------------|------------|
| A0                                          | 108.5 dB   | 101.6 dB   |
| Unity-gain frequency, phase margin          | 32.2 MHz, 67.5 deg | 8.29 MHz, 70.6 deg |
| Single-pole time constant (not used)        | 7.98 ns    | 30.97 ns   |
| Fitted time constant (1 % to 0.1 % tail)    | 9.40 ns    | 21.25 ns   |
| Slew rate (20 % to 60 %)                    | 20.1 V/us  | 5.05 V/us  |
| t0                                          | 6.78 ns    | 6.78 ns    |
| Bias start-up from en                       | 0.118 us   | 0.141 us   |
| Settling of the 0.8 V step, model and transistors | 75.2 and 82.5 ns (settle_error_pct 8.9) | not compared |
| Loop SQNR at OSR 128, -6.0 dBFS, model and ideal loop | 83.69 and 83.65 dB | |

The ideal loop's 83.65 dB is 4 dB under the linear estimate for plus and minus full-scale levels (88 dB at -6 dBFS). The often quoted 100 dB at full scale assumes a quantiser step of half the DAC's span (design notes, 6.3). The model bench takes about 5 minutes on one core.

## 3 Getting started

The project needs ngspice 45 with d_cosim, Verilator, Icarus Verilog, Magic, netgen, KLayout's Python module in $PYTHON_EXE, Python 3 and the sky130A PDK under PDK_ROOT. The sequencer's flow also needs Yosys, OpenROAD, KLayout and ORFS in $FLOW_HOME. It also needs `signoff`, the sign-off command, which runs the benches at every corner, runs the layout checks, and holds each figure to its limit. Only a run that ends in SIGNOFF PASS is signed off. Both configurations end in SIGNOFF PASS, and signoff/pending is empty.

Two commands set everything up and run the main job, which is also the test that CI runs:

```
make setup    # sequencer library for d_cosim, and a Python with pytest in build/venv
make test     # unit tests of the measurements, the drawn core, signoff run on every configuration, open items
```

`make test` runs the unit tests in tests/, draws the core, then runs `signoff run` on every configuration in signoff/ except the limits files, then prints signoff/pending. The whole run takes about 30 minutes on 8 cores. `.ci/run` installs what is missing, builds from source and calls `make test`.

signoff/pending, the list of open items, is empty: every row of the specification is met and all four planted faults are caught.

## 4 Make targets

Single benches run through `signoff sim` at one corner. MODE is fast or slow; CORNER is tt, ss or ff, and TEMP (in C) above 27 selects the hot corner of that process, otherwise the cold one. They simulate the extracted core, so `make layout` must have run first.

| Target                                | Runs                                                        |
|---------------------------------------|-------------------------------------------------------------|
| `make build`                          | The sequencer's Verilator library for d_cosim               |
| `make sim MODE=fast CORNER=ss TEMP=-40` | Closed-loop settling of the whole integrator              |
| `make ac MODE=slow`                   | Open-loop gain and phase margin                             |
| `make wake MODE=fast`                 | Enable to the first settled sample                          |
| `make model`                          | The model's fit from this corner's block runs, its settling against the transistors', and the one-bit loop's SQNR |
| `make layout`                         | The drawn core, build/layout/ota_core.gds                   |
| `make extract`                        | Extraction of the core, then `make sim` and `make ac` on it |
| `make picture`                        | The core's picture in doc/                                  |
| `make plots`                         | The datasheet's curves in doc/ from a full run's build/signoff/cisora/spec (PLOT_RUNS names another folder of bench runs), with matplotlib added to build/venv |
| `make crossings`                      | Each block's shortest bench at the crossings of the ranges  |
| `make seq-tb`                         | The sequencer's self-checking Icarus testbench              |
| `make seq`                            | `make seq-tb`, then the sequencer's OpenROAD flow into build/flow |
| `make unit`                           | Unit tests of the measurement code                          |
| `make test`                           | Unit tests, sign-off of every configuration, open items     |

## 5 Files

| Folder   | Contents                                                                  |
|----------|---------------------------------------------------------------------------|
| cells/   | One SPICE subcircuit per block, with the top levels ota and cisora        |
| layout/  | The klayout.db script of the drawn core and its picture script            |
| rtl/     | The wake-up sequencer and its build rules                                 |
| model/   | The real-number model of the integrator                                   |
| tb/      | The sequencer's Icarus testbench and the model's settling and loop testbenches |
| flow/    | The sequencer's ORFS set-up, constraints, flow script and figure reader   |
| benches/ | ngspice decks, the measurement code that reads their output, and the crossing configuration |
| signoff/ | The sign-off configurations, the locked limits and the list of open items |
| doc/     | The datasheet, its plot script and curves, design notes, the design review table and the core's picture |
| tests/   | Unit tests of the measurement and plot code, their cases and the planted faults |
