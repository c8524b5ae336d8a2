Design review
=============

The plan was reviewed twice before design work, and the first whole circuit once more, by readers who had no part
in it and worked concrete cases through it. The tables keep every finding: the failing case, its severity, the fix
(or the reason for none), and the test or run that covers it. Findings R1 to R13 come from the first review of the
plan, C1 to C4 from the second, L1 to L12 from the review of the first whole circuit, and P5 from the review of the
plan after the specification. Runs named "conversion", "linearity", "testmode", "decision", "loop" and "sleep" are
the sign-off benches of signoff/rutherm.toml, and "comparator", "sampler" and "cdac" the configurations of the
drawn blocks; block runs are the hand-run decks in benches/blocks/, recorded in doc/block_runs.rst. Figures of the
L rows come from the extracted comparator and sampler with the other blocks as schematics, unless a row says
otherwise; those of sign-off rows are from the CI run of commit 38259d2, the others from the block runs.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Removing about 38 sampling units to cancel a 100 fF top-plate parasitic makes every code 0.46 % short:
       -1.76 LSB at +/-150 mV in test mode at 1.62 V, over the limit with settling and INL added.
     - Serious
     - Every unit of each side samples and nothing compensates the parasitic, which holds no signal charge.
     - tests/test_charge_model.py (codes unchanged with 0, 100 and 200 fF on the top plates; removing 38 units
       moves the code by 3 or more); testmode at +/-150 mV, slow and fast (0.24 and 0.20 LSB).
   * - R2
     - Regular-Vt transmission gates are nearly off at mid-rail at ss, 1.62 V, 0 C, so the mux and sampler
       would need 320 to 980 um devices and C_p would reach several pF.
     - Serious
     - LVT gates in the test mux and the sampler's bottom plates.
     - benches/blocks/switch_ron.sp at ss, 1.62 V, 0 C and 100 C (worst mux path 231 and 163 Ohm against 300;
       worst bottom-plate time constant 3.9 and 2.7 ns against 5); bridge_settling at slow; the 0 C point of
       the slow linearity run.
   * - R3
     - One transient runs at one temperature, so five measurements in one deck would all read the same code and
       the linearity row would pass without measuring anything.
     - Serious
     - Linearity is a command bench that writes one deck per temperature from the sign-off header and netlist
       and runs five ngspice processes.
     - tests/test_linearity.py (a planted 3 LSB bow is reported as 3; a failed or garbled run fails); the
       linearity runs, whose D1 - D2 spans 235 codes from 0 to 100 C at typical and slow and 234 at fast.
   * - R4
     - The energy budget left out the 27th cycle, the DAC charge and the logic, which draws no current in
       d_cosim.
     - Minor
     - Output registers load only when written, so synthesis can gate their clock; the logic's energy is
       added from Liberty figures and printed apart (energy_logic_nj).
     - energy at typical; tests/test_logic_estimate.py.
   * - R5
     - A conversion takes about 4 CLK at slow, not 3, and the co-simulation's default delays are 1 ns.
     - Minor
     - The bridges and the d_cosim output delay are set explicitly (0.3 ns typical, 0.7 ns slow, 0.2 ns fast,
       now 0.95, 1.65 and 0.6 ns after L2 and L13); the watchdog ends a conversion after 6 CLK.
     - measurement_time (linearity, every corner); the watchdog cases of tests/rtl/tb_rutherm_ctrl.sv.
   * - R6
     - TON had no bounds: 0 samples an unpowered bridge and 36 or more breaks 5 us.
     - Minor
     - TON is a signed trim around a default, so a tied-off input gives the default (21 + TON, 13 to 28 CLK).
     - tests/rtl/tb_rutherm_ctrl.sv (13, 21 and 28 track cycles).
   * - R7
     - The 400 kS/s stretch row cannot be reached at the default on-time.
     - Minor
     - None at the default; the row stays printed as unmet. TON = -8 (13 CLK, 9.7 tau at typical) is the mode
       that approaches it.
     - rate (conversion, typical).
   * - R8
     - Numbers in the plan were wrong (reference length, span, slow R_ref and tau).
     - Minor
     - Recomputed: 173.13 um gives 10.0 kOhm at 50 C; the span is 236 codes.
     - benches/blocks/bridge_block.sp (10000.2 Ohm at typical, 50 C); the typical linearity run.
   * - R9
     - Zero input reads 511 because of the half-code offset.
     - Minor
     - The code formula states the offset. With the half-code decision of L12 it is
       2 D + h = floor(1022 + 8192 (V_AP - V_AN)/VDD), so zero input lies on the 511/512 transition.
     - tests/test_charge_model.py.
   * - R10
     - ivlng keeps one 32-bit word per port.
     - Minor
     - The co-simulated wrapper has ports of 10, 22 and 32 bits.
     - Every whole-circuit bench; tests/test_rtl.py.
   * - R11
     - Switches sized at the wrong temperature: a fully-on switch is slowest hot.
     - Minor
     - Bridge end switches and mux sized at ss, 1.62 V, at both 0 C and 100 C.
     - benches/blocks/bridge_block.sp (7.5 and 6.9 Ohm at slow, 7.7 and 5.3 Ohm at ss, 1.62 V, 0 C, against 10).
   * - R12
     - CI time left out the planted faults, which rerun their row at every corner.
     - Minor
     - Circuit faults will be aimed at the conversion and decision benches; one whole-circuit run was timed
       first.
     - Not built yet: the planted faults stand in signoff/pending.
   * - R13
     - Two large bridge switches off with VDD across them leak in sleep.
     - Minor
     - HVT PMOS switches. The bridge alone leaks 0.44 nW less with both ends high at typical, 25 C, but a
       variant of the whole-circuit sleep bench with the logic's sleep state changed to both ends high (run once
       at typical, test pins at mid supply) drew 318 nW, because the bridge node at VDD leaks through the LVT
       test mux. The ends stay low in sleep.
     - benches/blocks/bridge_block.sp; sleep at typical (11.2 nW).
   * - C1
     - RDY drops the comparator clock as it clocks the SAR register, so the comparator can reset and remove its
       decision before a flip-flop behind a clock tree captures it. d_cosim captures at the RDY event and no row
       could see it.
     - Serious
     - The comparator holds DEC in a latch until the next decision, and RDY rises only after DEC agrees with the
       winning side. The flow's constraints between DEC and RDY, and between the DAC controls and the
       comparator clock, are not built yet.
     - decision_before_ready (decision, every corner: 0.10 ns at fast, 0.22 ns at slow); the flow stands in
       signoff/pending.
   * - C2
     - With the half-code offset D1 - D2 takes only even values, so quantization alone can use the whole 2 LSB
       of the linearity row after correction.
     - Serious
     - A capacitor of 0.75 unit stepped on the p side when the conversion started, so that D1 - D2 stepped by one
       code. L12 showed that comparator offset undoes it; the eleventh decision of L12 replaced it.
     - See L12.
   * - C3
     - DONE from the previous measurement is still high after START, so a node that restarts CLK and waits for
       DONE reads the old codes, or stops CLK with the bridge on.
     - Serious
     - A flip-flop clocked by START holds the request and clears DONE asynchronously at the START edge.
     - tests/rtl/tb_rutherm_ctrl.sv (two measurements with CLK stopped between them).
   * - C4
     - The plan's 21.7 pF DAC is not the 16 pF that the specification asks for, although the kit allows it
       with 4096 units a side and the last bit switched on one side.
     - Minor
     - 4096 units of 1.25 um (3.92 fF) a side, 512 switched, the last bit on the p side only; the default
       on-time is 21 CLK, with TON reaching 13.
     - bridge_settling (9.6 tau at slow); energy (1.22 nJ at typical); tests/test_charge_model.py.

