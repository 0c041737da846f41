"""Gate-level simulation of one product frame on the routed sequencer, and its power from that frame's activity.

python3 -m knitratio.gatelevel WORK takes the routed netlist and parasitics of the flow run whose WORK_HOME was
WORK. It writes the netlist's SDF at the typical corner (flow/sdf.tcl), runs the frame bench
(rtl/bench/knitratio_sequencer_frame_tb.sv) in Icarus on the RTL and on the routed netlist with the kit's cell
models and that SDF, requires the two runs' outputs to agree at every clock, and reads the gate-level run's VCD
into OpenSTA for the power report (flow/power.tcl), WORK/power_typical.rpt. It exits non-zero when any step
fails, when the VCD is missing or when the outputs differ.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from .kit import CELL_VERILOG

ROOT = Path(__file__).resolve().parents[1]
DESIGN = "knitratio_sequencer"
PLATFORM = "ihp-sg13g2"
BENCH = "knitratio_sequencer_frame_tb"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "typical": "sg13g2_stdcell_typ_1p20V_25C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
RAMPS_A_FRAME = 128
# Each step ends itself in seconds; this is only a guard.
SECONDS = 600

# Lines that the tools print on every run and that say nothing is wrong: Icarus's notes on the kit's
# timing checks and edge-sensitive paths, which it does not model (timing is the flow's), and the VCD's
# opening.
NOISE = re.compile(
    r"Timing checks are not supported|ifnone with an edge-sensitive path is not supported"
    r"|^SDF WARNING: .*TIMINGCHECK not supported\.$|^VCD info: dumpfile \S+ opened for output\.$"
    r"|^\S+:\d+: \$finish called at \d+ \(1ps\)$|^frame: "
)
FRAME = re.compile(r"^frame: (\d+) ramps in ([\d.]+) ns from ([\d.]+) ns, (\d+) clocks with FAULT after a ramp, sel ([01x])$",
                   re.M)


class GateLevelError(Exception):
    pass


def run(command, log, cwd, env=None):
    try:
        done = subprocess.run(command, cwd=cwd, env=env, capture_output=True, text=True, timeout=SECONDS)
    except subprocess.TimeoutExpired:
        raise GateLevelError(f"{command[0]} ran past {SECONDS} s") from None
    except OSError as error:
        raise GateLevelError(f"{command[0]}: {error.strerror}") from None
    text = done.stdout + done.stderr
    Path(log).write_text(text)
    if done.returncode != 0:
        raise GateLevelError(f"{command[0]} exited with {done.returncode}, see {log}")
    return text


def for_icarus(text):
    """The SDF as Icarus can read it.

    Icarus takes the typical value of every triple, and OpenSTA writes the header's voltage and temperature as
    min::max, so they get their typical value. Icarus ignores every conditional path (COND), and stops at the
    conditions that OpenSTA writes for some cells, such as the mux's 'A0 == 1'b1 & A1 == 1'b0', so the
    conditional IOPATH entries are left out, which is how Icarus would treat them: each arc keeps its
    unconditional delay.
    """
    text = re.sub(r"^ \((VOLTAGE|TEMPERATURE) (-?[\d.]+)::(-?[\d.]+)\)$", r" (\1 \2:\2:\3)", text, flags=re.M)
    text, dropped = re.subn(r"^ *\(COND [^\n]*\n *\(IOPATH [^\n]*\)\)\n", "", text, flags=re.M)
    if "(COND" in text:
        raise GateLevelError("the SDF holds a COND entry of a form that is not read here")
    return text


def results_of(work):
    """The folder of a flow run's routed netlist and parasitics."""
    return Path(work).resolve() / "results" / PLATFORM / DESIGN / "base"


def platform_lib():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise GateLevelError("FLOW_HOME is not set")
    return Path(flow_home) / "platforms" / PLATFORM / "lib"


def write_sdf(results, folder, corner):
    """The routed netlist's SDF at one corner of the kit's library, as Icarus reads it."""
    sdf = Path(folder).resolve() / f"sequencer_{corner}.sdf"
    sdf.unlink(missing_ok=True)
    env = dict(os.environ, PLATFORM_LIB=str(platform_lib()), LIBERTY=LIBERTY[corner], RESULTS=str(results),
               SDF=str(sdf))
    run(["sta", "-no_init", "-exit", str(ROOT / "flow" / "sdf.tcl")], Path(folder) / f"sdf_{corner}.log", folder, env)
    if not sdf.is_file():
        raise GateLevelError(f"OpenSTA wrote no SDF at the {corner} corner")
    sdf.write_text(for_icarus(sdf.read_text()))
    return sdf


