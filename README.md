# Rutherm

Rutherm is an all-dynamic interface for a resistive temperature sensor, for SKY130 wireless sensor nodes. A
half Wheatstone bridge is powered only while it is sampled, its output is sampled directly onto the bottom plates
of a differential MIM DAC, and an asynchronous SAR ADC converts the held charge to 10 bits and a half-code bit.
Each measurement reads the bridge twice, once with its supplies reversed, and reports D1, D2 and D1 - D2, in which
comparator offset and charge injection cancel. The circuit draws no static bias, so a node wakes it, reads it in
under 5 us and lets it sleep at about 11 nW.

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

The blocks are SPICE subcircuits in cells/ (cells/rutherm_core.sp is the analog top level), the comparator and the
sampler are drawn by layout/comparator.tcl and layout/sampler.tcl, and the control logic is rtl/rutherm_ctrl.sv,
which flow/ takes through the kit's stock OpenROAD flow. model/rutherm.sv is a real-number model of the analog part
that runs around the same logic in Icarus. doc/datasheet.rst is the reference manual for integrating Rutherm,
doc/design.rst describes the design, doc/design_review.rst the review findings and their fixes, doc/block_runs.rst
the block runs at the corners and crossings, and doc/failures.rst the design failures met on the way.

## Results

The figures are those of the sign-off benches in the CI run of `make test` on a clean clone of commit abe1a90. They
come from ngspice 45 with the sky130A models, junction areas on every MOSFET, the comparator and the sampler
extracted from their layouts (capacitance only), and estimated wire loads on the other blocks, which are
schematics. The whole-circuit rows simulate every analog block as transistors with the logic in d_cosim; the
decision rows simulate the comparator, its loop delay and the ready buffer with their loads, and the loop row the
DAC, sampler, comparator, loop delay and ready buffer with the mapped logic path. Corners: typical (tt, 1.8 V,
25 C), slow (ss, 1.62 V, 100 C, res and cap high), fast (ff, 1.98 V, 0 C, res and cap low).

| Row | Limit | Unit | Typical | Slow | Fast | Source | Bench |
|---|---|---|---|---|---|---|---|
| D1 - D2 against ideal, uncorrected | at most 2 | LSB | 0.01 | 0.28 | 0.09 | mixed | conversion |
| D1 - D2 against ideal at 0 to 100 C, after correction at 50 C | at most 2 | LSB | 0.21 | 0.41 | 0.24 | mixed | linearity |
| Span of D1 - D2 from 0 to 100 C | | codes | 235.5 | 234.5 | 234.5 | mixed | linearity |
| Measurement time, START to DONE | at most 5 | us | 3.70 | 3.82 | 3.69 | mixed | linearity |
| Bridge on-time over tau | at least 9 | tau | 14.3 | 9.58 | 20.1 | mixed | conversion |
| Bridge energy over VDD^2 t_on/R_ref | 0.9 to 1.3 | | 1.02 to 1.07 | 1.04 to 1.11 | 0.98 to 1.02 | mixed | conversion |
| Sigma of D1 - D2 at 50 C, 24 mismatch samples | at most 4 | LSB | 1.74 | | | mixed | conversion |
| Energy per measurement | at most 1.5 | nJ | 1.29 (1.01 transistors, 0.28 logic) | | | mixed, logic from the mapped netlist | conversion |
| Test mode, (D1 - D2)/2 against ideal, five inputs within +/-150 mV | at most 2 | LSB | 0.17 | 0.16 | 0.20 | mixed | testmode |
| Comparator decision at 1 mV, with the loop delay | at most 4 | ns | | 2.16 | | mixed | decision |
| RMS noise of D1 - D2 (estimate) | at most 1 | LSB | 0.55 | 0.69 | 0.56 | model, from .noise of the extracted comparator | noise |
| Noise as temperature (stretch, estimate) | | mK | 211 | 367 | 196 | model | noise |
| Model against transistors, D1 - D2 at five temperatures | at most 1 | LSB | 0.5 | | | model and mixed | model |
| Logic bench, failed checks | at most 0 | count | 0 | | | RTL in Icarus | logic |
| Outputs unknown after reset | at most 0 | count | 0 | | | RTL in Icarus | logic |
| Routing violations of the logic | at most 0 | count | 0 | | | routed netlist | flow |
| Setup slack, 5 % derate | at least 0 | ns | | 0.26 | 0.31 | routed netlist | flow |
| Hold slack, 5 % derate | at least 0 | ns | | 0.68 | 0.21 | routed netlist | flow |
| Comparator decision at 1 mV, comparator alone (comparator.toml) | at most 4 | ns | 1.28 | 2.04 | 0.90 | extracted | decision |
| Worst bottom-plate time constant, 0 and 100 C (sampler.toml, project) | at most 5 | ns | 1.27 | 3.91 | 0.60 | extracted | sampler_tau |
| DEC settled before RDY (project) | at least 0 | ns | 0.96 | 1.40 | 0.69 | mixed | decision |
| RDY high pulse (project) | at least 0.7 | ns | 1.33 | 2.04 | 0.95 | mixed | decision |
| DAC settled before the next decision (project) | at least 0.5 | ns | 1.30 | 2.19 | 0.82 | mixed | loop |
| Sleep power, 25 C (stretch) | at most 20 | nW | 11.6 (9.9 analog, 1.75 logic) | | | mixed, logic from Liberty | sleep |
| Rate (stretch, unmet) | at least 400 | kS/s | 271 | | | mixed | conversion |

