# Cisora design notes

Each entry is a failure met while the circuit was designed or its core was drawn, with its cause and its fix. Figures are from the schematic at tt unless an entry names a corner or the extracted core.

## 1 Circuit

### 1.1 First-stage common-mode loop latched at power-up

The operating point of the amplifier with both common-mode loops closed sometimes landed with o1 at the supply and the pull-ups off. A symmetric differential-difference pair in cmfb1 could sink at most the nominal folding current, so with o1 pulled high it had no range left to bring it back. The vref1 side of the pair was widened (W = 5 um) so that the sinks reach three times their nominal current, and the diodes were split unequally (6.7 um and 13.3 um). The same range lets cmfb1 recover when the outputs start at 0 V after a supply ramp.

### 1.2 Power-down current of 1.6 mA

With bias_en low and preset low the amplifier drew 1.7 mA, because the class-AB pull-ups were left without a gate clamp. Holding preset high through power-down did not remove it: the powerdown bench at tt still read 1570 uA. With the bias off nothing holds o1; it settled near 0.36 V, which turned on both pull-ups and, through the opposite sense devices, both mirror pull-downs under them. Each o1 now has a PMOS clamp to vdd gated by bias_en (1 um by 0.35 um, off while the bias runs), so the pull-ups and the mirrors are off in power-down; the same bench then read 3.7 nA at tt. ota_core gained a bias_en pin for it.

### 1.3 vrz stopped short of the rail at ff_hot

At ff_hot the nulling-resistor replica asks for vrz at or above vdd. A plain 2 uA source stopped 30 mV to 60 mV short, which cost about 30 degrees of phase margin in slow mode (the margin falls steeply once vrz is below about 1.91 V to 1.97 V at that corner). vrz is now servoed by a follower that turns off and lets its pull-up take vrz to the rail.

### 1.4 Common-mode step overshoot of 37 % to 42 %

The output common mode reaches vcm through Ci and Cs in series, and cmfb2 compares the output with vcm. With 5 pF of decoupling on the vcm string about a third of an output step came back as a step of the reference, so the closed common-mode loop overshot by 37 % to 42 % against the limit of 25 %. With an ideal vcm the same step showed no overshoot. The decoupling was raised to 20 pF (12 pF to vdd, 8 pF to ground), and the start-up string that charges it was made four times stronger. The overshoot at tt fell to 6.2 %.

### 1.5 Slow-mode bias current over its budget

The bias generator draws 26 uA to 27.7 uA in slow mode against the 25 uA of its budget in the architecture, because the vrz servo, the bias_ok detector and the vcm string run in both modes. The total slow-mode power row has a wide margin, so the budget was left exceeded.

### 1.6 Leakage of short PMOS devices in power-down

A 0.15 um PMOS leaks about 50 nA per um at ff_hot, and the kit's dlygate4sd3 delay cell, whose 0.42 um high-threshold PMOS draws about 0.4 uA at ss_hot, was rejected for the same reason. Every PMOS that holds vdd across it in power-down is 0.35 um long.

### 1.7 Hold of one counted edge in fast mode

The architecture counts two rising edges in fast mode. The sequencer is held in reset until bias_ok rises, so a bias start-up that ends just after a falling edge waits a whole cycle for the synchroniser, and with two counted edges the wake-up could take more than four cycles. Both modes count one rising edge, and the wake_align bench steps en over a whole clock period in eighths. The reset switches stay open until bias_ok rises, so their bootstrap capacitors charge while the bias starts.

### 1.8 Mirror share close to one fifth in slow mode at ff_hot

The triode bias loop first held the mirror replica at 10 uA, which put the mirror at 15 % of the quiescent pull-down current at tt and 19.6 % in slow mode at ff_hot. Ten mismatch samples at tt spread the fast-mode share from 13.7 % to 18.1 %, so a mismatched instance at ff_hot could pass one fifth, where the second stage's common-mode gain starts to lose its sign. The replica target was lowered to 3.9 uA (XNTR, 4.2 um). With signoff sim on the schematic the share then read 12.8 % (fast) and 13.6 % (slow) at tt and 15.2 % in slow mode at ff_hot (15.5 % at ff_cold, the worst corner of the full run of ff6ec43), and fast settling at ss_hot moved from 165 ns to 162 ns. The mirror's pole at tt moved to about 1 GHz, past the end of the ac sweep, so the ac benches now sweep to 10 GHz.

### 1.9 Input noise over its stretch limit

Before the first stage was resized, the noise benches (.noise at 100 kHz, signoff sim on the schematic of 80ddb33, the same figures as the full run of ff6ec43) read 57.2 nV/rtHz in fast mode at tt and 61.7 nV/rtHz at ss_hot, and 69.2 nV/rtHz in slow mode at tt and 60.8 nV/rtHz to 77.5 nV/rtHz over the corners, against the stretch limit of 60 nV/rtHz. Split into flicker and channel thermal noise, the device shares of the output noise power showed where it came from. In fast mode at tt flicker noise made three quarters of the total, 43 % from the input pair (XM1A, XM1B) and 30 % from the first stage's sinks (XM5A, XM5B). In slow mode at ss_hot the pair gave 27 % as flicker and 18 % as thermal noise, the sinks 21 % of each, and the folding sources (XM2A, XM2B) 12 % as thermal noise.

The cause was the first stage's sizing. The pair (16 um by 1.5 um) had little gate area for its flicker noise and ran in moderate inversion, with 0.23 mS at 14 uA. The sinks (18 um by 2 um) carried 18 uA, more than each input device, and were short, so their flicker noise, which reaches the input scaled by (gm5/gm1)^2, was almost as large as the pair's own. In slow mode the pair runs in weak inversion at a quarter of the current, where gm1, and with it every thermal term referred to the input, follows the current and not the width.

Three attempts were run with signoff sim on the schematic, each on both noise rows at every corner and on the headroom rows, which bound the sinks and their cascodes at ff_cold in slow mode and at ss_cold in fast mode. The table gives each attempt with its worst figures.

| Attempt | Change from the one before | noise_fast, worst | noise_slow, worst | Outcome |
|---------|----------------------------|-------------------|-------------------|---------|
| 1 | Pair 64 um by 1.5 um, and sinks 18 um by 4 um with cmfb1's diodes (XMD1, XMD2, XMRD) at the same length so that the sinks keep their ratio and range | 36.0 nV/rtHz, ss_hot | 57.3 nV/rtHz, ss_hot | Dropped, because headroom_slow read 49.9 mV at ff_cold, with the sinks' Vdsat at 74 mV and their Vds at 123 mV |
| 2 | Sinks and diodes 8 um long, and the NMOS cascode replica XDNC 10 um long instead of 4 um, which lifts vbnc and the sinks' drains | 33.1 nV/rtHz, ss_hot | 54.8 nV/rtHz, ss_hot | Dropped, because headroom_fast read 17.9 mV at ss_cold, where o1 sits at 0.47 V and the cascode XM4 kept 77 mV. cm1_pm_fast also fell from 93 to 57 degrees, because the sinks' gate area slowed vc1 |
| 3 | Tail 40 uA (XM0 40 um) and folding sources 44 uA (XM2 88 um), sinks 24 um by 4 um with diodes 4 um long, cascodes widened with their current (XM3 48 um, XM4 24 um), and XDNC 6 um long | 32.6 nV/rtHz, ss_hot | 49.7 nV/rtHz, ss_hot | Kept |

Between the second and third attempts the sinks at 18 um by 6 um with XDNC 7 um long met both headroom rows (93 mV in fast mode at ss_cold, 83 mV in slow mode), but noise_slow still read 55.9 nV/rtHz at ss_hot. Thermal noise then made about three quarters of the slow-mode figure, which the pair's width no longer lowers, so the third attempt raised the current. The tail and the folding sources grew together, so the folding current stays above the tail for slewing. Each sink then carries 24 uA against 20 uA in each input device (18 uA against 14 uA before), and gm5 is 0.6 gm1 in fast mode at tt. The sinks were widened with their current, so cmfb1 still balances at 6.7 uA in XMD1 and can take them to three times nominal (72 uA). The same sinks 6 um long read 48.0 nV/rtHz but left cm1_pm_fast at 57 degrees at ss_cold, and 4 um long gave the loop back 15 degrees for 1.7 nV/rtHz.

