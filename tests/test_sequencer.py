import pytest

from knitratio import sequencer
from knitratio.sequencer import BenchError

FINISH = "rtl/bench/knitratio_sequencer_tb.sv:340: $finish called at 2034437500 (1ps)\n"


def output(*lines):
    return "".join(f"{line}\n" for line in lines) + FINISH


def test_summary_gives_figure_and_clocks():
    text = output("case drawn_ramps: 2 mismatches", "failures = 2 (16275 clocks checked)")
    assert sequencer.summary(text, "failures") == (2, 16275)


def test_missing_summary_fails():
    with pytest.raises(BenchError, match="found 0"):
        sequencer.summary(output("case drawn_ramps: 0 mismatches"), "failures")


def test_garbled_number_fails():
    with pytest.raises(BenchError, match="unreadable"):
        sequencer.summary(output("failures = 1x (16275 clocks checked)"), "failures")


def test_two_summaries_fail():
    with pytest.raises(BenchError, match="found 2"):
        sequencer.summary(output("failures = 0 (100 clocks checked)", "failures = 0 (100 clocks checked)"), "failures")


def test_fatal_line_fails():
    with pytest.raises(BenchError, match="stopped"):
        sequencer.summary(output("FATAL: tb.sv:352: the cases ran past 20000 clocks", "failures = 0 (20000 clocks checked)"), "failures")


def test_missing_finish_fails():
    with pytest.raises(BenchError, match="finish"):
        sequencer.summary("unknown_outputs = 0 (15595 clocks checked)\n", "unknown_outputs")


def test_benches_pass_on_the_product(tmp_path, capsys):
    assert sequencer.main([str(tmp_path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert figures == {"failures": "0", "unknown_outputs": "0"}
