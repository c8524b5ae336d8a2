import math
import os
import subprocess

import numpy as np
import pytest

from measure import deck, noise
from measure.waveform import MeasureError, read_wrdata

FREQUENCY = np.geomspace(1e3, 1e11, 161)
KT = noise.thermal(25.0)
# 27 CLK at 16 MHz, the spacing of the two samples in the model's run at TON = 0
SPACING = 27 / 16e6
# tables and printed lines of the typical run with the extracted comparator and sampler (signoff sim, noise bench,
# --corner typical --samples 0), cut to the lines that the bench reads and the integration to 0.9 to 1.6 ns
CASE = os.path.join(os.path.dirname(__file__), "cases", "noise_typical")


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def single_pole(resistance, capacitance, frequency=FREQUENCY):
    return np.sqrt(4 * KT * resistance / (1 + (2 * math.pi * frequency * resistance * capacitance) ** 2))


# integration of a spectrum

def test_white_density_over_a_window_gives_density_squared_over_twice_the_window():
    density = np.full(FREQUENCY.shape, 3e-9)
    variance = noise.band_variance(FREQUENCY, density, window=150e-12)
    assert variance == pytest.approx(9e-18 / (2 * 150e-12), rel=0.01)


def test_doubling_the_window_halves_the_variance():
    density = np.full(FREQUENCY.shape, 3e-9)
    short = noise.band_variance(FREQUENCY, density, window=150e-12)
    long = noise.band_variance(FREQUENCY, density, window=300e-12)
    assert short / long == pytest.approx(2, rel=0.01)


def test_sample_difference_leaves_white_noise_as_it_is():
    white = np.full(FREQUENCY.shape, 3e-9)
    variance = noise.band_variance(FREQUENCY, white, window=150e-12, spacing=SPACING)
    assert variance == pytest.approx(9e-18 / (2 * 150e-12), rel=0.01)


def test_sample_difference_keeps_of_a_slow_noise_what_decorrelates_between_the_samples():
    frequency = np.geomspace(1, 1e9, 181)
    corner = 1e3
    slow = np.sqrt(1e-12 / (1 + (frequency / corner) ** 2))
    plain = noise.band_variance(frequency, slow)
    kept = noise.band_variance(frequency, slow, spacing=SPACING)
    assert plain == pytest.approx(1e-12 * corner * math.pi / 2, rel=0.01)
    assert kept / plain == pytest.approx(1 - math.exp(-2 * math.pi * corner * SPACING), rel=0.05)


@pytest.mark.parametrize("spacing", [None, SPACING])
def test_one_pole_network_integrates_to_kt_over_c(spacing):
    variance = noise.band_variance(FREQUENCY, single_pole(5e3, 16e-12), spacing=spacing)
    assert variance == pytest.approx(KT / 16e-12, rel=0.01)


def test_spectrum_without_points_or_with_zero_density_fails():
    with pytest.raises(MeasureError):
        noise.band_variance(FREQUENCY[:1], np.ones(1))
    with pytest.raises(MeasureError):
        noise.band_variance(FREQUENCY, np.zeros(FREQUENCY.shape))


# ngspice's tables and printed values

def test_spectrum_table_is_read_by_column(tmp_path):
    path = tmp_path / "noise.dat"
    write_table(path, {"frequency": FREQUENCY, "inoise_spectrum": np.full(161, 2e-9),
                       "onoise_spectrum": np.full(161, 5e-8)})
    data = noise.read_spectrum(path, ("inoise_spectrum",))
    assert data["inoise_spectrum"][0] == pytest.approx(2e-9)
    assert data["onoise_spectrum"][-1] == pytest.approx(5e-8)
    assert data["frequency"][-1] == pytest.approx(1e11)


