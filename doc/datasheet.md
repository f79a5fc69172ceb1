# Cisora datasheet

First integrator of a second-order, one-bit switched-capacitor delta-sigma ADC, SKY130.

## 1 Design and features

Cisora is a fully differential, bottom-plate sampled switched-capacitor integrator. It samples the input on 2 pF per side while clk is high and integrates onto 4 pF per side while clk is low, so each sample adds half the sampled input to the output. It drives 20 pF per side. The amplifier is a folded cascode followed by a class-AB common-source stage. The pull-down of the second stage is a nonlinear current mirror whose mirror device is biased in triode, so the pull-down current grows with the square of the sensed current while the output slews. Each stage has its own common-mode loop. A bias generator with start-up derives every bias from a 10 uA reference and sets one of two speeds. A SystemVerilog sequencer powers the integrator up from en, holds the reset for one counted clock edge and raises ready when the next sample will be valid.

The main features are listed below.

- Settling to 0.1 % of a 0.4 V output step in at most 200 ns at 1 MHz (fast mode) and 800 ns at 250 kHz (slow mode), at every corner, with 20 pF per side.
- Open-loop gain of at least 99 dB and phase margin of at least 61 degrees in both modes at every corner.
- First settled sample at most 2.52 clock cycles after en rises, in either mode and at any alignment of en to the clock.
- 1.26 mW in fast mode and 0.326 mW in slow mode at 1.8 V, and 0.118 uA in power-down at ff_hot (1.98 V, 85 C).
- Input noise of 29.9 nV/rtHz (fast) and 44.7 nV/rtHz (slow) at 100 kHz, estimated from .noise.
- A single supply of 1.62 V to 1.98 V over -40 C to 85 C.
- Bootstrapped transmission gates, so every switch conducts near the common mode at ss_cold.
- A drawn amplifier core that passes DRC and LVS, and that is simulated from its extraction for every figure below.
- A real-number SystemVerilog model, fitted from block runs at the corner, whose fast-mode settling lies within 8.9 % of the transistors' at tt, with a one-bit second-order loop around it.

## 2 Pins

The top cell `cisora` has the pins below.

| Pin        | Direction | Level                                            | Function                                                |
|------------|-----------|--------------------------------------------------|---------------------------------------------------------|
| vdd, vss   | supply    | 1.62 V to 1.98 V                                 | Single supply                                           |
| iref       | input     | 10 uA into the pin                               | Reference current, opened in power-down                 |
| clk        | input     | CMOS, 50 % duty                                  | 1 MHz in fast mode, 250 kHz in slow mode. High samples, low integrates |
| en         | input     | CMOS, asynchronous                               | High enables, low powers down                           |
| fast       | input     | CMOS                                             | High selects fast mode. A change restarts the wake-up   |
| inp, inn   | input     | common mode vcm +-0.1 V                          | Sampled inputs                                          |
| outp, outn | output    | common mode 31 to 41 mV below vcm                | Integrator outputs                                      |
| vcm        | output    | 0.566 vdd at ss_cold and tt, 0.568 vdd at ff_hot | Common-mode reference for the driving stage, no DC load |
| ready      | output    | CMOS                                             | High once the next sample is valid                      |

The levels of vcm and of the outputs' common mode were read at rest in fast mode, with the output difference at zero, by `signoff sim signoff/cisora.toml swing_fast` at each corner on commit c44f614 with the extracted core (5.1). The output common mode lies 41 mV below vcm at ss_cold, 36 mV at tt and 31 mV at ff_hot. The vcm string taps the supply at 0.6 vdd. The level measured with the network switching is lower, and the cause of the difference was not examined.

## 3 Block diagram

The blocks and the signals between them are shown below. The amplifier core (first_stage, second_stage, Cc, Rz and the power-down clamps) is drawn. The other blocks are simulated from their schematics with junction areas and estimated wire loads.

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

## 4 Electrical characteristics