With the third attempt (signoff sim on the schematic of de265e5) the input pair gives 58 % of the output noise power in fast mode at tt, most of it flicker, and in slow mode at ss_hot the pair, the sinks and the folding sources give 42 %, 39 % and 19 %, mostly thermal. The larger gm1 also raised the unity-gain bandwidth, so the differential phase margins fell by 8 to 11 degrees while fast settling at ss_hot improved from 161.9 ns to 107.3 ns. The table compares the rows that moved, before (80ddb33) and after (de265e5), both from signoff sim on the schematic. Settling before the change was run at tt and at the worst corner of the full run only.

| Row | Limit | Before, tt | Before, worst | After, tt | After, worst |
|-----|-------|------------|---------------|-----------|--------------|
| noise_fast | at most 60 nV/rtHz | 57.2 | 61.7, ss_hot | 29.3 | 32.6, ss_hot |
| noise_slow | at most 60 nV/rtHz | 69.2 | 77.5, ss_hot | 42.8 | 49.7, ss_hot |
| settle_fast | at most 200 ns | 116.7 | 161.9, ss_hot | 72.0 | 107.3, ss_hot |
| settle_fast_input_cm | at most 200 ns | 116.8 | 167.7, ss_hot | 71.5 | 108.7, ss_hot |
| settle_slow | at most 800 ns | 312.1 | 437.4, ff_hot | 215.4 | 330.5, ff_hot |
| gain_fast | at least 80 dB | 104.7 | 102.2, ff_hot | 109.6 | 106.7, ff_hot |
| gain_slow | at least 80 dB | 99.4 | 96.8, ff_hot | 103.8 | 101.2, ff_hot |
| pm_fast | at least 55 deg | 81.1 | 75.8, ss_cold | 70.4 | 65.2, ff_cold |
| pm_slow | at least 55 deg | 76.6 | 70.5, ss_cold | 69.0 | 62.5, ss_cold |
| cm1_pm_fast | at least 45 deg | 96.3 | 92.8, ss_cold | 75.4 | 71.9, ss_cold |
| cm2_pm_fast | at least 45 deg | 97.8 | 94.3, ff_cold | 87.5 | 84.1, ss_cold |
| cm1_pm_slow | at least 45 deg | 94.8 | 91.1, ss_cold | 79.0 | 74.5, ss_cold |
| cm2_pm_slow | at least 45 deg | 103.5 | 99.0, ff_cold | 93.6 | 89.2, ss_cold |
| cm_step_fast | at most 25 % | 6.3 | 7.5, ff_cold | 8.6 | 10.3, ff_cold |
| cm_step_slow | at most 25 % | 10.1 | 10.7, ff_cold | 11.0 | 11.8, ff_cold |
| headroom_fast | at least 50 mV | 129.5 | 107.7, ff_cold | 168.5 | 122.1, ss_cold |
| headroom_slow | at least 50 mV | 75.2 | 65.1, ff_cold | 96.2 | 82.0, ff_cold |
| mirror_share_fast | at most 20 % | 12.8 | 14.2, ff_hot | 13.0 | 14.6, ff_hot |
| mirror_share_slow | at most 20 % | 13.6 | 15.5, ff_cold | 13.9 | 15.6, ff_cold |
| power_fast | at most 3 mW | 1.248 | | 1.342 | |
| power_slow | at most 0.8 mW | 0.333 | | 0.363 | |

The mismatch rows at tt (de265e5) read 56.8 ns to 82.5 ns of fast settling, 109.3 dB to 110.3 dB of fast gain, a mirror share of 10.4 % to 17.0 % (10.4 % to 16.5 % on 80ddb33) and 8.3 % to 9.3 % of common-mode overshoot. Start-up read 0.40 us at tt, ss_cold and ff_cold, power-down 0.117 uA at ff_hot, the gain error 0.0006 % to 0.0008 % at tt, ss_cold and ss_hot, wake_fast 2.52 cycles at ss_hot, wake_fast_mismatch 1.52 to 2.48 cycles at tt, wake_fast_alignment 2.48 cycles at ss_hot and wake_slow 2.49 cycles at tt. The other corners of the wake and integrate benches were not rerun.

### 1.10 Slow-mode phase margin of 47 degrees at ff_hot on the extracted core

The first sign-off run with the core simulated from its layout (signoff run of commit aba716b, extracted core) read pm_slow 47.5 degrees at ff_hot against 55, where signoff sim of the core's schematic read 67.9 degrees. Every other corner of both modes kept 60 degrees or more. At ff_hot in slow mode the Rz replica asks for vrz above vdd, so vrz sits at the rail and Rz cannot fall to its target (1.3). Rz is then too large, the left-half-plane zero falls to a few megahertz, and the gain bump that it makes pushed the crossing from 12.9 MHz to 14.2 MHz, into the second pole pair. The extracted core sat 17 mV higher on o1 (1.248 V against 1.231 V), which took 17 mV more from the gate drive of XMRA, and its o1 and folding-node capacitances took a further 7 degrees (the same run with every extracted wiring capacitor removed read 54.6 degrees). The input pair's dummies had also been tied to the folding nodes (3.7).

XMRA and XMRB were widened from 12 um to 16 um, and the replica XDRZ with them, so that the replica sets the same Rz with less overdrive and vrz comes off the rail. The table gives the attempts, each run with signoff sim of ac_fast and ac_slow on the extracted core at every corner (no mismatch samples).

| Attempt | XMRA, XDRZ     | pm_fast, worst     | pm_slow, worst     | Outcome |
|---------|----------------|--------------------|--------------------|---------|
| 0       | 12 um, 1 um    | 62.5 deg, ff_hot   | 49.3 deg, ff_hot   | Missed pm_slow |
| 1       | 16 um, 1.78 um | 56.5 deg, ff_hot   | 61.8 deg, ff_cold  | Dropped, because the narrow replica lost less width than the 1 um one, so Rz rose in fast mode |
| 2       | 16 um, 1.5 um  | 61.5 deg, ff_hot   | 63.4 deg, ff_hot   | Kept |

### 1.11 Low-mode phase margin of 15 degrees at ff_hot

