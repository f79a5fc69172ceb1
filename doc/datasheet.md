# Cisora datasheet

First integrator of a second-order, one-bit switched-capacitor delta-sigma ADC, SKY130.

## 1 Design and features

Cisora is a fully differential, bottom-plate sampled switched-capacitor integrator. It samples the input on 2 pF per side while clk is high and integrates onto 4 pF per side while clk is low, so each sample adds half the sampled input to the output. It drives 20 pF per side. The amplifier is a folded cascode followed by a class-AB common-source stage. The pull-down of the second stage is a nonlinear current mirror whose mirror device is biased in triode, so the pull-down current grows with the square of the sensed current while the output slews. Each stage has its own common-mode loop. A bias generator with start-up derives every bias from a 10 uA reference and sets one of three power modes. A SystemVerilog sequencer powers the integrator up from en, holds the reset for one counted clock edge and raises ready when the next sample will be valid.

The three modes scale the clock and every current of the amplifier, both common-mode loops and the bias generator together.

| Mode | Pins            | Clock    | Currents | Integration phase | Power at tt, 1.8 V |
|------|-----------------|----------|----------|-------------------|--------------------|
| fast | low 0, fast 1   | 1 MHz    | 1        | 500 ns            | 1.26 mW            |
| slow | low 0, fast 0   | 250 kHz  | 1/4      | 2 us              | 0.326 mW           |
| low  | low 1           | 62.5 kHz | 1/16     | 8 us              | 0.0986 mW          |

The main features are listed below.

- Settling to 0.1 % of a 0.4 V output step between zero and +-0.4 V in at most 115.3 ns at 1 MHz, 360.4 ns at 250 kHz and 1.5 us at 62.5 kHz, at every corner, with 20 pF per side, from the first integration phase after a wake-up.
- Open-loop gain of at least 89 dB and phase margin of at least 61 degrees in every mode at every corner.
- First settled sample at most 2.50 clock cycles after en rises in any mode, at any alignment of en to the clock, after a power-down of 1 us or one that has left the outputs at ground, and at most 2.98 cycles after a change of mode.
- Every integration step out to plus and minus 1.2 V differential within 0.01 % of the small-signal step, in fast and low mode.
- 0.118 uA in power-down at ff_hot (1.98 V, 85 C).
- Input noise of 29.9 nV/rtHz (fast) and 44.7 nV/rtHz (slow) at 100 kHz, estimated from .noise.
- A single supply of 1.62 V to 1.98 V over -40 C to 85 C.
- Bootstrapped transmission gates, so every switch conducts near the common mode at ss_cold, and whose lifted gates droop by at most 22 mV over an 8 us phase at ff_hot.
- A drawn amplifier core that passes DRC and LVS, and that is simulated from its extraction for every figure below.
- A real-number SystemVerilog model, fitted from block runs at the corner, whose fast-mode settling lies within 5.9 % of the transistors' at tt, with a one-bit second-order loop around it.

## 2 Pins

The top cell `cisora` has the pins below.

| Pin        | Direction | Level                                     | Function                                                |
|------------|-----------|-------------------------------------------|---------------------------------------------------------|
| vdd, vss   | supply    | 1.62 V to 1.98 V                          | Single supply                                           |
| iref       | input     | 10 uA into the pin                        | Reference current, opened in power-down                 |
| clk        | input     | CMOS, 50 % duty                           | 1 MHz in fast mode, 250 kHz in slow mode, 62.5 kHz in low mode. High samples, low integrates |
| en         | input     | CMOS, asynchronous                        | High enables, low powers down                           |
| fast       | input     | CMOS, asynchronous                        | High selects fast mode while low is low                 |
| low        | input     | CMOS, asynchronous                        | High selects the low-power mode whatever fast is. Tied to vss, the integrator has fast and slow mode only |
| inp, inn   | input     | common mode vcm +-0.1 V                   | Sampled inputs                                          |
| outp, outn | output    | common mode 31 to 46 mV below vcm         | Integrator outputs                                      |
| vcm        | output    | 0.563 to 0.570 vdd fast, 0.591 to 0.593 vdd low | Common-mode reference for the driving stage, no DC load |
| ready      | output    | CMOS                                      | High once the next sample is valid                      |

A change of the selected mode while en is high drops ready and runs the wake-up again, as after en. A change of fast while low is high changes nothing.

The levels of vcm and of the outputs' common mode were read at rest, with the output difference at zero, by the swing benches of run F (section 4) at every corner, with the extracted core. The table gives them for the two modes that the swing rows run. The vcm string taps the supply at 0.6 vdd, and the level with the switch network running is lower, more so at the faster clock. Slow mode was not measured and is expected to lie between the two.

| Corner  | vcm, fast        | Outputs less vcm, fast | vcm, low         | Outputs less vcm, low |
|---------|------------------|------------------------|------------------|-----------------------|
| tt      | 1.019 V (0.566 vdd) | -36.1 mV            | 1.066 V (0.592 vdd) | -40.4 mV           |
| ss_cold | 0.917 V (0.566 vdd) | -40.5 mV            | 0.959 V (0.592 vdd) | -43.5 mV           |
| ss_hot  | 0.913 V (0.563 vdd) | -38.1 mV            | 0.957 V (0.591 vdd) | -46.1 mV           |
| ff_cold | 1.129 V (0.570 vdd) | -33.4 mV            | 1.175 V (0.593 vdd) | -35.8 mV           |
| ff_hot  | 1.125 V (0.568 vdd) | -30.9 mV            | 1.174 V (0.593 vdd) | -37.4 mV           |

