Rutherm datasheet
=================

Rutherm is an all-dynamic interface for a resistive temperature sensor on SKY130. A half Wheatstone bridge is
switched on only while it is sampled, its outputs are sampled onto the bottom plates of a differential MIM DAC, and a
10-bit asynchronous SAR ADC with a half-code decision converts the held charge. Every measurement reads the bridge
twice, once with its supplies reversed, and reports both codes and their difference, in which comparator offset,
charge injection and flicker noise cancel. Bridge and DAC both work from VDD, so the result is ratiometric and needs
no reference voltage. Rutherm draws no static bias, so between measurements only leakage flows.

A production test mode replaces the bridge with an external differential input, crossed between the two
conversions, so that the converter can be checked without a temperature chamber.

Block diagram
-------------

::

                 END_A / END_B                    MUX_TEST, MUX_SWAP          SAMP_TOP, SAMP
                       |                                 |                          |
   sensor ---+---[ bridge ]---VP, VN---[ test mux ]---AP, AN---[ sampler ]---bottom plates---[ DAC ]---TOPP, TOPN
   SNS, SNSB |                               |                                              |            |
             |                          VINP, VINN                          DAC_U, DAC_B, DAC_LSB,  [ comparator ]--GO--[ loop delay ]
             |                                                              DAC_HALF, CONV           |         |
             |                                                                     |                 DEC   [ ready buffer ]
             |                                                                     |                  |          | RDY
             +---------------------- rutherm_ctrl: CLK sequencer, RDY-clocked SAR register <---------+----------+

.. list-table:: Blocks
   :header-rows: 1

   * - Block
     - Source
     - Contents
   * - bridge
     - cells/bridge.sp
     - two arms of res_high_po references (10.0 kOhm at 50 C) with the sensor in arm A, one complementary switch
       pair with break-before-make drive at each end
   * - test mux
     - cells/testmux.sp
     - transmission gates that connect the bridge, the test input straight, or the test input crossed
   * - sampler
     - cells/sampler.sp, layout/sampler.tcl
     - HVT PMOS top-plate switches and LVT bottom-plate transmission gates, drawn
   * - DAC
     - cells/cdac.sp
     - 4096 cap_mim_m3_1 units a side (16.1 pF), 7 unary segments of 64 units, binary segments of 32 to 1, one unit
       L and a half unit, with their drivers
   * - comparator
     - cells/comparator.sp, layout/comparator.tcl
     - StrongARM latch with an LVT NMOS input pair, DEC latch and ready detector, drawn
   * - loop delay
     - cells/loopdelay.sp
     - makes the comparator clock GO from RDY and CMP_EN, with a ready hold and a DAC-tracking reset delay
   * - ready buffer
     - cells/readybuffer.sp
     - two inverters that delay RDY to the logic, so that DEC settles ahead of the SAR register's clock
   * - control logic
     - rtl/rutherm_ctrl.sv
     - sequencer on CLK and SAR register on RDY, mapped to sky130_fd_sc_hd

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Port
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.8 V nominal, 1.62 to 1.98 V
   * - VDDB
     - supply
     - bridge supply, tied to VDD at the chip level
   * - SNS, SNSB
     - analog
     - sensor terminals. SNS is the bridge node VP, SNSB is end B of the bridge. The rows are met with the 40 fF
       of on-chip wiring on each pin. Pad, ESD or cable capacitance on SNS adds to C_p, so TON must then be raised
       to keep 9 tau at the slow corner
   * - VINP, VINN
     - analog input
     - test input, common mode VDD/2 within 0.1 V, up to 150 mV differential, source resistance up to 5 kOhm per
       leg
   * - CLK
     - input
     - sequencer clock, 16 MHz. It must run from START until DONE
   * - RST_N
     - input
     - asynchronous reset, active low. It returns every block to sleep with the bridge off
   * - START
     - input
     - a rising edge starts one double-sided measurement. It is taken only while no measurement runs, that is after
       reset or from the CLK edge on which DONE rises, and DONE and ERR fall at once at that edge, even with CLK
       stopped. Every further edge until DONE rises again is ignored
   * - TEST
     - input
     - test mode. VINP and VINN replace the bridge, crossed for the second conversion. Must be static from START to
       DONE
   * - TON[3:0]
     - input
     - on-time trim, two's complement. The bridge is on for 22 + TON CLK cycles (14 to 29), the sample cycle
       included. Must be static from START to DONE. The specification's rows are met at TON = 0. At the slow
       corner a negative TON settles the bridge less than 9 tau
   * - D1[9:0], D2[9:0]
     - output
     - codes of the two conversions. With the half-code bit h, 2 D + h = floor(1022 + 8192 (V_AP - V_AN) / VDD)
   * - DIFF[11:0]
     - output
     - (2 D1 + h1) - (2 D2 + h2), two's complement in half codes, so D1 - D2 = DIFF / 2
   * - DONE
     - output
     - high from the end of a measurement until the next START that is taken
   * - ERR
     - output
     - read with DONE. A conversion of the measurement was ended by the watchdog (6 CLK), so its code holds only
       the bits decided before it. The next measurement starts clean