The first run of ac_low (signoff sim at every corner, extracted core, with the bias generator's low mode as in commit 597aeeb but without the PMOS described below) read pm_low 14.7 degrees at ff_hot against 55, with a unity-gain frequency of 5.1 MHz. The other corners read 65.1 degrees (ff_cold) to 77.3 degrees (ss_hot). At a sixteenth of the fast current the pull-up works in weak inversion with a small VSG, so o1 sits at 1.347 V, only 0.63 V under vdd at ff_hot. The nulling resistor XMRA is an NMOS whose source is o1 and whose threshold, with 1.35 V of body bias, is 0.79 V there. The replica asked for vrz above vdd, the servo stopped at the rail (an operating point of the same bench read XDRZ at 52 nA against about 110 nA), and XMRA stayed in weak inversion at several times its target resistance. The left-half-plane zero then fell far below the crossing and the gain bump pushed the crossing into the output pole.

Widening XMRA was not enough to mend it. In weak inversion each doubling of its width buys about 28 mV of gate drive, and about five times the width would be needed, which would also take the fast-mode Rz into weak inversion. The fix is a PMOS beside each XMRA (XMQA and XMQB, 2 um by 2 um) whose gate is lowb, the bias generator's inverse of mode_low, so it is fully on in low mode only. It conducts best where o1 sits high (fast process, hot) and is off where o1 sits low (ss_cold), which is where XMRA still reaches its target. The core's layout script draws both devices in the output stage's PMOS row, with nullp taken to them on a trunk of its own. After the fix the same runs on the extracted core read pm_low 64.9 degrees (ff_cold) to 77.1 degrees (ss_hot) and 71.0 degrees at ff_hot, while pm_fast moved from 67.5 to 67.9 degrees at tt and from 61.5 to 61.2 degrees at ff_hot, and pm_slow by 0.3 degrees at most.

### 1.12 Low-mode power over its stretch limit

With every bias leg at a sixteenth, power_low read 0.1004 mW at tt (signoff sim of the circuit of commit 597aeeb with the first low-mode decks) against the stretch limit of 0.1 mW. The 10 uA reference gives 18 uW of it and the pull-ups about 63 uW. The vcm string was the one load that did not scale, with 1.44 uA in every mode. Low mode now switches in a string of its own, five 1 MOhm units drawing 0.36 uA, and switches the main string out, so the tap ratio is the same in every mode. power_low then read 0.0986 mW, power_slow 0.3255 mW (0.3256 mW before) and powerdown 0.118 uA at ff_hot.

### 1.13 Bias start-up slowed by the low-mode units

With the three low-mode units first switched at their drains, as the slow-mode units are, their 240 um2 of gate sat on vbn in every mode. The start-up bench at tt (signoff sim of commit 018194b) then read 0.199 us for the fast-mode en step and 0.498 us for the slow-mode one, against 0.118 us and 0.141 us before the low mode (signoff sim of commit d6b5066). The units are now switched at their gates, which a pull-down holds at ground outside low mode, so outside low mode only their drains load vbn. The same bench then read 0.124 us for the fast-mode en step. The fast 100 ns ramp now reads 0.40 us (0.096 us before). A run with the main vcm string switched from enb and bias_en as before, in place of the new gates that pick the string by mode, read 0.102 us there, so the string's later switching causes it. The slow-mode en step reads 0.343 us (0.141 us before), and that run left it at 0.336 us, so its cause was not found. Every start-up figure stays under 0.5 us against the row's 2 us. These start times were read through the trapezoidal ringing of 2.20: with Gear integration run E reads 0.123 us for the fast en step, 0.150 us for the slow one and 0.293 us for the low-mode 100 ns ramp at tt, and the fast 100 ns ramp 0.102 us.

### 1.14 A slow tail on every low-mode step away from zero

At tt in low mode the steps that take the output from 0 to +0.4 V differential stopped on a plateau of about -0.75 mV from 0.8 us to 1.2 us after the phase started and reached the 0.1 % band only at 1500 ns, while the step back to zero settled in 798 ns (settle_low, signoff sim of commit 81ba75c at tt, extracted core). The node that moves on that time scale is the pair nullp and nulln between each Miller capacitor and its nulling devices. Probes that stiffened vtri (2 pF more), vrz (held by a source), or vcm left the plateau where it was, and 1 pF more on vc1 or vc2 made it later and longer.

In low mode XMRA and XMRB work in weak inversion, so their resistance follows their source, o1, exponentially. The second stage gains only about 14 there, so an output held at +0.4 V puts o1p at 0.988 V and o1n at 1.017 V, and Rz reads 31.2 kOhm on one side and 67.9 kOhm on the other against 45.7 kOhm on both at zero (DC sweep of XMRA and XMQA with the kit's tt models at the operating point's vrz of 1.7069 V). After each step the common-mode loops recover with about 0.35 us, the unity-gain frequencies of 0.47 MHz and 0.65 MHz that cm_low reads. Their current through both Miller capacitors (56 nA to 68 nA at 1 us) meets the unequal Rz and becomes a differential error that the loop follows, up to -0.75 mV at 1.1 us decaying with 0.34 us to 0.36 us. On the way back to zero both Rz are equal, so nothing is converted. A 5 kOhm resistor across each Rz, or vrz at 1.8 V, removed the plateau and left the main step ringing, and a linear 46 kOhm resistor in place of each Rz left 1019 ns to 1103 ns.

Four attempts gave XMQA, the low-mode PMOS beside each XMRA, a gate level from a replica in the bias generator, so that its resistance falls as o1 rises and cancels XMRA's slope. Each was run with signoff sim at tt (settle_low) and at the corners (ac_low), extracted core.

| Attempt | XMQA, replica                                   | settle_low at tt    | Worst pm_low          | Outcome  |
|---------|-------------------------------------------------|---------------------|-----------------------|----------|
| 1       | W 8 um L 0.15 um, replica in the vref1 copy leg, sink lowering vrz | 868 ns to 883 ns   | 38.7 deg, ss_cold     | Dropped  |
| 2       | W 4 um, no sink, clamp on the leg               | 961 ns to 1256 ns   | 38.6 deg, ss_cold     | Dropped  |
| 3       | own leg at 0.3 uA, sink tracking the replica    | 681 ns to 845 ns    | 55.5 deg, ff_cold     | Dropped, 0.5 degrees of margin |
| 4       | own leg at 0.4 uA, smaller sink                 | 970 ns to 1200 ns   | 54.4 deg, ff_hot      | Dropped  |

XMQA must be a 0.15 um device for its gate to stay above ground with o1 near 1 V, and at that length its resistance tracks a replica poorly over temperature: at ff_cold it reached 138 kOhm where tt gives 47 kOhm, and at ss_cold the replica starved its leg and moved the reference that sets vrz. A nulling element that holds over the corners needs a resistance that does not depend on o1, such as a poly resistor of about 46 kOhm switched in during low mode. That changes the drawn core, its layout, DRC and LVS, and was not built in this work, which changes no drawn layout. Faster common-mode loops would shorten the tail, but power_low (0.0986 mW against 0.1 mW) leaves no current for them.

The circuit is left as it is. The tail is bounded by the common-mode loops' time constant and the Rz mismatch: at most 0.8 mV at 0.8 us and under the 0.2 mV band by 1.6 us to 2 us, so settle_low reads 1500 ns at tt against the row's 3200 ns, and at most 1499.7 ns over the corners of run E, at tt. The fast and slow modes show the same shape at a smaller size (-0.16 mV at 100 ns in fast mode, -0.19 mV at 400 ns in slow mode), where XMRA is nearer strong inversion. The model's single time constant cannot follow the tail (6.4).

### 1.15 Route loads between blocks inside the block files

Most wire loads in the block files stood for routes between blocks, such as 190 fF on nine ports of the bias generator and the loads on vc1 and vc2 in cmfb1 and cmfb2. A drawn block's extraction holds only its own wiring, so these loads would have vanished one block at a time as the blocks are drawn. They now sit in the level that joins the blocks: vbn, vbp, vbpc, vbnc, vref1, vtri, vrz, vc1 and vc2 in the ota level, and vcm, the summing nodes and bias_ok in cisora. The decks that place blocks without those levels (common_mode, the amplifier schematic bench, model_step and startup) carry the same loads. Each block file keeps only the estimates of its own inner nets, which its drawing will replace.

### 1.16 vcm decoupling as single plates

XCCT and XCCB, the vcm decoupling, were single MIM plates of 77.5 um and 63.2 um square. Drawn as units, their areas would differ from the schematic's by 1.3 % to 2.8 %, past netgen's 1 % size match. They are now six and four 2 pF units of 31.6 um square, the unit of XCTR, giving 12.13 pF and 8.08 pF against 12.07 pF and 8.04 pF, so the 3 to 2 split that keeps vcm on the strings' tap through supply steps is kept. startup at tt read 0.49756 us at most before and after (signoff sim, with the trapezoidal rule that the deck used then; 2.20).

### 1.17 First steps after a wake-up from a long power-down

After a power-down long enough for the outputs and vcm to reach ground, the first integration phases after ready settled slowly. The settle decks now start from that state, with en 20 ns after a falling edge and a 0.4 V step in every released phase, and the input driver takes its common mode from a copy of vcm, so its sampling current no longer returns through the vcm pin. On commit cfcf18b, signoff sim at tt with the 10 mismatch samples missed settle_fast_mismatch with 224.7 ns on the first step of sample 2 (63.5 ns to 224.7 ns over the samples). The nominal first steps were slower than the later ones at every corner: 94.5 ns at tt, 160.6 ns against 136.2 ns at ss_hot and 128.3 ns against 64.1 ns at ff_cold. In slow mode the first step took 287.6 ns against 216.1 ns to 238.0 ns at tt.

During the hold, preset tied vc1 and vc2 to their replicas. With the outputs at ground the input pair had no gate drive, and under preset cmfb1 could raise the sinks only to about 36 uA by its sizes, against the 44 uA folding current, so o1 rose to 1.69 V and the pull-ups turned off. cmfb2's replica, three times the diode at three times its current, set vc2 at 0.79 V against about 0.745 V once preset fell, so the pull-downs outran the pull-ups. The outputs stayed at ground until preset fell. Meanwhile the phase generator ran, and every cycle Cs carried charge between vcm and summing nodes at ground, which pulled vcm from 1.04 V to 0.73 V by the time ready rose at tt, so the first phases ran with the input pair's common mode low.

Three changes were made. cmfb1's replica is half its diode at the same density, so under preset the loop can still raise the sinks to 2.3 times nominal. cmfb2's replica matches its diode, so the preset level is the loop's own. Side 2 of the phase generator waits for ready, so Cs meets the summing nodes only in released phases. Each was tried at tt on cfcf18b (signoff sim and a probe of the same deck). With side 2 gated by the reset alone, a first form of the third change, the outputs still sat at ground until preset fell, and vcm read 1.10 V at ready. With cmfb1's replica halved as well, o1 came down to 0.95 V but the outputs stayed at 25 mV, with vc2 at 0.79 V. With cmfb2's replica changed and cmfb1's left, o1 stayed at 1.69 V. With all three the outputs sit at 1.05 V to 1.09 V through the hold with the input pair at its full 39 uA, and the first step at tt settles in 77.3 ns against 78.3 ns to 79.8 ns for the later ones.

In run F the first step after ready lies within 3.3 ns of the slowest later step at every corner in fast mode (77.3 ns against 79.8 ns at tt, 114.0 ns against 115.3 ns at ss_hot, 89.5 ns against 86.2 ns at ff_hot), the mismatch samples read 55.8 ns to 106.9 ns, and slow mode's first step at tt takes 212.4 ns against 220.0 ns at most. At the crossing ff_cold_passives_high (signoff sim of benches/crossings.toml) the steps take 81.8 ns to 85.5 ns, against 89.4 ns to 110.7 ns on cfcf18b with the first step the slowest.

vcm now lies above its rest level when ready first rises. The first sampling phase after en meets plates whose charge was left by the power-down, and its kick lifts vcm by about 0.11 V at tt after the start-up string has stopped. The main string then brings vcm back with a time constant of 8 us to 10 us at tt. Only the common mode moves.

## 2 Benches and simulation

### 2.1 Loop break by inductor gave a false operating point

Breaking the common-mode loops with a 1e9 H inductor and a 1 F capacitor let ngspice find an operating point in which the loop was not at its quiescent state. The loops are broken with a 1 GOhm resistor and a 1 F capacitor instead, which closes the loop at DC only.

### 2.2 Three amplifier copies in one deck failed their operating point

A deck with three copies of the amplifier, one for each loop break, did not converge. The common-mode deck holds one copy and switches the breaks with alterparam and reset between the analyses.

### 2.3 Whole-circuit transients ran at 17 s per microsecond

The first phase generator made its 2.5 ns and 5 ns delays from chains of 34 kit delay cells, each a few hundred picoseconds. Every clock edge then rippled through about 140 transistor stages, and the settling bench took 135 s for 8.1 us. Each delay is now two kit inverters, each loading a MIM unit, followed by a buffer, and the run took 39 s. With a code model in the deck ngspice also tightens trtol from 7 to 1, so the configuration sets xtrtol back to 7, and the whole-circuit decks limit their step to 2 ns (5 ns for power and the slow wake-up). The settling figure moved by less than 0.5 % between 1 ns and 5 ns steps. The start-up bench, which reads only bias currents, runs at a 10 ns step: at tt it took 149 s instead of 364 s at 2 ns, and start_us moved from 0.400 us to 0.423 us, against a limit of 2 us.

### 2.4 One sequencer instance a deck

The d_cosim shim keeps the Verilated model in static storage, so a second instance in the same deck shares its state with the first. The start-up bench holds eight copies of the bias generator and a single sequencer.

### 2.5 The sequencer library built with a status of zero when Verilator failed

ngspice's vlnggen script returns 0 even when Verilator stops with an error. The Makefile removes the library first and tests for it afterwards, and prints the Verilator log when it is missing.

### 2.6 Resistive break of the common-mode loops latched in slow mode

The first common-mode benches broke each loop at DC with 1 GOhm and a 1 F capacitor. In slow mode the operating point with either loop broken had o1 at 40 mV and the outputs at 1.75 V, and the loop gain read -98 dB at every frequency. With the control node no longer tied to the gates at DC, the input common mode follows the outputs through the bench's DC feedback and the tail's output resistance closes a positive loop through o1, so the open-loop operating point is not unique. The loops now stay closed at DC and the loop gain comes from Middlebrook's voltage and current injections at the control node; at tt fast mode the first loop's margin moved from 103 to 97 degrees and the slow-mode loops read 95 and 102 degrees.

### 2.7 A reset step read as a settled sample

The wake benches drive an input that alternates in sign, so the integrator swings between 0 and one step. In a change of mode the reset took the output from -0.2 V to 0 in the same cycle as a +0.4 V input, which is exactly the expected step, and wake_slow read 0.94 cycles for a wake-up that released ready two cycles later. A sample now counts as settled only if ready is high when it is read; the same run then read 1.94 cycles.

### 2.8 False operating point through 1 GOhm

The open-loop benches close the amplifier's DC loop through 1 GOhm from each output to the opposite input. At ss_hot in fast mode ngspice reported an operating point with the inputs at 0.29 V and the outputs at 0.85 V, a current of 0.56 nA through a resistor whose far end draws none; the tail then sat at 0.1 mV, and ac_fast read 40 dB and -145 mV of headroom. The same deck with a 0 V source in series with the resistor converged to the true point. The cm_slow deck at ff_hot landed in the same kind of point, with its inputs 0.6 V below its outputs, and read 47 % of common-mode overshoot. The DC feedback is now 10 MOhm, which with the 1 F coupling still puts the loop's break near 16 nHz; ac_fast at ss_hot then read 103.5 dB and 96 mV, and cm_slow at ff_hot 11.2 %.

### 2.9 Input pins read as the sampled input

The whole-circuit decks first wrote the input as the difference of the pin voltages, which carry the switches' kick-back through the 500 Ohm source. Read 2 ns before a phase, it moved by up to 1 mV, a quarter of the 0.1 % band, so the wake figure at ff_cold marked settled samples as unsettled and read 9 cycles. The decks now write the source's own value, in_diff, which is also what a user applies.

### 2.10 Bias latches left open by the operating point

At ff_hot the open-loop benches reached their operating point only through ngspice's transient fallback, which was slow and could leave the bias generator's bias_ok and speed latches between states. The open-loop decks now give nodesets for the latch nodes at their running states (bias_ok high, no boost, no charge) and for the outputs at 0.6 vdd. No corner of the full run needed the fallback afterwards.

### 2.11 Open-loop inputs taken from the outputs alone

The open-loop benches first returned each output to the opposite input through the DC feedback resistor, so the input common mode followed the outputs' common mode rather than vcm. The inputs are now vcm plus and minus half the fed-back difference, made by behavioural sources in the bench only, so the pair sees the common mode that the integrator gives it.

### 2.12 Offset samples stopped in the transient fallback

The offset bench first closed the amplifier through the same 10 MOhm and 1 F as the gain bench. The operating point of some mismatch samples fell back to ngspice's transient search, which stopped with the 1 F coupled nodes where they started, and read hundreds of millivolts. Each feedback resistor now has a 0 V source across it, so the loop is closed at DC by a short and the output difference is the input-referred offset. The 30 mismatch samples at tt read -2.4 mV to 4.0 mV (sigma 1.64 mV, signoff sim, schematic).

### 2.13 Mismatch offset read as an unsettled wake-up

With mismatch the integrator's steps are not exactly the input times the nominal gain, because the offset adds to every step. The wake figures took each expected step as the input times the mean gain of the last four cycles. A line (slope and offset) through the last four cycles' inputs and steps then compared a mismatch sample with itself. The figure now fits the released levels as a start level plus the running sum of gain times input plus offset (2.15), which keeps that property.

### 2.14 Simulator error larger than the 0.1 % band

With mismatch the wake_fast figure of one sample moved between 2.5 and 6 cycles, because successive settled steps differed by about 0.5 mV against a band of 0.2 mV. With reltol at its default of 1e-3 the simulator's own step-to-step error is of that size. The decks that compare steps to the 0.1 % band (integrate, settle, wake and wake_align) set reltol to 1e-4; the same sample then read 2 to 2.5 cycles in all its cases, and the run took about 20 % longer.

### 2.15 First released sample read one cycle late

The wake figures first took each sample as a step from the output read before its phi2, so the first released sample was measured from the output during the reset. While rst shorts each Ci the output difference is not the integrator's state, and it drifts with the amplifier and the common-mode loops. In wake_fast at ss_hot (CI run of commit e8b959c, schematic) it moved from -0.205 mV at 14.2 us to -0.375 mV at 14.49 us. The first released step then read 0.39 mV off against a band of 0.2 mV, although the level that the sample reached (200.0104 mV) lay within 0.001 mV of the later levels of the same sign, and the figure read 3.48 cycles where the circuit gives 2.48. The same reading cost one cycle at ss_hot in wake_fast_alignment and in four of the ten mismatch samples. This note first put the error down to a one-time charge on Ci, which the runs do not show.

The figure now judges levels. The levels read after ready rises are fitted as a start level plus the running sum of gain times input plus offset, so a mismatch sample is compared with itself. A sample is settled when its level and every later one lie within 0.1 % of the output step of a fit made on the samples after it (on the last four near the end of a case). A sample read while ready is low never counts (2.7). The wake benches now drive the 0.8 V input of the settling rows, alternating in sign, so the band is 0.4 mV.

The table gives each row's worst figures before the repair (CI run of commit e8b959c, inputs of 0.4 V) and after (signoff sim of the repaired benches on the schematic of commit 1394718, before the first stage was resized for noise (1.9), at every corner, and of wake_fast's ten mismatch samples at tt), with the largest distance of a first released level from its fit.

