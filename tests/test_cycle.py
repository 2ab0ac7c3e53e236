from pathlib import Path

import numpy as np
import pytest

from subvolt import cycle

CASES = Path(__file__).parent / "cases"
PERIOD = 1e-3
POINTS = 16
VDD = 0.4


def counted(ones, clocks=40):
    """A burst: eight start-up clocks of ones, then clocks with the given number of ones first."""
    return [1] * 8 + [1] * ones + [0] * (clocks - ones)


def write_cycle(path, bursts, falls_high=(True, False), off=4, vdda_low=(0.03, 0.08), lags=(0, 2, 1), level=0.3):
    """wrdata pairs of clk, en, bs, vdd, vin and vdda: clk rises at (c + 1/2) T and falls at (c + 1) T, en rises
    a quarter clock in, bs holds each clock's bit from its rise, vdda is at vdd from lag/16 clocks after en rises."""
    on, bit_of = [], {}
    clock = 0
    for number, bits in enumerate(bursts):
        start = clock + 0.25
        bit_of.update({clock + k: b for k, b in enumerate(bits)})
        clock += len(bits)
        if number < len(bursts) - 1:
            stop = clock + (0.75 if falls_high[number] else 0.25)
            clock += 1 + off
        else:
            stop = clock + 0.5
        on.append((start, stop))
    phase = np.arange(int((clock + 0.5) * POINTS) + 1) / POINTS
    en = np.zeros(phase.size)
    vdda = np.zeros(phase.size)
    for number, (start, stop) in enumerate(on):
        en[(phase >= start) & (phase < stop)] = VDD
        vdda[(phase >= start + lags[number] / POINTS) & (phase < stop)] = VDD
        if number < len(on) - 1:
            vdda[(phase >= stop) & (phase < on[number + 1][0] + lags[number + 1] / POINTS)] = vdda_low[number]
    clk = np.where(phase % 1 >= 0.5, VDD, 0.0)
    bs = np.array([VDD * bit_of.get(int(np.floor(p - 0.5)), 0) for p in phase]) * (en > 0)
    time = phase * PERIOD
    columns = (clk, en, bs, np.full(phase.size, VDD), np.full(phase.size, level * VDD), vdda)
    np.savetxt(path, np.column_stack([c for column in columns for c in (time, column)]))


def ready_us(lag, low):
    """en crosses vdd/2 half a sample before it rises; vdda crosses 0.9 vdd within the sample before its rise."""
    share = (0.9 * VDD - low) / (VDD - low)
    return ((lag - 1 + share) / POINTS + 0.5 / POINTS) * PERIOD * 1e6


def test_known_densities_and_difference(tmp_path):
    path = tmp_path / "cycle.txt"
    write_cycle(path, [counted(26), counted(28), counted(23)])
    figures = cycle.cycle_figures(path)
    assert figures["density1"] == pytest.approx(0.65)
    assert figures["density2"] == pytest.approx(0.70)
    assert figures["density3"] == pytest.approx(0.575)
    assert figures["in_pct"] == pytest.approx(30)
    assert figures["cycle_diff_pct"] == pytest.approx(-15)
    assert figures["burst_bound_pct"] == pytest.approx(15.6)
    assert figures["bursts"] == 3 and figures["bursts_converted"] == 3
    assert figures["bs_high_off"] == 0


def test_the_worst_difference_keeps_its_sign_in_either_order(tmp_path):
    path = tmp_path / "cycle.txt"
    write_cycle(path, [counted(26), counted(23), counted(28)])
    assert cycle.cycle_figures(path)["cycle_diff_pct"] == pytest.approx(-15)
    write_cycle(path, [counted(26), counted(32), counted(24)])
    assert cycle.cycle_figures(path)["cycle_diff_pct"] == pytest.approx(30)
    write_cycle(path, [counted(26), counted(24), counted(32)])
    assert cycle.cycle_figures(path)["cycle_diff_pct"] == pytest.approx(30)


def test_a_stuck_burst_does_not_count_as_converted(tmp_path):
    path = tmp_path / "cycle.txt"
    write_cycle(path, [counted(26), counted(40), counted(26)])
    figures = cycle.cycle_figures(path)
    assert figures["bursts_converted"] == 2
    assert figures["cycle_diff_pct"] == pytest.approx(70)


def test_vdda_figures_pick_the_worst_in_either_order(tmp_path):
    path = tmp_path / "cycle.txt"
    for lows, lags in (((0.03, 0.08), (0, 2, 1)), ((0.08, 0.03), (0, 1, 2))):
        write_cycle(path, [counted(26)] * 3, vdda_low=lows, lags=lags)
        figures = cycle.cycle_figures(path)
        assert figures["vdda_off_mv"] == pytest.approx(80)
        slow = lags.index(2)
        assert figures["vdda_ready_us"] == pytest.approx(ready_us(2, lows[slow - 1]), rel=1e-6)


def test_clock_edges_powered_down_are_counted_with_bs_high(tmp_path):
    path = tmp_path / "cycle.txt"
    write_cycle(path, [counted(26)] * 3)
    time, columns = cycle.read_waveform(path)
    bs = np.where(columns["en"] > 0, columns["bs"], VDD)
    pairs = [c for column in (columns["clk"], columns["en"], bs, columns["vdd"], columns["vin"], columns["vdda"])
             for c in (time, column)]
    np.savetxt(path, np.column_stack(pairs))
    # en low over five falling clk edges in each power-down
    assert cycle.cycle_figures(path)["bs_high_off"] == 10


def test_both_fall_cases_count_the_same_clocks(tmp_path):
    path = tmp_path / "cycle.txt"
    for falls_high in ((True, False), (False, True), (True, True)):
        write_cycle(path, [counted(26)] * 3, falls_high=falls_high)
        time, columns = cycle.read_waveform(path)
        bursts = cycle.burst_clocks(time, columns["clk"], columns["en"], columns["vdd"])
        assert [edges.size for _, _, edges in bursts] == [48, 48, 48]


def test_missing_garbled_and_short_runs_fail(tmp_path, capsys):
    assert cycle.main([str(tmp_path / "absent.txt")]) == 1
    assert cycle.main([str(CASES / "garbled_waveform.txt")]) == 1
    path = tmp_path / "cycle.txt"
    write_cycle(path, [counted(26)] * 2, falls_high=(True,))
    with pytest.raises(ValueError, match="en rises 2 times"):
        cycle.cycle_figures(path)
    write_cycle(path, [counted(26), counted(26), counted(26)[:30]])
    with pytest.raises(ValueError, match="burst 3 has"):
        cycle.cycle_figures(path)
    assert "density" not in capsys.readouterr().out


def test_a_bit_between_levels_fails(tmp_path):
    path = tmp_path / "cycle.txt"
    write_cycle(path, [counted(26)] * 3)
    time, columns = cycle.read_waveform(path)
    pairs = [c for name in ("clk", "en", "bs", "vdd", "vin", "vdda")
             for c in (time, columns[name] * (0.5 if name == "bs" else 1))]
    np.savetxt(path, np.column_stack(pairs))
    with pytest.raises(ValueError, match="between logic levels"):
        cycle.cycle_figures(path)
