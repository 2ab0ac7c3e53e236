import re

import numpy as np
import pytest

from subvolt import latch_run
from subvolt.spicerun import SpiceError

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def decide(levels, prior, offset, hysteresis):
    """A latch that takes +1 above offset - hysteresis/2 after +1, and above offset + hysteresis/2 after -1."""
    levels, prior = np.asarray(levels, dtype=float), np.asarray(prior, dtype=float)
    return np.where(levels - offset + 0.5 * hysteresis * prior >= 0, 1.0, -1.0)


@pytest.mark.parametrize("offset, hysteresis", [(0.3, 0.4), (0.3, -0.4), (-0.7, 0.2), (-0.7, -0.2)])
def test_offset_and_hysteresis_from_a_table(offset, hysteresis):
    levels = np.round(np.arange(-20, 21) * 0.1, 1)
    levels = np.concatenate([levels, levels])
    prior = np.repeat([1, -1], levels.size // 2)
    found = latch_run.offset_and_hysteresis(levels, decide(levels, prior, offset, hysteresis), prior)
    assert found["offset"] == pytest.approx(offset, abs=0.051)
    assert found["hysteresis"] == pytest.approx(hysteresis, abs=0.101)
    assert found["after_plus"] == pytest.approx(offset - hysteresis / 2, abs=0.051)
    assert found["after_minus"] == pytest.approx(offset + hysteresis / 2, abs=0.051)
    assert found["disorder"] == 0


def test_threshold_in_either_order_and_out_of_order():
    levels = np.array([-0.2, -0.1, 0.0, 0.1, 0.2])
    assert latch_run.threshold(levels, [-1, -1, 1, 1, 1]) == (pytest.approx(-0.05), 0)
    assert latch_run.threshold(levels[::-1], [1, 1, 1, -1, -1]) == (pytest.approx(-0.05), 0)
    found, disorder = latch_run.threshold(levels, [-1, 1, -1, 1, 1])
    assert found == pytest.approx(-0.05)
    assert disorder == 2


def test_a_table_without_a_change_fails():
    with pytest.raises(ValueError):
        latch_run.threshold([0.0, 0.1, 0.2], [1, 1, 1])
    with pytest.raises(ValueError):
        latch_run.threshold([0.0, 0.1, 0.2], [-1, -1, -1])
    with pytest.raises(ValueError):
        latch_run.threshold([0.0, 0.1, 0.2], [-1, 0, 1])


def test_finer_levels_inside_the_interval():
    levels = np.array([-1.0, -0.5, 0.0, 0.5, 1.0])
    assert list(latch_run.finer_levels(levels, [-1, -1, -1, 1, 1], 0.1)) == pytest.approx([0.1, 0.2, 0.3, 0.4])
    assert list(latch_run.finer_levels(levels[::-1], [1, 1, 1, -1, -1], 0.1)) == pytest.approx([-0.4, -0.3, -0.2, -0.1])
    with pytest.raises(ValueError):
        latch_run.finer_levels(levels, [1, 1, 1, 1, 1], 0.1)


@pytest.mark.parametrize("offset, hysteresis", [(0.33, -0.06), (-0.61, 0.17)])
def test_passes_close_in_on_a_known_latch(monkeypatch, tmp_path, offset, hysteresis):
    def simulate(folder, tests, header, netlist):
        prior = np.array([sign for sign, _ in tests])
        levels = np.array([level for _, level in tests])
        return levels, decide(levels, prior, offset, hysteresis), prior, 0.4, np.array([1e-5]), 1.0

    monkeypatch.setattr(latch_run, "simulate", simulate)
    found = latch_run.characterise(tmp_path, "header", "netlist")
    step = latch_run.FINER_STEPS_MV[-1]
    assert found["latch_offset_mv"] == pytest.approx(offset, abs=step)
    assert found["latch_hysteresis_mv"] == pytest.approx(hysteresis, abs=step)
    assert found["latch_offset"] == pytest.approx(offset * 1e-3 / 0.4, abs=step * 1e-3 / 0.4)
    assert found["latch_hysteresis"] == pytest.approx(hysteresis * 1e-3 / 0.4, abs=step * 1e-3 / 0.4)
    assert found["latch_cpu_s"] == pytest.approx(len(latch_run.FINER_STEPS_MV) + 1)


def test_the_source_brings_x2_to_each_level_before_the_next_decision():
    x2_mv, prior = latch_run.schedule([(1, 0.3), (-1, -0.2)])
    assert list(x2_mv) == [25, -25, 25, 0.3, -25, -0.2]
    assert list(prior) == [0, 0, 0, 1, 0, -1]
    text = latch_run.level_sources(x2_mv)
    fields = re.search(r"(?s)pwl\((.*?)\+ \)", text).group(1).replace("+", " ").split()
    times, values = np.array(fields[0::2], dtype=float), np.array(fields[1::2], dtype=float)
    step = 0.1e-6
    time = np.arange(0, latch_run.clock_rise(x2_mv.size), step)
    source = np.interp(time, times, values)
    node = np.empty_like(source)
    node[0] = source[0]
    for k in range(1, time.size):
        node[k] = node[k - 1] + (source[k - 1] - node[k - 1]) * step / latch_run.TIME_CONSTANT
    for k in range(1, x2_mv.size):
        decision = latch_run.clock_rise(k)
        assert np.interp(decision, time, node) == pytest.approx(x2_mv[k] * 1e-3, abs=2e-6)
        phase2 = decision - latch_run.TCLK / 2
        assert np.interp(phase2, time, node) == pytest.approx(x2_mv[k] * 1e-3, abs=2e-6)


def test_decisions_from_the_dac():
    clocks = 3
    time = np.linspace(0, latch_run.clock_rise(clocks), 3000)
    index = np.clip(np.floor((time - latch_run.FIRST_RISE) / latch_run.TCLK).astype(int), 0, clocks - 1)
    wanted = np.array([1.0, -1.0, 1.0])
    columns = {"dac": 0.4 * wanted[index], "q": 0.2 + 0.2 * wanted[index], "vdd": np.full_like(time, 0.4)}
    assert list(latch_run.decisions(time, columns, clocks)) == list(wanted)
    flipped = dict(columns, dac=np.where((index == 1) & ((time - latch_run.FIRST_RISE) % latch_run.TCLK > 0.6e-3),
                                         0.4, columns["dac"]))
    with pytest.raises(SpiceError):
        latch_run.decisions(time, flipped, clocks)
    with pytest.raises(SpiceError):
        latch_run.decisions(time, dict(columns, dac=0.5 * columns["dac"]), clocks)
    with pytest.raises(SpiceError):
        latch_run.decisions(time, dict(columns, q=0.4 - columns["q"]), clocks)


def test_missing_and_garbled_waveforms_fail(tmp_path):
    with pytest.raises(SpiceError):
        latch_run.read_run(tmp_path / "absent.txt")
    with pytest.raises(SpiceError):
        latch_run.read_run(CASES / "garbled_waveform.txt")