Every figure in this section comes from run A, `make signoff` on commit bdfe61f, which ran `signoff run signoff/cisora.toml` (23.1 minutes on 8 cores, SIGNOFF PASS) and `signoff run signoff/ota_core.toml` (SIGNOFF PASS). Its circuit is that of commit e099963, and every figure that the earlier run of e099963 gave came out the same. In run A the amplifier core is simulated from its extracted layout (Magic, capacitance only), and the bias generator, both common-mode loops, the switch network and the kit cells from their schematics. The operating-point rows (headroom and mirror share) read the core's schematic, because a capacitance-only extraction leaves the DC point where the schematic puts it. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C), ff_cold (1.98 V, -40 C) and ff_hot (1.98 V, 85 C), with passives high at ss and low at ff. Mismatch runs use 10 fixed-seed samples at tt (30 for offset). Rows marked as the project's come from the design review, and every other limit is the specification's. Stretch rows are printed and gate nothing.

The table gives each figure at tt and the worst figure with its corner.

| Parameter | Condition | Limit | Typical (tt) | Worst, corner | Source | Run |
|-----------|-----------|-------|--------------|---------------|--------|-----|
| Gain error of the integrator | inputs of 0.8 V, 0.1 V and 10 mV | at most 1 % | 0.00078 % | 0.0015 %, ff_hot | extracted core | A |
| Settling to 0.1 %, fast | 0.8 V input step, 1 MHz | at most 200 ns | 82.5 ns | 117.6 ns, ss_hot | extracted core | A |
| Settling to 0.1 %, fast, mismatch | 10 samples | at most 200 ns | 67.8 to 90.0 ns | 90.0 ns, sample 6 | extracted core | A |
| Settling to 0.1 %, fast, input common mode (project) | vcm -0.1 V and +0.1 V, ss_cold and ss_hot | at most 200 ns | | 119.8 ns, ss_hot, vcm +0.1 V | extracted core | A |
| Settling to 0.1 %, slow | 0.8 V input step, 250 kHz | at most 800 ns | 220.1 ns | 358.2 ns, ff_hot | extracted core | A |
| Open-loop DC gain, fast | 20 pF per side | at least 80 dB | 108.5 dB | 105.6 dB, ff_hot | extracted core | A |
| Open-loop DC gain, fast, mismatch | 10 samples | at least 80 dB | 108.3 to 108.8 dB | 108.3 dB, sample 5 | extracted core | A |
| Open-loop DC gain, slow | 20 pF per side | at least 80 dB | 101.6 dB | 99.0 dB, ff_hot | extracted core | A |
| Phase margin, fast | 20 pF per side, unity feedback | at least 55 deg | 67.5 deg | 61.5 deg, ff_hot | extracted core | A |
| Phase margin, slow | 20 pF per side, unity feedback | at least 55 deg | 70.6 deg | 63.4 deg, ff_hot | extracted core | A |
| Common-mode loop phase margin, fast | first, second stage | at least 45 deg | 79.2, 88.7 deg | 74.6, 84.4 deg, ss_cold | extracted core | A |
| Common-mode loop phase margin, slow | first, second stage | at least 45 deg | 84.8, 94.1 deg | 80.1, 88.8 deg, ss_cold | extracted core | A |
| Common-mode step overshoot, fast | all loops closed | at most 25 % | 7.7 % | 9.1 %, ff_cold | extracted core | A |
| Common-mode step overshoot, fast, mismatch (project) | 10 samples | at most 25 % | 7.2 to 8.9 % | 8.9 %, sample 10 | extracted core | A |
| Common-mode step overshoot, slow | all loops closed | at most 25 % | 10.6 % | 11.2 %, ff_cold | extracted core | A |
| Bias start-up | en or supply ramp to 5 % of final | at most 2 us | 0.40 us | 0.40 us, ff_cold | schematic | A |
| Enable to first settled sample, fast | power-up, worst and best alignment, mode change | at most 4 cycles | 2.48 cycles | 2.52 cycles, ss_hot | extracted core | A |
| Enable to first settled sample, fast, mismatch | 10 samples | at most 4 cycles | 1.52 to 2.48 cycles | 2.48 cycles, sample 9 | extracted core | A |
| Enable to first settled sample, fast, alignment (project) | en at eight points of a period | at most 4 cycles | 1.60 to 2.48 cycles | 2.48 cycles, every corner | extracted core | A |
| Enable to first settled sample, slow | power-up, worst and best alignment, mode change | at most 4 cycles | 2.49 cycles | 2.49 cycles, every corner | extracted core | A |
| Supply power, fast | awake, whole cycles | at most 3 mW | 1.26 mW | tt only | extracted core | A |
| Supply power, slow (stretch) | awake, whole cycles | at most 0.8 mW | 0.326 mW | tt only | extracted core | A |
| Power-down supply current | 10 us after en falls, reference included | at most 2 uA | | 0.118 uA, ff_hot only | extracted core | A |
| Input noise, fast (stretch) | 100 kHz, .noise estimate | at most 60 nV/rtHz | 29.9 nV/rtHz | 33.4 nV/rtHz, ss_hot | extracted core | A |
| Input noise, slow (stretch) | 100 kHz, .noise estimate | at most 60 nV/rtHz | 44.7 nV/rtHz | 51.8 nV/rtHz, ss_hot | extracted core | A |
| Input offset, untrimmed | 30 samples | none | 3 sigma -3.07 mV and 2.27 mV about the mean | | extracted core | A |
| Headroom, fast (project) | smallest Vds minus Vdsat over the core | at least 50 mV | 168.5 mV | 122.1 mV, ss_cold | core schematic | A |
| Headroom, slow (project) | smallest Vds minus Vdsat over the core | at least 50 mV | 96.2 mV | 82.0 mV, ff_cold | core schematic | A |
| Mirror share of the pull-down, fast (project) | quiescent | at most 20 % | 13.0 % | 14.6 %, ff_hot | core schematic | A |
| Mirror share of the pull-down, fast, mismatch (project) | 10 samples | at most 20 % | 10.4 to 17.0 % | 17.0 %, sample 7 | core schematic | A |
| Mirror share of the pull-down, slow (project) | quiescent | at most 20 % | 13.9 % | 15.6 %, ff_cold | core schematic | A |
| Switch Ron times its capacitor (project) | worst switch | at most 5 ns | | 3.10 ns, ss_cold only (reset switch) | extracted core | A |
| Sequencer bench and reset test | Icarus, every flop unknown at start | no failure, no unknown output | 0, 0 | no corner | RTL | A |
| Model settling against the transistors | fast, 0.8 V step, tt | at most 10 % | 8.9 % (75.2 ns against 82.5 ns) | tt only | model and extracted core | A |
| Loop SQNR (stretch) | OSR 128, -6 dBFS, 2^16 samples | none | 83.7 dB | tt only | model | A |
| Sequencer setup slack | slow and fast Liberty, 5 % derate | at least 0 | | 47.924 ns, worst of both | routed layout | A |
| Sequencer hold slack | slow and fast Liberty, 5 % derate | at least 0 | | 0.158 ns, fast | routed layout | A |
| Sequencer routing DRC and antenna violations | after the flow | none | 0 and 0 | | routed layout | A |

