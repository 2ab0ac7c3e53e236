from pathlib import Path

import numpy as np
import pytest

from subvolt import int1_loop, model

CASES = Path(__file__).parent / "cases"
T = int1_loop.TCLK
VDD = 0.4


def ramp(time, start, end, before, after):
    """before until start, after from end, a straight line between."""
    share = np.clip((time - start) / (end - start), 0, 1)
    return before + share * (after - before)


def waveform(states, u, v, vdd=VDD, points=400):
    """A run as the bench writes it: b2e falls at (k + 1/2) T, x1 moves to states[k] early in the phase 2
    before that fall, the input of the clock that the fall starts is set in the middle of that phase 2, and
    the dac takes its bit 10 us into the clock's phase 1."""
    clocks = len(states)
    edges = [(k + shift) * T + delay for k in range(clocks) for shift, delay in ((0, 5e-6), (0.5, 0))]
    time = np.union1d(np.linspace(0, (clocks + 0.1) * T, points * clocks + 1), np.add.outer(edges, [0, 50e-9]))
    b2e = np.zeros_like(time)
    x1 = np.zeros_like(time)
    vin = np.zeros_like(time)
    dac = np.full_like(time, -1.0)
    for k in range(clocks):
        start = k * T + 5e-6
        fall = (k + 0.5) * T
        b2e += ramp(time, start, start + 50e-9, 0, 2 * vdd) - ramp(time, fall, fall + 50e-9, 0, 2 * vdd)
        x1 += ramp(time, start + 10e-6, start + 100e-6, 0, states[k] - (states[k - 1] if k else 0))
        if k < len(u):
            vin += ramp(time, (k + 0.25) * T, (k + 0.25) * T + 1e-6, 0, u[k] - (u[k - 1] if k else 0))
            dac += ramp(time, fall + 10e-6, fall + 10.3e-6, 0, v[k] - (v[k - 1] if k else -1))
    half = vdd / 2
    return {"time": time, "v(x1p)": half + x1 * vdd / 2, "v(x1n)": half - x1 * vdd / 2,
            "v(vinp)": half * (1 + vin), "v(vinn)": half * (1 - vin), "v(dacp)": half * (1 + dac),
            "v(dacn)": half * (1 - dac), "v(b2e)": b2e, "v(vdd)": np.full_like(time, vdd)}


def write(path, wave, names=None):
    names = names or ["time", *int1_loop.COLUMNS]
    table = np.column_stack([wave[name] for name in ["time", *int1_loop.COLUMNS]])
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<17}" for name in names) + "\n")
        np.savetxt(handle, table, fmt="%.10e")


def synthetic_run(gain, offset, leak, memory, clocks=40):
    """x1 of an int1 with known errors over the ideal loop's bits."""
    u = np.concatenate([np.zeros(8), np.repeat([0.3, -0.45], clocks)])[:clocks]
    bits, _, _ = model.run_loop(u, model.Parameters())
    v = 2.0 * bits - 1
    p = model.Parameters(int1_gain=gain, int1_offset=offset, int1_leak=leak, int1_memory=memory)
    x1, change, states = 0.0, 0.0, []
    for k in range(clocks):
        x1, change = model.int1(x1, change, u[k], v[k], p)
        states.append(float(x1))
    return np.array(states), u[1:], v[1:]


def test_samples_at_the_falls_of_b2e():
    states = np.array([-0.125, 0.02, 0.17, -0.3, 0.39, 0.05])
    u = np.array([0.0, 0.25, -0.5, 0.7, -0.7])
    v = np.array([1.0, -1.0, -1.0, 1.0, 1.0])
    samples = int1_loop.sample_clocks(waveform(states, u, v), 5)
    assert samples["time"] == pytest.approx((np.arange(6) + 0.5) * T + 0.5 * 50e-9, abs=1e-9)
    assert samples["x1"] == pytest.approx(states, abs=1e-9)
    assert samples["u"] == pytest.approx(u, abs=1e-9)
    assert list(samples["v"]) == list(v)


