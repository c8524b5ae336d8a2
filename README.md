# Rutherm

Rutherm is an all-dynamic interface for a resistive temperature sensor, for SKY130 wireless sensor nodes. A
half Wheatstone bridge is powered only while it is sampled, its output is sampled directly onto the bottom plates
of a differential MIM DAC, and an asynchronous SAR ADC converts the held charge to 10 bits and a half-code bit.
Each measurement reads the bridge twice, once with its supplies reversed, and reports D1, D2 and D1 - D2, in which
comparator offset and charge injection cancel. The circuit draws no static bias, so a node wakes it, reads it in
under 5 us and lets it sleep at about 13 nW.

```
            END_A/END_B switched             MUX_TEST, MUX_SWAP
                  |                                  |
 sensor --+--[ bridge ]--VP,VN--[ testmux ]--AP,AN--[ sampler ]--bottom plates--[ cdac ]--TOPP,TOPN--[ comparator ]--DEC
 SNS,SNSB |                        ^                    ^                          ^                    |      |
          |                   VINP,VINN            SAMP_TOP,SAMP        DAC_U, DAC_B, DAC_LSB, DAC_HALF, CONV  |  GO from loopdelay
          |                                                                                                 [ readybuffer ]
          |                                                                                                     | RDY
          +-------------------------------------- rutherm_ctrl (CLK sequencer, RDY-clocked SAR register) <--------+
```

The blocks are SPICE subcircuits in cells/ (cells/rutherm_core.sp is the analog top level), the comparator, the
sampler and the DAC are drawn by layout/comparator.tcl, layout/sampler.tcl and layout/cdac.tcl, which share their
rect and via helpers in layout/draw.tcl, and the control logic is rtl/rutherm_ctrl.sv, which flow/ takes through
the kit's stock OpenROAD flow. model/rutherm.sv is a real-number model of the analog part
that runs around the same logic in Icarus. doc/datasheet.rst is the reference manual for integrating Rutherm,
doc/design.rst describes the design, doc/design_review.rst the review findings and their fixes, doc/block_runs.rst
the block runs at the corners and crossings, and doc/failures.rst the design failures met on the way.

## Results

The figures are those of the sign-off benches in the CI run of `make test` on a clean clone of commit f2fa168. They
come from ngspice 45 with the sky130A models and junction areas on every MOSFET. The comparator, the sampler and the
DAC are extracted from their layouts (capacitance only; the DAC as Magic's netlist with its parallel units merged,
layout/merge_units.py), and the bridge, test mux, loop delay and ready buffer are schematics. The column
"Extracted" names the drawn blocks that each row's bench simulates from their layouts; the logic is d_cosim in the
whole-circuit rows and the kit's extracted cells of the RDY-to-DAC path in the loop row. Corners: typical (tt,
1.8 V, 25 C), slow (ss, 1.62 V, 100 C, res and cap high), fast (ff, 1.98 V, 0 C, res and cap low).

| Row | Limit | Unit | Typical | Slow | Fast | Extracted | Bench |
|---|---|---|---|---|---|---|---|
| D1 - D2 against ideal, uncorrected | at most 2 | LSB | 0.01 | 0.28 | 0.09 | comparator, sampler, DAC | conversion |
| D1 - D2 against ideal at 0 to 100 C, after correction at 50 C | at most 2 | LSB | 0.29 | 0.41 | 0.65 | comparator, sampler, DAC | linearity |
| Span of D1 - D2 from 0 to 100 C | | codes | 236.0 | 234.5 | 234.5 | comparator, sampler, DAC | linearity |
| Measurement time, START to DONE | at most 5 | us | 3.70 | 3.82 | 3.69 | comparator, sampler, DAC | linearity |
| Bridge on-time over tau | at least 9 | tau | 13.6 | 9.24 | 19.0 | comparator, sampler, DAC | conversion |
| Bridge energy over VDD^2 t_on/R_ref | 0.9 to 1.3 | | 1.02 to 1.08 | 1.04 to 1.12 | 0.98 to 1.03 | comparator, sampler, DAC | conversion |
| Sigma of D1 - D2 at 50 C, 24 mismatch samples | at most 4 | LSB | 1.77 | | | comparator, sampler, DAC | conversion |
| Energy per measurement | at most 1.5 | nJ | 1.22 (1.03 transistors, 0.18 logic) | | | comparator, sampler, DAC; logic routed | conversion |
| Test mode, (D1 - D2)/2 against ideal, five inputs within +/-150 mV | at most 2 | LSB | 0.33 | 0.51 | 0.34 | comparator, sampler, DAC | testmode |
| Comparator decision at 1 mV, with the loop delay | at most 4 | ns | | 2.16 | | comparator | decision |
| RMS noise of D1 - D2 (estimate) | at most 1 | LSB | 0.66 | 0.84 | 0.72 | comparator, sampler, DAC (model from their decks) | noise |
| Noise as temperature (stretch, estimate) | | mK | 253 | 449 | 248 | as the noise row | noise |
| Model against transistors, D1 - D2 at five temperatures | at most 1 | LSB | 0.5 | | | comparator, sampler, DAC | model |
| Logic bench, failed checks | at most 0 | count | 0 | | | none (RTL in Icarus) | logic |
| Outputs unknown after reset | at most 0 | count | 0 | | | none (RTL in Icarus) | logic |
| Reset test on the routed netlist, failed checks (project) | at most 0 | count | 0 | | | routed netlist | logic_routed |
| Outputs unknown after reset, routed netlist (project) | at most 0 | count | 0 | | | routed netlist | logic_routed |
| Routing violations of the logic | at most 0 | count | 0 | | | routed netlist | flow |
| Setup slack, 5 % derate | at least 0 | ns | | 0.47 | 0.39 | routed netlist; comparator, sampler, DAC in its decks | flow |
| Hold slack, 5 % derate | at least 0 | ns | | 0.43 | 0.13 | routed netlist; comparator, sampler, DAC in its decks | flow |
| Comparator decision at 1 mV, comparator alone (comparator.toml) | at most 4 | ns | 1.36 | 2.15 | 0.97 | comparator | decision |
| Worst bottom-plate time constant, 0 and 100 C (sampler.toml, project) | at most 5 | ns | 1.27 | 3.91 | 0.60 | sampler | sampler_tau |
| Unary segment and B5 weight against 64 and 32 units (cdac.toml, project) | at most 0.25 | LSB | 0.055 | 0.044 | 0.070 | DAC | cdac_weights |
| DEC settled before RDY (project) | at least 0 | ns | 0.96 | 1.40 | 0.69 | comparator | decision |
| RDY high pulse (project) | at least 0.7 | ns | 1.33 | 2.04 | 0.95 | comparator | decision |
| DAC settled before the next decision (project) | at least 0.5 | ns | 1.72 | 3.06 | 1.06 | comparator, sampler, DAC | loop |
| Sleep power, 25 C (stretch) | at most 20 | nW | 13.3 (10.2 analog, 3.0 logic) | | | comparator, sampler, DAC; logic routed | sleep |
| Rate (stretch, unmet) | at least 400 | kS/s | 271 | | | comparator, sampler, DAC | conversion |

