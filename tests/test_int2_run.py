import re

import numpy as np
import pytest

from subvolt import int2_run
from subvolt.model import fit_int2
from subvolt.spicerun import SpiceError

CASES = __import__("pathlib").Path(__file__).parent / "cases"
VDD = 0.4


def pwl_points(text, name):
    """(time, value) pairs of one pwl source of an include, with {k*vdd} values at VDD."""
    block = re.search(rf"(?ms)^{name} .*?pwl\((.*?)\+ \)", text).group(1)
    fields = block.replace("+", " ").split()
    times = np.array([float(field) for field in fields[0::2]])
    values = [field.strip("{}") for field in fields[1::2]]
    values = np.array([VDD if value == "vdd" else float(value.split("*")[0]) * VDD if "vdd" in value
                       else float(value) for value in values])
    return times, values


def test_sources_follow_the_ideal_loop():
    v, x1 = int2_run.ideal_loop(np.zeros(6))
    assert list(v[:4]) == [1, -1, -1, 1]
    assert x1[0] == pytest.approx(-0.125)
    text = int2_run.loop_sources(v, x1)
    times, bitp = pwl_points(text, "vbitp")
    _, bitn = pwl_points(text, "vbitn")
    for n, bit in enumerate(v):
        for instant in (int2_run.clock_rise(n), int2_run.clock_fall(n) + 100e-6):
            assert np.interp(instant, times, bitp) == pytest.approx(VDD * (bit > 0))
            assert np.interp(instant, times, bitn) == pytest.approx(VDD * (bit < 0))
    times, x1_source = pwl_points(text, "vx1")
    for n, state in enumerate(x1):
        end = int2_run.clock_rise(n + 1) - 1e-6
        assert np.interp(end, times, x1_source) == pytest.approx(state * VDD)
        assert np.interp(int2_run.clock_rise(n) + 30e-6, times, x1_source) == pytest.approx(x1[n - 1] * VDD if n else 0)
        assert np.interp(int2_run.clock_rise(n) + 100e-6, times, x1_source) == pytest.approx(0)
    stop = float(re.search(r"tstop=(\S+)", text).group(1))
    assert stop > int2_run.clock_fall(len(v) - 1)


def synthetic_run(x2, x1, v, kick=0.01, points=400):
    """Waveforms with clk falling 0.2 us late, x2 held through each phase 1 and kicked 0.3 us later, x1 held
    from phase 2 to 50 us into the next phase 1, and b2e falling 1 us after clk rises."""
    clocks = len(v)
    time = np.linspace(0, int2_run.clock_fall(clocks - 1) + 100e-6, points * clocks)
    fine = np.arange(-2e-6, 3e-6, 0.05e-6)
    edges = [int2_run.clock_fall(n) for n in range(clocks)] + [int2_run.clock_rise(n) for n in range(clocks)]
    time = np.unique(np.concatenate([time] + [edge + fine for edge in edges]))
    phase = (time - int2_run.TCLK / 2) % int2_run.TCLK
    index = np.clip(np.floor((time - int2_run.TCLK / 2) / int2_run.TCLK).astype(int), 0, clocks - 1)
    clk = np.where((time > int2_run.TCLK / 2) & (phase < int2_run.TCLK / 2 + 0.2e-6), VDD, 0.0)
    b2e = np.where((time > int2_run.TCLK) & (phase > int2_run.TCLK / 2 + 2e-6), 1.8 * VDD, 0.0)
    b2e[(phase < 1e-6) & (time > int2_run.TCLK)] = 1.8 * VDD
    after = (phase >= int2_run.TCLK / 2 + 0.5e-6) & (time > int2_run.TCLK / 2)
    x2_wave = VDD * (np.asarray(x2)[index] + kick * after)
    held = (phase < 50e-6) & (index >= 1) & (time > int2_run.TCLK)
    x1_wave = VDD * np.where(after, np.asarray(x1)[index], np.where(held, np.asarray(x1)[index - 1], 0.0))
    dac = VDD * np.asarray(v)[index]
    columns = [clk, b2e, x2_wave, x1_wave, dac, np.full_like(time, VDD)]
    return time, dict(zip(("clk", "b2e", "x2", "x1", "dac", "vdd"), columns))