The source column names how the amplifier core was simulated. The start-up row reads only the bias generator, which is always a schematic. Every wake-up figure is judged on levels, so a sample counts as settled when it and every later level lie within 0.1 % of the output step (0.4 mV) of a fit of the same instance's later levels (design notes, 2.15).

## 5 Settling

The integrator is measured with a 0.8 V differential input step, which gives a 0.4 V output step because Cs/Ci is 0.5. Settling time is counted from clk's falling edge, the start of the integration phase, so it includes the non-overlap of the phase generator (about 5 ns). The output is read 10 ns before the rising edge that ends the phase, and the settling time is the last time the output leaves a band of 0.1 % of its step (0.4 mV) about that level. The curves below are the slowest of the three 0.8 V steps in each run. Every curve in this datasheet except that of section 6 was drawn by `make plots` from the tt folders of run A (extracted core, and the model for the spectrum).

![Settling, fast mode](settle_fast.png)

![Settling, slow mode](settle_slow.png)

Run A reads 82.5 ns in fast mode and 220.1 ns in slow mode at tt. Slow mode runs the amplifier at a quarter of the fast mode's current. Its worst corner is ff_hot (358.2 ns), where vrz sits at the rail and Rz stays above its target (design notes, 1.10).

### 5.1 Output range

The one-bit loop takes the first integrator's output beyond the 0.4 V steps above, so each integration step is also measured out to plus and minus 1.2 V differential. The testbench swing_fast integrates inputs of plus and minus 0.81 V, so the output steps by 0.405 V. It first steps between 0 V and 0.405 V four times, then walks up to 1.215 V, down to -1.215 V and back to 0 V. The steps with one end at zero output are the small-signal steps, and every step is compared with the mean small-signal step of its own input, read 10 ns before the end of the phase as in section 5. The figure is the largest difference in percent of that step, and row swing_fast holds it to at most 0.1 % at every corner. A run whose output does not reach 1.2 V in each direction gives no figure.