def test_fit_recovers_known_errors_through_the_waveform():
    states, u, v = synthetic_run(gain=0.92, offset=0.004, leak=0.012, memory=-0.06)
    samples = int1_loop.sample_clocks(waveform(states, u, v), u.size)
    fit = model.fit_int1(samples["x1"], samples["u"], samples["v"])
    assert fit["int1_gain"] == pytest.approx(0.92, abs=1e-6)
    assert fit["int1_offset"] == pytest.approx(0.004, abs=1e-6)
    assert fit["int1_leak"] == pytest.approx(0.012, abs=1e-6)
    assert fit["int1_memory"] == pytest.approx(-0.06, abs=1e-6)


def test_offset_with_the_rest_held():
    nominal = {"int1_gain": 0.95, "int1_leak": 0.01, "int1_leak3": 0.0, "int1_memory": -0.05}
    for offset in (0.012, -0.007):
        states, u, v = synthetic_run(gain=0.95, offset=offset, leak=0.01, memory=-0.05, clocks=14)
        assert int1_loop.fit_offset(states, u, v, nominal) == pytest.approx(offset, abs=1e-9)


def test_a_fit_that_does_not_describe_int1_fails():
    fit = {"int1_gain": 0.97, "int1_leak": 0.125, "int1_leak3": -1.9, "int1_memory": 0.0}
    int1_loop.check_fit({**fit, "int1_fit_rms": 0.9e-3})
    for rms in (1.1e-3, float("nan")):
        with pytest.raises(int1_loop.BenchError):
            int1_loop.check_fit({**fit, "int1_fit_rms": rms})


def test_step_at_zero_input():
    states, u, v = synthetic_run(gain=1.082, offset=0.002, leak=0.0, memory=0.0, clocks=10)
    assert int1_loop.zero_step_error(states, u, v) == pytest.approx(0.082, abs=1e-9)
    states, u, v = synthetic_run(gain=0.9, offset=0.0, leak=0.0, memory=0.0, clocks=9)
    assert int1_loop.zero_step_error(states, u, v) == pytest.approx(-0.1, abs=1e-9)


def test_a_run_off_its_staircase_or_bits_fails():
    u = np.array([0.0, 0.0, 0.25, 0.25])
    bits = np.array([1, 0, 0, 1])
    good = {"u": u[1:].copy(), "v": 2.0 * bits[1:] - 1}
    int1_loop.check_drive(good, u, bits)
    for clock in (0, 2):
        off = {"u": good["u"].copy(), "v": good["v"]}
        off["u"][clock] += 0.02
        with pytest.raises(int1_loop.BenchError):
            int1_loop.check_drive(off, u, bits)
    with pytest.raises(int1_loop.BenchError):
        int1_loop.check_drive({"u": good["u"], "v": -good["v"]}, u, bits)


def test_a_dac_between_levels_fails():
    wave = waveform(np.array([0.1, 0.2, 0.1]), np.zeros(2), np.array([1.0, -1.0]))
    wave["v(dacp)"] = np.full_like(wave["time"], 0.6 * VDD)
    wave["v(dacn)"] = np.full_like(wave["time"], 0.4 * VDD)
    with pytest.raises(int1_loop.BenchError):
        int1_loop.sample_clocks(wave, 2)


def test_falls_counted_back_from_the_last():
    states = np.array([-0.125, 0.0, 0.125, 0.0, -0.125])
    v = np.array([-1.0, -1.0, 1.0, 1.0])
    wave = waveform(states, np.zeros(4), v)
    first = wave["time"] < 0.6 * T
    wave["v(b2e)"][first] *= 0.45
    samples = int1_loop.sample_clocks(wave, 3)
    assert samples["x1"] == pytest.approx(states[1:], abs=1e-9)
    assert list(samples["v"]) == list(v[1:])
    with pytest.raises(int1_loop.BenchError):
        int1_loop.sample_clocks(wave, 4)