| Row                 | Before                                    | After                               | First released level from its fit |
|---------------------|-------------------------------------------|-------------------------------------|-----------------------------------|
| wake_fast           | 2.48 cycles at tt, 3.48 at ss_hot         | 2.48 cycles at every corner         | 0.0041 mV                         |
| wake_fast_mismatch  | 1.52 to 3.48 cycles                       | 1.52 to 2.48 cycles                 | 0.034 mV                          |
| wake_fast_alignment | 1.61 to 2.73 cycles at tt, 3.48 at ss_hot | 1.61 to 2.48 cycles at every corner | 0.0024 mV                         |
| wake_slow           | 2.49 cycles at every corner               | 2.49 cycles at every corner         | 0.049 mV                          |

The largest distances in slow mode, at the cold corners, are of the order of reltol (1e-4) times the 0.4 V level, and every one is under an eighth of the band. The extracted core was not run.

When ready rises in fast mode the first stage's tail current (release_tail_pct) is still under 95 % of its final value at ss_cold (74.6 % to 82.8 %), at ss_hot (86.0 % to 90.9 %), in one alignment at tt (93.8 %) and in two mismatch samples (91.2 % and 94.9 %). In every one of these cases the first released level lies within 0.0073 mV of its fit, against the band of 0.4 mV, so the first integration settles on the rising bias and bias_ok stays where it is. In slow mode the tail is at 96.3 % or more. In the sign-off run of commit e099963, with the first stage resized (1.9) and the core extracted, the tail is under 95 % only at ss_cold (93.0 % to 94.5 %), and every first released level of every wake run lies within 0.02 mV of its fit.

