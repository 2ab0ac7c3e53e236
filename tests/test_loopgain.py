from pathlib import Path

import numpy as np
import pytest

from subvolt import loopgain

CASES = Path(__file__).parent / "cases"
FREQUENCY = np.logspace(-1, 8, 721)


def two_pole(t0, f1, f2, frequency=FREQUENCY):
    return t0 / ((1 + 1j * frequency / f1) * (1 + 1j * frequency / f2))


def two_pole_answer(t0, f1, f2):
    """Crossover and phase margin of t0/((1+jf/f1)(1+jf/f2)) in closed form."""
    a, b, c = 1 / (f1 * f2) ** 2, 1 / f1**2 + 1 / f2**2, 1 - t0**2
    crossing = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    return crossing, 180 - np.degrees(np.arctan(crossing / f1) + np.arctan(crossing / f2))


def test_two_pole_margin_in_closed_form():
    ugf, margin = loopgain.crossover(FREQUENCY, two_pole(1000, 10, 10e3))
    expected_ugf, expected_margin = two_pole_answer(1000, 10, 10e3)
    assert expected_margin == pytest.approx(51.9, abs=0.1)
    assert ugf == pytest.approx(expected_ugf, rel=0.01)
    assert margin == pytest.approx(expected_margin, abs=0.3)


def test_second_pole_twice_as_high_moves_the_margin():
    low = loopgain.crossover(FREQUENCY, two_pole(1000, 10, 10e3))[1]
    high = loopgain.crossover(FREQUENCY, two_pole(1000, 10, 20e3))[1]
    assert high == pytest.approx(two_pole_answer(1000, 10, 20e3)[1], abs=0.3)
    assert high - low > 10


def test_positive_feedback_fails():
    with pytest.raises(ValueError, match="not negative feedback"):
        loopgain.crossover(FREQUENCY, -two_pole(1000, 10, 10e3))


def test_phase_that_wraps_gives_a_negative_margin():
    delay = 1e-4
    gain = two_pole(1000, 10, 1e9) * np.exp(-2j * np.pi * FREQUENCY * delay)
    ugf, margin = loopgain.crossover(FREQUENCY, gain)
    expected = 180 - np.degrees(np.arctan(ugf / 10)) - 360 * ugf * delay
    assert expected < 0
    assert margin == pytest.approx(expected, abs=0.5)


def test_loop_that_never_crosses_fails():
    with pytest.raises(ValueError, match="never falls"):
        loopgain.crossover(FREQUENCY, np.full(FREQUENCY.shape, 10 + 0j))
    with pytest.raises(ValueError, match="below 0 dB"):
        loopgain.crossover(FREQUENCY, two_pole(0.5, 10, 10e3))


def finite_impedance_runs(gain, ratio):
    """Voltage and current runs of a break in front of a load z_l, driven by -gain v_x through z_o = ratio z_l."""
    z_load = 1e6
    z_out = ratio * z_load
    v_load = 1 / (1 + gain + ratio)
    voltage = [v_load, v_load - 1, -v_load / z_load]
    node = z_out / (1 + gain + ratio)
    current = [node, node, -node / z_load]
    return voltage, current


def test_tian_recovers_a_known_loop():
    gain = two_pole(1000, 10, 10e3)
    ratio = 0.3 * (1 + 1j * FREQUENCY / 1e4)
    voltage, current = finite_impedance_runs(gain, ratio)
    tv = loopgain.voltage_return_ratio(voltage[0], voltage[1])
    ti = loopgain.current_return_ratio(current[2])
    assert np.allclose(tv, gain + ratio)
    assert np.allclose(loopgain.tian(tv, ti), gain / (1 + ratio))
    assert not np.allclose(tv, gain / (1 + ratio))


