"""Self-checking testbench and reset test of the sequencer, in Icarus.

python3 -m knitratio.sequencer [FOLDER] runs both benches for 64 and 4 ramps a capacitor in FOLDER
($SIGNOFF_DIR, or the current folder) and prints the summed failures and unknown_outputs.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from .kit import CELL_VERILOG

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "rtl" / "knitratio_sequencer.sv"
BENCHES = {"failures": "knitratio_sequencer_tb", "unknown_outputs": "knitratio_sequencer_reset_tb"}
RAMPS = (64, 4)
# Each bench ends itself after a fixed number of clocks in well under a second, so this is only a guard.
SECONDS = 300

ABORTED = re.compile(r"^\s*(fatal|error|timeout)\b.*", re.I | re.M)
FINISHED = re.compile(r"^.*:\d+: \$finish called at ", re.M)


class BenchError(Exception):
    pass


def summary(text, figure):
    """The figure and the number of clocks checked, from one bench's output."""
    aborted = ABORTED.search(text)
    if aborted:
        raise BenchError(f"the bench stopped: {aborted[0].strip()}")
    if not FINISHED.search(text):
        raise BenchError("the bench never reached its $finish")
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


def run(folder, figure, ramps):
    bench = BENCHES[figure]
    name = f"{bench}_{ramps}"
    image, log = folder / f"{name}.vvp", folder / f"{name}.log"

    command = ["iverilog", "-g2012", "-s", bench, f"-P{bench}.RAMPS={ramps}", "-o", str(image),
               str(DESIGN), str(ROOT / "rtl" / "bench" / f"{bench}.sv"), *map(str, CELL_VERILOG)]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"iverilog failed on {bench}: {done.stderr.strip()}")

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
        return summary(done.stdout, figure)
    except BenchError as error:
        raise BenchError(f"{name}: {error}, see {log}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)

    totals = dict.fromkeys(BENCHES, 0)
    try:
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise BenchError(f"{tool} is not on the PATH")
        for path in CELL_VERILOG:
            if not path.is_file():
                raise BenchError(f"{path}: the kit's cell models are missing")
        for figure in BENCHES:
            for ramps in RAMPS:
                value, clocks = run(folder, figure, ramps)
                print(f"{BENCHES[figure]} with {ramps} ramps: {value} {figure.replace('_', ' ')} in {clocks} clocks")
                totals[figure] += value
    except (OSError, BenchError) as error:
        print(f"sequencer: {error}", file=sys.stderr)
        return 1

    for figure, total in totals.items():
        print(f"{figure} = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