### 2.16 Time points of the wake waveforms printed as equal

wake_align at ss_hot was voided with "the scale time does not rise". Two time points at a breakpoint, about 1e-16 s apart, were written as the same number with wrdata's default digits. The wake decks now set numdgt to 15. The integrate and settle decks still write with the default digits and have not shown the fault.

### 2.17 Offset bench without an amplifier

When the amplifier instance moved out of the shared open-loop bench into each deck, the offset deck was left without one. It then simulated no amplifier and printed about 1e-13 mV, which the offset row took as a figure because it has no limit. The offset deck now places the amplifier as the ac and noise decks do. With that deck, 30 mismatch samples at tt gave a sigma of 0.744 mV on the resized schematic (signoff sim), against 1.31 mV before the resize.

### 2.18 Step cap of the low-mode decks

The whole-circuit decks of the low mode cap their time step at 20 ns, in proportion to the 2 ns of the fast decks, because a low-mode deck simulates 16 times as long. settle_low and power_low were run once at tt with a 5 ns cap and once with 20 ns (signoff sim, extracted core, before the low-mode vcm string of 1.12). The settling figures moved from 789.12 ns and 1503.5 ns to 788.06 ns and 1500.97 ns (0.17 % at most) and power from 0.10038 mW to 0.10037 mW, against the 0.5 % allowed, while the run time fell from 138 s to 64 s. wake_low and switches_low use the same cap.

### 2.19 CI over its budget of 200 CPU-minutes

The fresh-clone CI run of commit 4abcb96 used 286 CPU-minutes, about 143 minutes on a 2-core machine against the 120 minutes a CI run may take. The wake, swing, settling, integrate and start-up decks were each run at tt with signoff sim before and after every lever, and a lever was kept only where every figure that a row reads held. User time on this machine drifted by up to three times over a day, so the levers were compared by ngspice's own count of Newton iterations and its share of solver time, which do not depend on the machine's speed.

| Lever | Decks | Effect at tt |
|-------|-------|--------------|
| KLU | wake_fast, wake_slow, wake_low, swing_fast, swing_low, integrate, settle_slow, settle_low | 2 % to 8 % less work, figures unchanged (settle_slow and settle_low within 0.6 ns) |
| Step cap of 10 ns per microsecond of period | wake_fast, wake_align (10 ns), wake_slow (40 ns), wake_low (160 ns) | same wake cycles and ready falls in every case |
| Step cap of 5 ns per microsecond | swing_fast, integrate (5 ns), swing_low (80 ns) | swing error 0.0013 % to 0.0010 % (fast), 0.0032 % to 0.0041 % (low), gain error 0.0006 % to 0.0009 % |
| Fewer idle cycles | swing_fast lead 50 to 25, swing_low lead 15 to 8 | vcm moves by 0.77 mV (fast) and 0.03 mV (low) through the walk, vcm 1.0188 V against 1.0197 V |
| Shorter slow stretch | wake_fast, 61 us to 53 us | two released slow cycles before the change case, same wake cycles |
| KLU at the 10 ns cap | wake_align | 19 % less time, same wake cycles, release residuals within 4 uV |
| Gear at trtol 1 and a 100 ns cap | startup | 144 s against 196 s, start times no longer read from ringing (2.20) |
| Sources pulsing only while used | wake_slow and wake_low's fast clock and input, startup's sequencer clock after 30 us | same figures, wake_low 130 s against 163 s beside it |
| Longest benches first | signoff/cisora.toml, low-mode project rows first | signoff starts the runs in the order of the rows |

The last two levers came from reading the decks. Every edge of a pulse source is a breakpoint of the transient whether or not a B-source selects it, so wake_low's 1 MHz clock forced about 1400 breakpoints into a run whose own clock has 86, and a coarser step cap alone saved little there. signoff starts its runs in the order of the rows, the locked file's first, so the low-mode rows, which include the slowest decks, now come first among the project's rows.