@pytest.mark.parametrize("text", [
    "",
    "frequency onoise_spectrum\n1e3 1e-9\n",
    "time onoise_spectrum\n1e3 1e-9\n1e4 1e-9\n1e5 1e-9\n",
    "frequency onoise_spectrum\n1e3 1e-9\n1e4 nan\n1e5 1e-9\n",
    "frequency onoise_spectrum\n1e3 1e-9\n1e4 x\n1e5 1e-9\n",
    "frequency onoise_spectrum\n1e3 1e-9\n1e4\n1e5 1e-9\n",
    "frequency onoise_spectrum\n1e5 1e-9\n1e4 1e-9\n1e3 1e-9\n",
    "frequency inoise_spectrum\n1e3 1e-9\n1e4 1e-9\n1e5 1e-9\n",
])
def test_garbled_or_short_spectrum_fails(tmp_path, text):
    path = tmp_path / "noise.dat"
    path.write_text(text)
    with pytest.raises(MeasureError):
        noise.read_spectrum(path, ("onoise_spectrum",))


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        noise.read_spectrum(tmp_path / "absent.dat", ("onoise_spectrum",))


def test_printed_values_are_found_without_regard_to_case():
    log = "Circuit: x\nv(rref_top) = 4.9346e-01\nI(VHOLD) = -5.0e-04\nnoise over\n"
    values = noise.read_printed(log, ["v(rref_top)", "i(vhold)"])
    assert values == {"v(rref_top)": pytest.approx(0.49346), "i(vhold)": pytest.approx(-5e-4)}


def test_value_that_was_not_printed_fails():
    with pytest.raises(MeasureError, match="units_f"):
        noise.read_printed("v(rref_top) = 4.9e-01\nunits_f = n/a\n", ["v(rref_top)", "units_f"])


def fake_ngspice(monkeypatch, text, status=0):
    def run(command, cwd, stdout, stderr, env):
        stdout.write(text)
        stdout.flush()
        return subprocess.CompletedProcess(command, status)
    monkeypatch.setattr(deck.subprocess, "run", run)


def test_ngspice_error_in_the_log_fails_the_run(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, "Using KLU as Direct Linear Solver\n"
                              "Error: Noise simulation is not (yet) supported with 'option KLU'.\n")
    with pytest.raises(MeasureError, match="not .yet. supported"):
        noise.run_deck(str(tmp_path), "bridge_slope", "* header", "* cells")


def test_ngspice_exit_status_fails_the_run(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, "", status=1)
    with pytest.raises(MeasureError, match="exit 1"):
        noise.run_deck(str(tmp_path), "bridge_slope", "* header", "* cells")


def test_deck_keeps_its_title_first_and_fills_its_placeholders():
    deck = noise.compose_deck("title line\nvhold a 0 $level\n.end", "* header", "* cells", 75, {"level": "1.07"})
    lines = deck.splitlines()
    assert lines[0] == "title line"
    assert lines.index(".temp 75") > lines.index("* header")
    assert "vhold a 0 1.07" in lines
    with pytest.raises(KeyError):
        noise.compose_deck("title\nvhold a 0 $level\n", "", "", None, {})


# comparator

def integration(go_rise=1e-9, start=1.05e-9, slew=5e9, latch_fall=1.2e-9, vdd=1.8):
    time = np.linspace(0, 2e-9, 2001)
    go = np.clip((time - go_rise + 50e-12) / 100e-12, 0, 1) * vdd
    falling = vdd - slew * np.clip(time - start, 0, None)
    latch = 1.95 - 2e9 * np.clip(time - latch_fall, 0, None)
    return {"time": time, "v(go)": go, "v(xcmp.intp)": falling - 0.5e-3, "v(xcmp.intn)": falling + 0.5e-3,
            "v(xcmp.latp)": latch, "v(xcmp.latn)": latch}


def test_decision_point_and_window_from_one_integration():
    point = noise.hold_point(integration(), 1.8)
    assert point["decision"] == pytest.approx(1.225e-9, abs=2e-12)
    assert point["window"] == pytest.approx(1.225e-9 - 1.052e-9, abs=2e-12)
    assert point["integration_level"] == pytest.approx(1.8 - 5e9 * 0.175e-9, abs=0.01)
    assert point["latch_level"] == pytest.approx(1.90, abs=1e-3)
    assert point["gain"] == pytest.approx(1.0, rel=1e-6)


