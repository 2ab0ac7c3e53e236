import numpy as np
import pytest

from subvolt import int1_block, int1_loop, model, spicerun
from test_int1_loop import VDD, T, waveform, write

B1 = 1 / 8


def run_int1(u, bits, gain=1.0, offset=0.0, leak=0.0, memory=0.0, start=0.0):
    """x1 of an int1 with known errors over given inputs and bits: the state before each clock and after the last."""
    p = model.Parameters(int1_gain=gain, int1_offset=offset, int1_leak=leak, int1_memory=memory, int1_clip=1.0)
    x1, change, states = start, 0.0, [start]
    for level, bit in zip(u, bits):
        x1, change = model.int1(x1, change, level, 2.0 * bit - 1, p)
        states.append(float(x1))
    return np.array(states)


def hold_wave(states, u, v, residue, a1_offset, vdd=VDD):
    """The deck's waveform with A1's input and b1e: b1e high in each clock's phase 1, falling 20 us before
    the clock's middle, and A1's input at a1_offset plus residue times the state that the clock starts from."""
    wave = waveform(states, u, v, vdd)
    time = wave["time"]
    b1e = np.zeros_like(time)
    h1 = np.full_like(time, a1_offset)
    for k, state in enumerate(states[:-1]):
        start, end = (k + 0.5) * T + 10e-6, (k + 1) * T - 20e-6
        b1e += np.clip((time - start) / 50e-9, 0, 1) * 1.9 * vdd - np.clip((time - end) / 50e-9, 0, 1) * 1.9 * vdd
        h1 = np.where((time > start) & (time < end + 100e-6), a1_offset + residue * state * vdd, h1)
    wave["v(b1e)"] = b1e
    wave["v(h1p)"] = vdd / 2 + h1 / 2
    wave["v(h1n)"] = vdd / 2 - h1 / 2
    return wave


def write_run(folder, name, wave, columns, seconds=87.5):
    table = np.column_stack([wave[column] for column in ("time", *columns)])
    with open(folder / name, "w") as handle:
        handle.write(" " + " ".join(f"{column:<17}" for column in ("time", *columns)) + "\n")
        np.savetxt(handle, table, fmt="%.10e")
    (folder / "run.log").write_text(f"Total analysis time (seconds) = {seconds}\n")
    return folder / name


def offset_run(folder, **errors):
    u, bits = int1_block.offset_drive()
    states = run_int1(u, bits, **errors)
    return write_run(folder, "int1_offset.txt", waveform(states, u, 2.0 * bits - 1), int1_loop.COLUMNS)


def gain_run(folder, **errors):
    u, bits = int1_block.gain_drive()
    states = run_int1(u, bits, **errors)
    return write_run(folder, "int1_gain.txt", waveform(states, u, 2.0 * bits - 1), int1_loop.COLUMNS)


def hold_run(folder, residue=0.0, a1_offset=0.0, **errors):
    u, bits, _ = int1_block.hold_drive()
    states = run_int1(u, bits, **errors)
    wave = hold_wave(states, u, 2.0 * bits - 1, residue, a1_offset)
    return write_run(folder, "int1_hold.txt", wave, int1_block.HOLD_COLUMNS)


def test_offset_and_gain_drives_are_the_ideal_loops():
    u, bits = int1_block.offset_drive()
    assert list(u) == [0.0] * 10
    assert list(bits[:8]) == [1, 0, 0, 1, 1, 0, 0, 1]
    gain_u, gain_bits = int1_block.gain_drive()
    assert list(gain_u) == [0.0] * 10 + [0.1] * 7
    assert list(gain_bits[:10]) == list(bits)
    _, ideal, _ = model.run_loop(gain_u, model.Parameters())
    assert np.max(np.abs(ideal)) < 0.39


def test_hold_drive_reaches_and_keeps_0375_fs_of_either_sign():
    u, bits, holds = int1_block.hold_drive()
    x1 = run_int1(u, bits)
    settle = int1_loop.SETTLING
    for h, sign in zip(holds, (1, -1)):
        window = x1[settle + h.start:settle + h.stop + 1]
        assert sign * window[0] == pytest.approx(0.375, abs=1e-9)
        assert sign * window[-1] == pytest.approx(0.375, abs=1e-9)
        assert np.all(sign * window >= 0.25 - 1e-9)
        assert np.sum(2 * bits[settle + h.start:settle + h.stop] - 1) == 0
    assert np.max(np.abs(u)) == 0
    assert np.max(np.abs(x1)) == pytest.approx(0.375, abs=1e-9)


