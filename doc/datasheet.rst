Rutherm datasheet
=================

Rutherm is an all-dynamic interface for a resistive temperature sensor on SKY130. A half Wheatstone bridge is
switched on only while it is sampled, its outputs are sampled onto the bottom plates of a differential MIM DAC, and a
10-bit asynchronous SAR ADC with a half-code decision converts the held charge. Every measurement reads the bridge
twice, once with its supplies reversed, and reports both codes and their difference, in which comparator offset,
charge injection and flicker noise cancel. Bridge and DAC both work from VDD, so the result is ratiometric and needs
no reference voltage. Rutherm draws no static bias: between measurements only leakage flows.

A production test mode replaces the bridge with an external differential input, crossed between the two
conversions, so that the converter can be checked without a temperature chamber.

Block diagram
-------------

::

                 END_A / END_B                    MUX_TEST, MUX_SWAP          SAMP_TOP, SAMP
                       |                                 |                          |
   sensor ---+---[ bridge ]---VP, VN---[ test mux ]---AP, AN---[ sampler ]---bottom plates---[ DAC ]---TOPP, TOPN
   SNS, SNSB |                               |                                              |            |
             |                          VINP, VINN                          DAC_U, DAC_B, DAC_LSB,  [ comparator ]
             |                                                              DAC_HALF, CONV               |  DEC, RDY
             |                                                                     |                     |
             +---------------------- rutherm_ctrl: CLK sequencer, RDY-clocked SAR register <--------------+
                                                                                               GO from the loop delay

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
     - sensor terminals. SNS is the bridge node VP, SNSB is end B of the bridge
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
       included. Must be static from START to DONE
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
it (two synchroniser stages, one more if the first goes metastable).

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

The plot below is the typical conversion run of the sign-off benches (benches/conversion.sp, 25 C). RDY clocks the
SAR register, so the toggle trace changes at every decision.

.. image:: measurement.png
   :width: 70%

Results
-------

RESULTS_TABLE

Reading a temperature
---------------------

D1 - D2 (DIFF / 2) follows the bridge ratio,

    D1 - D2 = 8192 (R_s / (R_s + R_ref) - 1/2)

so the ratio of sensor to reference is

    R_s / R_ref = (4096 + DIFF/2) / (4096 - DIFF/2)

The references are res_high_po, which rises by about 0.055 %/C near 50 C, so the bridge sees the sensor's 0.17 %/C
less that, about 0.115 %/C. D1 - D2 then spans about 236 codes from 0 to 100 C, or 0.42 C per code on average. A
temperature-flat reference would give 350 codes and 0.3 C per code, which is what the specification's headline
figure assumes; the kit has no flat resistor that matches the sensor.

One-point correction removes the part's offset. At a known temperature T_cal (50 C in the rows below) the part
reads DIFF_cal. Afterwards

    T = T_cal + 0.42 C x (DIFF - DIFF_cal) / 2

is a first estimate. The slope falls from 2.9 codes per C at 0 C to 1.9 codes per C at 100 C, so the straight
line is up to about 5 C off at the ends of the range. An accurate reading inverts the ratio above with the sensor's
law and the kit's law for res_high_po (fitted by the model bench at each corner), after scaling the reference so
that the ratio at T_cal matches. The linearity row below is defined that way, against the ideal ratio.

Energy
------

ENERGY_TABLE

Noise
-----

NOISE_TEXT

.. image:: noise.png
   :width: 60%

Timing
------

The comparator decides in 2.1 ns at 1 mV at the slow corner (ss, 1.62 V, 100 C), and RDY stays high for at
least 1.0 ns, against the 0.47 ns minimum pulse of the SAR register's flip-flops. After each decision the DAC is
within a quarter code at least 1.0 ns before the next decision starts.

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

The comparator (19.6 x 36.4 um) and the sampler (126.2 x 12.5 um) are drawn, DRC-clean and LVS-matched
(signoff/comparator.toml and signoff/sampler.toml). The bridge, test mux, DAC and loop delay are schematics.

.. image:: comparator.png
   :width: 30%

.. image:: sampler.png
   :width: 90%
