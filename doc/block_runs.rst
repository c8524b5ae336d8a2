Block runs
==========

The decks in benches/blocks/ and the sign-off benches are run by hand, outside CI, at the corners and at the
crossings that the specification's ranges allow, with

    signoff sim benches/blocks/blocks.toml BENCH --corner NAME

Each was run once on the design of commits e2cc53b to 8ad8bcf (the cells did not change between them), with the
comparator and the sampler extracted from their layouts and the other blocks as schematics, and the kit's models.
The block runs at slow and cold and at fast and hot with low supply, except the DAC block, were made one commit
earlier (31e0407), when the DAC's half unit sat on the p side; none of them switches it. Other exceptions are named
where they occur.

.. list-table:: Conditions
   :header-rows: 1

   * - Name
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - typical
     - tt
     - 1.8 V
     - 25 C
     - nominal
   * - slow
     - ss
     - 1.62 V
     - 100 C
     - high
   * - fast
     - ff
     - 1.98 V
     - 0 C
     - low
   * - slow and cold
     - ss
     - 1.62 V
     - 0 C
     - high
   * - fast and hot at low supply
     - ff
     - 1.62 V
     - 100 C
     - low
   * - slow, passives low
     - ss
     - 1.62 V
     - 100 C
     - low
   * - fast, passives high
     - ff
     - 1.98 V
     - 0 C
     - high

Every block worked at every condition, and no row was missed, so no new row came from the crossings.

Whole circuit
-------------

One conversion (benches/conversion.sp) and test mode at -150 and +150 mV (benches/testmode.sp) at each crossing,
with the comparator, the sampler and the DAC extracted from their layouts (the DAC as the merged netlist of
layout/merge_units.py) and the other blocks as schematics, on commit ef98201.

.. list-table::
   :header-rows: 1

   * - Condition
     - D1 - D2 against ideal (LSB, at most 2)
     - Bridge on-time (tau, at least 9)
     - Bridge energy ratio (0.9 to 1.3)
     - Test mode at -150 / +150 mV (LSB, at most 2)
     - Measurement time (us, at most 5)
   * - slow and cold
     - 1.10
     - 9.62
     - 1.07 to 1.13
     - 0.26 / 0.26
     - 3.82
   * - fast and hot at low supply
     - 0.65
     - 16.2
     - 0.95 to 1.00
     - 0.51 / 0.51
     - 3.70
   * - slow, passives low
     - 1.42
     - 16.5
     - 0.95 to 1.00
     - 0.51 / 0.51
     - 3.76
   * - fast, passives high
     - 0.39
     - 10.0
     - 1.07 to 1.13
     - 0.30 / 0.30
     - 3.69

Slow and cold is the thinnest case for the bridge's settling, 9.62 tau against the 9 of the row, with TON = +1 as
the lever. With the schematic DAC the same runs gave 0.60, 0.15, 0.42 and 0.11 LSB. The drawn DAC has more
top-plate parasitic, most at cap low, which lowers its gain (0.976 at passives low against 0.985 at passives high
in the DAC block runs below), and D1 - D2 shrinks with the gain: at passives low its 434 codes lose 1.4 of them.
The row still holds. After a part's correction at 50 C a gain error of this size leaves at most 0.4 LSB, since
D1 - D2 moves by about 118 codes from 50 C to either end of the range.

The same runs on commit 6b6a159, with a charge tolerance of 0.1 pC in the decks (Simulator settings of the
whole-circuit decks), gave D2 = 736 against 710 at fast with passives high and D2 = 160 against 131 in test mode at
+150 mV, slow and cold: the coarser steps missed decisions. Without it the codes are those above.

Linearity with a comparator offset
----------------------------------

