import sys

import pytest

import logic

BENCH_LOG = """\
miss: centred: codes equal the reference search's (58, 10) (offset 212.450, ratio 32.00)
searches = 1481
checks = 10182
flips = 9505
fine_code_min = 8
fine_code_max = 54
centred_residual_max = 0.0700
failures = 3
logic bench complete
rtl/tb/jured_ctrl_tb.sv:396: $finish called at 76552844000 (1ps)
"""

RESET_LOG = """\
unknown: cal_rail
samples = 506484
checks = 13
failures = 1
unknown_outputs = 1
reset test complete
"""


def bench(log=BENCH_LOG):
    return logic.summary(log, logic.BENCH_FIGURES, logic.BENCH_END)


def reset(log=RESET_LOG):
    return logic.summary(log, logic.RESET_FIGURES, logic.RESET_END)


def test_summary_known_answer():
    figures = bench()
    assert figures["failures"] == 3
    assert figures["checks"] == 10182
    assert (figures["fine_code_min"], figures["fine_code_max"]) == (8, 54)
    assert figures["centred_residual_max"] == pytest.approx(0.07)
    assert reset()["unknown_outputs"] == 1


def test_run_cut_short_fails():
    with pytest.raises(ValueError, match="closing line"):
        bench(BENCH_LOG.replace("logic bench complete\n", ""))


def test_missing_figure_fails():
    with pytest.raises(ValueError, match="failures printed 0 times"):
        bench(BENCH_LOG.replace("failures = 3\n", ""))
    with pytest.raises(ValueError, match="unknown_outputs printed 0 times"):
        reset(RESET_LOG.replace("unknown_outputs = 1\n", ""))


def test_figure_printed_twice_fails():
    with pytest.raises(ValueError, match="printed 2 times"):
        reset(RESET_LOG.replace("failures = 1\n", "failures = 1\nfailures = 0\n"))


@pytest.mark.parametrize("value", ["", "x", "3 misses", "nan", "inf", "0x10"])
def test_garbled_figure_fails(value):
    with pytest.raises(ValueError):
        bench(BENCH_LOG.replace("failures = 3", f"failures = {value}"))


def test_no_checks_fails():
    with pytest.raises(ValueError, match="no checks"):
        reset(RESET_LOG.replace("checks = 13", "checks = 0"))


def test_totals_add_failures_of_all_runs_and_unknowns_of_the_reset_tests():
    rtl = reset(RESET_LOG.replace("failures = 1", "failures = 5").replace("unknown_outputs = 1", "unknown_outputs = 2"))
    gl = reset(RESET_LOG.replace("failures = 1", "failures = 7").replace("unknown_outputs = 1", "unknown_outputs = 11"))
    figures = logic.totals(bench(), rtl, gl)
    assert figures["failures"] == 3 + 5 + 7
    assert figures["unknown_outputs"] == 2 + 11
    assert (figures["reset_failures_rtl"], figures["reset_failures_gl"]) == (5, 7)
    assert (figures["unknown_outputs_rtl"], figures["unknown_outputs_gl"]) == (2, 11)
    swapped = logic.totals(bench(), gl, rtl)
    assert (swapped["unknown_outputs_rtl"], swapped["unknown_outputs_gl"]) == (11, 2)
    assert swapped["failures"] == figures["failures"]


def test_failed_tool_run_fails(tmp_path):
    with pytest.raises(RuntimeError, match="exit 3"):
        logic.run([sys.executable, "-c", "import sys; sys.exit(3)"], tmp_path, "crash")
    assert (tmp_path / "crash.log").exists()


def test_missing_tool_fails(monkeypatch):
    monkeypatch.setattr(logic.shutil, "which", lambda tool: None if tool == "vvp" else "/usr/bin/" + tool)
    monkeypatch.setattr(sys, "argv", ["logic.py"])
    with pytest.raises(RuntimeError, match="missing tool: vvp"):
        logic.main()