def test_readings_at_the_ends_of_the_phases():
    v = np.array([1, -1, -1, 1, 1, -1])
    x1 = np.array([-0.125, 0.0, 0.125, 0.0, -0.125, 0.1])
    x2 = np.array([-0.12, -0.06, 0.06, 0.0, -0.12, -0.05])
    time, columns = synthetic_run(x2, x1, v)
    readings = int2_run.clock_readings(time, columns, len(v))
    assert readings["x2"] == pytest.approx(x2, abs=1e-4)
    assert readings["x1"][:-1] == pytest.approx(x1[:-1], abs=1e-4)
    assert np.isnan(readings["x1"][-1])
    assert list(int2_run.checked_bits(readings["dac"], v)) == list(v)


def test_a_missing_edge_fails():
    v = np.array([1, -1, 1])
    time, columns = synthetic_run(np.zeros(3), np.zeros(3), v)
    columns["clk"] = np.zeros_like(time)
    with pytest.raises(SpiceError):
        int2_run.clock_readings(time, columns, 3)


def test_wrong_or_weak_bits_fail():
    v = np.array([1, -1, 1])
    with pytest.raises(SpiceError):
        int2_run.checked_bits(np.array([1.0, 1.0, 1.0]), v)
    with pytest.raises(SpiceError):
        int2_run.checked_bits(np.array([1.0, -0.5, 1.0]), v)
    int2_run.check_x1(np.array([0.1, 0.2]), np.array([0.101, 0.199]))
    with pytest.raises(SpiceError):
        int2_run.check_x1(np.array([0.1, 0.2]), np.array([0.1, 0.21]))


def known_int2(x1, v, c1, a2, leak, offset, first=0.0):
    """x2 after each clock's phase 1 for a clock update dx2 = c1 x1 - a2 v - leak x2 + offset, in the run's order."""
    x2 = [first]
    for n in range(1, len(v)):
        x2.append(x2[-1] + c1 * x1[n - 1] - a2 * v[n] - leak * x2[-1] + offset)
    return np.array(x2)


@pytest.mark.parametrize("c1, a2, leak, offset", [(0.47, 0.123, 0.004, 2e-4), (0.49, 0.126, -0.002, -3e-4)])
def test_fit_window_recovers_known_coefficients(c1, a2, leak, offset):
    v, x1 = int2_run.ideal_loop(int2_run.staircase())
    x2 = known_int2(x1, v, c1, a2, leak, offset)
    readings = {"x2": x2, "x1": np.append(x1[:-1], np.nan)}
    fit = fit_int2(*int2_run.fit_window(readings, v, int2_run.STARTUP_CLOCKS))
    assert fit["c1"] == pytest.approx(c1, abs=1e-9)
    assert fit["a2"] == pytest.approx(a2, abs=1e-9)
    assert fit["int2_leak"] == pytest.approx(leak, abs=1e-9)
    assert fit["int2_offset"] == pytest.approx(offset, abs=1e-9)
    assert int2_run.offset_with(*int2_run.fit_window(readings, v, int2_run.STARTUP_CLOCKS), fit) == pytest.approx(offset)


def test_a_window_one_clock_off_does_not_fit():
    v, x1 = int2_run.ideal_loop(int2_run.staircase())
    x2 = known_int2(x1, v, 0.48, 0.124, 0.003, 1e-4)
    shifted = {"x2": x2, "x1": np.append(np.append(0.0, x1[:-2]), np.nan)}
    fit = fit_int2(*int2_run.fit_window(shifted, v, int2_run.STARTUP_CLOCKS))
    assert fit["int2_fit_rms"] > 1e-3


@pytest.mark.parametrize("offset", [3e-4, -5e-4])
def test_offset_with_held_coefficients(offset):
    v, x1 = int2_run.ideal_loop(np.zeros(12))
    nominal = {"c1": 0.48, "a2": 0.124, "int2_leak": 0.003}
    x2 = known_int2(x1, v, 0.48, 0.124, 0.003, offset)
    readings = {"x2": x2, "x1": np.append(x1[:-1], np.nan)}
    assert int2_run.offset_with(*int2_run.fit_window(readings, v, 2), nominal) == pytest.approx(offset, abs=1e-12)


def test_missing_and_garbled_waveforms_fail(tmp_path):
    with pytest.raises(SpiceError):
        int2_run.read_run(tmp_path / "absent.txt")
    with pytest.raises(SpiceError):
        int2_run.read_run(CASES / "garbled_waveform.txt")
    short = tmp_path / "short.txt"
    np.savetxt(short, np.ones((5, 8)))
    with pytest.raises(SpiceError):
        int2_run.read_run(short)
