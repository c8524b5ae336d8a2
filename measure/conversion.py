"""Figures of one double-sided measurement, from the table that benches/conversion.sp writes."""
from measure import bench, logic
from measure.waveform import MeasureError, crossing, crossings, settling_time_constant, value_at

COLUMNS = ("vdd", "start", "clk", "ready_toggle", "done", "d1_code", "d2_code", "diff_code", "err_bit", "vp", "vn", "end_a", "end_b",
           "samp_top", "q_vdd", "q_vddb", "v_sensor", "i_sensor", "v_rref", "i_rref")


def ideal_difference(r_sensor, r_ref1, r_ref2, r_ref3):
    """D1 - D2 of an ideal converter for the bridge's resistor values."""
    return 8192.0 * (r_sensor / (r_sensor + r_ref1) - r_ref3 / (r_ref2 + r_ref3))


def polarity_windows(data, vdd):
    """Bridge on and off times and the sampling instant of each polarity."""
    t = data["time"]
    half = vdd / 2
    windows = []
    for end in ("end_a", "end_b"):
        on = crossing(t, data[end], half, "rise", name=end)
        off = crossing(t, data[end], half, "fall", after=on, name=end)
        sample = crossing(t, data["samp_top"], half, "fall", after=on, before=off, name="samp_top")
        windows.append((on, sample, off))
    if not windows[0][2] < windows[1][0]:
        raise MeasureError("the second polarity starts before the first has ended")
    return windows


def analyse(data, vdd):
    t = data["time"]
    half = vdd / 2
    figures = {}

    start, done, code1, code2, difference = bench.codes(data, vdd)
    figures["d1"] = code1
    figures["d2"] = code2
    figures["d_diff"] = difference
    figures["t_meas_us"] = (done - start) * 1e6
    figures["rate_ksps"] = 1e-3 / (done - start)

    windows = polarity_windows(data, vdd)
    if not (start < windows[0][0] and windows[1][2] < done):
        raise MeasureError("the bridge pulses do not lie between START and DONE")

    # resistor values: sensor from its own voltage and current while it conducts, reference from the replica
    on, sample, _ = windows[0]
    r_sensor = value_at(t, data["v_sensor"], sample) / value_at(t, data["i_sensor"], sample)
    r_ref = value_at(t, data["v_rref"], sample) / value_at(t, data["i_rref"], sample)
    if not (r_sensor > 0 and r_ref > 0):
        raise MeasureError(f"resistor values are not positive (sensor {r_sensor:.4g}, reference {r_ref:.4g})")
    ideal = ideal_difference(r_sensor, r_ref, r_ref, r_ref)
    figures["r_sensor_kohm"] = r_sensor * 1e-3
    figures["r_ref_kohm"] = r_ref * 1e-3
    figures["ideal_diff"] = ideal
    figures["error_lsb"] = abs(difference - ideal)

    settle, energy_ratio, tau_ns = [], [], []
    for (on, sample, off) in windows:
        tau = max(settling_time_constant(t, data[node], on, sample) for node in ("vp", "vn"))
        tau_ns.append(tau * 1e9)
        settle.append((sample - on) / tau)
        begin, end = on - 5e-9, min(off + 20e-9, t[-1])
        bridge_energy = vdd * (value_at(t, data["q_vddb"], end) - value_at(t, data["q_vddb"], begin))
        energy_ratio.append(bridge_energy / (vdd ** 2 * (off - on) / r_ref))
    figures["tau_ns"] = tau_ns
    figures["settle_tau"] = settle
    figures["bridge_energy_ratio"] = energy_ratio

    end = min(done + 20e-9, t[-1])
    core = vdd * (value_at(t, data["q_vdd"], end) - value_at(t, data["q_vdd"], start)) * 1e9
    bridge = vdd * (value_at(t, data["q_vddb"], end) - value_at(t, data["q_vddb"], start)) * 1e9
    transistor = core + bridge
    window = (t >= start) & (t <= done)
    clock_edges = crossings(t[window], data["clk"][window], half, "rise").size
    toggle = data["ready_toggle"][window]
    ready_edges = crossings(t[window], toggle, 0.5, "rise").size + crossings(t[window], toggle, 0.5, "fall").size
    logic_parts = logic.replay_energy(data, vdd, windows, (code1, code2, round(2 * difference)))
    logic_part = logic_parts["total"] * 1e-3
    figures["energy_transistor_nj"] = transistor
    figures["energy_bridge_nj"] = bridge
    figures["energy_core_nj"] = core
    figures["energy_logic_nj"] = logic_part
    figures["energy_logic_clock_nj"] = logic_parts["clock"] * 1e-3
    figures["energy_nj"] = transistor + logic_part
    figures["clock_edges"] = clock_edges
    figures["ready_edges"] = ready_edges
    return figures


if __name__ == "__main__":
    bench.main("conversion", "conversion.dat", COLUMNS, analyse)
