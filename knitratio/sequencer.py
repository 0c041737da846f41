"""Self-checking testbench and reset test of the sequencer, on the RTL and on its routed netlist, in Icarus.

python3 -m knitratio.sequencer [FOLDER] runs both benches at each FRAME setting on the RTL, takes the RTL through
the stock OpenROAD flow into FOLDER/flow (flow/route.sh), and runs them again on the routed netlist with its
slow, typical and fast SDF. FOLDER is $SIGNOFF_DIR, or the current folder. It prints one line a run and the
summed failures and unknown_outputs.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from . import gatelevel
from .gatelevel import GateLevelError
from .kit import CELL_VERILOG

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "rtl" / "knitratio_sequencer.sv"
BENCHES = {"failures": "knitratio_sequencer_tb", "unknown_outputs": "knitratio_sequencer_reset_tb"}
# FRAME pins and the ramps a part that they set
SETTINGS = {0b00: 64, 0b01: 16, 0b10: 256, 0b11: 4}
CORNERS = ("slow", "typical", "fast")
# The routed netlist's outputs settle within 25 ns of the edge (flow/constraint.sdc), and its clock tree
# reaches the flip-flops a few ns after the bench's edge, so its runs compare later and keep the comparator
# further from the edges than the RTL's.
GATE_LEVEL = {
    "knitratio_sequencer_tb": {"CHECK_DELAY": 30.0, "GUARD": 10.0, "OUTPUT_DELAY": 25.0},
    "knitratio_sequencer_reset_tb": {"CHECK_DELAY": 30.0},
}
# Each run ends itself after a fixed number of clocks, so these are only guards.
SECONDS = 600
FLOW_SECONDS = 1800

ABORTED = re.compile(r"^\s*(fatal|error|timeout)\b.*", re.I | re.M)
FINISHED = re.compile(r"^.*:\d+: \$finish called at ", re.M)
# Icarus's notes on reading an SDF, where only the known ones pass
SDF_NOTE = re.compile(r"^SDF \w+:.*$", re.M)


class BenchError(Exception):
    pass


def summary(text, figure):
    """The figure and the number of clocks checked, from one bench's output."""
    aborted = ABORTED.search(text)
    if aborted:
        raise BenchError(f"the bench stopped: {aborted[0].strip()}")
    if not FINISHED.search(text):
        raise BenchError("the bench never reached its $finish")
    for note in SDF_NOTE.findall(text):
        if gatelevel.unexpected(note):
            raise BenchError(f"the SDF was not read cleanly: {note.strip()}")
    lines = [line.strip() for line in text.splitlines() if re.match(rf"\s*{figure}\s*=", line)]
    if len(lines) != 1:
        raise BenchError(f"expected one {figure} line, found {len(lines)}")
    match = re.fullmatch(rf"{figure} = (\d+) \((\d+) clocks checked\)", lines[0])
    if not match:
        raise BenchError(f"unreadable summary line: {lines[0]}")
    value, clocks = int(match[1]), int(match[2])
    if clocks == 0:
        raise BenchError("the bench checked no clocks")
    return value, clocks


def run(folder, figure, setting, corner=None, results=None, sdf=None):
    """One bench at one FRAME setting, on the RTL (corner None) or on the routed netlist with one SDF."""
    bench = BENCHES[figure]
    name = f"{bench}_{SETTINGS[setting]}_{corner or 'rtl'}"
    image, log = folder / f"{name}.vvp", folder / f"{name}.log"

    parameters = {"FRAME": setting}
    if corner is None:
        sources, options = [DESIGN], []
    else:
        if not Path(sdf).is_file():
            raise BenchError(f"{name}: no SDF at {sdf}")
        sources, options = gatelevel.gate_level(results, sdf)
        parameters.update(GATE_LEVEL[bench])
    command = ["iverilog", "-g2012", "-s", bench, *(f"-P{bench}.{key}={value}" for key, value in parameters.items()),
               "-o", str(image), *options, *map(str, sources), str(ROOT / "rtl" / "bench" / f"{bench}.sv"),
               *map(str, CELL_VERILOG)]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"iverilog failed on {name}: {done.stderr.strip()}")
    # Icarus drops an SDF with no more than a warning when it compiles without specify blocks.
    if extra := gatelevel.unexpected(done.stdout + done.stderr):
        raise BenchError(f"iverilog on {name}: {extra[0]}")

    try:
        done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=SECONDS)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name} ran past {SECONDS} s") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        aborted = ABORTED.search(done.stdout)
        why = f" ({aborted[0].strip()})" if aborted else ""
        raise BenchError(f"vvp exited with {done.returncode} on {name}{why}, see {log}")

    try:
        return summary(done.stdout + done.stderr, figure)
    except BenchError as error:
        raise BenchError(f"{name}: {error}, see {log}") from None


def route(folder):
    """The RTL through the stock flow into folder; the routed netlist's results folder."""
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / "route.log"
    try:
        with open(log, "w") as output:
            done = subprocess.run(["bash", str(ROOT / "flow" / "route.sh"), str(folder)], cwd=ROOT, stdout=output,
                                  stderr=subprocess.STDOUT, timeout=FLOW_SECONDS)
    except subprocess.TimeoutExpired:
        raise BenchError(f"the flow ran past {FLOW_SECONDS} s, see {log}") from None
    if done.returncode != 0:
        raise BenchError(f"the flow failed with status {done.returncode}, see {log}")
    results = gatelevel.results_of(folder)
    for name in ("6_final.v", "6_final.spef"):
        if not (results / name).is_file():
            raise BenchError(f"the flow left no {results / name}")
    return results


def report(figure, setting, corner, value, clocks):
    where = f"{corner} SDF" if corner else "RTL"
    print(f"{BENCHES[figure]}, frame {setting:02b} ({SETTINGS[setting]} ramps), {where}: "
          f"{value} {figure.replace('_', ' ')} in {clocks} clocks", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    folder = Path(args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    totals = dict.fromkeys(BENCHES, 0)
    try:
        for tool in ("iverilog", "vvp", "sta"):
            if shutil.which(tool) is None:
                raise BenchError(f"{tool} is not on the PATH")
        for path in CELL_VERILOG:
            if not path.is_file():
                raise BenchError(f"{path}: the kit's cell models are missing")

        # RTL
        for figure in BENCHES:
            for setting in SETTINGS:
                value, clocks = run(folder, figure, setting)
                report(figure, setting, None, value, clocks)
                totals[figure] += value

        # routed netlist
        results = route(folder / "flow")
        sdf = {corner: gatelevel.write_sdf(results, folder, corner) for corner in CORNERS}
        for corner in CORNERS:
            for figure in BENCHES:
                for setting in SETTINGS:
                    value, clocks = run(folder, figure, setting, corner, results, sdf[corner])
                    report(figure, setting, corner, value, clocks)
                    totals[figure] += value
    except (OSError, BenchError, GateLevelError) as error:
        print(f"sequencer: {error}", file=sys.stderr)
        return 1

    for figure, total in totals.items():
        print(f"{figure} = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