TEST and TON are loaded together into one register on the CLK edge that takes START, the third rising CLK edge after
it (two synchroniser stages, one more if the first goes metastable). They must be driven to known levels: in
simulation an unknown TEST at START makes ENDA_HI, ENDB_HI, MUX_TEST and MUX_SWAP unknown for that measurement, and
an unknown TON holds the sequencer in its track until RST_N (doc/block_runs.rst, Unknown TEST or TON at START).

Measurement
-----------

.. list-table:: Sequence
   :header-rows: 1

   * - Step
     - CLK cycles
     - Bridge
     - Sampler and DAC
   * - START synchronised, taken and loaded
     - 4
     - off
     - closed, tops at VDD
   * - Track, polarity 1
     - 21 + TON
     - end A at VDD, end B at VSS
     - tracking
   * - Sample
     - 1
     - off at its end
     - tops open, bottoms open half a cycle later
   * - Convert D1
     - about 3, 6 at most
     - off
     - eleven decisions clocked by RDY
   * - Copy and gap
     - 2
     - off
     - D1 copied, drivers off
   * - Polarity 2
     - as above
     - end A at VSS, end B at VDD
     - as above
   * - Done
     -
     - off
     - closed, DONE high

The plot below is the typical conversion run of the sign-off benches (benches/conversion.sp, 25 C) in the CI run
of commit f2fa168. RDY clocks the SAR register, so the toggle trace changes at every decision.

.. image:: measurement.png
   :width: 70%

Results
-------

Every figure below is from the CI run of commit f2fa168 (`make test` on a clean clone), the worst over the corners
that the row names: typical (tt, 1.8 V, 25 C), slow (ss, 1.62 V, 100 C, res and cap high) and fast (ff, 1.98 V,
0 C, res and cap low). "Mixed" figures simulate the extracted comparator, sampler and DAC (those of them that the
bench holds) with the bridge, test mux, loop delay and ready buffer as schematics, and signoff labels them "on the
schematic". Rows marked "project" are the project's own. Per-corner figures, and the blocks that each row's bench
simulates from their layouts, are in the README.

