Rutherm design
==============

Rutherm reads a resistive temperature sensor with no static bias. A half Wheatstone bridge is switched on only
while it is sampled, its two outputs are sampled onto the bottom plates of a differential MIM DAC, and a 10-bit
asynchronous SAR ADC converts the held charge. Every measurement reads the bridge twice, with its supplies in
one polarity (D1) and then reversed (D2), so D1 - D2 doubles the signal and cancels the offset and charge
injection of everything after the bridge. Bridge and DAC both work from VDD, so the code is ratiometric and no
voltage reference is needed.

The figures below are from simulations with the kit's models, with the comparator and the sampler extracted from
their layouts and the other blocks as schematics: block figures from the decks in benches/blocks/ (recorded in
doc/block_runs.rst), whole-circuit figures from the sign-off benches (the results table of the README).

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

An eleventh decision resolves half a code. Its half unit is two units in series on the n side, whose middle node
is held at VDD while sampling and whose driven end falls from VDD to VSS when it is tried, so the n top plate
falls by half a code. Falling, the middle node stays between the rails at every step of the conversion. Each
conversion gives its 10-bit code D and a half-code bit h,

    2 D + h = floor(1022 + 8192 (V_AP - V_AN) / VDD)

and DIFF = (2 D1 + h1) - (2 D2 + h2) counts half codes. Comparator offset moves both conversions by the same
fraction of a code, and with the half-code bit the quantization error of D1 - D2 stays within half a code for
every offset (tests/test_charge_model.py). In the drawn DAC the half step is 0.56 to 0.59 of a code in the DAC
block runs, because 0.28 fF couples its lower plate to TOPN, which widens that bound by at most 0.09 LSB.

Comparator and loop
-------------------

