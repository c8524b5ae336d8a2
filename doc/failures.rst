Design failures
===============

Each entry gives what failed, the cause and the fix. Figures are from simulations with the kit's models, of the
schematics unless an entry names the extracted comparator, sampler or DAC.

Whole circuit
-------------

Two SAR steps on one RDY edge
   The first whole-circuit run at slow read D1 - D2 = -353 against an ideal of -156. The SAR register advanced
   two steps on some RDY edges and stalled after eight decisions. The adc_bridge at the logic's inputs had a
   20 mV band between its thresholds in which it drives an unknown level, and Icarus takes both 0 to x and x to 1
   as rising edges. The bridge now has one threshold at VDD/2 and no unknown band. The same run then read
   -156 (0.28 LSB from ideal).

Charge meter started at 7e10 V
   The slow run printed a negative energy. The supply-charge integrators (a 1 nF capacitor with a 1e15 Ohm leak)
   took the operating-point current times 1e15 Ohm as their starting voltage, so the transient's charge was lost
   in the last digits. The integrator nodes now start from .ic at 0 V.

RDY edges missed in the record
   The logic energy estimate counted 18 RDY edges instead of 20 at typical. A RDY pulse is 0.2 to 0.3 ns wide,
   about the record's step. RDY now drives a toggle flip-flop in the testbench, whose output changes once for
   each decision and is counted on both edges.

Bridge time constant read as 768 ns
   At fast the fit of the second polarity's settling gave 768 ns, so settle_tau read 1.7. Before the second
   polarity the top plates are pulled back to VDD while the bottoms float, which lifts the bottoms and the bridge
   node close to their final value before the bridge turns on. The top switches then open with a step of a few
   millivolts, which the fit took as part of the final value, so the settled plateau entered the fit. The final
   value is now taken 2 ns before the sampling instant, and only the first stretch between the fit bounds is
   fitted. The same record gives 65 ns.

d_cosim arguments in included files
   A whole-circuit deck run outside sign-off found no logic image, because ngspice does not expand $ROOT inside
   the d_cosim model's string arguments. Decks that the project runs itself (the linearity bench) now read their
   includes in and replace $ROOT in the text.

Records interpolated past the time step
   A whole-circuit run with the largest time step raised from 0.2 ns to 1 ns, to save CPU time, recorded CLK at
   155 V and START high 90 ns early, and its measurement failed. The simulation itself was sound: ngspice's
   interp option, which resamples the record onto the print step, gives wrong values once the time step exceeds
   that print step. The whole-circuit decks now write the simulator's own time points, and the measurement code
   interpolates them.

Blocks
------

RDY narrower than the flip-flops' clock pulse
   The first whole circuit held RDY high for 0.17 ns (fast) to 0.33 ns (slow), while the SAR register's
   flip-flops need 0.33 ns (dfrtp_1) and 0.75 ns (dfstp_1) at ss_100C_1v60 before any clock tree. RDY fell as
   soon as GO, three gates behind it, reset the comparator. The loop delay now lets GO fall only once a copy of
   RDY delayed by two long inverters has risen, and the SAR register uses reset flip-flops only. RDY is 1.0 ns
   (fast) to 2.2 ns (slow) wide with the extracted comparator.

Half unit losing charge at its middle node
   The first half unit, two units in series on the p side stepping up from VSS, measured 0.25 of a code at ff,
   1.62 V, 100 C (DAC block run) instead of about 0.46. Its middle node, held at VDD while sampling, was driven
   above VDD when the unit was tried and lost charge through the junction of its PMOS reset switch, most when hot.
   The half unit moved to the n side and steps down from VDD, so its middle node only falls; it now measures 0.45
   to 0.47 of a code at every corner and crossing.

Crossing wires in the comparator layout
   The first extracted comparator decided +1 for an input of -1 mV at every corner. Each crossing pair of tracks
   (latp and latn, decp and decn, DEC and decb, q and qb) had only one of its nets beside a third net, so CLK
   coupled 1.05 fF to latn and 0.77 fF to latp, and the offset exceeded 1 mV. Each pair now runs between two
   tracks of one net, which leaves 15 to 38 uV of offset.

Uneven clock coupling on the integration nodes
   CLK coupled 0.43 fF to intp and 0.33 fF to intn in the drawn comparator, because the drain tracks sat at
   different distances from the clock wiring. Tail tracks above and below both of them equalised it.

