Block runs
==========

The decks in benches/blocks/ are run by hand, outside CI, at the corners and crossings that the specification's
ranges allow. Their figures are recorded here. All are schematic simulations with the kit's models. "Slow" is
ss, 1.62 V, 100 C with res and cap high, "fast" is ff, 1.98 V, 0 C with res and cap low.

Switch on-resistance (switch_ron.sp)
------------------------------------

Worst value over inputs from 0.6 to 1.2 V with 5 mV across each path, ss, 1.62 V, res and cap high.

.. list-table::
   :header-rows: 1

   * - Path
     - 0 C
     - 100 C
     - Limit
   * - Test mux, each of the six paths
     - 231 Ohm
     - 163 Ohm
     - 300 Ohm
   * - Sampler top switch
     - 61.8 Ohm
     - 60.7 Ohm
     -
   * - Sampling-only bottom gate (3584 units), time constant at cap high
     - 219 Ohm, 3.91 ns
     - 154 Ohm, 2.75 ns
     - 5 ns
   * - Unary bottom gate (64 units)
     - 12.2 kOhm, 3.9 ns
     - 7.9 kOhm, 2.5 ns
     - 5 ns
   * - B5 bottom gate
     - 3.70 ns
     - 2.35 ns
     - 5 ns

Bridge (bridge_block.sp)
------------------------

R_ref from a DC replica is 10000.2 Ohm at typical, 50 C, 11710.8 Ohm at slow and 8330.2 Ohm at fast. The end
switches at their operating current measure 7.54 Ohm (PMOS) and 6.88 Ohm (NMOS) at slow and 7.67 and 5.27 Ohm at
ss, 1.62 V, 0 C, against 10 Ohm. A 1.3 us pulse with the full DAC load draws 1.08 times VDD^2 t_on/R_ref at
typical. Sleep leakage of the bridge alone is 0.79 nW with both ends low and 0.35 nW with both high at typical,
25 C; in the whole circuit the ends held high cost far more (see sleep in doc/design_review.rst, finding R13).

Sampler (sampler_block.sp)
--------------------------

The top plates open about 31 ns before the bottoms. The charge-injection step when the tops open is common mode
(1.99 and 2.01 mV at typical, 100 mV input) with a differential part of -23 uV, which is proportional to the
input: a gain term of about -0.02 %. The test mux and the sampler add about 1.0 pF to the bridge node, so C_p
with the 0.5 pF pad and the DAC's bottom-plate parasitics is above the 1 pF that the plan budgeted. The bridge
settling row measures the time constant of the whole node, so it includes them.

Comparator and loop delay (comparator_corners.sp, loopdelay.sp)
---------------------------------------------------------------

Worst decision time at 1 mV and 0.1 mV, for common modes 0.8, 1.0 and 1.2 V:

.. list-table::
   :header-rows: 1

   * - Condition
     - 0.8 V
     - 1.0 V
     - 1.2 V
     - Reset
   * - Slow
     - 1.59 / 1.71 ns
     - 1.18 / 1.28 ns
     - 1.08 / 1.18 ns
     - 0.156 ns
   * - Typical
     - 1.03 / 1.11 ns
     - 0.78 / 0.84 ns
     - 0.71 / 0.78 ns
     - 0.112 ns
   * - Fast
     - 0.67 / 0.72 ns
     - 0.55 / 0.60 ns
     - 0.52 / 0.56 ns
     - 0.086 ns
   * - ss, 1.62 V, 0 C
     - 1.67 / 1.78 ns
     - 1.13 / 1.23 ns
     - 1.03 / 1.13 ns
     - 0.159 ns
   * - ff, 1.62 V, 100 C
     - 0.89 / 0.97 ns
     - 0.77 / 0.84 ns
     - 0.74 / 0.81 ns
     - 0.121 ns

Every decision was correct, including 0.1 mV straight after a 10 mV decision of the other sign. Those figures
were taken with 35 delay units; the decision times do not depend on them.

The loop delay, with 56 units, from RDY falling to GO rising is 5.89 ns at slow, 6.85 ns at ss, 1.62 V, 0 C,
3.46 ns at typical, 2.88 ns at ff, 1.62 V, 100 C and 2.25 ns at fast. GO falls 0.18 ns after RDY rises at slow, and
a 0.25 ns RDY pulse empties the delay node as fully as a 0.5 ns one.

DAC with its sampler (cdac_block.sp)
------------------------------------

The largest step that a trial makes, four unary segments at once (512 codes), settles to within a quarter code
of its final value 4.39 ns after the control edge at the logic output at slow, 3.77 ns at ss, 1.62 V, 0 C,
2.55 ns at typical, 2.53 ns at ff, 1.62 V, 100 C and 1.64 ns at fast. The DAC's next decision comes one RDY pulse
plus one loop delay after RDY rises, and its control edge one logic delay after it, so the margin is 1.1 ns at slow,
2.7 ns at ss, 1.62 V, 0 C, 0.8 ns at typical and 0.5 ns at fast. At ff, 1.62 V, 100 C it is only about 0.2 ns with a
0.4 ns logic delay. The gain from code 0 to 1023 is 0.992 to 0.995 of ideal (the top-plate parasitic), one LSB
unit moves the input by 0.986 to 0.996 codes, and the offset capacitor shifts the codes by 0.67 to 0.71 of a
code against the 0.75 of an ideal series pair, because its middle node carries about 1 fF of parasitic. The top
plates sit at 0.564 to 0.567 VDD during the conversion.