The comparator is a StrongARM latch with an LVT NMOS input pair (four 4 um fingers a side, 85 to 93 fF on each
integration node, for an input noise of 0.24 mV rms at typical by the noise bench's estimate). TOPN is
its positive input, because a trial that is too large raises TOPP. A latch holds the decision DEC until the next
decision, and RDY rises only once DEC agrees with the side that won, so DEC is valid before and long after every RDY
edge. The input offset has a sigma of 6.8 mV over 24 mismatch samples of the extracted comparator at typical
(doc/block_runs.rst), which D1 - D2 cancels.

The loop delay cell makes the comparator clock GO from RDY and the logic's CMP_EN. GO falls only once a copy of RDY
delayed by two long-channel inverters has risen, so RDY, which clocks the SAR register, stays high for 1.0 ns (fast)
to 2.2 ns (slow). The SAR register uses reset flip-flops only, whose minimum clock pulse is 0.47 ns at ss_100C_1v60
with a 0.1 ns edge. GO rises again 2.6 ns (fast) to 8.1 ns (ss, 1.62 V, 0 C) after RDY falls, while the logic moves
the DAC and the DAC settles. That delay is a weak PMOS stack charging 68 units of the DAC's own capacitor, so it
follows the DAC drivers over the corners.

The comparator's RDY reaches the logic through the ready buffer, two inverters of 0.5 um channel length that delay
its rising edge by 0.5 ns (fast) to 1.0 ns (slow). DEC therefore settles 0.69 ns (fast) to 1.40 ns (slow) before
the SAR register's clock rises at the logic's pin, more than the routed path from DEC to the register's flip-flops
(four cells, 1.15 ns at slow) less the clock tree's latency. The RTL computes the register's next state for both
decisions and selects by DEC, but synthesis reshapes that into enable flip-flops, so the buffer gives the margin.

The loop bench drives two unary segments, the largest step that the SAR makes after a decision, through the ready
buffer and the cells that the RDY-to-DAC path maps to in sky130_fd_sc_hd (a clkbuf_16 root and leaf, dfrtp_1,
and2_1 and buf_4, extracted from the kit's layouts), and the drawn DAC is then within a quarter code 1.06 ns
(fast) to 3.06 ns (slow) before the next decision starts (loop bench, commit 6b6a159).

Drawn blocks
------------

The comparator and the sampler are drawn by layout/comparator.tcl and layout/sampler.tcl on Magic's device
generators, and every bench simulates their extracted netlists (capacitance only). The three layout scripts share
the drawing helpers of layout/draw.tcl. The comparator's input pair is
one row of eight fingers in the order A B B A B A A B with a dummy at each end, and everything else is mirrored
about the pair's axis. Crossing pairs of tracks (latp and latn, decp and decn, DEC and decb, q and qb) each run
between two tracks of one net, so that no third net couples to one side only. The cell is 19.6 x 36.4 um with
162 fF of wiring, and the extracted decision at 1 mV takes 2.0 ns at slow against 1.3 ns for the schematic. The
sampler is 126.2 x 12.5 um with 473 fF of wiring. Its p and n halves mirror each other about the top switches, which
share one gate bar, and each segment's transmission gate sits under its pin on the DAC edge.

The DAC is drawn by layout/cdac.tcl. Each side is an array of 4096 units in 64 rows and 65 columns, mirrored about
the comparator's axis, with a ring of dummy units and a middle column that holds the half unit, its reset switch and
dummies. Each unary segment is four tiles of 4 x 4 units, placed as one orbit under a quarter turn about the array
centre, so every segment is point-symmetric about it. The binary segments and L fill an 8 x 8 block at the centre,
the half unit sits in the middle column just above it, and the sampling-only units fill the rest.

Every unit is the same cell, which holds the capacitor on its third-metal bottom plate, one minimum top-plate cut
at the side of the capacitor and a fourth-metal stub to a strap. The straps run down every other gap between
columns and join above the last row, so each unit has a strap on one side and an open gap on the other. Magic
counts fourth metal over a bottom plate as coupling to it, MIM or not, so no other top-plate metal crosses a unit.
Units of one net in a column are joined by third-metal ladders in the gaps between rows, on the side away from the
strap, and neighbouring columns of one net by a third-metal join across an open gap or a second-metal join under a
strap, at the lowest row that they share. Each group so joined reaches its bus track below the array through one
first-metal spine under the plates. A column holds at most two spines, side by side under its ladders, which keep
them from the straps, and a group whose own columns are full reaches a free column along the gap below it. No VSS
shape lies inside the array. Dummy units have both plates on VSS, so LVS drops them. The half unit's lower plate
leaves down the middle of its column, under dummy ladders that span the column. The top plate leaves down the gap
left of column 0 straight to its port over a VSS shield, and the drivers keep 8 um from it.

The drivers stand in one row of slices along the bottom edge, each side's in the sampler's order from the axis
outward, with a bus track a net above them. A switched pair's control enters at the n side's slice, where one
inverter feeds the n tristate, and crosses the axis on its own second-metal track to the p side's tristate, so the
logic's output buffer drives the crossing (up to 54 fF) and each side switches one gate after the control. The
sampling bottoms are pulled down by 36 um in nine fingers a side, as tall as the slice's one lower track allows:
the largest step moves the top plate with a slope that lifts PS through its 14 pF by R dV/dt, and the pull-down
sets how far and for how long.

The wiring capacitance that Magic extracts for one side (commit ef98201) is given below, with its share per unit.
The top-plate figure is the coupling from the bottom nets to their own top plate beyond the MIM model.

.. list-table::
   :header-rows: 1

   * - Net
     - To VSS
     - To the top plate
   * - PS, 3584 units
     - 491 fF (0.137 fF a unit)
     - 554 fF (0.154 fF a unit)
   * - PU1 to PU7, 64 units each
     - 25 to 29 fF (0.39 to 0.45 fF a unit)
     - 10.2 to 10.3 fF
   * - PB5 to PL
     - 14.6 fF (B5) to 6.0 fF (B0)
     - 0.16 to 0.19 fF a unit
   * - TOPP
     - 278 fF
     -

Of a unit's 0.29 fF, the plate over the substrate takes 0.09 fF, its ladder 0.04 fF, the top contact 0.08 fF and
the strap beside it 0.07 fF, from single-cell and small-array extractions. The spines and bus tracks add the rest,
about 190 fF a side. The extracted weights of the unary segments and B5 lie within 0.07 LSB of 64 and 32 units at
every corner (segment_weight in signoff/cdac.toml), with one LSB the mean unit step of the segments below. B0 and L
read 1.001 to 1.009 units, and the half step is 0.56 to 0.60 of a unit, because the half unit's lower plate faces a
strap on each side. The cell is 370.5 x 237.6 um. Extracting it with LVS takes 8.4 s of CPU time (signoff extract,
commit ef98201), and the netlist holds 8842 capacitor units (646 of them shorted dummies), 391 MOSFETs and 1926
wiring capacitors. The whole-circuit benches simulate it with the parallel units of each segment merged into one
device (layout/merge_units.py), which is exact and halves a conversion's simulation time (doc/block_runs.rst,
Simulator settings of the whole-circuit decks).

With the extracted DAC, the whole circuit settles the bridge to 9.24 tau at slow (conversion bench, CI run of
commit f2fa168) against 9.58 for the schematic DAC, above the limit of 9 but short of 9.4. At typical it settles
to 13.6 tau and takes 1.217 nJ per measurement. The DAC's parasitics hold 1.38 pF on each bridge output, of
which 0.75 pF goes to VSS and 0.64 pF to the top plate, against the 0.66 pF that the schematic estimated for its
wire loads. The sampler, the test mux and the bridge switches hold about 2 pF more, beside the 20.4 pF of MIM units
at cap high.

The pictures below are made from the built layouts by layout/render.py (make pictures).

.. image:: comparator.png
   :width: 30%

.. image:: sampler.png
   :width: 90%

.. image:: cdac.png
   :width: 90%

Logic
-----

rtl/rutherm_ctrl.sv holds the sequencer, clocked by CLK, and the SAR register, clocked by RDY. A flip-flop clocked
by START catches the request with CLK stopped and clears DONE and ERR at once; two flip-flops synchronise it. START is
taken only while no measurement runs, so an edge from the taken START until DONE is ignored. TEST and TON are loaded
together into one register when the request is taken, and the sequence runs from that register.

.. list-table::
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
     - drivers on; CMP_EN rises half a cycle later; eleven RDY cycles; the done flag is synchronised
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
resolve the unary bits as a thermometer search, the next six the binary bits, the tenth the last unit L and the
eleventh the half unit. It takes RDY only while CMP_EN is high. A watchdog ends a conversion after 6 CLK with the
bits it has and sets ERR, which is read with DONE. In test mode the bridge stays off and the mux crosses VINP and
VINN for the second conversion, so (D1 - D2)/2, DIFF/4, reads the differential input.

Most CLK registers change only once or twice in a measurement, so they are clocked through the kit's integrated
clock gate, sky130_fd_sc_hd__dlclkp_1, whose enable is latched while CLK is low. The count and the two synchronisers
run on CLK itself.

.. list-table::
   :header-rows: 1

   * - Gate
     - Registers
     - Edges passed
   * - sequencer_gate
     - state, polarity, MUX_TEST, the busy and timeout flags, ENDA_HI, ENDB_HI, MUX_SWAP, SAMP_TOP, CONV, the
       comparator request, and on the falling edge the late SAMP and the CMP_EN arming
     - all but those in IDLE before the request is seen, in TRACK while the count is above 0, and in CONVERT
       before SAR done is seen and before the watchdog's last cycle
   * - settings_gate
     - TEST and TON
     - the edge that takes START
   * - first_copy_gate
     - D1 and its half-code bit
     - COPY of the first conversion
   * - second_copy_gate
     - D2 and DIFF
     - COPY of the second conversion
   * - finish_gate
     - DONE and ERR
     - FINISH

Where the sequencer's clock is held, each of its registers would only have reloaded its own value, so the ports see
the same sequence. The RTL holds the gate as the module rutherm_clock_gate. The flow and make rtl define
RUTHERM_KIT_CLOCK_GATE and get the kit cell, while Icarus, d_cosim and the unit tests get the same function as a
latch and an AND. OpenSTA propagates CLK through the gates, so every gated register is timed as a CLK register.

The flow builds the RDY tree first with the stock clkbuf_16 root and two leaves (flow/cts.tcl), which the loop and
decision decks model, and then the CLK tree from clkbuf_2 cells without dummy loads. In the conversion run at
typical (signoff sim, routed netlist with its SPEF, OpenSTA report_power over the replay) the logic takes the
energy below per measurement.

.. list-table::
   :header-rows: 1

   * - Group
     - Energy (pJ)
   * - Clock network (CLK tree 34.6, RDY tree 18.8, clock gates 10.8)
     - 64.5
   * - Registers
     - 66.0
   * - Combinational
     - 52.1
   * - Total
     - 182.6

In simulation the logic runs in ngspice through d_cosim on Icarus. The wrapper rtl/rutherm_cosim.sv has ports of
at most 32 bits. The co-simulation has no gate delay, so the output delay of d_cosim stands for the mapped path
from RDY to a DAC control, the path that the loop bench drives through the kit's cells. It is 1.65 ns at slow,
0.95 ns at typical and 0.6 ns at fast (benches/rutherm_logic.inc), and the input bridge's 50 ps and the output
edges add the rest. Every logic output reaches its analog input through 1 kOhm with 0.1 ns edges.

Model
-----

model/rutherm.sv is a real-number model of the analog part (rutherm_analog) that runs in Icarus around the same
rtl/rutherm_ctrl.sv. Its equations are the resistor laws of the sensor and the references, the drop of the switch
at each bridge end, which carries both arms' current, settling as exp(-t_on/tau) with tau = 0.5 R_ref (C_p + C_DAC)
from the level a node had when its source was connected, the DAC's charge balance with the top-plate attenuation,
the code law of the design, and a comparator with an offset and a gaussian noise per decision. The offset moves
with the top plates' common mode at each decision, by a slope about the common mode at which it was measured.
Sampling adds a gaussian kT/C to each side. model/simulate.py compiles it once and runs measurements with the
parameters as plusargs, and each measurement reports its codes, its length and the time between its two samplings.

The model bench (measure/model_agreement.py) takes the parameters at its corner from block runs of its own in
benches/model/ (measure/model_parameters.py): the replica reference and the sensor at the five temperatures, the
series resistance of the two bridge switches that conduct, the capacitance on each bridge output and of the DAC's
bottoms at 1 MHz, the top-plate attenuation, and the comparator's trip point and its common-mode slope. The trip
point is found on the sampler and DAC cells, with the top plates floating as in a conversion. A servo moves AP and
AN against each decision by a step that shrinks to 0.6 of itself every cycle, so the input closes on the trip point
within a few microvolts, at the conversion's common mode and 25 mV above and below it. The model adds its offset to
the input, so the offset is the negative of the trip point. The bench then runs the model and the whole circuit at
0, 25, 50, 75 and 100 C.

The model also gives the records that are too long for transistors: the linearity over comparator offsets spread
across one code in 16 steps, and over parts. A part is three references drawn from the kit's mismatch model (48
replicas make 16 parts) and one of eight comparators, each with its own mismatch draw, whose trip points the same
servo finds at the three common modes on ideal sources behind the DAC's 16 pF. Averaged over the offsets, the
difference that the comparators' slopes make to each part's error after the 50 C correction is the part-to-part
error of the common-mode dependent offset.