When ready rises, vcm lies 1.3 % (ff_hot) to 12.6 % (ss_cold) below its rest level, which it approaches with a time constant of 4 to 8 us. It is within 1 mV of that level about 16 us after en at ff_hot and 36 us after en at ss_cold, so the walk starts about 55 us after en. vcm and the outputs' common mode are read at the end of the last phase before the walk, and vcm moves by less than 0.1 mV over the walk.

The table gives the figures of `signoff sim signoff/cisora.toml swing_fast --corner NAME` at each corner on commit c44f614 (fast mode, extracted core).

| Corner  | Largest step error | Worst step          | vcm     | vcm / vdd | Output common mode less vcm |
|---------|--------------------|---------------------|---------|-----------|-----------------------------|
| tt      | 0.00086 %          | 0.810 to 1.215 V    | 1.020 V | 0.566     | -36.2 mV                    |
| ss_cold | 0.0020 %           | -0.810 to -1.215 V  | 0.917 V | 0.566     | -40.5 mV                    |
| ss_hot  | 0.0043 %           | -0.810 to -1.215 V  | 0.912 V | 0.563     | -38.1 mV                    |
| ff_cold | 0.0013 %           | -0.810 to -0.405 V  | 1.129 V | 0.570     | -33.4 mV                    |
| ff_hot  | 0.0011 %           | -0.810 to -1.215 V  | 1.125 V | 0.568     | -30.9 mV                    |

Every step out to plus and minus 1.215 V lies within 0.0043 % (0.017 mV) of the small-signal step, so the differential output range held within 0.1 % of the small-signal step in fast mode is at least plus and minus 1.2 V at every corner. Levels beyond 1.215 V were not run. At ss_cold the top of the range puts outp at about 1.48 V, 0.14 V below the supply. The low-power mode's range (row swing_low) was not measured and will follow with that mode.

## 6 Class-AB output stage

Each side of the second stage has a common-source pull-up (XMPA on outp, XMPB on outn) driven from its own o1, and a pull-down of two devices in parallel. The nonlinear mirror (XMMA, XMMB) senses the opposite o1 through a twelfth-size copy of the pull-up. Its input device (XMTA, XMTB) works in triode below a cascode whose gate is vtri, so the mirror current grows with the square of the sensed current ("98-dB Gain Class-AB OTA With 100 pF Load Capacitor in 180-nm Digital CMOS Process", Section II.D). The common-mode sink (XMDA, XMDB) is driven by cmfb2 and carries the rest of the pull-down. When a step drives o1p down and o1n up, XMPA conducts more and the mirror under it turns down, while on outn XMPB turns down and XMMB rises.

The class_ab bench reads these currents through the 0.8 V steps of the fast-mode settling bench (+0.8 V, -0.8 V and +0.8 V, 1 MHz). The core's extraction names no device, so the bench places first_stage and second_stage from their schematics and reads each drain current as a device parameter. Every other block is the same as in the settling bench. The quiescent current is the mean over the clock period before the first step, while the integrator runs with a zero input, and the peak is the largest value inside the three integration phases that carry a step. The curve below shows side p through the first step of each sign (run B, tt, core schematic), drawn by `make plots` with `PLOT_FLAGS="--only class_ab"` from the run's tt folder. The dotted lines are the quiescent currents.