Rows marked "project" are the project's own, beside the specification's. In the source column, "extracted" is a
figure from a drawn block's extracted layout alone, and "mixed" one from a bench that simulates the extracted
comparator and sampler (those of them it holds) with the other blocks as schematics. signoff labels such figures
"met on the schematic", because the bridge, test mux, DAC, loop delay and ready buffer are not drawn. The noise row
is an estimate: ngspice has no periodic noise analysis, so the comparator's .noise at its decision point and the
sampled noise are combined by the model. The RDY row's limit is sky130_fd_sc_hd__dfrtp_1's minimum clock pulse,
0.47 ns at ss_100C_1v60 with a 0.1 ns edge (its Liberty), plus 0.2 ns for the clock tree; the routed tree lengthens
the pulse by about 0.05 ns, so the margin holds. The rate row is out of reach at 16 MHz after three recorded
attempts (doc/block_runs.rst) and stands in signoff/pending with its best figures.

The logic draws no current in d_cosim. Its energy is that of the netlist that `make rtl` maps to sky130_fd_sc_hd,
replayed in Icarus with the run's START, TON, CLK cycles and decisions, each cell's typical Liberty energy counted
over its edges and scaled with the square of the supply, and its leakage is the netlist's Liberty leakage
(measure/logic.py).

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.8 V nominal, 1.62 to 1.98 V |
| VDDB | supply | bridge supply, tied to VDD at the chip level (a pin of its own so that benches can measure the bridge) |
| SNS, SNSB | analog | sensor terminals: SNS is the bridge node VP, SNSB is end B |
| VINP, VINN | analog input | test input, common mode VDD/2 +/- 0.1 V, up to +/-150 mV differential, up to 5 kOhm per leg |
| CLK | input | sequencer clock, 16 MHz. It must run from START until DONE |
| RST_N | input | asynchronous reset, active low; returns everything to sleep with the bridge off |
| START | input | a rising edge starts one double-sided measurement. It is taken only while no measurement runs, after reset or from the CLK edge on which DONE rises, and DONE and ERR fall at once at that edge, with CLK stopped too. Every further edge until DONE rises again is ignored |
| TEST | input | test mode: VINP/VINN replace the bridge, crossed for the second conversion. Static from START to DONE |
| TON[3:0] | input | on-time trim, two's complement: the bridge is on for 22 + TON CLK cycles (14 to 29), the sample cycle included. Static from START to DONE |
| D1[9:0], D2[9:0] | output | codes of the two conversions; with the half-code bit h, 2 D + h = floor(1022 + 8192 (V_AP - V_AN)/VDD) |
| DIFF[11:0] | output | (2 D1 + h1) - (2 D2 + h2), two's complement in half codes, so D1 - D2 = DIFF/2 |
| DONE | output | high from the end of a measurement until the next START that is taken |
| ERR | output | read with DONE: a conversion of the measurement was ended by the watchdog, so its code is incomplete |