Noise
-----

ngspice has no periodic noise analysis, so the noise row is an estimate. The comparator is held at the point of its
integration where the decision is made, with its integration and latch nodes fixed through 1 H at the levels of a
transient, and .noise gives its input-referred density. That density over the integration window (noise bandwidth
1/(2 t_int)), weighted by the difference of two samples as far apart as D1's and D2's, is the held noise of one
decision. Three terms that .noise at one point cannot see are added to it: the kT/C that the integration nodes and
the latch nodes keep when their reset opens, and the latch's own noise while it regenerates, taken as kT/C on each
latch node at the decision point. Each is referred to the input by a charge kick of 20 aC on the pair of nodes in
the transient of one integration, at the opening of the reset or at the decision point. The latch difference that
the kick adds is compared with that of a 1 mV input when the latter has grown to 20 mV, and the step that the kick
makes on its nodes gives their capacitance.

The sampled noise comes from .noise of the network that tracks the bridge. The model, with every parameter from the
corner's block runs as the model bench takes them, then adds both noises to its conversions over 16 inputs spread
across one code, 128 measurements each, and the rms of D1 - D2 about the ideal is the row's figure. The spacing of
the two samples comes from the model's own run. The bench fails if the res_high_po references make no noise in
.noise.

At typical (noise bench, commit feed861 with the extracted comparator and sampler, the other blocks schematics) the
held noise is 189 uV, of which the input pair makes 99 %. The reset of the integration nodes adds 25 uV, the
reset of the latch nodes 106 uV and the regeneration 95 uV, so the comparator's noise is 238 uV rms a decision,
and the kicks put the nodes at 117 fF (integration) and 24 fF (latch). The latch terms make 36 % of the
comparator's noise power, more than the 10 to 15 % that had been estimated without a run, and they raise the row
from 0.55 to 0.65 LSB.
