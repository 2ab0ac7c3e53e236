import pytest

from subvolt import spicerun

HEADER = """.lib /kit/models/cornerMOSlv.lib mos_ss
.lib /kit/models/cornerMOShv.lib mos_ss
.lib /kit/models/cornerCAP.lib cap_wcs
.option seed=1 method=gear reltol=1e-4
.temp 0
"""


def test_a_mismatch_header_takes_the_mismatch_sections_and_the_seed():
    text = spicerun.mismatch_header(HEADER, 3)
    assert "cornerMOSlv.lib mos_ss_mismatch\n" in text
    assert "cornerMOShv.lib mos_ss_mismatch\n" in text
    assert "cap_wcs\n" in text
    assert ".option seed=3 method=gear" in text


def test_a_header_without_a_corner_section_or_seed_fails():
    with pytest.raises(spicerun.SpiceError):
        spicerun.mismatch_header(HEADER.replace("mos_ss", "mos_nokit"), 1)
    with pytest.raises(spicerun.SpiceError):
        spicerun.mismatch_header(HEADER.replace("seed=1 ", ""), 1)
    with pytest.raises(ValueError):
        spicerun.mismatch_header(HEADER, 0)


def test_analysis_seconds_and_printed_values():
    log = "Total analysis time (seconds) = 12.5\nx = 1\nx = -2.5e-3\n"
    assert spicerun.analysis_seconds(log) == 12.5
    assert spicerun.printed(log, "x") == -2.5e-3
    with pytest.raises(spicerun.SpiceError):
        spicerun.analysis_seconds("Total elapsed time (seconds) = 3\n")
    with pytest.raises(spicerun.SpiceError):
        spicerun.printed(log, "y")


def test_bench_main_prints_scalars_and_fails_on_a_bad_run(monkeypatch, capsys, tmp_path):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert spicerun.bench_main(lambda folder: {"gain": 1.0}) == 1
    assert "gain" not in capsys.readouterr().out

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert spicerun.bench_main(lambda folder: {"gain": 0.99, "samples": [0.1, 0.2]}) == 0
    assert capsys.readouterr().out == "gain = 0.99\n"

    def bad_run(folder):
        raise spicerun.SpiceError("b2e falls 3 times")

    assert spicerun.bench_main(bad_run) == 1
    assert "b2e falls 3 times" in capsys.readouterr().err


def test_a_deck_that_fails_raises(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* empty\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* empty\n")
    with pytest.raises(spicerun.SpiceError):
        spicerun.run(tmp_path / "run", "broken", "x1 a b nokit_cell\n.op\n", header, netlist)


def test_each_keeps_order_and_raises_after_all_end():
    import time

    ended = []

    def work(item):
        time.sleep(0.05 * (3 - item))
        ended.append(item)
        if item == 1:
            raise spicerun.SpiceError("run 1 failed")
        return item * 10

    assert spicerun.each(lambda item: item * 10, [3, 1, 2]) == [30, 10, 20]
    with pytest.raises(spicerun.SpiceError, match="run 1"):
        spicerun.each(work, [0, 1, 2])
    assert sorted(ended) == [0, 1, 2]