The rows of wake_align and startup were measured by ngspice on the decks of run D at tt, with signoff's start-up file, and wake_align's four other corners and startup's ss_cold and ff_hot by signoff sim.

These were tried and dropped. wake_align with KLU and a 5 ns cap stopped on a time step too small at 50.5 us, so it keeps its 10 ns cap. Step caps of 20 ns and 50 ns on startup with the trapezoidal rule kept its worst case of 0.498 us but moved the fast 100 ns ramp and the slow en step by 45 % and 62 %; that ringing is the subject of 2.20. KLU made startup 5 % slower and left settle_fast unchanged. The short transient decks (power, powerdown, switches and class_ab) were not measured and keep the default solver. A start-up deck of the three en steps alone for the model's fit, run to 21 us, read start times of 17.6 us to 20 us, because the probe currents still drift by several percent until the 100 us ramps end, so the model keeps the full deck. Starting swing_fast with en already high from the operating point left vcm 25 mV from its level, because the sequencer still raises bias_en only after time zero. Starting the configurations side by side in `make signoff` was not done, because the six configurations beside signoff/cisora.toml take about 12 seconds together.

Run D, `.ci/run` on a fresh clone of commit deda837 with an empty HOME, before the rows of wake_align and startup above, used 187.5 CPU-minutes and 27.0 minutes of wall time on 8 cores. Run E, `.ci/run` on a fresh clone of commit 4d9fd59 with an empty HOME, used 174.1 CPU-minutes (user and system time of the whole run) and 25.6 minutes of wall time on 8 cores. The table gives the time of each bench's runs over every corner and sample, taken from the run folders' file times. Each ngspice run is one thread, so this is close to its CPU time.

| Bench | Runs | Minutes |
|-------|------|---------|
| wake_fast | 15 | 29.8 |
| wake_align | 5 | 17.0 |
| settle_fast | 19 | 16.4 |
| swing_low | 5 | 14.8 |
| wake_low | 5 | 14.3 |
| startup | 5 | 13.6 |
| wake_slow | 5 | 12.1 |
| swing_fast | 5 | 11.5 |
| model | 1 | 9.4 |
| settle_low | 5 | 5.8 |
| settle_slow | 5 | 5.3 |
| cm_fast | 15 | 3.3 |
| integrate | 5 | 3.2 |
| cm_slow | 5 | 1.9 |
| cm_low | 5 | 1.8 |
| class_ab | 3 | 1.6 |
| seq_flow | 1 | 1.2 |
| offset | 30 | 1.1 |
| power_slow | 1 | 0.8 |
| power_low | 1 | 0.7 |
| ac_fast | 15 | 0.6 |
| switches_low | 1 | 0.5 |
| power_fast | 1 | 0.4 |
| switches | 1 | 0.4 |
| op_fast | 15 | 0.4 |
| noise_slow | 5 | 0.3 |
| powerdown | 1 | 0.3 |
| noise_fast | 5 | 0.3 |
| ac_low | 5 | 0.2 |
| ac_slow | 5 | 0.2 |
| op_low | 5 | 0.1 |
| op_slow | 5 | 0.1 |
| seq_bench | 1 | 0.0 |
| the four planted faults' runs (settle_fast, powerdown, ac_low, seq_bench) | 12 | 3.6 |
| total of the run folders | 218 | 173.0 |

Run E lands 4 CPU-minutes above the 170 that would leave room for drawing the bias generator and both common-mode loops. The table below projects the next step from run E's own figures; the cost of simulating three more extracted blocks in every whole-circuit deck was not measured and is the uncertain part.

| Addition | Projected CPU-minutes | Basis |
|----------|-----------------------|-------|
| bias_generator.toml, a start-up deck of the en step and one ramp at five corners | about 2.3 | startup took 13.6 minutes for 12 cases at five corners in run E |
| cmfb1.toml and cmfb2.toml, cm_fast at five corners each | about 2.2 | cm_fast took 3.3 minutes for 15 runs |
| DRC, LVS and extraction of the three blocks | under 1 | ota_core's configuration took 11.7 s |
| Three more extracted blocks in signoff/cisora.toml | 8 to 16, if its whole-circuit decks run 5 % to 10 % longer | an estimate, not a run |
| Total after the drawing | about 188 to 196 | against the budget of 200 |

Run F, `.ci/run` on a fresh clone of commit 750814d with an empty HOME, used 323.6 CPU-minutes (user 320.5 and sys 3.1) and 45.9 minutes of wall time on 8 cores, past the budget. That commit changes the settling decks' stimulus, the testbench's input driver, the presets of both common-mode loops and the phase generator (1.17), and adds rows that read the settling runs but no run of their own. The table compares run F with run E by bench, from the run folders' file times. Every bench took longer in run F. The start-up bench, whose deck, bias generator and sequencer are those of run E, took 2.4 times as long, so the machine ran slower than in run E, and the changed settling decks lie inside the spread of the unchanged ones. Run F was not repeated on a faster machine, so this work has no CI run inside the budget.

| Bench | Runs | Run E, minutes | Run F, minutes | Run F over run E |
|-------|------|----------------|----------------|------------------|
| wake_fast | 15 | 29.8 | 65.6 | 2.20 |
| startup | 5 | 13.6 | 32.6 | 2.40 |
| settle_fast | 19 | 16.4 | 30.1 | 1.84 |
| wake_low | 5 | 14.3 | 28.8 | 2.01 |
| wake_align | 5 | 17.0 | 25.8 | 1.52 |
| wake_slow | 5 | 12.1 | 25.3 | 2.09 |
| swing_low | 5 | 14.8 | 23.6 | 1.59 |
| swing_fast | 5 | 11.5 | 19.4 | 1.69 |
| model | 1 | 9.4 | 14.9 | 1.59 |
| settle_slow | 5 | 5.3 | 10.7 | 2.02 |
| settle_low | 5 | 5.8 | 10.2 | 1.76 |
| integrate | 5 | 3.2 | 5.8 | 1.81 |
| every other bench, and the fault runs | 138 | 19.8 | 29.5 | 1.49 |
| total of the run folders | 218 | 173.0 | 322.3 | 1.86 |

### 2.20 Start-up times read from trapezoidal ringing

The start-up row read 0.498 us at tt, from the low-mode en step, and the slow-mode en step and the 100 ns ramps of slow and low mode read 0.40 us, while their probe currents come within 5 % of their level in about 0.15 us. Run D's start-up deck at tt was run again by ngspice with signoff's start-up file, changing only the integration method and the step cap. With the trapezoidal rule the probe currents alternated from one time step to the next after each fast edge, at a 1 ns cap as at 10 ns: at 10 ns the slow-mode en step's PMOS probe read 2.41, 2.66, 2.41 and 2.66 uA at 1.20, 1.25, 1.30 and 1.35 us, around its final 2.53 uA. The trapezoidal rule does not damp such an error, and ngspice restarts its integration only at a breakpoint, here the sequencer clock's edge at 1.5 us. So every case whose event fell at 1.0 us to 1.1 us read the time to that edge: 0.40 us after the 100 ns ramps' ends at 1.1 us and 0.498 us after the en steps at 1.002 us. With Gear the currents approach their level without alternation. At the configuration's truncation tolerance (trtol) of 7 the step cap still set the low-mode 100 ns ramp's start time: 0.294 us at 10 ns, 0.284 us at 20 ns and 0.272 us at 50 ns. With trtol at 1, which ngspice takes by itself for a deck with a code model (2.3), the step control follows the fast edges: caps of 10 ns, 50 ns and 100 ns read that ramp at 0.297, 0.293 and 0.293 us against 0.301 us at 1 ns, and every other case within 0.5 % of its time at 1 ns. The deck now integrates with Gear at trtol 1 and a 100 ns cap, in 144 s at tt against 196 s with the trapezoidal rule at 10 ns. The start times at tt are then 0.123 us for the fast en step, 0.150 us for the slow one and 0.254 us for the low one, and 0.293 us at most, from the low-mode 100 ns ramp, against the row's 2 us. Run E reads 0.315 us at most over the corners, at ss_hot. The slow-mode en step that 1.13 found at 0.343 us, against 0.141 us before the low mode, was read through the same ringing: with Gear it reads 0.149 us.

