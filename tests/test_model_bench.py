import dataclasses

import numpy as np
import pytest

from subvolt import model, model_bench

P = model.Parameters()


def noise_run(**changes):
    figures = {"cs_f": 0.5e-12, "sum1_f": 1.5e-12, "sum2_f": 4.5e-12,
               "x1_v2": 0.0, "h1_v2": 0.0, "x2_v2": 0.0, "x1_gain": 0.125}
    return {**figures, **changes}


def test_each_noise_part_is_referred_to_the_input():
    # 64e-12 V^2 a clock at the input is 1 uV in band at OSR 64
    parts = model_bench.noise_variances(noise_run(x1_v2=P.b1**2 * 64e-12), P, 27)
    assert parts["int1_phase2"] == pytest.approx(64e-12, rel=1e-9, abs=0)
    parts = model_bench.noise_variances(noise_run(h1_v2=1e-12), P, 27)
    assert parts["a1_phase1"] == pytest.approx(81e-12, rel=1e-9, abs=0)
    expected = 2 * model.ktc_variance(27, 1.5e-12) * 9
    assert parts["summing_node"] == pytest.approx(expected, rel=1e-9, abs=0)


def test_noise_parts_add_as_powers():
    figures, variance = model_bench.noise_figures(noise_run(x1_v2=P.b1**2 * 64e-12, h1_v2=64e-12 / 81), P, -273.15)
    assert figures["noise_int1_phase2_uv"] == pytest.approx(1.0, rel=1e-9)
    assert figures["noise_a1_phase1_uv"] == pytest.approx(1.0, rel=1e-9)
    assert figures["noise_summing_node_uv"] == 0
    assert figures["noise_uv"] == pytest.approx(np.sqrt(2), rel=1e-9)
    assert variance == pytest.approx(128e-12, rel=1e-9, abs=0)


def test_a_missing_noise_figure_fails():
    figures = noise_run()
    del figures["h1_v2"]
    with pytest.raises(KeyError):
        model_bench.noise_figures(figures, P, 27)


def test_samples_take_each_seeds_offsets_in_pairs():
    drawn = model_bench.samples(P, {"int1_offset_samples": [0.001, -0.002]}, {"int2_offset_samples": [0.003, 0.004]})
    assert [(p.int1_offset, p.int2_offset) for p in drawn] == [(0.001, 0.003), (-0.002, 0.004)]
    with pytest.raises(ValueError):
        model_bench.samples(P, {"int1_offset_samples": [0.001]}, {"int2_offset_samples": [0.003, 0.004]})


@pytest.mark.parametrize("order", [1, -1])
def test_figures_take_the_worst_sample_in_either_order(order):
    leaky = dataclasses.replace(P, int1_leak=0.02, int1_leak3=0.5)
    every = [P, leaky][::order]
    found = model_bench.figures(every[0], every[1:])
    assert found["inl_pct"] == pytest.approx(model.inl_pct(leaky), rel=1e-9)
    assert found["inl_pct"] > 10 * model.inl_pct(P)