def test_comparator_that_never_integrates_fails():
    with pytest.raises(MeasureError):
        noise.hold_point(integration(start=1.5e-9), 1.8)
    flat = integration()
    flat["v(go)"] = np.zeros_like(flat["time"])
    with pytest.raises(MeasureError, match="GO"):
        noise.hold_point(flat, 1.8)


DEVICES = {"inp": ["m.xcmp.x10.msky130_fd_pr__nfet_01v8_lvt"], "inn": ["m.xcmp.x18.msky130_fd_pr__nfet_01v8_lvt"]}


def held_files(folder, density=3e-9, gain=1.0, gm_over_c=5e10, leak=4e9, hold=-500e-6):
    """Tables and log of a held comparator; gain scales the output noise against the ac gain."""
    def integrator(frequency):
        return gm_over_c / (leak + 2j * math.pi * frequency)
    write_table(folder / "comparator_noise.dat", {
        "frequency": FREQUENCY, "inoise_spectrum": np.full(161, density),
        "onoise_spectrum": density * gain * np.abs(integrator(FREQUENCY))})
    frequency = np.geomspace(1e6, 1e10, 81)
    response = integrator(frequency)
    write_table(folder / "comparator_gain.dat", {"frequency": frequency, "gain_real": response.real,
                                                "gain_imag": response.imag})
    lines = [f"i(vhold_intp) = {hold}", f"i(vhold_intn) = {hold}", "i(vhold_latp) = -20e-6",
             "i(vhold_latn) = -20e-6"]
    for device in DEVICES["inp"] + DEVICES["inn"]:
        lines += [f"@{device}[gm] = 5.2e-03", f"@{device}[id] = 5.2e-04"]
    lines += ["inoise_total = 1.0e-04"] + [f"inoise_total.{device} = 7.0e-05" for device in
                                          DEVICES["inp"] + DEVICES["inn"]]
    return "\n".join(lines) + "\n"


def test_held_comparator_refers_the_input_noise_over_the_window(tmp_path):
    log = held_files(tmp_path)
    figures = noise.held_comparator(str(tmp_path), log, DEVICES, 150e-12, 25.0, SPACING)
    # the input-referred column, not the output one about ten times larger
    assert figures["rms"] == pytest.approx(math.sqrt(9e-18 / (2 * 150e-12)), rel=0.01)
    assert figures["density"] == pytest.approx(3e-9)
    assert figures["gm_over_id"] == pytest.approx(10.0)
    assert figures["current"] == pytest.approx(520e-6)
    assert figures["capacitance"] == pytest.approx(10.0 * 520e-6 / 5e10, rel=1e-3)
    assert figures["pair_share"] == pytest.approx(0.98)


def test_noise_referred_to_another_source_than_the_ac_input_fails(tmp_path):
    log = held_files(tmp_path, gain=2.0)
    with pytest.raises(MeasureError, match="ac gain"):
        noise.held_comparator(str(tmp_path), log, DEVICES, 150e-12, 25.0, SPACING)


def test_hold_sources_that_sink_the_pair_current_fail(tmp_path):
    log = held_files(tmp_path, hold=500e-6)
    with pytest.raises(MeasureError, match="off"):
        noise.held_comparator(str(tmp_path), log, DEVICES, 150e-12, 25.0, SPACING)


def test_missing_noise_table_fails(tmp_path):
    log = held_files(tmp_path)
    (tmp_path / "comparator_noise.dat").unlink()
    with pytest.raises(MeasureError, match="cannot read"):
        noise.held_comparator(str(tmp_path), log, DEVICES, 150e-12, 25.0, SPACING)


COMPARATOR = """.subckt comparator INP INN CLK DEC RDY VDD VSS
X10 tail INP intp VSS sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
X12 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=11.89 ps=92.44 w=4 l=0.15
X18 tail INN intn VSS sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
X21 latp latn intp VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
.ends
"""


