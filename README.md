# Cisora

Cisora is the first integrator of a second-order, one-bit switched-capacitor delta-sigma ADC for a sensor-interface chip, in SKY130. It is a fully differential, bottom-plate sampled integrator with 2 pF sampling and 4 pF integrating MIM capacitors per side, driving 20 pF per side. The amplifier is a folded cascode followed by a class-AB common-source stage whose pull-down is a nonlinear current mirror with its mirror device in triode, so the pull-down current grows with the square of the sensed current while slewing. Each stage has its own common-mode loop. A bias generator with start-up sets two speeds (fast at a 1 MHz clock, slow at 250 kHz) from a 10 uA reference and powers everything down between bursts. A SystemVerilog sequencer releases the bias, holds the integrator reset and the common-mode preset for one counted clock edge, then raises ready.

## 1 Block diagram

The blocks and the signals between them are shown below. Every block is a hand-written SPICE subcircuit in cells/; the sequencer is in rtl/ and runs with the transistors through d_cosim and Verilator.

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

| Pin        | Direction | Level                    | Function                                              |
|------------|-----------|--------------------------|-------------------------------------------------------|
| vdd, vss   | supply    | 1.62 V to 1.98 V         | Single supply                                         |
| iref       | input     | 10 uA into the pin       | Reference current, opened in power-down               |
| clk        | input     | CMOS, 50 % duty          | 1 MHz fast, 250 kHz slow; high samples, low integrates |
| en         | input     | CMOS, asynchronous       | High enables, low powers down                         |
| fast       | input     | CMOS                     | High selects fast mode; a change restarts the wake-up |
| inp, inn   | input     | common mode vcm +-0.1 V  | Sampled inputs                                        |
| outp, outn | output    | common mode vcm          | Integrator outputs                                    |
| vcm        | output    | about 0.6 vdd            | Common-mode reference for the driving stage           |
| ready      | output    | CMOS                     | High once the next sample is valid                    |

## 2 Results

Every figure below comes from the schematic, with junction areas and estimated wire loads, and none from an extracted layout or a model, because neither is built yet. They were made by one run of `signoff run signoff/cisora.toml` on the circuit of commit ff6ec43 (the full run): five corners, tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C), ff_cold (1.98 V, -40 C) and ff_hot (1.98 V, 85 C), with 10 fixed-seed mismatch samples at tt (30 for offset). The table gives the figure at tt and the worst figure over the corners, with its corner.

| Row                         | Limit          | tt        | Worst, corner           | Met  |
|-----------------------------|----------------|-----------|-------------------------|------|
| function_tt, function (gain error of the whole integrator) | at most 1 % | 0.0009 % | 0.0019 %, ff_hot | yes |
| settle_fast (0.1 %)         | at most 200 ns | 116.4 ns  | 161.8 ns, ss_hot        | yes  |
| settle_fast_mismatch        | at most 200 ns | 99.2 ns to 126.3 ns | 126.3 ns, tt sample 6 | yes |
| settle_slow (0.1 %)         | at most 800 ns | 308.2 ns  | 439.9 ns, ff_hot        | yes  |
| gain_fast                   | at least 80 dB | 104.7 dB  | 102.2 dB, ff_hot        | yes  |
| gain_fast_mismatch          | at least 80 dB | 104.4 dB to 105.4 dB | 104.4 dB, tt sample 6 | yes |
| gain_slow                   | at least 80 dB | 99.3 dB   | 96.8 dB, ff_hot         | yes  |
| pm_fast                     | at least 55 deg | 80.6 deg | 75.4 deg, ss_cold       | yes  |
| pm_slow                     | at least 55 deg | 76.1 deg | 70.1 deg, ss_cold       | yes  |
| cm1_pm_fast, cm2_pm_fast    | at least 45 deg | 96.4, 98.1 deg | 92.9 deg ss_cold, 94.6 deg ff_cold | yes |
| cm1_pm_slow, cm2_pm_slow    | at least 45 deg | 94.8, 103.8 deg | 91.1 deg ss_cold, 99.3 deg ff_cold | yes |
| cm_step_fast (overshoot)    | at most 25 %   | 6.3 %     | 7.5 %, ff_cold          | yes  |
| cm_step_slow (overshoot)    | at most 25 %   | 10.1 %    | 10.7 %, ff_cold         | yes  |
| startup (bias to 5 % of final) | at most 2 us | 0.40 us  | 0.40 us, ff_cold        | yes  |
| wake_fast                   | at most 4 cycles | 2.48 cycles | 3.48 cycles, ss_hot | yes  |
| wake_fast_mismatch          | at most 4 cycles | 1.52 to 3.48 cycles | 3.48 cycles, tt sample 1 | yes |
| wake_slow                   | at most 4 cycles | 2.49 cycles | 2.49 cycles, every corner | yes |
| power_fast (tt only)        | at most 3 mW   | 1.248 mW  |                         | yes  |
| powerdown (ff_hot only)     | at most 2 uA   |           | 0.117 uA, ff_hot        | yes  |
| power_slow (stretch, tt only) | at most 0.8 mW | 0.333 mW |                       | yes  |
| noise_fast (stretch, estimate from .noise at 100 kHz) | at most 60 nV/rtHz | 57.2 nV/rtHz | 61.7 nV/rtHz, ss_hot | no |
| noise_slow (stretch, estimate from .noise at 100 kHz) | at most 60 nV/rtHz | 69.2 nV/rtHz | 77.5 nV/rtHz, ss_hot | no |
| offset (untrimmed, 30 samples) | no limit    | -2.34 mV to 3.47 mV | 3 sigma -4.49 mV and 5.09 mV | |
| seq_bench, seq_reset (Icarus) | no failure, no unknown output | 0, 0 | | yes |
| model_settle, model_sqnr    | within 10 %; reported | not built | | open |
| seq_setup, seq_hold, seq_drc, seq_antenna | no negative slack, no violation | not built | | open |

