# Rutherm

Rutherm is an all-dynamic interface for a resistive temperature sensor, for SKY130 wireless sensor nodes. A
half Wheatstone bridge is powered only while it is sampled, its output is sampled directly onto the bottom plates
of a differential MIM DAC, and a 10-bit asynchronous SAR ADC converts the held charge. Each measurement reads the
bridge twice, once with its supplies reversed, and reports D1, D2 and D1 - D2, in which comparator offset and
charge injection cancel. The circuit draws no static bias, so a node wakes it, reads it in under 5 us and lets it
sleep at about 11 nW.

```
            END_A/END_B switched             MUX_TEST, MUX_SWAP
                  |                                  |
 sensor --+--[ bridge ]--VP,VN--[ testmux ]--AP,AN--[ sampler ]--bottom plates--[ cdac ]--TOPP,TOPN--[ comparator ]--DEC,RDY
 SNS,SNSB |                        ^                    ^                          ^                         |
          |                   VINP,VINN            SAMP_TOP,SAMP             DAC_U, DAC_B, DAC_LSB, CONV      GO from loopdelay
          +-------------------------------------- rutherm_ctrl (CLK sequencer, RDY-clocked SAR register) <--------+
```

The blocks are SPICE subcircuits in cells/ (cells/rutherm_core.sp is the analog top level), and the control logic
is rtl/rutherm_ctrl.sv. doc/design.rst describes the design, doc/design_review.rst the review findings and their
fixes, and doc/failures.rst the design failures met on the way.

## Results

Every figure below comes from a schematic simulation (ngspice 45, sky130A models, junction areas and estimated
wire loads) of the whole circuit with the logic in d_cosim, except the decision rows, which simulate the
comparator and its loop delay with their loads. The figures are those of the sign-off benches in the CI run of
`make test` on a clean clone (commit 77718c5). Corners: typical (tt, 1.8 V, 25 C), slow (ss, 1.62 V, 100 C,
res and cap high), fast (ff, 1.98 V, 0 C, res and cap low).

| Row | Limit | Typical | Slow | Fast | Bench |
|---|---|---|---|---|---|
| D1 - D2 against ideal, uncorrected | 2 LSB | 0.01 | 0.28 | 0.09 | conversion |
| D1 - D2 against ideal at 0 to 100 C, after correction at 50 C | 2 LSB | 0.71 | 0.64 | 0.82 | linearity |
| Span of D1 - D2 from 0 to 100 C | | 235 codes | 235 codes | 234 codes | linearity |
| Measurement time, START to DONE | 5 us | 3.63 | 3.63 | 3.51 | linearity |
| Bridge on-time over tau | 9 | 14.3 | 9.6 | 20.0 | conversion |
| Bridge energy over VDD^2 t_on/R_ref | 0.9 to 1.3 | 1.02 to 1.07 | 1.04 to 1.11 | 0.98 to 1.02 | conversion |
| Sigma of D1 - D2 at 50 C, 24 mismatch samples | 4 LSB | 1.79 | | | conversion |
| Energy per measurement | 1.5 nJ | 1.22 (0.99 transistors, 0.23 logic estimate) | | | conversion |
| Test mode, (D1 - D2)/2 against ideal, five inputs within +/-150 mV | 2 LSB | 0.21 | 0.24 | 0.20 | testmode |
| Comparator decision at 1 mV | 4 ns | 0.78 | 1.19 | 0.55 | decision |
| DEC settled before RDY | 0 ns | 0.14 | 0.22 | 0.10 | decision |
| Sleep power, 25 C (stretch) | 20 nW | 11.2 (9.2 analog, 2.0 logic estimate) | | | sleep |
| Rate (stretch) | 400 kS/s | 275 | | | conversion |

The specification asks for the decision time after extraction. The comparator is not drawn yet, so the figure is
the schematic's. The noise, model agreement, logic bench and flow rows are not built yet.

The logic draws no current in d_cosim. Its energy and leakage are estimated from the registers that yosys maps and
the clock edges of the run, with sky130_fd_sc_hd__dfrtp_1 figures from the kit's typical Liberty and the same again
for the clock tree and gates (measure/logic.py).

The rows that are not met yet, or not built yet, stand in signoff/pending with their reasons.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.8 V nominal, 1.62 to 1.98 V |
| VDDB | supply | bridge supply, tied to VDD at the chip level (a pin of its own so that benches can measure the bridge) |
| SNS, SNSB | analog | sensor terminals: SNS is the bridge node VP, SNSB is end B |
| VINP, VINN | analog input | test input, common mode VDD/2 +/- 0.1 V, up to +/-150 mV differential, up to 5 kOhm per leg |
| CLK | input | sequencer clock, 16 MHz. It must run from START until DONE |
| RST_N | input | asynchronous reset, active low |
| START | input | a rising edge starts one double-sided measurement and clears DONE at once |
| TEST | input | test mode: VINP/VINN replace the bridge, crossed for the second conversion |
| TON[3:0] | input | on-time trim, two's complement: 21 + TON CLK cycles (13 to 28) |
| D1[9:0], D2[9:0] | output | codes of the two conversions, D = floor(511.75 + 4096 (V_AP - V_AN)/VDD) |
| DIFF[10:0] | output | D1 - D2, two's complement |
| DONE | output | high from the end of a measurement until the next START |

## Sign-off

The project needs signoff, the sign-off tool installed on this machine (`signoff help`). It runs the benches of
signoff/rutherm.toml at every corner and holds each figure to the limits in signoff/rutherm.limits.toml, the copy
of the locked specification limits. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means
that everything that failed stands in signoff/pending.

## Use

Two commands do all the set-up on a fresh machine with the EDA tools and the PDK installed:

    make measure    # one double-sided measurement at typical, 25 C: prints d1, d2 and d_diff (D1 - D2)
    make test       # builds the logic, runs the unit tests, then signoff run signoff/rutherm.toml

Both install the Python packages that the scripts import (numpy, pytest) and build the logic's co-simulation image
with Icarus and its register count with yosys. The specification names scipy too; nothing imports it, so it is
not installed. .ci/run calls `make test`.

One whole-circuit run (benches/conversion.sp at slow, commit 77718c5) took 153 s of CPU. The whole CI run of
that commit (.ci/run on a clean clone, 8 cores) took 1322 s, of which sign-off took 1315 s.