The other transient decks keep the trapezoidal rule. Their step caps were each set against a smaller cap (2.14, 2.18, 2.19), which would not show ringing that persists at 1 ns. The three settling decks of run D at tt were therefore run again with Gear in the same way: settle_fast read 81.6, 81.5 and 81.4 ns against 82.3, 81.9 and 82.0 ns, settle_slow 220.7, 213.8 and 219.8 ns against 220.9, 214.2 and 220.1 ns, and settle_low 1502.6, 791.0 and 1500.5 ns against 1499.7, 798.3 and 1497.5 ns, all within 0.9 %, so no settling figure rests on such ringing. The wake, swing, power, switches and integrate decks were not rerun with Gear.

## 3 Layout

### 3.1 o1p shorted to o1n

The first LVS run found o1p and o1n as one net. The right pull-up's gate track had been routed left across the left one's track, because the script decided whether a bar was a right-hand copy from the track's end with its margin included. It now decides from the bar's own extent.

### 3.2 A floating input gate and floating MIM top plates

In the cross-coupled rows of the input pair the vip fingers lay right of the centre, where the script took them for mirrored copies, so one gate was left unconnected. Those rows now name the net of both directions. Once the core grew, the MIM stacks no longer reached their top-plate strap and bottom-plate tab. They are now centred on the output stage's NMOS row.

### 3.3 Latch-up spacing of the middle rows

Magic's rules LU.2 and LU.3 failed, because NMOS diffusion must lie within 15 um of a p-tap and PMOS diffusion within 15 um of an n-tap, and the ring and the end taps left the middle rows about 20 um away. p-tap strips now run between the NMOS rows, and n-tap strips run along both sides of the n-well rows.

### 3.4 Doubled contacts, li spacing and tap enclosure

Contacts were drawn twice where tap pieces overlapped at the ring corners (ct.1_b, licon.2, mcon.2), so the pieces now abut and their contacts keep 0.25 um from the ends. The li bars of neighbouring gate bars at the pull-up centre were 0.15 um apart (li.3), so a bar's li now ends 0.165 um beyond its outer contact and a tap's li covers the whole tap. A tap of 0.4 um enclosed its licon by 0.115 um against Magic's 0.12 um (licon.7), so taps are 0.5 um wide.

### 3.5 Extracted core lost 3 dB of gain and 35 ns of settling

The first extraction read 3 dB less gain than the schematic and settled in 152 ns at tt against 116.7 ns. Magic extracts every finger as its own device, and the kit's models are binned on width with edges at 1, 3, 5 and 7 um, so fingers of 3.5 um to 6.25 um were simulated with other bins than the schematic's single wide device. An extraction with its capacitors removed still settled in 138 ns to 143 ns, so the bins and not the wiring caused most of the loss. Every finger of a device wider than 7 um is now more than 7 um wide.

### 3.6 Wiring capacitance across Cc and between the o1 nodes

met4 over the whole MIM stack added 94 fF from outp to nullp, in parallel with Cc. It now covers only strips over the via3 columns, which leaves 67 fF that each capm unit adds by itself. o1p and o1n were coupled by 14 fF through neighbouring trunks and tracks, so the vdd rail now runs between the o1 trunks and a vdd track lies between the o1 tracks in the folding row, which leaves 0.58 fF. The extracted o1p and o1n then carry 68.5 fF and 68.6 fF and each output 119.5 fF (extraction of commit 0f6a94a, before the first stage was resized).

### 3.7 Input-pair dummies on the folding nodes

Each row of the cross-coupled input pair began with one finger, so its end diffusions were drains and the dummies beside them were tied to foldp and foldn. Two dummies of 8 um by 1.5 um put about 0.2 pF of gate capacitance on each folding node, whose pole sits low in slow mode. The rows are now made of finger pairs that share a drain, so both ends are tail and the dummies load the common source. pm_slow at ff_hot on the extracted core moved from 47.5 degrees to 49.3 degrees (signoff sim), and the rest of the loss was mended in the second stage (1.10).

### 3.8 met1 enclosure of the end contacts of a 2 um device

The first drawing of XMQA and XMQB failed KLayout's m1.5 (8 errors) and Magic's met1.5 (32 errors) at their sources and drains. A strap's met1 is 0.26 um wide, so it encloses a 0.17 um mcon by only 0.045 um across and must enclose it by 0.06 um at both ends. On a 2 um finger the column of contacts left 0.03 um beyond the end cuts, where every wider device had happened to leave more. A strap's met1 now reaches 0.06 um past its end cuts wherever the diffusion and li stop short of that, and DRC and LVS of the core pass.

## 4 Crossings

Each block's shortest bench was run once, outside CI, at three crossings that the specification's ranges allow: ss at 1.62 V and -40 C with low passives, ff at 1.98 V and -40 C with high passives, and ff at 85 C with the supply at 1.62 V. The run was `make crossings` (signoff run of benches/crossings.toml on commit e099963, core extracted, other blocks schematic, no mismatch samples), which held every figure to the same limit as the sign-off configuration and ended SIGNOFF PASS. No block stopped working and no row was missed, so no case was added as a row. The closest figure is the fast-mode phase margin with low passives at ss_cold, 57.3 degrees against 55, where the low MIM capacitance raises the bandwidth.

The table gives the worst figure of each row at each crossing.

| Row (bench)                  | Limit            | ss, 1.62 V, -40 C, passives low | ff, 1.98 V, -40 C, passives high | ff, 1.62 V, 85 C |
|------------------------------|------------------|---------------------------------|----------------------------------|------------------|
| headroom_fast (op_fast)      | at least 50 mV   | 122.1 mV                        | 137.3 mV                         | 152.5 mV         |
| mirror_share_fast (op_fast)  | at most 20 %     | 12.1 %                          | 14.2 %                           | 14.1 %           |
| gain_fast (ac_fast)          | at least 80 dB   | 106.8 dB                        | 108.6 dB                         | 103.4 dB         |
| pm_fast (ac_fast)            | at least 55 deg  | 57.3 deg                        | 68.8 deg                         | 64.2 deg         |
| cm1_pm_fast (cm_fast)        | at least 45 deg  | 69.3 deg                        | 85.2 deg                         | 80.1 deg         |
| cm2_pm_fast (cm_fast)        | at least 45 deg  | 78.2 deg                        | 92.6 deg                         | 91.6 deg         |
| cm_step_fast (cm_fast)       | at most 25 %     | 12.6 %                          | 6.3 %                            | 7.8 %            |
| startup (startup)            | at most 2 us     | 0.40 us                         | 0.40 us                          | 0.40 us          |
| switch_ron_c (switches)      | at most 5 ns     | 3.08 ns                         | 1.65 ns                          | 3.42 ns          |
| settle_fast (settle_fast)    | at most 200 ns   | 73.5 ns                         | 90.4 ns                          | 82.9 ns          |


### 4.1 Low-power mode at the crossings

The low mode's shortest benches (op_low, ac_low, cm_low and settle_low) were added to benches/crossings.toml and the whole configuration was run once more, outside CI, with `signoff run benches/crossings.toml -j 5` (the command of `make crossings`) on commit c42d7a1, core extracted, other blocks schematic. It ended SIGNOFF PASS in 5.0 minutes, and every row held. The closest low-mode figures are the phase margin at ss with low passives, 58.9 degrees against 55, and the headroom there, 52.6 mV against 50 mV, where the pull-up's small VSG in weak inversion leaves o1 high and the first stage's NMOS cascodes little room. The fast-mode rows of the same run moved little (pm_fast 57.7 degrees at ss with low passives against 57.3 before, settle_fast 89.8 ns at worst against 90.4 ns), and start-up read 0.50 us at worst, in the en step of slow and low mode.

