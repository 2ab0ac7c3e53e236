import json

import numpy as np
import pytest

from subvolt import model
from subvolt.bitstream import sinc3_words, word_pct


def loop_run(p, clocks=3000):
    """A run with variety in every column of the fits: a slow sine plus a slower ramp."""
    clock = np.arange(clocks)
    u = 0.45 * np.sin(2 * np.pi * clock / 373) + 0.2 * np.sin(2 * np.pi * clock / 1711)
    bits, x1, x2 = model.run_loop(u, p)
    return u, 2.0 * bits - 1, x1, x2


def test_record_sndr_of_a_sine_in_white_noise():
    clock = np.arange(2**18)
    sine = 0.5 * np.sin(2 * np.pi * 2 / model.FCLK * clock)
    noise = 0.01 * np.random.default_rng(5).standard_normal(clock.size)
    # sine power 0.125 over white noise 1e-4, of which 8 Hz of the 512 Hz Nyquist band is 1/64
    assert model.record_sndr_db(sine + noise, 2.0) == pytest.approx(10 * np.log10(0.125 * 64 / 1e-4), abs=0.5)

    # a 6 Hz harmonic counts, a 20 Hz tone outside the band does not
    harmonic = 0.001 * np.sin(2 * np.pi * 6 / model.FCLK * clock)
    outside = 0.1 * np.sin(2 * np.pi * 20 / model.FCLK * clock)
    assert model.record_sndr_db(sine + harmonic + outside, 2.0) == pytest.approx(
        10 * np.log10(0.125 / 0.5e-6), abs=0.05)


def test_record_sndr_refuses_a_garbled_record():
    clock = np.arange(16384)
    sine = 0.5 * np.sin(2 * np.pi * 2 / model.FCLK * clock)
    with pytest.raises(ValueError):
        model.record_sndr_db(sine, 2.01)
    with pytest.raises(ValueError):
        model.record_sndr_db(sine, 10.0)
    with pytest.raises(ValueError):
        model.record_sndr_db(np.where(clock == 99, np.nan, sine), 2.0)


def test_ideal_loop_is_second_order():
    bits = model.sine_bits(model.Parameters())
    osr = np.array([16, 32, 64, 128])
    sqnr = [model.record_sndr_db(2.0 * bits - 1, 2.0, model.FCLK / (2 * ratio)) for ratio in osr]
    # (1 - z^-1)^2 gives 50 log10(2) = 15 dB for each doubling of OSR, first order 9 and third order 21
    assert 13 < np.polyfit(np.log2(osr), sqnr, 1)[0] < 17

    # linear theory, uniform error of 1/3 FS^2 and the nominal quantizer gain of 16 (a2 k = 2): 0.125 over
    # (1/3) pi^4 / (5 OSR^5) is 73.2 dB; the single bit's effective gain at -6 dBFS is near 10, which raises the
    # in-band NTF by 1/(k b1 c1), about 4 dB, to about 69 dB
    assert 66 < model.sndr_db(model.Parameters()) < 73.2


def test_input_noise_sets_the_sndr():
    p = model.Parameters(noise_rms=0.01)
    noise = np.mean([10 ** (-model.sndr_db(p, seed) / 10) for seed in range(5)])
    assert -10 * np.log10(noise) == pytest.approx(10 * np.log10(0.125 * 64 / 1e-4), abs=0.5)


def test_spectrum_of_the_ideal_loop():
    frequency, level = model.spectrum(model.sine_bits(model.Parameters()))
    assert frequency[np.argmax(level)] == 2.0
    assert level.max() == pytest.approx(-6.02, abs=0.05)
    with pytest.raises(ValueError):
        model.spectrum(np.full(64, 0.5))


def test_ideal_loop_reads_its_dc_input():
    p = model.Parameters()
    assert model.inl_pct(p) < 0.05
    assert model.dc_transfer(p, [-37, 12, 61], 2**14) == pytest.approx([-37, 12, 61], abs=0.05)
    assert model.dc_word_pct(p, [-50, 0, 50]) == pytest.approx([-50, 0, 50], abs=0.05)


def test_decimator_gives_the_last_word_of_the_sliding_sum():
    bits, _, _ = model.run_loop(np.full((400, 2), [0.3, -0.6]), model.Parameters())
    words = model.decimator(bits)
    assert words.shape == (4, 2)
    assert words[-1, 1] == sinc3_words(bits[:, 1])[-1]
    assert word_pct(words[-1]) == pytest.approx([30, -60], abs=0.05)
    assert model.decimator(np.ones(200, int))[-1] == 2**18


def test_transfer_inl_of_a_known_bump():
    inputs = np.arange(-70, 71, 5)
    outputs = inputs + np.where(inputs == 0, 1.0, 0.0)
    # the bump at the middle input lifts the line by 1/29 and leaves its slope
    assert model.transfer_inl_pct(inputs, outputs) == pytest.approx(1 - 1 / 29, abs=1e-9)
    with pytest.raises(ValueError):
        model.transfer_inl_pct(inputs, outputs[:-1])
    with pytest.raises(ValueError):
        model.transfer_inl_pct(inputs, np.where(inputs == 5, np.nan, outputs))