TEST and TON are loaded together into one register on the CLK edge that takes START, the third rising CLK edge
after it (two synchroniser stages, one more if the first goes metastable).

## Sign-off

The project needs signoff, the sign-off tool installed on this machine (`signoff help`). It runs the benches of
each configuration in signoff/ at every corner: signoff/rutherm.toml holds the whole interface to the limits in
signoff/rutherm.limits.toml, the copy of the locked specification limits, and signoff/comparator.toml and
signoff/sampler.toml hold the drawn blocks to zero DRC errors, an LVS match and one row each. Only a run whose last
line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands in signoff/pending.

The benches of signoff/rutherm.toml:

| Bench | Kind | What it runs |
|---|---|---|
| conversion | deck | one double-sided measurement of the whole circuit, at each corner and over 24 mismatch samples at 50 C |
| linearity | command | the conversion deck at 0, 25, 50, 75 and 100 C |
| model | command | block runs for the model's parameters, the model and the whole circuit at the five temperatures, and the model's linearity over comparator offsets and reference mismatch |
| testmode | deck | test mode at five differential inputs |
| decision, loop | deck | the comparator with its loop delay and ready buffer, and the DAC loop through the mapped logic cells |
| sleep | deck | the whole circuit after reset with CLK stopped |
| noise | command | comparator .noise at its decision point and the sampled noise, combined by the model (an estimate) |
| logic | command | the self-checking logic bench and the reset test in Icarus |
| flow | command | the logic through OpenROAD, its routing violations and its slack at the slow and fast corners |

The planted faults are short_ready_hold (caught by the RDY pulse row), short_reference (a reference 1 um short of
its replica, caught by the model agreement row), early_leg_swap (the test mux crossed for the wrong conversion,
caught by the logic bench) and, in signoff/comparator.toml, comparator_open_drain (caught by LVS).

## Use

Two commands do all the set-up on a fresh machine with the EDA tools and the PDK installed:

    make measure    # one double-sided measurement at typical, 25 C: prints d1, d2 and d_diff (D1 - D2)
    make test       # builds the logic and the layouts, runs the unit tests, then signoff run on each configuration

Both install the Python packages that the scripts import (numpy, pytest, matplotlib), build the logic's
co-simulation image with Icarus and its mapped netlist with yosys, and draw the comparator and the sampler with
Magic into build/layout/. The specification names scipy too; nothing imports it, so it is not installed.
`make flow` runs the logic through the OpenROAD flow alone, `make plots` remakes the datasheet's curves from the
records of the last `signoff run signoff/rutherm.toml`, and `make pictures` the layout pictures. .ci/run calls
`make test`, and `make test` prints signoff/pending at its end. benches/blocks/blocks.toml runs the block benches
by hand (doc/block_runs.rst); CI does not run it.

One .ci/run on a clean clone of commit 32e636d, with an empty HOME and the 8 cores of the development machine, took
3058 s of wall time and 165 CPU minutes (user plus sys), under the 180 CPU minutes that CI aims at and over its
30-minute wall-time aim. Almost all of it is the 68 whole-circuit simulations of signoff/rutherm.toml (five of them
in the planted fault short_reference), four at a time. Its figures equal those of the run of abe1a90 above. On a
2-core machine the simulations alone would take about 80 minutes; this was not measured.
