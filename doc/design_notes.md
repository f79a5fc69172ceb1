# Cisora design notes

Each entry is a failure met while the first circuit was designed, with its cause and its fix. Figures are from the schematic at tt unless a corner is named.

## 1 Circuit

### 1.1 First-stage common-mode loop latched at power-up

The operating point of the amplifier with both common-mode loops closed sometimes landed with o1 at the supply and the pull-ups off. A symmetric differential-difference pair in cmfb1 could sink at most the nominal folding current, so with o1 pulled high it had no range left to bring it back. The vref1 side of the pair was widened (W = 5 um) so that the sinks reach three times their nominal current, and the diodes were split unequally (6.7 um and 13.3 um). The same range lets cmfb1 recover when the outputs start at 0 V after a supply ramp.

### 1.2 Preset and power-down current

With bias_en low and preset low the amplifier drew 1.7 mA, because the class-AB pull-ups were left without their gate clamp. The sequencer holds preset high whenever its reset is active, which includes power-down, and each common-mode loop has a preset replica that pins its control node.

### 1.3 vrz stopped short of the rail at ff_hot

At ff_hot the nulling-resistor replica asks for vrz at or above vdd. A plain 2 uA source stopped 30 mV to 60 mV short, which cost about 30 degrees of phase margin in slow mode (the margin falls steeply once vrz is below about 1.91 V to 1.97 V at that corner). vrz is now servoed by a follower that turns off and lets its pull-up take vrz to the rail.

### 1.4 Common-mode step overshoot of 37 % to 42 %

The output common mode reaches vcm through Ci and Cs in series, and cmfb2 compares the output with vcm. With 5 pF of decoupling on the vcm string about a third of an output step came back as a step of the reference, so the closed common-mode loop overshot by 37 % to 42 % against the limit of 25 %. With an ideal vcm the same step showed no overshoot. The decoupling was raised to 20 pF (12 pF to vdd, 8 pF to ground), and the start-up string that charges it was made four times stronger. The overshoot at tt fell to 6.2 %.

### 1.5 Slow-mode bias current over its budget

The bias generator draws 26 uA to 27.7 uA in slow mode against the 25 uA of its budget in the architecture, because the vrz servo, the bias_ok detector and the vcm string run in both modes. The total slow-mode power row has a wide margin, so the budget was left exceeded.

### 1.6 Leakage of short PMOS devices in power-down

A 0.15 um PMOS leaks about 50 nA per um at ff_hot, and the kit's dlygate4sd3 delay cell, whose 0.42 um high-threshold PMOS draws about 0.4 uA at ss_hot, was rejected for the same reason. Every PMOS that holds vdd across it in power-down is 0.35 um long.

## 2 Benches and simulation

### 2.1 Loop break by inductor gave a false operating point

Breaking the common-mode loops with a 1e9 H inductor and a 1 F capacitor let ngspice find an operating point in which the loop was not at its quiescent state. The loops are broken with a 1 GOhm resistor and a 1 F capacitor instead, which closes the loop at DC only.

### 2.2 Three amplifier copies in one deck failed their operating point

A deck with three copies of the amplifier, one for each loop break, did not converge. The common-mode deck holds one copy and switches the breaks with alterparam and reset between the analyses.

### 2.3 Whole-circuit transients ran at 17 s per microsecond

The first phase generator made its 2.5 ns and 5 ns delays from chains of 34 kit delay cells, each a few hundred picoseconds. Every clock edge then rippled through about 140 transistor stages, and the settling bench took 135 s for 8.1 us. Each delay is now two kit inverters, each loading a MIM unit, followed by a buffer, and the run took 39 s. With a code model in the deck ngspice also tightens trtol from 7 to 1, so the configuration sets xtrtol back to 7, and the whole-circuit decks limit their step to 2 ns (5 ns for power and the slow wake-up). The settling figure moved by less than 0.5 % between 1 ns and 5 ns steps.

### 2.4 One sequencer instance a deck

The d_cosim shim keeps the Verilated model in static storage, so a second instance in the same deck shares its state with the first. The start-up bench holds eight copies of the bias generator and a single sequencer.

### 2.5 The sequencer library built with a status of zero when Verilator failed

ngspice's vlnggen script returns 0 even when Verilator stops with an error. The Makefile removes the library first and tests for it afterwards, and prints the Verilator log when it is missing.