.. list-table::
   :header-rows: 1
   :widths: 40 10 6 9 9 16 10

   * - Row
     - Limit
     - Unit
     - Worst
     - Corner
     - Source
     - Bench
   * - D1 - D2 against the ideal ratio, uncorrected
     - max 2
     - LSB
     - 0.28
     - slow
     - mixed
     - conversion
   * - D1 - D2 against the ideal ratio at 0, 25, 50, 75 and 100 C, after correction at 50 C
     - max 2
     - LSB
     - 0.65
     - fast
     - mixed
     - linearity
   * - Measurement time, START to DONE
     - max 5
     - us
     - 3.82
     - slow
     - mixed
     - linearity
   * - Bridge on-time over tau = 0.5 R_ref (C_p + C_DAC)
     - min 9
     - tau
     - 9.24
     - slow
     - mixed
     - conversion
   * - Bridge energy over VDD^2 t_on / R_ref
     - min 0.9, max 1.3
     - 
     - 0.98 and 1.12
     - fast and slow
     - mixed
     - conversion
   * - Comparator decision at 1 mV overdrive
     - max 4
     - ns
     - 2.16
     - slow
     - mixed (extracted comparator)
     - decision
   * - Sigma of D1 - D2 at 50 C, 24 mismatch samples, before trim
     - max 4
     - LSB
     - 1.77
     - typical
     - mixed
     - conversion
   * - Energy per measurement
     - max 1.5
     - nJ
     - 1.22
     - typical
     - mixed, logic from the routed netlist
     - conversion
   * - Test mode, (D1 - D2)/2 against ideal at -150, -85, 5, 70 and 150 mV
     - max 2
     - LSB
     - 0.51
     - slow
     - mixed
     - testmode
   * - RMS noise of D1 - D2 without oversampling (estimate)
     - max 1
     - LSB
     - 0.84
     - slow
     - model
     - noise
   * - Noise as temperature (stretch, estimate)
     - none
     - mK
     - 449
     - slow
     - model
     - noise
   * - Model against transistors, D1 - D2 at the five temperatures
     - max 1
     - LSB
     - 0.5
     - typical
     - model and mixed
     - model
   * - Logic bench, failed checks
     - max 0
     - count
     - 0
     - none
     - RTL in Icarus
     - logic
   * - Outputs unknown after reset
     - max 0
     - count
     - 0
     - none
     - RTL in Icarus
     - logic
   * - Routing violations of the logic
     - max 0
     - count
     - 0
     - none
     - routed netlist
     - flow
   * - Setup slack, 5 % derate
     - min 0
     - ns
     - 0.39
     - ff_n40C_1v95
     - routed netlist
     - flow
   * - Hold slack, 5 % derate
     - min 0
     - ns
     - 0.13
     - ff_n40C_1v95
     - routed netlist
     - flow
   * - Sleep power at 25 C (stretch)
     - max 20
     - nW
     - 13.3
     - typical
     - mixed, logic from the routed netlist
     - sleep
   * - Rate (stretch, unmet)
     - min 400
     - kS/s
     - 271
     - typical
     - mixed
     - conversion
   * - DEC settled before RDY (project)
     - min 0
     - ns
     - 0.69
     - fast
     - mixed
     - decision
   * - RDY high pulse (project)
     - min 0.7
     - ns
     - 0.95
     - fast
     - mixed
     - decision
   * - DAC settled before the next decision (project)
     - min 0.5
     - ns
     - 1.06
     - fast
     - mixed
     - loop
   * - Comparator alone, decision at 1 mV (comparator.toml)
     - max 4
     - ns
     - 2.15
     - slow
     - extracted
     - decision
   * - Worst bottom-plate time constant at 0 and 100 C (sampler.toml, project)
     - max 5
     - ns
     - 3.91
     - slow
     - extracted
     - sampler_tau
   * - Unary segment and B5 weights against 64 and 32 units (cdac.toml, project)
     - max 0.25
     - LSB
     - 0.070
     - fast
     - extracted
     - cdac_weights
   * - Reset test on the routed netlist, failed checks and unknown outputs (project)
     - max 0
     - count
     - 0
     - none
     - routed netlist
     - logic_routed

The offset_spread row's 1.77 LSB is the sigma of 24 samples (1.74 LSB with the schematic DAC). The kit's mismatch
law for res_high_po gives each reference a sigma of 0.067 %, and D1 - D2 moves by 2048 codes per unit of relative
change of any of the three, so the spread to expect is 2048 x sqrt(3) x 0.067 % = 2.37 LSB before trim. The
references alone, drawn by the same 24 samples, give 1.75 LSB and by 300 samples 2.35 LSB (doc/block_runs.rst,
Reference mismatch), so the low figure is the draw of those 24 samples. A part's one-point correction must cover the
2.37 LSB sigma.

Linearity of a part
-------------------