Review of the first whole circuit
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - RDY was high for 0.33, 0.24 and 0.17 ns (slow, typical, fast), while the SAR register's dfrtp_1 and
       dfstp_1 need 0.33 and 0.75 ns at ss_100C_1v60 before any clock tree; through one clock buffer a dfstp_1
       missed its bit at slow.
     - Serious
     - The loop delay lets GO fall only once RDY, delayed by two long-channel inverters, has risen, and the SAR
       register uses reset flip-flops only (yosys maps no set flip-flop to the RDY domain).
     - rdy_width (decision, every corner, at least 0.7 ns: dfrtp_1's 0.47 ns at ss_100C_1v60 with a 0.1 ns
       edge, plus 0.2 ns for the clock tree): 2.18, 1.43 and 1.01 ns at slow, typical and fast; the planted
       fault short_ready_hold; tests/test_rtl.py.
   * - L2
     - The DAC settled only 0.2 to 0.5 ns before the next decision at ff, 1.62 V, 100 C and at fast, with a
       logic delay shorter than the mapped path's.
     - Serious
     - The loop bench drives the DAC through the mapped cells (clkbuf_16, dfrtp_1, and2_1, buf_4, extracted from
       the kit's layouts), and RDY's longer pulse leaves the DAC more time. The d_cosim output delay of the
       whole-circuit benches follows the bench's path delay.
     - loop_margin (loop, every corner, at least 0.5 ns): 2.44, 1.56 and 1.02 ns at slow, typical and fast;
       the crossings of doc/block_runs.rst, 1.27 ns at worst (ff, 1.62 V, 100 C, res and cap low).
   * - L12
     - Comparator offset (sigma 5.2 mV) moves the phase of both conversions, so the three-quarter code offset
       failed for some parts: D1 - D2 stepped by two codes again, and a -61 uV offset took the slow linearity
       from 0.64 to 1.40 LSB.
     - Serious
     - An eleventh decision on a half unit (two units in series on the n side, stepping down), with DIFF in half
       codes; the three-quarter offset capacitor is gone. The middle node's parasitic makes the half step 0.45
       to 0.47 of a code, which widens the half-code bound by at most 0.05 LSB.
     - tests/test_charge_model.py (offset swept over one code: within 0.5 LSB, and within 0.54 LSB with a
       0.6 fF middle node; without the half decision it reaches 0.95); the slow linearity repeated with an
       offset source of 157 and 177 uV (0.40 and 0.45 code), 0.41 LSB as without it (doc/block_runs.rst).
   * - L13
     - The routed logic missed setup from DEC to the SAR register by 0.86 ns at slow and 0.21 ns at fast: DEC led
       RDY by only 0.18 to 0.36 ns, and d_cosim, which has no gate delay, had hidden it. Found by the flow bench,
       and the change reviewed again afterwards.
     - Serious
     - The ready buffer delays RDY to the logic, the loop delay's capacitor went from 56 to 68 units, and each
       corner is timed at its own decision cycle with the tighter figures of its passives. The second review
       found three minor faults, all mended: the documents claimed that DEC stays the last select after
       synthesis, the slow timing used the passives-high figures only, and the decision and loop benches loaded
       DEC and RDY more lightly than the routed logic.
     - flow_setup_slack and flow_hold_slack (flow bench); decision_before_ready, rdy_width and loop_margin at
       every corner; the ready buffer, decision and loop at every condition (doc/block_runs.rst); a yosys
       equivalence proof of the old and new SAR register, run in the review.
   * - L3
     - A comparator that stops answering ends in DONE with codes that look valid.
     - Serious
     - ERR is set with DONE when the watchdog ended either conversion, and is cleared with DONE.
     - tests/rtl/tb_rutherm_ctrl.sv (a comparator that stops after 0, 1, 5 and 9 decisions in each
       polarity); the benches fail a record with ERR set.
   * - L4
     - The SAR register took any RDY while CONV was high: a stray RDY before CMP_EN counted as a decision, and a
       late one after the watchdog changed the copied code.
     - Minor
     - The SAR register's enable is CMP_EN, and the code is copied only after the synchronised done flag or the
       watchdog.
     - tests/rtl/tb_rutherm_ctrl.sv (a stray RDY, and a late RDY 0 to 60 ns after the watchdog).
   * - L5
     - The bridge is on for 22 + TON CLK, not 21 + TON.
     - Minor
     - The port table gives 22 + TON CLK (14 to 29), the sample cycle included.
     - tests/rtl/tb_rutherm_ctrl.sv (ENDA_HI high for 14, 22 and 29 CLK at TON = -8, 0 and +7).
   * - L6
     - TEST and TON were loaded into several flip-flops on one edge, so a change on that edge could split them.
     - Minor
     - They are loaded once, into one register, when the request is taken, and must be static from START to
       DONE.
     - tests/test_rtl.py (each TEST and TON bit reaches exactly one flip-flop in the mapped netlist);
       tests/rtl/tb_rutherm_ctrl.sv (changes on and after the START edge).
   * - L7
     - RST_N during a conversion closes the bottom-plate gates and releases the DAC drivers at the same instant.
     - Minor
     - None: the overlap draws a 15 mA spike for a few nanoseconds and moves AP and AN with the bridge off, and
       the next measurement samples afresh, reading exactly the codes of a run without the reset.
     - The whole circuit at typical with RST_N low for 100 ns inside the first conversion, then a measurement
       (benches/blocks/reset_conversion.sp, doc/block_runs.rst).
   * - L8
     - The decision bench ran at 1.0 V common mode, not the top plates' 0.5645 VDD.
     - Minor
     - The decision benches run at 0.5645 VDD.
     - decision_time (2.07 ns at slow, extracted comparator) and the comparator configuration's row.
   * - L9
     - MOSFETs with m alone drew one finger's mismatch.
     - Minor
     - Matched multi-finger devices (the comparator's input pair, the sampler's switches, the bridge switches
       and the test mux) have m = mult = n.
     - A 24-sample comparator offset run (sigma 4.85 mV, -12.9 to +6.1 mV, schematic, typical;
       doc/block_runs.rst); offset_spread.
   * - L10
     - The START rules were not written down: a START in the FINISH cycle lost the first DONE.
     - Minor
     - START is taken only while no measurement runs, from reset or DONE on; the port table says so.
     - tests/rtl/tb_rutherm_ctrl.sv (START during a measurement, in the FINISH cycle and just after DONE).
   * - L11
     - Comments were rarely bare labels, groups repeated one note, the results table lacked units and limit
       directions, and the result bits were named c, e and x.
     - Minor
     - Comments rewritten as labels with notes only on unusual sizes (the comparator, the DAC and the loop delay
       first), whole-word result names (d1, d2, diff), and units with minimum or maximum in the README.
     - Reading the files.

Review of the specification as built
------------------------------------

Findings S1 to S14 come from a review of the landed design against held-out checks that its rows never name.
Figures of rows S1, S2, S5 and S6 are from single runs of the sign-off benches with signoff sim on commit 0fecd7f
and its flow build, and those of the other rows from the runs named in each, with the extracted comparator and
sampler and the other blocks as schematics, unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The energy row added the logic's energy from the mapped netlist (0.275 nJ at typical), which has no clock
       tree. Replayed on the routed netlist, the same activity takes about 0.44 nJ, much of it in the clkbuf_16
       cells of the clock tree and in the clock nets.
     - Serious
     - The logic's energy is OpenSTA's report_power on the routed netlist with its SPEF, over the activity of a
       replay of the run on that netlist in Icarus with the kit's cell models (read_vcd on every cell pin), times
       the replay's length, with the clocks defined at the replay's mean periods. Sleep takes the routed
       netlist's leakage from report_power. The project's own Liberty arithmetic is gone. The flow is a build
       step of make test and make measure, and a missing or stale routed netlist fails both figures.
     - energy at typical: 1.484 nJ (1.015 transistors, 0.469 logic, of which 0.214 clock network), against
       1.5; sleep_leakage at typical: 13.06 nW (3.17 nW logic); tests/test_logic_energy.py (10 fF switched
       100 times gives 1.62 pJ through OpenSTA, and the same over a record twice as long; the replay toggles
       every flip-flop that toggles in the RTL run, the state machine by its values; a missing routed netlist
       fails). With the clock gates and the smaller CLK tree that followed (doc/failures.rst, Logic energy at the
       row's limit) and the drawn DAC, the CI run of commit f2fa168 gives 1.217 nJ (0.183 logic, 0.064 of it
       clock network) and 13.3 nW (3.0 nW logic).
   * - S2
     - flow/constraint.sdc held the RDY pulse, its edge, the DEC lead, the DAC path, the loop margin and the
       cycle as typed numbers, so with the short_ready_hold fault the flow still reported +0.89 ns of pulse
       slack.
     - Serious
     - The flow bench runs the decision and loop decks itself at the analog condition of each Liberty corner,
       passives high and low, from the typical sign-off header and the sign-off cells of its no_corners command,
       and times each corner against the tighter figures. DEC's edge is measured too. The routing build, which
       runs no deck, repairs against the rows' limits (0.7 ns pulse, 0 ns DEC lead, 0.5 ns loop margin) and
       against targets for the edges, the DAC path and the cycle.
     - flow_setup_slack and flow_hold_slack (flow bench); the short_ready_hold patch on a copy, which leaves no
       RDY pulse at the logic at any corner, so the bench fails every corner, and a copy with 0.8 um hold
       inverters, whose pulse-width slack falls from +1.66 to +0.81 ns and setup slack from +0.13 to -0.59 ns at
       ss_100C_1v60 (doc/block_runs.rst, on the flow build of commit 8702aed); tests/test_flow_measure.py.
   * - S3
     - The noise bench took the spacing of D1's and D2's samples as 27/16 us, which holds only at TON = 0 and
       16 MHz, and kept the sampling deck's 50 uA reference current as a number of its own.
     - Minor
     - The model reports the time between the two samplings of every measurement, and the noise bench takes the
       spacing from a noise-free model run with the corner's parameters. The reference current is written into
       the sampling deck from the constant that reads it back.
     - tests/test_model.py (the spacing grows by 15 CLK from TON = -8 to +7 and is 27 CLK at TON = 0); the
       noise bench at typical (1.75 us).
   * - S4
     - The noise model ran with the corner's VDD and DAC capacitance only, without the latch's regeneration noise
       and the reset kT/C of the comparator's nodes, and the offset deck used bare transistors and MIM capacitors.
     - Minor
     - The noise bench runs the model bench's block decks at its corner and gives the model every parameter. The
       kT/C of the integration and latch nodes at the opening of their reset and the latch's noise while it
       regenerates are referred to the input by charge kicks in the transient of one integration and added to the
       held .noise. The offset deck closes a servo on the trip point through the sampler and DAC cells.
     - tests/test_noise.py (kick referral, a halved response and a kick of the wrong sign) and
       tests/test_model_agreement.py (trip points, a servo at its reach); the noise bench at typical: 25, 106 and
       95 uV for the three terms, 238 uV a decision in all, and the row at 0.65 LSB against 0.55 without them.
   * - S5
     - The flow timed slow at ss_100C_1v60 alone, although the kit also has ss_n40C_1v60.
     - Minor
     - The flow bench times ss_100C_1v60, ss_n40C_1v60 and ff_n40C_1v95, each with a 5 % derate, prints
       every corner's figures and judges the rows on the worst.
     - flow bench: setup +0.195, +0.490 and +0.388 ns, hold +0.684, +0.587 and +0.211 ns, pulse width +1.67,
       +1.64 and +0.91 ns at ss_100C_1v60, ss_n40C_1v60 and ff_n40C_1v95.
   * - S6
     - The logic bench did not check the track length in test mode, the reset test ran on the RTL only, and an
       unknown TEST or TON at START was not recorded.
     - Minor
     - The logic bench checks the test-mode track (21 + TON CLK in each conversion) and the crossing of the legs
       (22 + TON CLK before the second sample), at TON = -8, 0 and +7. The reset bench also runs on the routed
       netlist with the kit's cell models (bench logic_routed, with rows of its own, so that a fault planted in
       the RTL needs no new route). The port table states that TEST and TON are driven and static, and the
       unknown case is recorded.
     - logic_bench and logic_reset (0 and 0); logic_reset_routed and logic_routed_checks (0 and 0);
       tests/test_logic_bench.py (an output of the routed netlist forced unknown is counted); the runs with TEST
       or TON unknown at START (doc/block_runs.rst).
   * - S7
     - doc/block_runs.rst said that the slow linearity run at the worst comparator-offset phase was not reached.
     - Minor
     - The slow linearity was run with -61 uV at the comparator input and recorded: 0.64 LSB against 0.41 LSB
       nominal, inside the half-code bound. The model bench's offset sweep, which had missed that phase with
       eight steps, has 16.
     - The run in doc/block_runs.rst (Linearity with a comparator offset).
   * - S8
     - linearity.run_temperature, noise.run_deck and model_agreement.run_deck each wrote and ran their own deck
       and read errors three ways, one of them on the exit status alone.
     - Minor
     - measure/deck.py composes and runs every deck that a script runs itself and fails on a non-zero exit, an
       error line, a failed measure or an aborted analysis. read_wrdata reads the noise spectra too, with the
       scale's name and order as arguments.
     - tests/test_deck.py (failing and garbled logs without ngspice, and a failed measure with it); the noise,
       model and linearity benches at typical.
   * - S9
     - The comparator's offset moves with common mode, by -3.4 to +3.6 uV per mV over six samples of the
       extracted comparator, and the common mode of the last decisions differs between D1 and D2, so part of the
       offset stays in D1 - D2 with opposite signs at 0 and 100 C. No row saw it.
     - Minor
     - The model's offset follows the top plates' common mode. The model bench measures the slope on the nominal
       comparator and on eight mismatched ones at three common modes, and every part of its linearity over parts
       takes one of them. The datasheet states the error that the slopes leave after the 50 C correction.
     - tests/test_model.py (a doubled or negated slope moves the codes) and tests/test_model_agreement.py; the
       model bench at typical: slopes of -4.9 to +2.6 uV per mV over eight comparators, and up to 0.34 LSB
       after the correction.
   * - S10
     - The datasheet gave the offset spread as the 1.74 LSB of 24 samples, while the kit's mismatch law for the
       three references gives about 2.4 LSB.
     - Minor
     - The datasheet gives 2.37 LSB from the law beside the sampled figure. The references alone through the same
       24 samples give 1.75 LSB and through 300 give 2.35 LSB, so the low figure is the draw of those samples.
     - The reference_spread row of benches/blocks/blocks.toml at 24 and 300 samples (doc/block_runs.rst).
   * - S11
     - The comparator offset bench ramped only +/-12.5 mV, about 2.5 sigma.
     - Minor
     - The ramp runs from -20 to +20 mV, and a row of benches/blocks/blocks.toml takes the sigma over 24 samples.
     - The 24-sample run on the extracted comparator: -16.4 to +13.9 mV, sigma 6.81 mV, three samples beyond the
       old ramp (doc/block_runs.rst).
   * - S12
     - The comparator configuration's decision bench loaded DEC with 15 fF against the routed logic's 46 to 48 fF.
     - Minor
     - DEC carries 46 fF there, as in the whole-circuit decision bench, and in the noise and offset decks.
     - signoff run signoff/comparator.toml: decision_time 1.36, 2.15 and 0.97 ns at typical, slow and fast.
   * - S13
     - The design description gave the co-simulation's output delay as 1.25, 0.75 and 0.45 ns and L2 named
       clkbuf_4 for the loop bench's clock buffer.
     - Minor
     - The documents give the benches' 1.65, 0.95 and 0.6 ns at slow, typical and fast and clkbuf_16.
     - Reading benches/rutherm_logic.inc and benches/loop.sp against doc/design.rst and this table.
   * - S14
     - The port tables gave no capacitance that SNS may carry and no TON range within which the rows hold.
     - Minor
     - The SNS, SNSB and TON rows state both.
     - Reading both port tables against cells/bridge.sp and bridge_settling at slow.

Review of the plan after the specification
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P5
     - Magic's flat extraction of about 8700 MIM units was estimated at 34 to 70 CPU minutes, and every
       configuration that lists the DAC extracts it again.
     - Serious
     - The DAC is one unit cell arrayed, with the bottom-plate routing below the plates and the top-plate straps
       in the gaps between columns. The whole cell, 8842 units and 415 MOSFETs, extracts with LVS in 11.8 s of CPU
       time, because signoff flattens it first and the flat extraction itself is fast.
     - /usr/bin/time -v signoff extract signoff/cdac.toml cdac (11.5 s user, 0.3 s sys); after the driver
       rework of commit 6b6a159, 8.0 s user and 0.4 s sys. The whole-circuit benches simulate the extraction with
       each segment's parallel units merged (layout/merge_units.py, tests/test_merge_units.py), which halves a
       conversion's time with the same figures (doc/block_runs.rst, Simulator settings of the whole-circuit
       decks); the CI run of commit f2fa168 took 136 CPU minutes.
