"""Energy and leakage of the control logic, estimated from Liberty.

The logic runs in d_cosim and draws no current in the simulation. Its share is estimated from the number of
registers that yosys maps (build/rtl/registers.json, written by make rtl) and the clock edges that each register
sees during the run. The figures are those of sky130_fd_sc_hd__dfrtp_1 in sky130_fd_sc_hd__tt_025C_1v80.lib,
scaled with the square of the supply; the clock tree and the combinational logic are taken to draw as much
again as the registers.
"""
import json
import os
import re
import sys

CLOCK_RISE_PJ = 0.0160
CLOCK_FALL_PJ = 0.0248
CLOCK_PIN_PF = 0.00179
REGISTER_LEAKAGE_NW = 0.01165
LIBERTY_VDD = 1.8
OVERHEAD = 2.0

# d1 with its half-code bit, d2 and diff load once per measurement, so their clock is gated the rest of the time
OUTPUT_REGISTERS = 10 + 1 + 10 + 12

REGISTERS = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "build", "rtl",
                         "registers.json")


def register_counts(path=REGISTERS):
    with open(path) as handle:
        counts = json.load(handle)
    for key in ("sequencer", "sar"):
        if not isinstance(counts.get(key), int) or counts[key] <= 0:
            raise ValueError(f"{path}: no register count for {key}")
    if counts["sequencer"] < OUTPUT_REGISTERS:
        raise ValueError(f"{path}: {counts['sequencer']} sequencer registers cannot hold the "
                         f"{OUTPUT_REGISTERS} output bits")
    return counts


def energy_per_clock_pj(vdd):
    return (CLOCK_RISE_PJ + CLOCK_FALL_PJ) * (vdd / LIBERTY_VDD) ** 2 + CLOCK_PIN_PF * vdd ** 2


def energy_nj(clock_edges, ready_edges, vdd, counts=None):
    counts = counts or register_counts()
    clocked = (counts["sequencer"] - OUTPUT_REGISTERS) * clock_edges + OUTPUT_REGISTERS * 2
    clocked += counts["sar"] * ready_edges
    return OVERHEAD * clocked * energy_per_clock_pj(vdd) * 1e-3


def leakage_nw(counts=None):
    counts = counts or register_counts()
    return OVERHEAD * (counts["sequencer"] + counts["sar"]) * REGISTER_LEAKAGE_NW


def counts_from_yosys(text):
    """Register counts from the two 'N objects.' lines that build/rtl/flops.txt holds: all, then those on RDY."""
    found = [int(number) for number in re.findall(r"^(\d+) objects\.$", text, re.MULTILINE)]
    if len(found) != 2:
        raise ValueError(f"expected two register counts from yosys, found {len(found)}")
    total, sar = found
    return {"sequencer": total - sar, "sar": sar}


if __name__ == "__main__":
    with open(sys.argv[1]) as handle:
        print(json.dumps(counts_from_yosys(handle.read())))