![Second-stage currents through the step](class_ab.png)

The table gives the figures of run B, which is `signoff sim signoff/cisora.toml class_ab -j 2` at tt, ss_cold and ss_hot, one corner at a time, on commit f8de0de with the core's schematic. It is a single-bench run, not a sign-off. Each device's figures come from the side on which it rises least. The share at rest is the larger of the two sides, and the share at the peak, taken where the whole pull-down peaks, is the smaller. The rows named in brackets are stretch rows with no limit.

| Figure                                                             | tt       | ss_cold  | ss_hot   |
|--------------------------------------------------------------------|----------|----------|----------|
| Pull-up, quiescent                                                 | 254.2 uA | 233.0 uA | 270.4 uA |
| Pull-up, peak                                                      | 497.0 uA | 451.9 uA | 496.5 uA |
| Pull-up, peak over quiescent (class_ab_pullup_ratio)               | 1.96     | 1.94     | 1.84     |
| Mirror, quiescent                                                  | 31.3 uA  | 27.5 uA  | 32.7 uA  |
| Mirror, peak                                                       | 87.0 uA  | 71.3 uA  | 86.6 uA  |
| Mirror, peak over quiescent (class_ab_mirror_ratio)                | 2.78     | 2.59     | 2.65     |
| Sink, quiescent                                                    | 222.7 uA | 205.6 uA | 237.6 uA |
| Sink, peak                                                         | 251.2 uA | 234.2 uA | 256.2 uA |
| Sink, peak over quiescent                                          | 1.13     | 1.14     | 1.08     |
| Whole pull-down, quiescent                                         | 254.0 uA | 233.1 uA | 270.3 uA |
| Whole pull-down, peak                                              | 328.3 uA | 296.6 uA | 338.4 uA |
| Whole pull-down, peak over quiescent (class_ab_pulldown_ratio)     | 1.29     | 1.27     | 1.25     |
| Mirror share of the pull-down at rest (class_ab_mirror_share_rest) | 12.3 %   | 11.8 %   | 12.1 %   |
| Mirror share at the pull-down's peak (class_ab_mirror_share_peak)  | 26.5 %   | 24.0 %   | 25.5 %   |

The other side rises a little more. Its mirror rises 3.05, 2.88 and 2.86 times and its whole pull-down 1.30, 1.28 and 1.26 times at tt, ss_cold and ss_hot.

The mirror's share of the pull-down is capped for stability. Its incremental gain is about 3 I_m/I_s, so a common-mode rise of both o1 nodes takes more current out of the mirrors than out of the pull-ups once the mirror carries more than one third of the quiescent pull-down. The second stage's common-mode transconductance then turns positive, and Cc would close a positive common-mode loop at o1. The mirror is therefore held to at most a third, and rows mirror_share_fast and mirror_share_slow hold it to 20 % (13.0 % at tt in run A), with cmfb2's sinks carrying the rest. This is why the whole pull-down rises far less than the mirror.

Run B agrees with this. In the running integrator the mirror carries 11.8 % to 12.3 % of the pull-down at rest, so its rise of 2.6 to 2.8 times adds only 0.19 to 0.22 of the quiescent current to the pull-down. With the sink held still, a share s and a mirror ratio r would give a pull-down ratio of 1 + s (r - 1), which is 1.19 to 1.22. The sinks add another 0.05 to 0.08, and both peak together about 46 ns after the edge at tt, which points to their shared gate vc2 from cmfb2 rather than to the mirror. At the pull-down's peak the mirror carries at most 28.7 % of it on either side. The output still slews down about as fast as up, because the pull-up on the falling side turns down at the same time. In the curve XMPA falls from 254 uA to below 60 uA through the -0.8 V step, while XMMA rises from 31 uA to 87 uA.

## 7 Open-loop gain and phase

The open-loop response is taken with both common-mode loops closed, the differential loop broken for AC only, 20 pF per side and the phi2 network (Ci in series with Cs) on each output. The phase margin is read where the open-loop gain crosses 0 dB, which is the unity-feedback case and harder than the integrator's own loop, whose feedback factor is about 0.62. The curves below come from run A (tt, extracted core).