Rows marked "project" are the project's own, beside the specification's. signoff labels the figures of benches
that hold a schematic block "met on the schematic", because the bridge, test mux, loop delay and ready buffer are
not drawn yet. The flow's slack columns are its slow Liberty corners (ss_100C_1v60 and ss_n40C_1v60, the worse of
the two) and ff_n40C_1v95. The noise row is an estimate: ngspice has no periodic noise analysis, so the comparator's
.noise at its decision point, the kT/C and regeneration kicks of its reset and latch nodes and the sampled noise are
combined by the model. The RDY row's limit is sky130_fd_sc_hd__dfrtp_1's minimum clock pulse, 0.47 ns at
ss_100C_1v60 with a 0.1 ns edge (its Liberty), plus 0.2 ns for the clock tree. The rate row is out of reach at
16 MHz after three recorded attempts (doc/block_runs.rst) and stands in signoff/pending with its best figures.

The logic draws no current in d_cosim. Its energy comes from the routed netlist that `make flow` builds: the run's
START, TON, CLK cycles and decisions are replayed on it in Icarus with the kit's cell models, and OpenSTA's
report_power reads that activity (read_vcd on every cell pin) with the routed SPEF, at the Liberty corner of the
run. Of the 0.18 nJ at typical, 0.064 nJ is the clock network. Sleep takes the routed netlist's leakage from
report_power the same way (measure/logic.py).

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.8 V nominal, 1.62 to 1.98 V |
| VDDB | supply | bridge supply, tied to VDD at the chip level (a pin of its own so that benches can measure the bridge) |
| SNS, SNSB | analog | sensor terminals: SNS is the bridge node VP, SNSB is end B. The rows are met with the 40 fF of on-chip wiring on each pin. Pad, ESD or cable capacitance on SNS adds to C_p, so TON must then be raised to keep 9 tau at the slow corner |
| VINP, VINN | analog input | test input, common mode VDD/2 +/- 0.1 V, up to +/-150 mV differential, up to 5 kOhm per leg |
| CLK | input | sequencer clock, 16 MHz. It must run from START until DONE |
| RST_N | input | asynchronous reset, active low; returns everything to sleep with the bridge off |
| START | input | a rising edge starts one double-sided measurement. It is taken only while no measurement runs, after reset or from the CLK edge on which DONE rises, and DONE and ERR fall at once at that edge, with CLK stopped too. Every further edge until DONE rises again is ignored |
| TEST | input | test mode: VINP/VINN replace the bridge, crossed for the second conversion. Static from START to DONE |
| TON[3:0] | input | on-time trim, two's complement: the bridge is on for 22 + TON CLK cycles (14 to 29), the sample cycle included. Static from START to DONE. The specification's rows are met at TON = 0. At the slow corner a negative TON settles the bridge less than 9 tau |
| D1[9:0], D2[9:0] | output | codes of the two conversions; with the half-code bit h, 2 D + h = floor(1022 + 8192 (V_AP - V_AN)/VDD) |
| DIFF[11:0] | output | (2 D1 + h1) - (2 D2 + h2), two's complement in half codes, so D1 - D2 = DIFF/2 |
| DONE | output | high from the end of a measurement until the next START that is taken |
| ERR | output | read with DONE: a conversion of the measurement was ended by the watchdog, so its code is incomplete |

