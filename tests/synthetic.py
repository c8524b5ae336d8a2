"""Synthetic bench records with known answers, for the tests of the measurement code."""
import numpy as np

VDD = 1.8
STEP = 0.2e-9


def edge(time, at, rising=True, width=0.5e-9):
    level = np.clip((time - at) / width, 0.0, 1.0)
    return level if rising else 1.0 - level


def pulse(time, on, off):
    return VDD * (edge(time, on) - edge(time, off))


def approach(time, on, off, final, tau, initial=0.0, kick=0.0, kick_at=None):
    value = np.where(time >= on, final + (initial - final) * np.exp(-(time - on) / tau), 0.0)
    if kick_at is not None:
        value = value + np.where(time >= kick_at, kick, 0.0)
    return np.where(time >= off, 0.0, value)


def conversion_record(tau_p=100e-9, tau_n=100e-9, code1=561, code2=461, r_sensor=10.5e3, r_ref=10e3,
                      bridge_ratio=1.1, core_power=200e-6, done_at=3.5e-6, initial=0.0, kick=0.0,
                      half=0, err=0):
    time = np.arange(0.0, 3.8e-6, STEP)
    windows = [(0.35e-6, 1.70e-6), (2.00e-6, 3.35e-6)]
    sample_lead = 60e-9

    end_a = pulse(time, *windows[0])
    end_b = pulse(time, *windows[1])
    samp_top = VDD * np.ones_like(time)
    for on, off in windows:
        samp_top -= pulse(time, off - sample_lead, off + 40e-9)
    kicks = [off - sample_lead - 0.5e-9 for _, off in windows]
    vp = (approach(time, *windows[0], 0.92, tau_p, kick=kick, kick_at=kicks[0])
          + approach(time, *windows[1], 0.88, tau_p, initial=initial, kick=kick, kick_at=kicks[1]))
    vn = approach(time, windows[0][0], windows[0][1], 0.90, tau_n) + approach(time, *windows[1], 0.90, tau_n)

    bridge_current = sum(pulse(time, on, off) / VDD for on, off in windows) * bridge_ratio * VDD / r_ref
    q_vddb = np.cumsum(bridge_current) * STEP
    q_vdd = np.cumsum(np.full_like(time, core_power / VDD)) * STEP

    start = VDD * edge(time, 0.2e-6)
    done = VDD * edge(time, done_at)
    clk = VDD * (np.floor(time / 31.25e-9) % 2)
    ready_toggle = np.zeros_like(time)
    for first in (1.72e-6, 3.37e-6):
        for bit in range(10):
            ready_toggle = np.where(time >= first + bit * 6e-9, 1.0 - ready_toggle, ready_toggle)

    i_sensor = np.full_like(time, 0.9 / r_sensor)
    columns = {
        "time": time, "vdd": np.full_like(time, VDD), "start": start, "clk": clk, "ready_toggle": ready_toggle, "done": done,
        "d1_code": np.where(time > done_at - 10e-9, code1, 0.0),
        "d2_code": np.where(time > done_at - 10e-9, code2, 0.0),
        "diff_code": np.where(time > done_at - 10e-9, 2 * (code1 - code2) + half, 0.0),
        "err_bit": np.where(time > done_at - 10e-9, err, 0.0),
        "vp": vp, "vn": vn, "end_a": end_a, "end_b": end_b, "samp_top": samp_top,
        "q_vdd": q_vdd, "q_vddb": q_vddb,
        "v_sensor": i_sensor * r_sensor, "i_sensor": i_sensor,
        "v_rref": np.full_like(time, 50e-6 * r_ref), "i_rref": np.full_like(time, 50e-6),
    }
    return columns


def write_wrdata(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, table, fmt="%.12e")
