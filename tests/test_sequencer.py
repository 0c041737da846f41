import subprocess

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


def test_known_sdf_notes_pass():
    text = output("SDF WARNING: /run/sequencer_slow.sdf:1946: TIMINGCHECK not supported.",
                  "failures = 0 (22641 clocks checked)")
    assert sequencer.summary(text, "failures") == (0, 22641)


def test_sdf_error_fails():
    text = output("SDF ERROR: /run/sequencer_fast.sdf:10: Chosen value not defined.",
                  "failures = 0 (22641 clocks checked)")
    with pytest.raises(BenchError, match="not read cleanly"):
        sequencer.summary(text, "failures")


# the benches on the product's RTL, one FRAME setting at a time

@pytest.mark.parametrize("setting", sorted(sequencer.SETTINGS))
def test_benches_pass_on_the_rtl(tmp_path, setting):
    for figure in sequencer.BENCHES:
        value, clocks = sequencer.run(tmp_path, figure, setting)
        assert value == 0 and clocks > 15000


def rtl_as_netlist(monkeypatch, options):
    monkeypatch.setattr(sequencer.gatelevel, "gate_level", lambda results, sdf: (
        [sequencer.DESIGN], [*options, "-DGATE_LEVEL", f'-DSDF="{sdf}"']))


def test_missing_sdf_fails_the_run(tmp_path):
    with pytest.raises(BenchError, match="no SDF"):
        sequencer.run(tmp_path, "unknown_outputs", 0b00, "slow", tmp_path, tmp_path / "missing.sdf")


def test_unreadable_sdf_fails_the_run(tmp_path, monkeypatch):
    rtl_as_netlist(monkeypatch, ["-gspecify"])
    (tmp_path / "garbled.sdf").write_text("(DELAYFILE (SDFVERSION\n")
    with pytest.raises(BenchError, match="SDF"):
        sequencer.run(tmp_path, "unknown_outputs", 0b00, "slow", tmp_path, tmp_path / "garbled.sdf")


def test_sdf_dropped_at_compile_fails_the_run(tmp_path, monkeypatch):
    rtl_as_netlist(monkeypatch, [])
    (tmp_path / "any.sdf").write_text("")
    with pytest.raises(BenchError, match="Omitting"):
        sequencer.run(tmp_path, "unknown_outputs", 0b00, "slow", tmp_path, tmp_path / "any.sdf")


# runs and totals, with the simulations and the flow replaced

def fake_bench(monkeypatch, tmp_path, broken=None):
    def run(folder, figure, setting, corner=None, results=None, sdf=None):
        if (figure, setting, corner) == broken:
            raise BenchError("vvp exited with 1")
        return (1 if corner == "slow" and setting == 0b10 else 0), 1000

    monkeypatch.setattr(sequencer, "run", run)
    monkeypatch.setattr(sequencer, "route", lambda folder: tmp_path / "results")
    monkeypatch.setattr(sequencer.gatelevel, "write_sdf", lambda results, folder, corner: tmp_path / f"{corner}.sdf")
    return sequencer.main([str(tmp_path)])


def test_every_run_is_printed_and_summed(tmp_path, monkeypatch, capsys):
    assert fake_bench(monkeypatch, tmp_path) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 2 * 4 * 4 + 2
    assert "knitratio_sequencer_tb, frame 10 (256 ramps), slow SDF: 1 failures in 1000 clocks" in lines
    assert "knitratio_sequencer_reset_tb, frame 11 (4 ramps), RTL: 0 unknown outputs in 1000 clocks" in lines
    assert lines[-2:] == ["failures = 1", "unknown_outputs = 1"]


@pytest.mark.parametrize("broken", [("failures", 0b01, None), ("unknown_outputs", 0b11, "fast")])
def test_a_run_that_fails_fails_the_bench(tmp_path, monkeypatch, capsys, broken):
    assert fake_bench(monkeypatch, tmp_path, broken) == 1
    captured = capsys.readouterr()
    assert " = " not in captured.out
    assert "vvp exited" in captured.err


def test_missing_netlist_fails_the_bench(tmp_path, monkeypatch):
    # a flow that exits cleanly and leaves nothing
    monkeypatch.setattr(sequencer.subprocess, "run", lambda *args, **kwargs: subprocess.CompletedProcess(args, 0))
    with pytest.raises(BenchError, match="6_final.v"):
        sequencer.route(tmp_path / "flow")
