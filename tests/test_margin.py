import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

MARGIN = Path(__file__).parents[1] / "benches" / "margin.inc"

DECK = """margin of a known loop gain
v1 a 0 dc 0 ac 1
r1 a 0 1k
.control
ac dec 20 10m 1g
let t = {gain}
.include {margin}
echo "pm = $&pm"
echo "ugf = $&ugf"
echo "pm_ok = $&pm_ok"
.endc
.end
"""


def two_pole(t0, f1, f2):
    return f"{t0}/((1 + j(frequency/{f1}))*(1 + j(frequency/{f2})))"


def two_pole_answer(t0, f1, f2):
    """Crossover and phase margin of t0/((1+jf/f1)(1+jf/f2)) in closed form."""
    a, b, c = 1 / (f1 * f2) ** 2, 1 / f1**2 + 1 / f2**2, 1 - t0**2
    crossing = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    return crossing, 180 - np.degrees(np.arctan(crossing / f1) + np.arctan(crossing / f2))


def margin(gain, folder):
    deck = folder / "margin.sp"
    deck.write_text(DECK.format(gain=gain, margin=MARGIN))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = dict(re.findall(r"^(pm|ugf|pm_ok) = (\S+)$", result.stdout, re.MULTILINE))
    assert set(figures) == {"pm", "ugf", "pm_ok"}, result.stdout
    return float(figures["ugf"]), float(figures["pm"]), float(figures["pm_ok"]) == 1


def test_two_pole_margin_in_closed_form(tmp_path):
    ugf, pm, ok = margin(two_pole(1000, 10, 10e3), tmp_path)
    expected_ugf, expected_pm = two_pole_answer(1000, 10, 10e3)
    assert ok
    assert expected_pm == pytest.approx(51.9, abs=0.1)
    assert ugf == pytest.approx(expected_ugf, rel=0.01)
    assert pm == pytest.approx(expected_pm, abs=0.3)


def test_second_pole_twice_as_high_moves_the_margin(tmp_path):
    low = margin(two_pole(1000, 10, 10e3), tmp_path)[1]
    high = margin(two_pole(1000, 10, 20e3), tmp_path)[1]
    assert high == pytest.approx(two_pole_answer(1000, 10, 20e3)[1], abs=0.3)
    assert high - low > 10


def test_positive_feedback_fails(tmp_path):
    assert not margin("-" + two_pole(1000, 10, 10e3), tmp_path)[2]


def test_loop_below_unity_fails(tmp_path):
    assert not margin(two_pole(0.5, 10, 10e3), tmp_path)[2]


def test_phase_that_wraps_gives_a_negative_margin(tmp_path):
    delay = 1e-4
    ugf, pm, ok = margin(two_pole(1000, 10, 1e9) + f"*exp(-j(2*pi*frequency*{delay}))", tmp_path)
    expected = 180 - np.degrees(np.arctan(ugf / 10)) - 360 * ugf * delay
    assert ok
    assert expected < 0
    assert pm == pytest.approx(expected, abs=0.5)


def biquad(numerator_damping, pole_damping, centre):
    s = f"j(frequency/{centre})"
    return f"(({s})^2 + 2*{numerator_damping}*{s} + 1)/(({s})^2 + 2*{pole_damping}*{s} + 1)"


@pytest.mark.parametrize("numerator_damping, pole_damping, centre, least", [
    (0.15, 0.6, 4e4, "first"),      # a notch takes the gain below 0 db and back above it
    (0.6, 0.08, 2.5e5, "last"),     # a peak lifts the gain above 0 db again after the first crossing
])
def test_least_of_three_crossings(tmp_path, numerator_damping, pole_damping, centre, least):
    ugf, pm, ok = margin(f"1e4/(1 + j(frequency/10))*" + biquad(numerator_damping, pole_damping, centre), tmp_path)
    frequency = np.logspace(2, 9, 700001)
    s = 1j * frequency / centre
    t = 1e4 / (1 + 1j * frequency / 10) * (s * s + 2 * numerator_damping * s + 1) / (s * s + 2 * pole_damping * s + 1)
    phase = np.degrees(np.unwrap(np.angle(t)))
    steps = np.flatnonzero(np.diff(np.sign(np.abs(t) - 1)) != 0)
    margins = [180 + phase[k] for k in steps]
    assert len(margins) == 3
    assert min(margins) == (margins[0] if least == "first" else margins[-1])
    assert ok
    # 20 points a decade against the fine grid's crossings
    assert pm == pytest.approx(min(margins), abs=2)
    assert ugf == pytest.approx(frequency[steps[int(np.argmin(margins))]], rel=0.02)