![Open-loop gain and phase](open_loop.png)

The table gives the figures of run A at tt. The unity-gain frequency and the pole of the nonlinear mirror are printed by the ac benches and gate nothing.

| Figure                       | Fast       | Slow       |
|------------------------------|------------|------------|
| DC gain                      | 108.5 dB   | 101.6 dB   |
| Unity-gain frequency         | 32.2 MHz   | 8.3 MHz    |
| Phase margin                 | 67.5 deg   | 70.6 deg   |
| Pole of the nonlinear mirror | 1193 MHz   | 595 MHz    |

## 8 Wake-up timing

The bias enable (bias_en) follows en at once, so the bias starts without waiting for a clock. The sequencer holds rst, preset and ready in reset until both en and bias_ok are high. It takes en on a falling edge of clk, counts one rising edge in either mode, and releases rst and preset on the next falling edge, which starts an integration phase. The ready output rises with them, and the first sample is valid at the rising edge that ends that phase. The last sampling phase of the hold has already charged Cs. A change of fast while enabled drops ready, raises rst and preset, switches the mode on the same edge and runs the hold again.

The worst alignment is en just after a falling edge, because the sequencer then waits almost a whole cycle before it takes en. The curve below shows that case in fast mode (wake_fast, run A, tt, extracted core). The deck writes no en column, so en is drawn from the case markers that step with it.

![Wake-up, fast mode](wake_fast.png)

The table gives the hold and the wake-up of each mode, with the figures of run A.

| Mode | Clock   | Hold count | en to ready, worst alignment | en to first settled sample, tt | Worst, corner |
|------|---------|------------|------------------------------|--------------------------------|---------------|
| fast | 1 MHz   | 1 rising edge | 1.98 cycles (run A, tt)      | 2.48 cycles                    | 2.52 cycles, ss_hot |
| slow | 250 kHz | 1 rising edge | not measured                 | 2.49 cycles                    | 2.49 cycles, every corner |

The bias settles to within 5 % of its final value 0.40 us after en, well within the first cycle in either mode. When ready rises in fast mode the first stage's tail current is at 98 % or more of its final value at tt, ff_cold and ff_hot, at least 96.8 % at ss_hot and 93.0 % to 100 % at ss_cold. In every case the first released level lies within 0.02 mV of its fit, against the 0.4 mV band, so the first sample is settled on the rising bias.

The sequencer is placed and routed with the kit's sky130_fd_sc_hd cells by the stock OpenROAD flow (`make seq`), on a die of 60 um by 60 um. Run A's seq_flow bench read a worst setup slack of 47.924 ns and a worst hold slack of 0.158 ns over the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners with a 5 % derate, and no routing DRC or antenna violation. Its self-checking Icarus testbench reported no failure and no unknown output after reset. The planted fault restart_from_zero, which restarts the hold counter from 0 after a change of fast, gave 32 failures there.

## 9 Noise

ngspice has no periodic noise analysis, and its devices are silent in a transient run. The input noise of the clocked integrator is therefore an estimate, taken from .noise on the amplifier in the open-loop configuration of section 7 and referred to the differential input. Sampled noise and the folding of wideband noise by the clock are not included. The curves below come from run A (tt, extracted core).

![Input noise density](noise.png)

At 100 kHz run A reads 29.9 nV/rtHz in fast mode and 44.7 nV/rtHz in slow mode at tt. The worst corner is ss_hot in both modes (33.4 and 51.8 nV/rtHz), against the stretch limit of 60 nV/rtHz. On the core's schematic the input pair gives 58 % of the output noise power in fast mode at tt, most of it as flicker noise. In slow mode the pair runs in weak inversion, and at ss_hot the pair, the first stage's sinks and the folding sources give 42 %, 39 % and 19 %, mostly as thermal noise (design notes, 1.9). The extraction renumbers the core's devices, so run A does not name its contributors.

## 10 Power and power-down