The three-quarter code offset that the half-code decision replaced could be defeated by a comparator offset of the
right phase. The slow linearity run (signoff sim signoff/rutherm.toml linearity --corner slow) was repeated in a copy
of the project whose cells/rutherm_core.sp puts a voltage source in series with the comparator's positive input. The
phase that does most harm was taken from a floor-function model of the two conversions, fitted to the five nominal
codes of each polarity: it predicts 0.41 LSB at no offset, as measured, and at most 0.64 LSB for a shift of 0.39 code
(0.91 LSB over all fits that match the nominal codes, at shifts of 0.43 to 0.47 code). Both shifts were run, and
only the 50 C point moved, by half a code, so the linearity stayed at 0.41 LSB. A -61 uV source, the offset that had
taken the same run from 0.64 to 1.40 LSB before the half-code decision, was run again on the present design
(signoff sim signoff/rutherm.toml linearity --corner slow, commit 41cd0a7, in a copy with the source added). It
reaches the model's 0.64 LSB: against the nominal run the 25 C point reads one code higher and the others half a
code higher, all relative to 50 C. That is inside
the bound that the half-code decision sets, half a code at each temperature and so one code after the 50 C
correction, on top of the circuit's own 0.41 LSB, and far inside the row's 2 LSB.

.. list-table::
   :header-rows: 1

   * - Offset source
     - Corrected error at 0, 25, 50, 75, 100 C (LSB)
     - Linearity (LSB, at most 2)
   * - none
     - -0.09, -0.36, 0, -0.40, -0.41
     - 0.41
   * - 157 uV (0.40 code)
     - 0.41, 0.14, 0, 0.10, 0.09
     - 0.41
   * - 177 uV (0.45 code)
     - 0.41, 0.14, 0, 0.10, 0.09
     - 0.41
   * - -61 uV
     - 0.41, 0.64, 0, 0.10, 0.09
     - 0.64

Reset during a conversion
-------------------------

benches/blocks/reset_conversion.sp holds RST_N low for 100 ns from 1.8 us, inside the first conversion, and starts a
new measurement at 2.1 us, at typical. The reset closes the bottom-plate gates as the DAC drivers let go, so for a
few nanoseconds the drivers reach AP and AN: the supply current peaks at 15 mA and AP and AN jump to 0.73 and 0.80 V,
then decay with the bridge off. The next measurement read D1 = 479, D2 = 541 and DIFF = -124 half codes, with ERR
low, exactly the codes of a measurement without the reset, so the reset is not reordered.

Flow slack against the RDY pulse
--------------------------------

The flow bench takes its analog figures from the decision and loop decks, so its slack follows the RDY pulse. It
was run with signoff sim (signoff/rutherm.toml, bench flow) on the flow build of commit 8702aed, and again in
copies of the project whose loop delay has shorter ready-hold inverters: 0.8 um, 0.5 um, and 0.15 um, which is
the planted fault short_ready_hold. The routed netlist is the same in every run. The constants that the
constraints held before gave +0.89 ns of pulse-width slack with the fault applied.

.. list-table::
   :header-rows: 1

   * - Ready-hold inverters
     - RDY pulse at the logic, ss_100C_1v60 / ss_n40C_1v60 / ff_n40C_1v95 (ns)
     - Setup slack (ns)
     - Pulse-width slack (ns)
   * - 1.2 um, as built
     - 2.04 / 1.89 / 0.95
     - +0.128 / +0.486 / +0.376
     - +1.66 / +1.62 / +0.91
   * - 0.8 um
     - 1.19 / 1.12 / 0.58
     - -0.588 / +0.355 / +0.040
     - +0.81 / +0.85 / +0.54
   * - 0.5 um
     - 0.61 / 0.61 / 0.31, never reaching 80 % of the supply
     - none, the bench fails
     - none
   * - 0.15 um (short_ready_hold)
     - never reaching half the supply
     - none, the bench fails
     - none

With 0.8 um the DAC path misses setup at ss_100C_1v60, because the shorter hold also shortens the loop and the
loop deck leaves 0.56 ns of margin instead of 1.28 ns. With 0.5 um and with the fault the deck gives no RDY edge
to time, so the bench reports every corner as failed and exits with an error.

Unknown TEST or TON at START
----------------------------

A testbench built on the logic bench's harness (not kept) started four measurements with one input unknown at the
START edge and driven low eight CLK later, each followed by a normal measurement, then pulsed RST_N and measured
once more. It was run in Icarus on the RTL and on the routed netlist of the flow build with the kit's functional
cell models, at commit 8702aed.