def test_committed_sources_are_the_generators(tmp_path):
    int1_block.write_sources(tmp_path)
    for name in ("int1_offset_sources.inc", "int1_gain_sources.inc", "int1_hold_sources.inc"):
        assert (int1_block.BENCHES / name).read_text() == (tmp_path / name).read_text(), name


@pytest.mark.parametrize("offset", [0.006, -0.0035])
def test_offset_from_the_drift_at_zero_input(offset):
    bits = np.array([0, 0, 1, 1, 0, 0, 1, 1])
    x1 = run_int1(np.zeros(8), bits, offset=offset, start=0.125)
    assert int1_block.zero_input_offset(x1, 2.0 * bits - 1) == pytest.approx(offset, abs=1e-12)


def test_offset_needs_bits_that_sum_to_zero():
    bits = np.array([0, 0, 1])
    x1 = run_int1(np.zeros(3), bits)
    with pytest.raises(ValueError):
        int1_block.zero_input_offset(x1, 2.0 * bits - 1)
    with pytest.raises(ValueError):
        int1_block.zero_input_offset(x1[:-1], 2.0 * bits - 1)


@pytest.mark.parametrize("gain", [0.88, 1.02])
def test_step_gain_with_offset_and_leak(gain):
    u = np.full(8, 0.1)
    bits = np.array([0, 0, 1, 1, 0, 1, 0, 1])
    x1 = run_int1(u, bits, gain=gain, offset=0.004)
    assert int1_block.step_gain(x1, u, 2.0 * bits - 1) == pytest.approx(gain, abs=1e-12)


def test_step_needs_bits_of_both_signs():
    u = np.full(6, 0.1)
    bits = np.zeros(6, dtype=int)
    x1 = run_int1(u, bits)
    with pytest.raises(ValueError):
        int1_block.step_gain(x1, u, 2.0 * bits - 1)
    with pytest.raises(ValueError):
        int1_block.step_gain(x1[:3], u[:2], 2.0 * bits[:2] - 1)


def holds(leak, offset):
    u, bits, spans = int1_block.hold_drive()
    x1 = run_int1(u, bits, leak=leak, offset=offset)
    settle = int1_loop.SETTLING
    return [(x1[settle + h.start:settle + h.stop + 1], 2.0 * bits[settle + h.start:settle + h.stop] - 1)
            for h in spans]


@pytest.mark.parametrize("leak", [0.004, -0.0021])
@pytest.mark.parametrize("offset", [0.0, 0.008, -0.008])
def test_leak_with_the_offset_cancelled(leak, offset):
    first, second = holds(leak, offset)
    found, states = int1_block.hold_figures_of(first, second)
    assert found == pytest.approx(leak, abs=1e-12)
    assert 0.28 < states[0] < 0.36 and -0.36 < states[1] < -0.28


def test_leak_either_sign_first():
    first, second = holds(0.004, 0.008)
    forward, states = int1_block.hold_figures_of(first, second)
    backward, swapped = int1_block.hold_figures_of(second, first)
    assert backward == pytest.approx(forward, abs=1e-15)
    assert swapped == states[::-1]
    assert states[0] != pytest.approx(-states[1], abs=1e-4)


def test_holds_of_one_sign_or_drifting_bits_fail():
    first, second = holds(0.004, 0.0)
    with pytest.raises(ValueError):
        int1_block.hold_figures_of(first, first)
    with pytest.raises(ValueError):
        int1_block.hold_figures_of(first, (second[0] * 0.1, second[1]))
    drifting = (first[0], np.where(np.arange(first[1].size) == 0, -1.0, first[1]))
    with pytest.raises(ValueError):
        int1_block.hold_figures_of(drifting, second)
    with pytest.raises(ValueError):
        int1_block.hold_figures_of((first[0][:-1], first[1]), second)


def test_residue_share_cancels_a1s_offset():
    assert int1_block.residue_share(0.002 + 0.01 * 0.39, 0.002 - 0.01 * 0.38, 0.39, -0.38) == pytest.approx(0.01)
    assert int1_block.residue_share(0.002 - 0.01 * 0.38, 0.002 + 0.01 * 0.39, -0.38, 0.39) == pytest.approx(0.01)
    assert int1_block.residue_share(-0.003, 0.003, 0.39, -0.39) == pytest.approx(-0.006 / 0.78)
    with pytest.raises(ValueError):
        int1_block.residue_share(0.001, 0.0, 0.39, 0.2)
    with pytest.raises(ValueError):
        int1_block.residue_share(0.001, 0.0, 0.39, -0.05)