Sampler layout
   The first drawn sampler had metal 2 spacing errors where a via's margin grew into the next track, metal 1 area
   errors on about 700 unwired gate pads of the generators' single-finger devices, gate contacts too close to the
   tap rows, and the sampling-only gate's local nets ng and pg left open, short of their gate bars. The via
   margins now follow each metal's own direction, unused pads are grown to 0.29 um square, the rows are spaced
   for the taps, and the local wires reach the gate bars.

Sleep leakage of 0.15 um PMOS
   The first bridge leaked 200 nW at typical, 25 C (1.7 uW at fast, 0 C). pfet_01v8 at l = 0.15 um leaks about
   0.1 nA/um at 25 C, 200 to 400 times more than at l = 0.18 um or as HVT. The bridge and top-plate switches are
   pfet_01v8_hvt, and every other PMOS in the bridge, sampler and DAC drivers is at l = 0.18 um. The bridge alone
   then leaks 0.79 nW.

Sampler gates scaled by capacitance alone
   Unary and B5 gates sized in proportion to their capacitance gave 5.25 and 5.14 ns at ss, 1.62 V, 0 C, over the
   5 ns target, because narrow LVT devices conduct less per micrometre. They were widened, giving 3.9 and 3.7 ns.

Comparator offset from the ready gate
   The comparator resolved only inputs of 3 uV or more, always in favour of INN. The ready gate's pull-up stack
   loaded the two sides differently. It was split into two half-width stacks in opposite order, and the offset
   fell below 0.1 uV.

Slow comparator reset
   CLK falling to RDY falling took 0.40 ns at slow, because RDY waited for the latch outputs to recharge. CLK low
   now clears RDY directly in the ready gate, giving 0.16 ns.

Slow decision latch
   A NOR latch with series PMOS took 0.46 ns at slow from the regeneration node to DEC. It was replaced by an
   NMOS-set latch with a keeper, whose output the ready gate checks.

Comparator slow at low common mode
   With regular-Vt input devices the decision took 1.94 ns at slow and 0.8 V common mode. Low-Vt input devices
   give 1.59 ns there.

Loop delay shortened after a short RDY pulse
   The first loop delay emptied its delay node with a 2 um NMOS driven by RDY, and after a 0.5 ns RDY pulse the
   next delay fell from 4.2 to 2.9 ns. An 8 um NMOS driven from the buffered enable empties it within 0.17 ns.

Loop delay spread
   A stack of four 0.42 um PMOS into 20 MIM units gave over 10 ns at slow and spread 3.3 times between slow and
   fast. Two 1 um PMOS in series with a high-threshold detector spread 2.6 times.

DAC not settled when the comparator fired
   With a loop delay of 4.1 ns at slow, a 512-code trial step of the DAC was still 1.8 codes from its final value
   when the next decision started, because the control edge reaches the DAC one logic delay (0.75 ns) after RDY
   and the drivers then need 4.4 ns to settle to a quarter code. The whole-circuit runs read correctly only
   because no input lay near a major transition. The delay capacitor went from 35 to 56 units: 5.9 ns at slow,
   leaving 1.1 ns of margin, and 2.2 ns at fast.

DAC layout units arrayed at the wrong pitch
   The first drawn DAC shorted every switched segment of a side to the sampling units. Magic's array command spaces
   its elements by the cell's bounding box, not by the box in use, so the rows of units overlapped at a pitch of
   1.835 um instead of 3.04 um. Each unit cell now carries a rectangle of the comment layer, which is not written to
   the GDS, exactly one pitch in size.

DAC driver fingers of integer width
   LVS found the 12 um sampling pull-downs drawn as 8 um and the 7 um unary pull-ups as 4 um. The width of a finger
   was the total width divided by the finger count in Tcl's integer arithmetic. It is divided as a real number.

Top-plate port over the last unit's driver
   The first extracted DAC gave L 1.29 units and B0 1.06 units against the unary segments. The top plate ran down
   to its port over the drivers of L and B0, and couples 1.74 fF to PL. The top plate now runs down a lane of its
   own over a VSS shield, with the drivers 8 um away, because Magic couples edges up to 8 um apart.