def test_leak_of_int1_is_a_gain_error_of_minus_two_eps():
    # mean(x1) = a2/c1 mean(v) at DC, so mean(v) = u / (1 + eps a2 / (b1 c1)), a2 / (b1 c1) = 2.04
    for eps, low, high in ((0.01, -0.025, -0.015), (-0.01, 0.015, 0.025)):
        low_out, high_out = model.dc_transfer(model.Parameters(int1_leak=eps), [-50, 50], 2**14)
        assert low < (high_out - low_out) / 100 - 1 < high


def test_fit_int1_recovers_the_memory():
    for memory in (0.05, -0.1):
        p = model.Parameters(int1_gain=0.97, int1_leak=0.004, int1_leak3=0.02, int1_memory=memory,
                             int1_offset=0.003)
        u, v, x1, _ = loop_run(p)
        assert np.abs(x1).max() < p.int1_clip
        fit = model.fit_int1(x1, u[:-1], v[:-1])
        assert fit["int1_memory"] == pytest.approx(memory, abs=1e-6)
        assert fit["int1_gain"] == pytest.approx(0.97, abs=1e-6)
        assert fit["int1_leak"] == pytest.approx(0.004, abs=1e-6)
        assert fit["int1_leak3"] == pytest.approx(0.02, abs=1e-5)
        assert fit["int1_offset"] == pytest.approx(0.003, abs=1e-6)


def test_fit_int2_recovers_its_coefficients():
    p = model.Parameters(c1=0.95 * 0.49, a2=0.95 / 8, int2_leak=0.002, int2_offset=-0.001)
    u, v, x1, x2 = loop_run(p)
    fit = model.fit_int2(x2, x1[:-1], v[:-1])
    assert fit["c1"] == pytest.approx(0.95 * 0.49, abs=1e-9)
    assert fit["a2"] == pytest.approx(0.95 / 8, abs=1e-9)
    assert fit["int2_leak"] == pytest.approx(0.002, abs=1e-9)
    assert fit["int2_offset"] == pytest.approx(-0.001, abs=1e-9)


def test_fits_refuse_a_garbled_run():
    u, v, x1, x2 = loop_run(model.Parameters(), 400)
    u, v, x1_before, x2 = u[:-1], v[:-1], x1[:-1], x2
    bad_state = x1.copy()
    bad_state[50] = np.nan
    half_bit = v.copy()
    half_bit[50] = 0.5
    for arguments in ((bad_state, u, v), (x1, u, half_bit), (x1[:-1], u, v)):
        with pytest.raises(ValueError):
            model.fit_int1(*arguments)
    for arguments in ((np.where(np.arange(x2.size) == 50, np.nan, x2), x1_before, v), (x2, x1_before, half_bit),
                      (x2[:-1], x1_before, v)):
        with pytest.raises(ValueError):
            model.fit_int2(*arguments)


def test_worst_in_both_orders():
    assert model.worst([0.2, 0.7], "inl_pct") == 0.7
    assert model.worst([0.7, 0.2], "inl_pct") == 0.7
    assert model.worst([41.0, 55.0], "noise_uv") == 55.0
    assert model.worst([55.0, 41.0], "noise_uv") == 55.0
    assert model.worst([61.0, 70.0], "sndr_db") == 61.0
    assert model.worst([70.0, 61.0], "sndr_db") == 61.0
    with pytest.raises(ValueError):
        model.worst([1.0, 2.0], "offset_pct")
    with pytest.raises(ValueError):
        model.worst([float("nan"), 61.0], "sndr_db")
    with pytest.raises(ValueError):
        model.worst([], "inl_pct")


def test_parameters_through_json():
    p = model.Parameters(int1_leak=0.003, latch_offset=-0.002)
    assert model.parameters_from(json.loads(json.dumps(model.parameters_dict(p)))) == p

    mapping = model.parameters_dict(p)
    del mapping["int1_memory"]
    with pytest.raises(ValueError):
        model.parameters_from(mapping)
    for name, value in (("int1_leak", float("nan")), ("c1", float("inf")), ("b1", "0.125"), ("a2", True),
                        ("int3_leak", 0.0)):
        mapping = model.parameters_dict(p) | {name: value}
        with pytest.raises(ValueError):
            model.parameters_from(mapping)


def test_noise_arithmetic():
    # sampled kT/C of a differential 0.5 pF over both phases at 70 C
    assert model.inband_uv(4 * model.ktc_variance(70, 0.5e-12)) == pytest.approx(24.3, abs=0.1)
    assert model.ktc_variance(27, 1e-12) == pytest.approx(4.144e-9, rel=1e-3)

    # white error at x2 against its first difference over b1 c1, summed in band
    p = model.Parameters()
    error = 1e-3 * np.random.default_rng(3).standard_normal(2**18)
    referred = np.diff(error) / (p.b1 * p.c1)
    power = np.abs(np.fft.rfft(referred)) ** 2 * 2 / referred.size**2
    band = power[1: referred.size // (2 * model.OSR) + 1].sum()
    assert model.x2_inband_uv(1e-6, p) == pytest.approx(np.sqrt(band) * 1e6, rel=0.05)