def test_offset_bench_figures_from_its_waveform(tmp_path):
    path = offset_run(tmp_path, gain=0.97, offset=0.005)
    figures = int1_block.offset_figures(path)
    assert figures["vos_pct"] == pytest.approx(100 * 0.97 * 0.005, abs=1e-6)
    assert "step_err_pct" not in figures
    assert figures["cpu_s"] == 87.5
    assert 10 < figures["x1_peak_pct"] < 39


@pytest.mark.parametrize("gain", [0.97, 1.021])
def test_gain_bench_figures_from_its_waveform(tmp_path, gain):
    path = gain_run(tmp_path, gain=gain, offset=0.005)
    figures = int1_block.gain_figures(path)
    assert figures["step_err_pct"] == pytest.approx(100 * (gain - 1), abs=1e-6)
    assert figures["cpu_s"] == 87.5
    assert 10 < figures["x1_peak_pct"] < 39
    with pytest.raises(int1_loop.BenchError):
        int1_block.gain_figures(offset_run(tmp_path, gain=gain))


def test_hold_bench_figures_from_its_waveform(tmp_path):
    path = hold_run(tmp_path, residue=0.012, a1_offset=0.004, leak=0.003, offset=-0.006)
    figures = int1_block.hold_figures(path)
    assert figures["leak_pct"] == pytest.approx(0.3, abs=1e-6)
    assert figures["residue_pct"] == pytest.approx(1.2, abs=1e-6)
    assert figures["x1_peak_pct"] == pytest.approx(37.5, abs=3.0)
    assert 28 < figures["state_pct"] < 36 and -36 < figures["state_neg_pct"] < -28


def test_residue_read_before_b1e_falls(tmp_path):
    u, bits, _ = int1_block.hold_drive()
    states = run_int1(u, bits)
    wave = hold_wave(states, u, 2.0 * bits - 1, 0.01, 0.0)
    reading, supply = int1_block.before_b1e_falls(wave, 5.5 * T, 6.5 * T)
    assert reading == pytest.approx(0.01 * states[5] * VDD, abs=1e-9)
    assert supply == pytest.approx(VDD)
    with pytest.raises(int1_loop.BenchError):
        int1_block.before_b1e_falls(wave, 5.5 * T, 7.5 * T)
    with pytest.raises(int1_loop.BenchError):
        int1_block.before_b1e_falls(wave, 5.5 * T, 6.5 * T, lead=0.49 * T)


def test_a_run_with_other_bits_fails(tmp_path):
    u, bits = int1_block.offset_drive()
    bits = bits.copy()
    bits[-3] = 1 - bits[-3]
    write_run(tmp_path, "int1_offset.txt", waveform(run_int1(u, bits), u, 2.0 * bits - 1), int1_loop.COLUMNS)
    with pytest.raises(int1_loop.BenchError):
        int1_block.offset_figures(tmp_path / "int1_offset.txt")


def test_missing_or_garbled_runs_fail(tmp_path):
    with pytest.raises(int1_loop.BenchError):
        int1_block.offset_figures(tmp_path / "int1_offset.txt")
    path = offset_run(tmp_path)
    (tmp_path / "run.log").write_text("no analysis time here\n")
    with pytest.raises(spicerun.SpiceError):
        int1_block.offset_figures(path)
    (tmp_path / "run.log").unlink()
    with pytest.raises(spicerun.SpiceError):
        int1_block.offset_figures(path)
    u, bits, _ = int1_block.hold_drive()
    write_run(tmp_path, "int1_hold.txt", waveform(run_int1(u, bits), u, 2.0 * bits - 1), int1_loop.COLUMNS)
    with pytest.raises(int1_loop.BenchError):
        int1_block.hold_figures(tmp_path / "int1_hold.txt")


def test_main_prints_the_figures_or_fails(tmp_path, capsys):
    hold_run(tmp_path, residue=0.012, leak=0.003)
    assert int1_block.main(["hold", str(tmp_path / "int1_hold.txt")]) == 0
    out = capsys.readouterr().out
    assert "leak_pct = 0.3" in out and "residue_pct = 1.2" in out
    assert int1_block.main(["hold", str(tmp_path / "missing.txt")]) == 1
    assert capsys.readouterr().out == ""
    assert int1_block.main(["step"]) == 2
