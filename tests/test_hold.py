import math
import re
import subprocess
from pathlib import Path

import pytest

HOLD = Path(__file__).parents[1] / "benches" / "hold.inc"
FIGURES = ("state_pct", "state_neg_pct", "leak_pct", "step_hi_err_pct")

DECK = """hold figures from given readings
v1 a 0 1
r1 a 0 1k
.control
op
{readings}
.include {hold}
if hold_ok
  echo "state_pct = $&state_pct"
  echo "state_neg_pct = $&state_neg_pct"
  echo "leak_pct = $&leak_pct"
  echo "step_hi_err_pct = $&step_hi_err_pct"
else
  echo "error: no hold figures"
  quit 1
end
.endc
.end
"""

VDD = 0.4
STEP = 0.125 * 0.1 * VDD


def clock(x, eps, drift, step):
    """One clock of a state that decays over the whole clock, losing the share eps, takes its charge
    at mid-clock as the bench's int1 does in phase 2, and gains the offset drift spread over the clock."""
    rate = -math.log(1 - eps)
    half = math.exp(-rate / 2)
    return (x * half + step) * half + drift * eps / rate


def readings(first, second, eps, drift, gain_err, vd=VDD):
    """x1 at the bench's five instants: six clocks apart in each hold, three clocks into the step."""
    x = first
    for _ in range(6):
        x = clock(x, eps, drift, 0)
    xa, xb = first, x
    x = second
    for _ in range(6):
        x = clock(x, eps, drift, 0)
    xc, xd = second, x
    for _ in range(3):
        x = clock(x, eps, drift, STEP * (1 + gain_err))
    return dict(xa=xa, xb=xb, xc=xc, xd=xd, xe=x, vd=vd)


def hold(values, folder):
    lines = "\n".join(f"let {name} = {value!r}" for name, value in values.items())
    deck = folder / "hold.sp"
    deck.write_text(DECK.format(readings=lines, hold=HOLD))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=60)
    figures = {name: float(value) for name, value in
               re.findall(r"^(\w+) = ([-+0-9.eE]+)$", result.stdout, re.MULTILINE) if name in FIGURES}
    return result, figures


def figures_of(values, folder):
    result, figures = hold(values, folder)
    assert result.returncode == 0, result.stdout + result.stderr
    assert set(figures) == set(FIGURES), result.stdout
    return figures


# 0.5% a clock with a drift of a quarter of the leak's at the state, and a step 3% short;
# the model's own error against the include's trapezoids is 0.0012 in leak_pct and 0.003 in the step
def test_known_leak_drift_and_step(tmp_path):
    values = readings(0.156, -0.154, 0.005, 2e-4, -0.03)
    figures = figures_of(values, tmp_path)
    assert figures["leak_pct"] == pytest.approx(0.5, abs=0.004)
    assert figures["step_hi_err_pct"] == pytest.approx(-3.0, abs=0.02)
    assert figures["state_pct"] == pytest.approx((values["xa"] + values["xb"]) / 2 / VDD * 100, rel=1e-5)
    assert figures["state_neg_pct"] == pytest.approx((values["xc"] + values["xd"]) / 2 / VDD * 100, rel=1e-5)
    assert 35 < figures["state_pct"] < 40
    assert -40 < figures["state_neg_pct"] < -35


@pytest.mark.parametrize("drift", [-4e-4, 0.0, 4e-4])
def test_offset_drift_cancels(tmp_path, drift):
    figures = figures_of(readings(0.156, -0.154, 0.005, drift, 0.02), tmp_path)
    assert figures["leak_pct"] == pytest.approx(0.5, abs=0.004)
    assert figures["step_hi_err_pct"] == pytest.approx(2.0, abs=0.02)


def test_leak_ten_times_larger(tmp_path):
    figures = figures_of(readings(0.156, -0.154, 0.05, 1e-4, 0.0), tmp_path)
    assert figures["leak_pct"] == pytest.approx(5.0, rel=0.03)


def test_either_sign_first(tmp_path):
    positive_first = figures_of(readings(0.156, -0.150, 0.005, 2e-4, -0.03), tmp_path)
    negative_first = figures_of(readings(-0.150, 0.156, 0.005, 2e-4, -0.03), tmp_path)
    assert negative_first["leak_pct"] == pytest.approx(positive_first["leak_pct"], rel=1e-5)
    assert negative_first["leak_pct"] == pytest.approx(0.5, abs=0.004)
    assert negative_first["step_hi_err_pct"] == pytest.approx(-3.0, abs=0.02)
    for figures in (positive_first, negative_first):
        assert figures["state_pct"] > 35
        assert figures["state_neg_pct"] < -35


@pytest.mark.parametrize("values", [
    dict(xa=0.15, xb=0.15, xc=0.15, xd=0.15, xe=0.15, vd=VDD),          # equal readings, no span
    dict(xa=0.0, xb=0.0, xc=0.0, xd=0.0, xe=0.0, vd=VDD),               # x1 never moved
    dict(xa=0.152, xb=0.150, xc=0.060, xd=0.059, xe=0.074, vd=VDD),     # second state of the same sign
    dict(xa=0.004, xb=0.004, xc=-0.004, xd=-0.004, xe=0.011, vd=VDD),   # states of 1% fs
    {**readings(0.156, -0.154, 0.005, 2e-4, 0.0), "xe": 0.41},          # a reading outside the supply
    {name: 1000 * value for name, value in readings(0.156, -0.154, 0.005, 2e-4, 0.0).items() if name != "vd"}
    | {"vd": VDD},                                                      # readings in mV
    {**readings(0.156, -0.154, 0.005, 2e-4, 0.0), "vd": 0.0},           # no supply
], ids=["equal", "zero", "same_sign", "small", "outside", "millivolts", "no_supply"])
def test_garbled_readings_give_no_figure(tmp_path, values):
    result, figures = hold(values, tmp_path)
    assert result.returncode != 0
    assert figures == {}
    assert "error: no hold figures" in result.stdout


def test_missing_reading_gives_no_figure(tmp_path):
    values = readings(0.156, -0.154, 0.005, 2e-4, 0.0)
    del values["xe"]
    result, figures = hold(values, tmp_path)
    assert result.returncode != 0
    assert figures == {}