vcm is not at rest when ready first rises. After a power-down that has left the outputs and vcm at ground, the first sampling phase after en meets plates charged by the power-down, and its kick leaves vcm 8.2 % (ff_hot) to 14.4 % (tt) above its rest level in fast mode when ready rises, and 13.0 % to 15.6 % over the mismatch samples at tt (settle_fast runs of run F). The main string then brings it back with a time constant of 8 to 10 us at tt (design notes, 1.17). Only the common mode moves, and every row that reads a differential step is met through it. vcm at ready was not read after shorter power-downs or after a power-up with en high.

## 3 Block diagram

The blocks and the signals between them are shown below. The amplifier core (first_stage, second_stage, Cc, Rz with its low-mode PMOS and the power-down clamps) is drawn. The other blocks are simulated from their schematics with junction areas and estimated wire loads.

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

The bias generator's reference diode is joined by three matched units in slow mode and by three more units of four each in low mode, so the 10 uA reference is shared by one, four or sixteen units and every leg that mirrors it follows the mode. The low-mode units are switched at their gates, which are grounded outside low mode. The vcm string draws a fixed current, so low mode switches in a string of its own at a quarter of it. In low mode at a sixteenth of the current the pull-ups run in weak inversion and o1 sits within 0.65 V of vdd at ff_hot, where the triode Rz can no longer reach its target, so a PMOS beside each Rz is switched fully on in low mode by lowb (design notes, 1.11).

## 4 Electrical characteristics

Every figure in this section comes from run F, `.ci/run` on a fresh clone of commit 750814d, which ran `signoff run` on signoff/cisora.toml (SIGNOFF PASS), signoff/ota_core.toml (SIGNOFF PASS) and the five configurations of the blocks not drawn yet (SIGNOFF OPEN). In run F the amplifier core is simulated from its extracted layout (Magic, capacitance only), and the bias generator, both common-mode loops, the switch network and the kit cells from their schematics. The operating-point rows (headroom and mirror share) and the class-AB bench read the core's schematic, because a capacitance-only extraction leaves the DC point where the schematic puts it and names no device. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C), ff_cold (1.98 V, -40 C) and ff_hot (1.98 V, 85 C), with passives high at ss and low at ff. Mismatch runs use 10 fixed-seed samples at tt (30 for offset). Rows marked as the project's come from the design reviews, and every other limit is the specification's. Stretch rows are printed and gate nothing.

The table gives each figure at tt and the worst figure with its corner.

