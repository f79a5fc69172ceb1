# Cisora

Cisora is the first integrator of a second-order, one-bit switched-capacitor delta-sigma ADC for a sensor-interface chip, in SKY130. It is a fully differential, bottom-plate sampled integrator with 2 pF sampling and 4 pF integrating MIM capacitors per side, driving 20 pF per side. The amplifier is a folded cascode followed by a class-AB common-source stage whose pull-down is a nonlinear current mirror with its mirror device in triode, so the pull-down current grows with the square of the sensed current while slewing. Each stage has its own common-mode loop. A bias generator with start-up derives every bias from a 10 uA reference in one of three power modes and powers everything down between bursts. A SystemVerilog sequencer releases the bias, holds the integrator reset and the common-mode preset for one counted clock edge, then raises ready. The amplifier core is drawn by a klayout.db script and is simulated from its extraction in every sign-off row.

The three modes scale the clock and every bias current together. The pin low selects the low-power mode whatever fast is.

| Mode | Pins            | Clock    | Amplifier and loop currents | Integration phase |
|------|-----------------|----------|-----------------------------|-------------------|
| fast | low 0, fast 1   | 1 MHz    | 1                           | 500 ns            |
| slow | low 0, fast 0   | 250 kHz  | 1/4                         | 2 us              |
| low  | low 1           | 62.5 kHz | 1/16                        | 8 us              |

The datasheet is doc/datasheet.md.

## 1 Block diagram

The blocks and the signals between them are shown below. Every block is a hand-written SPICE subcircuit in cells/. The amplifier core (first_stage, second_stage, Cc, Rz with its low-mode PMOS and the power-down clamps) is also drawn, by layout/ota_core.py. The sequencer is in rtl/ and runs with the transistors through d_cosim and Verilator.

```
          clk, en, rst, ready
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
                    |  vbn, vbp, vref1, vtri, vrz,     |
                    |  lowb, vcm                       |
 iref ---------> bias_generator -----------------------+---> vcm
                    ^  bias_en, mode, mode_low   | bias_ok
                    |                            v
 clk, en, fast, low ---> wake_sequencer ---> rst, preset, ready
```

The top cell `cisora` has these pins. vcm and the outputs' common mode are measured at rest by the swing benches of run F (section 2), extracted core.

| Pin        | Direction | Level                                                         | Function                                              |
|------------|-----------|---------------------------------------------------------------|-------------------------------------------------------|
| vdd, vss   | supply    | 1.62 V to 1.98 V                                              | Single supply                                         |
| iref       | input     | 10 uA into the pin                                            | Reference current, opened in power-down               |
| clk        | input     | CMOS, 50 % duty                                               | 1 MHz fast, 250 kHz slow, 62.5 kHz low; high samples, low integrates |
| en         | input     | CMOS, asynchronous                                            | High enables, low powers down                         |
| fast       | input     | CMOS, asynchronous                                            | High selects fast mode while low is low               |
| low        | input     | CMOS, asynchronous                                            | High selects the low-power mode; tied low, the integrator has fast and slow mode only |
| inp, inn   | input     | common mode vcm +-0.1 V                                       | Sampled inputs                                        |
| outp, outn | output    | common mode 31 to 46 mV below vcm                             | Integrator outputs                                    |
| vcm        | output    | 0.563 to 0.570 vdd in fast mode, 0.591 to 0.593 vdd in low mode | Common-mode reference for the driving stage         |
| ready      | output    | CMOS                                                          | High once the next sample is valid                    |

A change of the selected mode while enabled restarts the wake-up. A change of fast while low is high changes nothing.

## 2 Results