TEST and TON are loaded together into one register on the CLK edge that takes START, the third rising CLK edge
after it (two synchroniser stages, one more if the first goes metastable).

TEST and TON must be driven to known levels and held static from START to DONE. In simulation an unknown TEST at
START makes ENDA_HI, ENDB_HI, MUX_TEST and MUX_SWAP unknown for that measurement, and an unknown TON holds the
sequencer in its track until RST_N (doc/block_runs.rst, Unknown TEST or TON at START).

## Sign-off

The project needs signoff, the sign-off tool installed on this machine (`signoff help`). It runs the benches of
each configuration in signoff/ at every corner: signoff/rutherm.toml holds the whole interface to the limits in
signoff/rutherm.limits.toml, the copy of the locked specification limits, and signoff/comparator.toml,
signoff/sampler.toml and signoff/cdac.toml hold the drawn blocks to zero DRC errors, an LVS match and one row
each. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed
stands in signoff/pending.

The benches of signoff/rutherm.toml:

| Bench | Kind | What it runs |
|---|---|---|
| conversion | deck | one double-sided measurement of the whole circuit, at each corner and over 24 mismatch samples at 50 C |
| linearity | command | the conversion deck at 0, 25, 50, 75 and 100 C |
| model | command | block runs for the model's parameters, the model and the whole circuit at the five temperatures, and the model's linearity over comparator offsets and reference mismatch |
| testmode | deck | test mode at five differential inputs |
| decision, loop | deck | the comparator with its loop delay and ready buffer, and the DAC loop through the mapped logic cells |
| sleep | deck | the whole circuit after reset with CLK stopped |
| noise | command | comparator .noise at its decision point, the reset and regeneration kicks and the sampled noise, combined by the model (an estimate) |
| logic | command | the self-checking logic bench and the reset test in Icarus, on the RTL |
| logic_routed | command | the reset test on the routed netlist with the kit's functional cell models |
| flow | command | the routed logic's violations, and its setup, hold and pulse-width slack at ss_100C_1v60, ss_n40C_1v60 and ff_n40C_1v95 against the figures of the decision and loop decks, which it runs at the analog condition of each of those corners |

signoff/cdac.toml has one bench, cdac_weights: the top-plate step of each unary segment and of B5 through its
drivers, on the extracted array, against 64 and 32 units.

The planted faults are short_ready_hold (caught by the RDY pulse row), short_reference (a reference 1 um short of
its replica, caught by the model agreement row), early_leg_swap (the test mux crossed for the wrong conversion,
caught by the logic bench), and, in signoff/comparator.toml, comparator_open_drain (caught by LVS) and in
signoff/cdac.toml, cdac_unit_on_wrong_segment (one unit of a unary segment drawn on another segment's bottom net,
caught by the segment weight row at 1.03 to 1.05 LSB).

## Use

Two commands do all the set-up on a fresh machine with the EDA tools and the PDK installed:

    make measure    # one double-sided measurement at typical, 25 C: prints d1, d2 and d_diff (D1 - D2)
    make test       # builds the logic, the layouts and the routed logic, runs the unit tests, then signoff run on each configuration

Both install the Python packages that the scripts import (numpy, pytest, matplotlib), build the logic's
co-simulation image with Icarus and its mapped netlist with yosys, draw the comparator, the sampler and the DAC with
Magic into build/layout/ together with the DAC's merged extraction, and route the logic through the OpenROAD flow
into build/flow/ (`make flow`, again whenever one of its sources changes). The specification names scipy too;
nothing imports it, so it is not installed. `make plots` remakes the datasheet's curves from the records of the
last `signoff run signoff/rutherm.toml`, and `make pictures` the layout pictures. .ci/run calls `make test`, and
`make test` prints signoff/pending at its end. benches/blocks/blocks.toml runs the block benches and the crossings
by hand (doc/block_runs.rst); CI does not run it.

One .ci/run on a clean clone of commit 7267c8e, with an empty HOME and the 8 cores of the development machine and
nothing else running, took 2106 s of wall time and 95 CPU minutes (92.7 user, 2.5 sys), under the 180 CPU minutes
that CI aims at and over its 30-minute wall-time aim. Most of it is the 68 whole-circuit simulations of
signoff/rutherm.toml (five of them in the planted fault short_reference), four at a time, and the routing of the
logic (about 3 minutes). The DAC's extraction with LVS takes 8.4 s of CPU time (signoff extract signoff/cdac.toml
cdac, commit ef98201); the whole-circuit benches simulate it with the parallel units merged, which halves each
simulation against Magic's netlist as extracted (doc/block_runs.rst, Simulator settings of the whole-circuit decks).
On a 2-core machine the run would take at least half its CPU time, about 48 minutes; this was not measured.
