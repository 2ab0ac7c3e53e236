import re
from pathlib import Path

import pytest

from subvolt import cic_bench

FAIL = re.compile(r"fail: \S.*")
UNKNOWN = re.compile(r"unknown: \S.*, bits=([1-9]\d*)")
CASES = Path(__file__).parent / "cases"


def test_failures_are_counted_from_the_summary_and_agree_with_the_miss_lines():
    text = ("fail: clock 200, data 0, expected 262144\n"
            "fail: clock 264, valid 0, expected 1 (256 bits since the start)\n"
            "checks = 300\nwords = 4\nfailures = 2\n")
    value, counts, misses = cic_bench.summary(text, "failures", FAIL, ("checks", "words"))
    assert value == 2
    assert counts == {"checks": 300, "words": 4, "failures": 2}
    assert len(misses) == 2
    assert cic_bench.summary("checks = 9\nwords = 1\nfailures = 0\n", "failures", FAIL, ("checks", "words"))[0] == 0


def test_unknown_outputs_add_the_bits_of_each_line():
    text = ("unknown: u_low, clock 3 after the falling edge, data xxx valid x, bits=20\n"
            "unknown: u_high, clock 3 after the falling edge, data 0x0 valid 0, bits=1\n"
            "checks = 8\nunknown_outputs = 21\n")
    assert cic_bench.summary(text, "unknown_outputs", UNKNOWN, ("checks",))[0] == 21
    with pytest.raises(cic_bench.BenchError):
        cic_bench.summary(text.replace("= 21", "= 20"), "unknown_outputs", UNKNOWN, ("checks",))


@pytest.mark.parametrize("text", [
    "",
    "checks = 300\nwords = 4\n",
    "checks = 300\nwords = 4\nfailures = two\n",
    "checks = 300\nwords = 4\nfailures = 1\n",
    "fail: clock 1, data 3, expected 4\nchecks = 300\nwords = 4\nfailures = 0\n",
    "checks = 300\nwords = 4\nfailures = 0\nfailures = 0\n",
    "checks = 300\nwords = 4\nfailures = 0\nchecks = 300\n",
    "checks = 300\nwords = 4\nwarning: no clock\nfailures = 0\n",
    "checks = 300\nwords = 4\nmismatches = 0\nfailures = 0\n",
    "checks = 0\nwords = 4\nfailures = 0\n",
    "checks = 300\nfailures = 0\n",
])
def test_a_garbled_or_missing_summary_fails(text):
    with pytest.raises(cic_bench.BenchError):
        cic_bench.summary(text, "failures", FAIL, ("checks", "words"))


@pytest.mark.parametrize("case", ["cic_bench_unfinished", "cic_bench_broken", "cic_bench_fatal"])
def test_a_bench_that_does_not_compile_or_finish_fails(case, tmp_path):
    with pytest.raises(cic_bench.BenchError):
        text = cic_bench.simulate(tmp_path, case, (str(CASES / f"{case}.sv"),))
        cic_bench.summary(text, "failures", FAIL, ("checks",))


def test_a_missing_simulator_fails_with_no_figure(monkeypatch, capsys, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("PATH", str(tmp_path))
    assert cic_bench.main() == 1
    out = capsys.readouterr().out
    assert "failures" not in out and "unknown_outputs" not in out


def test_the_decimator_passes_its_bench_and_reset_test(monkeypatch, capsys, tmp_path):
    monkeypatch.chdir(Path(__file__).parents[1])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert cic_bench.main() == 0
    assert capsys.readouterr().out == "failures = 0\nunknown_outputs = 0\n"