.. list-table::
   :header-rows: 1

   * - Input at START
     - RTL
     - Routed netlist
   * - TEST unknown (x or z)
     - ENDA_HI, ENDB_HI, MUX_TEST and MUX_SWAP unknown, bridge and test inputs both counted as selected, D1 and
       D2 up to one code off, DONE set; the next measurement is correct
     - as the RTL
   * - TON unknown (all bits x, or one bit z)
     - the track counter holds an unknown count, the sequence stays in its track with no sample and no DONE,
       and every later START is lost
     - every output unknown from the first conversion on, and every later START is lost
   * - RST_N after the above
     - every output known, and the next measurement correct
     - as the RTL

A silicon input is never unknown, so these runs say only that simulation of a system must drive TEST and TON to
known levels from START to DONE, as the port table requires.

Comparator offset
-----------------

benches/blocks/comparator_offset.sp ramps the input through the loop-clocked comparator from -20 to +20 mV and back,
at 0.5645 VDD common mode, and takes the trip point as the mean of the two input levels at which the decision
turns. The row comparator_offset_spread of benches/blocks/blocks.toml takes its sigma over 24 fixed-seed mismatch
samples of the extracted comparator at typical (signoff sim benches/blocks/blocks.toml comparator_offset --corner
typical --samples 24, commit 41cd0a7): the offset is -16.4 to +13.9 mV with a sigma of 6.81 mV. Three of the 24
lie beyond +/-12.5 mV, the reach of the ramp before, so the earlier 4.85 mV (schematic, 24 samples) read low. The
drawn comparator without mismatch trips at +62 uV by the ramp, whose steps are 0.17 mV, and at +10 uV by the
model bench's servo. D1 - D2 cancels all of it.

Reference mismatch
------------------

The offset_spread row reads 1.74 LSB over the 24 mismatch samples of the CI run, while the kit's mismatch law for
res_high_po (2.06 % um on the body and 6.3 % um on the head, w = 5.73 um, l = 173.13 um) gives each reference a
sigma of 0.067 %. D1 - D2 moves by 2048 codes per unit of relative change of any one reference, so three
independent references give 2048 x sqrt(3) x 0.067 % = 2.37 LSB. benches/blocks/reference_mismatch.sp computes
the ideal D1 - D2 at 50 C from three replicas of the reference with the sensor at its 50 C value, and the row
reference_spread of benches/blocks/blocks.toml takes its sigma through the same sampling as offset_spread
(signoff sim benches/blocks/blocks.toml reference_mismatch --corner typical, commit 41cd0a7).

.. list-table::
   :header-rows: 1

   * - Samples
     - Sigma of one reference (%)
     - Sigma of D1 - D2 (LSB)
   * - 24
     - 0.073
     - 1.75
   * - 300
     - 0.066
     - 2.35

The 24 samples give 1.75 LSB, as the CI run does, and 300 give the law's value. The low figure is the draw of
those 24 samples and not the circuit: in them the first and third references happen to be correlated by -0.48
and the second and third by +0.26, where 300 samples show no correlation beyond 0.07. With one bridge added to the
same deck, so that the draws fall on other devices, the same 24 samples give 2.96 LSB. The row holds against its
4 LSB at the law's 2.37 LSB.

Comparator and decision
-----------------------

Decision time at 1 mV and 0.1 mV over common modes 0.8, 1.0 and 1.2 V (comparator_corners.sp), and the decision
bench at 0.5645 VDD with the loop delay (decision.sp).

.. list-table::
   :header-rows: 1

   * - Condition
     - 1 mV, 0.8 to 1.2 V (ns)
     - 0.1 mV (ns)
     - Reset (ns)
     - Decision at 0.5645 VDD (ns)
     - RDY high (ns, at least 0.7)
   * - typical
     - 1.22 to 1.64
     - 1.33 to 1.75
     - 0.18
     - 1.25 to 1.30
     - 1.43
   * - slow
     - 1.79 to 2.43
     - 1.95 to 2.59
     - 0.25
     - 2.00 to 2.07
     - 2.18
   * - fast
     - 0.90 to 1.13
     - 0.97 to 1.20
     - 0.14
     - 0.88 to 0.92
     - 1.01
   * - slow and cold
     - 1.78 to 2.62
     - 1.97 to 2.76
     - 0.26
     - 2.01 to 2.08
     - 1.52 to 2.07
   * - fast and hot at low supply
     - 1.25 to 1.46
     - 1.39 to 1.57
     - 0.19
     - 1.30 to 1.35
     - 1.68
   * - slow, passives low
     - 1.73 to 2.26
     - 1.92 to 2.43
     - 0.25
     - 1.89 to 1.96
     - 2.18
   * - fast, passives high
     - 0.93 to 1.21
     - 1.00 to 1.29
     - 0.14
     - 0.92 to 0.96
     - 1.01