| Parameter | Condition | Limit | Typical (tt) | Worst, corner | Source |
|-----------|-----------|-------|--------------|---------------|--------|
| Gain error of the integrator | inputs of 0.8 V, 0.1 V and 10 mV | at most 1 % | 0.00071 % | 0.0015 %, ff_hot | extracted core |
| Settling to 0.1 %, fast | every 0.4 V step from ready after a long power-down, 1 MHz, output between 0 and +-0.4 V | at most 200 ns | 79.8 ns | 115.3 ns, ss_hot | extracted core |
| Settling to 0.1 %, fast, mismatch | 10 samples, output between 0 and +-0.4 V | at most 200 ns | 55.8 to 106.9 ns | 106.9 ns, sample 8 | extracted core |
| Settling to 0.1 %, fast, input common mode (project) | vcm -0.1 V and +0.1 V, ss_cold and ss_hot, output between 0 and +-0.4 V | at most 200 ns | | 118.5 ns, ss_hot, vcm +0.1 V | extracted core |
| Settling to 0.1 %, slow | every 0.4 V step from ready after a long power-down, 250 kHz, output between 0 and +-0.4 V | at most 800 ns | 220.0 ns | 360.4 ns, ff_hot | extracted core |
| Settling to 0.1 %, low (project) | every 0.4 V step from ready after a long power-down, 62.5 kHz, output between 0 and +-0.4 V | at most 3200 ns | 1497.9 ns | 1497.9 ns, tt | extracted core |
| Step error out to +-1.2 V, fast (project) | against the small-signal step | at most 0.1 % | 0.0011 % | 0.0042 %, ss_hot | extracted core |
| Step error out to +-1.2 V, low (project) | against the small-signal step | at most 0.1 % | 0.0039 % | 0.0091 %, ff_hot | extracted core |
| Open-loop DC gain, fast | 20 pF per side | at least 80 dB | 108.5 dB | 105.6 dB, ff_hot | extracted core |
| Open-loop DC gain, fast, mismatch | 10 samples | at least 80 dB | 108.0 to 108.9 dB | 108.0 dB, sample 1 | extracted core |
| Open-loop DC gain, slow | 20 pF per side | at least 80 dB | 101.6 dB | 99.0 dB, ff_hot | extracted core |
| Open-loop DC gain, low (project) | 20 pF per side | at least 80 dB | 92.3 dB | 89.2 dB, ff_cold | extracted core |
| Phase margin, fast | 20 pF per side, unity feedback | at least 55 deg | 67.9 deg | 61.2 deg, ff_hot | extracted core |
| Phase margin, slow | 20 pF per side, unity feedback | at least 55 deg | 70.5 deg | 63.1 deg, ff_hot | extracted core |
| Phase margin, low (project) | 20 pF per side, unity feedback | at least 55 deg | 73.6 deg | 64.9 deg, ff_cold | extracted core |
| Common-mode loop phase margin, fast | first, second stage | at least 45 deg | 79.4, 89.0 deg | 74.7, 84.6 deg, ss_cold | extracted core |
| Common-mode loop phase margin, slow | first, second stage | at least 45 deg | 84.8, 94.2 deg | 80.2, 88.9 deg, ss_cold | extracted core |
| Common-mode loop phase margin, low (project) | first, second stage | at least 45 deg | 89.5, 100.3 deg | 83.3, 95.2 deg, ss_cold | extracted core |
| Common-mode step overshoot, fast | all loops closed | at most 25 % | 7.6 % | 9.0 %, ff_cold | extracted core |
| Common-mode step overshoot, fast, mismatch (project) | 10 samples | at most 25 % | 7.4 to 8.4 % | 8.4 %, sample 2 | extracted core |
| Common-mode step overshoot, slow | all loops closed | at most 25 % | 10.5 % | 11.1 %, ff_cold | extracted core |
| Common-mode step overshoot, low (project) | all loops closed | at most 25 % | 10.1 % | 10.7 %, ff_cold | extracted core |
| Bias start-up | en or supply ramp to 5 % of final, every mode | at most 2 us | 0.29 us | 0.31 us, ss_hot | schematic |
| Enable to first settled sample, fast | power-up, worst and best alignment, mode change | at most 4 cycles | 1.52 to 2.75 cycles | 2.75 cycles, every corner | extracted core |
| Enable to first settled sample, fast, mismatch | 10 samples | at most 4 cycles | 1.52 to 2.75 cycles | 2.75 cycles, every sample | extracted core |
| Enable to first settled sample, fast, alignment (project) | en at eight points of a period | at most 4 cycles | 1.61 to 2.48 cycles | 2.48 cycles, every corner | extracted core |
| Enable to first settled sample after a long power-down, fast (project) | settle_fast's runs | at most 4 cycles | 2.48 cycles | 2.48 cycles, every corner | extracted core |
| Enable to first settled sample after a long power-down, fast, mismatch (project) | 10 samples | at most 4 cycles | 2.48 cycles | 2.48 cycles, every sample | extracted core |
| Enable to first settled sample after a long power-down, slow (project) | settle_slow's runs | at most 4 cycles | 2.50 cycles | 2.50 cycles, every corner | extracted core |
| Enable to first settled sample after a long power-down, low (project) | settle_low's runs | at most 4 cycles | 2.50 cycles | 2.50 cycles, every corner | extracted core |
| Enable to first settled sample, slow | power-up, worst and best alignment, mode change | at most 4 cycles | 1.50 to 2.94 cycles | 2.94 cycles, every corner | extracted core |
| Enable to first settled sample, low (project) | power-up, worst and best alignment, mode change, fast toggled | at most 4 cycles | 0.48 to 2.98 cycles | 2.98 cycles, every corner | extracted core |
| Falls of ready while fast toggles with low high (project) | two toggles | none | 0 | 0, every corner | extracted core |
| Supply power, fast | awake, whole cycles | at most 3 mW | 1.26 mW | tt only | extracted core |
| Supply power, slow (stretch) | awake, whole cycles | at most 0.8 mW | 0.326 mW | tt only | extracted core |
| Supply power, low (project, stretch) | awake, whole cycles, reference counted | at most 0.1 mW | 0.0986 mW | tt only | extracted core |
| Power-down supply current | 10 us after en falls, reference included | at most 2 uA | | 0.118 uA, ff_hot only | extracted core |
| Input noise, fast (stretch) | 100 kHz, .noise estimate | at most 60 nV/rtHz | 29.9 nV/rtHz | 33.4 nV/rtHz, ss_hot | extracted core |
| Input noise, slow (stretch) | 100 kHz, .noise estimate | at most 60 nV/rtHz | 44.7 nV/rtHz | 51.8 nV/rtHz, ss_hot | extracted core |
| Input offset, untrimmed | 30 samples | none | 3 sigma -2.81 mV and 2.58 mV about the mean | | extracted core |
| Headroom, fast (project) | smallest Vds minus Vdsat over the core | at least 50 mV | 168.5 mV | 122.1 mV, ss_cold | core schematic |
| Headroom, slow (project) | smallest Vds minus Vdsat over the core | at least 50 mV | 96.2 mV | 82.0 mV, ff_cold | core schematic |
| Headroom, low (project) | smallest Vds minus Vdsat over the core | at least 50 mV | 69.9 mV | 52.6 mV, ss_cold | core schematic |
| Mirror share of the pull-down, fast (project) | quiescent | at most 20 % | 13.0 % | 14.6 %, ff_hot | core schematic |
| Mirror share of the pull-down, fast, mismatch (project) | 10 samples | at most 20 % | 10.7 to 16.2 % | 16.2 %, sample 7 | core schematic |
| Mirror share of the pull-down, slow (project) | quiescent | at most 20 % | 13.9 % | 15.6 %, ff_cold | core schematic |
| Mirror share of the pull-down, low (project) | quiescent | at most 20 % | 14.6 % | 16.6 %, ff_cold | core schematic |
| Switch Ron times its capacitor (project) | worst switch | at most 5 ns | | 3.12 ns, ss_cold only (reset switch) | extracted core |
| Switch Ron times its capacitor, low (project, stretch) | worst switch | none | | 2.64 ns, ff_hot only (reset switch) | extracted core |
| Droop of a bootstrapped gate, low (project, stretch) | over a phase or the reset | none | | 22.2 mV, ff_hot only (reset switch) | extracted core |
| Second-stage currents through the step (project, stretch) | mirror, whole pull-down and pull-up, peak over quiescent, fast | none | 2.74, 1.29, 1.95 | 2.57 at ss_cold, 1.25 and 1.82 at ss_hot | core schematic |
| Sequencer bench and reset test | Icarus, every flop unknown at start | no failure, no unknown output | 0, 0 | no corner | RTL |
| Model settling against the transistors | fast, 0.4 V output step, tt | at most 10 % | 5.8 % (75.1 ns against 79.8 ns) | tt only | model and extracted core |
| Loop SQNR (stretch) | OSR 128, -6 dBFS, 2^16 samples | none | 83.7 dB | tt only | model |
| Sequencer setup slack | slow and fast Liberty, 5 % derate | at least 0 | | 47.753 ns, worst of both | routed layout |
| Sequencer hold slack | slow and fast Liberty, 5 % derate | at least 0 | | 0.162 ns, fast | routed layout |
| Sequencer routing DRC and antenna violations | after the flow | none | 0 and 0 | | routed layout |