The figures below come from run F, `.ci/run` on a fresh clone of commit 750814d, which ran `signoff run` on signoff/cisora.toml (SIGNOFF PASS), signoff/ota_core.toml (SIGNOFF PASS) and the five configurations of the blocks not drawn yet (SIGNOFF OPEN, section 3). In run F the amplifier core is simulated from its extracted layout (Magic, capacitance only), and the bias generator, both common-mode loops, the switch network and the kit cells from their schematics with junction areas and estimated wire loads. The rows that read op_fast, op_slow and op_low (headroom and mirror share) and the class_ab bench use the core's own schematic, because a capacitance-only extraction leaves the operating point where the schematic puts it and names no device. signoff labels each row of this configuration "schematic" because it holds schematic blocks; its notes list every block that was not extracted, and ota_core is not among them. The rows model_settle and model_sqnr come from the model, fitted in the same run (2.5).

The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C), ff_cold (1.98 V, -40 C) and ff_hot (1.98 V, 85 C), with passives high at ss and low at ff, and 10 fixed-seed mismatch samples at tt (30 for offset). The table gives the specification's rows with the figure at tt and the worst figure with its corner.

| Row                          | Limit            | tt              | Worst, corner                    | Met  |
|------------------------------|------------------|-----------------|----------------------------------|------|
| function_tt, function (gain error of the whole integrator) | at most 1 % | 0.00071 % | 0.0015 %, ff_hot | yes |
| settle_fast (0.1 %, every step from ready after a long power-down, output between 0 and +-0.4 V) | at most 200 ns | 79.8 ns | 115.3 ns, ss_hot | yes |
| settle_fast_mismatch (output between 0 and +-0.4 V) | at most 200 ns | 55.8 to 106.9 ns | 106.9 ns, tt sample 8           | yes  |
| settle_slow (0.1 %, as settle_fast, output between 0 and +-0.4 V) | at most 800 ns | 220.0 ns     | 360.4 ns, ff_hot                 | yes  |
| gain_fast                    | at least 80 dB   | 108.5 dB        | 105.6 dB, ff_hot                 | yes  |
| gain_fast_mismatch           | at least 80 dB   | 108.0 to 108.9 dB | 108.0 dB, tt sample 1          | yes  |
| gain_slow                    | at least 80 dB   | 101.6 dB        | 99.0 dB, ff_hot                  | yes  |
| pm_fast                      | at least 55 deg  | 67.9 deg        | 61.2 deg, ff_hot                 | yes  |
| pm_slow                      | at least 55 deg  | 70.5 deg        | 63.1 deg, ff_hot                 | yes  |
| cm1_pm_fast, cm2_pm_fast     | at least 45 deg  | 79.4, 89.0 deg  | 74.7, 84.6 deg, ss_cold          | yes  |
| cm1_pm_slow, cm2_pm_slow     | at least 45 deg  | 84.8, 94.2 deg  | 80.2, 88.9 deg, ss_cold          | yes  |
| cm_step_fast (overshoot)     | at most 25 %     | 7.6 %           | 9.0 %, ff_cold                   | yes  |
| cm_step_slow (overshoot)     | at most 25 %     | 10.5 %          | 11.1 %, ff_cold                  | yes  |
| startup (bias to 5 % of final, every mode) | at most 2 us | 0.29 us | 0.31 us, ss_hot | yes  |
| wake_fast                    | at most 4 cycles | 1.52 to 2.75 cycles | 2.75 cycles, every corner    | yes  |
| wake_fast_mismatch           | at most 4 cycles | 1.52 to 2.75 cycles | 2.75 cycles, every sample    | yes  |
| wake_slow                    | at most 4 cycles | 1.50 to 2.94 cycles | 2.94 cycles, every corner    | yes  |
| power_fast (tt only)         | at most 3 mW     | 1.26 mW         |                                  | yes  |
| powerdown (ff_hot only)      | at most 2 uA     |                 | 0.118 uA, ff_hot                 | yes  |
| power_slow (stretch, tt only) | at most 0.8 mW  | 0.326 mW        |                                  | yes  |
| noise_fast (stretch, estimate from .noise at 100 kHz) | at most 60 nV/rtHz | 29.9 nV/rtHz | 33.4 nV/rtHz, ss_hot | yes |
| noise_slow (stretch, estimate from .noise at 100 kHz) | at most 60 nV/rtHz | 44.7 nV/rtHz | 51.8 nV/rtHz, ss_hot | yes |
| offset (untrimmed, 30 samples) | no limit       | 3 sigma -2.81 mV and 2.58 mV about the mean |          |      |
| seq_bench, seq_reset (Icarus) | no failure, no unknown output | 0, 0 |                      | yes  |
| model_settle (model against transistors, fast, tt only) | at most 10 % | 5.8 % (75.1 against 79.8 ns) | | yes |
| model_sqnr (stretch, model, tt only) | no limit | 83.7 dB at -6.0 dBFS | | |
| seq_setup, seq_hold (routed sequencer, worst of slow and fast Liberty) | at least 0 | 47.753, 0.162 ns | | yes |
| seq_drc, seq_antenna (routed sequencer) | at most 0 | 0, 0 | | yes |