def test_input_pair_is_found_by_its_gates_and_the_dummy_left_out():
    assert noise.pair_devices(COMPARATOR) == DEVICES
    schematic = ".subckt comparator INP INN CLK DEC RDY VDD VSS\nxinp intp INP tail VSS sky130_fd_pr__nfet_01v8_lvt\n" \
                "+ w=4 l=0.15 m=4 mult=4\nxinn intn INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15\n.ends\n"
    assert noise.pair_devices(schematic)["inn"] == ["m.xcmp.xinn.msky130_fd_pr__nfet_01v8_lvt"]
    with pytest.raises(MeasureError):
        noise.pair_devices(COMPARATOR.replace("INN intn", "VSS intn"))
    with pytest.raises(MeasureError):
        noise.pair_devices(COMPARATOR.replace(".ends", ""))


# sampling network

DAC = """.subckt cdac TOPP TOPN PS PL NS NL VDD VSS
xcps TOPP PS sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=3584 mult=3584
xcns TOPN NS sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=3584 mult=3584
xcpl TOPP PL sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=1 mult=1
xcnh_top nh_mid TOPN sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=1 mult=1
xcnh_bot nh_mid NL sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=1 mult=1
.ends cdac
"""


def test_held_voltage_weights_each_branch_by_its_units():
    branches, size = noise.dac_branches(DAC)
    assert size == ("1.25", "1.25")
    assert branches["TOPP"] == [("PS", 3584), ("PL", 1)]
    assert branches["TOPN"] == [("NS", 3584), ("nh_mid", 1)]
    expression = noise.held_voltage("TOPN", branches["TOPN"], {"TOPN", "NS", "NL"})
    assert expression == "v(TOPN)-(3584*v(NS)+1*v(xdac.nh_mid))/3585"


def sampling_files(folder, reference=9869.0, silent=None):
    # the difference of two independent sides, each one pole of 5 kOhm on 16 pF
    write_table(folder / "held.dat", {"frequency": FREQUENCY,
                                      "onoise_spectrum": math.sqrt(2) * single_pole(5e3, 16e-12)})
    low = np.array([1e3, 2e3, 5e3, 1e4])
    densities = {"rref": math.sqrt(4 * KT * reference), "bridge_vn": math.sqrt(4 * KT * reference / 2)}
    for name, density in densities.items():
        level = density * (0.05 if name == silent else 1.0)
        write_table(folder / f"{name}.dat", {"frequency": low, "onoise_spectrum": np.full(4, level)})
    return f"v(rref_top) = {reference * 50e-6}\nunits_f = 16e-12\n"


def test_tracking_network_gives_kt_over_c_of_one_side(tmp_path):
    figures = noise.tracking_network(str(tmp_path), sampling_files(tmp_path), 25.0, SPACING)
    assert figures["rms"] == pytest.approx(math.sqrt(KT / 16e-12), rel=0.01)
    assert figures["ktc"] == pytest.approx(math.sqrt(KT / 16e-12))
    assert figures["reference"] == pytest.approx(9869.0)
    assert figures["rref_ratio"] == pytest.approx(1.0, rel=1e-6)
    assert figures["bridge_ratio"] == pytest.approx(1.0, rel=1e-6)


@pytest.mark.parametrize("silent", ["rref", "bridge_vn"])
def test_silent_poly_reference_fails(tmp_path, silent):
    with pytest.raises(MeasureError, match="not making thermal noise"):
        noise.tracking_network(str(tmp_path), sampling_files(tmp_path, silent=silent), 25.0, SPACING)


def test_code_difference_subtracts_the_reversed_polarity():
    log = "v(sns1) = 0.90\nv(vn1) = 0.89\nv(sns2) = 0.88\nv(vn2) = 0.90\n"
    assert noise.code_difference(log, 1.8) == pytest.approx(4096 * (0.01 + 0.02) / 1.8)


# combination in the model