The source column names how the amplifier core was simulated. The start-up row reads only the bias generator, which is always a schematic. Every wake-up figure is judged on levels, so a sample counts as settled when it and every later level lie within 0.1 % of the output step (0.4 mV) of a fit of the same instance's later levels (design notes, 2.15).

## 5 Settling

The settling decks wake the integrator from a power-down that has left the outputs and vcm at ground, with en 20 ns after a falling edge of clk. The 0.8 V differential input changes in every clk-low phase, so the samples run +0.8, -0.8, -0.8 and +0.8 V, and every integration phase from the first one after ready is a 0.4 V output step between zero and plus or minus 0.4 V, because Cs/Ci is 0.5. Settling time is counted from clk's falling edge, the start of the integration phase, so it includes the non-overlap of the phase generator (about 5 ns). The output is read 10 ns before the rising edge that ends the phase, and the settling time is the last time the output leaves a band of 0.1 % of its step (0.4 mV) about that level. Steps that neither start nor end at zero output settle more slowly than these figures, and the figures do not cover them. The curves below are the slowest of the six released steps in each run. Every curve in this datasheet was drawn by `make plots PLOT_RUNS=build/signoff/cisora/spec` from the tt folders of run F (extracted core, the core's schematic for section 6 and the model for the spectrum).

![Settling, fast mode](settle_fast.png)

![Settling, slow mode](settle_slow.png)

![Settling, low mode](settle_low.png)

Run F reads 79.8 ns in fast mode, 220.0 ns in slow mode and 1497.9 ns in low mode at tt. The first step after ready lies within 3.3 ns of the slowest later step in fast mode at every corner. Slow mode runs the amplifier at a quarter of the fast mode's current and low mode at a sixteenth. Slow mode's worst corner is ff_hot (360.4 ns), where vrz sits at the rail and Rz stays above its target (design notes, 1.10). In low mode the error of a step away from zero falls to about 0.75 mV within 800 ns and then settles more slowly (design notes, 1.14 and 6.4). At tt, ss_cold, ss_hot and ff_cold the steps away from zero settle in 1.37 to 1.50 us and those back to zero in 0.64 to 1.04 us, and at ff_hot every step takes about 0.73 us, against 3.2 us allowed.

### 5.1 Output range

The one-bit loop takes the first integrator's output beyond the 0.4 V steps above, so each integration step is also measured out to plus and minus 1.2 V differential. The testbenches swing_fast and swing_low integrate inputs of plus and minus 0.81 V, so the output steps by 0.405 V. Each first steps between 0 V and 0.405 V four times, then walks up to 1.215 V, down to -1.215 V and back to 0 V. The steps with one end at zero output are the small-signal steps, and every step is compared with the mean small-signal step of its own input, read 10 ns before the end of the phase as in section 5. The figure is the largest difference in percent of that step, and rows swing_fast and swing_low hold it to at most 0.1 % at every corner. A run whose output does not reach 1.2 V in each direction gives no figure. The walk starts after 25 idle cycles in fast mode and 8 in low mode, when vcm lies within 0.8 mV of its level through the walk (section 2, design notes 2.19).

The table gives the largest step error of run F at each corner.

| Corner  | Fast mode  | Low mode   |
|---------|------------|------------|
| tt      | 0.0011 %   | 0.0039 %   |
| ss_cold | 0.0027 %   | 0.0051 %   |
| ss_hot  | 0.0042 %   | 0.0072 %   |
| ff_cold | 0.0023 %   | 0.0057 %   |
| ff_hot  | 0.0015 %   | 0.0091 %   |

Every step out to plus and minus 1.215 V lies within 0.0091 % (0.037 mV) of the small-signal step, so the differential output range held within 0.1 % of the small-signal step is at least plus and minus 1.2 V in fast and low mode at every corner. Levels beyond 1.215 V and slow mode were not run. At ss_cold the top of the range puts outp at about 1.48 V in fast mode, 0.14 V below the supply.

The model's loop keeps its first integrator inside this range for inputs up to -4 dBFS, where the first integrator's output peaks at 1.20 V differential (section 11).

## 6 Class-AB output stage

Each side of the second stage has a common-source pull-up (XMPA on outp, XMPB on outn) driven from its own o1, and a pull-down of two devices in parallel. The nonlinear mirror (XMMA, XMMB) senses the opposite o1 through a twelfth-size copy of the pull-up. Its input device (XMTA, XMTB) works in triode below a cascode whose gate is vtri, so the mirror current grows with the square of the sensed current ("98-dB Gain Class-AB OTA With 100 pF Load Capacitor in 180-nm Digital CMOS Process", Section II.D). The common-mode sink (XMDA, XMDB) is driven by cmfb2 and carries the rest of the pull-down. When a step drives o1p down and o1n up, XMPA conducts more and the mirror under it turns down, while on outn XMPB turns down and XMMB rises.