The table gives the worst low-mode figure of each row at each crossing.

| Row (bench)                  | Limit            | ss, 1.62 V, -40 C, passives low | ff, 1.98 V, -40 C, passives high | ff, 1.62 V, 85 C |
|------------------------------|------------------|---------------------------------|----------------------------------|------------------|
| headroom_low (op_low)        | at least 50 mV   | 52.6 mV                         | 58.1 mV                          | 67.0 mV          |
| mirror_share_low (op_low)    | at most 20 %     | 13.9 %                          | 16.6 %                           | 16.1 %           |
| gain_low (ac_low)            | at least 80 dB   | 89.0 dB                         | 90.4 dB                          | 90.0 dB          |
| pm_low (ac_low)              | at least 55 deg  | 58.9 deg                        | 70.6 deg                         | 73.1 deg         |
| cm1_pm_low (cm_low)          | at least 45 deg  | 79.0 deg                        | 97.3 deg                         | 90.3 deg         |
| cm2_pm_low (cm_low)          | at least 45 deg  | 89.6 deg                        | 100.5 deg                        | 103.0 deg        |
| cm_step_low (cm_low)         | at most 25 %     | 11.5 %                          | 9.3 %                            | 10.1 %           |
| settle_low (settle_low)      | at most 3200 ns  | 1269 ns                         | 1555 ns                          | 1481 ns          |

## 5 Sequencer flow

The sequencer went through the stock ORFS flow on sky130hd with the slow and fast Liberty corners, a 5 % derate and a hold margin of 0.1 ns. The first complete run, on the set-up as committed, met all four rows (setup 47.924 ns, hold 0.158 ns, no routing DRC violation and no antenna violation), so the floorplan, density and repair settings were not changed. The entry below is what was met on the way.

### 5.1 Clock buffer nets missing from the flow's parasitics

The flow names its clock buffers after the clock net, and in 6_final.spef the bus bit of inputs[3] is escaped (`clkbuf_0_inputs\[3\]`). OpenSTA does not match these names to the design and warns 28 times (STA-1648, STA-1650), so the clock buffers' nets were timed without parasitics in the flow's own final report. flow/timing.tcl therefore extracts the parasitics again with OpenRCX in its own session instead of reading the SPEF. The worst hold slack moved from 0.173 ns in the flow's report to 0.158 ns, and the setup slack from 47.85 ns to 47.92 ns.

### 5.2 Mode pins taken by two flops on one edge

With the low mode added, the sequencer first took fast and low at the falling edge twice over: the held mode took the selected mode, and the change detector, which compared the raw pins with the held mode, was taken by the restart and release flops on the same edge. A pin edge inside the setup window of that edge could resolve one way in the held mode and the other way in the detector, so the mode changed with no restart while ready stayed high. The same held for fast before the low mode. Each pin is now taken by one flop on the rising edge, and the held mode, the change detector and the hold count read only that copy. A change that arrives while clk is high acts one cycle later, so the mode-change cases of wake_fast, wake_slow and wake_low grew by one cycle each (2.75, 2.94 and 2.98 cycles in run C). The Icarus bench now moves the pins 1 ps either side of each clock edge and in the same time step as the falling edge, and the previous RTL fails it with 584 failures. The flow on the new RTL met setup with 47.811 ns and hold with 0.161 ns.

### 5.3 Mode pins unknown after a power-up with en high

With en high at power-up and the clock's first edge falling, Icarus showed mode and mode_low unknown until the first falling edge after a rising one. The select of the held mode read the enable synchroniser, which gets a value only from en falling or from a clock edge, and the held mode had loaded the pin copy before any rising edge had taken the pins. In silicon the bias would then start in a random mode for up to a cycle. Gating the select with bias_ok alone was not enough, because the bias can be up before the first falling edge.

Two flags now decide what the outputs show, and both are reset by en or bias_ok low, which is how every power-up starts. The first is set by a rising edge with both high, and until then the held mode loads the pins themselves in place of their copy. The second is set by the falling edge after that, and until then mode and mode_low follow the pins, or the copy of the first counted edge once the count has started, so the mode cannot move inside a hold. While the bias starts the outputs now follow the pins directly, where they used to wait a cycle for the held mode, and the model's sequencer follows the same logic. The Icarus bench gained an instance that powers up with en high on the inverted clock and cases that move the pins while the bias starts. The previous RTL gave 33 failures and 12 unknown outputs there, and this one none. wake_fast at tt read the same 1.52 to 2.75 cycles as before (signoff sim), and the flow met setup with 47.753 ns and hold with 0.162 ns (flow/run.sh on the new RTL).

## 6 Model

The model's parameters are fitted at the corner by the model bench from four block runs: the open-loop ac benches of both modes, the amplifier closed around the switch network for one 0.8 V step (model_step), the phase generator alone (model_phase) and the start-up bench. The fitted fast-mode model is then compared with the whole circuit's settle_fast deck, run again in the same bench.

### 6.1 Model settling 15 % short with an ideal phi2 network

The first step bench closed the amplifier with Ci and Cs alone and drove the bottom plates of Cs through 500 Ohm, with no switch. Its tail gave a time constant of 8.58 ns and its 20 % to 60 % slope 20.1 V/us at tt. With t0 of 6.78 ns the model settled in 70.2 ns against 82.5 ns on the transistors (-14.9 %). The whole circuit's tail was slower (9.65 ns between 1 % and 0.1 %), because in phi2 the charge of Cs flows through S3 and S4 in series and the summing nodes carry the switches' junctions and the bootstrap capacitor of S4. model_step now closes the amplifier around the switch network itself (sc_network, clocked, with its reset released on a falling edge as the sequencer releases it), and samples the 0.8 V input once. Its tail gives 9.40 ns and its slope 20.1 V/us, and the model settles in 75.2 ns against 82.5 ns (8.9 %, model bench at tt in `make signoff` on commit bdfe61f).

### 6.2 A model settling from phi2e, not from the Ci kick

The error of 8.9 % that is left comes from the first 7 ns of the phase. The output starts to move about 14 ns after clk falls, 7 ns after phi2e, because S3 closes on the late phase and the step of the summing node first kicks the output the wrong way through Ci (by 6 % of the step). The model moves from t0 on. Its delay stays the phase generator's, as the fit of the model defines it, and the miss is printed beside the fitted parameters.

### 6.3 The ideal loop gives 83.7 dB at -6 dBFS, not 94 dB

The usual estimate of 100 dB for a second-order one-bit loop at an oversampling ratio of 128 takes a quantiser step of half the DAC's span. The comparator's two levels sit at plus and minus full scale, so the step is the whole span and the linear estimate falls by 6 dB, to about 94 dB at full scale and 88 dB at -6 dBFS. The loop with two ideal integrators gives 83.65 dB at -6 dBFS, and 69.1, 83.6 and 100.5 dB at ratios of 64, 128 and 256, the 15 dB an octave of second-order shaping. The model's loop gives 83.69 dB, so the model's settling and finite gain cost nothing that the spectrum shows.

### 6.4 The low-mode model misses its settling by 73 %

The model bench fits a time constant from the step's error tail between 1 % and 0.1 % of the step. In low mode that tail holds a slow part: the error falls to about 0.75 mV within 800 ns, stays there until about 1.2 us and only then settles, so the fit reads 375.6 ns where the single pole gives 117.1 ns. The model's single exponential then takes 2.60 us to settle against 1.50 us on the transistors, an error of 73.4 % (model bench of run C at tt). The slow mode's comparison reads 184.3 ns against 220.9 ns (16.6 %). Both are printed beside the fast-mode row and gate nothing. The slow part is the tail of 1.14, which was not removed. Run E's model bench at tt, after the work on that tail and on CI, reads the same figures: a fitted 375.9 ns, 2603 ns against 1500 ns (73.6 %) in low mode and 184.9 ns against 220.9 ns (16.3 %) in slow mode. A model with a second, slower time constant would follow the low mode more closely, and was not built.