The linearity row is held on the nominal circuit. The model bench also runs the model, with its parameters from the
corner's block runs, over what differs from part to part. The figures below are from the model bench at typical in
the CI run of commit f2fa168 (comparator, sampler and DAC extracted). With the comparator offset spread across one
code in 16 steps, the worst linearity after the 50 C correction is 0.95 LSB, against 0.45 LSB at the nominal offset:
at the worst phase only the 50 C point moves, by half a code. The slow linearity run with -61 uV at the comparator
input (doc/block_runs.rst, with the schematic DAC) shows such a phase on the transistors (0.64 LSB against 0.41 LSB). The half-code decision keeps the
quantization of D1 - D2 within half a code at each temperature, so one code after the correction, and that makes up
most of these figures.

The comparator's offset also moves with the common mode of its inputs, which differs between the last decisions
of D1 and of D2 by the one-sided bridge signal, so part of the offset stays in D1 - D2 with opposite signs at 0 and
100 C. Eight comparators with the kit's mismatch give slopes of -4.6 to +2.5 uV per mV of common mode (sigma
2.3 uV per mV). Over 16 parts, each with three references drawn from the kit's mismatch and one of those slopes,
the slopes change a part's error after the 50 C correction by up to 0.31 LSB, averaged over the offset phases. The
one-point correction does not remove this error, which acts as a gain error, and a two-point correction would
remove most of it. With the quantization at every phase the worst linearity over the parts is 0.96 LSB against each
part's own resistors and 0.95 LSB against the nominal resistor laws, the same as without the slopes.

Reading a temperature
---------------------

D1 - D2 (DIFF / 2) follows the bridge ratio,

    D1 - D2 = 8192 (R_s / (R_s + R_ref) - 1/2)

so the ratio of sensor to reference is

    R_s / R_ref = (4096 + DIFF/2) / (4096 - DIFF/2)

The references are res_high_po, which rises by about 0.055 %/C near 50 C, so the bridge sees the sensor's 0.17 %/C
less that, about 0.115 %/C. D1 - D2 then spans about 236 codes from 0 to 100 C, or 0.42 C per code on average. A
temperature-flat reference would give 350 codes and 0.3 C per code, which is what the specification's headline
figure assumes.

One-point correction removes the part's offset. At a known temperature T_cal (50 C in the linearity row) the part
reads DIFF_cal. Afterwards

    T = T_cal + 0.42 C x (DIFF - DIFF_cal) / 2

is a first estimate. The slope falls from 2.9 codes per C at 0 C to 1.9 codes per C at 100 C, so with T_cal =
50 C the straight line is 5 to 6 C off at the ends of the range. An accurate reading removes the offset found at
T_cal and inverts the ratio above with the sensor's law and the kit's law for res_high_po (the model bench fits
both at each corner). The linearity row is defined that way: D1 - D2 against the ideal ratio of the simulated
resistors, after the offset at 50 C is removed.

Energy
------

Energy is drawn only during a measurement. The figures below are from the typical conversion run of the CI run of
commit f2fa168 (tt, 1.8 V, 25 C, comparator, sampler and DAC extracted, the other blocks schematics). The logic
draws no current in d_cosim, so its share is the routed netlist of the flow build replayed in Icarus with the run's
inputs and decisions, and OpenSTA's report_power over that activity with the routed SPEF.

.. list-table::
   :header-rows: 1

   * - Part
     - Energy per measurement (nJ)
     - Source
   * - bridge (VDDB), both polarities
     - 0.947
     - transistors
   * - sampler, DAC, comparator, loop delay and test mux (VDD)
     - 0.087
     - transistors
   * - control logic
     - 0.183, of which 0.064 in the clock network
     - routed netlist, OpenSTA report_power
   * - total (row energy, max 1.5 nJ at typical)
     - 1.217
     -