class FakeModel:
    """D1 - D2 as an ideal ramp of slope codes per C, quantized to odd half codes, with gaussian noise in codes
    of 1000 per V of comparator noise and 10000 per V of kT/C."""

    def __init__(self, slope=2.6, err=0):
        self.slope, self.err, self.calls = slope, err, []

    def __call__(self, parameters, count):
        self.calls.append((dict(parameters), count))
        rng = np.random.default_rng(parameters.get("seed", 0))
        sigma = math.hypot(1000 * parameters.get("comparator_noise", 0.0), 1e4 * parameters.get("ktc_noise", 0.0))
        value = self.slope * (parameters["temp"] - 25.0) + 0.3 + sigma * rng.standard_normal(count)
        return [{"d1": 0, "d2": 0, "diff": int(2 * math.floor(x) + 1), "err": self.err} for x in value]


def test_combination_takes_each_figure_from_its_own_run():
    model = FakeModel()
    parts = noise.combine(model, {"vdd": 1.8}, 25.0, 2.6, comparator=1e-3, ktc=3e-5, inputs=16, count=400)
    quantization = math.sqrt((1 - 1 / 16 ** 2) / 12)
    assert parts["quantization"] == pytest.approx(quantization, rel=0.01)
    assert parts["comparator"] == pytest.approx(math.hypot(1.0, quantization), rel=0.05)
    assert parts["ktc"] == pytest.approx(math.hypot(0.3, quantization), rel=0.05)
    assert parts["total"] == pytest.approx(math.sqrt(1.0 + 0.09 + quantization ** 2), rel=0.05)


def test_combination_spreads_one_code_and_keeps_its_seeds():
    model = FakeModel()
    first = noise.combine(model, {"vdd": 1.8}, 25.0, 2.6, comparator=1e-3, ktc=3e-5, inputs=8, count=50)
    quiet = [parameters for parameters, count in model.calls if count == 1]
    noisy = [parameters for parameters, count in model.calls if count == 50]
    assert len(quiet) == 8 and len(noisy) == 24
    assert all("comparator_noise" not in p and "ktc_noise" not in p for p in quiet)
    temperatures = sorted(p["temp"] for p in quiet)
    assert (temperatures[-1] - temperatures[0]) * 2.6 == pytest.approx(7 / 8)
    assert np.mean(temperatures) == pytest.approx(25.0)
    assert noise.combine(FakeModel(), {"vdd": 1.8}, 25.0, 2.6, comparator=1e-3, ktc=3e-5, inputs=8,
                         count=50) == first


def test_watchdog_in_the_model_fails_the_combination():
    with pytest.raises(MeasureError, match="watchdog"):
        noise.combine(FakeModel(err=1), {"vdd": 1.8}, 25.0, 2.6, comparator=1e-3, ktc=3e-5, inputs=4, count=10)


# the recorded typical run

EXTRACTED_PAIR = {"inp": [f"m.xcmp.x{index}.msky130_fd_pr__nfet_01v8_lvt" for index in (10, 22, 55, 56)],
                  "inn": [f"m.xcmp.x{index}.msky130_fd_pr__nfet_01v8_lvt" for index in (18, 43, 44, 51)]}


def test_recorded_integration_gives_the_decision_point_of_its_run():
    data = read_wrdata(os.path.join(CASE, "integration.dat"),
                             ("v(go)", "v(xcmp.intp)", "v(xcmp.intn)", "v(xcmp.latp)", "v(xcmp.latn)"))
    point = noise.hold_point(data, 1.8)
    assert point["window"] == pytest.approx(149.982e-12, rel=1e-4)
    assert point["integration_level"] == pytest.approx(1.0739, abs=1e-4)


