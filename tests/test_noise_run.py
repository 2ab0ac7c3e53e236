import numpy as np
import pytest

from subvolt import noise_run
from subvolt.netcap import net_caps
from subvolt.spicerun import SpiceError

CASES = __import__("pathlib").Path(__file__).parent / "cases"

NETLIST = """* two cells that share net names
.subckt int2 x1p x1n sp
C1 sp 0 100f
.ends
.subckt int1 sp sn h1p h1p_b o1p x1n cfp cfn
Cw7 cfp 0 150f
Cw8 cfp sp 20f
Cw9 cfn 0 170f
Cw10 cfn sn 30f
Cw11 cfn x1n 10f
Cw1 sp 0 10f
Cw2 sp sn 2f
Cw3 h1p vss 3f
Cw4 h1p h1p_b 7f
Cw5 h1p_b o1p 5f
Cw6 o1p x1n
+ 4f
X1 sp h1p cap_cmim l=12.8u w=12.8u
.ends
"""

LOG = """Using SPARSE 1.3 as Direct Linear Solver
supply_v = 0.4
phase2_x1_cm = 0.168
phase1_h1_cm = 0.167
phase1_x2_cm = 0.167
int1_var_v2 = 7.4e-08
a1_var_v2 = 2.8e-08
a3_var_v2 = 3.5e-07
"""


def test_the_int1_subcircuit_alone():
    lines = noise_run.subcircuit(NETLIST, "int1")
    assert lines[0].startswith(".subckt int1")
    ground, coupled = net_caps(lines)
    assert ground["sp"] == pytest.approx(10e-15, rel=1e-6, abs=0)
    assert coupled["o1p"]["x1n"] == pytest.approx(4e-15, rel=1e-6, abs=0)
    with pytest.raises(SpiceError):
        noise_run.subcircuit(NETLIST, "latch")


def test_a_joined_node_leaves_out_its_inner_couplings():
    ground, coupled = net_caps(noise_run.subcircuit(NETLIST, "int1"))
    assert noise_run.node_capacitance(ground, coupled, ("sp",)) == pytest.approx(32e-15, rel=1e-6, abs=0)
    assert noise_run.node_capacitance(ground, coupled, ("h1p", "h1p_b", "o1p")) == pytest.approx(7e-15, rel=1e-6, abs=0)
    assert noise_run.node_capacitance(ground, coupled, ("h1p", "h1p_b")) == pytest.approx(8e-15, rel=1e-6, abs=0)
    with pytest.raises(SpiceError):
        noise_run.node_capacitance(ground, coupled, ("sp", "m1p"))


def test_held_plates_leave_out_their_coupling_to_the_summing_node():
    assert noise_run.held_plate_f(NETLIST) == pytest.approx(0.5 * (150e-15 + 180e-15), rel=1e-6, abs=0)
    assert noise_run.in_series(4e-12, 4e-12) == pytest.approx(2e-12, rel=1e-6, abs=0)
    assert noise_run.in_series(4e-12, 0.16e-12) == pytest.approx(0.1538e-12, rel=1e-3)


def test_node_figures_add_the_units_and_take_the_mean_of_the_sides(monkeypatch):
    nodes = {"sum": (("sp",), ("sp",), 22), "a1": (("h1p", "h1p_b", "o1p"), ("h1p", "h1p_b"), 18)}
    monkeypatch.setattr(noise_run, "NODES", nodes)
    found = noise_run.node_figures(NETLIST, 0.25e-12)
    assert found["sum"] == pytest.approx(22 * 0.25e-12 + 32e-15, rel=1e-6, abs=0)
    assert found["a1"] == pytest.approx(18 * 0.25e-12 + 7.5e-15, rel=1e-6, abs=0)


def gain_curve(frequency, flat, low_peak=20.0, crossover=5e3):
    """A gain flat at flat between a peak near low_peak and another at crossover."""
    return flat * (1 + (low_peak / frequency) ** 2 + (frequency / crossover) ** 2)


@pytest.mark.parametrize("flat, crossover", [(0.124, 5e3), (0.062, 1e4)])
def test_gain_at_its_flat_part(flat, crossover):
    frequency = 10 ** np.arange(1, 5.01, 0.1)
    gain, at = noise_run.flat_gain(frequency, gain_curve(frequency, flat, crossover=crossover))
    assert gain == pytest.approx(flat, rel=0.01)
    assert 100 < at < crossover


def test_a_gain_without_a_flat_part_fails():
    frequency = 10 ** np.arange(1, 5.01, 0.1)
    with pytest.raises(SpiceError):
        noise_run.flat_gain(frequency, 0.1 * frequency / 1e5)
    with pytest.raises(SpiceError):
        noise_run.flat_gain(frequency, 0.1 * 1e5 / frequency)


def test_ac_table(tmp_path):
    frequency = 10 ** np.arange(1, 5.01, 0.1)
    unit = 0.248e-12 * (1 + 0.01 * np.log10(frequency / 1e3))
    path = tmp_path / "int1_ac.txt"
    np.savetxt(path, np.column_stack([frequency, gain_curve(frequency, 0.124), frequency, unit]))
    read = noise_run.read_ac(path)
    assert noise_run.unit_capacitance(read[0], read[2]) == pytest.approx(0.248e-12, rel=1e-6)
    np.savetxt(path, np.column_stack([frequency, gain_curve(frequency, 0.124)]))
    with pytest.raises(SpiceError):
        noise_run.read_ac(path)
    with pytest.raises(SpiceError):
        noise_run.read_ac(tmp_path / "absent.txt")
    with pytest.raises(SpiceError):
        noise_run.read_ac(CASES / "garbled_waveform.txt")


def test_log_checks():
    assert noise_run.check_log(LOG)["a3_var_v2"] == pytest.approx(3.5e-7, rel=1e-6, abs=0)
    with pytest.raises(SpiceError):
        noise_run.check_log(LOG.replace("Using SPARSE 1.3", "Using KLU"))
    with pytest.raises(SpiceError):
        noise_run.check_log(LOG.replace("a1_var_v2 = 2.8e-08\n", ""))
    with pytest.raises(SpiceError):
        noise_run.check_log(LOG.replace("phase1_x2_cm = 0.167", "phase1_x2_cm = 0.39"))
    with pytest.raises(SpiceError):
        noise_run.check_log(LOG.replace("phase2_x1_cm = 0.168", "phase2_x1_cm = 0.02"))
