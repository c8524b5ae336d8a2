Design review
=============

The plan was reviewed twice before design work, by readers who had no part in it and worked concrete cases
through it by hand. The table keeps every finding: the failing case, its severity, the fix (or the reason for
none), and the test or run that covers it. Findings R1 to R13 come from the first review, C1 to C4 from the
second. Runs named "conversion", "linearity", "testmode", "decision" and "sleep" are the sign-off benches of
signoff/rutherm.toml; "block" runs are the hand-run decks in benches/blocks/.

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
     - The bridges and the d_cosim output delay are set explicitly (0.3 ns typical, 0.7 ns slow, 0.2 ns fast);
       the watchdog ends a conversion after 6 CLK.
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
     - The code formula states the offset: D = floor(511.75 + 4096 (V_AP - V_AN)/VDD).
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
     - A capacitor of 0.75 unit (one unit in series with three) steps down on the p side when the conversion
       starts, so both conversions are shifted by three quarters of a code and D1 - D2 steps by one.
     - tests/test_charge_model.py (D1 - D2 takes odd and even values within 0.5 of 2x); linearity at every
       corner.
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