def test_differential_pair_of_runs():
    gain = two_pole(1000, 10, 10e3)
    voltage, current = finite_impedance_runs(gain, 0.3)
    half = lambda run, sign: [sign * 0.5 * value for value in run]
    runs = [(FREQUENCY, half(voltage, 1) + half(voltage, -1)), (FREQUENCY, half(current, 1) + half(current, -1))]
    frequency, loop = loopgain.loop_gain(*runs, signs=(1, -1))
    assert np.allclose(loop, gain / 1.3)
    with pytest.raises(loopgain.SimulationError, match="alter"):
        loopgain.loop_gain(*runs, signs=(1, 1))


def test_worst_margin_in_either_order():
    assert loopgain.worst({"cm_a1": 60.0, "cm_a2": 50.0, "cm_a3": 70.0}) == ("cm_a2", 50.0)
    assert loopgain.worst({"cm_a3": 70.0, "cm_a2": 50.0, "cm_a1": 60.0}) == ("cm_a2", 50.0)
    assert loopgain.worst({"cm_a1": 50.0, "cm_a2": 60.0}) == ("cm_a1", 50.0)
    assert loopgain.worst({"cm_a2": 60.0, "cm_a1": 50.0}) == ("cm_a1", 50.0)


def test_wrdata_file_reads_back(tmp_path):
    path = tmp_path / "run.txt"
    rows = np.column_stack([FREQUENCY, np.ones_like(FREQUENCY), -FREQUENCY, FREQUENCY, 2 * FREQUENCY, 0 * FREQUENCY])
    np.savetxt(path, rows)
    frequency, (first, second) = loopgain.read_wrdata(path, 2)
    assert np.allclose(first, 1 - 1j * FREQUENCY)
    assert np.allclose(second, 2 * FREQUENCY)


def test_missing_or_garbled_output_fails(tmp_path):
    with pytest.raises(loopgain.SimulationError, match="not written"):
        loopgain.read_wrdata(tmp_path / "absent.txt", 3)
    with pytest.raises(loopgain.SimulationError):
        loopgain.read_wrdata(CASES / "garbled_loopgain.txt", 3)
    with pytest.raises(loopgain.SimulationError, match="columns"):
        loopgain.read_wrdata(CASES / "short_loopgain.txt", 3)


NETLIST = """\
.subckt fdamp inp inn outp outn vdda vss vbp
xn5 outp cmb vss vss sg13_lv_nmos w=0.15u l=4u
xp5 outp cmb vdda vbp sg13_lv_pmos w=0.45u l=4u
xn6 outn cmb vss vss sg13_lv_nmos w=0.15u l=4u
xp6 outn cmb vdda vbp sg13_lv_pmos w=0.45u l=4u
.ends fdamp
.subckt int1 a b
xa1 h1p h1n o1p o1n vdda vss vbp fdamp
.ends int1
"""


def test_break_moves_only_the_chosen_terminal():
    blocks = loopgain.parse_blocks(NETLIST + NETLIST)
    loopgain.insert_break(blocks, loopgain.INT1_P)
    loopgain.insert_break(blocks, loopgain.CM)
    int1 = blocks["int1"][1]
    assert int1[0].split()[1:3] == ["h1p_brk", "h1n"]
    assert "vbrk_h1p h1p_brk h1p dc 0 ac 0" in int1
    assert all(line.split()[2] == "cmb_brk" for line in blocks["fdamp"][1][:4])


def test_missing_names_fail():
    blocks = loopgain.parse_blocks(NETLIST)
    with pytest.raises(loopgain.NetlistError, match="xa3"):
        loopgain.move_terminal(blocks, "int1", "xa3", "inp", "s2p", "s2p_brk")
    with pytest.raises(loopgain.NetlistError, match="not in the netlist"):
        loopgain.insert_break(blocks, loopgain.INT2_P)
    with pytest.raises(loopgain.NetlistError, match="not h2p"):
        loopgain.move_terminal(blocks, "int1", "xa1", "inp", "h2p", "h2p_brk")
    with pytest.raises(loopgain.NetlistError, match="list it"):
        loopgain.broken_netlist(NETLIST)
    with pytest.raises(loopgain.NetlistError, match="differently"):
        loopgain.parse_blocks(NETLIST + NETLIST.replace("w=0.15u", "w=0.3u"))