Every decision was correct, including 0.1 mV straight after a 10 mV decision of the other sign.

The comparator configuration's decision bench (benches/comparator_decision.sp) now loads DEC with the routed
logic's 46 fF, as the whole-circuit decision bench does. signoff run signoff/comparator.toml on commit 41cd0a7
passed DRC, LVS and its row with the extracted comparator: the slower of the two decisions at 1 mV takes 1.36,
2.15 and 0.97 ns at typical, slow and fast, against 1.28, 2.04 and 0.90 ns with the 15 fF before.

Loop delay and loop margin
--------------------------

loopdelay.sp drives RDY with pulses of 4 and 2.5 ns. The loop bench (loop.sp) takes the DAC through its largest
step after a decision, two unary segments up and then down, through the extracted kit cells of the mapped path.
The loop bench was run again on commit 6b6a159 with the DAC extracted; the loop delay columns are those of the
runs named at the top.

.. list-table::
   :header-rows: 1

   * - Condition
     - RDY rise to GO fall (ns)
     - RDY fall to GO rise (ns)
     - RDY to DAC control (ns)
     - Loop margin (ns, at least 0.5)
   * - typical
     - 1.23
     - 3.47
     - 1.12 to 1.14
     - 1.72 to 1.80
   * - slow
     - 1.90
     - 5.93
     - 1.81 to 1.86
     - 3.06 to 3.08
   * - fast
     - 0.86
     - 2.20
     - 0.77
     - 1.06 to 1.08
   * - slow and cold
     - 1.78
     - 6.88
     - 1.95 to 1.98
     - 4.08 to 4.26
   * - fast and hot at low supply
     - 1.47
     - 2.86
     - 1.11
     - 1.31 to 1.33
   * - slow, passives low
     - 1.90
     - 4.04
     - 1.81 to 1.86
     - 1.64 to 1.65
   * - fast, passives high
     - 0.86
     - 3.26
     - 0.77
     - 1.85 to 1.89

With the DAC first drawn (commit 892c7d7) the margin was 0.71 to 0.85 ns at slow and went below zero at slow with
passives low (doc/failures.rst, DAC drivers against the drawn array).

DAC with its sampler
--------------------

cdac_block.sp, with a 10-code input: gain from code 0 to 1023, one L unit, the half unit, and the settling of a
four-segment (512-code) step to a quarter code after the control edge. Run again on commit 6b6a159 with the DAC
extracted.

.. list-table::
   :header-rows: 1

   * - Condition
     - Gain
     - L unit (codes)
     - Half unit (codes)
     - Settling (ns)
     - Top plates over VDD
   * - typical
     - 0.981
     - 0.991
     - 0.571
     - 2.06
     - 0.572
   * - slow
     - 0.985
     - 0.996
     - 0.555
     - 3.37
     - 0.570
   * - fast
     - 0.976
     - 0.990
     - 0.592
     - 1.36
     - 0.575
   * - slow and cold
     - 0.985
     - 0.994
     - 0.555
     - 3.16
     - 0.569
   * - fast and hot at low supply
     - 0.975
     - 0.988
     - 0.589
     - 1.87
     - 0.575
   * - slow, passives low
     - 0.976
     - 0.992
     - 0.589
     - 2.42
     - 0.575
   * - fast, passives high
     - 0.985
     - 0.995
     - 0.557
     - 1.86
     - 0.570

The gain below 1 is the top-plate parasitic, which moves no code; the drawn DAC's is 0.975 to 0.985, against 0.991
to 0.994 with the schematic's estimated wires. The half unit steps 0.56 to 0.59 of a code, against 0.45 to 0.47 with
the schematic, from the 0.28 fF between its lower plate and TOPN (doc/failures.rst, Half unit's line beside the
straps); it moves the half-code decision by less than 0.1 code. The four-segment step settles in 3.37 ns at slow,
against 4.45 ns with the schematic DAC.