Spines coupled to the row straps
   With the top-plate straps over the units, every first-metal spine picked up 4 to 8 aF from each row that it
   passed under, so B0, 31 rows from the edge, carried 0.09 fF more than a unit and the unary segments read 63.8
   units against it. The straps then ran in the gaps between rows over a VSS line of second metal, which left about
   0.8 aF a row, and later down the gaps between columns, parallel to the spines.

Half unit beside B2
   The half unit's upper capacitor has the top plate as its bottom plate. Placed in rows 31 and 32 of the middle
   column it sat beside two units of B2, which read 1.2 % high. It moved to rows 37 and 38, beside unary tiles.

Binary drivers too weak for the drawn routing
   At slow the extracted weights read 62.5 to 63.1 units and L 1.26, because B2 to B0 were not settled 5.5 ns after
   a step. Their bottom nets carry 45 to 70 fF of routing besides the units, against the 5 fF that the schematic
   estimated, behind 0.42 um PMOS. The PMOS of B5 to L were widened (B5 4, B4 2.5, B3 1.75, B2 1.5, B1 1.25, B0 and
   L 0.84 um, B4's NMOS 0.6 um) for a time constant below 0.4 ns at ss, 1.62 V, 100 C, and the weight bench reads
   each step 9.5 ns after its edge.

VSS shield under the row straps loaded the bridge
   The extracted DAC carried 2.90 pF from PS to VSS and 75 to 87 fF from each unary net, against the schematic's
   estimate of 520 fF and 14 fF, and 1.16 pF from PS to its own top plate beyond the MIM model. During tracking all
   of it loads the bridge, so the whole circuit settled to 11.5 tau at typical against 14.3 for the schematic, and
   the slow corner would have fallen under the limit of 9 tau. Single-cell extractions traced it to the unit cell.
   The second-metal VSS line that shielded the spines from the row straps ran 0.14 um from every tie and over every
   spine, and Magic counts the large top-plate contact and the strap over each bottom plate as coupling to it. The
   cell now has one minimum top-plate cut, the straps run down every other gap between columns, the bottom plates
   are joined by third-metal ladders, and the spines run under the ladders, which keep them from the straps without
   any VSS shape in the array. PS now carries 487 fF to VSS and 554 fF to its top plate, and the slow corner settles
   to 9.25 tau.

Half unit's line beside the straps
   With the straps down the gaps between columns, the half step read 0.61 to 0.68 of a unit. The second-metal line
   from the half unit's lower plate ran down the middle column 0.75 um from a strap and coupled 0.41 fF from NH to
   TOPN. It now runs in first metal down the middle of the column under dummy ladders that span the column, which
   leaves 0.28 fF, mostly from the plate itself, and a half step of 0.56 to 0.60.

DAC drivers against the drawn array
   With the drawn DAC the loop bench's margin fell from 2.19 to 0.71 ns at slow, and below zero at slow with
   passives low. Each pair's inverted control crossed the axis from a minimum inverter into about 50 fF, so the p
   side switched 0.4 ns after the n side, and the 12 um pull-down on the sampling bottoms let PS rise 75 mV with
   the top plate on the largest step and fall back with a 0.45 ns tail. The control itself now crosses, driven by
   the logic's output buffer, each side has one gate of its own, and the pull-downs are 36 um. The margin is
   3.06 ns at slow and 1.64 ns at slow with passives low.

Logic
-----

SAR reset cleared the code before the copy
   Holding the SAR register in reset while the comparator enable is low cleared the code before the copy, which
   happens one CLK after the enable falls. The register is held in reset while CONV is low instead, and CONV falls
   at the copy edge.

Enumerated state in a conditional
   Icarus 13 refused an assignment of a conditional expression to the enumerated state. It is written as an
   if/else.

DEC too late for the SAR register
   The first routed logic missed setup by 0.86 ns at slow and 0.21 ns at fast. DEC settled only 0.18 to 0.36 ns
   before RDY at the logic's pins, and the mapped path from DEC to the SAR flip-flops was five cells (1.36 ns at
   slow), against 0.46 ns of clock-tree latency. The whole-circuit benches never showed it, because d_cosim has no
   gate delay. The ready buffer now delays RDY to the logic by 0.5 to 1.0 ns, and the loop delay's capacitor went
   from 56 to 68 units to give the DAC that time back. The RTL also computes the next SAR state for both decisions
   and selects by DEC, which shortened the path, though synthesis does not keep DEC as the last select.