The class_ab bench reads these currents through 0.8 V input steps (+0.8 V, -0.8 V and +0.8 V, 1 MHz) that start four cycles after ready. The core's extraction names no device, so the bench places first_stage and second_stage from their schematics and reads each drain current as a device parameter. Every other block is the same as in the settling bench. The quiescent current is the mean over the clock period before the first step, while the integrator runs with a zero input, and the peak is the largest value inside the three integration phases that carry a step. The curve below shows side p through the first step of each sign (run F, tt, core schematic). The dotted lines are the quiescent currents.

![Second-stage currents through the step](class_ab.png)

The table gives the figures of run F at tt, ss_cold and ss_hot, with the core's schematic. Each device's figures come from the side on which it rises least. The share at rest is the larger of the two sides, and the share at the peak, taken where the whole pull-down peaks, is the smaller. The rows named in brackets are stretch rows with no limit.

| Figure                                                             | tt       | ss_cold  | ss_hot   |
|--------------------------------------------------------------------|----------|----------|----------|
| Pull-up, quiescent                                                 | 251.1 uA | 232.9 uA | 270.0 uA |
| Pull-up, peak                                                      | 490.3 uA | 450.2 uA | 492.7 uA |
| Pull-up, peak over quiescent (class_ab_pullup_ratio)               | 1.95     | 1.93     | 1.82     |
| Mirror, quiescent                                                  | 32.2 uA  | 27.7 uA  | 33.4 uA  |
| Mirror, peak                                                       | 88.1 uA  | 71.4 uA  | 87.2 uA  |
| Mirror, peak over quiescent (class_ab_mirror_ratio)                | 2.74     | 2.57     | 2.61     |
| Sink, quiescent                                                    | 219.1 uA | 205.3 uA | 236.7 uA |
| Sink, peak                                                         | 248.3 uA | 234.1 uA | 255.2 uA |
| Sink, peak over quiescent                                          | 1.13     | 1.14     | 1.08     |
| Whole pull-down, quiescent                                         | 251.2 uA | 233.0 uA | 270.1 uA |
| Whole pull-down, peak                                              | 324.3 uA | 295.3 uA | 336.8 uA |
| Whole pull-down, peak over quiescent (class_ab_pulldown_ratio)     | 1.29     | 1.27     | 1.25     |
| Mirror share of the pull-down at rest (class_ab_mirror_share_rest) | 12.8 %   | 11.9 %   | 12.4 %   |
| Mirror share at the pull-down's peak (class_ab_mirror_share_peak)  | 27.2 %   | 24.2 %   | 25.8 %   |

The other side rises a little more. Its mirror rises 3.02, 2.86 and 2.82 times and its whole pull-down 1.30, 1.27 and 1.25 times at tt, ss_cold and ss_hot.

The mirror's share of the pull-down is capped for stability. Its incremental gain is about 3 I_m/I_s, so a common-mode rise of both o1 nodes takes more current out of the mirrors than out of the pull-ups once the mirror carries more than one third of the quiescent pull-down. The second stage's common-mode transconductance then turns positive, and Cc would close a positive common-mode loop at o1. The mirror is therefore held to at most a third, and rows mirror_share_fast, mirror_share_slow and mirror_share_low hold it to 20 % (13.0 % at tt in fast mode), with cmfb2's sinks carrying the rest. This is why the whole pull-down rises far less than the mirror.

Run F agrees with this. In the running integrator the mirror carries 11.9 % to 12.8 % of the pull-down at rest, so its rise of 2.57 to 2.74 times adds only 0.19 to 0.22 of the quiescent current to the pull-down. With the sink held still, a share s and a mirror ratio r would give a pull-down ratio of 1 + s (r - 1), which is 1.19 to 1.22. The sinks add another 0.05 to 0.08, and both peak together about 46 ns after the edge at tt, which points to their shared gate vc2 from cmfb2 rather than to the mirror. At the pull-down's peak the mirror carries at most 29.6 % of it on either side. The output still slews down about as fast as up, because the pull-up on the falling side turns down at the same time. In the curve XMPA falls from 251 uA to below 60 uA through the -0.8 V step, while XMMA rises from 32 uA to 88 uA.

## 7 Open-loop gain and phase

The open-loop response is taken with both common-mode loops closed, the differential loop broken for AC only, 20 pF per side and the phi2 network (Ci in series with Cs) on each output. The phase margin is read where the open-loop gain crosses 0 dB, which is the unity-feedback case and harder than the integrator's own loop, whose feedback factor is about 0.62. The curves below come from run F (tt, extracted core) for fast and slow mode.

![Open-loop gain and phase](open_loop.png)

The table gives the figures of run F at tt. The unity-gain frequency and the pole of the nonlinear mirror are printed by the ac benches and gate nothing.

| Figure                       | Fast       | Slow       | Low        |
|------------------------------|------------|------------|------------|
| DC gain                      | 108.5 dB   | 101.6 dB   | 92.3 dB    |
| Unity-gain frequency         | 32.6 MHz   | 8.3 MHz    | 2.2 MHz    |
| Phase margin                 | 67.9 deg   | 70.5 deg   | 73.6 deg   |
| Pole of the nonlinear mirror | 1232 MHz   | 595 MHz    | 230 MHz    |

