"""Charge balance of the sampled DAC, with the capacitor counts read from cells/cdac.sp.

During sampling the top plates sit at VDD and every bottom plate at AP (p side) or AN (n side). The charge on a
top node is then fixed, and for a later set of bottom voltages Vb the top plate settles at

    V_top = (sum C_i (VDD - V_sampled,i) + C_par VDD + sum C_i Vb_i) / (sum C_i + C_par)

A trial is kept when V_top,n > V_top,p. The offset capacitor (one unit in series with three) has no sampled
signal: its driven end steps from VDD to VSS on the p side when the conversion starts.
"""
import math
import os
import re

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
UNARY = ("U1", "U2", "U3", "U4", "U5", "U6", "U7")
BINARY = ("B5", "B4", "B3", "B2", "B1", "B0")
MIM = re.compile(r"^x\S+\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\b.*\bm=(\d+)", re.IGNORECASE)


def read_units(path=os.path.join(ROOT, "cells", "cdac.sp")):
    """Units on each bottom node of each side, and the offset capacitor of each side, in units."""
    branches = []
    with open(path) as handle:
        for line in handle:
            found = MIM.match(line.strip())
            if found:
                branches.append((found.group(1), found.group(2), int(found.group(3))))
    middles = {bottom for _, bottom, _ in branches} & {node for node, _, _ in branches}
    sides = {}
    for side in ("P", "N"):
        top = f"TOP{side}"
        segments, offset = {}, 0.0
        for node, bottom, units in branches:
            if node != top:
                continue
            if bottom not in middles:
                segments[bottom[1:].upper()] = units
                continue
            lower = [below for first, _, below in branches if first == bottom]
            if len(lower) != 1:
                raise ValueError(f"{path}: {bottom} is not a two-capacitor series branch")
            offset += units * lower[0] / (units + lower[0])
        sides[side] = {"segments": segments, "offset": offset}
    return sides


class Converter:
    def __init__(self, units=None, unit_f=3.92e-15):
        self.units = units or read_units()
        self.unit_f = unit_f

    def top_voltage(self, side, sampled, bottoms, offset_low, vdd, parasitic_f):
        segments = self.units[side]["segments"]
        unit = self.unit_f
        total = unit * (sum(segments.values()) + self.units[side]["offset"]) + parasitic_f
        charge = unit * sum(units * (vdd - sampled) for units in segments.values()) + parasitic_f * vdd
        drive = unit * sum(segments[name] * bottoms.get(name, 0.0) for name in segments)
        drive += unit * self.units[side]["offset"] * (0.0 if offset_low else vdd)
        return (charge + drive) / total

    def convert(self, ap, an, vdd, parasitic_p_f=0.0, parasitic_n_f=0.0, comparator_offset=0.0):
        """Code of one conversion, following the SAR sequence of the logic."""
        thermometer, binary, lsb = 4, [0] * 6, 0
        bits = []

        def decide():
            high_p = {name: vdd * (index < thermometer) for index, name in enumerate(UNARY)}
            high_p.update({name: vdd * bit for name, bit in zip(BINARY, binary)})
            high_n = {name: vdd - level for name, level in high_p.items()}
            high_p["L"] = vdd * lsb
            top_p = self.top_voltage("P", ap, high_p, True, vdd, parasitic_p_f)
            top_n = self.top_voltage("N", an, high_n, False, vdd, parasitic_n_f)
            return int(top_n - top_p + comparator_offset > 0)

        for weight in (4, 2, 1):
            keep = decide()
            bits.append(keep)
            thermometer += (0 if keep else -weight) + (weight // 2 if weight > 1 else 0)
        for index in range(6):
            binary[index] = 1
            keep = decide()
            binary[index] = keep
            bits.append(keep)
        lsb = 1
        bits.append(decide())
        return int("".join(map(str, bits)), 2)


def ideal_code(ap, an, vdd, offset=0.75):
    """D = floor(511 + offset + 4096 (AP - AN)/VDD), clipped to ten bits."""
    return min(1023, max(0, math.floor(511 + offset + 4096 * (ap - an) / vdd)))