Switches, bridge and sampler
----------------------------

switch_ron.sp takes the worst value over inputs from 0.6 to 1.2 V with 5 mV across each path; bridge_block.sp
measures the references and the end switches at their operating current; sampler_block.sp times the top and bottom
openings and the charge-injection step at a 100 mV input.

.. list-table::
   :header-rows: 1

   * - Condition
     - Test mux path (Ohm, below 300)
     - Top switch (Ohm)
     - Bottom gate time constant, sampling-only / unary / B5 (ns, below 5)
     - R_ref (kOhm)
     - End switch high / low (Ohm, below 10)
     - Injection step, differential (uV)
   * - typical
     - 94
     - 48
     - 1.58 / 1.37 / 1.23
     - 9.87
     - 5.9 / 4.7
     - -23
   * - slow
     - 163
     - 61
     - 2.74 / 2.51 / 2.35
     - 11.71
     - 7.5 / 6.9
     - -17
   * - fast
     - 52
     - 42
     - 0.88 / 0.75 / 0.66
     - 8.33
     - 5.3 / 3.6
     - -13
   * - slow and cold
     - 231
     - 62
     - 3.91 / 3.88 / 3.70
     - 11.08
     - 7.7 / 5.3
     - -9
   * - fast and hot at low supply
     - 99
     - 54
     - 1.66 / 1.35 / 1.17
     - 8.80
     - 6.7 / 6.1
     - -32
   * - slow, passives low
     - 163
     - 61
     - 2.74 / 2.51 / 2.35
     - 8.77
     - 7.5 / 6.9
     - -28
   * - fast, passives high
     - 52
     - 42
     - 0.88 / 0.75 / 0.66
     - 11.12
     - 5.3 / 3.6
     - -8

The top switches open 0.29 to 0.56 ns after SAMP_TOP, and the bottoms of the sampling-only segment open 0.01 to
0.12 ns apart on their NMOS and PMOS halves. The injection step is common mode except for the few tens of microvolts
shown, which is proportional to the input (a gain term of about -0.02 %). The sampler's own row, the worst
bottom-plate time constant, is signed off on its extracted layout at every corner at 0 and 100 C
(signoff/sampler.toml): 3.91 ns at slow and 0 C.

Ready buffer and loop delay
---------------------------

The ready buffer (cells/readybuffer.sp) went in, and the loop delay's capacitor went from 56 to 68 units, after the
OpenROAD flow showed that DEC reached the SAR register too late (doc/failures.rst). Their block benches, the decision
bench and the loop bench were then run again at every condition, by hand with benches/blocks/blocks.toml, on the
extracted comparator and sampler, with DEC and RDY loaded by the routed logic's pins and wire from its SPEF (33 fF
and 16 fF) besides 15 fF to the analog blocks. The figures in the tables above for the loop delay, the decision and
the loop are from the design before this change. The decision bench's three enable windows were lengthened to 12
to 15 ns at the same time, because at slow and cold the loop delay of 8.1 ns no longer fitted the first one.

.. list-table::
   :header-rows: 1

   * - Condition
     - Ready buffer delay, rise and fall (ns)
     - GO rise after RDY falls (ns)
     - DEC before RDY at the logic (ns, min 0)
     - RDY pulse at the logic (ns, min 0.7)
     - DAC settled before the next decision (ns, min 0.5)
     - Decision cycle (ns)
   * - typical
     - 0.69, 0.59
     - 4.06
     - 0.96
     - 1.33
     - 1.30
     - 4.76
   * - slow
     - 0.99, 0.71
     - 6.95
     - 1.40
     - 2.04
     - 2.19
     - 8.08
   * - fast
     - 0.50, 0.47
     - 2.55
     - 0.69
     - 0.95
     - 0.82
     - 3.04
   * - slow and cold
     - 1.02, 0.71
     - 8.05
     - 1.43
     - 1.89
     - 3.65
     - 9.05
   * - fast and hot at low supply
     - 0.78, 0.65
     - 3.32
     - 1.08
     - 1.59
     - 0.77
     - 4.17
   * - slow, passives low
     - 0.99, 0.71
     - 4.67
     - 1.40
     - 2.04
     - 1.26
     - 5.81
   * - fast, passives high
     - 0.50, 0.47
     - 3.84
     - 0.69
     - 0.95
     - 1.34
     - 4.33