def test_subcircuit_parameter_defaults_survive_the_rewrite():
    scaled = NETLIST.replace("vdda vss vbp\n", "vdda vss vbp units=1\n", 1)
    text = loopgain.broken_netlist(scaled + WHOLE[len(NETLIST):])
    assert ".subckt fdamp inp inn outp outn vdda vss vbp units=1" in text.splitlines()
    assert loopgain.parse_blocks(text)["fdamp"][0] == ["inp", "inn", "outp", "outn", "vdda", "vss", "vbp"]


def test_open_break_puts_an_inductor_in_series():
    blocks = loopgain.parse_blocks(NETLIST)
    loopgain.insert_open_break(blocks, loopgain.INT1_P)
    int1 = blocks["int1"][1]
    assert int1[0] == "xa1 h1p_brk h1n o1p o1n vdda vss vbp fdamp"
    assert "lbrk_h1p h1p_brk h1p 1e12" in int1
    assert not any(line.startswith(("vbrk", "ibrk")) for line in int1)
    with pytest.raises(loopgain.NetlistError, match="already has a break"):
        loopgain.insert_open_break(blocks, loopgain.INT1_P)


def test_open_break_on_a_missing_instance_fails():
    blocks = loopgain.parse_blocks(NETLIST)
    with pytest.raises(loopgain.NetlistError, match="xa9"):
        loopgain.insert_open_break(blocks, loopgain.Break("int1", (("xa9", "inp"),), "h1p"))
    with pytest.raises(loopgain.NetlistError, match="not in the netlist"):
        loopgain.insert_open_break(blocks, loopgain.INT2_P)
    with pytest.raises(loopgain.NetlistError, match="not h2p"):
        loopgain.insert_open_break(blocks, loopgain.Break("int1", (("xa1", "inp"),), "h2p"))


WHOLE = NETLIST + """\
.subckt int2 a b
xa3 s2p s2n x2p x2n vdda vss vbp fdamp
.ends int2
.subckt vinv vinv vdda vss vbp
.ends vinv
.subckt latch a b
.ends latch
"""


def test_opened_breaks_replace_the_sources_of_int1():
    closed = loopgain.parse_blocks(loopgain.broken_netlist(WHOLE))
    opened = loopgain.parse_blocks(loopgain.broken_netlist(WHOLE, opened=loopgain.INT1_OPEN))
    assert "vbrk_h1p h1p_brk h1p dc 0 ac 0" in closed["int1"][1]
    assert not any(line.startswith("lbrk") for line in closed["int1"][1])
    assert {"lbrk_h1p h1p_brk h1p 1e12", "lbrk_h1n h1n_brk h1n 1e12"} <= set(opened["int1"][1])
    assert not any(line.startswith(("vbrk", "ibrk")) for line in opened["int1"][1])
    assert opened["int1"][1][0].split()[1:3] == ["h1p_brk", "h1n_brk"]
    assert "vbrk_cmb cmb_brk cmb dc 0 ac 0" in opened["fdamp"][1]
    assert "vbrk_s2p s2p_brk s2p dc 0 ac 0" in opened["int2"][1]


def test_runs_group_the_loops_by_phase_and_open_breaks():
    groups = loopgain.runs()
    assert list(groups) == ["phase2", "phase2_h1p_h1n", "phase1"]
    assert [loop.name for loop in groups["phase2"][2]] == ["int1"]
    assert [loop.name for loop in groups["phase2_h1p_h1n"][2]] == ["cm_a1", "cm_a2"]
    assert groups["phase2_h1p_h1n"][:2] == (2, loopgain.INT1_OPEN)
    assert [loop.name for loop in groups["phase1"][2]] == ["int2", "cm_a3"]
    wrong = loopgain.Loop("int1", 2, ("xint1",), (loopgain.INT1_P,), (1,), loopgain.INT1_OPEN)
    with pytest.raises(loopgain.NetlistError, match="holds open"):
        loopgain.runs((wrong,))
