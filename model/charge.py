"""Charge balance of the sampled DAC, with the capacitor counts read from cells/cdac.sp.

During sampling the top plates sit at VDD and every bottom plate at AP (p side) or AN (n side). The charge on a
top node is then fixed, and for a later set of bottom voltages Vb the top plate settles at

    V_top = (sum C_i (VDD - V_sampled,i) + C_par VDD + sum C_i Vb_i) / (sum C_i + C_par)

A trial is kept when V_top,n + offset > V_top,p. The half unit is two units in series whose middle node is held at
VDD while sampling; it holds no sampled signal, and its driven end falls from VDD to VSS on the n side when it is
tried. With a parasitic C_m on the middle node it couples C_u^2 / (2 C_u + C_m) to the top plate.
"""
import math
import os
import re

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
UNARY = ("U1", "U2", "U3", "U4", "U5", "U6", "U7")
BINARY = ("B5", "B4", "B3", "B2", "B1", "B0")
# driven ends of the series branches while sampling, as a share of VDD
SAMPLED_LEVEL = {"VSS": 0.0, "VDD": 1.0, "NH": 1.0}
MIM = re.compile(r"^x\S+\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\b.*\bm=(\d+)", re.IGNORECASE)


def read_units(path=os.path.join(ROOT, "cells", "cdac.sp")):
    """Units on each bottom node of each side, and the series branches (two counts each) of each side."""
    branches = []
    with open(path) as handle:
        for line in handle:
            found = MIM.match(line.strip())
            if found:
                branches.append((found.group(1), found.group(2), int(found.group(3))))
    sides = {}
    for side in ("P", "N"):
        top = f"TOP{side}"
        segments, series = {}, {}
        for first, second, units in branches:
            if top not in (first, second):
                continue
            other = second if first == top else first
            below = [(a, b, n) for a, b, n in branches if other in (a, b) and top not in (a, b)]
            if not below:
                segments[other[1:].upper()] = units
                continue
            if len(below) != 1:
                raise ValueError(f"{path}: {other} is not a two-capacitor series branch")
            a, b, lower = below[0]
            driven = b if a == other else a
            series[driven.upper()] = (units, lower)
        sides[side] = {"segments": segments, "series": series}
    return sides


class Converter:
    def __init__(self, units=None, unit_f=3.92e-15, middle_f=0.0):
        self.units = units or read_units()
        self.unit_f = unit_f
        self.middle_f = middle_f

    def series_coupling(self, upper, lower):
        """Load on the top plate and coupling from the driven end, both in farads, of one series branch."""
        c1, c2, cm = upper * self.unit_f, lower * self.unit_f, self.middle_f
        return c1 * (c2 + cm) / (c1 + c2 + cm), c1 * c2 / (c1 + c2 + cm)

    def top_voltage(self, side, sampled, bottoms, series_levels, vdd, parasitic_f):
        """Top plate with every segment at bottoms[name] and each series branch's driven end at its level.

        The middle nodes sit at VDD while sampling, and the driven ends at SAMPLED_LEVEL.
        """
        segments = self.units[side]["segments"]
        unit = self.unit_f
        total = unit * sum(segments.values()) + parasitic_f
        charge = unit * sum(units * (vdd - sampled) for units in segments.values()) + parasitic_f * vdd
        drive = unit * sum(segments[name] * bottoms.get(name, 0.0) for name in segments)
        for name, (upper, lower) in self.units[side]["series"].items():
            load, coupling = self.series_coupling(upper, lower)
            total += load
            charge += load * vdd
            held = SAMPLED_LEVEL[name] * vdd
            drive += coupling * (series_levels.get(name, held) - held)
        return (charge + drive) / total

    def convert(self, ap, an, vdd, parasitic_p_f=0.0, parasitic_n_f=0.0, comparator_offset=0.0, cm_slope=0.0,
                cm=0.0):
        """Ten-bit code and half-code bit of one conversion, following the SAR sequence of the logic.

        The comparator's offset moves by cm_slope times the top plates' common mode less cm."""
        thermometer, binary, lsb, half = 4, [0] * 6, 0, 0
        bits = []

        def decide():
            high_p = {name: vdd * (index < thermometer) for index, name in enumerate(UNARY)}
            high_p.update({name: vdd * bit for name, bit in zip(BINARY, binary)})
            high_n = {name: vdd - level for name, level in high_p.items()}
            high_p["L"] = vdd * lsb
            top_p = self.top_voltage("P", ap, high_p, {}, vdd, parasitic_p_f)
            top_n = self.top_voltage("N", an, high_n, {"NH": vdd * (1 - half)}, vdd, parasitic_n_f)
            offset = comparator_offset + cm_slope * ((top_p + top_n) / 2 - cm)
            return int(top_n - top_p + offset > 0)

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
        lsb = decide()
        bits.append(lsb)
        half = 1
        half = decide()
        return int("".join(map(str, bits)), 2), half


def ideal_code(ap, an, vdd):
    """Ten-bit code and half-code bit of an ideal converter: 2 D + h = floor(1022 + 8192 (AP - AN)/VDD)."""
    doubled = min(2047, max(0, math.floor(1022 + 8192 * (ap - an) / vdd)))
    return doubled // 2, doubled % 2
