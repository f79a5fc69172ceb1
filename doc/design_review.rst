=====================
Cisora design review
=====================

This is the project's own review table. The first part takes each finding of
the plan's review (Design review of the architecture) in turn: the failing
case, its severity, the fix in the circuit, logic or benches, and the bench,
row or run that covers it. The second part holds the cases of a second review
of the plan that held for the plan, with what was simulated to show them.
The third part takes the findings of the review of the work beyond the
specification, and two faults found while that work was built. The fourth
takes the review of the landed low mode, of CI's cost and of the drawing
still to come.

The figures of the first table come from the schematic and name their run.
"Full run" there means ``signoff run signoff/cisora.toml`` on the circuit of
commit ff6ec43, every corner of the configuration (tt, ss_cold, ss_hot,
ff_cold, ff_hot) and its fixed-seed mismatch samples at tt. The rows that
these findings name are now held on the drawn and extracted core (second
table), beside the model, the sequencer's OpenROAD flow and all four planted
faults.

Findings of the plan's review
=============================

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 30 33

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Bench, row or run
   * - 1
     - ss_cold at 1.62 V: PMOS thresholds near 1.15 V leave a PMOS input
       pair's tail and the stack under o1 without headroom; gain and settling
       fail.
     - high
     - NMOS input pair with one common mode vcm of about 0.6 vdd; short-L
       pull-ups so o1 sits near 0.6 V; cmfb1 from short-L PMOS pairs.
     - Rows headroom_fast and headroom_slow (smallest Vds minus Vdsat over
       the core, at least 50 mV, every corner); gain_fast, gain_slow,
       settle_fast and settle_slow at ss_cold. Full run.
   * - 2
     - ss_cold: transmission gates near mid-rail are off without a boosted
       gate; a tt-sized gate loses 18 % of the sample.
     - high
     - Every switch is a transmission gate whose NMOS gate is bootstrapped to
       its reference terminal plus vdd; sized at ss_cold.
     - Row switch_ron_c (bench switches: each switch's Ron times its
       capacitor, from the gds of both devices in the middle of each on
       interval, whole circuit, ss_cold); integrate with 0.8 V, 0.1 V and
       10 mV inputs at every corner. Full run.
   * - 3
     - Any corner with mismatch: a reset that holds an open-loop amplifier
       against preset switches saturates it and presets Ci up to 1 V off.
     - high
     - One common mode for input and output; rst shorts each Ci with the
       amplifier in unity gain; preset acts on the CM loops' control nodes
       only.
     - Row wake_fast_mismatch (10 samples); the wake figures compare each
       case's first sample with the same instance's later steps, and count a
       sample only while ready is high. Full run.
   * - 4
     - A mirror carrying most of the pull-down makes the second stage
       non-inverting for common mode, and Cc closes a positive CM loop that a
       broken-loop margin cannot see.
     - high
     - The mirror carries 12.8 % of the quiescent pull-down current at tt
       and at most 15.5 % at any corner (at most one fifth, see case 5
       below); cmfb2's pull-downs carry the rest.
     - Rows cm_step_fast and cm_step_slow (all loops closed, every corner),
       cm_step_fast_mismatch (10 samples), mirror_share_fast,
       mirror_share_slow and mirror_share_fast_mismatch. Full run.
   * - 5
     - C1 near 0.8 pF puts p2 near 22 MHz: about 50 degrees of margin at tt
       and 46 at ff_cold with the MIM low.
     - high
     - Triode Rz whose gate vrz comes from a replica, putting the zero near
       p2 in both modes; vrz servoed to the rail at ff_hot (design notes,
       1.3).
     - Rows pm_fast and pm_slow at every corner, ff_cold included, on the
       extracted core; pm_fast also in ``signoff/ota_core.toml``. At ff_hot
       in slow mode the extracted core first read 47.5 degrees, mended by a
       wider Rz (design notes, 1.10).
   * - 6
     - ff_hot power-down: the reference keeps 10 uA flowing into iref.
     - high
     - The bench's reference is a PMOS leg from vdd, counted in idd; a series
       switch opens the diode path in power-down so iref rises to vdd.
       The amplifier's o1 nodes are clamped to vdd in power-down (design
       notes, 1.2).
     - Row powerdown at ff_hot, printing idd_ua and iref_v. The planted
       fault reference_switch_closed holds the switch closed and reads
       10.2 uA (signoff sim, schematic), so powerdown catches it.
   * - 7
     - ss_cold, slow mode: a hold of N = 0 was shorter than the bias start
       and the loops' settling.
     - high
     - One falling-edge synchroniser flop; one counted rising edge in both
       modes (the plan had two in fast mode; design notes, 1.7); release on
       the next falling edge.
     - wake_fast and wake_slow at every corner, ss_cold included, with the
       worst and best alignment of en; each case prints release_tail_pct,
       the first stage's tail current when ready rises in percent of its
       settled value. Full run.
   * - 8
     - A change of fast reached the bias before the sequencer saw it.
     - medium
     - The sequencer takes fast on its synchroniser edge, drives mode itself
       and on a change drops ready, raises rst and preset and runs the new
       hold.
     - A mode-change case in wake_fast (slow to fast) and wake_slow (fast to
       slow); the Icarus bench (row seq_bench) checks at every event that
       mode never changes while ready is high.
   * - 9
     - Supply ramp with en high: flops power up in any state, so ready can
       be high with no bias.
     - medium
     - bias_en follows en; every other output is reset while en or bias_ok
       is low.
     - Row seq_reset (Icarus bench starting with en high and every flop
       unknown); startup prints ready_early_us, the time ready is high while
       a bias probe is under 95 % of its final value; wake_fast and
       wake_slow start with a supply ramp with en high.
   * - 10
     - The startup row could give a negative figure when timed from a
       ramp's start.
     - medium
     - start_us is the worst of an en step (timed from en) and ramps of
       100 ns, 10 us and 100 us with en high (timed from the ramp's end).
     - Row startup at every corner. Full run.
   * - 11
     - Flicker noise of the folding devices was not budgeted.
     - medium
     - Input pair at L = 1.5 um, PMOS folding sources at L = 2 um. The
       first circuit still missed the stretch limit, so the pair was widened
       to 64 um, the tail and folding currents raised and the sinks made
       4 um long (design notes, 1.9).
     - Rows noise_fast and noise_slow (stretch) at every corner; the benches
       print the eight largest shares of the output noise power at 100 kHz.
   * - 12
     - The nonlinear mirror's internal node puts a pole inside the loop.
     - medium
     - Mirror current gain of at most 3 with a wide diode device.
     - ac_fast and ac_slow print mirror_pole_mhz at every corner, ff_cold
       included. Full run.

Findings of the plan's second review
====================================

The second review read the plan's sections on the drawn core, the model, the
sequencer flow and the planted faults, with the first whole circuit as built.
"Full run" in this table means ``signoff run signoff/cisora.toml`` with the
drawn core extracted, run by ``make signoff`` on commit bdfe61f (SIGNOFF PASS
on both configurations). Its circuit is that of commit e099963, whose run gave
the same figures for every row that both runs hold.

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 30 33

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Bench, row or run
   * - 13
     - With a layout key on ota_core every bench simulates Magic's flat
       netlist, so a deck that names a device inside the core (the op point
       of ac_fast and ac_slow, the tail current of the wake benches) and the
       mirror-path copy of second_stage void the run.
     - high
     - The tail's source is the core's port tails, read by the 0 V source
       VTAIL in ota. The headroom and mirror-share rows read op_fast and
       op_slow, which build the amplifier from the core's schematic
       (first_stage and second_stage) because a capacitance-only extraction
       leaves the DC point unchanged. open_loop includes second_stage for the
       mirror path.
     - Every row of both configurations, with ota_core simulated from its
       layout. Full run, and ``signoff run signoff/ota_core.toml``.
   * - 14
     - The core's ideal wire-load capacitors fail LVS.
     - medium
     - ota_core, first_stage and second_stage hold no wire loads; the
       extraction gives the wiring instead. The blocks that stay schematic
       keep theirs.
     - lvs of ``signoff/ota_core.toml``.
   * - 15
     - A circuit fault planted in the core's SPICE changes nothing that is
       simulated once the core is drawn; a halved tail refits the model.
     - high
     - Both circuit faults sit in the bias generator, which stays schematic.
       reference_switch_closed holds the power-down switch of the reference
       diode closed. mode_units_inverted takes the gates of the three
       slow-mode units from mode instead of slow, so fast mode runs at a
       quarter of its current. The model bench run at tt on a patched copy
       of commit 0852051 refitted the fast-mode time constant from 9.40 to
       19.63 ns and the slew rate from 20.1 to 5.05 V/us, and read the
       transistors' settling as 231.8 ns (82.5 ns unpatched) and the model's
       as 174.6 ns, an error of 24.7 %. The layout fault patches
       layout/ota_core.py (the sense device of one side takes its gate from
       its own side's o1) and rebuilds.
     - [[fault]] reference_switch_closed (row powerdown),
       mode_units_inverted (row settle_fast, 231.8 ns at tt and 322.2 ns at
       ss_hot by ``signoff sim`` on the patched copy) and sense_same_side
       (lvs of ota_core). Full run.
   * - 16
     - A slew-then-one-pole model with wc = beta x 2 pi x UGB misses 10 %.
     - high
     - The model carries t0 from the phase generator's block run (6.78 ns at
       tt), and a time constant and slew rate fitted from the amplifier
       closed around the switch network for one 0.8 V step (9.40 ns and
       20.1 V/us in fast mode at tt, against 7.98 ns for the single pole).
       The step bench closes the loop through the switch network itself,
       because with ideal plates the model missed by 14.9 % (design notes,
       6.1).
     - Row model_settle: 75.2 ns against 82.5 ns, 8.9 % at tt. Full run.
   * - 17
     - The wake figure read the first released sample one cycle late, from
       an output that is not the integrator's state during the reset.
     - high
     - Each released level is fitted as a start level plus the running sum
       of gain times input plus offset, and judged against that fit. The wake
       benches drive the 0.8 V input of the settling rows (design notes,
       2.15).
     - Unit tests in tests/test_wake.py (a wandering reset output with a
       right first level gives the earlier cycle, a first level 1 mV off the
       later one); wake_fast, wake_fast_mismatch, wake_fast_alignment and
       wake_slow. Full run.
   * - 18
     - make seq-tb failed on a failing figure, so signoff saw a crash and
       not a figure.
     - medium
     - seq-tb prints its figures and fails only when the simulation could
       not run (compile error, vvp's own failure, no figure lines).
     - Rows seq_bench and seq_reset, and [[fault]] restart_from_zero (the
       hold counter restarts from 0 after a change of fast), for which
       make seq-tb on a patched copy of commit dc38822 printed
       failures = 32. Full run.

The review's two further figures were followed up as well. The input noise
now meets its stretch limit at every corner (design notes, 1.9). In the full run
the first stage's tail current is under 95 % of its final value when ready
rises in fast mode only at ss_cold (93.0 % to 94.5 %), and there the first
released level lies within 0.0074 mV of its fit against a band of 0.4 mV
(design notes, 2.15), so bias_ok was left where it is.

Two points of the plan changed while the model was built. The step bench
closes the amplifier around the switch network itself rather than around Ci
and Cs alone, because with ideal plates the model settled 14.9 % short of the
transistors (design notes, 6.1). The plan's SQNR of near 100 dB at full scale
assumes a quantiser step of half the DAC's span. With the comparator's levels
at plus and minus full scale the ideal loop gives 83.65 dB at -6 dBFS, and
the model's loop 83.69 dB (design notes, 6.3). Both are held by row
model_settle and printed by model_sqnr in the full run.

Findings of the plan's third review
===================================

The third review read the plan's section on the work beyond the
specification: a low-power mode, the output swing that the loop needs, the
four schematic blocks drawn and the analog half assembled as one macro. The
low-power mode and the output swing are built now. The findings that belong to
drawing the other blocks and to the macro (19, 21, 22 and 24) are open and
go into that work, and nothing of them has been run yet. Finding 26 is closed
by the configurations of the blocks still to be drawn (run E of the fourth
review). "Run C" in this table
means ``make signoff`` on commit 83ea49d, which ended SIGNOFF PASS on
both configurations.

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 30 33

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Bench, row or run
   * - 19
     - Both planted circuit faults patch the bias generator's SPICE, so they
       go dark once the bias generator is simulated from its layout.
     - high
     - Open. The bias generator is still a schematic, so both faults still
       act and are caught (run C). They move into its layout script when it
       is drawn.
     - The faults check of the run that first lists the bias generator's
       layout. Not run yet.
   * - 20
     - The plus and minus 1.2 V output row was taken as out of reach at the
       slow corners, with vcm at 0.6 vdd and the outputs at vcm.
     - none
     - Rows swing_fast and swing_low hold every integration step out to plus
       and minus 1.2 V differential to the small-signal step within 0.1 %
       of it. The swing benches also print vcm and the output common mode,
       and the datasheet and the README give both as measured.
     - swing_fast and swing_low at every corner, run C: at most
       0.0043 % (ss_hot) and 0.0094 % (ff_hot). vcm at rest is
       0.563 to 0.570 vdd in fast mode and 0.591 to 0.593 vdd in low
       mode, with the outputs 31 to 46 mV below it.
   * - 21
     - switch_ron_c reads device conductances inside sc_network, which an
       extraction renumbers.
     - high
     - Open. sc_network is still a schematic. The bench-only copy of its
       schematic comes with its layout.
     - switch_ron_c in the run that first lists sc_network's layout. Not run
       yet.
   * - 22
     - The macro's LVS refuses the 0 V tail source VTAIL in the ota level.
     - medium
     - Open. The macro is not built yet.
     - lvs of the macro's configuration. Not run yet.
   * - 23
     - Low-mode transients at the fast decks' step caps would push CI far
       past its aim of 30 minutes.
     - medium
     - The low-mode whole-circuit decks cap their step at 20 ns against 2 ns
       in fast mode. At tt a 5 ns cap moved the settling and power figures by
       0.17 % at most (design notes, 2.18).
     - Run C's sign-off took 32 minutes on 8 cores, over the aim of 30
       minutes. .ci/run prints the wall time of every CI run.
   * - 24
     - One fixed bootstrapped-switch cell cannot give both the 2 um gates and
       the 1 um reset gates.
     - medium
     - Open. Belongs to the drawing of sc_network.
     - lvs of sc_network. Not run yet.
   * - 25
     - A change of fast restarts the wake-up while low is high.
     - medium
     - The sequencer restarts only on a change of the selected mode, fast
       and not low, or low, so fast toggling with low high changes nothing.
     - The Icarus bench toggles fast with low high and checks that ready
       stays high and no output moves (row seq_bench). wake_low toggles fast
       twice with low high in its steady case, and row wake_low_steady counts
       the falls of ready there: 0 at every corner of run C.
   * - 26
     - The new configurations' locked limits files are not in the lock.
     - medium
     - The locked limits files of cmfb1, cmfb2, the bias generator, the
       switch network and the macro are copied into signoff/, and each has a
       configuration of its name that includes it and lists its block with
       the layout path it will have. Their checks that need the drawing stand
       in signoff/pending with that reason.
     - Run E: the lock check passes, and the five configurations end
       SIGNOFF OPEN with only their not-drawn rows open.
   * - 27
     - ``make sim`` on a fresh clone after ``make setup`` stops at every
       case, because the drawn core's GDS is missing.
     - medium
     - sim, ac, wake and model build the core's layout as a prerequisite,
       and plots runs the benches behind its curves when it is given no
       folder of runs. The README no longer asks for ``make layout`` first.
     - A fresh clone: ``make setup`` and then each of the specification's
       make targets, ``make sim MODE=low`` among them.

Two faults were found while the low mode was built and are kept here beside
the review's.

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 30 33

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Bench, row or run
   * - 28
     - Low mode at ff_hot: o1 sits only 0.63 V under vdd, the Rz replica
       asks for vrz above the rail and XMRA stays in weak inversion, so
       pm_low read 14.7 degrees.
     - high
     - A 2 um by 2 um PMOS beside each XMRA, on in low mode only, takes over
       where o1 sits high (design notes, 1.11).
     - Row pm_low at every corner, run C: at least 64.9 degrees (ff_cold), 71.0 degrees at ff_hot. [[fault]]
       low_nulling_inverted hands the core the inverted gate signal and is
       caught by pm_low.
   * - 29
     - fast and low reached the held mode and the change detector through
       different flops on the same falling edge, so a pin edge inside the
       setup window could change the mode without a restart while ready
       stayed high. The same held for fast before the low mode existed.
     - high
     - Each pin is taken by one flop on the rising edge, and the held mode,
       the change detector and the hold count read only that copy. A change
       that arrives while clk is high now acts one cycle later. The mode
       bits left unknown after a power-up with en high are finding 32.
     - Row seq_bench: the Icarus bench moves the pins 1 ps either side of
       each clock edge and in the same time step as the falling edge, and
       checks at every mode event that ready is low. The previous RTL gave
       584 failures on it. The mode-change cases of wake_fast, wake_slow and
       wake_low each gained one cycle (run C: at most 2.98 cycles).

Findings of the plan's fourth review
====================================

The fourth review ran the landed low mode from a fresh clone and read its
waveforms and CPU use (findings 30 to 32), then read the plan's sections on
CI and on drawing the remaining blocks against the circuit as built (findings
33 to 37). The findings that change the schematics or CI are answered here,
before anything more is drawn. Findings 33 and 36 belong to the drawing of the
bias generator and to the macro, and are open. "Run E" in this table means
the CI run of commit 4d9fd59 from a fresh clone (``.ci/run``), which
ended SIGNOFF PASS on signoff/cisora.toml and signoff/ota_core.toml and
SIGNOFF OPEN on the five configurations of blocks not drawn yet.

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 30 33

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Bench, row or run
   * - 30
     - Every low-mode step away from zero stops on a plateau near -0.75 mV
       and settles in 1500 ns, against 798 ns for the step back; the model's
       single time constant misses the low mode by 73 %.
     - medium
     - Not removed. The cause is the pair of nulling devices: in low mode
       XMRA and XMRB work in weak inversion, so an output held at +0.4 V
       leaves Rz at 31.2 kOhm on one side and 67.9 kOhm on the other, and
       the common-mode loops' recovery current through both Miller
       capacitors becomes a differential error. Four replica-biased PMOS
       nulling devices shortened the step at tt (681 ns to 1256 ns) but
       left pm_low at 38.6 to 55.5 degrees at their worst corners, against
       55 and the present 64.9, so the circuit is unchanged. The tail is
       bounded by the common-mode loops' 0.35 us and stays within the
       settle_low row (design notes, 1.14). A low-mode nulling element
       independent of o1, such as a switched poly resistor, changes the
       drawn core, and this work changes no drawn layout.
     - settle_low at tt, signoff sim of commit 81ba75c: 1500.3 ns leaving
       zero and 798.4 ns back; the four attempts' runs are in the design
       notes. Run E: settle_low 1499.7 ns leaving zero and 798.3 ns back at
       tt, and 1499.7 ns at most over the corners;
       the model's low and slow errors 73.6 % and 16.3 %. Open against
       the review's 20 %.
   * - 31
     - CI used 286 CPU-minutes, about 143 minutes on a 2-core machine, past
       the 120 minutes a CI run may take.
     - high
     - KLU on the wake, swing, integrate, settle_slow and settle_low decks,
       step caps in proportion to the clock period where one tt run showed
       the figures holding, fewer idle cycles in wake_fast and the swing
       decks, sources that pulse only while a case uses them, the rows of
       the longest benches started first, KLU on wake_align, and Gear at a
       100 ns cap on the start-up deck, whose trapezoidal ringing had set
       the start times (design notes, 2.19 and 2.20). No row, corner,
       sample, fault or limit was dropped or widened.
     - Run E: 174.1 CPU-minutes and 25.6 minutes of wall time on
       8 cores, with the per-bench table in the design notes.
   * - 32
     - With en high at power-up and a falling first clock edge, mode and
       mode_low are unknown until that edge.
     - low
     - The held mode loads the pins until a rising edge has taken them with
       en and bias_ok high, and the outputs follow the pins until the held
       mode is loaded. Both flags are reset by en and bias_ok, so the select
       never reads a flop without a value (design notes, 5.3).
     - Row seq_bench: the Icarus bench powers up with en high and the first
       edge falling, and moves the pins while the bias starts. The previous
       RTL gave 33 failures and 12 unknown outputs on it, this RTL none.
       Row seq_flow, run E.
   * - 33
     - A layout fault in the bias generator voids the decks that preset its
       inner nets.
     - high
     - Open. The bias generator is not drawn yet.
     - The faults check of the landing that draws the bias generator. Not
       run yet.
   * - 34
     - The measured levers alone leave CI above its budget once three more
       blocks are drawn.
     - high
     - Each lever was measured at tt on the wake, swing, integrate and
       start-up decks before any drawing, and kept only where the figures
       held (design notes, 2.19). The design notes project about 188 to
       196 CPU-minutes after the three blocks are drawn; the cost of their
       extractions in the whole-circuit decks is an estimate there.
     - Run E (174.1 CPU-minutes) and the per-bench table in the design
       notes. The landing that draws the blocks measures the projection.
   * - 35
     - Route loads between blocks sit in the block files and vanish when a
       block is drawn.
     - medium
     - The loads on ports that run between blocks moved into the levels that
       join the blocks: vbn, vbp, vbpc, vbnc, vref1, vtri, vrz, vc1 and vc2
       into the ota level, and vcm, the summing nodes and bias_ok into
       cisora. The decks that place blocks alone carry the same loads.
       Each block file keeps only its inner nets' estimates.
     - Every row met with the loads at their new level, run E.
   * - 36
     - The integrator level will move every probe path through it.
     - low
     - Open. The integrator level is not built yet.
     - Every wake row after the macro's work. Not run yet.
   * - 37
     - The vcm decoupling as single plates would fail netgen's size match
       once drawn as units.
     - low
     - XCCT is six and XCCB four 2 pF units of 31.6 um square, the unit of
       XCTR, 12.13 pF and 8.08 pF against 12.07 pF and 8.04 pF before, so
       the 3 to 2 ratio is kept.
     - startup at tt after the change, signoff sim with the trapezoidal
       rule of that time: 0.49756 us at most, as before. Run E, with Gear:
       0.293 us at most at tt. lvs of the bias generator when it is drawn.
   * - 38
     - After a long power-down, preset held the outputs at ground and Cs
       pulled vcm down; a first step missed 200 ns.
     - high
     - Smaller loop replicas; phi2 waits for ready (design notes, 1.17).
     - Settle decks from long power-down, run F.

Cases of the second review
==========================

Each case below held for the plan as it was written. The line under each
says what was simulated and what was done.

1. **Reset switches start without bootstrap charge.** rst was high for the
   whole of power-down, so the reset switches' bootstrap capacitors were
   never refreshed and both devices could be off at ss_cold. The sequencer
   keeps rst low until bias_ok rises, and the reset drive is gated by en, so
   the capacitors charge in power-down and during the bias start. wake_fast
   and wake_slow start with a supply ramp with en high, the bootstrap
   capacitors and the outputs at 0 V; the reset switches' Ron times Ci is in
   row switch_ron_c (3.12 ns at ss_cold, full run).

2. **Waiting for bias_ok moved the wake-up past four cycles at an alignment
   the bench skipped.** With two counted edges in fast mode, a bias_ok that
   rises just after a falling edge costs a whole cycle. Fast mode now counts
   one rising edge, and the bench wake_align steps en over a whole clock
   period in eighths, after 1 us of power-down each, at every corner (row
   wake_fast_alignment, at most 4 cycles). The Icarus bench sweeps en over 16
   alignments in both modes.

3. **Preset disabled both CM loops until the first sample.** preset is
   released at the first counted rising edge while rst stays high; cmfb1's
   sinks reach three times their nominal current (design notes, 1.1); the
   wake benches' power-up case starts with the outputs at 0 V.

4. **bias_ok reset the mode, which could restart the wake-up for ever.** mode
   has no reset: it follows fast while en is low and afterwards changes only
   on the falling edge; bias_ok low restarts only the hold. The Icarus bench
   has cases that drop bias_ok during and after the hold in both modes.

5. **A mirror share of one third cancels the second stage's CM inversion.**
   The first circuit put the mirror at 15 % at tt and 19.6 % in slow mode
   at ff_hot, with a spread of 13.7 % to 18.1 % over 10 mismatch samples at
   tt, so a mismatched instance at ff_hot could pass one fifth. The triode
   bias loop's target was lowered (design notes, 1.8), and the full run read
   12.8 % at tt, at most 15.5 % at any corner and 11.6 % to 14.5 % over the
   mismatch samples. Rows mirror_share_fast and mirror_share_slow hold the
   share to at most 20 % at every corner, mirror_share_fast_mismatch in 10
   mismatch samples, and the CM step runs with 10 mismatch samples in row
   cm_step_fast_mismatch (6.3 % overshoot at most).

6. **The permitted input common mode takes the tail's headroom at
   ss_cold.** Row settle_fast_input_cm runs fast settling at ss_cold with the
   input common mode at vcm - 0.1 V and vcm + 0.1 V, over 12 more cycles so
   that charge carried onto Ci has built up. The full run read
   110.7 ns to 120.5 ns against 200 ns at ss_cold, so the input pair and
   tail were left as they are. The row was then extended to ss_hot, where
   signoff sim of the same circuit read 156.7 ns to 167.6 ns. The
   summing-node voltages themselves were not printed in these runs.