The bridge takes VDD^2 t_on / R_ref per polarity within 2 to 8 % (the row bridge_energy), so a shorter on-time
(TON below 0) saves energy in proportion, at the cost of settling. At the fast corner the total is 1.63 nJ and at
the slow corner 0.90 nJ; the energy row is specified at typical only. In sleep the interface leaks 13.3 nW at
25 C (10.2 nW analog, 3.0 nW logic from the routed netlist's leakage in report_power).

Noise
-----

The noise of D1 - D2 without oversampling is an estimate, because ngspice has no periodic noise analysis and its
devices are silent in transient. The comparator's input noise comes from .noise with the comparator held at the
point of its integration where it decides, over the integration window, with the kT/C of its integration and latch
nodes at the opening of their reset and the latch's noise while it regenerates referred to the input by charge
kicks in the transient of one integration. The sampled noise comes from .noise of the network that tracks the
bridge. The model adds both to its conversions, over 16 inputs spread across one code with 128 measurements each,
so that quantization enters at every phase. Figures of the noise bench in the CI run of commit f2fa168
(comparator, sampler and DAC extracted, the other blocks schematics):

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - comparator input noise, one decision (uV rms)
     - 238
     - 254
     - 256
   * - sampled noise, one side (uV rms)
     - 15.4
     - 15.3
     - 16.6
   * - quantization alone (LSB rms)
     - 0.24
     - 0.26
     - 0.17
   * - comparator noise with quantization (LSB rms)
     - 0.65
     - 0.84
     - 0.71
   * - sampled noise with quantization (LSB rms)
     - 0.25
     - 0.25
     - 0.21
   * - D1 - D2, all sources (LSB rms, row noise, max 1)
     - 0.66
     - 0.84
     - 0.72
   * - temperature equivalent (mK rms)
     - 253
     - 449
     - 248

The input pair makes 99 % of the comparator's frozen .noise, and the reset and regeneration kicks add 106 uV and 95
uV at typical beside it. The slow corner is worst in LSB because its code, VDD/4096 at 1.62 V, is smallest against
the comparator's noise, and in mK because the bridge's slope is lowest there (1.87 codes per C). The sampled noise
is close to kT/C on the DAC's 16 pF, and the bench fails if the res_high_po references make no noise in .noise.
Averaging N measurements lowers the noise by the square root of N, which oversampling (later work) would use.

.. image:: noise.png
   :width: 60%

Timing
------

The comparator decides in 2.16 ns at 1 mV at the slow corner (ss, 1.62 V, 100 C). RDY reaches the logic through
the ready buffer, stays high for at least 0.95 ns against the 0.47 ns minimum pulse of the SAR register's
flip-flops, and rises at least 0.69 ns after DEC has settled. After each decision the drawn DAC is within a quarter
code at least 1.06 ns (fast) before the next decision starts. The logic routes on sky130_fd_sc_hd with no
violation. The flow bench runs the decision and loop decks at the analog condition of each Liberty corner and
times the routed logic against their figures with a 5 % derate: the worst slack is +0.39 ns setup and +0.13 ns hold
(ff_n40C_1v95), +0.47 and +0.43 ns at ss_n40C_1v60 and +0.65 and +0.62 ns at ss_100C_1v60. The plot gives the
decision time and the RDY pulse (decision bench) and the DAC's margin (loop bench) at the three corners.

.. image:: timing.png
   :width: 60%

Stability and start-up
----------------------

No stability or start-up row applies, because Rutherm has no feedback amplifier and no self-biased block. Every
node is driven from the supplies by switches, and the comparator is reset on every cycle.

Curves
------

.. image:: linearity.png
   :width: 70%

D1 - D2 at the five temperatures against the ideal ratio of the simulated resistors (lines), and the error after
the 50 C correction, at the three corners (linearity bench).

.. image:: testmode.png
   :width: 60%

Test mode at the five inputs of the test-mode row, each leg through 5 kOhm (testmode bench).

Layout
------

The comparator (19.6 x 36.4 um), the sampler (126.2 x 12.5 um) and the DAC (370.5 x 237.6 um) are drawn,
DRC-clean and LVS-matched (signoff/comparator.toml, signoff/sampler.toml and signoff/cdac.toml). The DAC's unary
segments and B5 weigh within 0.07 LSB of 64 and 32 units at every corner on its extracted array. The bridge, test
mux, loop delay and ready buffer are schematics. The pictures are made from the GDS of the CI run of commit
f2fa168 (make pictures).

.. image:: comparator.png
   :width: 30%

.. image:: sampler.png
   :width: 90%

.. image:: cdac.png
   :width: 90%