The project adds rows of its own, which come from the design review and are held in CI like the others. The ss_hot corner of settle_fast_input_cm was added after the full run; its figure comes from `signoff sim signoff/cisora.toml settle_fast --corner ss_hot` on the same circuit.

| Row                         | Limit          | tt        | Worst, corner           | Met  |
|-----------------------------|----------------|-----------|-------------------------|------|
| headroom_fast (smallest Vds minus Vdsat over the core) | at least 50 mV | 129.4 mV | 107.7 mV, ff_cold | yes |
| headroom_slow               | at least 50 mV | 75.2 mV   | 65.1 mV, ff_cold        | yes  |
| mirror_share_fast (mirror's share of the quiescent pull-down) | at most 20 % | 12.8 % | 14.2 %, ff_hot | yes |
| mirror_share_slow           | at most 20 %   | 13.6 %    | 15.5 %, ff_cold         | yes  |
| mirror_share_fast_mismatch  | at most 20 %   | 11.6 % to 14.5 % | 14.5 %, tt sample 10 | yes |
| cm_step_fast_mismatch       | at most 25 %   | 6.26 % to 6.34 % | 6.34 %, tt sample 9 | yes |
| settle_fast_input_cm (input common mode vcm -0.1 V and +0.1 V, ss_cold and ss_hot) | at most 200 ns | | 120.5 ns at ss_cold in the full run; 167.6 ns at ss_hot, vcm + 0.1 V | yes |
| wake_fast_alignment (en at eight points of a clock period) | at most 4 cycles | 1.61 to 2.73 cycles | 3.48 cycles, ss_hot | yes |
| switch_ron_c (worst switch Ron times its capacitor, ss_cold only) | at most 5 ns | | 3.12 ns, ss_cold (reset switch) | yes |

Fast-mode noise misses its stretch limit at both hot corners and slow-mode noise at every corner; the noise benches print the largest contributors. In the wake figures, a first sample that differs from the same instance's later steps by more than 0.1 % of the step counts as unsettled. At ss_hot, and in four of the ten mismatch samples, the first step after the reset is released carries a one-time error of 0.25 mV to 3.2 mV, which costs one cycle (see the design notes). The sign-off itself ends in SIGNOFF OPEN, with the rows of the model and of the sequencer's flow on the list of open items.

## 3 Getting started

The project needs ngspice 45 with d_cosim, Verilator, Icarus Verilog, Python 3 and the sky130A PDK under PDK_ROOT. It also needs `signoff`, the sign-off command, which runs the benches at every corner and holds each figure to its limit. Only a run that ends in SIGNOFF PASS is signed off; this first circuit ends in SIGNOFF OPEN, because the parts listed in signoff/pending are not built yet.

Two commands set everything up and run the main job, which is also the test that CI runs:

```
make setup    # sequencer library for d_cosim, and a Python with pytest in build/venv
make test     # unit tests of the measurements, signoff run on every configuration, open items
```

`make test` runs the unit tests in tests/, then `signoff run` on every configuration in signoff/ except the limits files, then prints signoff/pending. The whole run takes about 20 minutes on 8 cores. `.ci/run` installs what is missing, builds from source and calls `make test`.

## 4 Make targets

Single benches run through `signoff sim` at one corner. MODE is fast or slow; CORNER is tt, ss or ff, and TEMP (in C) above 27 selects the hot corner of that process, otherwise the cold one.

| Target                                | Runs                                                        |
|---------------------------------------|-------------------------------------------------------------|
| `make build`                          | The sequencer's Verilator library for d_cosim               |
| `make sim MODE=fast CORNER=ss TEMP=-40` | Closed-loop settling of the whole integrator              |
| `make ac MODE=slow`                   | Open-loop gain and phase margin                             |
| `make wake MODE=fast`                 | Enable to the first settled sample                          |
| `make seq-tb`                         | The sequencer's self-checking Icarus testbench              |
| `make unit`                           | Unit tests of the measurement code                          |
| `make test`                           | Unit tests, sign-off of every configuration, open items     |

`make layout`, `make extract`, `make model` and `make seq` (the OpenROAD flow) are not built yet and stop with an error.

## 5 Files

| Folder   | Contents                                                                  |
|----------|---------------------------------------------------------------------------|
| cells/   | One SPICE subcircuit per block, with the top levels ota and cisora        |
| rtl/     | The wake-up sequencer and its build rules                                 |
| tb/      | The sequencer's Icarus testbench                                          |
| benches/ | ngspice decks and the measurement code that reads their output            |
| signoff/ | The sign-off configuration, the locked limits and the list of open items  |
| doc/     | Design notes and the design review table                                  |
| tests/   | Unit tests of the measurement code                                        |
