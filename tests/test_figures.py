import pytest

from subvolt.figures import print_figures


def test_prints_each_figure(capsys):
    assert print_figures(lambda: {"a_pct": 1.23456789, "n": 3, "slack_ns": 438273.1875}, (ValueError,)) == 0
    assert capsys.readouterr().out.splitlines() == ["a_pct = 1.23457", "n = 3", "slack_ns = 438273"]
    print_figures(lambda: {"slack_ns": 438273.1875}, (ValueError,), digits=10)
    assert capsys.readouterr().out == "slack_ns = 438273.1875\n"


def test_error_prints_no_figure(capsys):
    def broken():
        raise ValueError("garbled line")

    assert print_figures(broken, (ValueError,)) == 1
    printed = capsys.readouterr()
    assert printed.out == "" and "garbled line" in printed.err


def test_other_errors_are_not_caught():
    def broken():
        raise KeyError("x")

    with pytest.raises(KeyError):
        print_figures(broken, (ValueError,))
