from pathlib import Path

import pytest

from knitratio import gatelevel
from knitratio.gatelevel import GateLevelError

HEADER = """(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "knitratio_sequencer")
 (DIVIDER .)
 (VOLTAGE 1.200::1.200)
 (PROCESS "1.000::1.000")
 (TEMPERATURE 25.000::25.000)
 (TIMESCALE 1ns)
"""

MUX = """ (CELL
  (CELLTYPE "sg13g2_mux2_1")
  (INSTANCE _072_)
  (DELAY
   (ABSOLUTE
    (IOPATH A0 X (0.130:0.130:0.130) (0.137:0.137:0.137))
    (COND A0 == 1'b1 & A1 == 1'b0
     (IOPATH S X (0.153:0.153:0.153) (0.185:0.185:0.185)))
    (IOPATH S X (0.118:0.118:0.118) (0.152:0.152:0.152))
    (COND (A1 == 1'b0 && A2 == 1'b1)
     (IOPATH B1 Y (0.085:0.085:0.086) (0.045:0.046:0.047)))
   )
  )
 )
)
"""


def test_header_triples_get_their_typical_value():
    text = gatelevel.for_icarus(HEADER + MUX)
    assert " (VOLTAGE 1.200:1.200:1.200)" in text
    assert " (TEMPERATURE 25.000:25.000:25.000)" in text


def test_conditional_paths_are_left_out_and_the_plain_ones_kept():
    text = gatelevel.for_icarus(HEADER + MUX)
    assert "COND" not in text
    assert "(IOPATH S X (0.118:0.118:0.118) (0.152:0.152:0.152))" in text
    assert "(IOPATH A0 X (0.130:0.130:0.130) (0.137:0.137:0.137))" in text
    assert "0.153" not in text and "(IOPATH B1 Y" not in text


def test_negative_temperature_gets_its_typical_value():
    text = gatelevel.for_icarus(HEADER.replace("25.000::25.000", "-40.000::-40.000") + MUX)
    assert " (TEMPERATURE -40.000:-40.000:-40.000)" in text
    assert "::" not in text.replace('"1.000::1.000"', "")


def test_unknown_cond_form_fails():
    with pytest.raises(GateLevelError, match="COND"):
        gatelevel.for_icarus(HEADER + "    (COND A (IOPATH A Y (1:1:1) (1:1:1)))\n")


def test_equal_traces_agree():
    trace = ["0 1 0 0 0", "1 1 0 0 0", "2 0 1 0 0"]
    assert gatelevel.compare(trace, list(trace)) is None


def test_first_differing_clock_is_named():
    rtl = ["0 1 0 0 0", "1 0 1 0 0", "2 1 0 0 1"]
    gate = ["0 1 0 0 0", "1 0 1 1 0", "2 1 0 0 0"]
    assert gatelevel.compare(rtl, gate) == ("1 0 1 0 0", "1 0 1 1 0")


def test_a_shorter_trace_differs():
    rtl = ["0 1 0 0 0", "1 0 1 0 0"]
    assert gatelevel.compare(rtl, rtl[:1]) == ("2 clocks", "1 clocks")


def test_known_notes_pass_and_anything_else_is_unexpected():
    text = "\n".join([
        "sg13g2_stdcell.v:852: warning: Timing checks are not supported. Delayed reference and data signals "
        "become copies of the original reference and data signals.",
        "SDF WARNING: sequencer.sdf:1922: TIMINGCHECK not supported.",
        "VCD info: dumpfile frame.vcd opened for output.",
        "frame: 128 ramps in 432000.0 ns from 1761.0 ns, 0 clocks with FAULT after a ramp, sel 0",
        "tb.sv:139: $finish called at 433761000 (1ps)",
    ])
    assert gatelevel.unexpected(text) == []
    assert gatelevel.unexpected(text + "\nSDF ERROR: sequencer.sdf:374: Invalid/malformed COND") == [
        "SDF ERROR: sequencer.sdf:374: Invalid/malformed COND"]
    assert gatelevel.unexpected("Error: Could not find net. Did you run iverilog with '-ginterconnect'?")


def fake_run(tmp_path, monkeypatch, gate_trace, vcd=True):
    """main() on a fake flow run, with the tools replaced so that the checks between them are what runs."""
    results = tmp_path / "results" / gatelevel.PLATFORM / gatelevel.DESIGN / "base"
    results.mkdir(parents=True)
    for name in ("6_final.v", "6_final.spef"):
        (results / name).write_text("")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))

    def run(command, log, cwd, env=None):
        if command[0] == "sta" and command[-1].endswith("sdf.tcl"):
            assert env["LIBERTY"] == gatelevel.LIBERTY["typical"]
            Path(env["SDF"]).write_text(HEADER + MUX)
        return "Annotated 10 pin activities.\n"

    def simulate(folder, name, sources, defines=()):
        if name == "gate" and vcd:
            (folder / "frame.vcd").write_text("$enddefinitions $end\n#0\n")
        return (["0 1 0 0 0", "1 0 1 0 0"] if name == "rtl" else gate_trace), 432000.0, 1761.0 + (name == "gate")

    monkeypatch.setattr(gatelevel, "run", run)
    monkeypatch.setattr(gatelevel, "simulate", simulate)
    return gatelevel.main([str(tmp_path)])


def test_agreeing_runs_pass(tmp_path, monkeypatch):
    assert fake_run(tmp_path, monkeypatch, ["0 1 0 0 0", "1 0 1 0 0"]) == 0


def test_netlist_that_differs_from_the_rtl_fails(tmp_path, monkeypatch, capsys):
    assert fake_run(tmp_path, monkeypatch, ["0 1 0 0 0", "1 1 0 0 0"]) == 1
    assert "differ from the RTL" in capsys.readouterr().err


def test_missing_vcd_fails(tmp_path, monkeypatch, capsys):
    assert fake_run(tmp_path, monkeypatch, ["0 1 0 0 0", "1 0 1 0 0"], vcd=False) == 1
    assert "no VCD" in capsys.readouterr().err


# SDF at each corner

@pytest.mark.parametrize("corner", ["slow", "typical", "fast"])
def test_sdf_at_each_corner(tmp_path, monkeypatch, corner):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))

    def run(command, log, cwd, env=None):
        assert env["LIBERTY"] == gatelevel.LIBERTY[corner]
        Path(env["SDF"]).write_text(HEADER.replace("25.000::25.000", "-40.000::-40.000") + MUX)
        return ""

    monkeypatch.setattr(gatelevel, "run", run)
    sdf = gatelevel.write_sdf(tmp_path / "results", tmp_path, corner)
    assert sdf == tmp_path / f"sequencer_{corner}.sdf"
    assert "COND" not in sdf.read_text() and "(TEMPERATURE -40.000:-40.000:-40.000)" in sdf.read_text()


def test_no_sdf_written_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    (tmp_path / "sequencer_slow.sdf").write_text("from an earlier run")
    monkeypatch.setattr(gatelevel, "run", lambda command, log, cwd, env=None: "")
    with pytest.raises(GateLevelError, match="no SDF at the slow corner"):
        gatelevel.write_sdf(tmp_path / "results", tmp_path, "slow")


def test_sdf_without_flow_home_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(GateLevelError, match="FLOW_HOME"):
        gatelevel.write_sdf(tmp_path / "results", tmp_path, "fast")