Every condition met the rows. The buffer's slower rising edge shortens RDY by up to 0.3 ns. The comparator's own
decision time at 1 mV, taken at its RDY before the buffer, is 2.16 ns at slow and 2.19 ns at slow and cold.

Rate
----

The stretch row asks for 400 kS/s at typical, 2.5 us a measurement, or 40 CLK at 16 MHz. The sequence takes
4 CLK to take START, then for each polarity 22 + TON CLK of bridge on-time, about 3 CLK of conversion and 2 CLK of
copy and gap, so 44 CLK even at TON = -8, and the on-time is the only part that can shrink. Three runs of the
conversion bench at typical (signoff sim, commit 53edf81, TON pins tied in a copy of benches/rutherm_bench.inc)
recorded it:

.. list-table::
   :header-rows: 1

   * - TON
     - Rate (kS/s, min 400)
     - Bridge on-time (tau, min 9)
     - D1 - D2 against ideal (LSB)
   * - 0
     - 271
     - 14.3
     - 0.01
   * - -4
     - 313
     - 11.6
     - 0.01
   * - -8
     - 371
     - 8.89
     - 0.01

At TON = -8 the bridge no longer settles for 9 tau, even at typical. The row is out of reach at 16 MHz with this
sequence, and stays unmet at 271 kS/s, the rate of the default on-time. A faster rate needs an on-time that tracks
the bridge's time constant, or a faster CLK, which is later work.

Simulator settings of the whole-circuit decks
---------------------------------------------

The conversion and test-mode decks run with reltol = 1e-3 and a largest time step of 5 ns, and save only the nodes
that their records use. One typical conversion of commit 4104354 (comparator and sampler extracted) was run four
ways by hand in ngspice, one thread each. The comparator input 1.5 ns before each of the 22 RDY edges was compared
with the run at reltol = 1e-4 and 1 ns.

.. list-table::
   :header-rows: 1

   * - Settings
     - Time points
     - CPU time (s)
     - Largest change of the comparator input (uV)
     - Codes
   * - reltol 1e-4, step up to 1 ns, every node saved
     - 16692
     - 238
     - reference
     - D1 479, D2 541
   * - reltol 1e-3, step up to 1 ns, every node saved
     - 9967
     - 185
     - 1.2
     - equal
   * - reltol 1e-3, step up to 5 ns, every node saved
     - 7058
     - 138
     - 1.1
     - equal
   * - reltol 1e-3, step up to 5 ns, 22 nodes saved
     - 7058
     - 99
     - 1.1, as without the .save line
     - equal

A change of 1.2 uV is 0.003 LSB. The bridge time constants moved by less than 0.05 % and the transistor energy by
0.03 %. The first conversion's RDY edges came 0.4 ns earlier at reltol = 1e-3, the second's within 0.08 ns. With
no limit on the step, the same deck took 323 s and 25947 time points, and Gear integration took 180 s, so neither
was kept. The decision and loop decks, whose figures are edge times, stay at reltol = 1e-4.

With the drawn DAC in every whole-circuit deck, Magic's flat extraction gives each of its 8842 MIM units a device
of its own, and the typical conversion took 132 s of CPU time in ngspice against about 100 s with the schematic
DAC. Two cheaper forms were run by hand, one thread each, on commit 6b6a159:

.. list-table::
   :header-rows: 1

   * - Form
     - CPU time, typical conversion (s)
     - Codes
   * - Magic's netlist as extracted
     - 132
     - reference (D1 479, D2 541)
   * - charge tolerance 0.1 pC (chgtol = 1e-13) in place of 0.01 pC
     - 82
     - equal at typical, slow and in fast test mode; wrong at fast with passives high (Whole circuit, above)
   * - parallel units merged into one device a segment (layout/merge_units.py)
     - 61
     - equal, every figure within 0.01 %

The merged netlist is exact: units with the same two nets and size are in parallel, and the kit's MIM model
divides its mismatch by the square root of mult, so a merged device has the spread of its units. The whole-circuit
benches take it through the extracted key of the DAC's cell, which makes signoff match it against the schematic
and against Magic's capacitance. The charge tolerance was not kept.