The supply power is averaged over the last four whole cycles of a run in which ready is high and the input alternates between 0.4 V and -0.4 V. The 10 uA of the bench's reference leg is drawn from vdd and counted. Run A reads 1.26 mW in fast mode and 0.326 mW in slow mode at tt.

When en is low the bias generator is off and the series switch of the reference diode opens, so iref rises to vdd and draws no current. The o1 nodes are clamped to vdd, which turns the pull-ups and the nonlinear mirrors off, and the phase generator is gated by en, so no switch toggles while clk runs. The supply current 10 us after en falls, with the reference leg counted, is 0.118 uA at ff_hot in run A against the limit of 2 uA. The planted fault that holds the reference switch closed reads 10.2 uA there and is caught by this row.

## 11 Real-number model and loop SQNR

The real-number model is the integrator as a system designer uses it. In each mode it carries the amplifier's DC gain A0, the fitted closed-loop time constant of the integration phase, the slew rate, the delay t0 from clk's falling edge to the start of phi2, and the wake delay. A step of the integration phase starts t0 after the falling edge, follows the slew rate while the error is larger than the slew rate times the time constant, and then decays with the fitted time constant. Finite gain leaves a fraction 1/(1 + beta A0) of each step, with the feedback factor beta. The ready output follows the wake delay, which is the bias start-up plus the hold in whole cycles. A single pole at beta times the unity-gain frequency would miss the transistors' settling by more than 10 %, because the second pole and the non-overlap slow the loop, so the model uses the fitted time constant and t0.

The model runs as the first integrator of a one-bit second-order loop, with two delaying integrators, coefficients 0.5 and 0.5, a comparator and a one-bit feedback DAC. The loop is run at an oversampling ratio of 128 with a sine near -6 dBFS, and the SQNR is taken from 2^16 samples with a Hann window.

The table gives the model's parameters at tt and its settling against the transistors.

| Parameter                                   | Fast mode  | Slow mode  | Block run                          |
|---------------------------------------------|------------|------------|------------------------------------|
| DC gain A0                                  | 108.5 dB   | 101.6 dB   | ac_fast, ac_slow                   |
| Unity-gain frequency                        | 32.2 MHz   | 8.29 MHz   | ac_fast, ac_slow                   |
| Phase margin                                | 67.5 deg   | 70.6 deg   | ac_fast, ac_slow                   |
| Single-pole time constant, 1/(beta 2 pi UGB) | 7.98 ns   | 30.97 ns   | from the two rows above, not used  |
| Fitted time constant, tail from 1 % to 0.1 % | 9.40 ns   | 21.25 ns   | model_step                         |
| Slew rate, 20 % to 60 % of the step         | 20.1 V/us  | 5.05 V/us  | model_step                         |
| Delay t0, clk falling to phi2e              | 6.78 ns    | 6.78 ns    | model_phase                        |
| Bias start-up after en                      | 0.118 us   | 0.141 us   | startup, en step cases             |
| Hold                                        | 1 cycle    | 1 cycle    | the sequencer's count              |
| Settling of the 0.8 V step, model           | 75.2 ns    | not compared | model's settling testbench       |
| Settling of the 0.8 V step, transistors     | 82.5 ns    | not compared | settle_fast, run again in the bench |
| Settling error of the model (model_settle)  | 8.9 %      |            | at most 10 %                       |

The step bench closes the amplifier around the switch network itself, clocked, and samples a 0.8 V input once, because with Ci and Cs driven through a plain resistor the model settled 14.9 % short of the transistors (design notes, 6.1). The model still moves from t0, while the transistors' output first moves about 7 ns later and the wrong way through Ci, so the model settles early by the 8.9 % that the table gives (design notes, 6.2). Slow mode is fitted but its settling is not compared with the transistors.

The loop's SQNR at an oversampling ratio of 128 is 83.7 dB at -6.0 dBFS (row model_sqnr, run A). The same loop with two ideal integrators gives 83.65 dB on the same samples, so the model's settling and finite gain cost nothing that the spectrum shows. The often quoted 100 dB at full scale for this order and ratio takes a quantiser step of half the DAC's span. With the comparator's levels at plus and minus full scale the linear estimate is about 94 dB at full scale and 88 dB at -6 dBFS, and the simulated ideal loop sits 4 dB below that (design notes, 6.3). The spectrum below is the model's loop in run A.