def test_recorded_comparator_tables_give_the_figures_of_their_run():
    with open(os.path.join(CASE, "hold.log")) as handle:
        log = handle.read()
    figures = noise.held_comparator(CASE, log, EXTRACTED_PAIR, 149.982e-12, 25.0, SPACING)
    assert figures["rms"] == pytest.approx(188.877e-6, rel=1e-4)
    assert figures["gm_over_id"] == pytest.approx(10.0704, rel=1e-4)
    assert figures["capacitance"] == pytest.approx(92.5852e-15, rel=1e-4)
    assert figures["pair_share"] == pytest.approx(0.993504, rel=1e-4)


def test_recorded_sampling_tables_give_the_figures_of_their_run():
    with open(os.path.join(CASE, "sampling.log")) as handle:
        log = handle.read()
    figures = noise.tracking_network(CASE, log, 25.0, SPACING)
    assert figures["rms"] == pytest.approx(15.7559e-6, rel=1e-4)
    assert figures["ktc"] == pytest.approx(16.0097e-6, rel=1e-4)
    assert figures["bridge_ratio"] == pytest.approx(1.00022, rel=1e-4)


def test_extracted_array_is_grouped_by_far_node_and_counted():
    with open(os.path.join(os.path.dirname(__file__), "cases", "cdac_extracted.spice")) as handle:
        extracted = handle.read()
    branches, size = noise.dac_branches(extracted)
    assert size == ("1.25", "1.25")
    assert branches["TOPP"] == [("PS", 3), ("PU1", 2), ("unit_11/a_312_88#", 1), ("VSS", 1)]
    assert branches["TOPN"] == [("NS", 3), ("NU1", 2), ("a_120_88#", 1)]
    ports, _ = noise.subcircuit(extracted, "cdac")
    assert noise.held_voltage("TOPP", branches["TOPP"], {port.upper() for port in ports}) == \
        "v(TOPP)-(3*v(PS)+2*v(PU1)+1*v(xdac.unit_11/a_312_88#))/7"


def test_extracted_and_segment_forms_of_one_array_weigh_alike():
    segments = ".subckt cdac TOPP TOPN PS PU1 NS VSS\nxcps TOPP PS sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=3 mult=3\n" \
               "xcpu TOPP PU1 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=2 mult=2\n" \
               "xcns TOPN NS sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=5 mult=5\n.ends\n"
    units = [".subckt cdac TOPP TOPN PS PU1 NS VSS"]
    units += [f"X{index} TOPP {node} sky130_fd_pr__cap_mim_m3_1 l=1.25 w=1.25"
              for index, node in enumerate(["PU1", "PS", "PS", "PU1", "PS"])]
    units += [f"X{5 + index} TOPN NS sky130_fd_pr__cap_mim_m3_1 l=1.250 w=1.250" for index in range(5)] + [".ends"]
    first, _ = noise.dac_branches(segments)
    second, _ = noise.dac_branches("\n".join(units))
    assert sorted(first["TOPP"]) == sorted(second["TOPP"]) and first["TOPN"] == second["TOPN"]


@pytest.mark.parametrize("change", [
    lambda text: text.replace("X8 TOPN NU1 sky130_fd_pr__cap_mim_m3_1 l=1.25 w=1.25", "X8 TOPN NU1 sky130_fd_pr__cap_mim_m3_1 l=2.5 w=1.25"),
    lambda text: text.replace("X6 TOPP PU1 sky130_fd_pr__cap_mim_m3_1 l=1.25 w=1.25 m=2", "X6 TOPP PU1 sky130_fd_pr__cap_mim_m3_1 l=1.25 m=2"),
    lambda text: text.replace(".ends", ""),
    lambda text: text.replace("TOPN", "TOPX"),
], ids=["unequal_unit", "unit_without_width", "unfinished", "no_n_side"])
def test_array_of_unequal_or_unreadable_units_fails(change):
    with open(os.path.join(os.path.dirname(__file__), "cases", "cdac_extracted.spice")) as handle:
        extracted = handle.read()
    with pytest.raises(MeasureError):
        noise.dac_branches(change(extracted))


# resets and regeneration

