import pytest

from subvolt.netcap import net_caps, value


def test_known_net():
    lines = ["* c", "C1 sp vss 10f", "C2 0 sp 2.5e-15", "C3 sp cfp 4f", "X1 sp cfp cap_cmim"]
    ground, coupled = net_caps(lines)
    assert ground["sp"] == pytest.approx(12.5e-15, rel=1e-6, abs=0)
    assert coupled["sp"]["cfp"] == pytest.approx(4e-15, rel=1e-6, abs=0)
    assert coupled["cfp"]["sp"] == pytest.approx(4e-15, rel=1e-6, abs=0)


def test_units():
    assert value("1.5p") == pytest.approx(1.5e-12, rel=1e-6, abs=0)
    assert value("3fF") == pytest.approx(3e-15, rel=1e-6, abs=0)
    assert value("2e-15") == pytest.approx(2e-15, rel=1e-6, abs=0)


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        net_caps(["C1 sp vss ten"])


def test_short_line_fails():
    with pytest.raises(ValueError):
        net_caps(["C1 sp"])


def test_no_capacitor_fails():
    with pytest.raises(ValueError):
        net_caps(["X1 a b cap_cmim", "* nothing"])
