Rutherm design
==============

Rutherm reads a resistive temperature sensor with no static bias. A half Wheatstone bridge is switched on only
while it is sampled, its two outputs are sampled onto the bottom plates of a differential MIM DAC, and a 10-bit
asynchronous SAR ADC converts the held charge. Every measurement reads the bridge twice, with its supplies in
one polarity (D1) and then reversed (D2), so D1 - D2 doubles the signal and cancels the offset and charge
injection of everything after the bridge. Bridge and DAC both work from VDD, so the code is ratiometric and no
voltage reference is needed.

The figures below are from schematic simulations with the kit's models: block figures from the decks in
benches/blocks/ (recorded in doc/block_runs.rst), whole-circuit figures from the sign-off benches (the results
table of the README).

Bridge
------

Arm A is a reference from end A to SNS and the sensor from SNS to SNSB (end B). Arm B is two references from
end A to VN and from VN to end B. With end A at VDD, SNS rises with temperature and VN stays at VDD/2. Each end
is driven by one switch pair (640 um HVT PMOS from VDDB, 160 um NMOS to VSS, below 8 Ohm at slow and at ss, 1.62 V,
0 C), so both arms see the same switch drop, and a break-before-make driver keeps the pair from conducting
together. Between pulses and in sleep both ends are held at VSS.

The references are res_high_po, w = 5.73 um, l = 173.13 um: 10.0 kOhm at 50 C at the typical corner. The sensor
is 10 kOhm at 50 C with 0.17 %/C. The kit gives res_high_po about +0.055 %/C at 50 C, so the bridge sees about
0.115 %/C and D1 - D2 spans about 236 codes over 0 to 100 C (0.42 C per code), not the 350 codes that a
temperature-flat reference would give.

The ideal result is D1 - D2 = 8192 (R_s/(R_s + R_ref1) - R_ref3/(R_ref2 + R_ref3)).

Sampling and DAC
----------------

Each side of the DAC holds 4096 units of cap_mim_m3_1 with w = l = 1.25 um (3.92 fF typical), 16.1 pF in all.
3584 units only sample. The switched part is 7 unary segments of 64 units, binary segments of 32 to 1 unit,
and one unit (L) switched on the p side only. One unit switched on one side moves the comparator input by one
code, VDD/4096 (0.44 mV at 1.8 V), so the differential range is +/-VDD/8. Every segment is one kit device with
m = mult = n, so its mismatch is one draw of the right size, and every ratio is a ratio of identical units at
every capacitor corner.

While the bridge is on, LVT transmission gates connect every bottom plate to AP or AN and PMOS switches hold the
top plates at VDD. The top switches open first, which fixes the charge on the top plates, and the bottom gates
open half a CLK later. Half a CLK after that the DAC drivers take over: the sampling-only units go to VSS and
the switched units to the first trial, so the top plates sit near 9/16 VDD during the conversion. The top-plate
parasitic holds no signal charge, because the tops are at VDD while the input is sampled, so it attenuates the
comparator input by 0.5 to 0.8 % but does not move any code. It is not compensated.

A capacitor of 0.75 unit (one unit in series with three, its middle node reset to VDD during sampling) steps
from VDD to VSS on the p side when the conversion starts. It shifts every code by three quarters, so the code is

    D = floor(511.75 + 4096 (V_AP - V_AN) / VDD)

and D1 - D2 steps by one code rather than two, with at most half a code of quantization error.

Comparator and loop
-------------------

The comparator is a StrongARM latch with an LVT NMOS input pair (16/0.15 um, about 100 fF on each integration node,
for an input noise near 0.17 mV rms by hand estimate; the .noise bench is not built yet). TOPN is its positive
input, because a trial that is too large raises TOPP. A latch holds the decision DEC until the next decision, and
RDY rises only once DEC agrees with the side that won, so DEC is valid before and long after every RDY edge. The
loop delay cell makes the comparator clock GO from RDY and the logic's CMP_EN: GO falls within 0.2 ns of RDY
rising, and rises again 5.9 ns (slow) to 2.2 ns (fast) after RDY falls, while the logic moves the DAC and the DAC
settles. Its delay is a weak PMOS stack charging 56 units of the DAC's own capacitor, so it follows the DAC drivers
over the corners.

Logic
-----

rtl/rutherm_ctrl.sv holds the sequencer, clocked by CLK, and the SAR register, clocked by RDY. A flip-flop clocked
by START catches the request with CLK stopped and clears DONE at once; two flip-flops synchronise it.

.. list-table::
   :header-rows: 1

   * - Step
     - CLK cycles
     - Bridge
     - Sampler and DAC
   * - START synchronised and taken
     - 3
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
     - drivers on; CMP_EN rises half a cycle later; ten RDY cycles; the done flag is synchronised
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

The SAR register starts each conversion with units U1 to U4 high (a trial of 256). The first three RDY edges
resolve the unary bits as a thermometer search, the next six the binary bits, and the tenth the last unit L. A
watchdog ends a conversion after 6 CLK with the bits it has. In test mode the bridge stays off and the mux
crosses VINP and VINN for the second conversion, so (D1 - D2)/2 reads the differential input.

In simulation the logic runs in ngspice through d_cosim on Icarus. The wrapper rtl/rutherm_cosim.sv has ports of
at most 32 bits. The co-simulation has no gate delay, so the output delay of d_cosim stands for the synthesised
path (0.3 ns typical, 0.7 ns slow, 0.2 ns fast), and every logic output reaches its analog input through 1 kOhm
with 0.1 ns edges.