Port buffers of the flow
   The stock flow buffered every port with clkdlybuf4s15_1, a delay cell, which cost 0.59 ns at slow on each DAC
   path. The flow now names buf_4 for its port buffers.

Logic energy at the row's limit
   Counted from the routed netlist, the logic took 0.469 nJ of the typical measurement (0.214 nJ clock network,
   0.200 nJ registers), which left the energy row at 1.484 nJ against 1.5. The flow's CLK tree was eleven clkbuf_16
   cells, two of them dummy loads, and 69 CLK flip-flops were clocked on every edge although most of them load once
   or twice. The results, the settings, DONE and ERR and the sequencer are now clocked through dlclkp_1 gates, and
   the CLK tree is built from clkbuf_2 cells. The same conversion run at typical gives 0.183 nJ (0.065 nJ clock
   network) and 1.198 nJ in all.

Second clock tree call refused
   Building the RDY tree with clkbuf_16 and then the CLK tree with smaller buffers in one session stopped the
   second clock_tree_synthesis with CTS-0065 (normalized LUT values out of range), because the first call's buffer
   settings were still in force. flow/cts.tcl now clears them with reset_cts_config after the RDY tree.

Timing exceptions that emptied a report
   A crossing exception written from the RDY clock silently removed OpenSTA's pulse-width checks of RDY, and a
   derate given without its delay types also derated Liberty's checks, cutting the minimum pulse by 5 %. The
   exceptions now name the registers of each clock, and the derate names cell and net delays. An input delay
   given with -max and -min in one command was misread, so they are two commands.

Testbenches
-----------

Decision bench too short for the extracted comparator
   At slow the decision bench lost its RDY-width figure: the extracted comparator decides in 2.07 ns instead of
   1.30 ns, and RDY had not fallen after the second decision when the 32 ns run ended. The run is 40 ns long.

Loop-delay block bench pulses shorter than the hold
   The loop-delay block bench drove RDY with 0.5 and 0.25 ns pulses, shorter than the new ready hold, so GO never
   fell and its measurements found nothing. The pulses are 4 and 2.5 ns, longer than the hold at every corner, as
   the comparator's own RDY is by construction.

Half-code bit unseen
   The logic testbench passed with DIFF missing its half-code bit, because with inputs x and -x and no comparator
   offset both conversions end on the same half bit. Its behavioural comparator now has an offset, swept over one
   code.

Ignored decisions counted
   The logic testbench counted every RDY while CONV was high, so it expected decisions that the SAR register now
   ignores outside CMP_EN. It counts only while CMP_EN is high.

Unknown outputs over-reported
   The logic testbench reported 1078 unknown outputs although every bit was defined: in Icarus 13, $isunknown of
   a concatenation can return 1 for defined bits. Each output is now tested on its own.

Sampling edge not checked
   The logic testbench did not catch SAMP falling together with SAMP_TOP instead of half a CLK later. It now
   checks that SAMP is still high just after SAMP_TOP falls.

Charge-injection step lost in rounding
   The sampler bench first gave the injection step in round millivolts, because a meas result keeps about seven
   digits and the step was taken as the difference of two node voltages near 1.62 V. The bench now forms the
   difference as a vector before measuring it, and measures across the capacitor (top minus bottom), which leaves
   out the recovery bump on the bridge node.

DEC and RDY raced on the routed netlist
   The reset bench run on the routed netlist read D1 = 511 where 528 was expected, in every measurement (18
   failures). The kit's functional cell models have no delay and the behavioural comparator sets DEC and RDY in
   the same instant, so RDY reached the SAR flip-flops through the clock tree before DEC had passed its input
   buffers. The logic testbenches now delay RDY to the logic by 0.3 ns, as the ready buffer does.

Replay annotated at its ports only
   OpenSTA's read_vcd matched 67 variables of the first replay on the routed netlist, the ports, because it
   annotates pins and the netlist's inner nets are not pins. The rest of the activity was propagated, and the
   logic took 0.41 nJ instead of 0.48 nJ. The replay now records every cell's pins, and 1911 are annotated.

Loop deck too short at -40 C
   Run at ss, 1.60 V and -40 C, the conditions of the kit's ss_n40C_1v60 Liberty, the loop deck found no decision
   after RDY within its 20 ns enable window. The flow's decks run at the specification's extremes instead (1.62 V
   at 0 and 100 C, 1.98 V at 0 C), each timed with the kit's nearest Liberty.

