import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

TIAN = Path(__file__).parents[1] / "benches" / "tian.inc"

# an inverting amplifier of gain a and output resistance rout closes each loop through the break,
# on rin and c at its input, rin near rout so that the current run bears on t as much as the voltage run: t = a*rin/(rin + rout)/(1 + j*2*pi*f*c*(rin || rout))
HALF = """e{side} x{side} 0 l{side} 0 -{gain}
ro{side} x{side} d{side} 1k
ri{side} l{side} 0 2k
c{side} d{side} 0 1n
vb{side} l{side} d{side} dc 0 ac 0{phase}
ib{side} 0 d{side} dc 0 ac 0{phase}
"""

DECK = """tian readout of a known loop
{halves}
.control
op
set runs = ( )
set failed = 0
{steps}
echo "failed = $failed"
set k = 0
foreach run $runs
  setplot $run
  let next = $k + 1
  set k = "$&next"
  wrdata t{{$k}}.txt t
end
.endc
.end
"""

SINGLE = """set vsrc = ( vbp )
set isrc = ( ibp )
set vload = "v(lp)"
set vdrive = "v(dp)"
.include {tian}
"""

DIFFERENTIAL = """set vsrc = ( vbp vbn )
set isrc = ( ibp ibn )
set vload = "v(lp) - v(ln)"
set vdrive = "v(dp) - v(dn)"
.include {tian}
"""


def expected(frequency, gain):
    rin, rout, c = 2e3, 1e3, 1e-9
    return gain * rin / (rin + rout) / (1 + 2j * np.pi * frequency * c * rin * rout / (rin + rout))


def tian(folder, steps, gains=(1000, 1000)):
    halves = HALF.format(side="p", gain=gains[0], phase="") + HALF.format(side="n", gain=gains[1], phase=" 180")
    deck = folder / "tian.sp"
    deck.write_text(DECK.format(halves=halves, steps="".join(step.format(tian=TIAN) for step in steps)))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    failed = re.search(r"^failed = (\d)$", result.stdout, re.MULTILINE)
    assert failed, result.stdout
    if failed.group(1) == "1":
        return True, [], result.stdout
    loops = []
    for k in range(1, len(steps) + 1):
        data = np.loadtxt(folder / f"t{k}.txt")
        loops.append((data[:, 0], data[:, 1] + 1j * data[:, 2]))
    return False, loops, result.stdout


def test_single_ended_loop_in_closed_form(tmp_path):
    failed, [(frequency, t)], _ = tian(tmp_path, [SINGLE], gains=(1000, 10))
    assert not failed
    assert len(frequency) == 221
    assert np.abs(t[0]) == pytest.approx(2000 / 3, rel=1e-4)
    np.testing.assert_allclose(t, expected(frequency, 1000), rtol=1e-5)


def test_differential_loop_in_closed_form(tmp_path):
    failed, [(frequency, t)], _ = tian(tmp_path, [DIFFERENTIAL])
    assert not failed
    np.testing.assert_allclose(t, expected(frequency, 1000), rtol=1e-5)


def test_second_break_after_the_first_sees_no_injection_left_on(tmp_path):
    failed, loops, _ = tian(tmp_path, [DIFFERENTIAL, SINGLE, SINGLE], gains=(1000, 10))
    assert not failed
    for frequency, t in loops[1:]:
        np.testing.assert_allclose(t, expected(frequency, 1000), rtol=1e-5)


def test_break_whose_injection_did_not_take_fails(tmp_path):
    step = SINGLE.replace("( vbp )", "( vbq )")
    failed, _, stdout = tian(tmp_path, [step])
    assert failed
    assert "the voltage across the break is not 1 v" in stdout