In low mode the amplifier runs in weak inversion, so the unity-gain frequency falls by less than the current. The gain is lower than in the other modes and lowest at ff_cold (89.2 dB), against 80 dB. Its phase margin is lowest at ff_cold (64.9 degrees). At ff_hot the low-mode PMOS beside Rz holds it at 71.0 degrees, where Rz alone left 14.7 degrees (design notes, 1.11).

## 8 Wake-up timing

The bias enable (bias_en) follows en at once, so the bias starts without waiting for a clock. The sequencer holds rst, preset and ready in reset until both en and bias_ok are high. It takes en on a falling edge of clk, counts one rising edge in every mode, and releases rst and preset on the next falling edge, which starts an integration phase. The ready output rises with them, and the first sample is valid at the rising edge that ends that phase. The last sampling phase of the hold has already charged Cs. The integrating side of the phase generator waits for ready, so Cs meets the summing nodes only in released phases, and the presets leave both common-mode loops the range to bring the outputs to their common mode during the hold, even from ground. The pins fast and low are each taken by one flop on the rising edge, and only that copy feeds the held mode and the change detector, so a pin edge near a clock edge can never change the mode without a restart. A change of the selected mode while enabled drops ready, raises rst and preset, switches the mode on the falling edge after the rising edge that took it, and runs the hold again. A change of fast while low is high changes nothing.

The worst alignment of en is just after a falling edge, because the sequencer then waits almost a whole cycle before it takes en. The curve below shows that case in fast mode (wake_fast, run F, tt, extracted core). The deck writes no en column, so en is drawn from the case markers that step with it.

![Wake-up, fast mode](wake_fast.png)

The table gives the hold and the wake-up of each mode, with the figures of run F, which are the same at every corner.

| Mode | Clock    | Hold count    | en to first settled sample, worst alignment | A change into the mode to first settled sample |
|------|----------|---------------|---------------------------------------------|------------------------------------------------|
| fast | 1 MHz    | 1 rising edge | 2.48 cycles                                  | 2.75 cycles, from slow                        |
| slow | 250 kHz  | 1 rising edge | 2.49 cycles                                  | 2.94 cycles, from fast                        |
| low  | 62.5 kHz | 1 rising edge | 2.50 cycles                                  | 2.98 cycles, from fast with both pins moving  |

A change of mode in these benches arrives while clk is high, so it waits one more cycle for the rising edge that takes it. The low-mode bench also toggles fast twice with low high, and ready stays high through it (row wake_low_steady). The wake benches' en cases follow 1 us to 14 us of power-down. The settling decks wake the integrator from a power-down that has left the outputs and vcm at ground, with en just after a falling edge, and their first settled sample comes 2.48 cycles after en in fast mode (every corner and mismatch sample), 2.50 in slow mode and 2.50 in low mode (rows wake_fast_from_off, wake_fast_from_off_mismatch, wake_slow_from_off and wake_low_from_off).

The bias settles to within 5 % of its final value 0.12 us after en in fast mode, 0.15 us in slow mode and 0.25 us in low mode at tt in run F, well within the first cycle. The start-up bench integrates with Gear, because the trapezoidal rule rang on its probe currents and read 0.40 us to 0.50 us there before (design notes, 2.20). When ready rises the first stage's tail current is at 99.4 % or more of its final value in every mode. In every case of the wake and settling decks, mismatch samples included, the first released level lies within 0.042 mV of its fit against the 0.4 mV band, so the first sample is settled.

The sequencer is placed and routed with the kit's sky130_fd_sc_hd cells by the stock OpenROAD flow (`make seq`), on a die of 60 um by 60 um. Run F's seq_flow bench read a worst setup slack of 47.753 ns and a worst hold slack of 0.162 ns over the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners with a 5 % derate, and no routing DRC or antenna violation. Its self-checking Icarus testbench reported no failure and no unknown output after reset. It covers every change between the three modes, both pins moving together, fast toggling in the low mode, en falling in each mode, pin edges 1 ps either side of each clock edge, a power-up with en high and the clock's first edge falling, and pins that move while the bias starts. While en is high and bias_ok is low, mode and mode_low follow the pins directly.

## 9 Noise

ngspice has no periodic noise analysis, and its devices are silent in a transient run. The input noise of the clocked integrator is therefore an estimate, taken from .noise on the amplifier in the open-loop configuration of section 7 and referred to the differential input. Sampled noise and the folding of wideband noise by the clock are not included. The curves below come from run F (tt, extracted core).

![Input noise density](noise.png)

At 100 kHz run F reads 29.9 nV/rtHz in fast mode and 44.7 nV/rtHz in slow mode at tt. The worst corner is ss_hot in both modes (33.4 and 51.8 nV/rtHz), against the stretch limit of 60 nV/rtHz. On the core's schematic the input pair gives 58 % of the output noise power in fast mode at tt, most of it as flicker noise. In slow mode the pair runs in weak inversion, and at ss_hot the pair, the first stage's sinks and the folding sources give 42 %, 39 % and 19 %, mostly as thermal noise (design notes, 1.9). The extraction renumbers the core's devices, so run F does not name its contributors. The low mode's noise was not run.

## 10 Power and power-down