Replay's last decision a CLK cycle late
   At slow with passives low the replay of the conversion record for the logic's energy ended with DONE low. The
   replay set RDY at the record's ready toggle, which lags RDY by the input bridge, the toggle's clock delay and
   half an output edge, 110 ps in all, so a last decision just before a CLK edge reached the synchroniser one
   cycle later than in the run. The replay now takes that lag, read from benches/rutherm_logic.inc, off every RDY
   edge.

Charge tolerance that missed decisions
   A charge tolerance of 0.1 pC cut the whole-circuit decks' time by a third with equal codes at typical and slow,
   but at fast with passives high D2 read 736 against 710, and in test mode at slow and cold 160 against 131: the
   larger steps missed the settling before some decisions. The decks keep ngspice's default, and the DAC's
   parallel units are merged in its extracted netlist instead, which is exact.

Model and noise
---------------

Unreadable plusarg taken as zero
   A model run given +vdd=1,8 simulated at 0 V, because Icarus reads an unparsable plusarg as 0 with only a
   warning. The model's driver now prints every parameter back, and model/simulate.py compares each with the value
   that it passed.

Balanced bridge on a code threshold
   The logic bench's first case at exactly 50 C gave 1021 half codes where the code law gives 1022, because the
   comparator's strict inequality and the floor meet at the threshold. Cases checked against the code law keep off
   exact thresholds (49.7 C is used instead of 50 C).

Settling test too weak to see the error
   A first settling test at 75 C had only 12 mV of bridge signal, so the exponential's error was half a code and
   went unseen. The test now unbalances reference 1 by -0.3 so that the error is several codes.

Noise analysis under KLU
   ngspice 45 solves with KLU by default. .noise then prints that it is not supported, exits with 0 and writes no
   noise plot. Every noise deck now sets .options sparse, and the noise bench fails on any error line and on a
   missing table.

Noise source without an AC value
   .noise aborted without stopping ngspice when its input source had no AC value. Each noise deck now has an input
   source of its own with ac 1.

Comparator operating point at DC
   With GO high, the comparator's operating point runs the integration nodes to ground, which is not the point of
   the decision. The integration and latch nodes are held through 1 H at the levels read from a transient of one
   integration.

Noise parts larger than the total
   The first split of the noise budget gave 0.64 LSB for the comparator alone against a total of 0.55 LSB, and a
   second split removed quantization in quadrature and gave 0 for kT/C. Noise dithers D1 - D2 between half codes,
   so neither split was sound. Each part is now the rms about the ideal ramp with that source alone, quantization
   included.

Comparator noise over its budget
   The extracted comparator estimate is 0.189 mV rms at typical, over the plan's 0.18 mV and the hand estimate of
   0.15 to 0.17 mV. The kit's channel-noise model gives the 0.15 um input pair 1.68 times 8kT/gm. The noise row
   holds at 0.55 to 0.69 LSB, so the comparator was not changed.

String case in the logic bench
   A case statement on a string variable compiled in Icarus 13 but failed at run time with a vvp load error. The
   bench's hook that forces an output unknown uses an if-else chain on string equality instead.

Forced net seen inside the logic
   Forcing a bench net on one output of the logic also forced the net inside it, because Icarus merges the nets of
   a port, so forcing SAMP_TOP made SAMP unknown too. The reset bench's unit test checks that the forced output is
   named among the unknown ones rather than that it is the only one.

Comparator offset of the wrong sign in the model
   The model bench handed the model the comparator's trip point as its offset. The model adds its offset to the
   comparator's input, so it decided as if the trip point were mirrored about zero. The trip point of the nominal
   comparator is tens of microvolts, a tenth of a code, and the linearity over offsets covers a whole code, so no
   figure moved visibly. The bench now hands over the negative of the trip point (tests/test_model_agreement.py).

Worst offset phase missed by eight steps
   With eight comparator offsets across one code, the model bench read 0.45 LSB of linearity over offsets at
   typical, as for the nominal circuit. With the trip point found by the servo on the cells, the same sweep starts
   at another offset and read 0.95 LSB: one step fell where only the 50 C point moves by half a code, the case that
   the slow linearity run with -61 uV shows on the transistors (doc/block_runs.rst). The steps were too coarse to
   be sure of finding that phase, so the sweep now has 16.