def test_a_fall_that_bounces_counts_once():
    time = np.array([0.0, 1.0, 2.0, 2.1, 2.2, 2.3, 3.0, 4.0, 5.0, 6.0, 6.1, 6.2, 7.0])
    gate = np.array([0.0, 0.8, 0.8, 0.15, 0.3, 0.1, 0.0, 0.0, 0.8, 0.8, 0.1, 0.0, 0.0])
    ends = int1_loop.falls(time, gate, 0.2, 0.4)
    assert ends == pytest.approx([2.0 + 0.1 * 0.6 / 0.65, 6.0 + 0.1 * 0.6 / 0.7])
    assert int1_loop.falls(time, gate, 0.2, 0.25).size == 3


def test_a_missing_fall_of_b2e_fails():
    wave = waveform(np.array([0.1, 0.2, 0.1, 0.0, 0.1]), np.zeros(4), np.array([1.0, -1.0, -1.0, 1.0]))
    late = wave["time"] > 2.2 * T
    wave["v(b2e)"][late & (wave["time"] < 2.6 * T)] = 2 * VDD
    with pytest.raises(int1_loop.BenchError):
        int1_loop.sample_clocks(wave, 3)


def test_waveform_file_round_trip(tmp_path):
    states = np.array([-0.125, 0.0, 0.125, 0.0])
    wave = waveform(states, np.zeros(3), np.array([-1.0, -1.0, 1.0]))
    write(tmp_path / "run.txt", wave)
    samples = int1_loop.sample_clocks(int1_loop.read_waveform(tmp_path / "run.txt"), 3)
    assert samples["x1"] == pytest.approx(states, abs=1e-9)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(int1_loop.BenchError):
        int1_loop.read_waveform(tmp_path / "int1_loop.txt")


def test_garbled_waveform_fails(tmp_path):
    with pytest.raises(int1_loop.BenchError):
        int1_loop.read_waveform(CASES / "int1_loop_garbled.txt")
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(int1_loop.BenchError):
        int1_loop.read_waveform(tmp_path / "empty.txt")


def test_waveform_of_other_nodes_fails(tmp_path):
    wave = waveform(np.array([0.1, 0.2, 0.1]), np.zeros(2), np.array([1.0, -1.0]))
    names = ["time", *int1_loop.COLUMNS]
    names[names.index("v(b2e)")] = "v(b2)"
    write(tmp_path / "run.txt", wave, names)
    with pytest.raises(int1_loop.BenchError):
        int1_loop.read_waveform(tmp_path / "run.txt")


def test_staircase_starts_with_the_settling_clocks():
    u = int1_loop.staircase(((0.5, 2), (-0.25, 1)))
    assert list(u) == [0.0] * int1_loop.SETTLING + [0.5, 0.5, -0.25]


def test_sources_follow_the_bits_and_the_staircase():
    u = np.array([0.0, 0.0, 0.5, 0.5])
    bits = np.array([1, 0, 1, 1])
    text = int1_loop.sources(u, bits)
    assert "{vdd/2*1.5}" in text and "{vdd/2*0.5}" in text and "{vdd/2*1}" in text
    q = text.split("vq ")[1].split(")")[0].replace("\n+", " ")
    times = [float(x) for x in q.split("pwl(")[1].split()[0::2]]
    levels = q.split("pwl(")[1].split()[1::2]
    assert levels[0] == "{vdd}"
    assert times[1] == pytest.approx(0.5 * T + int1_loop.BIT_DELAY, abs=1e-12)
    assert levels[1:5] == ["{vdd}", "0", "0", "{vdd}"]
    assert times[3] == pytest.approx(1.5 * T + int1_loop.BIT_DELAY, abs=1e-12)
    stop = float(text.split(".param stop=")[1])
    assert stop == pytest.approx(3.5 * T + int1_loop.STOP_AFTER, abs=1e-12)