def gate_level(results, sdf):
    """Sources and Icarus options of a run on the routed netlist with one SDF."""
    return [results / "6_final.v"], ["-gspecify", "-ginterconnect", "-DGATE_LEVEL", f'-DSDF="{sdf}"']


def unexpected(text):
    """Lines of a simulation's output that are not the known notes."""
    return [line for line in text.splitlines() if line.strip() and not NOISE.search(line)]


def simulate(folder, name, sources, defines=()):
    """Compile and run the frame bench; its trace of outputs and its frame line."""
    image = folder / f"{name}.vvp"
    trace = f"trace_{name}.txt"
    command = ["iverilog", "-g2012", "-s", BENCH, f"-P{BENCH}.TRACE=\"{trace}\"", "-o", str(image), *defines,
               str(ROOT / "rtl" / "bench" / f"{BENCH}.sv"), *map(str, sources), *map(str, CELL_VERILOG)]
    text = run(command, folder / f"{name}_compile.log", folder)
    if extra := unexpected(text):
        raise GateLevelError(f"iverilog on the {name} frame: {extra[0]}")
    text = run(["vvp", "-n", image.name], folder / f"{name}.log", folder)
    if extra := unexpected(text):
        raise GateLevelError(f"the {name} frame: {extra[0]}")
    frames = FRAME.findall(text)
    if len(frames) != 1:
        raise GateLevelError(f"the {name} frame printed {len(frames)} frame lines, see {folder / f'{name}.log'}")
    ramps, length, start, faults, _ = frames[0]
    if int(ramps) != RAMPS_A_FRAME or int(faults) != 0:
        raise GateLevelError(f"the {name} frame ended {ramps} ramps with {faults} clocks of FAULT")
    lines = (folder / trace).read_text().splitlines()
    if len(lines) < 100:
        raise GateLevelError(f"{folder / trace}: {len(lines)} lines, too few for a frame")
    return lines, float(length), float(start)


def compare(rtl, gate):
    """The first clock at which the outputs read before the edge differ, or None."""
    for rtl_line, gate_line in zip(rtl, gate):
        if rtl_line != gate_line:
            return rtl_line, gate_line
    if len(rtl) != len(gate):
        return f"{len(rtl)} clocks", f"{len(gate)} clocks"
    return None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("work", help="the flow run's WORK_HOME")
    args = parser.parse_args(argv)
    work = Path(args.work).resolve()
    results = results_of(work)
    folder = work / "power"
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*"):
        stale.unlink()
    try:
        env = dict(os.environ, PLATFORM_LIB=str(platform_lib()), RESULTS=str(results),
                   VCD=str(folder / "frame.vcd"), VCD_SCOPE=f"{BENCH}/dut")
        for path in (results / "6_final.v", results / "6_final.spef", *CELL_VERILOG):
            if not path.is_file():
                raise GateLevelError(f"{path}: missing")

        sdf = write_sdf(results, folder, "typical")
        rtl, length, start = simulate(folder, "rtl", [ROOT / "rtl" / f"{DESIGN}.sv"])
        gate, gate_length, gate_start = simulate(folder, "gate", *gate_level(results, sdf))
        if (difference := compare(rtl, gate)) is not None:
            raise GateLevelError(f"the routed netlist's outputs differ from the RTL's: '{difference[1]}' against '{difference[0]}'")
        # The netlist's releases come its output delay after the RTL's, a few ns, and the frames last as long.
        if abs(gate_length - length) > 1.0 or not 0.0 <= gate_start - start < 5.0:
            raise GateLevelError(f"the gate-level frame spans {gate_length} ns from {gate_start} ns, the RTL's {length} ns from {start} ns")
        if not (folder / "frame.vcd").is_file() or (folder / "frame.vcd").stat().st_size == 0:
            raise GateLevelError("the gate-level run wrote no VCD")

        report = run(["sta", "-no_init", "-exit", str(ROOT / "flow" / "power.tcl")], work / "power_typical.rpt", folder, env)
    except GateLevelError as error:
        print(f"gatelevel: {error}", file=sys.stderr)
        return 1
    print(f"gatelevel: the routed netlist's outputs agree with the RTL's at {len(rtl)} clocks, over a frame of "
          f"{RAMPS_A_FRAME} ramps in {length / 1e3:.1f} us; power report in {work / 'power_typical.rpt'}", file=sys.stderr)
    return 0 if report else 1


if __name__ == "__main__":
    sys.exit(main())