def kicked_run(latch_gain, node=None, step=0.0, at=1.0e-9, offset=2e-3):
    """Record of one integration: the latch difference grows from 1.2 ns as latch_gain volts per volt of
    exp((t - 1.2 ns)/30 ps), the whole record's own offset adds offset volts of it, and a kick at 'at' steps the
    difference of a pair of nodes by step."""
    time = np.linspace(0, 2e-9, 20001)
    growth = np.exp(np.clip(time - 1.2e-9, None, 0.3e-9) / 30e-12)
    latch = (latch_gain * (time >= at if node else 1.0) + offset) * growth * 1e-3
    kick = np.where(time >= at + 0.5 * noise.KICK_WIDTH, step, 0.0)
    if node == "lat":
        # on the latch the kick is read just after it; later it is part of the growth
        kick = np.where(time < at + 5e-12, kick, 0.0)
    data = {"time": time, "v(go)": np.zeros_like(time)}
    for name in ("int", "lat"):
        moved = np.zeros_like(time) + (latch if name == "lat" else 0.0) + (kick if name == node else 0.0)
        data[f"v(xcmp.{name}p)"] = 1.0 + moved / 2
        data[f"v(xcmp.{name}n)"] = 1.0 - moved / 2
    return data


def test_kick_is_referred_to_the_input_through_the_latch_and_its_own_step():
    signal, base = kicked_run(1.0), kicked_run(0.0)
    kicked = kicked_run(0.25, "int", 0.4e-3)
    found = noise.kick_referral(signal, base, kicked, "int", 1.0e-9)
    # a quarter of the 1 mV run's latch difference for 0.4 mV on the integration nodes
    assert found["referral"] == pytest.approx(0.25e-3 / 0.4e-3, rel=1e-3)
    assert found["capacitance"] == pytest.approx(2 * noise.KICK_CHARGE / 0.4e-3, rel=1e-3)
    halved = noise.kick_referral(signal, base, kicked_run(0.125, "int", 0.4e-3), "int", 1.0e-9)
    assert halved["referral"] == pytest.approx(found["referral"] / 2, rel=1e-3)


def test_kick_of_the_other_sign_in_the_latch_refers_alike_but_a_kick_the_wrong_way_fails():
    signal, base = kicked_run(1.0), kicked_run(0.0)
    opposite = noise.kick_referral(signal, base, kicked_run(-0.25, "lat", 2e-3), "lat", 1.0e-9)
    assert opposite["referral"] == pytest.approx(0.25e-3 / 2e-3, rel=1e-3)
    with pytest.raises(MeasureError):
        noise.kick_referral(signal, base, kicked_run(0.25, "lat", -2e-3), "lat", 1.0e-9)
    with pytest.raises(MeasureError, match="never reaches"):
        noise.kick_referral(kicked_run(0.0), base, kicked_run(0.25, "lat", 2e-3), "lat", 1.0e-9)


def test_reset_and_regeneration_take_kt_over_c_through_each_referral(tmp_path, monkeypatch):
    steps = {"integration_base": (0.0, None, 0.0), "integration_reset_int": (0.25, "int", 0.4e-3),
             "integration_reset_latch": (0.05, "lat", 2e-3), "integration_regeneration": (0.5, "lat", 2e-3)}

    def run(folder, header, netlist, name, vdiff, node="int", at=0.0, charge=0.0):
        gain, kicked, step = steps[name]
        return kicked_run(gain, kicked, step, at)
    monkeypatch.setattr(noise, "integration_run", run)
    point = {"start": 1.0e-9, "decision": 1.02e-9}
    figures = noise.reset_and_regeneration(str(tmp_path), "", "", kicked_run(1.0), point, 25.0)
    for name, (gain, _, step) in list(steps.items())[1:]:
        capacitance = 2 * noise.KICK_CHARGE / step
        factor = noise.LATCH_NOISE_FACTOR if name.endswith("regeneration") else 1.0
        expected = gain * 1e-3 / step * math.sqrt(2 * factor * KT / capacitance)
        assert figures[name.split("_", 1)[1]]["rms"] == pytest.approx(expected, rel=1e-3)