The worst wake-up of each mode is now its mode-change case, because a change of fast or low is taken on a rising edge and acts one cycle later when it arrives while clk is high (design review, finding 29). The en cases read at most 2.48 cycles in fast mode, 2.49 in slow mode and 2.50 in low mode, and so does the wake-up from a long power-down that the settling decks run.

The project adds rows of its own, which come from the design reviews and are held in CI like the others. The low-power mode's rows hold that mode to the shares of the specification's fast and slow rows: settling within 40 % of the 8 us phase, the same gain, margins, overshoot and wake-up, and a stretch row of 0.1 mW with the 10 uA reference counted.

| Row                          | Limit            | tt              | Worst, corner                    | Met  |
|------------------------------|------------------|-----------------|----------------------------------|------|
| settle_low (0.1 %, as settle_fast, output between 0 and +-0.4 V) | at most 3200 ns | 776.8 to 1497.9 ns | 1497.9 ns, tt             | yes  |
| gain_low                     | at least 80 dB   | 92.3 dB         | 89.2 dB, ff_cold                 | yes  |
| pm_low                       | at least 55 deg  | 73.6 deg        | 64.9 deg, ff_cold                | yes  |
| cm1_pm_low, cm2_pm_low       | at least 45 deg  | 89.5, 100.3 deg | 83.3, 95.2 deg, ss_cold          | yes  |
| cm_step_low (overshoot)      | at most 25 %     | 10.1 %          | 10.7 %, ff_cold                  | yes  |
| wake_low (en, a change into low, fast toggled with low high) | at most 4 cycles | 0.48 to 2.98 cycles | 2.98 cycles, every corner | yes |
| wake_low_steady (falls of ready while fast toggles with low high) | at most 0 | 0 | 0, every corner | yes |
| power_low (stretch, tt only) | at most 0.1 mW   | 0.0986 mW       |                                  | yes  |
| swing_fast (steps out to +-1.2 V differential against the small-signal step) | at most 0.1 % | 0.0011 % | 0.0042 %, ss_hot | yes |
| swing_low                    | at most 0.1 %    | 0.0039 %        | 0.0091 %, ff_hot                 | yes  |
| headroom_fast (smallest Vds minus Vdsat, core schematic) | at least 50 mV | 168.5 mV | 122.1 mV, ss_cold | yes |
| headroom_slow (core schematic) | at least 50 mV | 96.2 mV         | 82.0 mV, ff_cold                 | yes  |
| headroom_low (core schematic) | at least 50 mV  | 69.9 mV         | 52.6 mV, ss_cold                 | yes  |
| mirror_share_fast (mirror's share of the quiescent pull-down, core schematic) | at most 20 % | 13.0 % | 14.6 %, ff_hot | yes |
| mirror_share_slow (core schematic) | at most 20 % | 13.9 %        | 15.6 %, ff_cold                  | yes  |
| mirror_share_low (core schematic) | at most 20 % | 14.6 %         | 16.6 %, ff_cold                  | yes  |
| mirror_share_fast_mismatch (core schematic) | at most 20 % | 10.7 % to 16.2 % | 16.2 %, tt sample 7 | yes |
| cm_step_fast_mismatch        | at most 25 %     | 7.4 % to 8.4 %  | 8.4 %, tt sample 2               | yes  |
| settle_fast_input_cm (input common mode vcm -0.1 V and +0.1 V, ss_cold and ss_hot, output between 0 and +-0.4 V) | at most 200 ns | | 118.5 ns, ss_hot, vcm + 0.1 V | yes |
| wake_fast_alignment (en at eight points of a clock period) | at most 4 cycles | 1.61 to 2.48 cycles | 2.48 cycles, every corner | yes |
| wake_fast_from_off, wake_slow_from_off, wake_low_from_off (en just after a falling edge after a long power-down, from the settling decks' runs) | at most 4 cycles | 2.48, 2.50, 2.50 cycles | the same at every corner | yes |
| wake_fast_from_off_mismatch  | at most 4 cycles | 2.48 cycles     | 2.48 cycles, every sample        | yes  |
| switch_ron_c (worst switch Ron times its capacitor, ss_cold only) | at most 5 ns | | 3.12 ns, ss_cold (reset switch) | yes |
| switch_ron_c_low (stretch, low mode, ff_hot only) | no limit | | 2.64 ns, ff_hot (reset switch) | |
| gate_droop_low (stretch, worst fall of a bootstrapped gate over a phase or the reset, low mode, ff_hot only) | no limit | | 22.2 mV, ff_hot (reset switch) | |
| class_ab_mirror_ratio, class_ab_pulldown_ratio, class_ab_pullup_ratio (stretch, peak over quiescent through the 0.8 V step, fast, core schematic, tt, ss_cold, ss_hot) | no limit | 2.74, 1.29, 1.95 | 2.57 at ss_cold, 1.25 and 1.82 at ss_hot | |
| class_ab_mirror_share_rest, class_ab_mirror_share_peak (stretch) | no limit | 12.8 %, 27.2 % | 11.9 %, 24.2 %, ss_cold | |

The wake figures judge each released sample by the level that it reaches against the same instance's later levels, fitted as a start level plus the running sum of gain times input plus offset, with the 0.8 V input of the settling rows and a band of 0.4 mV (design notes, 2.15). wake_low's steady case starts at the first toggle of fast, so ready stays high and its first sample is read 0.48 cycles later. When ready rises the first stage's tail current (release_tail_pct, printed by every wake and settling run) is at 99.4 % or more of its final value in every mode. In every case, mismatch samples and the wake-up from a long power-down included, the first released level lies within 0.042 mV of its fit against the 0.4 mV band.

Every step of the swing rows out to plus and minus 1.215 V lies within 0.0091 % of the small-signal step, so the differential output range held within 0.1 % is at least plus and minus 1.2 V in fast and low mode at every corner. The model's loop stays inside it up to an input of -4 dBFS (2.5).

### 2.1 Drawn core

The drawn core is held in its own configuration, signoff/ota_core.toml, of kind analog. In run F, `signoff run signoff/ota_core.toml` ended SIGNOFF PASS: zero errors in KLayout's deck and in Magic's full rules, an LVS match in netgen, capacitance-only extraction (16,731 um2), and the row pm_fast on the extracted core at every corner (tt 67.9, ss_cold 66.7, ss_hot 73.1, ff_cold 62.0, ff_hot 61.2 degrees, at least 55). The planted layout fault is caught by LVS there.

![Drawn amplifier core](doc/ota_core_layout.png)

The input pair is cross-coupled in two rows of finger pairs with dummies on the tail, the folding sources are interdigitated with dummies in one n-well row beside their cascodes, and each nonlinear mirror's triode and mirror devices sit side by side. The Miller capacitors are at the outer edges with Rz beside them, and both halves are mirror images. The low-mode PMOS beside each Rz sits at the outer end of the output stage's PMOS row, with nullp brought to it on a trunk of its own. Every finger of a device wider than 7 um is more than 7 um wide, because the kit's models are binned on the finger's width (design notes, 3.5).

The shift from schematic to extracted core was read on the circuit of commit e099963, before the low mode. The schematic figures come from `signoff sim ... --schematic` without mismatch samples, and the extracted ones from that commit's full run.

| Row         | Schematic, tt | Extracted, tt | Schematic, worst     | Extracted, worst     |
|-------------|---------------|---------------|----------------------|----------------------|
| settle_fast | 72.8 ns       | 82.5 ns       | 107.1 ns, ss_hot     | 117.6 ns, ss_hot     |
| gain_fast   | 109.6 dB      | 108.5 dB      | 106.7 dB, ff_hot     | 105.6 dB, ff_hot     |
| pm_fast     | 70.2 deg      | 67.5 deg      | 65.2 deg, ff_cold    | 61.5 deg, ff_hot     |

### 2.2 Crossings

Each block's shortest bench was run once at three crossings of the ranges by `make crossings`, outside CI: ss at 1.62 V and -40 C with low passives, ff at 1.98 V and -40 C with high passives, and ff at 85 C and 1.62 V. The run of `signoff run benches/crossings.toml` on commit c42d7a1, which added the low mode's open-loop, operating-point, common-mode and settling benches, ended SIGNOFF PASS. `make crossings` on commit f2d95c6, with the settling decks' wake-up from a long power-down, ended SIGNOFF PASS again, with settle_fast at 85.5 ns at most (ff with high passives). The closest figures of both runs were pm_fast at 57.7 degrees and pm_low at 58.9 degrees, both at ss with low passives. The figures of the first run are in the design notes, section 4.

### 2.3 Planted faults

Five planted faults are entries of the sign-off, each a patch that signoff applies to a copy, and all five were caught in run F.

| Fault                   | Patch                                     | Caught by                    |
|-------------------------|-------------------------------------------|------------------------------|
| reference_switch_closed | The power-down switch of the reference diode has its gate on vdd | powerdown |
| mode_units_inverted     | The bias generator's slow-mode units take their gates from mode instead of slow, so fast mode runs at a quarter of its current | settle_fast |
| low_nulling_inverted    | The bias generator hands the core its active-high low signal in place of lowb, so the low-mode PMOS beside Rz is on in fast and slow mode and off in low mode | pm_low (14.6 degrees at ff_hot in run F) |
| sense_same_side         | The sense PMOS of the drawn core takes its gate from its own side's o1 | lvs of ota_core |
| restart_from_zero       | The sequencer's hold counter restarts from zero, so ready rises a cycle late after a change of the selected mode | seq_bench |

mode_units_inverted also moves the model. The model bench at tt on a patched copy of commit 0852051 refitted the fast-mode time constant from 9.40 to 19.63 ns and the slew rate from 20.1 to 5.05 V/us, and read 174.6 ns for the model against 231.8 ns for the transistors, so model_settle missed there too (24.7 %). That copy was not rerun on the present circuit.

### 2.4 Sequencer flow

The sequencer is synthesised, placed and routed by the kit's stock OpenROAD flow (ORFS, platform sky130hd) from flow/run.sh, on a die of 60 um by 60 um. The clock is inputs[4] at 1 MHz. The flow times and repairs two Liberty corners, slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V), with a 5 % early and late derate and a hold margin of 0.1 ns. en, fast, low and bias_ok are asynchronous. en is taken by a falling-edge flop, fast and low each by one rising-edge flop whose copy alone feeds the held mode and the change detector, and bias_ok only resets, so their paths carry a bound of 50 ns and no hold check, and the outputs have the same bound. After the flow the script times the final layout again in OpenROAD with both corners' Liberty and parasitics extracted afresh, runs the antenna check on it, and counts the entries of the detailed router's DRC report.

`make seq` runs the Icarus testbench and then the flow into build/flow, and prints the four figures as `name = number`. The seq_flow bench of run F read the figures below from the routed layout (96 s for the flow).

| Figure             | Row         | Limit      | Reported  |
|--------------------|-------------|------------|-----------|
| setup_slack_ns     | seq_setup   | at least 0 | 47.753 ns |
| hold_slack_ns      | seq_hold    | at least 0 | 0.162 ns  |
| drc_violations     | seq_drc     | at most 0  | 0         |
| antenna_violations | seq_antenna | at most 0  | 0         |

Each slack is the worst over both corners, and the worst hold is at the fast corner. The worst setup path is a port path against its 50 ns bound, while paths between registers, which are clocked on opposite edges, have about 498 ns. The drc figure is the router's own check. The flow's `make lvs` and KLayout's and Magic's rule decks were not run on the sequencer's GDS.

### 2.5 Model

model/cisora_model.sv is a real-number model of the integrator for system simulation. In each mode it carries the DC gain, the closed-loop time constant, the slew rate, the delay t0 from clk's falling edge to phi2e, the bias start-up and the hold, and it raises ready as the sequencer does. The model bench (`make model`, bench model in signoff/cisora.toml) fits these from block runs at the corner through the sign-off's header and netlist: ac_fast, ac_slow and ac_low, the amplifier closed around the switch network for one 0.8 V step in each mode (benches/model_step.sp), the phase generator alone (benches/model_phase.sp) and the start-up bench. It then runs the model's settling in Icarus and the transistors' settling deck of each mode, each in its own run, and a one-bit second-order loop with the model as its first integrator, once for the spectrum and once at each of six input levels for the first integrator's peak. The figures of run F at tt are given below.

| Figure                                      | Fast mode  | Slow mode  | Low mode   |
|---------------------------------------------|------------|------------|------------|
| A0                                          | 108.5 dB   | 101.6 dB   | 92.3 dB    |
| Unity-gain frequency, phase margin          | 32.6 MHz, 67.9 deg | 8.29 MHz, 70.5 deg | 2.19 MHz, 73.6 deg |
| Single-pole time constant (not used)        | 7.88 ns    | 30.95 ns   | 117.1 ns   |
| Fitted time constant (1 % to 0.1 % tail)    | 9.40 ns    | 21.42 ns   | 375.7 ns   |
| Slew rate (20 % to 60 %)                    | 20.1 V/us  | 5.06 V/us  | 1.20 V/us  |
| t0                                          | 6.78 ns    | 6.78 ns    | 6.78 ns    |
| Bias start-up from en                       | 0.123 us   | 0.150 us   | 0.254 us   |
| Settling of the 0.4 V output step, model and transistors | 75.1 and 79.8 ns (5.8 %, row model_settle) | 184.4 and 220.0 ns (16.2 %, printed) | 2602 and 1498 ns (73.7 %, printed) |
| Loop SQNR at OSR 128, -6.0 dBFS, model and ideal loop | 83.69 and 83.65 dB | | |

The slow and low comparisons gate nothing. The low-mode step has a slow part in its tail, which the single time constant of the model reads as 375.7 ns, so the model settles late there (design notes, 1.14 and 6.4). The ideal loop's 83.65 dB is 4 dB under the linear estimate for plus and minus full-scale levels (88 dB at -6 dBFS). The often quoted 100 dB at full scale assumes a quantiser step of half the DAC's span (design notes, 6.3). The first integrator's output peaks at 1.08 V differential at -6 dBFS, 1.14 V at -5 dBFS, 1.20 V at -4 dBFS and 1.24 V at -3 dBFS, so the loop keeps it inside the plus and minus 1.2 V of the swing rows up to an input of -4 dBFS (swing_input_dbfs). The model bench took 14.9 minutes on one core in run F.

## 3 Getting started

The project needs ngspice 45 with d_cosim, Verilator, Icarus Verilog, Magic, netgen, KLayout's Python module in $PYTHON_EXE, Python 3 and the sky130A PDK under PDK_ROOT. The sequencer's flow also needs Yosys, OpenROAD, KLayout and ORFS in $FLOW_HOME. It also needs `signoff`, the sign-off command, which runs the benches at every corner, runs the layout checks, and holds each figure to its limit. Only a run that ends in SIGNOFF PASS is signed off. signoff/cisora.toml and signoff/ota_core.toml end in SIGNOFF PASS. The five configurations of the blocks still to be drawn (cmfb1, cmfb2, bias_generator, sc_network and integrator) end in SIGNOFF OPEN, because every check that needs their layout stands in signoff/pending.

Two commands set everything up and run the main job, which is also the test that CI runs:

```
make setup    # sequencer library for d_cosim, and a Python with pytest in build/venv
make test     # unit tests of the measurements, the drawn core, signoff run on every configuration, open items
```

`make test` runs the unit tests in tests/, draws the core, then runs `signoff run` on every configuration in signoff/ except the limits files, then prints signoff/pending. `.ci/run` installs what is missing, builds from source and calls `make test`. CI's budget is 200 CPU-minutes and 30 minutes of wall time on 8 cores. Run E, `.ci/run` on a fresh clone of commit 4d9fd59 with an empty HOME, used 174.1 CPU-minutes and 25.6 minutes of wall time on 8 cores. Run F, the same on commit 750814d, used 323.6 CPU-minutes and 45.9 minutes, past the budget. Every bench took longer there than in run E, and the start-up bench, whose deck and circuit are those of run E, took 2.4 times as long, so the machine was slower. Design notes 2.19 gives both runs by bench.

signoff/pending, the list of open items, holds only the checks of the blocks that are not drawn yet (their DRC, LVS, extraction and locked row, and the macro's LEF) and the macro's function row. Every row of the specification and of the project is met and all five planted faults are caught.

## 4 Make targets

Single benches run through `signoff sim` at one corner, and draw the core first because they simulate its extraction. MODE is fast, slow or low; CORNER is tt, ss or ff, and TEMP (in C) above 27 selects the hot corner of that process, otherwise the cold one. `make sim` runs every case of the settling rows at that corner, mismatch samples included where a row has them.

| Target                                | Runs                                                        |
|---------------------------------------|-------------------------------------------------------------|
| `make build`                          | The sequencer's Verilator library for d_cosim               |
| `make sim MODE=fast CORNER=ss TEMP=-40` | Closed-loop settling of the whole integrator              |
| `make ac MODE=slow`                   | Open-loop gain and phase margin                             |
| `make wake MODE=low`                  | Enable to the first settled sample                          |
| `make model`                          | The model's fit from this corner's block runs, its settling against the transistors', the one-bit loop's SQNR and its input level for the output range |
| `make layout`                         | The drawn core, build/layout/ota_core.gds                   |
| `make extract`                        | Extraction of the core, then `make sim` and `make ac` on it |
| `make picture`                        | The core's picture in doc/                                  |
| `make plots`                          | The datasheet's curves in doc/, after running their benches at tt into build/plots (PLOT_RUNS names a full run's spec folder or another folder of bench runs instead), with matplotlib added to build/venv |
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
| model/   | The real-number model of the integrator, its fit from block runs (model.py), its Icarus runs (model_sim.py) and the loop's spectrum (spectrum.py) |
| tb/      | The sequencer's Icarus testbench and the model's settling and loop testbenches |
| flow/    | The sequencer's ORFS set-up, constraints, flow script and figure reader   |
| benches/ | ngspice decks, the measurement code that reads their output, and the crossing configuration |
| signoff/ | The sign-off configurations, the locked limits and the list of open items |
| doc/     | The datasheet, its plot script and curves, design notes, the design review table and the core's picture |
| tests/   | Unit tests of the measurement and plot code, their cases and the planted faults |