The supply power is averaged over the last four whole cycles of a run in which ready is high and the input alternates between 0.4 V and -0.4 V. The 10 uA of the bench's reference leg is drawn from vdd and counted. Run F reads 1.26 mW in fast mode, 0.326 mW in slow mode and 0.0986 mW in low mode at tt. In low mode the reference gives 18 uW of it, and the pull-ups, at a sixteenth of their fast-mode current, about 63 uW. The low mode's own vcm string draws 0.36 uA in place of the main string's 1.44 uA (design notes, 1.12).

When en is low the bias generator is off and the series switch of the reference diode opens, so iref rises to vdd and draws no current. The o1 nodes are clamped to vdd, which turns the pull-ups and the nonlinear mirrors off, and the phase generator is gated by en, so no switch toggles while clk runs. The supply current 10 us after en falls, with the reference leg counted, is 0.118 uA at ff_hot in run F against the limit of 2 uA. The planted fault that holds the reference switch closed is caught by this row.

The bootstrap capacitors hold their lifted gates through the low mode's 8 us phases. At ff_hot the worst gate falls by 22.2 mV over the reset and 11.2 mV over a phase, and the worst switch's Ron times its capacitor is 2.64 ns (switches_low, run F).

## 11 Real-number model and loop SQNR

The real-number model is the integrator as a system designer uses it. In each mode it carries the amplifier's DC gain A0, the fitted closed-loop time constant of the integration phase, the slew rate, the delay t0 from clk's falling edge to the start of phi2, and the wake delay. A step of the integration phase starts t0 after the falling edge, follows the slew rate while the error is larger than the slew rate times the time constant, and then decays with the fitted time constant. Finite gain leaves a fraction 1/(1 + beta A0) of each step, with the feedback factor beta. The ready output follows the sequencer's logic, with the bias start-up as the delay of bias_ok. A single pole at beta times the unity-gain frequency would miss the transistors' settling by more than 10 %, because the second pole and the non-overlap slow the loop, so the model uses the fitted time constant and t0.

The model runs as the first integrator of a one-bit second-order loop, with two delaying integrators, coefficients 0.5 and 0.5, a comparator and a one-bit feedback DAC. The loop is run at an oversampling ratio of 128 with a sine near -6 dBFS, and the SQNR is taken from 2^16 samples with a Hann window.

The table gives the model's parameters at tt in run F and its settling against the transistors.

| Parameter                                   | Fast mode  | Slow mode  | Low mode   | Block run                          |
|---------------------------------------------|------------|------------|------------|------------------------------------|
| DC gain A0                                  | 108.5 dB   | 101.6 dB   | 92.3 dB    | ac_fast, ac_slow, ac_low           |
| Unity-gain frequency                        | 32.6 MHz   | 8.29 MHz   | 2.19 MHz   | ac_fast, ac_slow, ac_low           |
| Phase margin                                | 67.9 deg   | 70.5 deg   | 73.6 deg   | ac_fast, ac_slow, ac_low           |
| Single-pole time constant, 1/(beta 2 pi UGB) | 7.88 ns   | 30.95 ns   | 117.1 ns   | from the two rows above, not used  |
| Fitted time constant, tail from 1 % to 0.1 % | 9.40 ns   | 21.42 ns   | 375.7 ns   | model_step                         |
| Slew rate, 20 % to 60 % of the step         | 20.1 V/us  | 5.06 V/us  | 1.20 V/us  | model_step                         |
| Delay t0, clk falling to phi2e              | 6.78 ns    | 6.78 ns    | 6.78 ns    | model_phase                        |
| Bias start-up after en                      | 0.123 us   | 0.150 us   | 0.254 us   | startup, en step cases             |
| Hold                                        | 1 cycle    | 1 cycle    | 1 cycle    | the sequencer's count              |
| Settling of the 0.4 V output step, model    | 75.1 ns    | 184.4 ns   | 2602 ns    | model's settling testbench         |
| Settling of the 0.4 V output step, transistors | 79.8 ns  | 220.0 ns   | 1498 ns    | settling decks, run again in the bench |
| Settling error of the model                 | 5.8 % (model_settle, at most 10 %) | 16.2 %, printed | 73.7 %, printed | |

The step bench closes the amplifier around the switch network itself, clocked, and samples a 0.8 V input once, because with Ci and Cs driven through a plain resistor the model settled 14.9 % short of the transistors (design notes, 6.1). The model still moves from t0, while the transistors' output first moves about 7 ns later and the wrong way through Ci, so the model settles early by the 5.8 % that the table gives (design notes, 6.2). The specification compares fast mode, and the slow and low comparisons gate nothing. In low mode the step's tail has a slow part that a single time constant reads as 375.7 ns, so the model settles late there (design notes, 1.14 and 6.4).

The loop's SQNR at an oversampling ratio of 128 is 83.7 dB at -6.0 dBFS (row model_sqnr, run F). The same loop with two ideal integrators gives 83.65 dB on the same samples, so the model's settling and finite gain cost nothing that the spectrum shows. The often quoted 100 dB at full scale for this order and ratio takes a quantiser step of half the DAC's span. With the comparator's levels at plus and minus full scale the linear estimate is about 94 dB at full scale and 88 dB at -6 dBFS, and the simulated ideal loop sits 4 dB below that (design notes, 6.3). The spectrum below is the model's loop in run F.

![Output spectrum of the loop](spectrum.png)

The bench also runs the loop at six input levels and reads the first integrator's largest output. The table gives the figures of run F at tt.

| Input level | -6 dBFS | -5 dBFS | -4 dBFS | -3 dBFS | -2 dBFS | -1 dBFS |
|-------------|---------|---------|---------|---------|---------|---------|
| First integrator's peak, differential | 1.087 V | 1.140 V | 1.200 V | 1.235 V | 1.251 V | 1.294 V |

