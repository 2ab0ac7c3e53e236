import pytest

from subvolt.merge import merge

HEAD = [".subckt top a b c vss", ".ends"]


def body(lines):
    return [HEAD[0]] + lines + [HEAD[1]]


def test_parallel_devices_fold_into_m():
    lines, merged, dropped = merge(body([
        "X0 a b c vss sg13_lv_nmos ad=1p as=2p w=0.15u l=4u",
        "X1 c b a vss sg13_lv_nmos ad=2p as=1p w=0.15u l=4u",
        "X2 a b c vss sg13_lv_nmos ad=1p as=2p w=0.15u l=4u",
        "C0 a vss 1f",
    ]))
    assert merged == 2 and dropped == 0
    mos = [line for line in lines if line.startswith("X")]
    assert mos == ["X0 a b c vss sg13_lv_nmos ad=1p as=2p w=0.15u l=4u m=3"]
    assert "C0 a vss 1f" in lines


def test_unequal_devices_stay_apart():
    lines, merged, _ = merge(body([
        "X0 a b c vss sg13_lv_nmos w=0.15u l=4u",
        "X1 a b c vss sg13_lv_nmos w=0.3u l=4u",
        "X2 a c b vss sg13_lv_nmos w=0.15u l=4u",
    ]))
    assert merged == 0
    assert sum(line.startswith("X") for line in lines) == 3


def test_shorted_dummy_dropped():
    lines, _, dropped = merge(body([
        "X0 a b c vss sg13_lv_nmos w=0.15u l=4u",
        "X1 vss vss cap_cmim l=12.8u w=12.8u",
        "X2 a vss cap_cmim l=12.8u w=12.8u",
    ]))
    assert dropped == 1
    assert "X2 a vss cap_cmim l=12.8u w=12.8u" in lines


def test_no_transistor_fails():
    with pytest.raises(ValueError):
        merge(body(["C0 a vss 1f"]))


def test_existing_m_fails():
    with pytest.raises(ValueError):
        merge(body(["X0 a b c vss sg13_lv_nmos w=0.15u l=4u m=2"]))


def test_garbled_parameter_fails():
    with pytest.raises(ValueError):
        merge(body(["X0 a b c vss sg13_lv_nmos w=0.15u l4u"]))