![Output spectrum of the loop](spectrum.png)

The planted fault mode_units_inverted switches the bias generator's slow-mode units in for fast mode, so fast mode runs at a quarter of its current. On a patched copy of commit 0852051 the model bench at tt refitted the fast-mode time constant from 9.40 to 19.63 ns and the slew rate from 20.1 to 5.05 V/us, and read 174.6 ns for the model against 231.8 ns for the transistors (24.7 %). In run A the fault check caught it by row settle_fast, which read 165.3 ns to 324.6 ns over the corners.

## 12 Drawn core

The amplifier core is drawn by a klayout.db script and covers 126.2 um by 130.3 um (16,444 um2). The picture below is made by `make picture`.

![Drawn amplifier core](ota_core_layout.png)

The input pair is cross-coupled in two rows of finger pairs with dummies on the tail. The folding sources are interdigitated with dummies in one n-well row beside their cascodes, and each nonlinear mirror's triode and mirror devices sit side by side. The Miller capacitors are at the outer edges with Rz beside them, and both halves are mirror images. Every finger of a device wider than 7 um is more than 7 um wide, because the kit's models are binned on the finger's width (design notes, 3.5).

The second half of run A, `signoff run signoff/ota_core.toml` on commit bdfe61f, ended SIGNOFF PASS with the status below.

| Check                      | Tool            | Status                                                  |
|----------------------------|-----------------|---------------------------------------------------------|
| DRC                        | KLayout's deck  | zero errors                                             |
| DRC, full rules            | Magic           | zero errors                                             |
| LVS                        | netgen          | match                                                   |
| Extraction                 | Magic           | capacitance only                                        |
| Phase margin, fast, extracted core | ngspice | 61.5 deg at ff_hot to 73.2 deg at ss_hot, at least 55 |
| Planted layout fault (sense device on its own side's o1) | netgen | caught by LVS |

The extraction moves the figures at tt and at the worst corner as the table shows. The schematic figures come from `signoff sim` with `--schematic` on commit e099963 without mismatch samples, and the extracted ones from run A.

| Row         | Schematic, tt | Extracted, tt | Schematic, worst  | Extracted, worst  |
|-------------|---------------|---------------|-------------------|-------------------|
| settle_fast | 72.8 ns       | 82.5 ns       | 107.1 ns, ss_hot  | 117.6 ns, ss_hot  |
| gain_fast   | 109.6 dB      | 108.5 dB      | 106.7 dB, ff_hot  | 105.6 dB, ff_hot  |
| pm_fast     | 70.2 deg      | 67.5 deg      | 65.2 deg, ff_cold | 61.5 deg, ff_hot  |

Each block's shortest bench was also run once at three crossings of the ranges (`make crossings` on commit e099963), and every row held. The closest figure was the fast-mode phase margin, 57.3 degrees at ss with low passives (design notes, 4).

## 13 Open items

Nothing of the specification is open. Run A ends SIGNOFF PASS on both configurations, every row is met, and all four planted faults are caught. The points below were not run or not compared, and are stated so that they are not read as covered.

| Point | State |
|-------|-------|
| Slow-mode model | Fitted at every run of the model bench, but its settling is not compared with the transistors, because the specification compares fast mode. |
| Model at other corners | The model is fitted and compared at tt only, as row model_settle asks. `make model CORNER=ss TEMP=85` fits it at another corner. |
| Sequencer layout | The flow's router DRC and antenna check are clean. KLayout's and Magic's rule decks and the flow's `make lvs` were not run on the sequencer's GDS. |
| Noise | The .noise figures leave out sampled noise and the folding of wideband noise by the clock. |
| Class-AB currents | Read on the core's schematic in fast mode at tt, ss_cold and ss_hot by single-bench runs (run B). Their stretch rows came after run A and have not been through a full `signoff run`. The extraction names no device, and slow mode and the ff corners were not run. |