The loop keeps the first integrator inside the plus and minus 1.2 V of the swing rows (section 5.1) up to an input of -4 dBFS (swing_input_dbfs). Above that level the first integrator must hold steps beyond the range that the swing rows measure.

The planted fault mode_units_inverted switches the bias generator's slow-mode units in for fast mode, so fast mode runs at a quarter of its current. On a patched copy of commit 0852051 the model bench at tt refitted the fast-mode time constant from 9.40 to 19.63 ns and the slew rate from 20.1 to 5.05 V/us, and read 174.6 ns for the model against 231.8 ns for the transistors (24.7 %). In run F the fault check caught it by row settle_fast.

## 12 Drawn core

The amplifier core is drawn by a klayout.db script and covers 128.4 um by 130.3 um (16,731 um2). The picture below is made by `make picture`.

![Drawn amplifier core](ota_core_layout.png)

The input pair is cross-coupled in two rows of finger pairs with dummies on the tail. The folding sources are interdigitated with dummies in one n-well row beside their cascodes, and each nonlinear mirror's triode and mirror devices sit side by side. The Miller capacitors are at the outer edges with Rz beside them, and both halves are mirror images. The low-mode PMOS beside each Rz sits at the outer end of the output stage's PMOS row, with nullp brought to it on a trunk of its own. Every finger of a device wider than 7 um is more than 7 um wide, because the kit's models are binned on the finger's width (design notes, 3.5).

In run F, `signoff run signoff/ota_core.toml` ended SIGNOFF PASS with the status below.

| Check                      | Tool            | Status                                                  |
|----------------------------|-----------------|---------------------------------------------------------|
| DRC                        | KLayout's deck  | zero errors                                             |
| DRC, full rules            | Magic           | zero errors                                             |
| LVS                        | netgen          | match                                                   |
| Extraction                 | Magic           | capacitance only                                        |
| Phase margin, fast, extracted core | ngspice | 61.2 deg at ff_hot to 73.1 deg at ss_hot, at least 55 |
| Planted layout fault (sense device on its own side's o1) | netgen | caught by LVS |

The extraction moves the figures at tt and at the worst corner as the table shows. These were read on the circuit of commit e099963, before the low mode. The schematic figures come from `signoff sim` with `--schematic` without mismatch samples, and the extracted ones from that commit's full run.

| Row         | Schematic, tt | Extracted, tt | Schematic, worst  | Extracted, worst  |
|-------------|---------------|---------------|-------------------|-------------------|
| settle_fast | 72.8 ns       | 82.5 ns       | 107.1 ns, ss_hot  | 117.6 ns, ss_hot  |
| gain_fast   | 109.6 dB      | 108.5 dB      | 106.7 dB, ff_hot  | 105.6 dB, ff_hot  |
| pm_fast     | 70.2 deg      | 67.5 deg      | 65.2 deg, ff_cold | 61.5 deg, ff_hot  |

Each block's shortest bench was also run once at three crossings of the ranges (`make crossings` on commit c42d7a1, with the low mode's benches, and again on commit f2d95c6, with the settling decks' wake-up from a long power-down), and every row held. The closest figures were the phase margins at ss with low passives, 57.7 degrees in fast mode and 58.9 degrees in low mode (design notes, 4).

## 13 Open items

Nothing of the specification is open. Run F ends SIGNOFF PASS on signoff/cisora.toml and signoff/ota_core.toml, every row is met, and all five planted faults are caught. The configurations of cmfb1, cmfb2, the bias generator, the switch network and the macro end SIGNOFF OPEN, because their DRC, LVS, extraction and locked rows wait for the drawing, and signoff/pending lists each of them. The points below were not run or not compared, and are stated so that they are not read as covered.

| Point | State |
|-------|-------|
| Slow and low-mode model | Fitted at every run of the model bench and compared with the transistors at tt, as printed figures that gate nothing. The low mode's single time constant settles 73.7 % late (run F, design notes, 6.4). |
| Model at other corners | The model is fitted and compared at tt only, as row model_settle asks. `make model CORNER=ss TEMP=85` fits it at another corner. |
| Sequencer layout | The flow's router DRC and antenna check are clean. KLayout's and Magic's rule decks and the flow's `make lvs` were not run on the sequencer's GDS. |
| Low-mode settling tail | Steps away from zero settle in 1498 ns at tt against 797 ns for the step back, because the low mode's nulling devices work in weak inversion (design notes, 1.14). Within the row, and not removed. |
| Noise | The .noise figures leave out sampled noise and the folding of wideband noise by the clock. The low mode's noise was not run. |
| Output range | Slow mode and levels beyond plus and minus 1.215 V were not run. |
| vcm in slow mode | Not measured. |
| Class-AB currents | Read on the core's schematic in fast mode at tt, ss_cold and ss_hot. The extraction names no device, and slow mode, low mode and the ff corners were not run. |
| Other blocks drawn | cmfb1, cmfb2, the bias generator and the switch network are simulated from their schematics with estimated wire loads. |
| Integration method | The start-up bench integrates with Gear, because the trapezoidal rule rang there (design notes, 2.20). The settling decks, before they took up the wake-up from a long power-down, were run again with Gear at tt and moved by at most 0.9 %. The present settling decks and the wake, swing, power, switches and integrate decks keep the trapezoidal rule and were not compared with Gear. |
